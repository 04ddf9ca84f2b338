ECCD sizing
===========

The enhanced current-comparison domino (ECCD) OR gate follows section 2 of
"Enhanced current-comparison-based domino for low-power wide gates". The
pull-down network (PDN) does not discharge the dynamic node directly. Its
current is drawn from node A by MP and sunk into node B by the diode M1, and
M2 mirrors it onto DYN with the ratio M = (W/L)M2 / (W/L)M1. MDIS, driven by
a local clock inverter, clears B while CLK is low. MK1 is a leakage-replica
keeper biased by the shared reference cell, MK2 is the Y-gated feedback
keeper, and an inverter drives Y. The function is Y = CLK & (A0 | ... | An-1),
with precharge at CLK low.

==========  =========  ===========================================
Port        Direction  Use
==========  =========  ===========================================
Y           output     gate output, 5 fF load in every bench
CLK         input      precharge low, evaluate high
A0 .. An-1  input      OR inputs
VBIAS       input      MK1 gate, from one ``sudyn_eccd_ref`` per block
VDD, VSS    supply
==========  =========  ===========================================

The reference cell ``sudyn_eccd_ref`` (ports VBIAS, VDD, VSS) holds the pmos
diode MPR, the off device MNR1 with the total PDN width of an OR8, and MNR2,
a replica of M1. MPR carries the leakage of MNR1. MK1 and MPR have the same
width, so MK1 sources about (L_MPR / L_MK1) times the leakage of an OR8 PDN.

Every finger is at least 0.30 um wide, the generator's narrowest finger with
one contact (Cnt.a plus twice Cnt.c), and at most 0.96 um for nmos and
1.24 um for pmos. Widths are on the 5 nm grid. The weak devices MK1, MK2, M1,
MNR2 and MPR are 0.30 um wide and get their weakness from L, as the kit's own
cells do. Every other device has L = 0.13 um.

M2 also keeps L = 0.13 um, so W_M2 = M x 0.30 um x 0.13 / L_M1, folded into
equal fingers on the grid (M then moves by less than 1 %). An M2 as long as
M1 would need M x 0.30 um of width at any L_M1, and its gate area, and so the
load on B, would grow with L_M1. The price of a short M2 is that M is a
nominal ratio, because M1 and M2 differ in threshold. The benches simulate the
real mirror, and the precharge check uses the threshold measured on M2 itself,
so no pass or fail depends on the nominal value.

Benches
-------

The schematic netlists are ``benches/eccd_sizing/sudyn_eccd.sp``. The
benches are ``delay.sp`` and ``hold.sp`` in the same folder. Each run folder
gets the kit's ``.spiceinit``, a ``corner.inc`` with the model section,
temperature and VDD, and a ``cells.sp`` with the trial's netlists and a
wrapper ``dut`` that ties A1 .. An-1 together. Input and clock edges are
ideal 40 ps ramps.

=======  =====  ===========  ======  =======
Corner   Model  Section      VDD     Temp
=======  =====  ===========  ======  =======
tt       tt     ``mos_tt``   1.2 V   25 C
ss       ss     ``mos_ss``   1.08 V  125 C
=======  =====  ===========  ======  =======

``delay.sp`` runs 9 ns with a 4 ns clock (CLK rises at 1 ns). One gate has
A0 high from the start and gives the CLK-rise delay, a second gets A0 rising
0.5 ns after CLK and gives the input delay and the CLK-fall delay, and a third
keeps every input low. The energy is VDD times the charge drawn from each
gate's own supply over one 4 ns cycle (3 ns to 7 ns). It leaves out the energy
of the CLK and input sources.

``hold.sp`` runs 10.01 us with a maximum step of 10 ns after a DC operating
point. CLK rises at 1 ns and stays high. It holds three gates:

- hold low, every input low, highest Y after the CLK edge;
- hold high, A0 high from the start, lowest Y from 3 ns on;
- precharge with every input high, on its own clock that is high from 1 ns
  to 3 ns and then low to the end. We report B at the CLK fall, the highest B
  once Y has fallen below VDD/10, and the highest Y from 3.5 ns on.

The same deck takes a DC operating point of the reference (supply current
and VDD - VBIAS) and a DC sweep of a lone copy of M2 with its drain at VDD.
M2's threshold is the gate voltage at 100 nA times W/L.

