Wire check
==========

The wire check asks whether our Elmore engine gives the first moment of the
step response that ngspice measures on the same RC trees. The engine's values
go into every SDF that Lirac writes, so they are held to a gate of their own:
the worst error over every sink of a seeded set of trees and ladders must be at
most 1%, and no sink may have an exact 50% time above its Elmore delay.

Elmore engine
-------------

The Elmore delay at node i of an RC tree is the sum over every node k of C_k
R_ik, where R_ik is the resistance that the paths from the driver to i and to
k share. ``lirac/wire/elmore.py`` computes it in two passes over the tree. The
first goes from the leaves inwards and sums the capacitance at and below each
node. The second goes outwards from the driver and adds, for each resistor,
its resistance times the capacitance below it. A sink's pin capacitance is
added at its node once, on top of the wire's (R2).

The closed forms sit beside the engine.

=======================================================  ==============================
Form                                                     Expression
=======================================================  ==============================
ladder of N sections of R then C, load C_L at the end    RC N(N+1)/2 + N R C_L
distributed line, unloaded                               R_t C_t / 2
50% point of an unloaded distributed line                0.38 r c L²
50% point of a loaded line, wire part                    0.38 R_w C_w + 0.69 R_w C_L
=======================================================  ==============================

Exact solver
------------

``lirac/wire/exact.py`` solves a tree with the driver as an ideal unit step.
It writes the node equations C dv/dt = −G v + b, eliminates the nodes that
carry no capacitance by Kron reduction, and takes the eigenvalues of
C^-1/2 G C^-1/2 with ``scipy.linalg.eigh``. Every node's step response is then
one minus a sum of decaying exponentials, and the eliminated nodes follow from
their neighbours. The 50% time is found with ``brentq`` on a bracket that
starts at the node's Elmore delay and is doubled at most 60 times. The
moments come straight from the matrices: μ1 = G^-1 C 1, which is the Elmore
delay, and μ2 = 2 G^-1 C μ1.

On the lesson's three-section ladder (1 kΩ and 1 nF a section, from "RC
ladders and the Elmore delay", its first worked example) the solver gives
4.5028 µs at the output against the lesson's 4.50 µs, and a dominant time
constant of 5.0489 µs against 5.05 µs. A line of 0.2 Ω/µm and 0.2 fF/µm cut
into 100 π sections gives 15.150 ps at 1 mm and, in 500 sections, 378.75 ps at
5 mm, against the lesson's 15 ps and 380 ps (its second example).
``tests/test_exact.py`` and ``tests/test_elmore.py`` hold these examples.

The tree set
------------

The study's ``[wires.check]`` table draws 50 branched trees and 10 ladders,
each from its own fixed seed. A tree has two to four sinks on one of the
study's layers, with a length drawn log-uniform between 20 µm and 2000 µm and
cut into π sections of at most 50 µm as the path nets are. A sink's pin
capacitance is drawn between 1 fF and 20 fF, since these bare trees drive no
real cell.

A ladder is the lesson's ladder: N sections of R and then C to ground, with the
load at the far end. N, R, C and C_L are taken from the study's draw (length,
``section_um``, layer and load) for both the tree and the closed form, never
read back from the tree. A fault that lumped the built ladder would then give
one section to every view, and ngspice, Elmore and the closed form would all
agree (N2). We use sections with their capacitance at the far end here, and not
the π sections of the path nets, because only that ladder has the closed form
above. A 10-section π ladder has RC N²/2, 9% below it (R26).

Measuring the first moment
--------------------------

ngspice cannot apply an ideal step, so the deck (``lirac/decks/rc_tree.sp``)
drives the root with a 1 ps ramp of 1 V and puts each sink's pin capacitance
on its own capacitor. The first moment of each sink is the integral of
v(root) − v(sink) over the window, in which the source edge cancels (R3). The
integral of 1 − v(sink) from t = 0 would add half the ramp, which is more than
1% of a 200 µm Metal4 net. The window is 25 of the tree's dominant time
constants, taken from the exact solver, and a sink that has not reached
1 − 10⁻⁶ V at its end fails the run. Each deck also measures the sink's 50%
time from the ramp's midpoint, which is set beside the exact solver's.

