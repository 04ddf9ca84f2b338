CI budget
=========

CI runs ``.ci/run``, which installs the Python packages, runs ``make check``
and prints ``signoff/pending``. ``make check`` runs the unit tests, then
stage 1 (the central cells built and ``signoff run signoff/central.toml`` with
its faults), then the generator's cases (built at single height and judged by
``signoff run signoff/cases.toml --only drc,lvs,lef,original``). Stage 2 does
not exist yet.

The figures below are from one run of ``.ci/run`` on a clean clone with an
empty HOME on an 8-core machine, at commit 2c8d428. No run on a 2-core
machine has been made, so the 2-core column is the plan's budget.

==============================  =================  ====================
Step                            Measured, 8 cores  Budget, 2 cores
==============================  =================  ====================
install                         12 s               3 min with the tests
unit tests                      255 s              in the line above
stage 1, build and signoff run  41 s               15 min
generator cases                 83 s               not in the plan
stage 2                         not built          35 min
whole run                       391 s              60 min
==============================  =================  ====================

The unit tests already exceed their 3 minute line on 8 cores. Most of their
time goes to layouts that the generator fails or takes long to route: the
mux2 case fails after about a minute, the first-guess ECCD probes fail after
about half a minute each at the test's limit of 40 placements, and the kit's
DRC deck runs on the double-height cases.

Build times
-----------

``make bench`` builds every cell and case one after the other, pinned to one
core. The figures are from one run at commit ed8383f on the same machine.
The plan's aim is under 5 s for a cell of up to 40 devices.

=================  ======  =======  ========  ======================
Cell               Height  Devices  Time (s)  Result
=================  ======  =======  ========  ======================
sudyn_sfld_or8_1   double  12       5.69      3.36 um wide
case_inv           single  2        0.47      1.44 um wide
case_nand2         single  4        0.49      1.92 um wide
case_nor2          single  4        0.55      1.92 um wide
case_nand3         single  6        0.48      2.40 um wide
case_nor3          single  6        0.60      2.40 um wide
case_aoi21         single  6        0.48      2.40 um wide
case_oai21         single  6        0.69      2.40 um wide
case_xor2          single  10       1.34      5.76 um wide
case_mux2          single  12       54.88     no placement routes
case_buf2          single  4        0.67      2.40 um wide
keeper_vdd         single  6        1.34      2.88 um wide
=================  ======  =======  ========  ======================

The kit's cells of the same functions are as wide as the cases that build
(inv_1 1.44, nand2_1 and nor2_1 1.92, nand3_1, nor3_1, a21oi_1, o21ai_1 and
buf_2 2.40, from the kit's LEF), except xor2_1 at 3.84.
