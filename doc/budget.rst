CI budget
=========

CI runs ``.ci/run``, which installs the Python packages, runs ``make check``
and prints ``signoff/pending``. ``make check`` runs the unit tests and then
stage 1 (the central cells built and ``signoff run signoff/central.toml`` with
its faults). Stage 2 does not exist yet.

The figures below are from one run of ``.ci/run`` on a clean clone with an
empty HOME on an 8-core machine, at commit 477e959. No run on
a 2-core machine has been made, so the 2-core column is the plan's budget.

==============================  =================  ====================
Step                            Measured, 8 cores  Budget, 2 cores
==============================  =================  ====================
install                         7 s                3 min with the tests
unit tests                      73 s               in the line above
stage 1, build and signoff run  34 s               15 min
stage 2                         not built          35 min
whole run                       114 s              60 min
==============================  =================  ====================

Most of the unit-test time goes to the kit's DRC deck on small layouts and to
the two ECCD probe builds, which each try a thousand placements for every
folding before they stop.
