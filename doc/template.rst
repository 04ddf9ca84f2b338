Cell template
=============

A sudyn cell is two 3.78 um rows that share one VDD rail in the middle. The
VSS rails run along the outer edges, so each half is an ordinary kit row and
the upper half is the lower half mirrored about VDD. Each half holds an N row
beside its VSS rail and a P row beside VDD, with a routing channel of
horizontal Metal1 tracks between the two. Gates come into the channel in
GatPoly, source and drain stripes come in through Via1 and a short Metal2
drop, and a net used in both halves crosses the VDD rail in Metal2. A
single-height cell is the lower half on its own.

All lengths are in um. Vertical positions are given in the frame of the lower
half, with VSS at y = 0 and VDD at y = 3.78, and the upper half takes y to
7.56 - y. Rule names are those of the SG13G2 Layout Rules (section 5), as
read from the kit's KLayout DRC deck into the rule table. The attribute
column names the value in ``sudyn.template.Template`` that the generator
uses, and the template test compares every such row with the code.

Frame
-----

We define the site ``sudyn_dh``, 0.48 by 7.56 with SYMMETRY X. Its rows
must lie only on pairs of CoreSite rows whose shared rail is VDD. The frame is
symmetric about its middle, so a flipped cell keeps every rail in place. A
single-height cell uses CoreSite and is placed like any sg13g2_stdcell cell.

The rails are the kit's Metal1 rails, 0.44 wide and centred on the cell
edges. The middle rail carries no via inside the cell, because the cell's own
Metal2 crosses it. The block's power grid must therefore not place Via1 on
the VDD rail over a double-height cell.

=====================  ===============  ===========  ===========  ===================================
Quantity               Attribute        Double (um)  Single (um)  Source
=====================  ===============  ===========  ===========  ===================================
Site width             ``site``         0.480        0.480        CoreSite width
Row height             ``row``          3.780        3.780        CoreSite height
Cell height            ``cell_height``  7.560        3.780        two rows, or one
Rail width             ``rail``         0.440        0.440        sg13g2_stdcell VDD and VSS rails
Lower VSS rail centre                   0.000        0.000        lower cell edge
VDD rail centre                         3.780        3.780        middle, or upper edge when single
Upper VSS rail centre                   7.560                     upper cell edge
=====================  ===============  ===========  ===========  ===================================

Taps
----

An Activ strip under every rail ties the wells. It runs the full cell width
and has one contact centred in every site, which keeps the contacts of
abutted cells on one pitch. Under VSS the strip is P+ inside pSD. Under VDD
it is N+ inside the NWell.

The taps draw no nBuLay and no Substrate marker. The kit's ntap1 draws
nBuLay with the outline of its NWell, and around a 0.30 tap strip that
outline is only 0.78 tall, which breaks NBL.a (1.00). The Substrate layer is
a device marker in the kit's LVS. Drawn with a sub! label it turns the tap
into a ptap1 device, which the cell netlist does not contain. The
sg13g2_stdcell cells draw neither layer.

======================  ===========  ==========  ===============  ======================================
Quantity                Attribute    Value (um)  Rule             Formula
======================  ===========  ==========  ===============  ======================================
Tap strip height        ``tap``      0.300       Cnt.a, Cnt.c     Cnt.a + 2 Cnt.c
Contact size                         0.160       Cnt.a            Cnt.a
Contact pitch                        0.480       site width       one contact centred in each site
VSS tap pSD half width  ``tap_psd``  0.180       pSD.c1           max(tap/2 + pSD.c1, Cnt.a/2 + Cnt.g2)
======================  ===========  ==========  ===============  ======================================

The pSD edge of the VSS tap lies at y = tap_psd on either side of the rail
centre. The Cnt.g2 term gives only 0.17.

Device rows
-----------

The N diffusion starts at n_bottom and grows up, and the P diffusion ends at
p_top and grows down, so every finger of a row shares the edge next to its
rail. The NWell lower edge is 1.75, the edge that every sg13g2_stdcell cell
has at its sides, so a kit cell beside ours continues a straight well edge.
The NWell reaches 5.81 in a double-height cell (the mirror of 1.75) and
nwell_top_single in a single-height one. The pSD band of the P row runs from
the NWell edge up to the VDD tap.

