Characterisation
================

The domino cells are characterised with ngspice on the netlists that
``signoff extract signoff/central.toml`` writes to ``build/extracted/``, the
same netlists that signoff simulates, with the kit's corner sections for the
MOS devices, resistors and capacitors. Each ECCD gate carries the fixture of
its signoff configuration, one ``sudyn_eccd_ref`` driving VBIAS from the
same VDD.

::

    make characterize     # build/lib/sudyn_CORNER.lib from the extracted netlists
    make views            # build/verilog/ and build/datasheets/ from lib/ and the models
    make liberty          # both, copied into lib/, verilog/ and doc/datasheets/
    make liberty-extension   # the same for the cells outside the central four

The first three cover the cells of ``signoff/central.toml``. The other cells
of the library (``EXTENSION`` in the Makefile) are characterised from
``signoff/sudyn.toml`` into a library of their own, ``sudyn_ext``, in
``lib/sudyn_ext_CORNER.lib``, so the central cells are not characterised a
second time. The footless OR16 is treated exactly as the footless OR8 below,
because the characteriser reads its footing from the schematic. The ports
and function are read from the configuration's Verilog path,
``verilog/NAME.v``, so for a new cell its model is copied there from
``cells/`` before the first run, and ``make liberty-extension`` then replaces
it with the generated view.

``python3 -m sudyn.characterize signoff/central.toml`` reads the cells, ports,
precharge key, fixtures and corners from the configuration and its locked
limits, the function from each cell's Verilog model and its footing from its
schematic. Every table is swept in one ngspice process with a ``.control``
loop over input transition and load, with one thread, in its own folder under
``build/characterize/``, and a pool runs one process per core.

Input rule
----------

Every domino cell is characterised under the footless rule, which is its
normal input condition: every input is low whenever CLK is low, during
evaluation an input is low or rises once, and it falls at the latest with
CLK. signoff is told so by the ``legal`` key of each cell. Every state,
arc and energy in the Liberty is taken in sequences that this rule allows.

A cell is footless when its data inputs alone can pull a node that a
CLK-gated pmos precharges down to VSS, read from its schematic. The footless
OR8 is such a cell, and an ECCD gate is not, because its pull-down lies
between node A and node B. An ECCD gate also tolerates an input held high
through precharge, since MDIS holds B low, but MP, the pull-down and MDIS then
draw a static current. The characteriser writes that current, less the
fixture's, to ``lib/sudyn_CORNER.inputs_high.csv`` beside each Liberty:

==================  =====================  ================  ==================
Cell                Inputs high            typ_1p20V_25C     slow_1p08V_125C
==================  =====================  ================  ==================
sudyn_eccd_or8_1    the slowest input      118 uA            67 uA
sudyn_eccd_or8_1    every input            124 uA            71 uA
sudyn_eccd_or4_1    the slowest input      119 uA            65 uA
sudyn_eccd_or4_1    every input            124 uA            69 uA
==================  =====================  ================  ==================

The figures are those of the Liberty of commit aeb186d.

Tables and thresholds
---------------------

Tables are 5 by 5, input transition by load:

===========================  ===========================================
Axis                         Points
===========================  ===========================================
input transition, 20-80 %    0.02, 0.06, 0.15, 0.4, 1.0 ns
load                         1, 5, 15, 35, 70 fF
===========================  ===========================================

Delays run from 50 % of the input to 50 % of the output and transitions from
20 % to 80 %, as in the kit's libraries. Inputs are straight ramps. The
reference point of the datasheets and of the Verilog delays is 0.06 ns and
5 fF.

Arcs
----

=========================  ============  ==================================================
Arc                        Cells         Side state
=========================  ============  ==================================================
CLK fall to Y fall         every cell    the slowest single input, falling with CLK
An rise to Y rise          every cell    CLK high from precharge, other inputs low
=========================  ============  ==================================================

There is no CLK-rise arc, because under the input rule an input rises with
CLK or after it, and the An-rise arc times that. The slowest side input is
chosen per corner by simulating each single input at the reference point.

Constraints
-----------

Each data input carries the checks below, related to CLK. Each is a table
over the data transition (``index_1``) and the clock transition
(``index_2``) at the two extreme points, 0.02 and 1.0 ns, and is found by
bisection on the extracted netlist at each corner. Y must stay below 10 % of
VDD where the check matters, so a limit keeps a margin and never lies on the
flip point. The search starts from a DC state, checks that its range has a
flip (it passes at the loose end and fails at the strict end, else the run
fails), and then halves the interval to 2 ps, keeping the passing side.