Each run folder's ``.spiceinit`` ends with ``set num_threads=1``. Without it
ngspice starts two OpenMP threads, whatever ``OMP_NUM_THREADS`` says.

Search
------

``python3 benches/eccd_sizing/search.py`` runs the whole study with at most
three ngspice processes of one thread each (one folder per run under
``build/eccd_sizing``). The defaults are 64 random samples, 6 refinement
rounds and seed 13, so a rerun gives the same tables. The OR8 and OR4 run
behind this note took 18 minutes of wall time on an 8-core machine shared
with other jobs, at commit 4955b58, with four processes.

``--reuse or8 or4`` takes those gates from ``trials_or8.csv`` and
``trials_or4.csv`` instead of simulating them again, chooses them by the
same rule, and stops if either would change its netlist. The OR16 was
sized this way at commit 22736a6 in 4.4 minutes of wall time, and that run
gave the OR8 and OR4 netlists and result columns again unchanged.

Each OR8 trial runs ``delay.sp`` at tt and ``hold.sp`` at tt and ss. A trial
passes when, at both corners:

- hold low, highest Y is below 0.06 V (limit 0.12 V);
- hold high, lowest Y is above 1.0 V (limit 0.9 V);
- precharge with every input high, the highest B after Y falls is at least
  0.1 V below M2's threshold, and Y is below 0.06 V from 0.5 ns after the CLK
  fall on;
- the reference draws less than 50 nA (limit 100 nA) and VDD - VBIAS lies
  between 0.05 V and 0.45 V (limits 0.03 V and 0.5 V);
- at tt, the gate with every input low stays below 0.06 V, and Y is back low
  before the second CLK rise.

The cost is the larger of the two typical delays. The first trial is a hand
sizing, the next 64 are drawn from the grid below, and then each round tries
one grid step up and down on every variable around the fastest passing trial,
stopping when that trial no longer changes. Among the passing trials within
5 % of the fastest, we keep the one with the least total width.

=========  ==================================  ========================================
Variable   Device                              Values (W or L in um, or ratio)
=========  ==================================  ========================================
mn         W of MN0 .. MN7                     0.4, 0.5, 0.6, 0.8, 0.96
mp         W of MP                             0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.24
l1         L of M1 and MNR2                    0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
ratio      M of the mirror                     6, 8, 10, 12, 16, 20
mdis       W of MDIS                           0.5, 0.8, 0.96, 1.5, 1.92
mpre       W of MPRE                           0.3, 0.4, 0.5, 0.6
lk1        L of MK1                            0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
lk2        L of MK2                            0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
mpout      W of MPOUT                          0.6, 0.8, 1.0, 1.24, 1.6
lpr        L of MPR                            0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
=========  ==================================  ========================================

MNOUT (0.4), MNCK (0.5) and MPCK (0.3) were held fixed. MNR1 is always eight
times MN. The first sizing had widths under 0.30 um that cannot be drawn, so
the width variables of M1, MK2 and MPR became lengths at 0.30 um, and MK1,
which was fixed at 0.15 um, got a length of its own. With W = 0.30 um, M1's
W/L now spans 0.75 to 2.3 where its widths at 0.13 um gave 1.15 to 3.85.

The OR8 search ran 159 trials and 87 passed. The failures were hold high (42
at ss, 35 at tt), the all-high precharge (31 at ss, 28 at tt) and the
reference (18 at ss, 5 at tt). In each of the 20 trials that failed the
reference, VDD - VBIAS fell under 0.05 V, and 16 of them had M1 and MNR2 at
L = 0.13 um. So the hold-high hazard is real for a small M or a small MP, but
the chosen sizing holds Y at the rail at both corners, and MK3 was not needed.
The OR4 keeps MN, M1 and MPR of the OR8, so that one reference serves both,
and was refined from the OR8 sizing over the other variables in 39 trials
(31 passed).

The delay is set mainly by the PDN width, then by MP and M. MP is capped by
the precharge check, because a wider MP drives more current into B while MDIS
holds it. The fastest passing trials have MN and MPOUT at the top of their
ranges, M1 at 0.15 um and MK2 at 0.4 um. MK1's length (0.18 to 0.25 um around
the fastest trial) changed no figure in the trial table, because VBIAS is only
60 to 70 mV below VDD and MK1 carries a leakage-sized current, so MK1 kept the
0.2 um of the hand sizing. Five points outside the grid were tried from the
fastest OR8 trial (``trials_edges.csv``):

