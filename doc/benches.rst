Benches
=======

The benches in ``benches/`` are plain ngspice decks that ``signoff run
signoff/central.toml`` and ``signoff run signoff/sudyn.toml`` simulate on the
extracted netlists at both corners,
with the kit's models and the cells supplied by signoff. Every ECCD gate in
them takes VBIAS from one ``sudyn_eccd_ref`` on the same supply, as in a
block. Outputs carry 5 fF.

Reference
---------

``ref_dc.sp`` takes the DC operating point of ``sudyn_eccd_ref`` alone. It
prints the current drawn from VDD (``iref_na``) and VDD - VBIAS
(``vbias_drop_v``). These are the only figures of the reference, which has
no logic, so the bench stands in for its logic and arcs.

Hold
----

``hold.sp`` raises CLK at 1 ns and keeps it high for 10 us. The footless
OR8 and both ECCD gates hold Y low with every input low, and the ECCD gates
hold Y high with A0 high from the start. The time step is at most 20 ns, so
the 10 us run takes seconds, and the 10 ps first step keeps the clock edge
resolved. Y is judged from 2 ns (low) and 3 ns (high) on. No M_K3 was needed.

``signoff/sudyn.toml`` runs ``hold_library.sp`` as its bench ``hold``. It is
the same deck with every built cell outside the central four added: the
footless OR16 with every input low (``y_low_max_v_sfld_or16``), and the ECCD
OR16 with every input low and with A0 high (``y_low_max_v_eccd_or16``,
``y_high_min_v_eccd_or16``), and the conditional-keeper OR8 with every input
low (``y_low_max_v_ckd_or8``). The central configuration keeps ``hold.sp``,
because signoff supplies only the cells that a configuration lists.

Enabling delay of the conditional keeper
----------------------------------------

``ckd_enable.sp`` (bench ``ckd_enable`` of ``signoff/sudyn.toml``) raises CLK
at 1 ns over 20 ps. One ``sudyn_ckd_or8_1`` has every input low, so DYN stays
high and the delayed clock turns its large keeper MK2 on; the time from CLK's
50 % rise to MK2's gate KB at 90 % of VDD is the enabling delay
(``enable_ps_ckd_or8``). A second one takes A0 from a kit ``sg13g2_and2_1``
gated by CLK, as the block delivers every domino input, and the time from
CLK's rise to its DYN below the switching threshold of the output inverter is
``discharge_ps_ckd_or8``. The threshold is taken on a replica of MNOUT and
MPOUT under a 10 ns ramp, where its output crosses its input. The row
``enable_margin_ckd_or8`` asks the difference to be positive, and
``kb_one_min_v_ckd_or8`` gives the lowest KB of the second gate, which
stays above 90 % of VDD when MK2 never turns on.

From ``signoff run signoff/sudyn.toml`` in the 2-core CI run at commit
20712e7:

==================  ===============  ================
Figure              typ_1p20V_25C    slow_1p08V_125C
==================  ===============  ================
enabling delay      655 ps           1128 ps
margin              545 ps           949 ps
lowest KB, one in   1.117 V          1.014 V
Y low, 10 us hold   0.51 mV          0.90 mV
==================  ===============  ================

A run of the schematic (``tests/extension/test_ckd_window.py``) gives the
enabling delay 494 ps at typical, and 841 ps for the opposite edges (CLK's
fall to KB back at 90 %); the extracted figure lies 25 % above the first,
inside the 35 % that test allows.

Precharge with every input high
-------------------------------

ECCD keeps the looser input rule (an input may stay high through precharge)
only while MDIS holds B below the threshold of M2 against MP and the whole
PDN. ``precharge.sp`` drives every input of the OR8 and the OR4 high from the
start, evaluates with CLK high from 1 ns to 3 ns and then holds CLK low for
10 us. It reports:

- the threshold of M2, taken on a lone copy of the OR8's M2 (4.80 um by
  0.25 um, five fingers) with its drain at VDD, as the gate voltage at 100 nA
  times W/L;
- that threshold less the highest B from the moment Y falls below VDD/10 to
  the end (``b_margin_v_*``), which takes in the peak when MP turns back on;
- the highest Y from 2 ns after CLK falls to the end (``y_pre_max_v_*``).

The margin must be at least 0.05 V and Y at most 0.12 V, the limit of the
hold-low rows. ``signoff/sudyn.toml`` runs ``precharge_library.sp``, the same
deck with the ECCD OR16 added. M2 has the same length in the three gates and
differs only in width, so the OR8's copy gives one threshold for all three.

Evaluation over the supply and temperature range
------------------------------------------------

``eccd_eval.sp`` (bench ``eccd_eval`` of ``signoff/sudyn.toml``) raises CLK
at 1 ns and one input 1 ns later, both with 0.06 ns from 20 to 80 %, with
every other input low. Each ECCD gate gets the input whose A-to-Y arc is the
slowest of its Liberty (A0 of the OR4, A7 of the OR8, A10 of the OR16). The
rows ``eval_eccd_*`` ask Y's rise within 1 ns of the input's at every
combination of 25 and 125 C and 1.08 and 1.2 V at both corners, because the
ECCD stack is slowest with slow transistors at 1.08 V and 25 C, a point
neither corner holds. A gate that has not evaluated 20 ns after its input
leaves the measure empty, and its row fails. ``make evaluation`` runs the
bench with ``signoff sim`` and keeps its values in
``benches/eccd_eval.csv``, which the ECCD datasheets quote.

The domino stage of the block
-----------------------------

