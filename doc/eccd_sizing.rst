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
diode MPR, the off device MNR1 with the total PDN width of an OR8 at the
PDN's length, and MNR2, a replica of M1. MPR carries the leakage of MNR1.
MK1 and MPR have the same width, so MK1 sources about (L_MPR / L_MK1) times
the leakage of an OR8 PDN.

Every finger is at least 0.30 um wide, the generator's narrowest finger with
one contact (Cnt.a plus twice Cnt.c), and at most 0.96 um for nmos and
1.24 um for pmos. Widths are on the 5 nm grid. The weak devices MK1, MK2, M1,
MNR2 and MPR are 0.30 um wide and get their weakness from L, as the kit's own
cells do.

The evaluation current runs from VDD through MP, then through a PDN device
that works as a source follower into B, and then through the diode M1, so two
nmos thresholds sit in series under VDD. The kit's lv nmos has its highest
threshold at the minimum length: at ss, 25 C and V_GS = V_DS = 0.5 V, a
0.30 um long device carries 12 times the current per square of a 0.13 um one.
With the PDN, M1 and M2 at 0.13 to 0.15 um, B stalled near 0.53 V at ss,
1.08 V and 25 C, and M2's current barely beat MK2, so DYN never crossed the
output inverter's threshold. The PDN therefore takes its own length (``ln``),
and M1, M2 and MNR2 share one length (``l1``). M2 at the length of M1 makes
W_M2 = M x 0.30 um exactly, folded into equal fingers on the grid, so the
mirror is matched and M is its real ratio. Every other device has
L = 0.13 um.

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
cold     ss     ``mos_ss``   1.08 V  25 C
=======  =====  ===========  ======  =======

The cold corner is the slow end of the ECCD stack: thresholds rise as the
temperature falls, so slow transistors at 1.08 V are slowest at 25 C, not at
125 C.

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

``python3 benches/eccd_sizing/search.py`` runs the whole study with
``SIZING_JOBS`` ngspice processes of one thread each (three by default, one
folder per run under ``build/eccd_sizing``). The first trial is a hand sizing,
the next ``--samples`` are drawn from the grid below with ``--seed``, and then
each of at most ``--rounds`` rounds tries one grid step up and down on every
variable around the fastest passing trial, stopping when that trial no longer
changes. Among the passing trials within 5 % of the fastest, we keep the one
with the least total width.

The run behind this note was
``SIZING_JOBS=5 python3 benches/eccd_sizing/search.py --samples 0 --rounds 4``,
13.5 minutes of wall time on an 8-core machine shared with one other
simulation job. The hand start has the PDN at 0.96/0.20 um, M1 and M2 at
0.30 um with M = 16, and MP at 0.50 um, the sizing that first evaluated at
the cold corner in a probe of the lengths. No random samples were drawn, so
the tables hold the start and its neighbours only. ``--reuse or8 or4 or16``
takes the gates from the trials tables instead of simulating them again,
chooses them by the same rule, and stops if any would change its netlist.

Each trial runs ``delay.sp`` at tt and cold and ``hold.sp`` at tt, ss and
cold. A trial passes when, at every corner:

- hold low, highest Y is below 0.06 V (limit 0.12 V);
- hold high, lowest Y is above 1.0 V (limit 0.9 V);
- precharge with every input high, the highest B after Y falls is at least
  0.1 V below M2's threshold, and Y is below 0.06 V from 0.5 ns after the CLK
  fall on;
- the reference draws less than 50 nA (limit 100 nA) and VDD - VBIAS lies
  between 0.05 V and 0.45 V (limits 0.03 V and 0.5 V);

and when, at tt, the gate with every input low stays below 0.06 V and Y is
back low before the second CLK rise, and at cold the A0-rise delay is at most
0.7 ns and the CLK-rise case evaluates. The extracted cells must evaluate
within 1 ns at every supply and temperature of the library
(``benches/eccd_eval.sp``), and at the cold corner the layouts of this note
add 20 % (OR16) to 85 % (OR4) to the schematic A0-rise delay. The cost is the larger of the two typical delays.

=========  ==================================  ========================================
Variable   Device                              Values (W or L in um, or ratio)
=========  ==================================  ========================================
mn         W of MN0 .. MN7                     0.4, 0.5, 0.6, 0.8, 0.96
mp         W of MP                             0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.24
ln         L of MN0 .. MN7 and MNR1            0.13, 0.15, 0.18, 0.2, 0.25, 0.3
l1         L of M1, M2 and MNR2                0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
ratio      M of the mirror                     6, 8, 10, 12, 16, 20
mdis       W of MDIS                           0.5, 0.8, 0.96, 1.5, 1.92
mpre       W of MPRE                           0.3, 0.4, 0.5, 0.6
lk1        L of MK1                            0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
lk2        L of MK2                            0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
mpout      W of MPOUT                          0.6, 0.8, 1.0, 1.24, 1.6
lpr        L of MPR                            0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4
=========  ==================================  ========================================

