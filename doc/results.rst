Results
=======

These are the figures of the second release: sg13g2_inv_4, sg13g2_buf_8,
sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1 and sg13g2_xor2_1 at tt and ss,
and the path set timed and simulated through them. Every measured edge, in the
tables and in the path decks, starts from its own DC operating point
(``doc/method.rst``, ``doc/paths.rst``).
Each figure names the run that made it. The characterisation run
``20261221T000123Z-d7269c8``, the path run ``20261221T000126Z-d7269c8``, the
wire run ``20261221T000400Z-d7269c8`` and the sign-off and report
(``reports/20261221T000547Z-d7269c8``) after them come from one ``.ci/run`` on
a fresh clone of commit ``d7269c8``, with an empty HOME and pinned to 2 cores.
ngspice runs are deterministic here, so a warm rerun reads the same logs and
writes the same Liberty.
The third corner, ff, came with commit ``784d9fa``, and its figures are in
"The ff corner" below. The combinational study, 27 cells at three corners run
outside CI, came with commit ``35b0604``; its figures are in "The combinational
study".

The driver waveform
-------------------

Every table is characterised under the driver waveform (``doc/method.rst``,
"Driver waveform"), each Liberty names it in its ``normalized_driver_waveform``,
and the path decks drive ``in`` with it. The characterisation run
``20261222T022210Z`` (7 workers, 518.3 s, 1027 runs and 34,786 instance
transients) wrote the release Liberty: 1,476,883 bytes at tt, 1,468,295 at ss
and 1,469,652 at ff. The sections after this one give the figures of earlier
runs, whose tables were characterised under straight ramps and whose path
decks drove ``in`` with a straight ramp; the rows of ``signoff/pending`` they
name are those of their time.

The path run ``20261222T022557Z`` timed the path set, the four cases and the
length sweep with that Liberty:

==============================  ========  ========  ========
Figure                          tt        ss        ff
==============================  ========  ========  ========
``path_error_pct``              −5.33%    +5.75%    −6.54%
``case_path_error_pct``         +3.04%    +4.01%    −4.56%
``pi_path_error_pct``           −5.33%    +5.69%    −6.54%
``kit_path_error_pct``          +9.00%    +9.99%    +9.52%
``case_only_path_error_pct``    +18.82%   +20.86%   +17.74%
``sdf_path_error_pct``          +10.16%   +9.99%    +14.35%
``sdf_d2m_path_error_pct``      +8.46%    +9.64%    +8.58%
``prima_path_error_pct``        +11.60%   +8.56%    +13.02%
``sta_wire_error_pct``          +31.62%   +36.63%   +25.26%
``prima_wire_error_pct``        +31.76%   +36.63%   +27.45%
==============================  ========  ========  ========

The worst own-Liberty path is p06 falling at tt and ff and p18 falling at ss.
The cases of the chains of sg13g2_a21oi_2 B1 into 1500 µm of branched Metal2
read, rising and falling:

===============================  ================  ================  ================
Case                             tt                ss                ff
===============================  ================  ================  ================
``w1_a21oi2_metal2_1500um``      −2.48%, −2.42%    −0.81%, −0.13%    −1.29%, −1.84%
``w3_a21oi2_metal2_1500um``      −1.82%, −2.25%    −0.29%, −0.13%    −2.64%, −3.12%
===============================  ================  ================  ================

The shipped Liberty names no driver waveform, which Liberty reads as a
straight ramp, so its run's first stage sees a longer tail than its tables
were made under. It is within 10% on every path, edge and corner, p09 closest
at +9.99% rising at ss, and the shipped slews that the N5 case names are within
10% of ngspice. The Elmore SDF run misses on p03, now at tt too
(``miss:sdf:p03``), and ``prima`` on four path edges (``miss:prima:paths``).
Two checks of our own moved with the tables: the a21oi_2 A1 delays at ss read
0.75 ps and 0.53 ps below a one-instance deck at 0.3 ns and 50 fF, past the
0.5 ps of N13, where the slews that missed before now agree
(``miss:n13:a21oi_2_ss_delay``), and the CCS vector of inv_4 at tt into 1 fF
holds 4.1% more charge than the load (``miss:ccs:inv_4_tt_charge``).

Current tables and the prima run
--------------------------------

The release Liberty carries CCS current tables on every arc
(``doc/method.rst``, "Current tables"). The characterisation run
``20261221T165903Z`` wrote them on 6 workers, and
``20261221T171722Z`` read every run back from the cache and wrote the same
three files byte for byte. The path run ``20261221T171728Z`` timed the path set,
the cases and the length sweep under ``prima`` with them.

Each arc carries seven slews (4 ps and six points of the timing grid from
18.6 ps to 2.507 ns) by six loads (from the timing grid's first to its last,
evenly on a log scale), with fourteen samples a vector. The current grid added
these instance transients and instance time steps to the CI run
``20261221T134833Z-34b0d1f`` that came before:

=======  ==========================  ==========================  =========================
Corner   Instance transients         Instance time steps         Liberty size (bytes)
=======  ==========================  ==========================  =========================
tt       10,812 to 11,800 (+988)     4.130 M to 4.644 M (+12.4%)  460,132 to 1,466,129
ss       10,560 to 11,488 (+928)     4.358 M to 4.786 M (+9.8%)   450,281 to 1,453,573
ff       10,704 to 11,684 (+980)     3.784 M to 4.316 M (+14.1%)  457,446 to 1,466,734
=======  ==========================  ==========================  =========================

Most of the added steps are the points of the current grid, whose step is held
below a twentieth of the output edge, and the rows of loads between the timing
grid's points. The CI time of this order is in the closing note of its run.

The prima run timed every stage of the 24 paths, the two cases and the 48
sweep points with ``prima`` itself, by its conditions and its debug lines
(N29). Its figures, beside the gated dmp_ceff_elmore run of the same Liberty:

==========================  ========  ========  ========
Figure                      tt        ss        ff
==========================  ========  ========  ========
``path_error_pct``          −6.38%    −6.17%    −6.81%
``prima_path_error_pct``    +10.53%   −7.35%    +16.81%
``sta_wire_error_pct``      +33.14%   +38.20%   +26.43%
``prima_wire_error_pct``    +66.01%   +38.20%   +74.13%
``prima_stage_error_pct``   +553.6%   +609.2%   −100.0%
==========================  ========  ========  ========

``prima`` is within 10% on every path edge but one, p11 with its input rising
(nand3_1 B, buf_8 A, buf_8 A, xor2_1 B, nand3_1 A), and the median error over
the 48 path edges is 2.05% at tt, 1.69% at ss and 2.31% at ff. p11's first
buf_8 sees a 1.195 ns input at tt, between the current grid's 0.952 and
2.507 ns slews, and ``prima`` puts its cell part +35.1% at tt and +76.5% at ff.
OpenSTA 3.1.0's ``prima`` drives the net by the current that the vectors give
against the driver's voltage alone, and a slow input into a two-stage cell
does not follow that. The row was a stretch row while p11 missed
(``miss:prima:p11`` then).

On the long wires ``prima`` does what the table calculators cannot: beyond
1000 µm its wire delay is within +3.53% at tt, +5.14% at ss and +5.09% at ff
of ngspice's, where dmp_ceff_elmore reads −12.51%, −12.41% and −11.68%. Its
misses are the short wires of the sweep, 10 µm to 37 µm, whose delay of a
fraction of a picosecond follows the sink's pin capacitance, as the
dmp_ceff_elmore misses do. ``prima_stage_error_pct`` is set by sub-picosecond
wire parts (1.00 ps against 0.15 ps on p00 at tt); its largest cell part is
−49.73% at tt and −40.34% at ss (p07's u2 inv_4 A) and +76.54% at ff (p11's
u1 buf_8 A).

The stages that the stage split named before are not mended by ``prima``:

==========  ================  ===================  ===================
Corner      Stage             dmp_ceff_elmore      prima
==========  ================  ===================  ===================
tt          p05 u2 buf_8 A    −32.09%              −35.94%
ss          p05 u2 buf_8 A    −29.50%              −28.52%
ff          p05 u2 buf_8 A    −33.37%              −33.88%
tt          p22 u2 buf_8 A    −25.02%              −25.87%
ss          p22 u2 buf_8 A    −23.17%              −23.34%
ff          p22 u2 buf_8 A    −26.35%              −26.85%
==========  ================  ===================  ===================

(each with the input rising). The slew into p05's u2 reads 608.0 ps under
``prima`` and 588.8 ps under dmp_ceff_elmore against 723.5 ps in ngspice at
tt, and it is made at the driver pin of the short net n2, by the load that
its receivers present (N32). ``tests/test_receivers_load.py`` holds the
finding: nand3_1 B into three inv_4 over 22 µm of Metal3 at tt slews more than
10% slower in ngspice than OpenSTA says with 2 fF on each inverter's output,
and not with 200 fF.

The combinational study
-----------------------

``studies/combinational.toml`` names one cell of each of the 27 logic functions
of the kit's combinational cells, the six release cells and 21 more, at tt, ss
and ff. It runs outside CI. Its figures come from the characterisation run
``20261221T124015Z-35b0604`` (commit ``35b0604``, 8 local workers on this
8-core host, nothing pinned), the sign-off ``signoff run
signoff/combinational.toml`` on the Liberty it wrote, and ``lirac
library-report``, which wrote ``reports/20261221T124015Z-35b0604/`` and
``doc/combinational.json`` from them.

Every one of the 81 cell corners met the bound of 5% or 2 ps at its unseen
points, so no cell was left out and each corner's Liberty holds all 27 cells.
The worst unseen point of any of them is +4.17% (nor2_1 at tt, B fall_transition
at slew 28.35 ps and 2.4 fF, within 1 ps). The sign-off ended in SIGNOFF PASS:
lock, liberty (255 of 255 items), logic (81 of 81), arcs (5328 of 5328) and
reference (3 of 3). The release cells' runs are the same in both studies, so
``lirac characterise studies/release.toml`` afterwards read all 576 of its runs
from this run's cache and wrote the three committed Liberty files byte for
byte (run ``20261221T124706Z-80efef5-dirty``, whose tree differed from
``80efef5`` in documents and the report only).