======================  ======================  ==========  ============  ==================================================================
Quantity                Attribute               Value (um)  Binding rule  Formula
======================  ======================  ==========  ============  ==================================================================
N diffusion lower edge  ``n_bottom``            0.480       pSD.j         max(tap_psd + pSD.j, tap/2 + Gat.d + Gat.c, tap/2 + Act.b)
VDD tap lower edge      ``vdd_tap_bottom``      3.630       Cnt.a, Cnt.c  row - tap/2
pSD band upper edge     ``psd_top``             3.600       pSD.d1        vdd_tap_bottom - pSD.d1
P diffusion upper edge  ``p_top``               3.300       pSD.i         min(psd_top - pSD.i, vdd_tap_bottom - Gat.d - Gat.c, vdd_tap_bottom - Act.b)
NWell lower edge        ``nwell``               1.750       kit row       sg13g2_stdcell NWell edge
pSD band lower edge     ``psd_bottom``          1.750       kit row       nwell
NWell upper, double                             5.810       kit row       cell_height - nwell
NWell upper, single     ``nwell_top_single``    4.170       NW.e          row + tap/2 + NW.e
Widest N finger         ``wn_max``              0.960       NW.d          min(nwell - NW.d, psd_bottom - pSD.j) - n_bottom
Widest P finger         ``wp_max``              1.240       NW.c          p_top - max(nwell + NW.c, psd_bottom + pSD.i)
======================  ======================  ==========  ============  ==================================================================

The terms that do not bind leave some slack. Below the N row, the gate end
cap against the tap (Gat.c + Gat.d) would allow 0.40 and the Activ space
would allow 0.36. Above the P row, the end cap would allow 3.38 and the
Activ space 3.42. The N finger limit from pSD.j is 1.45 against 1.44 from
NW.d, and the P finger limit from pSD.i is 2.05 against 2.06 from NW.c.

Wires
-----

Each diffusion column carries its contacts at the rail end of the finger, half
as many as would fit and at least one, so that its Metal1 stripe stops well
short of the channel. A stripe on a rail net runs into its rail. Any other
stripe stops short of the rail at exactly M1.b, on purpose, so that M1.b binds
in every cell and a wrong M1.b in the rule table fails DRC. The diffusion is
salicided, so the fewer contacts cost little resistance.

The channel is routed gridless on Metal1. A net whose terminals lie in more
than one column takes a horizontal trunk, and a pin takes a pad of the same
height. A gate reaches its wire in GatPoly with a poly pad and one contact,
and a source or drain reaches it through a Via1 near the stripe's end, a
Metal2 branch and a Via1 on the wire. Where the N and P rows carry the same
gate net in one column, one poly line runs straight through, and where they
carry the same diffusion net, one Metal2 line does. Neither takes a wire of
its own. A wire keeps M1.b from every stripe, whatever its net, because the
deck does not know nets. A poly pad or contact keeps Gat.d and Cnt.e from
diffusion.

====================  ===============================  ==========  ============  ========================================
Quantity              Attribute                        Value (um)  Rule          Formula
====================  ===============================  ==========  ============  ========================================
Stripe to rail gap    ``stripe_rail_gap``              0.180       M1.b          M1.b
Trunk width           ``trunk``                        0.210       V1.a, V1.c    max(M1.a, V1.a + 2 V1.c, Cnt.a)
Poly pad              ``poly_pad``                     0.300       Cnt.a, Cnt.d  Cnt.a + 2 Cnt.d
Wire to stripe end    ``wire_margin``                  0.285       M1.b          M1.b + trunk/2
Pad to diffusion      ``pad_margin``                   0.220       Cnt.e         max(Cnt.e + Cnt.a/2, Gat.d + poly_pad/2)
Level pitch           ``level_pitch``                  0.390       M1.b          trunk + M1.b
Metal2 width          ``wiring.m2_width``              0.200       Mn.a, Mn.c    max(Mn.a, V1.a + 2 Mn.c)
Stripe via endcap     ``wiring.stripe_reach``          0.145       V1.a, M2.c1   V1.a/2 + M2.c1
Branch pad width      ``wiring.pad["metal2"]``         0.290       V1.a, M2.c1   V1.a + 2 M2.c1
Branch pad height     ``wiring.pad_height["metal2"]``  0.200       Mn.a, Mn.c    Metal2 width
Two vias on one net   ``wiring.via_step``              0.410       V1.b          V1.a + V1.b
Two vias of two nets  ``wiring.via_apart``             0.415       V1.b          V1.a + V1.b + one grid step
====================  ===============================  ==========  ============  ========================================

