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
a replica of M1. MPR carries the leakage of MNR1, so MK1 sources about
(W_MK1 / W_MPR) times the leakage of an OR8 PDN.

Every device has L = 0.13 um, and every width follows the generator's grid
(a multiple of 5 nm, and of 10 nm under 0.3 um). Fingers are at most 0.96 um
for nmos and 1.24 um for pmos.

Benches
-------

The schematic netlists are ``benches/eccd_sizing/sudyn_eccd.sp``. The
benches are ``delay.sp`` and ``hold.sp`` in the same folder. Each run folder
gets the kit's ``.spiceinit``, a ``corner.inc`` with the model section,
temperature and VDD, and a ``cells.sp`` with the trial's netlists and a
wrapper ``dut`` that ties A1 .. An-1 together. Input and clock edges are
ideal 40 ps ramps.

=======  =====  ===========  =====  =======
Corner   Model  Section      VDD    Temp
=======  =====  ===========  =====  =======
tt       tt     ``mos_tt``   1.2 V  25 C
ss       ss     ``mos_ss``   1.08 V 125 C
=======  =====  ===========  =====  =======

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

Search
------

``python3 benches/eccd_sizing/search.py`` runs the whole study with at most
four ngspice processes (``OMP_NUM_THREADS=1``, one folder per run under
``build/eccd_sizing``). The defaults are 64 random samples, 6 refinement
rounds and seed 13, so a rerun gives the same tables. It took 5 minutes here.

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
Variable   Device                              Values (um, or ratio)
=========  ==================================  ========================================
mn         MN0 .. MN7                          0.4, 0.5, 0.6, 0.8, 0.96
mp         MP                                  0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.24
m1         M1 and MNR2                         0.15, 0.2, 0.3, 0.4, 0.5
ratio      M, so W_M2 = M * W_M1               6, 8, 10, 12, 16, 20
mdis       MDIS                                0.5, 0.8, 0.96, 1.5, 1.92
mpre       MPRE                                0.3, 0.4, 0.5, 0.6
mk2        MK2                                 0.15, 0.2
mpout      MPOUT                               0.6, 0.8, 1.0, 1.24, 1.6
mpr        MPR                                 0.15, 0.2, 0.3
=========  ==================================  ========================================

MK1 (0.15), MNOUT (0.4), MNCK (0.5) and MPCK (0.3) were held fixed. MNR1 is
always eight times MN.

The OR8 search ran 130 trials and 93 passed. The failures were hold high (17
at ss, 12 at tt), the all-high precharge (19 at ss, 11 at tt) and
VDD - VBIAS under 0.05 V (7 trials, every one with MPR 0.3). So the hold-high hazard is real for small M or a small
MP, but the chosen sizing holds Y at the rail at both corners, and MK3 was not
needed. The OR4 keeps MN, M1 and MPR of the OR8, so that one reference serves
both, and was refined from the OR8 sizing over the other variables in 8
trials (7 passed).

The delay is set mainly by the PDN width, then by MP and M. The fastest
passing trials have MN, MP and MPOUT at the top of their ranges, and beyond
M = 12 the gain is small. MK2 hardly matters (0.15 and 0.2 differ by 0.5 ps),
so MK2 stays at the narrow-width end and no long keeper was needed. Five
points outside the grid were tried from the fastest OR8 trial
(``trials_edges.csv``):

=======================  ==============  ===================================
Change                   Cost, tt (ps)   Result
=======================  ==============  ===================================
none (fastest trial)     309.7           passes
MN 1.44 (2 fingers)      273.2           passes
MN 1.92 (2 fingers)      249.6           slow precharge at ss (Y 0.16 V at 0.5 ns)
MP 1.6                   308.1           B reaches M2's threshold in precharge
M = 24                   303.5           passes
MPOUT 2.0                305.5           passes
=======================  ==============  ===================================

We kept the single-finger PDN. A 1.44 um PDN is 12 % faster but adds 3.8 um
of nmos to the OR8 and to MNR1, and it doubles the PDN fingers.

Chosen sizes
------------

sudyn_eccd_or8_1 (total width N 13.74 um, P 3.79 um):

==========  ====  ========  ========  =======
Device      Type  W (um)    L (um)    Fingers
==========  ====  ========  ========  =======
MP          pmos  1.24      0.13      1
MN0 .. MN7  nmos  0.96      0.13      1
M1          nmos  0.20      0.13      1
MDIS        nmos  0.96      0.13      1
M2          nmos  4.00      0.13      5
MPRE        pmos  0.30      0.13      1
MK1         pmos  0.15      0.13      1
MK2         pmos  0.20      0.13      1
MNOUT       nmos  0.40      0.13      1
MPOUT       pmos  1.60      0.13      2
MNCK        nmos  0.50      0.13      1
MPCK        pmos  0.30      0.13      1
==========  ====  ========  ========  =======