The kit's tables against ours
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For every cell and corner, the kit's shipped delay and slew tables are set
against ours at the kit's own grid points, where both are table entries and
neither is interpolated: our index holds every point of the kit's. The error is
(ours − kit's) / kit's, as in signoff's reference check. A ``when`` arc is set
against the kit's arc of the same side state, and our arc without ``when``, the
slowest of its states, against the slowest of the kit's arcs of that pin. The
kit median of each cell and corner is the median magnitude over all those
entries. It runs from 0.87% (or4_1 at ss) to 6.03% (inv_4 at ss); no cell's
shipped tables lie beyond signoff's 25% at the median, so none stands on
``signoff/pending`` as a ``kit:table`` row. Signoff's own figure sets the kit's
tables, interpolated, against every entry of ours, and so reads the release
cells a little higher (6.80% for inv_4 at tt, in "The ff corner").

The medians hide single entries far from ours. Each cell's worst shipped entry
is in the tables below; the largest are these, by cell, arc and point (slew
index, load index of the kit's own grid):

=================  ======  ===================================================  ==========  =========  ========
Cell               Corner  Arc and table, point                                 Kit        Ours       Error
=================  ======  ===================================================  ==========  =========  ========
sg13g2_mux4_1      ss      S1 when !A0&A1&A2&A3&!S0 fall_transition (6 0)       49.8 ps     116.9 ps   +134.7%
sg13g2_nand4_1     ff      A cell_rise (6 0)                                    53.0 ps     14.0 ps    −73.6%
sg13g2_mux4_1      ff      S0 when A0&!A1&!A2&A3&!S1 rise_transition (6 0)      63.7 ps     22.4 ps    −64.8%
sg13g2_o21ai_1     ff      B1 when A1&!A2 cell_fall (6 0)                       98.6 ps     161.5 ps   +63.9%
sg13g2_o21ai_1     tt      B1 when A1&!A2 cell_fall (6 0)                       139.6 ps    228.3 ps   +63.6%
sg13g2_nand3_1     ff      A cell_rise (6 0)                                    51.2 ps     21.1 ps    −58.7%
sg13g2_a221oi_1    ff      C1 when A1&!A2&B1&!B2 rise_transition (0 0)          37.3 ps     54.8 ps    +46.9%
sg13g2_a22oi_1     ss      A2 when A1&!B1&B2 fall_transition (0 0)              53.8 ps     78.1 ps    +45.1%
=================  ======  ===================================================  ==========  =========  ========

Each lies at a corner of the kit's grid: its slowest input (slew index 6,
2.5074 ns) with its smallest load, where the delay is small against the input's
ramp, or its fastest input with its smallest load, where the output's edge is
the shortest. The o21ai_1 B1 entries read the kit 39% below ours at tt and ff in
the state where only A1's transistor carries the output's pull-down
(A1&!A2). These are findings of the product against the kit's tables; none
moves a cell's median past the bar.

Per cell and corner, with the grid, the side states and instances a run, the
runs, the instance transients, ngspice's own set-up and transient seconds summed
over the cell's runs (R37), the worst unseen point and the kit median with the
kit's worst entry (kit / ours, at the kit's slew and load index):

The tables below were generated by ``lirac library-report`` from the combinational run
``20261221T124015Z-35b0604`` (``reports/20261221T124015Z-35b0604/combinational.rst``).

At tt:

====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================
Cell                  Grid     States  A run  Runs  Transients  Set-up s  Tran s  Unseen  Kit median  Kit's worst entry, kit / ours
====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================
sg13g2_inv_4          15 x 16  1       2      13    594         3         12      +2.51%  5.75%       A fall_transition (0 0) 7.5 / 5.8 ps
sg13g2_buf_8          14 x 14  1       2      10    470         2         18      -2.47%  5.18%       A fall_transition (1 0) 19.0 / 13.9 ps
sg13g2_nand3_1        14 x 15  3       6      27    1578        10        115     +2.65%  3.12%       B rise_transition (6 6) 1677.6 / 1452.6 ps
sg13g2_a21oi_2        14 x 16  5       10     51    2910        22        223     +3.96%  4.38%       B1 when !A1&!A2 fall_transition (0 0) 9.8 / 7.3 ps
sg13g2_mux2_1         15 x 15  6       12     49    3204        38        538     -1.70%  1.56%       A1 when !A0&S rise_transition (2 0) 32.1 / 21.8 ps
sg13g2_xor2_1         13 x 15  4       8      45    2056        23        323     +1.74%  1.48%       B when A fall_transition (5 4) 834.5 / 713.4 ps
sg13g2_nand2_1        14 x 15  2       4      17    1052        4         39      +3.64%  3.83%       A fall_transition (5 4) 827.5 / 706.4 ps
sg13g2_nor2_1         14 x 15  2       4      21    1052        6         51      +4.17%  3.57%       B fall_transition (5 5) 799.8 / 650.4 ps
sg13g2_and2_1         13 x 14  2       4      16    924         5         59      -1.86%  1.43%       B fall_transition (1 0) 17.5 / 15.6 ps
sg13g2_or2_1          13 x 14  2       4      16    924         5         56      -1.65%  1.35%       A rise_transition (1 0) 18.3 / 16.0 ps
sg13g2_nand2b_1       14 x 14  2       4      17    940         5         62      -2.40%  1.36%       B rise_transition (6 6) 1675.6 / 1450.0 ps
sg13g2_nor2b_1        14 x 15  2       4      26    1052        8         97      +4.02%  1.37%       A fall_transition (2 1) 109.5 / 89.0 ps
sg13g2_xnor2_1        13 x 15  4       8      72    2360        35        321     -1.05%  1.58%       A when !B cell_fall (6 0) 254.3 / 285.1 ps
sg13g2_nand3b_1       14 x 14  3       6      28    1410        11        159     -1.97%  1.44%       B rise_transition (6 6) 1677.8 / 1452.6 ps
sg13g2_nor3_1         14 x 15  3       6      36    1578        13        150     +3.58%  2.84%       C fall_transition (2 1) 108.8 / 88.0 ps
sg13g2_and3_1         13 x 14  3       6      25    1386        8         122     -1.96%  1.40%       A fall_transition (1 0) 18.0 / 15.8 ps
sg13g2_or3_1          14 x 14  3       6      22    1410        9         136     -1.93%  1.32%       B rise_transition (1 0) 18.8 / 16.4 ps
sg13g2_a21o_1         13 x 14  5       10     37    2310        18        212     -2.03%  1.45%       B1 when !A1&!A2 fall_transition (1 0) 19.5 / 17.3 ps
sg13g2_o21ai_1        14 x 15  5       10     46    2630        20        202     +3.10%  3.93%       B1 when A1&!A2 cell_fall (6 0) 139.6 / 228.3 ps
sg13g2_nand4_1        14 x 15  4       8      40    2104        18        256     +1.76%  2.43%       A fall_transition (0 0) 51.0 / 57.8 ps
sg13g2_nor4_1         14 x 15  4       8      57    2104        26        311     +2.84%  2.14%       D fall_transition (5 5) 804.6 / 653.0 ps
sg13g2_and4_1         13 x 14  4       8      31    1848        15        245     -1.98%  1.29%       A fall_transition (1 0) 18.9 / 16.3 ps
sg13g2_or4_1          14 x 14  4       8      30    1880        15        239     -2.05%  1.23%       A rise_transition (2 0) 23.4 / 20.4 ps
sg13g2_a22oi_1        14 x 15  12      12     92    6264        54        574     +1.29%  3.89%       A2 when A1&!B1&B2 fall_transition (0 0) 33.1 / 47.9 ps
sg13g2_a221oi_1       14 x 15  21      14     214   11074       147       1573    +3.41%  3.33%       C1 when A1&!A2&B1&!B2 rise_transition (0 0) 56.9 / 83.0 ps
sg13g2_mux4_1         14 x 14  64      16     450   30080       714       11195   -1.88%  1.37%       S0 when A0&!A1&!A2&A3&!S1 rise_transition (6 0) 81.4 / 30.0 ps
sg13g2_dlygate4sd3_1  13 x 13  1       2      10    410         2         36      -2.46%  1.93%       A cell_fall (2 0) 438.2 / 412.0 ps
====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================

At ss:

====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================
Cell                  Grid     States  A run  Runs  Transients  Set-up s  Tran s  Unseen  Kit median  Kit's worst entry, kit / ours
====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================
sg13g2_inv_4          15 x 16  1       2      14    594         3         10      +3.20%  6.03%       A fall_transition (0 0) 10.0 / 7.2 ps
sg13g2_buf_8          15 x 15  1       2      12    534         3         23      -1.39%  4.66%       A rise_transition (1 0) 25.3 / 18.0 ps
sg13g2_nand3_1        13 x 15  3       6      30    1542        12        127     +1.92%  2.33%       A rise_transition (6 5) 1592.4 / 1365.5 ps
sg13g2_a21oi_2        14 x 15  5       10     50    2630        22        213     +3.42%  4.12%       A1 fall_transition (1 0) 49.8 / 39.6 ps
sg13g2_mux2_1         15 x 15  6       12     50    3204        38        548     -1.65%  1.25%       A1 when A0&S rise_transition (6 0) 94.2 / 126.5 ps
sg13g2_xor2_1         13 x 15  4       8      46    2056        25        337     -1.12%  1.09%       B when A fall_transition (5 3) 841.6 / 713.5 ps
sg13g2_nand2_1        14 x 16  2       4      20    1148        5         45      +1.52%  2.96%       A fall_transition (5 3) 829.7 / 703.3 ps
sg13g2_nor2_1         14 x 15  2       4      22    1044        8         58      +1.52%  2.73%       B fall_transition (5 4) 801.2 / 644.7 ps
sg13g2_and2_1         13 x 14  2       4      16    924         4         62      -1.94%  1.07%       A rise_transition (2 0) 34.6 / 30.6 ps
sg13g2_or2_1          13 x 14  2       4      16    924         5         58      -1.82%  0.97%       A rise_transition (2 0) 29.6 / 25.5 ps
sg13g2_nand2b_1       13 x 14  2       4      18    924         6         75      -2.41%  1.00%       B rise_transition (6 5) 1592.6 / 1365.9 ps
sg13g2_nor2b_1        14 x 15  2       4      27    1044        8         93      +1.52%  1.00%       A fall_transition (5 4) 801.2 / 644.7 ps
sg13g2_xnor2_1        13 x 15  4       8      36    2056        18        277     -1.03%  1.07%       A when !B fall_transition (6 4) 1345.7 / 1189.8 ps
sg13g2_nand3b_1       13 x 14  3       6      32    1386        12        171     -1.80%  0.98%       B rise_transition (6 5) 1597.6 / 1369.7 ps
sg13g2_nor3_1         13 x 15  3       6      39    1542        14        168     +3.59%  2.01%       C fall_transition (5 4) 786.0 / 630.5 ps
sg13g2_and3_1         13 x 14  3       6      25    1386        9         141     -2.12%  1.01%       B fall_transition (2 0) 29.4 / 25.9 ps
sg13g2_or3_1          13 x 14  3       6      24    1386        9         121     -2.02%  0.92%       B rise_transition (2 0) 30.3 / 26.0 ps
sg13g2_a21o_1         13 x 15  5       10     42    2570        22        247     -1.42%  1.05%       B1 when !A1&A2 rise_transition (2 0) 28.4 / 25.2 ps
sg13g2_o21ai_1        13 x 15  5       10     50    2570        22        216     +1.80%  3.23%       B1 when A1&!A2 fall_transition (0 0) 31.6 / 48.3 ps
sg13g2_nand4_1        13 x 14  4       8      43    1848        19        251     -2.28%  2.03%       C fall_transition (0 0) 84.5 / 97.4 ps
sg13g2_nor4_1         13 x 15  4       8      64    2056        29        352     +1.95%  1.82%       D fall_transition (5 4) 807.2 / 649.0 ps
sg13g2_and4_1         13 x 14  4       8      32    1848        15        232     -2.22%  1.07%       A fall_transition (2 0) 31.0 / 26.5 ps
sg13g2_or4_1          14 x 14  4       8      32    1880        15        226     -2.14%  0.87%       D rise_transition (2 0) 30.5 / 26.5 ps
sg13g2_a22oi_1        13 x 15  12      12     99    6168        54        569     -1.08%  3.32%       A2 when A1&!B1&B2 fall_transition (0 0) 53.8 / 78.1 ps
sg13g2_a221oi_1       14 x 16  21      14     261   12110       174       1880    +1.69%  2.58%       C1 when A1&!A2&B1&!B2 rise_transition (0 0) 87.6 / 126.7 ps
sg13g2_mux4_1         14 x 15  64      16     531   33664       816       11997   -1.01%  1.04%       S1 when !A0&A1&A2&A3&!S0 fall_transition (6 0) 49.8 / 116.9 ps
sg13g2_dlygate4sd3_1  13 x 13  1       2      10    410         2         36      -2.27%  1.78%       A cell_fall (3 0) 733.6 / 687.8 ps
====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================