MNOUT (0.4), MNCK (0.5) and MPCK (0.3) are held fixed. MNR1 is always eight
times MN wide.

The OR8 search ran 72 trials and 60 passed. Every failure was the all-high
precharge, 7 at tt and ss and 5 at ss alone. The fastest passing trial
(229.7 ps) has MN 0.96 um and MPR 0.15 um long. Five points outside the grid
were tried from it (``trials_edges.csv``):

=======================  ==============  ===================================
Change                   Cost, tt (ps)   Result
=======================  ==============  ===================================
none (fastest trial)     229.7           passes
MN 1.44 (2 fingers)      229.5           passes
MN 1.92 (2 fingers)      243.2           passes
MP 1.6                   187.4           B reaches M2's threshold in precharge
M = 24                   234.9           passes
MPOUT 2.0                228.4           passes
=======================  ==============  ===================================

A wider PDN or MPOUT gains under 1 % and widens the cell, so the grid was
left as it is.

The OR4 and OR16 are refined from the chosen OR8 over every variable except
MN, the two lengths and MPR, which all three share. The OR4 ran 42 trials
(34 passed) and the OR16 45 trials (29 passed). Every failure was again the
all-high precharge check, with MP 0.8 um or MDIS 0.5 um in both gates, and in
the OR16 also with MPRE 0.3 um or M = 20.

Chosen sizes
------------

The chosen OR8 is not the fastest trial. It is the narrowest within 5 % of
it, 0.8 % slower, with MN 0.80 um instead of 0.96 um.

sudyn_eccd_or8_1 (total width N 13.20 um, P 3.50 um):

==========  ====  ========  ========  =======
Device      Type  W (um)    L (um)    Fingers
==========  ====  ========  ========  =======
MP          pmos  0.60      0.13      1
MN0 .. MN7  nmos  0.80      0.25      1
M1          nmos  0.30      0.25      1
MDIS        nmos  0.80      0.13      1
M2          nmos  4.80      0.25      5
MPRE        pmos  0.40      0.13      1
MK1         pmos  0.30      0.20      1
MK2         pmos  0.30      0.40      1
MNOUT       nmos  0.40      0.13      1
MPOUT       pmos  1.60      0.13      2
MNCK        nmos  0.50      0.13      1
MPCK        pmos  0.30      0.13      1
==========  ====  ========  ========  =======

M is 16. sudyn_eccd_or4_1 (total width N 8.20 um, P 3.40 um) has the same
devices and sizes with four PDN devices MN0 .. MN3, M = 10 (M2 3.00 um in
four fingers), MPRE 0.30 um and MK1 0.18 um long.

sudyn_eccd_or16_1 (total width N 18.40 um, P 3.50 um) has sixteen PDN
devices MN0 .. MN15 and differs from the OR8 in M = 12 (M2 3.60 um in four
fingers) and MK1 0.13 um long.

sudyn_eccd_ref (total width N 6.70 um, P 0.30 um):

======  ====  ========  ========  =======
Device  Type  W (um)    L (um)    Fingers
======  ====  ========  ========  =======
MPR     pmos  0.30      0.18      1
MNR1    nmos  6.40      0.25      8
MNR2    nmos  0.30      0.25      1
======  ====  ========  ========  =======

Results
-------

Every figure below comes from the search run above, which writes them to
``benches/eccd_sizing/results.csv``. The source column names the bench deck
and its measurement. The footless OR8 is ``cells/sudyn_sfld_or8_1.cdl`` as it
stands, in the same delay bench. Its CLK-rise case is left out, because an
input high through precharge breaks the footless rule.

Typical (tt, 1.2 V, 25 C):

=========================================  =========  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   ECCD OR16  SFLD OR8    Source
=========================================  =========  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    231.5      210.1      275.6                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           200.3      184.3      231.2      93.6        ``delay.sp`` d_in
CLK fall to Y fall (ps)                    174.1      168.3      166.4      120.5       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0025     0.0021     0.0028                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.200      1.200      1.200                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.427      0.398      0.458                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.130      0.130      0.128                  ``hold.sp`` bp_max
M2 threshold (V)                           0.276      0.278      0.276                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.007      0.006      0.001                  ``hold.sp`` yp_max
Reference current (nA)                     0.063      0.063      0.063                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.109      0.109      0.109                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         50.1       41.3       56.0       25.6        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          3.4        3.4        3.4        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  =========  ==========  ======================

Slow (ss, 1.08 V, 125 C):