M is 20. sudyn_eccd_or4_1 (total width N 9.90 um, P 3.43 um) has the same
devices and sizes, with four PDN devices MN0 .. MN3 and MPOUT 1.24 um in one
finger.

sudyn_eccd_ref (total width N 7.88 um, P 0.20 um):

======  ====  ========  ========  =======
Device  Type  W (um)    L (um)    Fingers
======  ====  ========  ========  =======
MPR     pmos  0.20      0.13      1
MNR1    nmos  7.68      0.13      8
MNR2    nmos  0.20      0.13      1
======  ====  ========  ========  =======

Results
-------

Every figure below comes from ``python3 benches/eccd_sizing/search.py``,
which writes them to ``benches/eccd_sizing/results.csv``. The source column
names the bench deck and its measurement. The footless OR8 is
``cells/sudyn_sfld_or8_1.cdl`` as it stands, in the same delay bench. Its
CLK-rise case is left out, because an input high through precharge breaks the
footless rule.

Typical (tt, 1.2 V, 25 C):

=========================================  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   SFLD OR8    Source
=========================================  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    324.1      303.9                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           318.3      296.8      93.6        ``delay.sp`` d_in
CLK fall to Y fall (ps)                    197.7      181.0      120.5       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0011     0.0011                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.200      1.197                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.515      0.483                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.261      0.256                  ``hold.sp`` bp_max
M2 threshold (V)                           0.383      0.383                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.008      0.008                  ``hold.sp`` yp_max
Reference current (nA)                     0.017      0.017                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.084      0.084                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         54.8       48.7       25.6        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          3.8        3.8        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  ==========  ======================

Slow (ss, 1.08 V, 125 C):

=========================================  =========  =========  ==========  ======================
Figure                                     ECCD OR8   ECCD OR4   SFLD OR8    Source
=========================================  =========  =========  ==========  ======================
CLK rise to Y rise, A0 high before (ps)    610.0      566.3                  ``delay.sp`` d_clk
A0 rise to Y rise, CLK high (ps)           600.5      554.5      150.5       ``delay.sp`` d_in
CLK fall to Y fall (ps)                    325.6      310.1      190.2       ``delay.sp`` d_pre
Hold low, highest Y (V)                    0.0015     0.0014                 ``hold.sp`` yl_max
Hold high, lowest Y (V)                    1.080      1.073                  ``hold.sp`` yh_min
All-high precharge, B at CLK fall (V)      0.551      0.511                  ``hold.sp`` bp_fall
All-high precharge, highest B (V)          0.246      0.239                  ``hold.sp`` bp_max
M2 threshold (V)                           0.370      0.370                  ``hold.sp`` sweep
All-high precharge, highest Y (V)          0.018      0.017                  ``hold.sp`` yp_max
Reference current (nA)                     0.087      0.087                  ``hold.sp`` iref
VDD - VBIAS (V)                            0.088      0.088                  ``hold.sp`` drop
Energy per cycle, Y switching (fJ)         42.7       39.6       21.0        ``delay.sp`` q_switch
Energy per cycle, inputs low (fJ)          3.0        3.0        0.0         ``delay.sp`` q_idle
=========================================  =========  =========  ==========  ======================

B at the CLK fall is the charge left from evaluation, which MDIS clears
within the precharge. The highest B once Y has fallen stays about 0.12 V
below M2's threshold at both corners.

What was not met
----------------

Every hold, precharge and reference limit is met at both corners with the
margins above, without MK3. The speed is the weak point:

- the ECCD OR8 is about 3.4 times slower than the footless OR8 at tt (318 ps
  against 94 ps for an input rise) and needs about twice its energy in a
  switching cycle;
- precharge is also slower (198 ps against 121 ps), because B still holds
  about 0.5 V at the CLK fall and M2 fights MPRE until MDIS clears it;
- the delay is limited by the small PDN current, as each PDN device has B
  (about 0.55 V) on its source. A wider PDN is the only lever found that
  gains more than a few percent.

This is a schematic study. It has no wiring capacitance, no mismatch and no
noise checks, and the inputs are ideal ramps.

Before layout
-------------

The generator's narrowest finger holds one contact, 0.30 um (Cnt.a plus
twice Cnt.c). MK1 (0.15 um), MK2, M1, MPR and MNR2 (0.2 um) are below it,
so they need either a narrow channel under a wider contacted diffusion or a
new sizing at 0.30 um with a longer L before the cells are drawn. A
first-guess ECCD OR8 and OR4 do not route in the generator yet
(``tests/misses.txt``).