At ff:

====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================
Cell                  Grid     States  A run  Runs  Transients  Set-up s  Tran s  Unseen  Kit median  Kit's worst entry, kit / ours
====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================
sg13g2_inv_4          15 x 16  1       2      13    594         3         11      -2.77%  5.81%       A cell_rise (6 0) 33.2 / 19.7 ps
sg13g2_buf_8          14 x 14  1       2      10    470         2         19      -2.31%  5.28%       A fall_transition (1 0) 14.6 / 11.5 ps
sg13g2_nand3_1        14 x 16  3       6      28    1746        10        113     +2.98%  3.06%       A cell_rise (6 0) 51.2 / 21.1 ps
sg13g2_a21oi_2        15 x 16  5       10     45    2970        21        213     +2.72%  4.37%       B1 when A1&!A2 fall_transition (0 0) 11.1 / 8.4 ps
sg13g2_mux2_1         14 x 14  6       12     42    2820        28        423     -2.68%  1.87%       A1 when A0&S fall_transition (1 0) 22.1 / 15.5 ps
sg13g2_xor2_1         14 x 15  4       8      41    2104        20        297     +1.94%  1.84%       B when A fall_transition (5 5) 922.4 / 799.5 ps
sg13g2_nand2_1        14 x 16  2       4      18    1164        6         48      +2.64%  3.76%       A cell_rise (6 0) 46.6 / 32.3 ps
sg13g2_nor2_1         14 x 15  2       4      18    1052        5         43      +2.85%  3.44%       B fall_transition (5 6) 871.1 / 722.5 ps
sg13g2_and2_1         13 x 14  2       4      15    924         5         69      -1.39%  1.62%       B fall_transition (1 0) 13.2 / 12.1 ps
sg13g2_or2_1          13 x 14  2       4      15    924         4         62      +1.98%  1.51%       A rise_transition (1 0) 13.9 / 12.7 ps
sg13g2_nand2b_1       14 x 15  2       4      20    1052        5         67      +2.34%  1.52%       B rise_transition (3 3) 237.4 / 206.0 ps
sg13g2_nor2b_1        14 x 15  2       4      24    1052        7         88      +2.84%  1.60%       A fall_transition (5 6) 870.5 / 722.4 ps
sg13g2_xnor2_1        14 x 15  4       8      35    2096        18        272     +1.22%  1.99%       B when !A rise_transition (6 6) 1953.7 / 1762.6 ps
sg13g2_nand3b_1       14 x 15  3       6      32    1578        13        177     +2.47%  1.55%       B rise_transition (3 3) 239.3 / 207.5 ps
sg13g2_nor3_1         14 x 15  3       6      30    1578        11        133     +2.98%  2.91%       C cell_fall (6 0) 59.1 / 42.6 ps
sg13g2_and3_1         13 x 14  3       6      23    1386        9         154     -1.34%  1.68%       C fall_transition (1 0) 13.8 / 12.4 ps
sg13g2_or3_1          13 x 14  3       6      23    1386        8         124     -1.77%  1.49%       A rise_transition (1 0) 14.7 / 13.1 ps
sg13g2_a21o_1         14 x 14  5       10     36    2350        18        215     -1.48%  1.62%       A1 rise_transition (1 0) 16.8 / 15.1 ps
sg13g2_o21ai_1        14 x 15  5       10     41    2630        18        191     +3.87%  3.97%       B1 when A1&!A2 cell_fall (6 0) 98.6 / 161.5 ps
sg13g2_nand4_1        14 x 16  4       8      42    2328        20        232     +2.52%  2.60%       A cell_rise (6 0) 53.0 / 14.0 ps
sg13g2_nor4_1         14 x 15  4       8      47    2104        23        290     +3.05%  2.50%       D cell_fall (6 0) 61.4 / 40.0 ps
sg13g2_and4_1         13 x 14  4       8      31    1848        16        258     -1.78%  1.39%       D fall_transition (1 0) 14.7 / 12.9 ps
sg13g2_or4_1          14 x 14  4       8      30    1880        14        218     -1.91%  1.50%       A rise_transition (1 0) 15.3 / 13.6 ps
sg13g2_a22oi_1        14 x 15  12      12     83    6312        48        531     +3.01%  3.86%       A1 when A2&!B1&B2 cell_rise (6 0) 101.8 / 147.1 ps
sg13g2_a221oi_1       14 x 15  21      14     181   11060       126       1418    +3.18%  3.46%       C1 when A1&!A2&B1&!B2 rise_transition (0 0) 37.3 / 54.8 ps
sg13g2_mux4_1         14 x 14  64      16     435   30080       708       11772   -1.98%  1.61%       S0 when A0&!A1&!A2&A3&!S1 rise_transition (6 0) 63.7 / 22.4 ps
sg13g2_dlygate4sd3_1  13 x 13  1       2      9     410         2         45      -2.64%  1.90%       A cell_fall (1 0) 282.1 / 265.1 ps
====================  =======  ======  =====  ====  ==========  ========  ======  ======  ==========  ==============================================================

Cost of the combinational run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run made 4506 runs and 260,950 instance transients over the three corners
(tt 1498 runs and 85,604, ss 1641 and 89,448, ff 1367 and 85,898). ngspice
spent 3774 s setting the runs up and 53,339 s in their transients, summed over
the runs; set-up is 6.6% of the whole. sg13g2_mux4_1 alone is 65% of it:
714 s of set-up and 11,195 s of transients at tt, 816 s and 11,997 s at ss,
708 s and 11,772 s at ff, in runs of 16 instances, 450, 531 and 435 runs. A
run of all 128 instances a point, as before N31, would carry one point a run.
The runs of a221oi_1 hold 14 instances and those of a22oi_1 12.

It ran in two processes. The first, on 6 workers, was stopped after 29
minutes, when the grid's progress showed that 6 workers would end too late for
this session; the 605 runs it had finished stayed in the cache. The second,
run ``20261221T124015Z-35b0604`` on 8 workers from 10:55 to 12:40 UTC, took
6276.4 s, simulated the other 3820 runs and read the 686 cached ones, with
its workers busy 94.5% of the time (47,458 s of ngspice over 8 × 6276.4 s).
Cold on 8 workers it comes to about 6276 + 9656 / 8 ≈ 7480 s, just over two
hours, on this host, which ran 1.8 to 2.0 times slower than the host of the
earlier CI figures (see "Cost of the third corner"). N31's estimate, 1.8 hours
on 6 workers of that host, is about 1.35 hours on 8, or 2.4 to 2.6 hours here:
the run came in under it.

The ff corner
-------------

ff is mos_ff at 1.32 V and −40 °C, compared with
``sg13g2_stdcell_fast_1p32V_m40C``. It was characterised by the method as it
stands, with no change of the grid rule, the unseen points, the split rule or
the start of every edge from its DC operating point. The figures come from the
``.ci/run`` of commit ``784d9fa`` on a fresh clone, with an empty HOME and
pinned to 2 cores: characterisation run ``20261221T064715Z-784d9fa``, path run
``20261221T064718Z-784d9fa``, wire run ``20261221T065438Z-784d9fa`` and report
``reports/20261221T070304Z-784d9fa``. That run wrote the tt and ss Liberty
byte for byte as committed, so the tt and ss figures in the sections below
still hold.

Every cell met the bound of 5% or 2 ps at its unseen points, so none was left
out and ``liberty/lirac_sg13g2_ff_1p32V_m40C.lib`` holds all six. The kit
median is the median magnitude of (ours − kit) / kit over every delay and slew
entry of the cell's tables, from signoff's ``models/reference.ff.csv``. Our
tables are faster than the kit's at the median for every cell, as at tt and ss.

==============  =======  ===============================  =========  ==========  =======  ========  ==========
Cell            Grid     Worst unseen table, arc          Slew (ns)  Load (pF)   Error    Error     Kit median
==============  =======  ===============================  =========  ==========  =======  ========  ==========
sg13g2_inv_4    15 x 16  rise_transition                  0.023475   0.00389375  −2.78%   −0.27 ps  6.99%
sg13g2_buf_8    14 x 14  cell_fall                        0.02835    0.024275    −2.31%   −1.11 ps  5.06%
sg13g2_nand3_1  14 x 16  rise_transition, A when B&C      0.02835    0.0017      +2.98%   +0.45 ps  3.79%
sg13g2_a21oi_2  15 x 16  fall_transition, B1 when A1&!A2  0.023475   0.00243125  +2.72%   +0.29 ps  4.74%
sg13g2_mux2_1   14 x 14  fall_transition, A1 when !A0&S   0.02835    0.0038      −2.68%   −0.67 ps  1.91%
sg13g2_xor2_1   14 x 15  fall_transition, B when A        0.02835    0.0024      +1.94%   +0.51 ps  1.95%
==============  =======  ===============================  =========  ==========  =======  ========  ==========

The kit median of the whole corner is 2.64% against signoff's bar of 25%
(``kit_median_error_ff_plain_pct``), beside 2.34% at tt and 1.91% at ss. The
per-cell medians at tt and ss, from the same run, are 6.80% and 6.18% for
inv_4, 5.16% and 4.94% for buf_8, 3.26% and 2.85% for nand3_1, 4.89% and 4.39%
for a21oi_2, 1.61% and 1.33% for mux2_1, and 1.74% and 1.32% for xor2_1. Every
worst unseen point at ff sits at a slew below 30 ps, where the output edge is
short, and is within 1.2 ps, inside the 2 ps floor.

``signoff run signoff/lirac.toml`` ended ``SIGNOFF PASS`` with the three
corners: rebuilt (3 items), liberty, logic, reference, arcs (741 items, 246
more than with two corners), spec and all five planted faults. The arc item of
each ff cell nearest its bound, from ``build/signoff/lirac/report.json``:

==============  ======================================  ========  =======  =========
Cell            Item                                    Error     Error    ngspice
==============  ======================================  ========  =======  =========
sg13g2_inv_4    slew A-Y fall, between points           −3.28 ps  −1.58%   207.8 ps
sg13g2_buf_8    slew A-X fall, between points           −0.57 ps  −0.54%   105.1 ps
sg13g2_nand3_1  slew A-Y fall, between points           −5.11 ps  −1.25%   407.1 ps
sg13g2_a21oi_2  slew B1-Y when A1=A2=0 fall, between    −1.64 ps  −1.41%   116.4 ps
sg13g2_mux2_1   delay S-X when A0&!A1 rise, between     −1.42 ps  −0.63%   225.7 ps
sg13g2_xor2_1   slew A-X when B rise, between           −4.20 ps  −1.17%   359.6 ps
==============  ======================================  ========  =======  =========

Every ff cell's nearest item is within 32% of its bound (inv_4).

A corner that silently ran the tt models or 1.2 V would not be seen by these
figures alone, so ``tests/test_ff_corner.py`` holds one grid point of two arcs
of the committed ff Liberty, the middle of each axis, against a deck of one
instance that makes one edge from the DC operating point with a 0.5 ps step,
and runs the same deck at tt. Each table value agrees with its ff deck within
0.05 ps against a limit of 0.5 ps, and lies 20% to 28% below the tt deck's, far
beyond the test's 5%. The leakage of inv_4 is held to the supply current of an
operating point of our own deck times VDD, plus the held-high input's current
times its level, to a millionth of its value against the test's 0.1%. At ff
it reads 296.625 and 627.693 pW, where the tt Liberty gives 160.916 and
320.097 pW.