A series stack's inner node, a net that joins the diffusion of exactly two
fingers of two devices and nothing else (no gate, no port, no rail, no third
finger), is one diffusion column shared by those two fingers. The slot
orders never break a row there and never start a row on it, so the two
fingers always stand side by side, and the column takes no contact, no
stripe and no wire. A node of a folded device, which meets more fingers, is
contacted as before. The static XOR2 case (two series pairs in each row)
builds at 3.84 um instead of 5.76, and every other case and library cell at
its earlier width; the NAND of the CKD OR8 (node NX) loses its stripe.

A branch ends on its wire in a Metal2 pad with its M2.c1 endcaps at the
sides. Where a branch from the N row and a branch of another net from the P
row share a column, their wires lie one above the other by the larger of the
pad height plus Mn.b and ``via_apart``. Two gates of different nets in one
column need the poly pad plus Gat.b (0.48). Note that Magic reads Via1 cuts
exactly V1.b apart as one contact array and joins their nets, which the deck
accepts, so cuts of two nets keep one grid step more.

Channel capacity
----------------

In a column between an N finger wn and a P finger wp, trunk centres lie
between the stripe ends plus the wire margin, and pad centres between the
diffusion edges plus the pad margin. Both are clipped to the pad margin above
n_bottom and below p_top. The number of levels is the range divided by the
level pitch, plus one. Every finger narrower than 1.32 holds one contact, so
its stripe reaches 0.280 from its rail-side edge whatever its width, and the
trunks keep five levels while the pads lose room with wider fingers.

=========  =========  ===================  ======  ===================  ====
wn (um)    wp (um)    Trunk centres (um)   Levels  Pad centres (um)     Pads
=========  =========  ===================  ======  ===================  ====
0.500      0.500      1.045 2.735          5       1.200 2.580          4
0.500      1.000      1.045 2.735          5       1.200 2.080          3
0.740      1.120      1.045 2.735          5       1.440 1.960          2
0.960      1.240      1.045 2.735          5       1.660 1.840          1
=========  =========  ===================  ======  ===================  ====

The placer counts a pad in its column, so two pads of neighbouring gates
0.51 apart, each at least 0.43 long for M1.d, lie on two levels.

Folding
-------

A device is drawn in its ``ng`` fingers when each is at least 0.30 wide (a
contact and its enclosure, Cnt.a + 2 Cnt.c), at most ``wn_max`` or ``wp_max``
wide, and on the 5 nm grid. Otherwise it is folded into the fewest equal
fingers that are, and a device narrower than 0.30 a finger is refused with its
file and line. The placer then offers foldings of its own. It holds each
row's fingers to a device's width, half or third, and it folds each half's
shorter row narrower while that row stays no longer than the other, since a
narrower finger leaves more pad room in its column (table above).

The build command prints every device drawn in more fingers than its ``ng``,
with its fingers and the cause, and its JSON report lists them under
``folded``.

A wider finger can cost a site. The footless OR8 with 0.8 um pull-down devices
and a 1.2 um output pmos (``tests/cases/generator/sfld_wide_pout.cdl``)
once took a 5.28 um placement that folds every pull-down device in two,
because the builder tried every placement at its own width before any a site
wider. ``tests/test_cli.py`` holds the case to 3.84 um or less with no
pull-down device folded, and ``signoff/cases.toml`` checks its layout.

Halves and search
-----------------

A double-height cell shares its devices between the halves in three ways,
and each split is offered mirrored as well:

- by groups. An N and a P device on one gate that share a signal net (a dual
  static pair) and two devices joined by a node that nothing else touches (a
  series stack) stay in one half. Groups of one shape, such as the inputs of
  a PDN with their pull-down devices, are counted rather than named and are
  shared evenly, so an OR8 puts four inputs in each half and an OR16 eight.
  For each of the three least row lengths the split whose busier half has the
  fewest nets is kept, then the one with the fewest nets in both halves. For
  a draft ECCD OR16 with the OR8's sizes, the second of the three puts M_1,
  M_Dis, M_Pre and the clock inverter with eight inputs, and M_2, the keepers,
  M_P and the output stage with the other eight. Where the
  splits number more than 4096 none is offered. The placements of these
  splits that no min cut finds have their own count (48), after the 200 of the
  others, so they never crowd the min cuts out of the queue; both are made in
  one order and ranked by width, so that the earlier of two equal placements
  is tried first.
