Cross-checks of the Liberty
===========================

signoff does not simulate the energies or the constraints of the domino
cells, because their ``vectors`` leave it no input sequence. We check both a
second way, with ngspice decks of our own on the extracted netlists at
typical (``sudyn.characterize.crosscheck``). They share no deck or energy
code with the characteriser. The tests are in ``tests/extracted/`` and run
after ``make characterize``, since they need ``build/extracted`` and
``build/lib``. A missing file fails them.

Every input is a straight ramp whose 20-80 % time is the slew. The ECCD
fixture runs from a supply of its own, so its DC current can be taken off.

Cycle energy
------------

Each cell runs two whole cycles at 0.06 ns and 5 fF:

- evaluating: CLK rises with every input low, the side input rises 3 ns
  later, and 3 ns after that it falls together with CLK,
- idle: CLK rises and falls 6 ns later with every input low.

The side input is the one named in the third leakage state. The energy from
VDD over the 10 ns run is compared with the Liberty's sum for the cycle. For
the evaluating cycle that is CLK's rise_power, Y's rise_power from the side
input, Y's fall_power from CLK and the load's C VDD\ :sup:`2`. For the idle
cycle it is CLK's rise_power and fall_power. Both add the leakage of each
state from the start of the edge that enters it. The sum must lie within 5 %
of the simulated energy.

Each cycle runs with ``reltol=1e-5``, ``chgtol=1e-18``, ``trtol=1`` and a
1 ps step limit. In runs by hand on the netlists of commit 77b963d, the idle
cycle of the footless OR8 read 1.677 aJ with ngspice's defaults and a 2 ps
limit. That is 3 % above the 1.624 to 1.627 aJ of runs with the tighter
tolerances and limits from 1 ps down to 0.2 ps. The other three cycles moved
by less than 0.02 %.

==================  ==========  =============  ===========  ==========
Cell                Cycle       Simulated, fJ  Liberty, fJ  Difference
==================  ==========  =============  ===========  ==========
sudyn_eccd_or8_1    evaluating  60.752         60.752       -0.00 %
sudyn_eccd_or8_1    idle        4.3410         4.3427       +0.04 %
sudyn_sfld_or8_1    evaluating  29.833         29.827       -0.02 %
sudyn_sfld_or8_1    idle        0.0016859      0.0016953    +0.56 %
==================  ==========  =============  ===========  ==========

The figures are from ``tests/extracted/test_cycle_energy.py``, run on the
netlists and Liberty of ``make lef liberty`` at commit af38a04.

The idle cycle of sudyn_sfld_or8_1 is almost all leakage, and its two CLK
energies (-0.848 and +0.848 fJ on the layout of commit 77b963d) must cancel
to within 0.08 aJ, 5 % of the cycle. With ngspice's default tolerances in the
characteriser's static runs their sum was +0.17 aJ, and the check read +7.2 %
on that layout (``make crosscheck`` on the layouts of commit 77b963d, with
the characteriser of that commit). The settings of the static runs
are in ``doc/characterization.rst``.

The old convention is planted by
``tests/faults/energy_old_convention.patch`` on a copy of the package. It
takes the supply current at the end of the run off in place of the end
state's leakage, and draws each arc from the input's 50 % point. For a gate
that is not footless it also restores the old sequence. The CLK-fall arc is
taken with the side input held high through precharge, and the precharged
state with that input high replaces CLK high with every input low among the
leakage states.

- On sudyn_sfld_or8_1 it gives -0.87 % for the evaluating cycle and +0.75 %
  for the idle one in the same run, which passes, so the case is a listed
  miss in ``tests/misses.txt``. With precise static runs the supply current
  at the end of a run equals the end state's leakage. Under ngspice's
  default tolerances that current read 6.2 nA against 0.13 nA of leakage
  (by hand, at 0.06 ns on the netlist of commit 77b963d), which gave +731 %
  before.
- On sudyn_eccd_or8_1 the patched Liberty has the three states of the
  Liberty of commit 9e7169e, with the same values (492 pW idle, 203 uW
  precharged with A0 high, 155 pW evaluated with A0 high). Both cycles
  need the state with CLK high and every input low, so the check refuses
  that Liberty and the run fails. Its CLK-fall energy at the reference
  point is -28.8 fJ, against +30.0 fJ in the committed Liberty.

Constraints
-----------

Each constraint is checked at a data slew of 1.0 ns and at both clock slews
of the table. On every data pin the input is placed 20 ps inside the limit
and 20 ps outside it. The run starts from a DC state:

=============  =====================================  =====================================
Kind           Start                                  Y must stay below 0.1 VDD
=============  =====================================  =====================================
setup_rising   CLK low, An high                       3 ns from CLK's 50 % rise
setup_falling  CLK high, An high, next rise 2 ns on   3 ns from the next CLK 50 % rise
hold_rising    CLK low, every input low               up to CLK's 50 % rise
=============  =====================================  =====================================

The characteriser runs every trial with 1 fF and with 70 fF on Y, the ends
of the table's load range, and a trial passes only where Y stays low at
both. The checks follow that definition:

- inside the limit, every pin must keep Y low at 1, 5 and 70 fF,
- outside the limit, at least one pin must let Y reach 0.1 VDD at 1 or
  70 fF, since the table holds the worst pin's value and the worst load.

We also run the outside case at the 5 fF reference load of the datasheets.
A limit can be conservative there, because it is set at one end of the
range, so the failing cases are listed misses. With the sign of the ECCD
limit flipped, Y stays below 0.017 V outside it at both loads and the check
fails, so a swapped sense shows.

The highest Y over the eight pins was:

================  =============  =====  =====  =========  ======  ========
Cell              Kind           Clock  Load   Limit, ns  Inside  Outside
================  =============  =====  =====  =========  ======  ========
sudyn_eccd_or8_1  setup_rising   0.02   1 fF   -0.872     0.026   1.200
sudyn_eccd_or8_1  setup_rising   0.02   5 fF   -0.872     0.024   1.200
sudyn_eccd_or8_1  setup_rising   0.02   70 fF  -0.872     0.009   0.058
sudyn_eccd_or8_1  setup_rising   1.0    1 fF   -0.923     0.026   1.200
sudyn_eccd_or8_1  setup_rising   1.0    5 fF   -0.923     0.025   1.200
sudyn_eccd_or8_1  setup_rising   1.0    70 fF  -0.923     0.010   0.066
sudyn_sfld_or8_1  setup_rising   0.02   1 fF   0.305      0.002   0.002
sudyn_sfld_or8_1  setup_rising   0.02   5 fF   0.305      0.002   0.002
sudyn_sfld_or8_1  setup_rising   0.02   70 fF  0.305      0.102   0.141
sudyn_sfld_or8_1  setup_rising   1.0    1 fF   0.382      0.000   0.000
sudyn_sfld_or8_1  setup_rising   1.0    5 fF   0.382      0.000   0.000
sudyn_sfld_or8_1  setup_rising   1.0    70 fF  0.382      0.093   0.162
sudyn_sfld_or8_1  setup_falling  0.02   1 fF   -1.695     0.002   0.002
sudyn_sfld_or8_1  setup_falling  0.02   5 fF   -1.695     0.002   0.002
sudyn_sfld_or8_1  setup_falling  0.02   70 fF  -1.695     0.103   0.141
sudyn_sfld_or8_1  setup_falling  1.0    1 fF   -1.617     0.000   0.000
sudyn_sfld_or8_1  setup_falling  1.0    5 fF   -1.617     0.000   0.000
sudyn_sfld_or8_1  setup_falling  1.0    70 fF  -1.617     0.092   0.160
sudyn_sfld_or8_1  hold_rising    0.02   1 fF   -0.814     0.062   0.246
sudyn_sfld_or8_1  hold_rising    0.02   5 fF   -0.814     0.037   0.124
sudyn_sfld_or8_1  hold_rising    0.02   70 fF  -0.814     0.004   0.013
sudyn_sfld_or8_1  hold_rising    1.0    1 fF   -0.539     0.050   0.225
sudyn_sfld_or8_1  hold_rising    1.0    5 fF   -0.539     0.026   0.111
sudyn_sfld_or8_1  hold_rising    1.0    70 fF  -0.539     0.000   0.010
================  =============  =====  =====  =========  ======  ========

Slews are in ns and Y in V, with 0.12 V as the limit. Every check keeps Y
low inside its limit at the three loads, and lets Y rise outside it at 1 or
70 fF. The footless setups let Y rise outside only at 70 fF, and inside they
come within 0.03 V of the limit at that load. The ECCD setup and the
footless hold let it rise at 1 fF. At 5 fF the four footless setups and the
footless hold at the slow clock keep Y low outside the limit, and those five
cases are listed misses.

The constraint figures are from ``python3 -m pytest tests/extracted`` at
commit 2ffd83f, on the Liberty of commit 403a5b1, in 337 s on two workers.
They were not taken again on the relaid footless OR8 of commit af38a04. On
that layout the footless hold at the fast clock also keeps Y low outside its
-0.809 ns limit at 5 fF (0.116 V on A6), which makes a sixth listed miss.