=================================================  ===========  ============  ============
Arc and point, input edge                          ff table     ff, from DC   tt, from DC
=================================================  ===========  ============  ============
inv_4 A, 0.2517 ns, 0.2076 pF, rise (cell_fall)    187.60 ps    187.62 ps     235.45 ps
inv_4 A, 0.2517 ns, 0.2076 pF, fall (cell_rise)    198.03 ps    198.04 ps     260.19 ps
a21oi_2 B1 when !A1&!A2, 0.2517 ns, 0.1038 pF,     188.83 ps    188.86 ps     237.20 ps
rise (cell_fall)
a21oi_2 B1 when !A1&!A2, 0.2517 ns, 0.1038 pF,     241.26 ps    241.26 ps     333.41 ps
fall (cell_rise)
inv_4 leakage, A low / A high, operating point     296.625 /    296.625 /     \-
I × V                                              627.693 pW   627.693 pW
=================================================  ===========  ============  ============

The mapping of ``tests/cases/alu4.v`` onto the ff Liberty gives the same netlist
as at tt and ss, 15 nand3_1, 12 xor2_1, 11 a21oi_2, 11 inv_4 and 2 mux2_1
(625.968 µm²), and the proof ends in SUCCESS.

Paths at ff
~~~~~~~~~~~

The path set and the cases ran at ff in path run ``20261221T064718Z-784d9fa``.
The gate holds at ff as at tt and ss, with our own Liberty and SPEF and with
each net reduced to its pi model:

============================  ====================  =======  ====================  ====================
Figure                        ff worst              median   tt worst              ss worst
============================  ====================  =======  ====================  ====================
``path_error_pct`` (max 10)   −6.81% (p05 fall)     −1.93%   −6.38% (p22 rise)     −6.17% (p22 rise)
``pi_path_error_pct`` (max    −6.81% (p05 fall)     −1.93%   −6.36% (p22 rise)     −6.17% (p22 rise)
10)
``pi_change_pct`` (stretch,   +0.038% (p14 fall)             +0.099% (p12 rise)    +0.082% (p14 fall)
2)
shipped Liberty               +12.90% (p09 rise)    +2.49%   +12.25% (p09 rise)    +12.54% (p09 rise)
SDF run, shipped Liberty      +13.78% (p03 fall)    +2.88%   +12.19% (p09 rise)    +12.54% (p09 rise)
D2M SDF run                   +11.93% (p09 rise)    +0.09%   +11.70% (p09 rise)    +12.19% (p09 rise)
case analysis alone           +21.37% (p09 rise)    +2.99%   +22.37% (p09 rise)    +23.66% (p09 rise)
============================  ====================  =======  ====================  ====================

At ff the worst own-Liberty path is p05 with the input falling (nand3_1 A,
xor2_1 B, buf_8 A), not p22. Behind it is the same stage as the largest cell
part at every corner, p05's u2 buf_8 A, whose input slew reads 286.5 ps in
OpenSTA against 409.3 ps in ngspice: the buf_8 switches early, −47.72 ps
(−29.86%) on its cell part. With the input rising that part is −65.09 ps
(−33.37%), the largest of the corner. It stands with the tt and ss figures on
``miss:stage_split:cell_part`` (N22).

The shipped Liberty misses 10% at ff on p09 only, +12.90% rising and +10.23%
falling, where ours gives −4.22% and −1.76%. Rising, the first buf_8 is again
the stage at fault (45.3 ps shipped, 37.4 ps own, 37.6 ps in ngspice); falling,
it is u1 a21oi_2 B1 (56.9, 53.3 and 49.6 ps). Both edges stood under
``kit:path:p09``. On the N5 case the shipped a21oi_2 B1 slew missed at ff as at
tt, +18.73% (85.72 ps against 72.20 ps, 70.76 ps in ours), under
``kit:slew:n5_a21oi_xor2_nand3:u0/Y``. The N5 case's gated errors at ff are
−3.74% and −1.70%.

The Elmore SDF run misses 10% at ff on p03 (buf_8 A into 1141.7 µm, inv_4 A,
nand3_1 A, buf_8 A into 1458.2 µm), +12.79% rising and +13.78% falling, where
the shipped SPEF run of the same Liberty gives +0.24% and +2.55%. The same
path reads +7.48% and +9.91% at tt and +4.45% and +6.33% at ss in the SDF run.
Elmore, the first moment, overstates the 50% point of a long net behind a
strong driver (R6). The R6 case itself reads +19.95% and +21.72% in the SDF
run at ff, against +13.52% and +15.68% at ss, and −2.75% and −3.33% gated. D2M
takes it to within 0.81%. The p03 miss stood as ``miss:sdf:p03_ff``.

Played back in ngspice, three pi models miss 5% or 2 ps on the driver's slew
at ff, all behind a buf_8 on a long net: p03 n1 (−8.29% rising), p03 out
(−10.06% rising) and p05 out (−5.33% rising), so ``pi_playback_miss_count`` is
3 at ff against 1 at tt and ss. p03 n1 stands as before, and the two nets out
join it as ``miss:pi_playback:p03_out`` and ``miss:pi_playback:p05_out``
(N26). The R6 net misses at ff too, delay +12.18% rising.

On the length sweep ``sta_wire_error_pct`` reads +26.43% at ff, on 10 µm of
Metal5 from buf_8 (0.0952 ps against 0.0753 ps), and the long wires read low,
to −11.68% on 1409.1 µm of Metal4 from inv_4, within ``miss:sta_wire:sweep``.
No sweep point was cut at ff.

Cost of the third corner
~~~~~~~~~~~~~~~~~~~~~~~~

The cold characterisation of the ``.ci/run`` of ``784d9fa`` (run
``20261221T064715Z-784d9fa``, 2 workers pinned to 2 cores), by corner. An
instance time step is one instance over one maximum step of a transient, the
unit by which runs are cut. The ngspice seconds add up the time each run's log
took to write, so over two workers they show how full the pool was.

======  =======  ====  ===================  ===================  ===============
Corner  Seconds  Runs  Instance transients  Instance time steps  ngspice seconds
======  =======  ====  ===================  ===================  ===============
tt      723.3    195   10812                4130361              1338.2
ss      749.3    202   10560                4358037              1365.7
ff      630.4    179   10704                3783619              1130.8
all     2103.2   576   32076                12272017             3834.7
======  =======  ====  ===================  ===================  ===============

ff's edges are the fastest of the three, so its steps are the shortest, and it
holds 0.916 of tt's instance time steps for almost the same instance
transients. It took 0.872 of tt's time. The pool was busy 91% of the time, so
running the cells side by side would save little.

That ``.ci/run`` took 3693 s for ``make test``: 541 s of pytest, 2103 s of
characterisation, 436 s of paths at three corners (762 ngspice and 763 OpenSTA
runs), 5 s of wire check and about 500 s of sign-off, of which the five
faults took 381 s. That is past the 45 minutes the order sets, and the host
was the cause. The characterisation of ``3c52bee``, the commit before, with the
same cells at tt and ss and no change of code, took 1468.4 s on the same host
in the same hour (run ``20261221T071453Z-3c52bee``, 2 workers pinned to two
other cores), where it had taken 749.4 s and 822.0 s in the ``.ci/run`` of
``550a67a`` and of ``3c52bee``. The host ran 1.79 to 1.96 times slower, and
scaled by that the ``.ci/run`` of ``784d9fa`` comes to 1885 to 2063 s (31 to
34 minutes), near the 35 to 40 minutes planned with ff, the new cells' pytest
points and ``prima``. Nothing was cut.

Unseen points
-------------

The worst error of the final tables at their unseen points, from
``build/lib/characterisation.json`` of run ``20261221T000123Z-d7269c8``, with
the error in picoseconds from ``build/lib/unseen.csv``. The bound is 5% or
2 ps, whichever is looser. Every cell met it at both corners, so none was left
out.

==============  ======  =======  ===============  =========  ==========  =======  ========
Cell            Corner  Grid     Table            Slew (ns)  Load (pF)   Error    Error
==============  ======  =======  ===============  =========  ==========  =======  ========
sg13g2_inv_4    tt      15 x 16  rise_transition  0.023475   0.00389375  +2.51%   +0.27 ps
sg13g2_buf_8    tt      14 x 14  cell_fall        0.02835    0.024275    −2.47%   −1.67 ps
sg13g2_nand3_1  tt      14 x 15  rise_transition  0.02835    0.0024      +2.65%   +0.61 ps
sg13g2_a21oi_2  tt      14 x 16  fall_transition  0.02835    0.00243125  +3.96%   +0.52 ps
sg13g2_mux2_1   tt      15 x 15  fall_transition  0.023475   0.0024      −1.69%   −0.58 ps
sg13g2_xor2_1   tt      13 x 15  fall_transition  0.0381     0.0024      +1.74%   +0.64 ps
sg13g2_inv_4    ss      15 x 16  fall_transition  0.023475   0.00389375  +3.20%   +0.35 ps
sg13g2_buf_8    ss      15 x 15  cell_fall        0.023475   0.0126375   −1.39%   −1.23 ps
sg13g2_nand3_1  ss      13 x 15  rise_transition  0.0381     0.0024      +1.92%   +0.70 ps
sg13g2_a21oi_2  ss      14 x 15  fall_transition  0.02835    0.0038625   +3.43%   +0.62 ps
sg13g2_mux2_1   ss      15 x 15  fall_transition  0.023475   0.0024      −1.64%   −0.90 ps
sg13g2_xor2_1   ss      13 x 15  cell_rise        2.5074     0.0024      −1.12%   −3.97 ps
==============  ======  =======  ===============  =========  ==========  =======  ========

Nine of the twelve worst points sit at the light loads of the two smallest
slews and two more at the third, where the output edge is a few picoseconds
long, so they are inside the 2 ps floor. The one beyond 2 ps, xor2_1 at ss,
sits at the largest slew and the least load, and is within 1.2%.

Starting state
--------------

Before ``65449ca`` each instance of a transition run made a rise and then a
fall, so every falling input was measured after a rise, and stack nodes that
nothing drives still held the charge the rise had left (N13 in
``doc/design_review.rst``). Now each edge has an instance of its own that
starts from the DC operating point. The tables below give, for each cell and
corner, the largest change of a timing table and of an energy table against
the Liberty of ``6d53283``, which the new files replace. They were printed by
``lirac changes`` on the committed files of each corner. It reads the old
table at every point of the new one, by bilinear interpolation where the
indexes differ.

==============  ======  =========  ======  ========================  =========  =========
Cell            Corner  Timing     Change  Arc and table             Slew (ns)  Load (pF)
==============  ======  =========  ======  ========================  =========  =========
sg13g2_inv_4    tt      +0.35 ps   +0.05%  A cell_fall               0.0576     1.2
sg13g2_buf_8    tt      +1.54 ps   +0.21%  A cell_fall               0.0186     2.4
sg13g2_nand3_1  tt      +0.88 ps   +0.10%  C cell_rise               0.0186     0.3
sg13g2_a21oi_2  tt      +6.31 ps   +7.52%  A1 cell_rise              0.3294     0.001
sg13g2_mux2_1   tt      +14.12 ps  +3.31%  A1 when !A0&S cell_fall   2.5074     0.0038
sg13g2_xor2_1   tt      +7.43 ps   +7.14%  B when A cell_rise        0.3294     0.001
sg13g2_inv_4    ss      +0.41 ps   +0.04%  A cell_fall               0.0576     0.96
sg13g2_buf_8    ss      +1.98 ps   +0.17%  A cell_fall               0.0186     2.4
sg13g2_nand3_1  ss      +0.98 ps   +0.07%  C cell_rise               0.0186     0.3
sg13g2_a21oi_2  ss      +10.42 ps  +6.62%  A1 cell_rise              0.6408     0.001
sg13g2_mux2_1   ss      +10.97 ps  +1.46%  A1 when !A0&S cell_fall   2.5074     0.0234
sg13g2_xor2_1   ss      +12.11 ps  +6.16%  B when A cell_rise        0.6408     0.001
==============  ======  =========  ======  ========================  =========  =========

