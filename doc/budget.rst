CI budget
=========

CI runs ``.ci/run``, which installs the Python packages, runs ``make check``
and prints ``signoff/pending``. ``make check`` runs the unit tests, then
stage 1 (the central cells built and put through the template's checks,
extracted and characterised, their views written, the cross-checks of
``tests/extracted/`` run on the fresh Liberty, the block routed with its
domino report judged and its gate-level run, and ``signoff run
signoff/central.toml`` with its faults), then stage 2 and the generator's
cases (built at single height, put through the template's checks and judged
by ``signoff run signoff/cases.toml --only drc,lvs,lef,original``). Stage 2
starts from stage 1's builds. It builds the cells outside the central four
(``EXTENSION`` in the Makefile) and puts them through the template's checks,
extracts and characterises them into their own Liberty, writes their views,
and runs ``signoff run signoff/sudyn.toml`` on the whole library with its
faults. It builds, extracts and characterises no central cell again.

Until commit c7da5d9, ``make`` took its job count from ``nproc``, which
follows the ``OMP_NUM_THREADS=1`` that ``.ci/run`` sets, so CI built the cells
one at a time. The earlier figures below were measured that way.

The figures below are from runs of ``.ci/run`` on a clean clone with an
empty HOME. The runs up to 10cc865 were on all 8 cores of the machine. The
run at 758b700 was pinned to two of them with ``taskset -c 0,1``, with the
other cores idle but for one clone that stopped in its install, so it is the
first 2-core figure. The run at b6cb08e shared the machine with ``make bench``
on one core, and the run at c7da5d9 with a block flow on up to 4 cores.

=========================  =========  =========  =========  =========  ================  ================  ================  ================  =======  ================  ================  =======  ====================
Step                       2c8d428    b6cb08e    c7da5d9    10cc865    758b700, 2 cores  cdcacd9, 2 cores  bd68568, 2 cores  421484c, 2 cores  94aa0d1  94aa0d1, 2 cores  20712e7, 2 cores  6e9e198  Budget, 2 cores
=========================  =========  =========  =========  =========  ================  ================  ================  ================  =======  ================  ================  =======  ====================
install                    12 s       10 s       7 s        11 s       5 s               6 s               7 s               6 s               5 s      7 s               5 s               7 s      5 min with the tests
unit tests                 255 s      197 s      230 s      280 s      149 s             258 s             287 s             162 s             135 s    213 s             153 s             176 s    in the line above
stage 1                    41 s       655 s      1085 s     1205 s     1513 s            1745 s            1720 s            1334 s            845 s    1402 s            844 s             599 s    20 min
of which characterisation  not built  not built  337 s      252 s      678 s             734 s             818 s             725 s             224 s    776 s             455 s             174 s    in the line above
of which the cross-checks  not built  not built  not built  not built  348 s             386 s             410 s             407 s             475 s    427 s             261 s             312 s    in the line above
of which the block flow    not built  not built  not built  252 s      54 s              64 s              65 s              61 s              69 s     62 s              41 s              50 s     in the line above
generator cases            83 s       51 s       39 s       52 s       28 s              78 s              75 s              40 s              30 s     39 s              31 s              19 s     1 min
stage 2                    not built  not built  not built  not built  not built         not built         not built         not built         570 s    1816 s            1408 s            493 s    28 min
of which characterisation  not built  not built  not built  not built  not built         not built         not built         not built         418 s    1455 s            1068 s            338 s    in the line above
whole run                  391 s      913 s      1361 s     1548 s     1695 s            2087 s            2089 s            1542 s            1585 s   3477 s            2441 s            1294 s   60 min
=========================  =========  =========  =========  =========  ================  ================  ================  ================  =======  ================  ================  =======  ====================

The 2-core run at 758b700 ended with SIGNOFF PASS on the central cells in
28 minutes, inside the 60 minute limit, but stage 1 took 25 minutes against
its 20 minute line (``plan:budget:stage1``). Its largest parts are the
characterisation and our cross-checks on the extracted netlists, then the
cell builds, where the single-height OR4 alone takes about 6 minutes on one
core (see below), and the faults of ``signoff run``, which rebuild cells. The
block flow took 54 s, far less than the 252 s at 10cc865, because the
detailed router now settles in four iterations.

The 2-core run at cdcacd9 also ended with SIGNOFF PASS, in 35 minutes.
The machine's other six cores were running cell builds and placement probes
during it, so its figures are upper bounds. The unit tests grew by the
README's loop for a designer's own cell (about 17 s) and the build of the
re-sized footless OR8 (about 41 s). The generator cases took 78 s against
their 1 minute line (``plan:budget:cases``), because five cases were added,
among them that OR8 at double height. The fault rule_step still rebuilt every
cell in that run; from 018d473 it rebuilds the reference alone.

