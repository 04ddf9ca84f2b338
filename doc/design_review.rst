Design review
=============

The first table holds the faults found in the plan before layout work started, in ordinary operation, in limits and mode changes, and in the CI budget. The second holds the cases of a later reading of the plan and the specification. Each row names the case, its severity, what the design does about it and the test or run that covers it. Where the part is not built yet, the row names the pending entry that holds it open.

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
     - ``signoff run signoff/central.toml`` logic on sudyn_sfld_or8_1 with ``legal``. The CLK-fall arc (``central:arcs``) and the M_Dis bench (``plan:cell:sudyn_eccd_or8_1``) are pending.
   * - A rising-edge flop changes a domino input during evaluation, and a rising-edge capture flop always sees a precharged 0.
     - high
     - Domino inputs launched on the inverted clock and outputs captured by latches open while CLK is high, with hold checked against the precharge delay.
     - Pending (``central:routed``, ``plan:routed``).
   * - The tag slice's hold is taken from the wrong edge, and A and B are non-unate to MISS.
     - high
     - Setup to CLK rise, hold to CLK fall, non_unate arcs.
     - Pending (``plan:cell:sudyn_eccd_tag8_1``).
   * - An evaluated ECCD output is not held: M_K1 recharges DYN during a long evaluation.
     - high
     - Hold benches of 10 us at both corners as locked rows, M_K3 as a recorded departure if a sizing fails them.
     - Pending (``central:spec:hold_*``).
   * - VBIAS driven as a logic input puts M_K1 fully on.
     - high
     - ``bias = {VBIAS = "open"}`` and a fixture with sudyn_eccd_ref, the same in the characteriser.
     - Pending (``plan:cell:sudyn_eccd_or8_1``).
   * - Cell Metal2 crossing the middle VDD rail shorts to the platform's via stacks.
     - high
     - No via on the middle rail of a cell (the generator places Via1 only on trunks and diffusion stripes), and the block's own PDN script.
     - ``tests/test_build.py`` (no Via1 on the middle rail). The block is pending (``central:routed``).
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
     - ``.ci/run`` prints the time of each step. The characteriser and stage 2 are pending (``central:liberty``, ``plan:stage2``).
   * - The netlist reader as first planned rejects the kit's own CDL and SPICE, which carry m=1.
     - low
     - M and X device lines with m=1 are read. Any other m, and any m on our own subcircuits, is an error.
     - ``tests/test_netlist.py``.
   * - Pins can miss every routing track of the block.
     - low
     - Pins on 0.42 um tracks, at least 0.36 um long and holding one 0.48 um vertical track. The block sets its own MAKE_TRACKS.
     - ``tests/test_build.py``. The block is pending (``central:routed``).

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
