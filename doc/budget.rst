CI budget
=========

CI runs ``.ci/run``, which installs the Python packages, runs ``make check``
and prints ``signoff/pending``. ``make check`` runs the unit tests, then
stage 1 (the central cells built and put through the template's checks,
extracted and characterised, their views written, the cross-checks of
``tests/extracted/`` run on the fresh Liberty, the block routed with its
domino report judged and its gate-level run, and ``signoff run
signoff/central.toml`` with its faults), then the generator's cases (built at
single height, put through the template's checks and judged by ``signoff run
signoff/cases.toml --only drc,lvs,lef,original``). Stage 2 does not exist
yet.

Until commit c7da5d9, ``make`` took its job count from ``nproc``, which
follows the ``OMP_NUM_THREADS=1`` that ``.ci/run`` sets, so CI built the cells
one at a time. The earlier figures below were measured that way.

The figures below are from runs of ``.ci/run`` on a clean clone with an
empty HOME. The runs up to 10cc865 were on all 8 cores of the machine. The
run at 758b700 was pinned to two of them with ``taskset -c 0,1``, with the
other cores idle but for one clone that stopped in its install, so it is the
first 2-core figure. The run at b6cb08e shared the machine with ``make bench``
on one core, and the run at c7da5d9 with a block flow on up to 4 cores.

==============================  ==============  ==============  ==============  ==============  ==================  ==================  ==================  ==================  ====================
Step                            2c8d428         b6cb08e         c7da5d9         10cc865         758b700, 2 cores    cdcacd9, 2 cores    bd68568, 2 cores    421484c, 2 cores    Budget, 2 cores
==============================  ==============  ==============  ==============  ==============  ==================  ==================  ==================  ==================  ====================
install                         12 s            10 s            7 s             11 s            5 s                 6 s                 7 s                 6 s                 5 min with the tests
unit tests                      255 s           197 s           230 s           280 s           149 s               258 s               287 s               162 s               in the line above
stage 1                         41 s            655 s           1085 s          1205 s          1513 s              1745 s              1720 s              1334 s              20 min
of which characterisation       not built       not built       337 s           252 s           678 s               734 s               818 s               725 s               in the line above
of which the cross-checks       not built       not built       not built       not built       348 s               386 s               410 s               407 s               in the line above
of which the block flow         not built       not built       not built       252 s           54 s                64 s                65 s                61 s                in the line above
generator cases                 83 s            51 s            39 s            52 s            28 s                78 s                75 s                40 s                1 min
stage 2                         not built       not built       not built       not built       not built           not built           not built           not built           28 min
whole run                       391 s           913 s           1361 s          1548 s          1695 s              2087 s              2089 s              1542 s              60 min
==============================  ==============  ==============  ==============  ==============  ==================  ==================  ==================  ==================  ====================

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
twice as long (``doc/characterization.rst``). The cross-checks took 407 s.
The generator cases took 40 s, inside their 1 minute line.

The characterisation now also searches the input constraints. Each search is
22 ngspice processes (both ends of the range, nine probe rounds over every
data input, eleven table rounds), each trial at two loads. At both corners
that is 220 processes and 2,624 transients for the three logic cells, on top
of the 102 processes of the tables, side-input probes, DC states and supply currents
(``doc/characterization.rst``). The cross-checks run their own decks on the
two OR8 cells at typical: two whole cycles each, and each constraint kind 20 ps
inside and outside its limit at the slowest data transition and three loads.

Build times
-----------

``make bench`` builds every cell and case one after the other, pinned to one
core. The figures are from one run at commit 2acf5f7, while a build of
another checkout used one other core and a characterisation three, so they
are upper bounds. Tried
counts the placements routed in full, and First gives the number of the try
that routed first. The plan's aim is under 30 s for a library cell and under
5 s for a cell of up to 40 devices.

=================  ======  =======  ========  =========  =====  =====
Cell               Height  Devices  Time (s)  Size (um)  Tried  First
=================  ======  =======  ========  =========  =====  =====
sudyn_sfld_or8_1   double  12       1.44      3.36       1      1
sudyn_eccd_or8_1   double  19       15.06     6.72       9      1
sudyn_eccd_or4_1   single  15       24.09     11.04      10     2
sudyn_eccd_ref     double  3        1.53      3.36       1      1
case_inv           single  2        0.52      1.44       1      1
case_nand2         single  4        0.52      1.92       1      1
case_nor2          single  4        0.49      1.92       1      1
case_nand3         single  6        0.48      2.40       1      1
case_nor3          single  6        0.48      2.40       1      1
case_aoi21         single  6        0.48      2.40       1      1
case_oai21         single  6        0.47      2.40       1      1
case_xor2          single  10       1.66      5.76       9      1
case_mux2          single  12       1.56      7.20       9      1
case_buf2          single  4        0.45      2.40       1      1
keeper_vdd         single  6        1.46      2.88       9      1
long_keeper        single  6        0.62      2.88       1      1
fold_wide          single  2        0.54      2.88       1      1
fold_grid          single  2        0.53      2.40       1      1
mixed_l            single  2        0.51      1.44       1      1
mixed_l_buf        single  4        0.60      1.92       1      1
prowtrack          single  10       0.86      5.28       1      1
inv_dh             double  2        0.55      1.44       1      1
sfld_wide_pout     double  12       2.85      3.36       1      1
mixed_l_dh         double  2        0.44      1.44       1      1
prowtrack_dh       double  20       3.40      5.28       1      1
=================  ======  =======  ========  =========  =====  =====

Each cell is built from the narrowest placement that the build's estimate
expects to route (``doc/template.rst``, Halves and search). All but the OR4
route at that first try. Where narrower placements exist, eight of them are
routed after it, and none of them routes. The slot orders of every split take about 5 s
of the ECCD OR8's time. At b6cb08e, when placements were routed in width
order, the ECCD OR8 took 125.61 s and the single-height OR4, then 14.40 um
wide, 382.90 s. Built at be6e318 one at a time on one core, every case had
the same width as here except sfld_wide_pout, which was 3.84 um wide.

The kit's cells of the same functions are as wide as the cases that build
(inv_1 1.44, nand2_1 and nor2_1 1.92, nand3_1, nor3_1, a21oi_1, o21ai_1 and
buf_2 2.40, from the kit's LEF), except xor2_1 at 3.84.