- by the Kernighan-Lin min cut of the net graph, from the constructive order.
- by gathering every device of one net into one half, around the first cut.

Each split, each folding and the best slot orders of each half give the
candidates, each at the least width its slots need and at one site more. A
full route of a candidate tries every column offset and every track choice,
so it is slow. The builder first estimates every candidate at offset 0: each
channel's wires take their bounds and are placed once in each order of the
vertical constraint graph, with no pin landed and no dogleg, and the least
number of wires left outside their bounds over the track choices is the
estimate. A constraint cycle, an empty bound or a column with more nets than
levels counts every wire. The column's levels come from the stripes within
M1.b of it, so a light P row gives its room to the channel.

Candidates are routed in width order among those estimated at zero, and the
first that routes is kept. At most eight narrower candidates follow, fewest
misfits first, and a narrower one that routes replaces it. Where no candidate
is estimated at zero, all are routed, fewest misfits first. The report gives
``tried`` (full routes) and ``first_routed`` (the number of the try that
routed first).

Row tracks and rail crossings
-----------------------------

A net with several diffusion columns in one row of a half (the B node and A
node of an ECCD pull-down, DYN of a footless one) can be joined in Metal2 over
that row instead of by a trunk. Each row takes at most two tracks. The first
runs at the rail end of the stripes, next to VSS over the N row and next to
VDD over the P row. The second runs ``track_clear`` further into the row, on
stripes that are lengthened to reach it, and is left out unless the first net
keeps a column outside it. Every other column under a track takes its Via1
``track_clear`` past the innermost track of its row, towards the channel, and
its wire keeps ``lifted_length`` from that via so that the branch needs no
Metal2 added on the rail side for Mn.d. A branch or pad from the other row
keeps Mn.b from the track.

The net keeps one terminal in the channel, at an open column nearest its other
terminals, only if it has any there, is a pin, is used in the other half, or
has a track over the other row too. A net with a track over both rows joins
them with one straight Metal2 line where the two tracks share an open column.

The builder tries the tracks in this order at every column offset, and the
first that routes is kept. A choice whose channel overflows with no pin among
the nets that overflow is not tried again at the other offsets, because only
pin landings move with the offset:

===  =========================  ==========================  ====================
Try  Rows with tracks           Columns of a net in a row   Crossing
===  =========================  ==========================  ====================
1    N                          3 or more                   inside the spans
2    N                          3 or more                   straight down first
3    none                                                   inside the spans
4    N and P                    2 or more                   inside the spans
5    N and P                    2 or more                   straight down first
===  =========================  ==========================  ====================

The first three are the tries of the generator before P tracks, so a cell
that routed then still routes, at the same width or narrower. The tries with
P tracks only run where those fail, which costs build time on placements that
do not route at all.

A net used in both halves crosses the VDD rail on a vertical Metal2 line at one
column. The line must not pass over a P track of another net in either half.
If the column holds the net's own N terminal or one of its N track columns,
the line runs straight down to it and the net takes no wire in that half for
the crossing. If the column is one of its own P track columns with no other
track between it and the rail, the line ends on the track without a via, and
the half keeps a channel terminal for the track only where something else
needs it. The crossing is tried both ways, kept inside the net's spans first
or taken straight down first.

The pull-up front end of seven inputs (``tests/cases/generator/prowtrack.cdl``)
holds its A and B nodes in the P row, and routes at 5.28 um with P tracks
against 5.76 um without. Two copies at double height (``prowtrack_dh``) give
the same widths. ``tests/test_layouts.py`` holds both cases to the narrower
width, and ``signoff/cases.toml`` checks their layouts.

==========================  ========================  ==========  ===========  ====================================
Quantity                    Attribute                 Value (um)  Rule         Formula
==========================  ========================  ==========  ===========  ====================================
First N track centre                                  0.545       V1.c1        N stripe rail end + V1.a/2 + V1.c1
First P track centre                                  3.235       V1.c1        P stripe rail end - V1.a/2 - V1.c1
Track to the next via       ``wiring.track_clear``    0.455       Mn.b, V1.b   max(landing gap, via_apart)
Least lifted branch         ``wiring.lifted_length``  0.490       Mn.d         shortest branch with no added Metal2
Branch to a far row track                             0.410       Mn.b         Metal2 width + Mn.b
==========================  ========================  ==========  ===========  ====================================