Every tree is one ngspice run in its own folder under ``build/spice/``, through
the same cache and worker pool as the characterisation, and the largest trees
are started first.

Figures and gate
----------------

``lirac wires STUDY`` writes ``build/wires/sinks.csv``, one row a sink and
estimate, and ``build/wires/run.json`` with the figures, the misses and the
cost. ``lirac bench wires`` prints the figures for signoff.

=========================  ====================================================  =====
Figure                     Meaning                                               Limit
=========================  ====================================================  =====
elmore_moment_error_pct    worst \|estimate − ngspice first moment\| / first      1%
                           moment over every sink of every tree by the engine,
                           and of every ladder by the engine and by its closed
                           form
t50_over_elmore_count      sinks whose exact 50% time exceeds their Elmore       0
                           delay, each listed by tree and sink
=========================  ====================================================  =====

Both rows, and the three rows of D2M below, are in ``signoff/lirac.toml`` with the bench marked ``no_corners``,
since no transistor, model, supply or temperature bears on a bare RC tree. Two
planted faults must each fail ``spec:elmore_moment_error_pct``:
``tests/faults/elmore_full_path.patch`` weights each capacitor by its own full
path resistance, and ``tests/faults/ladder_lumped.patch`` lumps the closed form
into one section of R_t and C_t. ``doc/results.rst`` gives the figures with
and without each.

D2M
---

D2M is a delay metric from the first two moments of a sink's impulse
response, ln 2 m1² / √m2, where m1 = μ1 and m2 = μ2 / 2 are the s and s²
coefficients of H(s) = 1 − μ1 s + m2 s² − ... A single pole of time constant
RC gives exactly 0.693 RC. ``lirac/wire/reduce.py`` takes μ1 and μ2 of every
node in two linear passes over the tree, each the Elmore pass with other
weights: μ1 = Σ R_ik C_k, and m2 = Σ R_ik C_k μ1_k, with R_ik the resistance
that the paths from the driver to i and to k share. The pin capacitances count
as they do in Elmore. The passes equal the exact solver's moments from its
matrices, G⁻¹ C, to 10⁻¹² (``tests/test_reduce.py``).

The wire check sets D2M beside the exact t50 of every sink and prints three
figures:

=========================  ===============================================  ===========
Figure                     What it counts                                   Row
=========================  ===============================================  ===========
``d2m_over_bound_count``   sinks whose D2M exceeds √2 ln 2 = 0.980 of       at most 0
                           their Elmore delay
``d2m_error_pct``          the worst error of D2M against the exact t50     stretch, 10
``d2m_nearer_pct``         the share of sinks where D2M is nearer the       stretch, at
                           exact t50 than Elmore                            least 50
=========================  ===============================================  ===========

Since μ2 ≥ μ1² on every RC tree (the impulse response is a density on t ≥ 0,
and μ2 − μ1² its variance), D2M ≤ √2 ln 2 μ1 at every sink, so a sink above the
bound is a bug in the moments or in D2M, and fails the bench (N9). The planted
fault ``tests/faults/d2m_second_moment.patch`` returns m2 where μ2 belongs, so
every D2M reads √2 long, and must fail ``spec:d2m_over_bound_count``.

The reference is the exact step response and not the t50 that ngspice measures
on the same tree, because the deck's 1 ps ramp is long against a tree of a few
tenths of a picosecond. There the measured t50 moves toward μ1, and D2M read
33% low on a 20 µm tree (R28). D2M also goes into a second SDF of every path,
which OpenSTA reads in the D2M run (``doc/paths.rst``).

Pi model
--------

