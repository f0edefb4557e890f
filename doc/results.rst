Results
=======

These are the figures of the second release: sg13g2_inv_4, sg13g2_buf_8,
sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1 and sg13g2_xor2_1 at tt and ss.
Each names the run that made it. The characterisation run ``20261220T015702Z-84ece81`` and the
sign-off after it come from one ``.ci/run`` on a fresh clone of commit
``84ece81``, with an empty HOME and pinned to 2 cores. ngspice runs are
deterministic here, so a warm rerun reads the same logs and writes the same
Liberty.

Unseen points
-------------

The worst error of the final tables at their unseen points, from
``build/lib/characterisation.json`` of run ``20261220T015702Z-84ece81``. The bound is 5% or
2 ps, whichever is looser. Every cell met it at both corners, so none was left
out.

==============  ======  =======  ===============  =========  ==========  =======  ========
Cell            Corner  Grid     Table            Slew (ns)  Load (pF)   Error    Error
==============  ======  =======  ===============  =========  ==========  =======  ========
sg13g2_inv_4    tt      15 x 16  rise_transition  0.023475   0.00389375  +2.53%   +0.27 ps
sg13g2_buf_8    tt      14 x 14  cell_fall        0.02835    0.024275    −2.47%   −1.67 ps
sg13g2_nand3_1  tt      14 x 15  rise_transition  0.02835    0.0024      +2.67%   +0.62 ps
sg13g2_a21oi_2  tt      15 x 16  fall_transition  0.023475   0.00243125  +2.33%   +0.23 ps
sg13g2_mux2_1   tt      14 x 14  fall_transition  0.02835    0.0038      −2.26%   −0.82 ps
sg13g2_xor2_1   tt      13 x 15  fall_transition  0.0381     0.0024      +1.78%   +0.66 ps
sg13g2_inv_4    ss      15 x 16  rise_transition  0.023475   0.00389375  +3.30%   +0.45 ps
sg13g2_buf_8    ss      15 x 15  cell_fall        0.023475   0.0126375   −1.39%   −1.23 ps
sg13g2_nand3_1  ss      13 x 15  rise_transition  0.0381     0.0024      +1.91%   +0.69 ps
sg13g2_a21oi_2  ss      14 x 15  fall_transition  0.02835    0.0038625   +3.27%   +0.59 ps
sg13g2_mux2_1   ss      14 x 15  rise_transition  2.5074     0.0024      −1.45%   −2.01 ps
sg13g2_xor2_1   ss      13 x 15  cell_rise        2.5074     0.0024      −1.12%   −3.93 ps
==============  ======  =======  ===============  =========  ==========  =======  ========

The worst points sit at the light loads of the two smallest slews, where the
output edge is a few picoseconds long, so most are far inside the 2 ps floor.

Sign-off
--------

``signoff run signoff/lirac.toml`` after that characterisation ended
``SIGNOFF PASS``. rebuilt, liberty, logic, reference, arcs (495 items) and
faults passed. lock had nothing to compare in that clone, which has no
``../shared`` beside it, and passed in the working checkout. The verdict covers
signoff's own checks only. The parts not built yet stand on ``signoff/pending``
under keys of the project's own, so no release is cut. The kit median is the median error of our delays and slews
against the kit's own tables at that corner.

==========================================  ====================  ====================
Figure                                      tt                    ss
==========================================  ====================  ====================
kit median error, plain netlists (max 25%)  2.51%                 2.04%
cell furthest from the kit's tables         sg13g2_inv_4, 6.79%   sg13g2_inv_4, 6.18%
==========================================  ====================  ====================

The worst arc item of each cell is the one nearest its bound of 5% or 2 ps,
from ``table_ps`` and ``ngspice_ps`` in ``build/signoff/lirac/report.json``.
For a conditional arc signoff simulates a range of starting states, and for the
arc without ``when`` every side state; the error is taken to the nearest end of
that range, and the arc without ``when`` must match the slowest.

