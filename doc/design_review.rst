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
     - Footless rule: every input is low whenever CLK is low. It is stated in the cell model and given to signoff as ``legal``, for ECCD too, whose looser rule (an input high through precharge) is only tolerated, at the cost of a static current, once a bench shows that M_Dis holds B low with every input high.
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

When these cases were written, every part they touch was still to be built. The first two are now built (see the input-rule revision below), and the rest stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Rule for the part when it is built
     - Covered by
   * - The block launches a footless input at CLK fall and holds it high through precharge, so DYN never precharges and the only timed arc starts half a cycle early.
     - high
     - In the block, every domino input, ECCD's included, is ANDed with CLK after its inverted-clock flop, and the gates are kept from optimisation.
     - ``make block-sim`` (the input rule checked at every domino gate pin) and ``block/check_domino.py`` on the block's domino report.
   * - An OR input that falls late, after CLK rises, is evaluated as high, and no Liberty check sees it.
     - high
     - Every OR and AND-OR cell gets a setup of An fall to CLK rise, and SFLD and CKD also the footless checks (``setup_falling`` and ``hold_rising``). The hold of An fall to CLK fall was dropped, because under the input rule an input falls with CLK.
     - ``tests/extracted/test_constraint_windows.py`` and the block's domino report (see below).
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
   * - The footless OR8 with 0.8 um pull-downs and a 1.2 um output pmos came out 5.28 um wide, with every pull-down device folded in two, because every placement was tried at its least width before any one a site wider, where an unfolded placement routes at 3.84 um.
     - medium
     - The tries go in the order of the cell width they give. The build command prints every folded device, its fingers and the cause.
     - ``tests/test_cli.py`` (the case at 3.84 um with no pull-down folded, and the fold report on fold_wide and fold_grid); signoff/cases.toml on the case.
   * - An N and a P gate of one net with different L in one column were joined by one straight poly line at the N gate's L, so LVS saw the pmos at the wrong L.
     - high
     - A straight line joins only gates of one L. Gates of one net at two L each keep their own poly and meet on a pad.
     - ``tests/test_place.py`` (unequal L in both orders), ``tests/test_layout_cases.py`` (each gate's poly width over its diffusion), and lvs of mixed_l, mixed_l_buf and mixed_l_dh in signoff/cases.toml.
   * - A hierarchical cell was built from its top's own devices only, and a cell with one finger in each row crashed the double-height split.
     - high
     - The build command flattens a cell that instantiates subcircuits, and the split leaves a constructive order with an empty half to the check that drops it.
     - ``tests/test_cli.py`` (hier_and2, inv_dh); inv_dh in signoff/cases.toml.
   * - The ECCD cells are found by trial: the OR8 routes at the 217th placement (about 90 s on one core) and the single-height OR4 at the 363rd (about 3 to 6 minutes), one site wider with M_2 folded into ten 0.415 um fingers, 14.40 um wide. A draft OR16 fails at the default count. The narrow candidates split the inverters and the output stage from their partners, or run B, CLK, CLKB, DYN and Y the whole width of one half.
     - high
     - Built. Each candidate is estimated before it is routed: its channels' wires are placed once in each order of the constraint graph, with no pin and no dogleg, and the wires left outside their bounds are counted. The narrowest candidate estimated at zero is routed first, then at most eight narrower ones. The split by groups shares a PDN's inputs evenly between the halves and keeps, for each of the three least row lengths, the split whose busier half has the fewest nets. Its placements that no min cut finds have a count of their own (48) after the 200 of the others: offered ahead of the cuts in the one queue, the OR8's filled it and the OR8 did not route. With the own count, every cell and case built on 331011b is identical in every layer to 2efee0c. A column's capacity comes from the stripes around it. ``make bench`` at 2acf5f7: the OR8 15.1 s and 6.72 um, its first routed try; the OR4 24.1 s and 11.04 um, its second; the footless OR8, the reference and every case at their earlier width or narrower, each routing at its first try. The 8.64 um OR4 and the 5 s line are not met. The ECCD OR16, sized as the OR4 with sixteen inputs, builds at 9.12 um from a min cut that puts three inputs with M_2 and the output stage, at its third routed try; a draft with M_P of two 1.0 um fingers and M_PRE of 0.4 um routes in none of its 248 placements. Beam states that carry their own signature, facing pairs and net spans, a cut that reads its edge list once and a cached rule table took the OR8 to about 7 s and the OR16 to about 15 s on one core, with every queue and layout unchanged.
     - ``tests/test_search.py`` (search order in both misfit orders, the search count just past its limit, capacity and estimate just past theirs), ``tests/test_place.py`` (groups, split of least row length and of the lighter busier half in both orders, both PDN orders balanced, the split count just past its limit), ``tests/test_search.py`` (the own count just past its limit leaves the cuts' placements unchanged); ``plan:generator:build_time``, ``plan:generator:or4_width``, ``plan:cell:sudyn_eccd_or16_1``.
   * - With row tracks over both rows, the footless OR8 routes at an earlier placement of the same width, and on that layout the Liberty's idle cycle (CLK rising and falling with every input low) summed to 1.80 aJ against 1.68 aJ simulated, +7.2 % against the 5 % of the cross-check. The idle cycle is almost all leakage, while its two CLK pin energies of about 1.016 fJ cancel, so it needs them to about 1e-4 of each.
     - medium
     - The static runs that give the pin energies, and the cross-check's cycle, set reltol 1e-5 and chgtol 1e-18 (the default chgtol, 1e-14 C, is above the whole charge CLK couples into VDD). The relaid cell then reads +0.56 %. The old-convention fault lands inside 5 % on the footless OR8 with these runs, and is a listed miss there. The tracks are merged.
     - ``tests/extracted/test_cycle_energy.py`` in stage 1; ``tests/misses.txt``.
   * - The single-height ECCD OR4 does not reach 8.64 um. In the best placements 8.16 and 8.64 um wide the estimate leaves two wires outside their bounds: the gates of M_2 (net B, 0.83 um fingers) share columns with MP (net Y, 1.0 um), and between diffusions that wide one poly pad fits, not the two that B and Y need.
     - medium
     - Not built. Joining the adjacent gates of M_2 on one pad, tried by hand in the estimate, still leaves two misfits, so the fix lies in the slot order (wide N and wide P gates of two nets kept out of one column) or in folding the P row there. The cell is 11.04 um wide with tracks over both rows.
     - ``plan:generator:or4_width``.
   * - A wider search does not help the OR4 either: with four times the slot orders (keep 48, beam 96) the queue holds 768 placements, and the narrowest that the estimate expects to route is still 11.04 um.
     - low
     - None. The limit is in the columns that M_2 shares with MP, as in the row above, not in the count of orders.
     - ``plan:generator:or4_width``.

Input-rule revision
-------------------

Measurements on the signed-off central cells showed an illegal leakage state, a cycle energy far from a transient, and no check of a late-falling input. The plan's input rule, arcs, constraints and energy convention were revised, and the rows below are built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ECCD Liberty held ``!CLK & A0`` as a leakage state (203 uW at typical in the OR8), an input high through precharge, and lacked CLK high with every input low.
     - high
     - The footless rule is the normal input condition of every domino cell, given to signoff as ``legal``. The leakage states are the three legal ones, each a DC operating point, and the ECCD current with inputs high through precharge is a separate figure (``lib/sudyn_CORNER.inputs_high.csv``) in the datasheet.
     - ``signoff run signoff/central.toml`` (arcs, leakage within its factor); ``tests/test_characterize.py`` (the states and their conditions); ``tests/test_characterize_crosscheck.py`` (the states against our own operating points).
   * - The Liberty's arcs of one ECCD OR8 cycle added up to 2.13 fJ against 59.98 fJ in a transient. The CLK-fall energy took the precharge current off from CLK's 50 % point, and CLK falling with Y high and every input low had no arc.
     - high
     - Energies over legal sequences only, from the start of the input's edge, less only the leakage of the state each run ends in. CLK rise and fall with every input low are CLK pin energies, and the CLK-fall arc has the input falling with CLK, each with its own ``when``.
     - ``tests/extracted/test_cycle_energy.py`` (both cycles of the ECCD and footless OR8 within 5 %) and ``tests/extracted/test_energy_convention.py`` (the old convention, planted as a patch on a copy, fails on the ECCD OR8 because its Liberty then lacks the state with CLK high and every input low; on the footless OR8 it lands inside 5 % since the static runs were made precise, and is a listed miss in ``tests/misses.txt``).
   * - An input high in one cycle and falling after CLK rises in the next is evaluated as a stale 1, and nothing in the Liberty shows it.
     - high
     - A ``setup_rising`` check of every data input, bisected on the extracted netlist at each corner with Y held below 10 % of VDD, on the worst input and given to every input.
     - ``tests/test_constraints.py`` (bisection, limits past the range, worst input in both orders, ngspice output); ``tests/extracted/test_constraint_windows.py`` (Y low 20 ps inside each limit at 1, 5 and 70 fF, and not low 20 ps outside it at 1 or 70 fF).
   * - The block fed the ECCD gates with mismatch bits that stay high through precharge, so each drew about 0.2 mA for half of such cycles.
     - high
     - Every ECCD input is ANDed with CLK after its inverted-clock flop, as the footless inputs are.
     - ``make block-sim``; ``block/check_domino.py`` on the domino report.
   * - A constraint taken once at the reference slews reports slack for an input falling on the slowest slew, though the branch conducts until the input is below the nmos threshold (second review, row 18).
     - high
     - Each constraint is a table over the data and clock slews at their extreme index points, bisected to a criterion with margin.
     - ``tests/extracted/test_constraint_windows.py`` at the slowest data slew.
   * - A gated input in the block falls one and2 delay after CLK falls, so a footless check that asks it to fall first always fails (second review, lesser point).
     - medium
     - The footless cells carry ``setup_falling`` (how late an input may fall after CLK falls, for a precharge of at least 2 ns) and ``hold_rising`` (how early it may rise before CLK rises).
     - The block's domino report, each check with its slack, judged by ``block/check_domino.py``.
   * - Under the input rule no legal state has an input high while CLK rises, so a CLK-rise arc has no side state (second review, lesser point).
     - low
     - No cell has a CLK-rise arc. Every OR cell is timed by its An-rise arc and its CLK-fall arc.
     - ``signoff run signoff/central.toml`` (liberty and arcs).
   * - A tap contact deleted from the built GDS of sudyn_eccd_or4_1 passed every check, since the template's checks ran only on the tests' own builds.
     - medium
     - ``python3 -m sudyn.template_check`` runs the template's checks (frame, taps, Via1 spacing, marker layers, middle rail, pin landings) on every layout that signoff judges, in stage 1 and with the cases.
     - ``tests/test_template_check.py`` (deleted, moved and doubled tap contacts, unreadable files).
   * - Dropping ``POST_FINAL_REPORT_TCL`` from the block's configuration left no domino timing report, and nothing noticed.
     - medium
     - Stage 1 fails unless the domino report exists with every expected section, check and pin, and every slack is met.
     - ``tests/test_domino_report.py``, and a flow run without the line, where the check failed on the missing report.
   * - The AND gates in front of the domino inputs, kept dont_touch from the floorplan on, were passed over by ``global_connect``, so their supply pins stayed unconnected in the database and the routed block failed LVS against it.
     - high
     - The block's PDN script releases the AND gates while it joins the supply pins, and marks them again after.
     - signoff routed (LVS of the block).
   * - The datasheet pictures were too small to read the pin labels (232 by 440 pixels for the footless OR8).
     - low
     - The pictures are drawn at a scale that gives every label readable text.
     - ``tests/test_views.py``.
   * - The footless OR16 (M_PRE 0.8 um) never lets one input flip Y while CLK is low, so its ``hold_rising`` search found no limit, while two inputs flip Y within about 0.15 ns. The footless OR8's limit comes from one input alone, and several inputs rising early together flip Y sooner.
     - medium
     - Where no single input flips Y, the check is searched with every input rising together and that table is given to every input. The case of several inputs on a cell where one input flips Y is not built.
     - ``tests/test_constraints.py`` (the fallback); ``plan:liberty:hold_rising_together``.
   * - Row 17 of the input-rule review: the CKD OR8 with A0 rising after the delayed clock has turned on the large keeper K2, where signoff's vectors apply an input a whole step after CLK. The branch then fights K2, so Y rises late or not at all, and the Liberty's delay no longer holds.
     - high
     - The CKD has a window. Its Liberty carries a late-rise check, the ``rise_constraint`` of ``setup_rising`` (a negative setup), bisected on the extracted netlist with Y reaching 90 % of VDD and K2's gate staying above 90 % of VDD, so K2 never turns on. The An-rise arc is characterised with the input at the latest arrival that this check allows, and the characteriser runs one input 2 ns after CLK, once K2 is on, for the datasheet's statement of whether one branch still switches Y. The signoff vectors of the CKD raise each input with CLK. The enabling delay (CLK's rise to K2's gate at 90 % of VDD) is a bench against one input from the block's and2.
     - ``benches/ckd_enable.sp`` at both corners (``enable_margin_ckd_or8``); ``signoff run signoff/sudyn.toml`` logic and arcs on ``sudyn_ckd_or8_1``; ``tests/extension/test_ckd_window.py`` (20 ps inside and outside the late-rise limit, the limit's sign flipped, the enabling delay against the schematic); ``tests/test_constraints.py`` (the late-rise runs).
   * - Row 20 of the input-rule review: CI on 2 cores. Stage 1 alone needs more than its line on 2 cores, and stage 2 adds the library's cells, their characterisation, the full block and a whole signoff run whose faults rebuild cells.
     - high
     - Stage 2 reuses stage 1's builds, extractions and Liberty, and characterises only the cells outside the central four into their own Liberty. rule_step rebuilds one cell, and every cell builds in seconds. The 2-core run at 94aa0d1 took 3477 s with both OR16 cells, inside 60 minutes, but stage 1 (1402 s) and stage 2 (1816 s) are over their lines, and the projection with the remaining cells and the full block is about 85 minutes, so the characterisation must shrink.
     - ``taskset -c 0,1 bash .ci/run`` on clean clones at 94aa0d1 (3477 s) and at 20712e7 (2441 s, stage 1 in 844 s and stage 2 in 1408 s, inside their lines once the worst input of a constraint was found without a bisection of every input), in the CI budget document.
   * - ECCD gates at ss, 1.08 V and 25 C stalled: a source follower and a diode stacked two minimum-length thresholds under VDD.
     - high
     - PDN, M1, M2 and the reference's nmos at 0.25 um; the sizing adds a cold corner.
     - ``eval_eccd_*``, ``block_latch_wrong``, ``tests/extension/test_fast_transistors.py``.
   * - setup_rising started from Y low, a state the input rule never reaches with the input high, so the footless OR16's limit passed a stale 1.
     - high
     - Every setup_rising run follows an evaluation with the input high and a 3 ns precharge.
     - ``tests/extension/test_stale_input.py``; ``plan:liberty:clk_low_width``.
