Conditional-keeper domino OR8
=============================

``sudyn_ckd_or8_1`` follows figure 2(a) of the ECCD paper (Enhanced current-comparison-based domino for
low-power wide gates, section 1): a small keeper K1 holds the dynamic node at the start of evaluation, and
a large keeper K2, enabled by a delayed clock, holds it for the rest of the phase. The paper's text gives
K1 the least size and leaves K2 and the delay of the inverters (T\ :sub:`keeper`) to the designer. Our
reading of the circuit:

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - W / L (um)
     - Role
   * - MPRE
     - pmos
     - DYN
     - CLK
     - VDD
     - 0.5 / 0.13
     - precharges DYN while CLK is low
   * - MN0..MN7
     - nmos
     - DYN
     - A0..A7
     - VSS
     - 0.5 / 0.13
     - pull-down, one branch per input, no foot
   * - MK1
     - pmos
     - DYN
     - Y
     - VDD
     - 0.3 / 0.4
     - K1, the small feedback keeper, enabled in both phases
   * - MK2
     - pmos
     - DYN
     - KB
     - VDD
     - 0.6 / 0.13
     - K2, the large keeper
   * - MD1N, MD1P
     - inverter
     - CLKB
     - CLK
     -
     - 0.3 / 1 each
     - first inverter of the delay, long channels
   * - MD2N, MD2P
     - inverter
     - CLKD
     - CLKB
     -
     - 0.3 / 1 each
     - second inverter, giving the delayed clock CLKD
   * - MGP1, MGP2
     - pmos
     - KB
     - CLKD, DYN
     - VDD
     - 0.3 / 0.13
     - pull-up of KB = NAND(CLKD, DYN)
   * - MGN1, MGN2
     - nmos
     - KB, NX
     - DYN, CLKD
     - NX, VSS
     - 0.3 / 0.13
     - series pull-down of the NAND
   * - MNOUT, MPOUT
     - inverter
     - Y
     - DYN
     -
     - 0.5 and 1 / 0.13
     - output inverter

KB = NAND(CLKD, DYN), so K2 turns on only once CLKD has risen while DYN is still high. An input that
pulls DYN below the NAND's threshold before that keeps K2 off for the whole cycle. In precharge CLKD is
low and K2 is off. The sizes are first choices: every device is at least 0.30 um wide, and K1 and the
delay inverters are made weak by their length. The study sizes the gate to the common delay later
(``plan:study:ckd_equal_delay``).

The gate is footless, so it has the footless input rule and its checks, and its inputs have a window.

Enabling delay
--------------

The enabling delay is the time from CLK's 50 % rise to K2's gate at 90 % of VDD with every input low, so
K2 counts as on from the start of its gate's fall. ``benches/ckd_enable.sp`` gives it at both corners,
and against it the time from CLK's rise to DYN below the output inverter's switching threshold when A0
comes from a kit ``sg13g2_and2_1`` gated by CLK, as the block delivers every domino input. The
specification row ``enable_margin_ckd_or8`` asks the difference to be positive.

Window
------

An input that rises after K2 is on must beat it. The Liberty gives every input a late-rise check: the
``rise_constraint`` of its ``setup_rising`` group, a negative setup, the latest rise after CLK at which
Y still reaches 90 % of VDD and K2's gate stays above 90 % of VDD, at 1 fF and 70 fF. It is bisected on
the extracted netlist like the other checks (Characterisation, section Constraints). The An-rise arc is
characterised with the input at that latest arrival, read from the table at the fastest clock slew and
interpolated over the input's transition. signoff's vectors for the CKD raise each input together with
CLK, and its arcs check then compares the Liberty's delays with those runs.

Figures
-------

Beside the footless OR8, from the committed Liberty of commit 1592921 (the
CKD OR8) and of the central cells, the bench rows of the 2-core CI run at
20712e7 and ``signoff run signoff/sudyn.toml --only drc,lvs,lef,original,abutment``
(areas); delays at 0.06 ns and 5 fF, windows at 0.02 ns on both edges:

================================  ===============  ===============
Figure                            sudyn_ckd_or8_1  sudyn_sfld_or8_1
================================  ===============  ===============
area                              47.17 um2        25.40 um2
A0 rise to Y rise, typical        129 ps           125 ps
A0 rise to Y rise, slow           198 ps           194 ps
enabling delay, typical           655 ps
enabling delay, slow              1128 ps
latest rise after CLK, typical    461 ps
latest rise after CLK, slow       801 ps
one input once K2 is on, typical  240 ps
one input once K2 is on, slow     425 ps
================================  ===============  ===============

The CKD's A0 delay is taken at the latest arrival its window allows, the
footless OR8's with A0 rising long after CLK. Neither gate is sized to the
common delay of the study yet.