=======================  ==============  ===================================
Change                   Cost, tt (ps)   Result
=======================  ==============  ===================================
none (fastest trial)     289.0           passes
MN 1.44 (2 fingers)      261.8           slow precharge at ss (Y 0.087 V at 0.5 ns)
MN 1.92 (2 fingers)      246.4           slow precharge at ss (Y 0.069 V at 0.5 ns)
MP 1.6                   286.8           B reaches M2's threshold in precharge
M = 24                   288.7           passes
MPOUT 2.0                286.2           slow precharge at ss (Y 0.100 V at 0.5 ns)
=======================  ==============  ===================================

We kept the single-finger PDN, because a wider one fails the precharge check
at ss.

The OR16 was refined in the same way: the chosen OR8 is its first trial, and
each round tries one grid step up and down on MP, M, MDIS, MPRE, MK1, MK2 and
MPOUT. It ran 51 trials in five rounds, and 37 passed. The OR8's own sizes
pass as an OR16 at 346.6 ps. Every failure was in the all-high precharge:

- MDIS 0.5 um (5 trials) leaves B at 0.54 V at tt, above M2's threshold;
- MP 1.24 um (5 trials) holds B at 0.36 V at tt, within 0.1 V of M2's
  threshold;
- MPRE 0.30 um with M = 20 (4 trials) passes at tt, but at ss Y is still
  at 0.098 V 0.5 ns after the CLK fall.

Hold low at ss, where MK1 and MK2 face the leakage of sixteen PDN branches
mirrored onto DYN, gave a highest Y of 2.2 to 3.7 mV in every trial.

The first round found M = 20. In the other four the fastest trial moved only
in MK1's length, from 0.2 um down to 0.13 um at the end of its grid, on delay
differences under 1 fs. We left that in place, because a tolerance on ties
would change how the OR8 and OR4 are chosen.

Chosen sizes
------------

The chosen OR8 is not the fastest trial. It is the narrowest within 5 % of
it, 3.5 % slower, with M = 16 instead of 20 (1.04 um less M2) and MPRE
0.4 um.

sudyn_eccd_or8_1 (total width N 13.83 um, P 3.90 um):

==========  ====  ========  ========  =======
Device      Type  W (um)    L (um)    Fingers
==========  ====  ========  ========  =======
MP          pmos  1.00      0.13      1
MN0 .. MN7  nmos  0.96      0.13      1
M1          nmos  0.30      0.15      1
MDIS        nmos  0.80      0.13      1
M2          nmos  4.15      0.13      5
MPRE        pmos  0.40      0.13      1
MK1         pmos  0.30      0.20      1
MK2         pmos  0.30      0.40      1
MNOUT       nmos  0.40      0.13      1
MPOUT       pmos  1.60      0.13      2
MNCK        nmos  0.50      0.13      1
MPCK        pmos  0.30      0.13      1
==========  ====  ========  ========  =======

M is 16 (15.96 after folding). sudyn_eccd_or4_1 (total width N 9.99 um,
P 3.80 um) has the same devices and sizes, with four PDN devices MN0 .. MN3
and MPRE 0.30 um.

The fastest OR16 trial (333.4 ps) has M = 20, so M2 takes six fingers. The
chosen OR16 is the narrowest within 5 % of it, 3.5 % slower, and comes back
to M = 16 and MPRE 0.30 um, which are the sizes of the OR4 with sixteen PDN
devices. Its N row holds 25 fingers (16 inputs, M1, MDIS, five of M2, MNOUT
and MNCK).

sudyn_eccd_or16_1 (total width N 21.51 um, P 3.80 um):

