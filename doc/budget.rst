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

==============================  ==============  ==============  ==============  ==============  ==================  ==================  ==================  ====================
Step                            2c8d428         b6cb08e         c7da5d9         10cc865         758b700, 2 cores    cdcacd9, 2 cores    bd68568, 2 cores    Budget, 2 cores
==============================  ==============  ==============  ==============  ==============  ==================  ==================  ==================  ====================
install                         12 s            10 s            7 s             11 s            5 s                 6 s                 7 s                 5 min with the tests
unit tests                      255 s           197 s           230 s           280 s           149 s               258 s               287 s               in the line above
stage 1                         41 s            655 s           1085 s          1205 s          1513 s              1745 s              1720 s              20 min
of which characterisation       not built       not built       337 s           252 s           678 s               734 s               818 s               in the line above
of which the cross-checks       not built       not built       not built       not built       348 s               386 s               410 s               in the line above
of which the block flow         not built       not built       not built       252 s           54 s                64 s                65 s                in the line above
generator cases                 83 s            51 s            39 s            52 s            28 s                78 s                75 s                1 min
stage 2                         not built       not built       not built       not built       not built           not built           not built           28 min
whole run                       391 s           913 s           1361 s          1548 s          1695 s              2087 s              2089 s              60 min
==============================  ==============  ==============  ==============  ==============  ==================  ==================  ==================  ====================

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
core. The figures are from one run at commit b6cb08e on the same machine,
while a ``.ci/run`` of the same commit used the other cores, so they are
upper bounds. The plan's aim is under 5 s for a cell of up to 40 devices.

=================  ======  =======  ========  ======================
Cell               Height  Devices  Time (s)  Result
=================  ======  =======  ========  ======================
sudyn_sfld_or8_1   double  12       8.67      3.36 um wide
sudyn_eccd_or8_1   double  19       125.61    6.72 um wide
sudyn_eccd_or4_1   single  15       382.90    14.40 um wide
sudyn_eccd_ref     double  3        1.82      3.36 um wide
case_inv           single  2        0.48      1.44 um wide
case_nand2         single  4        0.65      1.92 um wide
case_nor2          single  4        0.67      1.92 um wide
case_nand3         single  6        0.92      2.40 um wide
case_nor3          single  6        0.90      2.40 um wide
case_aoi21         single  6        0.94      2.40 um wide
case_oai21         single  6        1.35      2.40 um wide
case_xor2          single  10       5.22      5.76 um wide
case_mux2          single  12       17.26     7.20 um wide
case_buf2          single  4        0.77      2.40 um wide
keeper_vdd         single  6        1.57      2.88 um wide
long_keeper        single  6        0.54      2.88 um wide
=================  ======  =======  ========  ======================

The ECCD OR8 routes at the 145th placement and the OR4 only at the 363rd, one
site wider, after every placement at the least width has failed. Each failed
placement is routed at every column offset, with and without row tracks and
with both crossing orders, so the time grows with the placements tried.

The kit's cells of the same functions are as wide as the cases that build
(inv_1 1.44, nand2_1 and nor2_1 1.92, nand3_1, nor3_1, a21oi_1, o21ai_1 and
buf_2 2.40, from the kit's LEF), except xor2_1 at 3.84.
