Benches of the central cells
============================

The benches in ``benches/`` are plain ngspice decks that ``signoff run
signoff/central.toml`` simulates on the extracted netlists at both corners,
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

Precharge with every input high
-------------------------------

ECCD keeps the looser input rule (an input may stay high through precharge)
only while MDIS holds B below the threshold of M2 against MP and the whole
PDN. ``precharge.sp`` drives every input of the OR8 and the OR4 high from the
start, evaluates with CLK high from 1 ns to 3 ns and then holds CLK low for
10 us. It reports:

- the threshold of M2, taken on a lone copy of M2 (4.15 um, five fingers)
  with its drain at VDD, as the gate voltage at 100 nA times W/L;
- that threshold less the highest B from the moment Y falls below VDD/10 to
  the end (``b_margin_v_*``), which takes in the peak when MP turns back on;
- the highest Y from 2 ns after CLK falls to the end (``y_pre_max_v_*``).

The margin must be at least 0.05 V and Y at most 0.12 V, the limit of the
hold-low rows.

Results
-------

From ``signoff run signoff/central.toml --only spec`` at commit d498de1, the
worst of both corners
(slow is slow_1p08V_125C, typical is typ_1p20V_25C):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - ``ref_current``
     - at most 100 nA
     - 0.139 nA
     - slow
   * - ``ref_bias_drop``
     - 0.03 to 0.5 V
     - 0.060 V
     - slow
   * - ``hold_low_sfld_or8``
     - at most 0.12 V
     - 1.3e-6 V
     - slow
   * - ``hold_low_eccd_or8``
     - at most 0.12 V
     - 3.6e-5 V
     - slow
   * - ``hold_low_eccd_or4``
     - at most 0.12 V
     - 2.6e-4 V
     - slow
   * - ``hold_high_eccd_or8``
     - at least 0.9 V
     - 1.076 V
     - slow
   * - ``hold_high_eccd_or4``
     - at least 0.9 V
     - 1.058 V
     - slow
   * - ``precharge_b_eccd_or8``
     - at least 0.05 V
     - 0.125 V
     - slow
   * - ``precharge_b_eccd_or4``
     - at least 0.05 V
     - 0.102 V
     - slow
   * - ``precharge_y_eccd_or8``
     - at most 0.12 V
     - 0.0030 V
     - slow
   * - ``precharge_y_eccd_or4``
     - at most 0.12 V
     - 0.0031 V
     - typical

M2's threshold came out at 0.382 V (typical) and 0.369 V (slow). A copy of
the slow hold deck with more probes had Y of the held-high OR8 at 1.080 V at
1 us, 5 us and 10 us, so its lowest value lies near the clock edge.
