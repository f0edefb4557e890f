Results
=======

These are the figures of the first release, sg13g2_inv_4 and sg13g2_buf_8 at tt
and ss. Each names the run that made it. The characterisation run
``20261219T222627Z-bcefb78`` and the sign-off after it come from one
``.ci/run`` on a fresh clone of commit ``bcefb78``, with an empty HOME and
pinned to 2 cores. The tests named below were run at the same commit.

Unseen points
-------------

The worst error of the final tables at their unseen points, from
``build/lib/characterisation.json`` of run ``20261219T222627Z-bcefb78``. The
bound is 5% or 2 ps, whichever is looser.

============  ======  =======  ===============  =========  =========  =======  ========
Cell          Corner  Grid     Table            Slew (ns)  Load (pF)  Error    Error
============  ======  =======  ===============  =========  =========  =======  ========
sg13g2_inv_4  tt      15 x 16  cell_rise        2.5074     0.00245    −2.69%   −1.92 ps
sg13g2_inv_4  ss      14 x 16  fall_transition  0.0235     0.00245    +5.73%   +0.54 ps
sg13g2_buf_8  tt      15 x 15  fall_transition  0.0210     0.00682    −1.34%   −0.20 ps
sg13g2_buf_8  ss      15 x 15  cell_rise        0.0210     0.00682    −1.35%   −0.99 ps
============  ======  =======  ===============  =========  =========  =======  ========

Every cell met the bound, so none was left out. The splits went into the low
end of both axes. inv_4 needed three load points below 47 fF, where its delay
at the largest slew bends sharply (R12 in ``doc/design_review.rst``).

Sign-off
--------

``signoff run signoff/lirac.toml`` after that characterisation ended
``SIGNOFF OPEN``. lock, rebuilt, logic, reference and all 52 arcs items passed,
and liberty failed only on the four cells that stand on ``signoff/pending``.

==========================================  ==================  ==================
Figure                                      tt                  ss
==========================================  ==================  ==================
kit median error, plain netlists (max 25%)  5.87%               5.49%
worst signoff arc, inv_4                    −1.77 ps (−0.40%)   −2.96 ps (−1.51%)
worst signoff arc, buf_8                    −1.87 ps (−0.61%)   +0.26 ps (+1.34%)
==========================================  ==================  ==================

The worst arcs are the delay between grid points that signoff picks, taken
from ``table_ps`` and ``ngspice_ps`` in ``build/signoff/lirac/report.json``.
Signoff compares capacitance, leakage and energy only within a factor of 1.35,
and all passed.

Second methods
--------------

Figures that signoff compares only roughly are checked against a second
simulation by another method in ``tests/test_second_method.py``, and the
simulation rules in ``tests/test_simulation.py``. All are inv_4 at tt.

====================================  ==========================  ==========================  =========
Figure                                Characteriser               Second method               Tolerance
====================================  ==========================  ==========================  =========
input capacitance, rise / fall        12.661 / 12.630 fF          12.248 / 13.017 fF (t50     20%
                                                                  through 3 MΩ)
leakage, A low / A high               160.916 / 320.097 pW        160.916 / 319.974 pW        5%
                                                                  (transient average)
rise plus fall energy, 18.6 ps, 1 fF  7.879 fJ                    8.201 fJ (droop of a        15%
                                                                  100 pF supply capacitor)
rise plus fall energy, 18.6 ps,       12.206 fJ                   12.609 fJ                   15%
1.2 pF
input capacitance, 13 instances       12.652 / 12.679 fF          12.670 / 12.623 fF (one     1%
against one (R5)                                                  instance)
====================================  ==========================  ==========================  =========

One run repeated at half the maximum step (R10) does not meet its 0.2 ps. At
slew 329.4 ps, cell_fall at 93.6 fF moves from 191.42 to 192.32 ps and
fall_transition at 259.2 fF from 212.70 to 211.73 ps. The same run converges
only below a 5 ps step. The case stays in the tests as a strict expected
failure and stands on ``signoff/pending`` as ``miss:r10:half_step``. It is
within the 5% and 2 ps of the arcs bound, but signoff simulates with the same
options and so cannot see it.

Cost
----

=====================================  ===========================================================
Item                                   Figure
=====================================  ===========================================================
cold characterisation, 2 workers       55.6 s, 418 runs, 1386 instance transients (1378 transient
                                       instances and 8 operating-point states), run
                                       ``20261219T222627Z-bcefb78``
warm rerun in the same clone           no ngspice run: 418 runs, 0 simulated, 8.8 s, run
                                       ``20261219T222702Z-bcefb78``
``.ci/run`` on 2 cores, fresh clone    2 min 8 s, of which ``make test`` took 127 s
=====================================  ===========================================================