============  ====  ========  ========  =======
Device        Type  W (um)    L (um)    Fingers
============  ====  ========  ========  =======
MP            pmos  1.00      0.13      1
MN0 .. MN15   nmos  0.96      0.13      1
M1            nmos  0.30      0.15      1
MDIS          nmos  0.80      0.13      1
M2            nmos  4.15      0.13      5
MPRE          pmos  0.30      0.13      1
MK1           pmos  0.30      0.20      1
MK2           pmos  0.30      0.40      1
MNOUT         nmos  0.40      0.13      1
MPOUT         pmos  1.60      0.13      2
MNCK          nmos  0.50      0.13      1
MPCK          pmos  0.30      0.13      1
============  ====  ========  ========  =======

sudyn_eccd_ref (total width N 7.98 um, P 0.30 um):

======  ====  ========  ========  =======
Device  Type  W (um)    L (um)    Fingers
======  ====  ========  ========  =======
MPR     pmos  0.30      0.18      1
MNR1    nmos  7.68      0.13      8
MNR2    nmos  0.30      0.15      1
======  ====  ========  ========  =======

Results
-------

Every figure below comes from ``python3 benches/eccd_sizing/search.py``,
which writes them to ``benches/eccd_sizing/results.csv``. The OR8, OR4 and
footless columns are from the run at commit 4955b58, and the OR16 column is
from the run at commit 22736a6, which gave the other columns again digit for
digit. The source column names the bench deck and its measurement. The footless OR8 is
``cells/sudyn_sfld_or8_1.cdl`` as it stands, in the same delay bench. Its
CLK-rise case is left out, because an input high through precharge breaks the
footless rule.

Typical (tt, 1.2 V, 25 C):

=========================================  =========  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   ECCD OR16  SFLD OR8    Source
=========================================  =========  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    299.1      273.7      345.1                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           294.1      268.6      341.9      93.6        ``delay.sp`` d_in
CLK fall to Y fall (ps)                    165.9      188.3      208.8      120.5       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0025     0.0019     0.0020                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.196      1.200      1.200                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.474      0.442      0.516                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.252      0.256      0.255                  ``hold.sp`` bp_max
M2 threshold (V)                           0.382      0.382      0.382                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.002      0.008      0.009                  ``hold.sp`` yp_max
Reference current (nA)                     0.022      0.022      0.022                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.071      0.071      0.071                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         51.6       45.9       60.4       25.6        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          3.4        3.4        3.4        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  =========  ==========  ======================

Slow (ss, 1.08 V, 125 C):

=========================================  =========  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   ECCD OR16  SFLD OR8    Source
=========================================  =========  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    559.2      508.1      652.2                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           551.2      499.7      648.3      150.5       ``delay.sp`` d_in
CLK fall to Y fall (ps)                    275.4      315.7      333.7      190.2       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0030     0.0023     0.0023                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.072      1.080      1.074                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.495      0.456      0.557                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.239      0.241      0.242                  ``hold.sp`` bp_max
M2 threshold (V)                           0.369      0.369      0.369                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.003      0.016      0.047                  ``hold.sp`` yp_max
Reference current (nA)                     0.139      0.139      0.139                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.060      0.060      0.060                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         40.8       37.4       45.4       21.0        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          2.7        2.7        2.8        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  =========  ==========  ======================

B at the CLK fall is the charge left from evaluation, which MDIS clears
within the precharge. The highest B once Y has fallen stays about 0.13 V
below M2's threshold at both corners. The OR4 precharges more slowly than the
OR8 because its MPRE is 0.30 um. The OR16 has the same MPRE, and with sixteen
inputs high it starts the precharge with more charge on B (0.56 V at ss), so
its highest Y from 0.5 ns after the CLK fall on (0.047 V at ss) is the
nearest any figure of the chosen gates comes to its pass rule.

One reference for three gates
-----------------------------

The OR4, OR8 and OR16 share MN (0.96 um), M1 (L = 0.15 um) and MPR
(L = 0.18 um), so one ``sudyn_eccd_ref`` biases all three, unchanged. Its
MNR1 replicates the PDN of an OR8, and in the OR16 MK1 sources the same
current against twice that PDN width. The search checks this in hold low at
ss, where the leakage is highest. The OR16 holds Y at 2.3 mV there (the
OR8 3.0 mV), with the reference at 0.139 nA and VDD - VBIAS at 0.060 V for
all three gates.