=================  ==========  ==================================  ================================================
Liberty check      Cells       Meaning                             Run
=================  ==========  ==================================  ================================================
``setup_rising``   every cell  An falls at least this long         evaluation with An high, CLK falls and rises
                               before CLK rises (negative: after)  again 3 ns later, An falls; Y stays low for 3 ns
                                                                   after that rise
``setup_falling``  footless    An falls at the latest this long    evaluation with An high, CLK falls and rises
                               before CLK falls (negative: after)  again 2 ns later, An falls; Y stays low for 3 ns
                                                                   after that rise
``hold_rising``    footless    An rises at the earliest this long  precharge with every input low, An rises, then
                               after CLK rises (negative: before)  CLK; Y stays low until CLK's 50 % rise
``setup_rising``,  CKD         An rises at the latest this long    CLK rises with every input low, then An; Y
rise constraint                before CLK rises (negative: after)  reaches 90 % of VDD and the large keeper's gate
                                                                   stays above 90 % of VDD for 5 ns after CLK
=================  ==========  ==================================  ================================================

The last check, the late rise, belongs to a gate with a conditional keeper: a pmos from VDD to the
precharged node whose gate is an inner net of the schematic, not a port, as MK2 of the CKD OR8
(Conditional-keeper domino OR8). The characteriser reads such keepers from the schematic and watches their gates, so
the limit is the latest rise at which the keeper never turns on, with a margin of 10 % of VDD on its
gate as on Y. That gate's An-rise arc is then swept with the input at that latest arrival for each
input transition, read from the table at the fastest clock transition and interpolated linearly over the
data transition, as static timing reads it; CLK's 50 % rise comes first, and the supply charge is taken
from the input's start or from the end of CLK's edge, whichever is later, because CLK's own switching
belongs to its pin energy. One input rising 2 ns after CLK, once the keeper is on, is run at the
reference point, and its highest Y and delay go to ``lib/sudyn_ext_CORNER.late_input.csv`` for the
datasheet. In the Liberty of commit 1592921 the CKD OR8's inputs may rise up to 461 ps (typical) and 801 ps
(slow) after CLK at 0.02 ns on both, and 330 ps and 662 ps at a 1.0 ns input transition; one input 2 ns
after CLK, once MK2 is on, still switches Y, in 240 ps and 425 ps.

An input that was high in one cycle and falls late in the next is evaluated
as a stale 1, and the keeper then holds Y high for the rest of the cycle, so
``setup_rising`` bounds how late it may fall. The input rule lets an input be
high while CLK is low only after an evaluation with it high, so the run starts
there, with Y high, and precharges for 3 ns with the input still high before
CLK rises. This matters for a gate with two DC states while CLK is low and one
input high: the footless OR16 has one with Y high (DYN at 0.45 V at typical)
and one with Y low (DYN at 0.74 V), and only the first follows an evaluation.
``tests/extension/test_stale_input.py`` runs the OR16 at its limits from the
state an evaluation leaves. The ``setup_falling`` limit holds for a precharge of at
least 2 ns between the clock's 50 % points, and ``setup_rising`` for one of at
least 3 ns. In the block a gated input falls one and2 delay after CLK.

To keep the count of runs down, each check is first searched at the
reference transition to 8 ps for the most demanding data input, and its table
is then found on that input only and given to every data input. The most
demanding input is found without a bisection of every input: the first
input is bisected alone, every other input is run once at its limit, and
only the inputs that fail there are searched further, from that limit up, in
the same way. For inputs that are alike this costs one bisection and one
round, and it picks the same input, at the same value, as a bisection of
every input (``tests/test_constraints.py``).
Where no single input flips Y in ``hold_rising``, the check is searched
again with every data input rising together, which is the worst case of the
input rule, and that table is given to every input. This is the case in the
footless OR16, whose MPRE (0.8 um) and keeper hold DYN above the output
inverter's threshold against one pull-down branch for as long as CLK stays
low, while two branches pull Y high within about 0.15 ns.
Where one input does flip Y, as in the footless OR8 and the CKD OR8, its limit is searched
with that input alone, so several inputs rising early together, which flip Y
sooner, are not covered by it (``plan:liberty:hold_rising_together``).
At the fast corner of the tables, the Liberty of commit 96e2d2b gives the
OR16 a ``hold_rising`` limit of -0.027 ns (typical) and -0.037 ns (slow).
Every trial runs at the lightest and the heaviest load of the tables (1 and
70 fF) and passes only where Y stays low at both, because a heavy load slows
the footless gate's fall from Y high, and a light one speeds a stale
evaluation. At the fast corner of the tables (0.02 ns on both) the limits of
the Liberty of commit 00b9914 are:

==================  =================  ================  ================
Cell                Check              typ_1p20V_25C     slow_1p08V_125C
==================  =================  ================  ================
sudyn_sfld_or8_1    ``setup_rising``   0.606 ns          1.006 ns
sudyn_sfld_or8_1    ``setup_falling``  -1.396 ns         -0.996 ns
sudyn_sfld_or8_1    ``hold_rising``    -0.115 ns         -0.223 ns
sudyn_sfld_or16_1   ``setup_rising``   0.580 ns          0.957 ns
sudyn_eccd_or8_1    ``setup_rising``   -0.125 ns         -0.193 ns
sudyn_eccd_or4_1    ``setup_rising``   -0.158 ns         -0.268 ns
sudyn_ckd_or8_1     ``setup_rising``   0.631 ns          1.047 ns
==================  =================  ================  ================

signoff does not simulate constraints of a cell configured with
``vectors``, so each kind was cross-checked once by a second simulation (see
Checks).

Energy, capacitance and leakage
-------------------------------

Every energy is the charge drawn from VDD from the start of the switching
input's edge to the end of the run, times VDD, less the leakage of the legal
state that the run ends in, taken from that state's own DC operating point
with the fixture in both, and for a rising output less the load's
C VDD\ :sup:`2`. Nothing else is taken off. Each energy carries its own
``when``:

=============================  ==========================  ===========================
Energy                         ``when``                    Ends in
=============================  ==========================  ===========================
CLK rise, pin energy           every data input low        CLK high, every input low
CLK fall, pin energy           every data input low        precharge, every input low
An rise, pin energy            CLK and another input high  CLK with both inputs high
An rise to Y rise              CLK high, others low        CLK with An high
CLK fall to Y fall             some data input high        precharge, every input low
=============================  ==========================  ===========================

An input has no fall energy of its own, because under the input rule it
falls only with CLK, and that energy is in the CLK-fall arc. So one
evaluating cycle (CLK rise, An rise, CLK fall with An falling with it) costs
the CLK rise pin energy, the An arc and the CLK-fall arc, plus the load's
C VDD\ :sup:`2` and the leakage over the cycle, and an idle cycle the two
CLK pin energies and the leakage. The CLK rise pin energy is below zero,
since the charge that CLK couples into the precharged node returns to VDD
through MPRE.

Pin capacitance is the charge drawn from the pin's driver over its swing.
A data input rises in its own arc, with DYN falling under it, and falls
together with CLK. CLK toggles with every input low. VBIAS is driven by a
source in place of the fixture.

The leakage states are the legal DC states: precharge with every input low,
CLK high with every input low (Y low, so the operating point starts from Y
low), and CLK high with the slowest input high. Each state counts every
source of its run: VDD, the inputs held at VDD, whose gates draw tunnelling
current, and the fixture. signoff's arcs compare the states with all the
sources of the same circuit, and the reference of an ECCD gate draws 0.75 nA
at the slow corner, half of the gate's own leakage. A block that shares one
reference among its ECCD gates therefore counts that current once per gate in
a power report. ``cell_leakage_power`` is the mean of the three states, as in
the kit's libraries. The supply currents with inputs held high through
precharge (the CSV above) leave the fixture out.

The static runs, which give the pin energies, the pin capacitances and the
leakage states, tighten ngspice's tolerances to ``reltol=1e-5``,
``chgtol=1e-18`` and ``trtol=1``. The idle cycle of the footless OR8 is
about 1.6 aJ, almost all leakage, while its CLK pin energies are -0.848 and
+0.848 fJ, so their sum must be right to a few hundredths of an attojoule.
The default chgtol of 1e-14 C is larger than the whole charge that CLK
couples into VDD (0.7 fC), and with the defaults the step is held only by its
5 ps limit. The runs keep the trapezoidal method, because a trapezoidal
integral of gear's currents does not add up to the charge. The arcs keep the
defaults, since their energies are tens of femtojoules.

