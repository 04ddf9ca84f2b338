Design review
=============

The first table holds the faults found in the plan before layout work started, in ordinary operation, in limits and mode changes, and in the CI budget. The second holds the cases of a later reading of the plan and the specification. The third holds the review of the generator revision (gate columns, gridless channel, pin landings) and the faults found while building it. Each row names the case, its severity, what the design does about it and the test or run that covers it. Where the part is not built yet, the row names the pending entry that holds it open.

Faults of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A footless gate (SFLD OR8) with every input high when CLK falls never precharges, so Y stays high.
     - high
     - Footless rule: every input is low whenever CLK is low. It is stated in the cell model and given to signoff as ``legal``. ECCD keeps the looser rule only once a bench shows that M_Dis holds B low with every input high.
     - ``signoff run signoff/central.toml``: logic on sudyn_sfld_or8_1 with ``legal``, the rows ``precharge_b_*`` and ``precharge_y_*`` of ``benches/precharge.sp`` on both ECCD cells, and arcs on the footless CLK-fall arc, characterised with the input falling with CLK.
   * - A rising-edge flop changes a domino input during evaluation, and a rising-edge capture flop always sees a precharged 0.
     - high
     - Domino inputs launched on the inverted clock and outputs captured by latches open while CLK is high, with hold checked against the precharge delay.
     - The block in ``block/``: OpenSTA's hold checks of the capture latches through each gate's CLK-to-Y arc (``build/block/reports/6_domino.rpt``), and ``make block-sim``, a gate-level run of the routed netlist over 44 cycles with every mismatch bit going 0 to 1 and 1 to 0. The block of every cell is pending (``plan:routed``).
   * - The tag slice's hold is taken from the wrong edge, and A and B are non-unate to MISS.
     - high
     - Setup to CLK rise, hold to CLK fall, non_unate arcs.
     - Pending (``plan:cell:sudyn_eccd_tag8_1``).
   * - An evaluated ECCD output is not held: M_K1 recharges DYN during a long evaluation.
     - high
     - Hold benches of 10 us at both corners as locked rows, M_K3 as a recorded departure if a sizing fails them.
     - The rows ``hold_low_*`` and ``hold_high_*`` of ``benches/hold.sp`` in ``signoff run signoff/central.toml``, at both corners. No M_K3 was needed.
   * - VBIAS driven as a logic input puts M_K1 fully on.
     - high
     - ``bias = {VBIAS = "open"}`` and a fixture with sudyn_eccd_ref, the same in the characteriser.
     - ``signoff run signoff/central.toml`` logic and arcs on sudyn_eccd_or8_1 and sudyn_eccd_or4_1 at both corners, with the characteriser using the configuration's fixture.
   * - Cell Metal2 crossing the middle VDD rail shorts to the platform's via stacks.
     - high
     - No via on the middle rail of a cell (the generator places Via1 only on trunks and diffusion stripes), and the block's own PDN script.
     - ``tests/test_build.py`` (no Via1 on the middle rail); signoff routed on the block, whose grid is a TopMetal ring with no power via inside the core.
   * - ``port_swap`` passes every check, because the LEF and the layout follow the netlist's port order.
     - high
     - Port order stated once, by the Verilog module, and given to signoff as ``ports``; LEF pins in that order.
     - The ``port_swap`` fault of ``signoff/central.toml`` fails lvs; ``tests/test_build.py`` compares the configured order with the module.
   * - The kit's ntap1 under the VDD rail breaks NBL.a.
     - high
     - Rail ties are plain Activ and Cont strips with no nBuLay, as in the kit's cells. ntap1 and ptap1 stay for use outside rows.
     - ``tests/test_build.py`` (no nBuLay in a row cell); signoff drc.
   * - Retrying a failed route by widening cannot help, and a half-row channel holds few tracks.
     - high
     - The placer folds devices, splits and reorders chains, moves them between the halves and shifts rows. The router breaks constraint cycles with doglegs, ends Metal2 branches in side-capped pads so that opposite branches stop one track apart, and can move one net of a row onto a Metal2 track over it. After a bounded number of placements it stops and names the nets and their spans. The channel capacity is fixed in ``doc/template.rst``.
     - ``tests/test_route.py`` (forced cycle, overflow); ``tests/test_template.py``; ``tests/test_layout_cases.py``. First-guess ECCD OR8 and OR4 netlists do not route yet and stand in ``tests/misses.txt``. OR16 and the tag slice are pending.
   * - Characterisation at one process per point and two CI stages overrun the 60 minute budget.
     - high
     - One ngspice process per arc sweep, two CI stages, measured times in place of budget lines.
     - ``.ci/run`` prints the time of each step, the characterisation of stage 1 among them (``doc/budget.rst``). Stage 2 is pending (``plan:stage2``).
   * - The netlist reader as first planned rejects the kit's own CDL and SPICE, which carry m=1.
     - low
     - M and X device lines with m=1 are read. Any other m, and any m on our own subcircuits, is an error.
     - ``tests/test_netlist.py``.
   * - Pins can miss every routing track of the block.
     - low
     - Pins on 0.42 um tracks, at least 0.36 um long and holding one 0.48 um vertical track. The block sets its own MAKE_TRACKS.
     - ``tests/test_build.py``; signoff routed on the block. Its horizontal tracks lie half a pitch off the rows (see the last row of the generator revision).