The 2-core run at bd68568 ended with SIGNOFF PASS in 35 minutes, with the
machine otherwise idle. Its stage 1 is 25 s shorter than at cdcacd9,
although its characterisation took longer, because the fault rule_step now
rebuilds only the reference and the faults took 109 s. The unit tests took
287 s, with the tests of the mixed-L cases added.

The 2-core run at 421484c ended with SIGNOFF PASS in 26 minutes, with the
machine otherwise idle. Its stage 1 took 1334 s against its 20 minute line
(``plan:budget:stage1``). The cell builds and the faults' rebuilds, which took
much of the stage before, are now short (the faults 35 s), because every cell
builds in seconds. The characterisation took 725 s against 818 s at
bd68568, although its static runs now use tighter tolerances and take about
twice as long (Characterisation). The cross-checks took 407 s.
The generator cases took 40 s, inside their 1 minute line.

Stage 2 was first run at commit 96e2d2b with ``make stage2 JOBS=4``, right
after ``make stage1 JOBS=4`` on the same tree, while other work shared the
8-core machine, so its figures are upper bounds. It took 349 s. The
characterisation of the footless OR16 at both corners took 275 s on four
workers, and the rest (its build, template check, extraction and views, and
``signoff run signoff/sudyn.toml`` with its faults) 74 s. The stage 1 before
it took 1051 s, with 446 s of characterisation and 439 s of cross-checks.

Both stages ran in ``.ci/run`` on clean clones of commit 94aa0d1, first on
all 8 cores and then pinned to two with ``taskset -c 0,1``, with the machine
otherwise idle. Both ended with SIGNOFF PASS on the central cells and
SIGNOFF OPEN on the library, whose open items are all in
``signoff/pending``. On 2 cores the whole run took 3477 s, inside the 60
minutes by about two minutes. Stage 1 took 1402 s against its 20 minutes
(``plan:budget:stage1``) and stage 2 took 1816 s against its 28 minutes
(``plan:budget:stage2``). The characterisation of the two OR16 cells took
1455 s of stage 2, and the rest of it (their builds, template checks,
extraction, views and ``signoff run signoff/sudyn.toml`` with its faults)
361 s.

The run at 20712e7, on a clean clone pinned to two cores with the machine
otherwise doing cell builds and a characterisation on its other six cores,
added the conditional-keeper OR8 to stage 2 and ended with SIGNOFF PASS on the
central cells and SIGNOFF OPEN on the library, whose open items are all in
``signoff/pending``, in 2441 s. Stage 1 took 844 s, inside its 20 minutes:
its characterisation took 455 s against 776 s at 94aa0d1, because the worst
input of each constraint is now found by one bisection and one round of the
other inputs instead of a bisection of every input (Characterisation, section
Constraints), which gives the same input and the same limit; the Liberty of
the OR16 pair came out identical. The cross-checks took 261 s. Stage 2 took
1408 s, inside its 28 minutes, for three cells (the OR16 pair and the CKD OR8,
40 data inputs), 1068 s of it their characterisation, about 27 s a data input
against 45 s at 94aa0d1.

The run at 6e9e198 on all 8 cores, with the machine otherwise idle, ended
the same way in 1294 s: stage 1 599 s (characterisation 174 s, cross-checks
312 s, which run at most two ngspice processes at a time) and stage 2 493 s
(characterisation 338 s).

The library is not complete. The core cells still to come are the ECCD
AO24 and the tag slice, with 8 and 16 data inputs, and the block of every row
cell. At about 27 s a data input on 2 cores, the two cells would add about
24 x 27 s = 650 s, an upper bound, because the tag slice's tables are
planned on its worst A and B pin only. A block twice the present one would
add about 40 s to its 41 s flow, and two more cells in the library's signoff
and views about 100 s. The 2-core run would then take about
2441 + 650 + 40 + 100 = 3231 s, or 54 minutes, against 60, with stage 2 at
about 2200 s against its 28 minutes (``plan:budget:stage2``). The step that must shrink next is still
the characterisation: its tables and side states are run on every input of a
cell whose inputs are alike.

The characterisation now also searches the input constraints. Each search
runs both ends of its range on every data input, then bisects the first input
alone in nine rounds, runs every other input once at that input's limit, and
goes on only with the inputs that fail there; eleven table rounds follow on
the worst input. Each trial runs at two loads. Where the first input is the
worst, as for inputs that are alike, a search is 23 ngspice processes, and for
the three central logic cells at both corners 230 processes and 1,632
transients (2,624 at 94aa0d1, when every input was bisected), on top of the
102 processes of the tables, side-input probes, DC states and supply currents
(Characterisation). The cross-checks run their own decks on the two OR8
cells at typical: two whole cycles each, and each constraint kind 20 ps
inside and outside its limit at the slowest data transition and three loads.