The pi model stands in for a net at its driver. In SPEF's names it is C2 at the
driver pin, then R1 to C1. ``reduce.pi_model`` matches it to the first three
moments of the driver's admittance Y(s) = y1 s + y2 s² + y3 s³ (O'Brien and
Savarino), where each capacitor C_k draws C_k s H_k(s), so y1 is the total
capacitance, y2 = −Σ C_k μ1_k and y3 = Σ C_k m2_k, from the same linear
passes. Then C1 = y2² / y3, R1 = −y3² / y2³ and C2 = y1 − C1. A uniform line
gives C2 = C/6, R1 = 12R/25 and C1 = 5C/6, and a single R and C is its own pi
with C2 = 0. The pin capacitances are included, as in Elmore.

On any tree y1 y3 ≥ y2², so a negative C2 comes from rounding alone: one R and
C gave −2e-25 F (N10). ``reduce.pi_from_moments`` writes a C2 within
±1e-9 y1 as 0, and refuses a more negative one, a negative R1 or C1, or a
non-finite element, naming the net; nothing is clipped. A net with no
capacitance beyond a resistor has y2 = y3 = 0 and is written as its lumped
load, ``*C2_R1_C1 C 0 0`` (N25).

Each path is written a second time as a reduced SPEF, ``path.reduced.spef``,
with a ``*R_NET`` for every net: the pi as ``*C2_R1_C1`` with the driver's side
first, as OpenSTA reads it, and the Elmore delay to each sink as ``*RC``.
OpenSTA 3.1.0 reads that form with no warning but keeps the pi under the rising
edge only, so a falling output sees the bare pins (N8, R29): buf_8 into
2000 µm of Metal4 then reads 0.128 ns falling at tt, against 0.390 ns with the
detailed SPEF. The pi run therefore reads the reduced SPEF and then hands the
same values to OpenSTA as ``sta::set_pi_model`` and ``sta::set_elmore``
commands in ``path.pi.tcl``, which set both edges; the same path then reads
0.388 ns (``doc/paths.rst``, ``tests/test_pi_model.py``). The pi run reads our
own Liberty, and its pi models and Elmore delays hold that Liberty's pin
capacitance (N24).

OpenSTA makes its own pi from the SPEF by the same three moments. With each
pin at the top of its Liberty capacitance range, as OpenSTA's max analysis
takes it, our pi and OpenSTA's agree within 0.5% on a branched 300 µm Metal3
net (``tests/test_pi_model.py``). Lirac's trees carry the pin's
``capacitance`` attribute instead, 17% below that top on the inv_4 input at
tt (R30). That holds for the shipped Liberty's pins. Our own Liberty gives each
input pin a ``rise_capacitance`` and ``fall_capacitance`` with no range, both
within 1.2% of its ``capacitance`` (within 0.003% on inv_4 A, buf_8 A and
nand3_1 A), and with that Liberty OpenSTA's pi of the
detailed SPEF and the pi run's own agree within 0.5% on the same net.

The pi is also played back in ngspice, stage by stage (``lirac/paths/playback.py``).
Each stage's cell drives its whole net and, beside it in the same run, the
net's pi, both from one ramp whose 20 to 80% times are the slews the stage's
input had in the path run, with the side inputs tied as in the path. The sink
pins are capacitors of their Liberty capacitance in both, so the two loads
differ only by the reduction. The run gives the delay and slew at the driver
pin for both input edges, and ``pi_playback.csv`` in each corner folder holds
them with the error (pi − whole net) / whole net. A net of one section is its
own pi, and there both drivers read the same to 10⁻⁴. Because the bench drives
with a ramp and loads with capacitors, its whole-net delay is not the path's
own: at the first stage, whose input is the driver waveform's edge in the path
and a ramp of the same slew in the bench, they agree within 5%, and further
down, where the path's input edge has the long tail of an RC net, the bench
read up to 30% faster.

The driver pin's 50% delay and its slew with the pi must agree with the whole
net's within 5% or 2 ps, whichever is larger. ``lirac paths`` and the bench
list each net that misses, with its driver and each input edge's measures
beyond the limit, and the stretch row ``pi_playback_miss_count`` counts them
at each corner.

Wire-estimate report
--------------------