Second reading
--------------

No simulation has been run for these cases yet, because every part they touch is still to be built. Each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Rule for the part when it is built
     - Covered by
   * - The block launches a footless input at CLK fall and holds it high through precharge, so DYN never precharges and the only timed arc starts half a cycle early.
     - high
     - In the block, each SFLD and CKD input is ANDed with CLK after its inverted-clock flop, and the gates are kept from optimisation.
     - Pending (``plan:block:footless_inputs``).
   * - An OR input that falls late, after CLK rises, is evaluated as high, and no Liberty check sees it.
     - high
     - Every ECCD OR and AND-OR cell gets setup of An fall to CLK rise and hold of An fall to CLK fall, and SFLD and CKD get the checks of the footless rule.
     - Pending (``plan:liberty:input_fall_checks``).
   * - Matching the SFLD delay by its keeper ratio alone can leave a keeper so strong that one input no longer switches Y under skewed corners or mismatch.
     - high
     - K is capped so that one input switches Y with margin under nmos/pmos skew and mismatch, and the common delay is reached by narrowing the PDN with the keeper scaled to it.
     - Pending (``plan:study:sfld_keeper_cap``).
   * - Setup and hold searches of the tag slice are missing from the CI budget.
     - medium
     - Setup and hold are searched on the worst A and B pin only, with 3 by 3 tables, and the runs are counted in the budget.
     - Pending (``plan:liberty:tag_constraint_budget``).
   * - Hold is shown with a quiet VBIAS, while the block routes VBIAS beside switching nets.
     - high
     - The hold-high bench is repeated with the block's extracted VBIAS net and its neighbours falling; VBIAS is shielded or decoupled, or M_K3 is fitted, if Y dips.
     - Pending (``plan:block:vbias_coupling``).
   * - CKD is reported in the equal-delay study without being sized to the target.
     - medium
     - CKD is sized to the same target, the target is one that all three gates meet, and CKD counts in ``delay_mismatch_pct``.
     - Pending (``plan:study:ckd_equal_delay``).