==============  ======  ======================================  ========  =======  =========
Cell            Corner  Item                                    Error     Error    ngspice
==============  ======  ======================================  ========  =======  =========
sg13g2_inv_4    tt      slew A-Y rise, between points           −2.59 ps  −0.72%   358.0 ps
sg13g2_buf_8    tt      delay A-X fall, between points          −1.89 ps  −0.51%   372.0 ps
sg13g2_nand3_1  tt      slew A-Y fall, between points           −3.09 ps  −1.33%   233.3 ps
sg13g2_a21oi_2  tt      delay A1-Y rise                         −3.64 ps  −3.00%   121.4 ps
sg13g2_mux2_1   tt      slew A1-X when A0=0, S=1 fall, between  −1.05 ps  −2.77%   38.0 ps
sg13g2_xor2_1   tt      delay A-X when B=0 fall                 −2.65 ps  −1.23%   215.8 ps
sg13g2_inv_4    ss      slew A-Y rise, between points           −6.36 ps  −0.74%   863.4 ps
sg13g2_buf_8    ss      slew A-X rise, between points           −7.61 ps  −0.45%   1687.4 ps
sg13g2_nand3_1  ss      slew C-Y rise, between points           −2.68 ps  −1.19%   224.9 ps
sg13g2_a21oi_2  ss      slew A2-Y rise                          +3.80 ps  +2.08%   183.0 ps
sg13g2_mux2_1   ss      delay A0-X when A1=S=0 fall, between    −8.58 ps  −1.20%   712.6 ps
sg13g2_xor2_1   ss      slew A-X rise, between points           +2.80 ps  +3.26%   85.9 ps
==============  ======  ======================================  ========  =======  =========

Signoff compares capacitance, leakage and energy only within a factor of 1.35,
and all passed. Its arcs decks follow our ``[spice]`` options with their own
(Gear integration, KLU, ``reltol=1e-3``, ``trtol=0.15`` and a step of their
own), so they are a second simulation of ours and not a copy of it.

The planted fault ``tests/faults/xor2_rise_fall_swap.patch``, which swaps rise
and fall on every sg13g2_xor2_1 arc in the Liberty writer, was caught by arcs:
85 of its 495 items failed, the first ``delay A-X when !B fall`` at 307.2 ps
against 215.8 ps (+42.3%).

Logic design
------------

``tests/test_liberty_writer.py`` maps a 4-bit ALU (``tests/cases/alu4.v``) onto
each committed Liberty through ``abc -g`` and the techmap of
``lirac/tcl/cells_techmap.v``, and proves the netlist equal to its source with
``miter -equiv`` and ``sat -prove`` against the cells built from the Liberty's
own functions. At both corners the netlist holds 15 nand3_1, 12 xor2_1, 11 a21oi_2, 11 inv_4
and 2 mux2_1 (area 625.968 µm²), and the proof ends in
SUCCESS. With the function of sg13g2_xor2_1 inverted in a copy of the library,
the proof fails.

Second methods
--------------

Figures that signoff compares only roughly are checked against a second
simulation by another method in ``tests/test_second_method.py``, and the
simulation rules in ``tests/test_simulation.py``. All are at tt, printed by
pytest at commit ``84ece81``.

====================================  ==========================  ==========================  =========
Figure                                Characteriser               Second method               Tolerance
====================================  ==========================  ==========================  =========
inv_4 input capacitance, rise / fall  12.659 / 12.661 fF          12.248 / 13.017 fF (t50     20%
                                                                  through 3 MΩ)
inv_4 leakage, A low / A high         160.916 / 320.097 pW        160.916 / 319.974 pW        5%
                                                                  (transient average)
inv_4 rise plus fall energy, 18.6     8.142 fJ                    8.202 fJ (droop of a        15%
ps, 1 fF                                                          100 pF supply capacitor)
inv_4 rise plus fall energy, 18.6     12.573 fJ                   12.583 fJ                   15%
ps, 1.2 pF
inv_4 input capacitance, 13           12.660 / 12.661 fF          12.666 / 12.656 fF (one     1%
instances against one (R5)                                        instance)
a21oi_2 B1 input capacitance, 39      6.720 / 6.720 fF, each      6.720 / 6.719 to 6.718 fF   1%
instances against one (R5)            state                       (one instance a state)
====================================  ==========================  ==========================  =========