MK2 does most of that work. We ran ``hold.sp`` once more at the chosen OR8
and OR16 sizes with MK2 taken out of the netlist (commit 22736a6, not part of
the search). MK1 alone holds both gates at tt (highest Y 2.0 mV for the OR8,
1.6 mV for the OR16), and neither at ss, where Y reaches 1.08 V for both.
So at ss the OR16 relies on MK2 exactly as the OR8 does, and asks nothing
more of the reference.

Cross-check
-----------

The delays, hold levels, precharge levels and energies of the OR8 at tt were
compared with a second simulation written apart from ``delay.sp`` and
``hold.sp``. It reads the cells from their CDLs in ``cells/``, drives them
from PWL sources with the same 40 ps edges, runs the hold case with a 20 ns
maximum step instead of 10 ns, and writes the waveforms with ``wrdata``.
Python then finds each crossing by linear interpolation and each energy as the
trapezoidal integral of VDD times the supply current from 3 ns to 7 ns. The
reference current is compared with a lone MNR1 in its own test.

=======================================  ================  ====================
Figure                                   Tolerance         Difference found
=======================================  ================  ====================
d_clk, d_in, d_pre                       1 % + 1 ps        under 0.1 ps
Hold low and precharge, highest Y        10 % + 0.2 mV     under 1 uV
Hold high, lowest Y                      5 mV              2.5 mV
B at CLK fall, highest B                 2 % + 2 mV        under 0.1 mV
Energy per cycle, both cases             2 %               under 0.1 %
=======================================  ================  ====================

The hold-high level gets an absolute band because Y sits at the rail and its
lowest point from 3 ns on is the residue of the step control at the 3 ns
breakpoint, which depends on the step. The same tests check that a doubled or
halved figure, two swapped figures, and each figure taken on the other edge or
in the other sense (the sign of the supply charge, for example) fall outside
the band. The hold-high level is left out of the last check, because its
highest and lowest points both sit at the rail. The second simulation takes
about 7 s (``PYTHONPATH=. python3 -m pytest -q tests/test_eccd_sizing.py``).

What was not met
----------------

Every hold, precharge and reference limit is met at both corners with the
margins above, without MK3. The speed is the weak point:

- the ECCD OR8 is about 3.1 times slower than the footless OR8 at tt (294 ps
  against 94 ps for an input rise) and needs about twice its energy in a
  switching cycle;
- precharge is also slower (166 ps against 121 ps), because B still holds
  about 0.47 V at the CLK fall and M2 fights MPRE until MDIS clears it;
- the delay is limited by the small PDN current, as each PDN device has B on
  its source. A wider PDN is the only lever found that gains more than a few
  percent, and at 1.44 um it fails the precharge check at ss;
- VDD - VBIAS is 0.060 V at ss, only 10 mV above the search's margin (the
  limit is 0.03 V), and it shrinks with a shorter MNR2;
- the OR16 is 16 % slower than the OR8 (342 ps against 294 ps for an input
  rise at tt) and needs 17 % more energy in a switching cycle.

This is a schematic study. It has no wiring capacitance, no mismatch and no
noise checks, and the inputs are ideal ramps.

Layout
------

Every device of the four cells is at least 0.30 um wide per finger, so the
generator can draw each one as sized, and the weak devices differ from the
others only in L. Their netlists are ``cells/sudyn_eccd_or8_1.cdl``,
``cells/sudyn_eccd_or4_1.cdl``, ``cells/sudyn_eccd_or16_1.cdl`` and
``cells/sudyn_eccd_ref.cdl``, written by the search with the devices, nets
and sizes of ``benches/eccd_sizing/sudyn_eccd.sp``. The generator builds the
OR8, OR4 and reference (``make cells``): the OR8 at 6.72 by 7.56 um, the
OR4 at 11.04 by 3.78 um (14.40 um before row tracks over the P row) and the
reference at 3.36 by 7.56 um. The figures
above are from the schematic and not from these layouts.

The OR16 must fit in 10.56 um at double height. The generator of commit
252b4a5 built it by hand at 9.12 by 7.56 um (the third of 11 placements,
32 s on one core), and ``signoff run`` with ``--only drc,lvs,lef`` passed on
that layout. It is not yet among the cells that ``make cells`` builds. The passing OR16 trial with M = 12 has four M2
fingers (N 20.48 um) if a narrower N row is ever needed, at 370.7 ps, which
is outside the 5 % window.