Generator revision
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A pin pad needs room in the channel. At kit widths (N 0.74, P 1.12) a nand2 has room for one 0.42 um track, which its output trunk takes, and two pads of neighbouring gates 0.51 apart cannot share a level.
     - high
     - Wires are placed gridless at the rule table's spacing, pads count in their column, and each finger holds its contacts at the rail end, so that trunks may run over the diffusion and only poly pads keep Cnt.e and Gat.d from it. The nand2 case builds at 1.92 um.
     - ``tests/test_layouts.py`` (every case builds), ``tests/test_route.py`` (a channel one wire past its capacity), ``make cases-signoff`` (drc, lvs, lef, original).
   * - A pin landing can have no legal Metal2 position: in an inverter the landing of A on the 0.48 um track lies 0.16 um from the straight Metal2 of Y.
     - medium
     - Each pin's landing is chosen before the wires get their heights, and turns into orders of the wires whose branches pass it. The column offset is searched per cell in 0.04 um steps, and one site is added only where no offset routes.
     - ``tests/test_layouts.py`` (every pin of every built cell lands on a track, clear of other Metal2 by Mn.b).
   * - The Kernighan-Lin split is random, so the pins of a double-height cell move between builds.
     - medium
     - The bisection starts from the constructive order's partition with sorted nodes and a fixed seed, so networkx draws nothing from its global state. The GDS writer stamps a fixed time.
     - ``tests/test_layouts.py`` (two processes build the same GDS and LEF bytes; one process builds the same shapes twice, for a single-height case and the footless OR8); ``tests/test_place.py`` (the same split from either finger order).
   * - A gate tied to a rail (a keeper held off by VDD) was drawn as a stub that DRC and LVS reject.
     - high
     - A rail net used as a gate reaches the channel through the one stripe of that rail nearest its gates, as any other net does.
     - ``keeper_vdd`` in ``signoff/cases.toml`` (single height) and in ``tests/test_layout_cases.py`` (double height, kit deck).
   * - Nothing checked the promise of one tap contact in every site.
     - low
     - None needed in the drawing. A test was added.
     - ``tests/test_layouts.py`` (one contact centred in every site of every rail).
   * - Two Via1 cuts of different nets exactly V1.b apart pass DRC, but Magic's GDS input grows cuts by half of V1.b to read arrays and joins them, so LVS saw DYN and Y of the footless OR8 shorted.
     - high
     - Wires whose branches face each other in one column keep their cuts one grid step past V1.b.
     - ``tests/test_layouts.py`` (no two Via1 cuts exactly V1.b apart); ``signoff run signoff/central.toml`` lvs.

   * - Networkx's Kernighan-Lin bisection keeps the node count of each half, so with 17 N and 7 P fingers it put the two keepers with the pull-down network, away from DYN.
     - medium
     - The shorter row is padded with unconnected nodes, so its fingers move freely, and each row is then evened out by the finger that adds least to the cut. Both the padded and the plain bisection, from both starts of the P row and mirrored, are offered to the router.
     - ``tests/test_place.py`` (the least-cut finger moves, in both name orders; the halves of an OR8 share DYN).
   * - A dogleg inserted a wire into the channel's list, and the orders that the pin landings had set named wires by index, so after a split they held between the wrong wires; the next landing round started from the split wires.
     - medium
     - Indices after the cut move up by one, an order on the cut wire goes to its part beside the landing, a pin wire is never cut, and each landing round starts again from the uncut wires.
     - ``tests/test_route.py`` (a dogleg keeps the landing order on the part beside the pin).
   * - The footless OR8 placed the precharge, keeper and output stage in one half when the slot search ranked only by aligned gates, and the ECCD M2 half kept the clock inverter at one end and MDIS at the other.
     - medium
     - A second beam ranks states by the facing cycles and the channel density, counting nets that still have fingers to place as open to the right, and the two beams' orders are taken in turn.
     - ``tests/test_place.py`` (cycles and pending density); ``make bench``.
   * - Metal2 added below a via for Mn.d ran into a row track 0.15 um away (M2.b in the kit's deck, found on a first single-height ECCD OR4).
     - high
     - A branch whose via sits above a row track starts its wire far enough up that the branch needs no added Metal2.
     - ``tests/test_route.py`` (the lifted branch length); kit DRC of the cells in ``signoff run signoff/central.toml``.
   * - The minimum cut keeps the ECCD OR8's clock inverter and MDIS with M2, and MP with the pull-down network. No placement of that split routed in 200 tries: the M2 half needs five channel levels where its fingers leave three, and MP over the pull-down caps the pads of its right end at two.
     - high
     - A net with three or more N columns weighs least when cut, because a row track joins it and a crossing reaches it straight down. A bounded local search follows the bisection and offers the four least-cut splits that gather every device of one net into one half, with the longer row grown by three fingers at most. Gathering CLKB moves the clock inverter and MDIS to the pull-down half, and the OR8 routes at 6.72 um.
     - ``tests/test_place.py`` (gathered splits, least cut first, in both name orders; the slack just past its limit); ``signoff run signoff/central.toml`` (drc, lvs of ``sudyn_eccd_or8_1``).
   * - With two tracks over one row, a branch or straight crossing from a column of the lower track rose through the upper one; in the reference cell it joined VBIAS and X.
     - high
     - The lower track is the net with a column outside the upper track, its branch and crossing use only such columns, and where neither net has one only the first track is drawn.
     - ``tests/test_route.py`` (the stacking order in both column orders; interleaved nets keep one track); lvs of ``sudyn_eccd_ref``.
   * - A track net's one channel terminal could share its column with the net's own P stripe; two terminals in one column take no wire, so the pull-down drains of the single-height OR4 were left apart from MP.
     - high
     - The terminal and the P stripe become one straight Metal2 line, as for any facing pair of one net.
     - lvs and logic of ``sudyn_eccd_or4_1`` in ``signoff run signoff/central.toml``.
   * - A rail used as a gate reached the channel only through its own diffusion in the same half. In the reference cell the split left the eight MNR1 fingers, gated by VSS, in a half whose diffusion is all VBIAS and X, so their gates floated.
     - high
     - Such a rail crosses the VDD rail on Metal2 from a stripe of the half that has its diffusion, as a signal net does. A build with the rail's diffusion in neither half stops with an overflow that names the rail.
     - lvs of ``sudyn_eccd_ref`` in ``signoff run signoff/central.toml``; ``tests/test_layouts.py`` (the reference cell's VSS crossing on Metal2).
   * - The landings of A1 to A7 of the ECCD OR8 lie in two rows 0.39 um apart, enclosed by the cell's own Metal2 above and below, so each can leave only by Via2 to Metal3 at its landing. With Metal3 tracks on the row grid, A6 and A7 share one track, and the detailed router needed its stubborn iterations or did not settle.
     - medium
     - The block's Metal3 and Metal5 tracks lie half a pitch (0.21 um) off the rows, and the router then ends with no violation in six iterations, though still about 3.5 minutes in detailed routing. The generator does not yet check that every landing has a Metal3 exit of its own; that fix is not built.
     - ``make block`` (the route check stops the flow on any violation) and signoff routed.