Side keep-outs
--------------

Shapes stay this far inside the left and right cell edges. Each keep-out is
half of the layer's space rule, rounded up to the 5 nm grid, so two sudyn
cells abut cleanly. Activ is the exception, because the pSD band of the P row
ends at the side and must still enclose P+ Activ by pSD.c. The NWell and the
VSS tap pSD run past the side instead, to enclose the tap strips that reach
it.

==========================  ======================  ==========  ======  ================
Layer                       Attribute               Value (um)  Rule    Formula
==========================  ======================  ==========  ======  ================
Activ                       ``keepout["activ"]``    0.180       pSD.c   pSD.c
GatPoly                     ``keepout["poly"]``     0.090       Gat.b   Gat.b/2
Metal1                      ``keepout["metal1"]``   0.090       M1.b    M1.b/2
Metal2                      ``keepout["metal2"]``   0.105       Mn.b    Mn.b/2
NWell, past the side                                0.240       NW.e    NW.e
VSS tap pSD, past the side                          0.030       pSD.c1  tap_psd - tap/2
P band pSD, past the side                           0.000               ends at the side
==========================  ======================  ==========  ======  ================

Pins
----

An input pin is the Metal1 pad on its gate contact, and an output pin is the
Metal1 of its drain connection, either a trunk or pad in the channel or the
stripe itself with a short tab at its rail end. Every pin has one landing: a
point on a vertical track of the block (x a multiple of 0.48 from the cell
origin) where a Via1 fits on the pin with V1.c1 along the track, and where its
Metal2 (0.20 by 0.29) clears the Metal2 of other nets by Mn.b. The label of
the pin sits on the landing. The router takes the landings as constraints on
the order of the wires, and the builder tries the column offset against the
0.48 grid in 0.04 steps, adding one site only when no offset routes.

=========================  ==========================  ==========  ============  ========================================
Quantity                   Attribute                   Value (um)  Rule          Formula
=========================  ==========================  ==========  ============  ========================================
Vertical track pitch       ``pitch_x``                 0.480       block tracks  vertical track pitch of the block
Via room each side         ``wiring.reach["metal2"]``  0.145       V1.a, V1.c1   V1.a/2 + V1.c1
Least Metal1 wire length   ``wiring.min_length``       0.430       M1.d          M1.d / trunk, up to 10 nm
=========================  ==========================  ==========  ============  ========================================

The block sets its own MAKE_TRACKS, with vertical tracks every 0.48 from
the die origin and horizontal tracks every 0.42. These are the pitches of the
kit's technology LEF, and the cell's tracks are measured from its own origin.
The core area must therefore start on a multiple of 0.48 in x, so that the
cell's landings and the router's vertical tracks coincide. The Metal3 and
Metal5 tracks lie half a pitch (0.21) off the rows, because on the row grid
two landings of the ECCD OR8 compete for one Metal3 track (``block/``).

Checking a finished layout
--------------------------

The tests check the template on their own fresh builds. The layouts that
signoff judges are checked again with::

    python3 -m sudyn.template_check build/gds/*.gds

which reads each GDS with gdstk and takes the cell named after the file, or
the one given by ``--cell``. The height is decided by the cell's prBoundary
outline, and a height added to the path (``case_inv.gds:single``) must agree
with it. Every failure is printed as the cell, the check and the place, and
the command exits with 1 when any layout fails or cannot be read. A missing
file, a broken stream, a file without the cell or without a top cell, and an
outline that gives no height all fail. The stream's records are walked before
gdstk reads the file, because gdstk can crash on a garbled stream.

===========  ==============================================================================
Check        Fails when
===========  ==============================================================================
frame        the outline is not one rectangle at the origin, one or two rows tall, whole sites wide
taps         a rail lacks the contact of a site, holds two, or has one off the site centre
cuts         two Via1 cuts lie exactly V1.b apart
markers      the cell draws nBuLay or Substrate
middle rail  a Via1 overlaps the VDD rail of a double-height cell
landings     a signal label is off the vertical tracks or off Metal1, or its landing is within Mn.b of other Metal2
===========  ==============================================================================

The landing check traces nets through Metal1, Via1 and Metal2 only. Metal2
counts as the pin's own where it is on the pin's net and lies over Metal1 of
that net, so other Metal2 passing over the pin fails.
