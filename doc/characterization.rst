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

``python3 -m sudyn.characterize signoff/central.toml`` reads the cells, ports,
precharge and ``legal`` keys, fixtures and corners from the configuration and
its locked limits, and the function from each cell's Verilog model. Every
table is swept in one ngspice process with a ``.control`` loop over input
transition and load, with one thread, in its own folder under
``build/characterize/``, and a pool runs one process per core.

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
CLK rise to Y rise         ECCD          the slowest single input high from the start
CLK fall to Y fall         ECCD          the slowest single input high throughout
CLK fall to Y fall         footless      the slowest single input, falling with CLK
An rise to Y rise          every cell    CLK high from precharge, other inputs low
=========================  ============  ==================================================

A footless gate has no CLK-rise arc, because its inputs are low whenever
CLK rises. The slowest side input is chosen per corner by simulating each
single input at the reference point. The An arcs start from a precharged gate,
because an ECCD gate has no DC state with CLK high and every input low.

Energy, capacitance and leakage
-------------------------------

The energy of an arc is the supply charge from the input's 50 % crossing to
the end of the run, times VDD. The static current of the final state is
left out from that crossing on, since Liberty's leakage of that state holds
it, and for a rising output so is the load's C VDD\ :sup:`2`. An ECCD gate that
precharges with an input high draws about 170 uA through MP, the PDN and
MDIS, and MP turns on only once Y has fallen, so its CLK-fall energy comes
out below zero.

Pin capacitance is the charge drawn from the pin's driver over its swing.
A data input rises in its own arc, with DYN falling under it, and falls with
Y held high by another input (ECCD) or together with CLK (footless). CLK
toggles with every input low. VBIAS is driven by a source in place of the
fixture.

Leakage states are DC operating points, with Y started low so that a
footless gate with CLK high settles as precharged. The fixture's own
supply current is taken away. The states are:

=======================  ==========================================
Cells                    States
=======================  ==========================================
every cell               precharged, every input low
footless                 CLK high, every input low
ECCD                     precharged with the slowest input high
every cell               CLK high with the slowest input high
=======================  ==========================================

The precharged ECCD state with an input high costs 203 uW at typical in the
OR8, against 492 pW idle (``lib/sudyn_typ_1p20V_25C.lib`` at commit
9177a5d), and 101 uW at slow. An ECCD input that is high when CLK falls therefore costs
static power for the whole precharge phase. ``cell_leakage_power`` is the
mean of the three states, as in the kit's libraries.

Checks
------

signoff compares the delays, transitions, pin capacitance and leakage states
with its own ngspice runs (``arcs``), and reads the Liberty with OpenSTA and
Yosys (``liberty``). It does not simulate the energies of these cells, since
their ``vectors`` leave no input sequence for it, so
``tests/test_characterize_crosscheck.py`` compares both CLK arcs' energies,
the whole cycle, CLK's capacitance and the three leakage states of
sudyn_eccd_or4_1 at typical with decks written apart from the package, on
its schematic.

Run time
--------

Each cell and corner was characterised on its own with
``python3 -m sudyn.characterize signoff/central.toml --cell CELL --corner
CORNER --jobs 8`` at commit 8eaf8a4 on the 8-core machine, one after the
other. The last run shared the machine with a block flow on up to 4 cores.

==================  ==============  ================  ============
Cell                typ_1p20V_25C    slow_1p08V_125C   ngspice runs
==================  ==============  ================  ============
sudyn_sfld_or8_1    30 s             30 s              18
sudyn_eccd_or8_1    64 s             71 s              29
sudyn_eccd_or4_1    41 s             39 s              17
==================  ==============  ================  ============

The whole library at both corners took 220 s on 8 workers in the run that
wrote the Liberty of commit 9177a5d, while other work shared the machine. The side-input probes (one run per input and clock arc) come
first and the tables after them, so a cell waits for its slowest sweep.