A 2-core run at b9be20b stopped in stage 1's cross-checks, where the planted
energy bug no longer applied (mended at 9cc260e). Up to there it took 7 s to
install, 217 s for the unit tests and 800 s for stage 1's characterisation,
against 455 s at 20712e7. Every ``setup_rising`` run now begins with an
evaluation and a 3 ns precharge, lasts 7 ns in place of 6 ns, and searches a
4 ns range in place of 3.5 ns. Stage 2 now also runs ``block_latch`` and
``eccd_eval`` at eight points of supply and temperature each in
``signoff run``, and ``tests/extension/test_fast_transistors.py`` (153 s on
two workers of an 8-core machine). Neither stage was measured whole on 2
cores after these changes (``plan:budget:stage1``, ``plan:budget:stage2``).

Build times
-----------

``make bench`` builds every cell and case one after the other, pinned to one
core. The figures are from one run at commit aeb186d, with the ECCD stacks
lengthened, on a machine otherwise idle. Times on this machine vary a good
deal between runs: at commit 1592921 single builds of the ECCD OR16 took 12.8 s
to 19.6 s against 25.4 s in that run's table.
Tried counts the placements routed in full, and First gives the number of the
try that routed first. The plan's aim is under 30 s for a library cell and under 5 s for a
cell of up to 40 devices.

=================  ======  =======  ========  =========  =====  =====
Cell               Height  Devices  Time (s)  Size (um)  Tried  First
=================  ======  =======  ========  =========  =====  =====
sudyn_sfld_or8_1   double  12       1.42      3.36       1      1
sudyn_eccd_or8_1   double  19       10.22     6.72       13     5
sudyn_eccd_or4_1   single  15       19.17     12.48      34     26
sudyn_eccd_ref     double  3        0.57      3.84       1      1
sudyn_sfld_or16_1  double  20       2.46      5.28       1      1
sudyn_eccd_or16_1  double  27       9.69      8.64       3      3
sudyn_ckd_or8_1    double  21       4.06      6.24       1      1
case_inv           single  2        0.45      1.44       1      1
case_nand2         single  4        0.49      1.92       1      1
case_nor2          single  4        0.45      1.92       1      1
case_nand3         single  6        0.58      2.40       1      1
case_nor3          single  6        0.61      2.40       1      1
case_aoi21         single  6        0.56      2.40       1      1
case_oai21         single  6        0.54      2.40       1      1
case_xor2          single  10       0.85      3.84       1      1
case_mux2          single  12       1.73      7.20       9      1
case_buf2          single  4        0.51      2.40       1      1
keeper_vdd         single  6        1.71      2.88       9      1
long_keeper        single  6        0.49      2.88       1      1
fold_wide          single  2        0.46      2.88       1      1
fold_grid          single  2        0.66      2.40       1      1
mixed_l            single  2        0.57      1.44       1      1
mixed_l_buf        single  4        0.67      1.92       1      1
prowtrack          single  10       0.82      5.28       1      1
inv_dh             double  2        0.57      1.44       1      1
sfld_wide_pout     double  12       2.54      3.36       1      1
mixed_l_dh         double  2        0.49      1.44       1      1
prowtrack_dh       double  20       2.15      5.28       1      1
=================  ======  =======  ========  =========  =====  =====

Each cell is built from the narrowest placement that the build's estimate
expects to route (Cell template, section Halves and search). All but the ECCD
OR8 (fifth try), the OR4 (26th) and the ECCD OR16 (third) route at that first
try. Where narrower placements exist,
eight of them are routed after it, and none of them routes. At b6cb08e, when
placements were routed in width order, the ECCD OR8 took 125.61 s and the
single-height OR4, then 14.40 um wide, 382.90 s. The ECCD OR8 took 15.06 s
at 2acf5f7, before the beam states kept their own signatures, facing pairs
and net spans (8ff0563) and the rule table was cached (5d01fa3). Built at
be6e318 one at a time on one core, every case had the same width as here
except sfld_wide_pout, which was 3.84 um wide, and case_xor2 was 5.76 um wide
until the series stacks of 1592921 (Cell template, section Wires).

The kit's cells of the same functions are as wide as the cases that build
(inv_1 1.44, nand2_1 and nor2_1 1.92, nand3_1, nor3_1, a21oi_1, o21ai_1 and
buf_2 2.40, and xor2_1 3.84, from the kit's LEF).