The wire-estimate report (use case 3) sets each quick estimate of a net's
delay beside the quantity it estimates, for every sink of every net of the
path set and for a length sweep, at each corner. ``lirac paths`` writes it to
``build/paths/<corner>/wire_estimate.csv``, one row a sink, from the same
runs as the path correlation, and ``lirac report`` copies every corner into
``wire_estimate.csv`` of the report and summarises it. The ``group`` column
says whether a row is of the path set (``paths``) or of the sweep
(``sweep``).

====================================  ==========================================
Estimate                              Reference
====================================  ==========================================
0.38 r c L², L the driver-to-sink     exact t50 of a bare uniform line of that
length                                length, and the ngspice wire delay in the
                                      path, each edge
0.38 R_w C_w + 0.69 R_w C_L, C_L the  exact t50 of the same line into C_L, and
sink pin's Liberty capacitance        the ngspice wire delay in the path, each
                                      edge
Elmore with the pin capacitances      ngspice wire delay in the path, each edge
D2M with the pin capacitances         ngspice wire delay in the path, each edge
OpenSTA's wire delay, with our own    ngspice wire delay in the path, the same
Liberty and the SPEF, for each of     edge
``dmp_ceff_elmore``,
``dmp_ceff_two_pole`` and
``arnoldi``
====================================  ==========================================

The two line forms are forms for a uniform line, so their first references are
lines too. The driver-to-sink length is read from the tree as the resistance
on the way to the sink over the layer's r, and the line is solved by the exact
solver as at least 10 π sections, with half of each section's capacitance at
each end. A ladder with each section's capacitance at its far end would read
0.416 R C at 10 sections where the line gives 0.3787 R C, and nearly every row
of 0.38 r c L² would then read unsafe (I2). Against the bare line, 0.38 r c L²
reads 0.35% high at every length and can never be unsafe, so both forms are
also set beside the wire delay in the path, where the driver's edge and the
sink pin are what a designer meets.

The in-path references are the delay the path actually has. The path deck
measures the 50% crossing of every pin, the load inverters' inputs included,
and the wire delay is the sink's crossing less the driver pin's, for the
rising and the falling edge. OpenSTA's wire delay is read with
``report_edges -digits 7`` from the driver pin to each sink, once for each
delay calculator, in the run with our own Liberty and the SPEF, so it is the
step that ``report_checks`` puts on the path between those pins. The JSON of
``report_checks`` keeps four significant digits, too few for the 0.08 ps of
10 µm of Metal4 (N11). A path that our own Liberty could not time has no rows.
An estimate below its reference marks the row unsafe for that estimate, with
the margin (estimate − reference) / reference. Where two edges are compared,
the lesser margin is kept.

The path set's nets are short, 9 to 1145 µm from the driver, so the report
also runs a length sweep, set in ``[paths.sweep]`` of the study. On each of the
four layers, sg13g2_buf_8 and sg13g2_inv_4 each drive a single ladder into one
sg13g2_inv_4, which drives 10 µm of the same layer to ``out``, at six lengths
spaced evenly in log from 10 µm to the longest length that is legal at ss by
the rule of N6 for both drivers. The inv_4 driver sets each limit, by the
sink's max_transition of 2.5074 ns at ss: 2592 µm of Metal2, 3118 µm of
Metal3, 4855 µm of Metal4 and 6812 µm of Metal5. Each point is a path of its
own, written, timed and simulated by the same writers, decks, cache and pool
as the path set, but timed only with our own Liberty and the SPEF. Each point
is checked by the rule of N6 at every corner, and a layer's sweep of one
driver ends before its first point that breaks it (``sweep cut`` in the output
of ``lirac paths``). The rows are those of the swept ladder alone.

The report gives, for each corner, the sweep's table of margins, and by layer
the shortest length at which each estimate fell below its reference, with its
driver, or none. Of two unsafe rows at one length the one of least margin is
named. ``wire_estimates.<corner>.png`` plots each estimate over its reference
against length, one panel a layer, the unsafe region shaded.
``lirac bench paths`` prints ``sta_wire_error_pct``, the worst error of
``dmp_ceff_elmore``'s wire delay against ngspice's over the sweep, both edges,
as a stretch row, and the other two calculators' as comments.