Time step
---------

The step rule of ``doc/method.rst`` is held by repeating a run at half its
maximum step. Every delay and slew of inv_4 at tt agrees within 0.2 ps
(``tests/test_simulation.py``):

========================================  ===========  ===================================
Point                                     Step         Largest difference at half the step
========================================  ===========  ===================================
least slew (18.6 ps), least load (1 fF)   1.475 ps     +0.039 ps (fall_transition)
largest slew (2.507 ns), least load       7.157 ps     +0.141 ps (rise_transition)
largest slew, largest load (1.2 pF)       20.367 ps    +0.100 ps (rise_transition)
========================================  ===========  ===================================

Cost
----

The cost of the step rule and of each measure taken against it was measured on
sg13g2_mux2_1 at tt, the costliest cell, with 2 workers, each step added to the
one before. The runs of the bands a run per pin and of the midpoints were made
with the characteriser of commit ``2ae6e78``, and the other four with the
working tree just before it, which differed only
in the energy formula of R21 and in how a failed measure is read, neither of
which changes a run. Each earlier method was set by overriding one constant or
method of ``lirac/cells/characterise.py`` in a scratch script, two runs at a
time on an 8-core machine, so the seconds are only roughly comparable, while
the runs and instance transients are exact.

==================================================  =====  ===================  =======  =========================
Method                                              Runs   Instance transients  Seconds  Worst unseen error
==================================================  =====  ===================  =======  =========================
first release: 100 ps step, a run per pin and       172    1688                 105      −2.98%
slew with every load, windows of 4 settles,
quarter points
the step rule alone                                 229    1916                 895      −1.86%
and the loads cut into bands, a run per pin         508    1688                 221      −2.49%
and every pin in one run                            170    1688                 228      −2.57%
and windows of 2 settles (R18)                      170    1688                 198      −2.51%
and midpoint unseen points (R19), as released       140    1418                 143      −2.26%
==================================================  =====  ===================  =======  =========================

The step rule alone costs 8.5 times the first release, because each run held
every load and so took the step of the lightest over the window of the
heaviest. The bands brought that back to 2.1 times. Putting every pin in one run
cut the runs to a third but saved no time, since a banded run lasts seconds and
starts in a fifth of one. The shorter windows saved 13% and the midpoints a
further 28%, at the same grid and a smaller worst unseen error. As released,
mux2_1 costs 1.36 times the first release's method.

The whole release, from the cold run ``20261220T015702Z-84ece81`` of
``.ci/run``:

==============  ======  =====  ===================  =======
Cell            Corner  Runs   Instance transients  Seconds
==============  ======  =====  ===================  =======
sg13g2_inv_4    tt      179    299                  25.7
sg13g2_buf_8    tt      136    237                  19.2
sg13g2_nand3_1  tt      218    797                  52.0
sg13g2_a21oi_2  tt      267    1493                 87.7
sg13g2_mux2_1   tt      140    1418                 134.2
sg13g2_xor2_1   tt      256    1032                 108.9
sg13g2_inv_4    ss      178    299                  20.6
sg13g2_buf_8    ss      158    269                  23.2
sg13g2_nand3_1  ss      229    779                  55.7
sg13g2_a21oi_2  ss      238    1323                 98.3
sg13g2_mux2_1   ss      163    1586                 192.1
sg13g2_xor2_1   ss      256    1032                 118.4
==============  ======  =====  ===================  =======

=====================================  ===========================================================
Item                                   Figure
=====================================  ===========================================================
cold characterisation, 2 workers       940.9 s (15 min 41 s), 2418 runs, 10564 instance
                                       transients, run ``20261220T015702Z-84ece81``
``.ci/run`` on 2 cores, fresh clone,   1131 s (18 min 51 s), of which pytest took 68 s and
empty HOME                             signoff's checks 86 s
=====================================  ===========================================================