==============  ======  =========  =======  ========================  =========  =========
Cell            Corner  Energy     Change   Arc and table             Slew (ns)  Load (pF)
==============  ======  =========  =======  ========================  =========  =========
sg13g2_inv_4    tt      +0.164 fJ  +1.04%   A rise_power              0.0186     1.2
sg13g2_buf_8    tt      −1.120 fJ  −2.64%   A fall_power              0.3294     2.4
sg13g2_nand3_1  tt      −0.035 fJ  −0.54%   A rise_power              0.4851     0.3
sg13g2_a21oi_2  tt      +0.924 fJ  +5.79%   A2 rise_power             0.0186     0.001
sg13g2_mux2_1   tt      +0.469 fJ  +2.57%   S when !A0&A1 fall_power  0.0186     0.0038
sg13g2_xor2_1   tt      +0.868 fJ  +7.90%   A when B rise_power       0.0186     0.001
sg13g2_inv_4    ss      −0.302 fJ  −2.46%   A rise_power              0.0186     0.3456
sg13g2_buf_8    ss      −0.640 fJ  −2.00%   A fall_power              0.4851     2.4
sg13g2_nand3_1  ss      +0.027 fJ  +0.35%   C rise_power              0.0966     0.24
sg13g2_a21oi_2  ss      +0.816 fJ  +6.73%   A2 rise_power             0.0576     0.001
sg13g2_mux2_1   ss      +0.341 fJ  +2.99%   S when A0&!A1 rise_power  0.0186     0.0038
sg13g2_xor2_1   ss      +0.672 fJ  +10.50%  B when A rise_power       0.0186     0.0038
==============  ======  =========  =======  ========================  =========  =========

a21oi_2, mux2_1 and xor2_1 moved most, by 6.3 to 14.1 ps, each time slower
and on an output edge that follows a falling input, which the old decks
measured after a rise. They moved at the least load and a middle slew
(a21oi_2 and xor2_1) or at the largest slew (mux2_1). nand3_1 moved by less
than 1 ps, and inv_4 and buf_8 by at most 2 ps, at or near their largest loads,
where that is 0.21% or less. The energy tables moved by at most 1.12 fJ. The
moves of a21oi_2 and xor2_1, 5.8% to 10.5%, are at light loads, where a cell's
internal energy is a few femtojoules.

Many points a run
-----------------

From ``c0a9a23`` a run holds a list of points, each a transient of its own
after ``alter``, with its own window and step, and the ramps start at t = 0
(N14 to N18 in ``doc/design_review.rst``). The committed Liberty of both
corners was written afresh from run ``20261220T233636Z-c0a9a23``, which gave the
same grids and splits as before. The tables below give, for each cell and
corner, the largest change of a timing table and of an energy table against the
Liberty of ``7a8c799``, printed by ``lirac changes`` on the committed files.

==============  ======  ========  ======  ===============================  =========  =========
Cell            Corner  Timing    Change  Arc and table                    Slew (ns)  Load (pF)
==============  ======  ========  ======  ===============================  =========  =========
sg13g2_inv_4    tt      +0.09 ps  +0.03%  A fall_transition                0.6408     0.3456
sg13g2_buf_8    tt      −0.08 ps  −0.09%  A fall_transition                0.6408     0.1872
sg13g2_nand3_1  tt      +0.09 ps  +0.02%  B fall_transition                1.263      0.0234
sg13g2_a21oi_2  tt      +0.11 ps  +0.45%  B1 when !A1&!A2 rise_transition  0.0576     0.001
sg13g2_mux2_1   tt      −0.13 ps  −0.60%  S when A0&!A1 rise_transition    1.263      0.001
sg13g2_xor2_1   tt      −0.07 ps  −0.07%  B when !A fall_transition        0.6408     0.0234
sg13g2_inv_4    ss      +0.10 ps  +0.05%  A fall_transition                0.4851     0.1248
sg13g2_buf_8    ss      +0.08 ps  +0.08%  A rise_transition                0.9519     0.0941
sg13g2_nand3_1  ss      −0.10 ps  −0.03%  C rise_transition                0.9519     0.0312
sg13g2_a21oi_2  ss      +0.11 ps  +0.33%  B1 when A1&!A2 fall_transition   0.0576     0.006725
sg13g2_mux2_1   ss      +0.19 ps  +0.02%  S when !A0&A1 cell_rise          0.0576     0.24
sg13g2_xor2_1   ss      −0.10 ps  −0.01%  B when !A cell_rise              0.0576     0.144
==============  ======  ========  ======  ===============================  =========  =========

==============  ======  =========  =======  ========================  =========  =========
Cell            Corner  Energy     Change   Arc and table             Slew (ns)  Load (pF)
==============  ======  =========  =======  ========================  =========  =========
sg13g2_inv_4    tt      −0.176 fJ  +4.14%   A fall_power              0.0576     0.0473
sg13g2_buf_8    tt      −0.312 fJ  −0.92%   A rise_power              0.9519     1.92
sg13g2_nand3_1  tt      −0.053 fJ  −0.42%   C rise_power              1.263      0.001
sg13g2_a21oi_2  tt      +0.041 fJ  +0.23%   A2 rise_power             0.0186     0.6
sg13g2_mux2_1   tt      −0.086 fJ  −0.74%   S when A0&!A1 fall_power  0.0381     0.18
sg13g2_xor2_1   tt      −0.080 fJ  −0.66%   A when B rise_power       0.0186     0.3
sg13g2_inv_4    ss      −0.433 fJ  +23.35%  A fall_power              0.0186     0.2592
sg13g2_buf_8    ss      +0.211 fJ  +0.68%   A fall_power              0.02835    0.6912
sg13g2_nand3_1  ss      −0.050 fJ  −0.58%   C rise_power              1.8852     0.0122
sg13g2_a21oi_2  ss      −0.040 fJ  −0.24%   A2 rise_power             2.5074     0.001
sg13g2_mux2_1   ss      −0.053 fJ  −0.58%   S when A0&!A1 fall_power  0.0186     0.0312
sg13g2_xor2_1   ss      +0.044 fJ  +0.47%   A when B rise_power       0.0576     0.18
==============  ======  =========  =======  ========================  =========  =========

No timing table moved by more than 0.19 ps, which is the size of the step
rule's own spread (``Time step`` below). The energy tables moved by at most
0.43 fJ, on inv_4's fall_power at ss, a negative internal energy of about
2 fJ. That change comes with each point's own window and step, not with the
starting time: a run of the same points with the ramps 20 ps after the operating
point, made while the order was built (run ``20261220T231955Z-7a8c799-dirty``),
gave −0.426 fJ there. A band's points shared the window of its slowest point and
the step of its quickest, and each point now has both sized for itself.

Sign-off
--------

``signoff run signoff/lirac.toml`` after that characterisation ended
``SIGNOFF PASS``. rebuilt, liberty, logic, reference, spec (with the path and
wire rows), arcs (495 items) and faults (all four planted faults) passed. lock
had nothing to compare in that clone, which has no ``../shared`` beside it,
and passed in the working checkout. The verdict covers signoff's own checks
only. The parts not built yet stand on ``signoff/pending`` under keys of the
project's own, so no release is cut. The kit median is the median error of our
delays and slews against the kit's own tables at that corner.

==========================================  ====================  ====================
Figure                                      tt                    ss
==========================================  ====================  ====================
kit median error, plain netlists (max 25%)  2.34%                 1.91%
cell furthest from the kit's tables         sg13g2_inv_4, 6.80%   sg13g2_inv_4, 6.18%
==========================================  ====================  ====================

The worst arc item of each cell is the one nearest its bound of 5% or 2 ps,
from ``table_ps`` and ``ngspice_ps`` in ``build/signoff/lirac/report.json``.
For a conditional arc signoff simulates a range of starting states, and for the
arc without ``when`` every side state; the error is taken to the nearest end of
that range, and the arc without ``when`` must match the slowest.

==============  ======  ======================================  ========  =======  =========
Cell            Corner  Item                                    Error     Error    ngspice
==============  ======  ======================================  ========  =======  =========
sg13g2_inv_4    tt      slew A-Y rise, between points           −2.56 ps  −0.72%   358.0 ps
sg13g2_buf_8    tt      delay A-X fall, between points          −1.89 ps  −0.51%   372.0 ps
sg13g2_nand3_1  tt      slew A-Y fall, between points           −3.10 ps  −1.33%   233.3 ps
sg13g2_a21oi_2  tt      delay B1-Y when A1=A2=0 rise, between   −1.78 ps  −1.39%   128.2 ps
sg13g2_mux2_1   tt      slew A1-X when A0=0, S=1 fall, between  −0.50 ps  −1.46%   34.4 ps
sg13g2_xor2_1   tt      delay B-X when A=1 rise, between        −6.62 ps  −0.70%   944.7 ps
sg13g2_inv_4    ss      slew A-Y rise, between points           −6.31 ps  −0.73%   863.4 ps
sg13g2_buf_8    ss      slew A-X rise, between points           −7.61 ps  −0.45%   1687.4 ps
sg13g2_nand3_1  ss      slew C-Y rise, between points           −2.68 ps  −1.19%   224.9 ps
sg13g2_a21oi_2  ss      slew B1-Y when A1=A2=0 fall, between    −2.28 ps  −1.43%   159.0 ps
sg13g2_mux2_1   ss      slew A1-X when A0=1, S=1 rise           −7.01 ps  −0.62%   1134.2 ps
sg13g2_xor2_1   ss      slew A-X when B=0 fall                  −1.11 ps  −0.54%   204.9 ps
==============  ======  ======================================  ========  =======  =========

Every cell's nearest item is now within 29% of its bound. With the Liberty
these tables replace, in the ``.ci/run`` of ``fde7907`` (run
``20261220T170144Z-fde7907``), xor2_1 at ss had come to 65% of its bound
(slew A-X rise, between points, +2.80 ps) and a21oi_2 at tt to 60% (delay
A1-Y rise, −3.64 ps, an output edge that follows a falling input).

Signoff compares capacitance, leakage and energy only within a factor of 1.35,
and all passed. Its arcs decks follow our ``[spice]`` options with their own
(Gear integration, KLU, ``reltol=1e-3``, ``trtol=0.15`` and a step of their
own), so they are a second simulation of ours and not a copy of it.

The planted fault ``tests/faults/xor2_rise_fall_swap.patch``, which swaps rise
and fall on every sg13g2_xor2_1 arc in the Liberty writer, was caught by arcs:
84 of its 495 items failed, the first ``delay A-X when !B fall`` at 307.2 ps
against 215.8 ps (+42.3%).

Logic design
------------