The sum of the two CLK pin energies of the footless OR8 at typical, in aJ:

====================================  ========  ========  ========  ========  ========
Settings                              0.02 ns   0.06 ns   0.15 ns   0.4 ns    1.0 ns
====================================  ========  ========  ========  ========  ========
ngspice defaults                      -3.178    +0.170    +0.055    +0.018    -0.015
static runs                           +0.003    +0.003    +0.024    +0.006    -0.003
reltol and chgtol as above, 0.2 ps    -0.003    -0.002    +0.001    -0.002    -0.004
====================================  ========  ========  ========  ========  ========

The first two rows are from the Liberty of ``make crosscheck`` on the layout
of commit 77b963d, with ngspice's defaults and with the settings of commit
53d2548. The last is the
static deck run by hand on the same netlist with a 0.2 ps step limit. Gear
gave -1.04 aJ at 0.06 ns with the defaults and +0.05 aJ with the tighter
tolerances. With the settings of the static runs the rise and fall
capacitance of CLK agree to 2e-5, where they differed by up to 1 % before.

A transient that ngspice aborts with too small a step still prints its
measures over the part it ran, so the characteriser and the cross-checks
refuse an output that reports one.

Checks
------

signoff compares the delays, transitions, pin capacitance and leakage states
with its own ngspice runs (``arcs``), and reads the Liberty with OpenSTA and
Yosys (``liberty``). It does not simulate the energies or the constraints of
these cells, since their ``vectors`` leave no input sequence for it. Our own
tests stand in:

- ``tests/test_characterize_crosscheck.py`` compares the leakage states, CLK's
  capacitance and pin energies, both arcs' energies and a whole cycle of
  sudyn_eccd_or4_1 at typical with decks written apart from the package, on
  its schematic.
- ``tests/extracted/`` compares the sum of the arcs of one evaluating cycle
  and of one idle cycle with a whole-cycle transient of the same sequence on
  the extracted sudyn_eccd_or8_1 and sudyn_sfld_or8_1 at typical, within 5 %,
  and moves each constraint 20 ps inside and outside its limit at the slowest
  data transition. Stage 1 runs them after the characterisation.
- ``tests/test_constraints.py`` tests the bisection, the choice of the worst
  input and the reading of ngspice's output.

Views
-----

``make views`` writes each cell's Verilog view and datasheet from ``lib/``,
with the path delays of the typical corner at the reference point. A
constraint becomes a ``$setup`` or ``$hold`` check at the largest value of
its typical table only when that value is zero or more, because IEEE 1364-2005
takes a negative limit only in ``$setuphold`` or ``$recrem``, whose partner
limit on the same data edge the Liberty does not give. With the Liberty of
commit 403a5b1 this leaves a ``$setup`` on every input of the footless OR8
and no check in the ECCD cells. Icarus Verilog reads the checks and ignores
them with a warning.

Run time
--------

The whole library at both corners took 243 s on 6 workers at commit
403a5b1, while other work shared the 8-core machine. The constraint searches
are started first, because each is a chain of ngspice runs that cannot be
split: one run for both ends of the range, nine rounds of the worst-input
probe and eleven rounds of the table, 22 runs in all. Each round runs every
input (probe) or every table point in one ngspice process, at two loads.

==================  ==============  ==================  ==================
Cell                Constraints     ngspice processes   transients
==================  ==============  ==================  ==================
sudyn_sfld_or8_1    3               66 a corner         840 a corner
sudyn_eccd_or8_1    1               22 a corner         280 a corner
sudyn_eccd_or4_1    1               22 a corner         192 a corner
==================  ==============  ==================  ==================

The side-input probes, tables, DC states and supply currents add 18
processes a corner for the footless OR8, 20 for the ECCD OR8 and 12 for the
OR4, and one for the reference.

The tighter tolerances of the static runs about double their time, the ECCD
OR8's at typical from 34 s to 58 s when run by hand. On three workers, with
other work on the other cores, the typical corner of the layouts of commit
77b963d alone took 369 s with ngspice's defaults and 394 s with the settings
of commit 53d2548. ``make crosscheck`` characterised both corners in 564 s
with the defaults, and in 641 s and 628 s in two runs with the new settings.