``block_latch.sp``, written by ``benches/block_latch.py``, holds the domino
stage of the block's tag comparator at transistor level: eight
``sg13g2_dfrbpq_1`` on the inverted clock for the mismatch bits, an
``sg13g2_and2_1`` per domino input, the footless OR8, the ECCD OR8 and the
ECCD OR4 with one ``sudyn_eccd_ref``, and an ``sg13g2_dlhq_1`` open while
CLK is high on each output. It runs on the 5 ns clock of
``block/constraint.sdc`` over 16 mismatch words: every one-bit word, 0x55,
0xAA, 0xFF, 0x0F, 0xF0, 0x81, 0x00 and 0x80 right after 0x00. Each latch
output is sampled 50 ps before CLK starts to fall and compared with the OR of
its gate's bits. The row ``block_latch_wrong`` asks that none of the 48
values be wrong at the same combinations of supply and temperature as the
evaluation rows. The kit's cells are its schematic netlists, and the clock
is an ideal source.

Both benches also run with the kit's ff models at the four ends of the
range, which no corner of the specification holds, in
``tests/extension/test_fast_transistors.py`` (stage 2), together with the
hold bench.

Results
-------

From ``signoff run signoff/sudyn.toml --only spec`` on the ECCD cells with the
lengthened stack (commit aeb186d), the worst of both corners (slow is
slow_1p08V_125C, typical is typ_1p20V_25C). The evaluation and block rows
take the worst over their eight points of supply and temperature.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - ``ref_current``
     - at most 100 nA
     - 0.748 nA
     - slow
   * - ``ref_bias_drop``
     - 0.03 to 0.5 V
     - 0.108 V
     - typical
   * - ``hold_low_sfld_or8``
     - at most 0.12 V
     - 9.5e-7 V
     - slow
   * - ``hold_low_eccd_or8``
     - at most 0.12 V
     - 2.3e-5 V
     - slow
   * - ``hold_low_eccd_or4``
     - at most 0.12 V
     - 3.0e-4 V
     - slow
   * - ``hold_low_sfld_or16``
     - at most 0.12 V
     - 1.0e-6 V
     - slow
   * - ``hold_low_eccd_or16``
     - at most 0.12 V
     - 2.8e-5 V
     - slow
   * - ``hold_low_ckd_or8``
     - at most 0.12 V
     - 0.0013 V
     - slow
   * - ``hold_high_eccd_or8``
     - at least 0.9 V
     - 1.071 V
     - slow
   * - ``hold_high_eccd_or4``
     - at least 0.9 V
     - 1.079 V
     - slow
   * - ``hold_high_eccd_or16``
     - at least 0.9 V
     - 1.066 V
     - slow
   * - ``precharge_b_eccd_or8``
     - at least 0.05 V
     - 0.119 V
     - slow
   * - ``precharge_b_eccd_or4``
     - at least 0.05 V
     - 0.114 V
     - slow
   * - ``precharge_b_eccd_or16``
     - at least 0.05 V
     - 0.125 V
     - slow
   * - ``precharge_y_eccd_or8``
     - at most 0.12 V
     - 0.0058 V
     - slow
   * - ``precharge_y_eccd_or4``
     - at most 0.12 V
     - 0.0035 V
     - slow
   * - ``precharge_y_eccd_or16``
     - at most 0.12 V
     - 0.0058 V
     - slow
   * - ``eval_eccd_or4``
     - at most 1000 ps
     - 941 ps
     - slow, 25 C, 1.08 V
   * - ``eval_eccd_or8``
     - at most 1000 ps
     - 650 ps
     - slow, 25 C, 1.08 V
   * - ``eval_eccd_or16``
     - at most 1000 ps
     - 753 ps
     - slow, 25 C, 1.08 V
   * - ``block_latch_wrong``
     - at most 0
     - 0 of 48
     - every point
   * - ``enable_margin_ckd_or8``
     - at least 0 ps
     - 542 ps
     - typical

M2's threshold came out at 0.276 V (typical) and 0.242 V (slow) in the sizing
search (ECCD sizing, section Results). At ss, 1.08 V and 25 C the OR4 evaluates
within 59 ps of the row's limit, the least margin of any row here.

Fan-in 16 against the kit's static tree
---------------------------------------

``study/or16_tree.sp`` drives A0 of the extracted OR16 pair and of the kit's
static OR16 (four sg13g2_nor4_1 into an sg13g2_nand4_1, its schematic
netlists) from the same 20 ps ramp, 1 ns after CLK rises, with 5 fF on each Y
at the typical corner. Run by hand at commit deff2d2, and again for the ECCD
OR16 at commit aeb186d, after its stack was lengthened:

==================  ============  ====================  =================
Gate                Area (um2)    A0 rise to Y rise     Liberty, 0.02 ns
==================  ============  ====================  =================
sudyn_eccd_or16_1   65.32         269.5 ps              272.5 ps
sudyn_sfld_or16_1   39.92         139.1 ps              142.6 ps
kit static tree     54.43         76.5 ps               76.1 ps
==================  ============  ====================  =================

The last column is the cells' typical Liberty at 0.02 ns and 5 fF, and for
the tree the kit's typical Liberty, the nor4's fall at its least tabled
transition (0.0186 ns) into the nand4's A pin (2.87 fF) and the nand4's rise
at the nor4's output transition. The kit's cells carry no wiring parasitics
here, while ours are extracted. The ECCD gate is sized for low switching
activity on its wide PDN, not for speed, and the study that sizes every gate
to a common delay is not built yet (``plan:spec:study_or16_*``).