``tests/test_liberty_writer.py`` maps a 4-bit ALU (``tests/cases/alu4.v``) onto
each committed Liberty through ``abc -g`` and a techmap that
``lirac/formats/mapping.py`` builds from the cells the Liberty holds (N30), and
proves the netlist equal to its source with
``miter -equiv`` and ``sat -prove`` against the cells built from the Liberty's
own functions. With the Liberty of ``d7269c8``, at both corners the netlist
holds 15 nand3_1, 12 xor2_1, 11 a21oi_2, 11 inv_4 and 2 mux2_1 (area
625.968 µm²), and the proof ends in SUCCESS. With the function of
sg13g2_xor2_1 inverted in a copy of the library, the proof fails.

Second methods
--------------

Figures that signoff compares only roughly are checked against a second
simulation by another method in ``tests/test_second_method.py``, and the
simulation rules in ``tests/test_simulation.py``. All are at tt, printed by
pytest at commit ``d7269c8``. Each energy is that of one edge, read from the
instance that makes it from the DC operating point, against the droop of that
instance's own supply bank.

====================================  ==========================  ==========================  =========
Figure                                Characteriser               Second method               Tolerance
====================================  ==========================  ==========================  =========
inv_4 input capacitance, rise / fall  12.665 / 12.665 fF          12.248 / 13.017 fF (t50     20%
                                                                  through 3 MΩ)
inv_4 leakage, A low / A high         160.916 / 320.097 pW        160.916 / 319.974 pW        5%
                                                                  (transient average)
inv_4 rise_power, 18.6 ps, 1 fF       13.735 fJ                   13.757 fJ (droop of a       15%
                                                                  100 pF supply capacitor)
inv_4 fall_power, 18.6 ps, 1 fF       −5.590 fJ                   −5.560 fJ                   15%
inv_4 rise_power, 18.6 ps, 1.2 pF     15.921 fJ                   15.807 fJ                   15%
inv_4 fall_power, 18.6 ps, 1.2 pF     −3.192 fJ                   −3.209 fJ                   15%
inv_4 input capacitance, 13           12.6647 / 12.6650 fF        12.6647 / 12.6650 fF (a     1%
points in one run against one (R5)                                run of one point)
a21oi_2 B1 input capacitance, every   6.7219 to 6.7227 fF, each   6.7219 to 6.7227 fF (a run  1%
state in one run against one (R5)     state                       of the one state)
====================================  ==========================  ==========================  =========

``tests/test_dc_start.py`` holds the tables of N13 against a deck of one
instance that makes one edge from the DC operating point, with a 0.5 ps
maximum step, at slew 0.3 ns and 50 fF, a point off the grid of both axes. The
limit is 0.5 ps. The 6d53283 column reads the Liberty that ``65449ca``
replaced, and the d7269c8 column the Liberty written with many points a run,
against the same decks.

==========================  =====  ===============  ===========  ===========  ===========
Arc, corner                 Input  Table            6d53283      d7269c8      From DC
==========================  =====  ===============  ===========  ===========  ===========
a21oi_2 A1, ss              fall   cell_rise        378.98 ps    382.82 ps    382.85 ps
a21oi_2 A1, ss              fall   rise_transition  337.99 ps    337.63 ps    337.04 ps
a21oi_2 A1, ss              rise   cell_fall        332.07 ps    332.07 ps    332.06 ps
a21oi_2 A1, ss              rise   fall_transition  260.06 ps    260.06 ps    259.22 ps
mux2_1 A0 (A1 = S = 0), tt  fall   cell_fall        322.41 ps    326.46 ps    326.83 ps
mux2_1 A0 (A1 = S = 0), tt  fall   fall_transition  166.72 ps    166.82 ps    166.59 ps
mux2_1 A0 (A1 = S = 0), tt  rise   cell_rise        311.03 ps    311.05 ps    311.34 ps
mux2_1 A0 (A1 = S = 0), tt  rise   rise_transition  210.76 ps    210.76 ps    210.74 ps
==========================  =====  ===============  ===========  ===========  ===========

With the old Liberty the delays after a falling input read 3.87 ps (a21oi_2)
and 4.42 ps (mux2_1) fast. With the new one they agree within 0.02 and 0.37 ps.
The two a21oi_2 slews read 0.60 ps (input fall) and 0.84 ps (input rise) high.
That is bilinear interpolation, because at the four grid points around (0.2517
and 0.3294 ns, 46.8 and 62.4 fF) the same slews agree with the deck within
0.09 ps, and the miss is inside the characteriser's split rule of 2.5% or
1 ps. Both were strict expected failures and stood on ``signoff/pending`` as
``miss:n13:a21oi_2_ss_slew``. At the grid point above the off-grid one
(0.3294 ns with 62.4 fF for a21oi_2 and 51.9 fF for mux2_1), every delay and
slew of both arcs agrees within 0.08 ps.

Time step
---------

The step rule of ``doc/method.rst`` is held by repeating a point at half its
maximum step. Every delay and slew of inv_4 at tt agrees within 0.2 ps
(``tests/test_simulation.py``):

========================================  ===========  ===================================
Point                                     Step         Largest difference at half the step
========================================  ===========  ===================================
least slew (18.6 ps), least load (1 fF)   1.475 ps     +0.036 ps (rise_transition)
largest slew (2.507 ns), least load       7.157 ps     +0.096 ps (rise_transition)
largest slew, largest load (1.2 pF)       20.367 ps    +0.107 ps (rise_transition)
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

The whole release was characterised cold before and after many points were put
in one ngspice process, side by side on one 8-core host, each with 2 workers
pinned to 2 cores of its own and a fresh folder, started together: commit
``7a8c799`` (run ``20261220T234230Z-7a8c799``) and commit ``c0a9a23`` (run
``20261220T233636Z-c0a9a23``). Both measured the same grids, so the same 21372
instance transients, one instance over one transient each.

==============  ======  ======  =====  ===================  =======  ======  =====
Cell            Corner  Runs    Runs   Instance transients  Seconds  Sec.    Ratio
                        before  after                        before   after
==============  ======  ======  =====  ===================  =======  ======  =====
sg13g2_inv_4    tt         179     13                  594     23.4     8.0   2.92
sg13g2_buf_8    tt         136     10                  470     21.3     9.4   2.27
sg13g2_nand3_1  tt         218     27                 1578     63.8    40.9   1.56
sg13g2_a21oi_2  tt         261     51                 2910    105.1    79.9   1.32
sg13g2_mux2_1   tt         165     49                 3204    207.2   145.3   1.43
sg13g2_xor2_1   tt         256     45                 2056    126.9    99.0   1.28
sg13g2_inv_4    ss         178     14                  594     21.3     6.9   3.09
sg13g2_buf_8    ss         158     12                  534     23.4    10.0   2.34
sg13g2_nand3_1  ss         229     30                 1542     66.1    40.4   1.64
sg13g2_a21oi_2  ss         238     50                 2630    108.0    67.3   1.60
sg13g2_mux2_1   ss         160     50                 3204    227.0   164.0   1.38
sg13g2_xor2_1   ss         256     46                 2056    144.6   112.8   1.28
==============  ======  ======  =====  ===================  =======  ======  =====

In all, the characterisation went from 1143.4 s to 789.2 s, a ratio of 1.45,
and from 2434 runs to 397. The ratio is largest for inv_4 and buf_8, whose runs
hold two instances and were mostly start-up, and smallest for xor2_1 (1.28 at
both corners), a21oi_2 at tt (1.32) and mux2_1 (1.43 and 1.38), whose runs are
bound by their transients, as N15 foresaw. mux2_1 alone is 309 s of the 789 s after. The
10-minute goal is not met; it needs less transient work, not fewer processes.
In the ``.ci/run`` of ``d7269c8`` the cold characterisation took 830.9 s and
the whole ``.ci/run`` 1343 s, where the landings of ``65449ca`` to ``7a8c799``
took 1433 to 1691 s and 2144 to 2792 s.

When each edge got an instance of its own (N13), the same characterisation had
cost 18% more than before: 1310.9 s at ``6d53283`` against 1549.7 s for the
code of ``65449ca``, side by side in the same way (runs
``20261220T193106Z-6d53283`` and ``20261220T193505Z-nocommit``).

Path correlation
----------------

The release path set of 24 paths, timed by OpenSTA and simulated by ngspice at
tt and ss (``doc/paths.rst``), from run ``20261221T000126Z-d7269c8`` of ``lirac
paths studies/release.toml`` in the ``.ci/run`` of commit ``d7269c8`` on a
fresh clone. The error is (OpenSTA − ngspice) / ngspice of the in-to-out delay,
over 48 path edges a corner. The gated run reads the Liberty we wrote for the
corner, and it timed every path, since no cell was left out. Every other run
reads the kit's shipped Liberty. The worst figures are those of
``build/paths/run.json`` and the medians those of the report's
``summary.md``.

=================================  ====================  =======  ====================  =======
Run                                tt worst              median   ss worst              median
=================================  ====================  =======  ====================  =======
gated: own Liberty (max 10%)       −6.38% (p22 rise)     −1.84%   −6.17% (p22 rise)     −1.64%
shipped Liberty                    +12.25% (p09 rise)    +2.07%   +12.54% (p09 rise)    +2.08%
case analysis alone                +22.37% (p09 rise)    +2.88%   +23.66% (p09 rise)    +2.45%
``dmp_ceff_two_pole``              −49.90% (p03 rise)    −6.72%   −39.85% (p03 rise)    −3.82%
``arnoldi``                        +16.63% (p19 rise)    +3.89%   +13.71% (p19 rise)    +3.27%
=================================  ====================  =======  ====================  =======

Our path decks now run each input edge in a run of its own that starts from
the DC operating point, so only the falling edges moved. Against the path run
of the ``.ci/run`` of ``fde7907`` (run ``20261220T170147Z-fde7907``), every
rising edge reads the same ngspice delay, and the falling edges read up to
1.06% slower at tt and 0.92% at ss (p20, 7.08 and 9.50 ps), as the falling
edges of OpenSTA's own decks did (R25). None reads faster by more than
0.05 ps. The gated errors moved with our new Liberty as well. That run, with
the fall after the rise and the Liberty before ``65449ca``, gave own worst
errors of −6.40% at tt and −6.25% at ss and medians of −1.86% and −1.65%. The
Liberty written with many points a run moved the worst at tt from −6.395%
with the Liberty of ``7a8c799`` (run ``20261220T234823Z-7a8c799``, on the same
path decks) to −6.384%. No figure of the shipped runs moved, since their path
decks are the same.

Use case 1's 10% is met with our own Liberty on every path edge at both
corners, so ``spec:path_error_pct`` passes. The worst edge, p22 with the input
rising, has its worst stage at u2, the first of three buf_8. Its input comes
from a nand3_1 that also drives three load inverters, and it drives 290 µm of
Metal2. That stage, cell and net, reads 47.5 ps faster than ngspice at tt and
68.9 ps faster at ss.

With the kit's shipped Liberty the 10% is missed on one path, p09 (buf_8 A,
a21oi_2 B1 with A1 = 0 and A2 = 1, buf_8 A, on nets of 26, 57 and 30 µm, input
slew 23.5 ps, load 12 fF), on both edges at both corners: +12.25% and +10.99%
at tt, +12.54% and +10.87% at ss. Our own Liberty gives −4.12%, −1.78%, −3.06%
and −1.46% on the same edges. Every other path edge is within 7.24% with the
shipped Liberty (p19 at tt). p09 stood on ``signoff/pending`` as
``kit:path:p09``. Its stages at tt, input rising, from
``build/paths/tt/stages.json``, cell delay from input pin to output pin:

=========  ============  ============  =============  ==============================
Stage      ngspice (ps)  shipped (ps)  own (ps)       Note
=========  ============  ============  =============  ==============================
u0 buf_8   51.19         62.16         50.96          the shipped table, +11.0 ps
u1 a21oi   37.00         41.15         37.23
u2 buf_8   72.20         76.80         65.20
=========  ============  ============  =============  ==============================

The first buf_8 reads 11 ps slow in the shipped tables, against both our
ngspice run and our own Liberty, and 16.3 ps slow at ss (92.04 against
75.75 ps). At the kit's own first table point, 18.6 ps and 1 fF, the shipped
``cell_rise`` is 55.9 ps where the written Liberty gives 44.4 ps, and
``cell_fall`` 63.0 ps against 51.7 ps. The miss comes from the shipped tables
themselves, so it is the kit's finding and not a failure of the gate (R22 in
``doc/design_review.rst``).

The N5 case, ``tests/cases/n5_a21oi_xor2_nand3.toml``, runs at tt and ss in
the same run. Its gated errors are −4.24% and −1.80% at tt and −4.31% and
−2.02% at ss, and its shipped errors +3.66%, +1.58%, +2.87% and +1.43%. Of the
output slews it names, the shipped Liberty misses 10% once: a21oi_2 B1 (u0/Y)
at tt with the input rising, 111.2 ps against 97.07 ps in ngspice, where our
own Liberty gives 97.28 ps (R24). That stood on the list as
``kit:slew:n5_a21oi_xor2_nand3:u0/Y``.

A probe asked whether the kit's tables come from the extracted layout. It put
a C-only Magic extraction of the six cells' layouts in place of the plain
netlist, characterised them at tt and ran the path set (runs
``20261220T110127Z-4379293-dirty`` and ``20261220T110457Z-4379293-dirty`` in a
scratch clone; the probe is not kept as code). The table gives the median of
(kit − ours) / ours over every ``cell_rise`` and ``cell_fall`` entry of the
kit's tables at tt, ours interpolated at the kit's points, and the same over
the two least slews at the least load. The plain column is the Liberty that
``liberty/`` held before ``65449ca``.

==============  =============  =========  ==============  ==============
Cell            plain netlist  extracted  plain, light    extracted,
                                          corner          light corner
==============  =============  =========  ==============  ==============
sg13g2_inv_4    +6.8%          +3.9%      +11.2%          −7.0%
sg13g2_buf_8    +7.2%          −1.5%      +21.1%          −1.6%
sg13g2_nand3_1  +2.2%          +1.7%      −0.3%           −6.2%
sg13g2_a21oi_2  +4.5%          +2.2%      +14.3%          −1.3%
sg13g2_mux2_1   −0.4%          −7.7%      −2.6%           −19.4%
sg13g2_xor2_1   +1.5%          −0.4%      +2.8%           −9.9%
==============  =============  =========  ==============  ==============

Against the extracted cells the kit's buf_8 tables came within 2%, but its
mux2_1 tables read 19% fast at light loads, and with the extracted cells in
the path decks the shipped-Liberty run missed the gate on 13 of the 24 paths,
worst −15.45% (p14). The kit's tables follow neither netlist throughout.

With case analysis alone, OpenSTA merges the slews of the switched-off arcs
(N5), and the median error of the shipped run rises by 0.4 to 0.8 points; on
the N5 case it reads +15.05% at tt and +15.79% at ss with the input rising. Of
the other delay calculators, ``dmp_ceff_two_pole`` reads up to 50% fast on the
longest resistive nets, since it gives nearly every wire of the SPEF no delay
(N19), and ``arnoldi`` up to 17% slow. Neither is gated.

The xor2 path fault (``tests/faults/xor2_path_edge_swap.patch``), which reads
every pin after an xor2_1 stage at the crossing of the other edge, takes
``path_error_pct`` from 6.38% at tt and 6.17% at ss to 85.36% at tt and
86.24% at ss, both on p05 with the input falling, from the same runs, as
signoff's ``faults`` check of that ``.ci/run`` printed them. Each run still
makes the opposite edge after the one it starts with, so the wrong sense reads
a real crossing later in the run, and every run succeeds (N12).

=====================================  ===========================================================
Item                                   Figure
=====================================  ===========================================================
path run, 2 workers                    204.3 s for 28 draws, 24 paths at two corners, the two
                                       cases and the 48 points of the length sweep: 504 ngspice
                                       runs, 408 simulated, two for every path and case at each of
                                       its corners (102), 210 that play the pi back and two for
                                       every sweep point at each corner (192), and 507 OpenSTA
                                       runs, of which 392 ran (pytest had run the rest), run
                                       ``20261221T014257Z-20e1a40``; without the sweep, in the
                                       ``.ci/run`` of ``d7269c8``, 152.0 s for 312 ngspice and 315
                                       OpenSTA runs, of which 204 ran
wire check, 2 workers                  1.9 s for 60 ngspice runs, all simulated, run
                                       ``20261221T014623Z-20e1a40``
``.ci/run`` on 2 cores, fresh clone,   1405 s (23 min 25 s) at ``20e1a40``, ending
empty HOME                             ``SIGNOFF PASS`` with ``spec`` passed and ``faults``
                                       catching 4 of 4; pytest 228.2 s (602 passed, 5 strict
                                       expected failures), characterisation 809.4 s on 2
                                       workers (run ``20261221T014253Z-20e1a40``)
=====================================  ===========================================================

SDF run
-------