=========================================  =========  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   ECCD OR16  SFLD OR8    Source
=========================================  =========  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    387.5      358.0      467.0                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           345.0      321.6      407.0      150.5       ``delay.sp`` d_in
CLK fall to Y fall (ps)                    297.8      279.8      291.8      190.2       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0030     0.0026     0.0033                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.080      1.080      1.080                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.441      0.409      0.481                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.118      0.122      0.116                  ``hold.sp`` bp_max
M2 threshold (V)                           0.242      0.245      0.243                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.015      0.010      0.008                  ``hold.sp`` yp_max
Reference current (nA)                     0.748      0.748      0.748                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.131      0.131      0.131                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         41.3       33.6       45.9       21.0        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          2.8        2.8        2.9        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  =========  ==========  ======================

Cold (ss, 1.08 V, 25 C):

=========================================  =========  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   ECCD OR16  SFLD OR8    Source
=========================================  =========  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    573.5      556.7      702.5                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           518.1      513.6      618.5      149.9       ``delay.sp`` d_in
CLK fall to Y fall (ps)                    311.0      290.8      286.8      193.8       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0027     0.0023     0.0030                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.080      1.071      1.080                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.483      0.459      0.521                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.098      0.105      0.097                  ``hold.sp`` bp_max
M2 threshold (V)                           0.340      0.343      0.341                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.018      0.015      0.003                  ``hold.sp`` yp_max
Reference current (nA)                     0.005      0.005      0.005                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.103      0.103      0.103                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         42.8       35.2       44.8       21.0        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          2.7        2.7        2.7        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  =========  ==========  ======================

The ECCD gates are slowest at the cold corner, 1.5 times their delay at ss
and 125 C, while the footless OR8 barely moves. B at the CLK fall is the
charge left from evaluation, which MDIS clears within the precharge. The
highest B once Y has fallen stays at least 0.12 V below M2's threshold at
every corner.

One reference for three gates
-----------------------------

The OR4, OR8 and OR16 share MN (0.80 um by 0.25 um), M1 (0.25 um) and MPR
(0.18 um), so one ``sudyn_eccd_ref`` biases all three. Its MNR1 replicates
the PDN of an OR8 at the PDN's length, and in the OR16 MK1 sources the same
current against twice that PDN width. The search checks this in hold low at
ss, where the leakage is highest. The OR16 holds Y at 3.3 mV there (the OR8
3.0 mV), with the reference at 0.748 nA and VDD - VBIAS at 0.131 V for all
three gates.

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
Hold high, lowest Y                      5 mV              under 0.1 mV
B at CLK fall, highest B                 2 % + 2 mV        under 0.1 mV
Energy per cycle, both cases             2 %               under 0.1 %
=======================================  ================  ====================

The hold-high level gets an absolute band because Y sits at the rail and its
lowest point from 3 ns on is the residue of the step control at the 3 ns
breakpoint, which depends on the step. The same tests check that a doubled or
halved figure, two swapped figures, and each figure taken on the other edge or
in the other sense (the sign of the supply charge, for example) fall outside
the band. The hold-high level may land on either side of the band in the last
check, because its highest and lowest points both sit at the rail, so that
check does not ask it to. The second simulation takes about 5 s
(``PYTHONPATH=. python3 -m pytest -q tests/test_eccd_sizing.py``).

What was not met
----------------

Every hold, precharge and reference limit is met at the three corners with
the margins above, without MK3. The speed is the weak point:

- the ECCD OR8 is about 2.1 times slower than the footless OR8 at tt (200 ps
  against 94 ps for an input rise) and needs about twice its energy in a
  switching cycle;
- precharge is also slower (174 ps against 121 ps), because B still holds
  about 0.43 V at the CLK fall and M2 fights MPRE until MDIS clears it;
- at the cold corner the ECCD gates are 3.5 to 4.1 times slower than the
  footless OR8, and slower than at the slow corner, so the slow Liberty is
  not their worst case (each ECCD datasheet gives its extracted figure);
- the OR16 is 15 % slower than the OR8 (231 ps against 200 ps for an input
  rise at tt) and needs 12 % more energy in a switching cycle.

This is a schematic study. It has no wiring capacitance, no mismatch and no
noise checks, and the inputs are ideal ramps.

Layout
------

Every device of the four cells is at least 0.30 um wide per finger, so the
generator can draw each one as sized. Their netlists are
``cells/sudyn_eccd_or8_1.cdl``, ``cells/sudyn_eccd_or4_1.cdl``,
``cells/sudyn_eccd_or16_1.cdl`` and ``cells/sudyn_eccd_ref.cdl``, written by
the search with the devices, nets and sizes of
``benches/eccd_sizing/sudyn_eccd.sp``. The generator builds the OR8 at 6.72
by 7.56 um, the OR16 at 8.64 by 7.56 um, the OR4 at 12.48 by 3.78 um and the
reference at 3.84 by 7.56 um (``make cells``). The figures above are from the
schematic and not from these layouts.