The same path set timed a second time with ``path.sdf`` read as well, so that
OpenSTA takes our Elmore delays for every wire (``doc/paths.rst``, "The SDF
run"). Both the SDF run and the SPEF run it is set beside read the shipped
Liberty. The figures are from run ``20261221T000126Z-d7269c8`` of ``lirac
paths studies/release.toml`` in the ``.ci/run`` of commit ``d7269c8`` on a
fresh clone. The SDF run is not gated.

======  ===========================  ==============  ===========================  ==============
Corner  shipped SPEF run worst       median          SDF run worst                SDF median
======  ===========================  ==============  ===========================  ==============
tt      +12.25% (p09 rise)           +2.07%          +12.19% (p09 rise)           +2.50%
ss      +12.54% (p09 rise)           +2.08%          +12.54% (p09 rise)           +2.20%
======  ===========================  ==============  ===========================  ==============

The release set hardly tells the two runs apart, because its worst path misses
through the shipped buf_8 tables in both, and its nets are at most 1500 µm. The
largest move is on p03 (buf_8, inv_4, nand3_1, buf_8) at tt, from −0.28% to
+7.48% with the input rising and from +2.25% to +9.91% falling. The SDF run's
misses beyond 10% are p09's four edges, as in the shipped SPEF run.

The R6 case, ``tests/cases/r6_buf8_metal2_2000um.toml``, is buf_8 driving
2000 µm of Metal2 into xor2_1 A with B at 0, at ss, with a 0.1 ns input slew
and a 0.01 pF load. Every case is checked to be a legal design by OpenSTA's
max-slew and max-capacitance checks at tt and ss before it runs.

=====  ============  ==========  ============  ========
Edge   ngspice (ns)  gated run   shipped SPEF  SDF run
=====  ============  ==========  ============  ========
rise   1.4182        −0.51%      +0.26%        +13.52%
fall   1.3027        +0.18%      +0.49%        +15.68%
=====  ============  ==========  ============  ========

The falling edge now starts from the DC operating point, and its ngspice delay
moved from 1.2965 ns in the ``.ci/run`` of ``fde7907`` to 1.3027 ns. The
Elmore delay overstates the 50% point of the long resistive net, which is why
the SDF run is reported and not gated (R6).

Wire check
----------

The seeded set of 50 branched trees and 10 ladders (``doc/wires.rst``), from
run ``20261221T000400Z-d7269c8`` of ``lirac wires studies/release.toml`` in the
same ``.ci/run``: 163 sinks, each measured by ngspice, and 173 items with the
ladders' closed form. The wire check does not read the Liberty, and every
figure is the same as in the ``.ci/run`` of ``fde7907``.

==========================================  ===========================================
Figure                                      Value
==========================================  ===========================================
``elmore_moment_error_pct`` (max 1)         +0.0010%, tree t07 sink s1 (Metal5,
                                            1493 µm), 31.23 ps
the same, the ten ladders by closed form    +0.0003% at most (l06)
``t50_over_elmore_count`` (max 0)           0
exact t50 over Elmore, every sink           0.2881 (t30 s0) to 0.7783 (t17 s2), median
                                            0.700
exact t50 over Elmore, the ladders          0.6931 (one section) to 0.7565
first moments measured                      0.092 ps to 287 ps
==========================================  ===========================================

The planted faults move the figure far past its limit, each by a wrong value
read from the same ngspice runs, as signoff's ``faults`` check of that
``.ci/run`` printed them:

=========================================  ===========================  ==========================================
Patch                                      ``elmore_moment_error_pct``  Worst item
=========================================  ===========================  ==========================================
none                                       0.0010%                      tree t07 sink s1
``tests/faults/elmore_full_path.patch``    222.69%                      tree t19 sink s0 (Metal2, 75 µm): 1.41 ps
                                                                        against 0.437 ps
``tests/faults/ladder_lumped.patch``       81.96%                       ladder l09 (Metal5, 741 µm, 15 sections):
                                                                        33.46 ps against 18.39 ps
=========================================  ===========================  ==========================================

The lumped ladder misses by R_t C_t (N − 1) / 2N, so its error grows with the
number of sections and shrinks with the load (N2).

The cost of the wire check is given with the path run's, under "Path
correlation".

Wire estimates
--------------

Every sink of every net of the release path set, 181 sinks on 96 nets from
9.3 µm to 1145 µm from their driver, each estimate beside its own reference
(``doc/wires.rst``, "Wire-estimate report"), from run ``20261221T014257Z-20e1a40`` of
``lirac paths studies/release.toml`` in the ``.ci/run`` of commit ``20e1a40``
on a fresh clone. The margin is (estimate − reference) / reference, the lesser
of the two edges where the reference is the path's. OpenSTA's wire delays are
from the run with our own Liberty and the SPEF.

===============================  ==========  ===============================  ============  ==========
Estimate, against                Unsafe, tt  Least margin at tt               Median at tt  Unsafe, ss
===============================  ==========  ===============================  ============  ==========
0.38 r c L², bare line           0 of 181    +0.33% (p16 n3, 1145 µm)         +0.35%        0
loaded line form, loaded line    181         −1.90% (p13 n3 l2_2/A)           −1.29%        181
0.38 r c L², in the path         181         −99.56% (p05 n2 l1_0/A, 15 µm)   −83.66%       181
loaded line form, in the path    181         −93.51% (p06 n1 u1/A0, 11 µm)    −60.97%       181
Elmore with the pins             128         −68.68% (p05 n2 l1_2/A, 21 µm)   −4.13%        113
D2M with the pins                181         −78.28% (p05 n2 l1_1/A, 17 µm)   −31.41%       181
OpenSTA ``dmp_ceff_elmore``      121         −64.88% (p05 n2 l1_2/A, 21 µm)   −3.03%        108
OpenSTA ``dmp_ceff_two_pole``    179         −100.00% (zero wire delay, N19)  −100.00%      180
OpenSTA ``arnoldi``              77          −100.00% (p04 n1 u1/B1, 21 µm)   +2.51%        71
===============================  ==========  ===============================  ============  ==========

0.38 r c L² is safe against the bare line on every sink, since the exact 50%
point of the line is 0.3787 R C. The loaded form 0.38 R_w C_w + 0.69 R_w C_L
leaves out the cross term of the loaded line and falls below it on every
sink, by 0.03% to 1.90%. In the path, both forms fall short on every sink of
the set, whose nets are short and whose delay is mostly the pins'. Elmore, D2M
and OpenSTA fall below the delay ngspice measures on most sinks. On the
shortest nets the margin is large in percent and small in time: at p05 n2,
21 µm of Metal5 into an inv_4, Elmore gives 0.39 ps where ngspice measures
1.07 ps rising and 1.25 ps falling. ``dmp_ceff_two_pole`` gives no wire delay
at all on 176 of the 181 sinks at tt (N19), and ``arnoldi`` none on two short
nets (N20). With the OpenSTA columns taken from our own Liberty's run in place
of the shipped one, ``dmp_ceff_elmore`` is unsafe on 121 sinks at tt and 108
at ss, against 111 and 106 from the shipped run in the ``.ci/run`` of
``d7269c8``: our own Liberty's pin capacitances stand apart from the shipped
ones (12.67 fF on inv_4 A at tt against 11.22 fF).

Length sweep
~~~~~~~~~~~~

The sweep drives one inv_4 over a single ladder from buf_8 and from inv_4 on
each layer, six lengths a layer from 10 µm to the longest that is legal at ss,
from the same run. No point was cut. The shortest length at which each
estimate fell below its reference, with its driver (``-`` where it never did):

======  ======  ==========  ==============  ================  ====================  =================
Layer   Corner  0.38 rcL²,  Both forms and  Elmore,           ``dmp_ceff_elmore``,  ``arnoldi``,
                bare line   D2M, in path    in path           in path               in path
======  ======  ==========  ==============  ================  ====================  =================
Metal2  tt      \-          10 µm           \-                280.7 µm, buf_8       \-
Metal3  tt      \-          10 µm           988.8 µm, inv_4   313.6 µm, buf_8       \-
Metal4  tt      \-          10 µm           409 µm, inv_4     409 µm, buf_8         10 µm (zero, N20)
Metal5  tt      \-          10 µm           1847.7 µm, inv_4  1847.7 µm, inv_4      10 µm (zero, N20)
Metal2  ss      \-          10 µm           852.9 µm, inv_4   280.7 µm, buf_8       \-
Metal3  ss      \-          10 µm           988.8 µm, inv_4   313.6 µm, buf_8       \-
Metal4  ss      \-          10 µm           1409.1 µm, buf_8  1409.1 µm, buf_8      10 µm (zero, N20)
Metal5  ss      \-          10 µm           1847.7 µm, inv_4  1847.7 µm, inv_4      10 µm (zero, N20)
======  ======  ==========  ==============  ================  ====================  =================

The loaded form against the loaded line is unsafe from 10 µm on every layer,
by at most 1.9%, and ``dmp_ceff_two_pole`` from 10 µm, with no wire delay.
Both line forms and D2M fall short of the wire in the path from the first
point: a 10 µm wire is the sink pin's charge, and its delay in the path is the
driver's edge across it. Elmore with the pins is high on the shortest wires,
by 11 to 23%, and on the longest, by up to 23.5% (2592 µm of Metal2 from buf_8
at tt), where the line's own t50 is 0.38 R C against Elmore's 0.5 R C. In
between it falls below ngspice, by up to 7.0% at tt (1409.1 µm of Metal4 from
inv_4) and 6.5% at ss (988.8 µm of Metal3 from inv_4).

=================================  ====================================  ====================================
Worst wire delay against ngspice   tt                                    ss
=================================  ====================================  ====================================
``dmp_ceff_elmore``,               +33.14%, 10 µm of Metal5 from buf_8,  +38.20%, the same point, rising,
``sta_wire_error_pct``             falling, 0.0896 ps against 0.0673 ps  0.0843 ps against 0.0610 ps
``dmp_ceff_elmore``, below         −12.51%, 1409.1 µm of Metal4 from     −12.41%, 1409.1 µm of Metal4 from
ngspice                            inv_4, −15.33 ps                      buf_8, −14.94 ps
``dmp_ceff_two_pole``              −100%, no wire delay on any point     −100%, no wire delay on any point
``arnoldi``                        −100%, 10 µm of Metal4 from buf_8     −100%, the same point
=================================  ====================================  ====================================

``sta_wire_error_pct`` is a stretch row at 10%, and its miss stands on
``signoff/pending`` as ``miss:sta_wire:sweep`` (N21). On the short wires
OpenSTA reads the wire as R_w (C_w / 2 + C_pin) with our Liberty's pin
capacitance, the charge of one full swing, and ngspice's wire delay is
smaller; the miss there is a few hundredths of a picosecond. From 1 to 2 mm
it reads low, by up to 12.5% and 15 to 19 ps.

Stage split
~~~~~~~~~~~

Each own-Liberty path error split into its stages' cell and wire parts
(``doc/paths.rst``, "Stage split"), from the same run.

==========================================  ==========================================  ==========================================
Figure                                      tt                                          ss
==========================================  ==========================================  ==========================================
worst own-Liberty path                      p22 rising, −6.38% (−54.87 ps)              p22 rising, −6.17% (−80.07 ps)
the part behind it                          u2 buf_8 A cell, −47.15 ps (−25.02%)        the same, −69.34 ps (−23.17%)
its slew in, ngspice and OpenSTA            304.2 and 248.9 ps                          446.8 and 368.0 ps
largest cell part                           p05 rising, u2 buf_8 A, −100.19 ps          the same, −150.67 ps (−29.50%)
                                            (−32.09%)
largest wire part                           p05 falling, u0 nand3_1 A, −25.68 ps        the same, −14.60 ps (−6.44%)
                                            (−11.04%)
==========================================  ==========================================  ==========================================

The path gate holds 10% on every path, and the stages inside it miss ngspice
by up to 32%, with errors that cancel along the path. The cell parts carry
them, and in p22 the buf_8's own input slew reads 18% fast in OpenSTA: the
nand3_1 before it drives a short Metal3 net with three load inverters, whose
slew our table gives below ngspice's, and the buf_8 then switches early. The
order's aim for a stage is 2%. The miss stands on ``signoff/pending`` as
``miss:stage_split:cell_part`` (N22).

D2M
---

D2M, ln 2 m1² / √m2, with its moments from the linear passes of
``lirac/wire/reduce.py``, from run ``20261221T031046Z-550a67a`` of ``lirac wires
studies/release.toml`` and run ``20261221T030746Z-550a67a`` of ``lirac paths``,
both in the ``.ci/run`` of ``550a67a`` on a fresh clone (1381 s on 2 cores).
The exact t50 is the eigen solver's.

==================================================  ==========================================
Figure                                              Value
==================================================  ==========================================
``d2m_over_bound_count`` (max 0), sinks above       0; the largest D2M / Elmore is 0.766
0.980 Elmore
``d2m_error_pct`` (stretch, 10), D2M against the    +84.19%, tree t30 sink s0 (Metal5,
exact t50, 163 sinks of the trees and ladders       170 µm), 0.3276 ps against 0.1779 ps
the same, median and range                          +0.41%, −2.67% to +84.19%; 130 of 163
                                                    within 5%, 16 beyond 10%
Elmore against the exact t50, median and range      +42.84%, +28.49% to +247.08%
``d2m_nearer_pct`` (stretch, at least 50)           100%: D2M is nearer the t50 than Elmore at
                                                    every sink
``sdf_d2m_path_error_pct``, the D2M SDF run         +11.70% (tt), +12.19% (ss), both p09
R6 case at ss, D2M SDF run                          −1.50% rising, −0.67% falling
R6 case at ss, Elmore SDF run                       +13.52% rising, +15.68% falling
==================================================  ==========================================

D2M holds the 50% point of the step response closely at far-end sinks and
misses at sinks near a branch point, where t50 is a small fraction of Elmore
(t30 s0 has the least ratio of the set, 0.288). Its stretch row misses there,
and the miss stands on ``signoff/pending`` as ``miss:d2m:t50_error``. On the R6
case it takes the SDF run from 13.5% and 15.7% slow to within 1.5%. In the
release set the D2M run misses on p09 alone, through the shipped buf_8 tables
as the other runs do.

The planted fault ``tests/faults/d2m_second_moment.patch``, which returns m2
where μ2 belongs, puts 99 of the 163 sinks above 0.980 Elmore in signoff's
``faults`` check of the same ``.ci/run``, and fails
``spec:d2m_over_bound_count``.

Pi model
--------

The pi model from three admittance moments, from the path run above. The pi
run reads our own Liberty and the reduced SPEF, with each driver's pi and each
sink's Elmore delay set again for both edges (``doc/paths.rst``, "The pi run").

================================================  =============================================
Figure                                            Value
================================================  =============================================
``pi_path_error_pct`` (max 10)                    −6.36% (tt), −6.17% (ss), both p22 rising
the detailed run beside it, ``path_error_pct``    −6.38% (tt), −6.17% (ss), both p22 rising
``pi_change_pct`` (stretch, 2), the largest       +0.099% (tt, p12 rising), +0.082% (ss, p14
change from the detailed run                      falling)
median of the pi run, and its magnitude           −1.84% and 1.93% (tt), −1.64% and 1.70% (ss)
R6 case at ss, pi run                             −0.51% rising, +0.18% falling, as the detailed
                                                  run
N5 case, pi run                                   −4.21% and −1.86% (tt), −4.31% and −2.06% (ss)
before N24: the pi with the shipped Liberty's     −11.43% (tt), −11.25% (ss), p22 rising, 5.89%
pins, run ``20261221T024016Z-16d9069-dirty``      faster than the detailed run
played back, driver delay, worst of 192 stage     −1.39% (tt, p23 u3, inv_4 into out),
edges a corner                                    −0.48% (ss, p19 u0)
played back, driver slew, worst                   −9.64% (tt, p03 u0, buf_8 into a branched
                                                  Metal2 net, 725 and 869 µm to its sinks),
                                                  −5.20% (ss, same stage, input falling)
``pi_playback_miss_count`` (stretch, 0)           1 at each corner: p03 n1
played back, R6 case at ss                        delay +10.48% rising, +9.05% falling; slew
                                                  −16.44% rising
================================================  =============================================

With the pins of the Liberty that times the path, the pi run is the detailed
run to 0.1%: OpenSTA reduces the detailed SPEF to a pi by the same three
moments, so both runs hand its delay calculation the same load. The pi run
read 5.9% fast on p22 while its pi held the shipped Liberty's pins, which are
2.4% (xor2_1 A) to 23.2% (nand3_1 A) smaller than ours at tt, 11.4% on the
inv_4 A of every load inverter (N24).

Played back in ngspice, where a weak cell drives a net the pi holds the
driver's delay to a few millionths. The pi loses accuracy where a strong
driver meets a long resistive line, as on p03 n1, on the R6 case and in the
1500 µm Metal2 case of ``tests/test_playback.py`` (+11.5% rising), because
three moments can't hold the near end's fast first step. p03 n1 misses the
limit of 5% or 2 ps on its slew and stands on ``signoff/pending`` as
``miss:pi_playback:p03_n1``, with the R6 case's net (N26). The same limit
would show in OpenSTA's own reduction of the detailed SPEF, which uses the
same three moments; on the R6 case both runs read within 0.6% of ngspice.
