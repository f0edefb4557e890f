Path correlation
================

The path set asks whether OpenSTA, reading Liberty and the nets as SPEF,
gives the same path delays as ngspice does with the kit's transistor netlists
and the very same R and C. Every path is timed and simulated at tt, ss and ff,
for the input rising and for it falling, and the error of a path is
(OpenSTA − ngspice) / ngspice. The gate holds the models that Lirac writes:
with the Liberty we characterised for the corner, the worst error over every
path, edge and corner must be at most 10%. The same paths timed with the kit's
shipped Liberty are the finding for the library team. Every path on which the
shipped tables miss 10% stands on ``signoff/pending`` as a ``kit:`` row, so no
release is cut while it stands, but it never fails CI.

The path set
------------

A path is three to five stages drawn from the study's cells with a fixed seed
(``[paths]`` in ``studies/release.toml``). Each stage names its cell, the input
pin the path enters by and the values of its other inputs, one of the side
states under which the output follows that pin. The set of 24 holds every cell,
every input pin of every cell, and every side state of the pins whose states
differ in sense (xor2_1 A and B, mux2_1 S). These 17 stages are dealt out to
the paths first, and the other stages are drawn freely.

After each stage there is a net, a ladder or, for half of the nets, a branched
tree with one to three extra sinks. The extra sinks are sg13g2_inv_4 load
instances whose outputs are left open. Each net takes a layer and a length
drawn log-uniform between 20 µm and 1500 µm, and is cut into π sections of at
most 50 µm. A branched net shares its length between a trunk and its
branches, and a third or fourth branch taps the middle of an earlier one. The
input slew is drawn between 20 ps and 400 ps and the output load between
2 fF and 40 fF.

=======  ============  =============  ======================================================
Layer    R (Ω/µm)      C (fF/µm)      Source
=======  ============  =============  ======================================================
Metal2   2.535         0.169          the layer RC of the OpenROAD flow's ihp-sg13g2
Metal3   1.543         0.183          platform (``set_layer_rc``), as stated in the study
Metal4   0.631         0.166
Metal5   0.684         0.086
=======  ============  =============  ======================================================

A draw is a legal design only if OpenSTA's own ``report_check_types
-max_slew -max_capacitance`` is clean at every corner of the study, with the
shipped Liberty and the constant-disabled arcs switched off as below. A net can
be within ``max_capacitance`` and still slew far beyond ``max_transition`` at
ss (N6). An illegal path is drawn again, at most 20 times, and a set that
cannot be drawn stops the run. The release set took 28 draws for its 24 paths.
ff joined the study after the set was first drawn. Every draw that was legal at
tt and ss was legal at ff too, so the set is the same draw for draw, and the
sweep keeps all 48 of its points. ``tests/test_path_set.py`` pins each path's
name and net lengths, so a change of the study, the generator or the shipped
Liberty that moves a draw fails there and never passes unseen.

One net, every view
-------------------

Each net is an ``RCTree``: a networkx graph rooted at the driver pin, with wire
resistance on its edges and wire capacitance on its nodes. Each sink carries
its pin's capacitance apart from the wire's. A tree is checked when it is
built, and a net with a resistor loop, a node not reached from the driver, a
resistance that is not above zero or a negative capacitance is refused with
that element named. The SPEF writer and the path deck both write the tree's R
and C and never a pin capacitance, because OpenSTA adds the Liberty's pin
capacitance itself and ngspice has the real gate (R2).

=====================  ==========================================================================
File                   Contents (``build/paths/<corner>/<path>/``)
=====================  ==========================================================================
``path.v``             the netlist, with the input ``in``, the output ``out`` and a port for each
                       side input
``path.sdc``           ``set_input_transition`` on ``in``, ``set_load`` on ``out`` and
                       ``set_case_analysis`` on every side port, in the Liberty header's units
``path.spef``          every net as a ``*D_NET`` in the header's units (1 NS, 1 PF, 1 OHM)
``path.sdf``           the Elmore delay from every net's driver to each of its sinks, as an
                       ``INTERCONNECT`` in the header's time unit
``path.d2m.sdf``       the same with the D2M delay
``path.reduced.spef``  every net as a ``*R_NET``: its pi model and Elmore delays
``path.pi.tcl``        the same as ``sta::set_pi_model`` and ``sta::set_elmore`` commands
``path.rise.sp``       the ngspice deck of the path whose input rises first
``path.fall.sp``       the ngspice deck of the path whose input falls first
``sta.*.json``         OpenSTA's report of each run and input edge
=====================  ==========================================================================

OpenSTA
-------

``lirac/tcl/time_path.tcl`` reads the Liberty, the Verilog, the SPEF and the
SDC, and reports ``report_checks -unconstrained -rise_from in -to out`` and
``-fall_from in -to out`` as JSON. The paths have no clock, and without
``-unconstrained`` OpenSTA reports nothing and warns of nothing (R1). The JSON
is in seconds, whatever the Liberty's units, and carries four significant
digits. A report must hold exactly one path per input edge, and that path must
run through the generated pins and end at ``out``: a branched last net
otherwise lets OpenSTA end the path at a load inverter (I1). Any warning or
error in OpenSTA's log fails the run.

OpenSTA 3.1.0 merges into an output's slew the slews of every arc into it,
also those that the tied side inputs switch off (OpenSTA pull request 401).
Through xor2_1 with B = 0, for instance, it takes the slew of the arc that
holds when B = 1. After ``read_sdc`` the script therefore disables with
``set_disable_timing`` every timing edge that OpenSTA flags
``is_disabled_constant`` (N5). The report with case analysis alone is kept
beside it, since a designer's flow may time the paths that way. With those
edges disabled the script also writes ``wires.txt``: ``report_edges`` from every
driver pin to each pin and port it drives, the wire delay that OpenSTA puts on
a path between them, for the wire-estimate report (R27).

Two script runs give these reports, each for both input edges:

================  ======================================================================
Run               What it times
================  ======================================================================
gated             Lirac's written Liberty of the corner, SPEF, constant-disabled arcs
                  off, ``dmp_ceff_elmore``
shipped           the same with the kit's shipped Liberty
case only         the shipped run with case analysis alone
two-pole          the shipped run with ``dmp_ceff_two_pole``
arnoldi           the shipped run with ``arnoldi``
SDF               the shipped run with the wire delays of ``path.sdf``
D2M SDF           the shipped run with the D2M wire delays of ``path.d2m.sdf``
pi model          the gated run with ``path.reduced.spef`` in place of the SPEF, and
                  ``path.pi.tcl`` after it
================  ======================================================================

The gated run and the shipped run differ only in the Liberty, so a path that
passes with ours and misses with the shipped one points at the kit's tables,
and one that misses with both points at the delay calculation or at our decks.
The gated run times only the paths whose cells all stand in the corner's
written Liberty, and names the others with the reason, since OpenSTA would make
a black box of a missing cell and report no path (N3). A run in which it times
no path at all gives no gated figure and fails. OpenSTA runs go through run
folders of their own, ``build/sta/<key>/``, keyed by the scripts, ``sta
-version``, every Liberty file, the design files and the environment, so that
the bench finds them again.

The SDF run
-----------

A flow that writes SDF hands OpenSTA its own wire delays, and the cheapest of
them is the Elmore delay. The SDF run asks how far that carries. It is a second
run of the same script for every path and corner, with ``LIRAC_SDF`` naming
``path.sdf``, which ``read_path_design`` then reads after the SDC. The cells
still see the SPEF's load, so only the wire delays change. Each entry is the
Elmore delay of the net's RC tree with the sink pins' capacitance added once
(R2), written with rise and fall and min, typ and max all equal:

.. code-block:: text

   (INTERCONNECT u0/X u1/A (0.883777:0.883777:0.883777) (0.883777:0.883777:0.883777))

The entries stand in one ``CELL`` of the top design with an empty
``INSTANCE``. There OpenSTA 3.1.0 names each pin ``instance/pin`` and the port
``out`` by its own name, and a name with the design's prefix (``p00/out``) is a
pin it does not find. That is a warning, so the run fails. Every sink gets an
entry, the load inverters and ``out`` included.

The SDF run is reported like the shipped run, with its histogram and its
misses listed by path, but it is not gated. Elmore is the first moment of the
response, and on a long net the 50% point comes well before it, so the run
reads slow on long nets at ss (R6).

The D2M run is a third run of the script with ``path.d2m.sdf`` in place of
``path.sdf``. Its entries are the D2M delay of each sink (``doc/wires.rst``),
which follows the 50% point of a resistive net where Elmore overstates it. It
is reported with its own stretch row, ``sdf_d2m_path_error_pct``.

The pi run
----------

The pi run times the paths that the gated run times, with our own Liberty, and
reads the reduced SPEF, ``path.reduced.spef``, in place of the detailed one:
every net as an ``*R_NET`` with its pi model and each sink's Elmore delay
(``doc/wires.rst``, "Pi model"). OpenSTA 3.1.0 reads it with no warning but keeps
each pi under the rising edge alone, so that a falling driver sees no wire (N8,
R29). ``read_path_design`` therefore sources ``path.pi.tcl`` after
``read_spef``, which sets the same models again with ``sta::set_pi_model`` and
``sta::set_elmore`` for both edges, in the Liberty's units. The pins inside
the pi and the Elmore delays are our own Liberty's, the ones OpenSTA adds to
the detailed SPEF of the gated run; with the shipped Liberty's pins the run read
5.9% faster than the gated run on p22 (N24). The run is gated like the
gated run, by ``pi_path_error_pct``, because the reduced SPEF is a model that
Lirac writes, and ``pi_change_pct`` gives its largest change from the gated
run.

The prima run
-------------

The table calculators give the cell a delay and a slew at its output pin and
push a ramp through the net. Along a long net the waveform that reaches the
sink is not that ramp. OpenSTA's ``prima`` calculator drives a reduced model of
the net with the cell's current, which it takes from CCS tables
(``output_current_rise`` and ``output_current_fall``, ``doc/method.rst``,
"Current tables"), and reads the delay and slew at every sink from that
transient. The prima run times the paths and the cases that the gated run
times, with the same Liberty, SPEF and SDC, under ``set_delay_calculator prima``
alone. Its worst path error is ``prima_path_error_pct``, held to the 10% of
``path_error_pct``. It is a stretch row while four path edges miss it, p13
and p18 at tt and p11 and p10 at ff, because OpenSTA 3.1.0's ``prima`` drives
the net by the current that the vectors give against the driver's voltage
alone, which a slow input into a two-stage cell does not follow
(``doc/results.rst``, "Current tables and the prima run").

OpenSTA 3.1.0 falls back to dmp_ceff_elmore without a message wherever
``prima`` cannot run. Its numbers then look like prima's, and after the first
stage they differ from the dmp run too, because the slew into the later
stages differs between the runs (N29). The run therefore checks, for every
stage and both input edges, the conditions under which ``prima`` runs, and
fails with the stage named where one does not hold:

* every arc of the stage's cell from its input pin has both current groups;
* the Liberty's ``voltage_map`` names ``VDD``, the only supply that ``prima``
  looks up;
* the driver pin has a net in the SPEF;
* the slew into the stage, from the prima report itself, and the load on the
  driver, as ``report_net`` totals it over both edges' pin capacitance
  (``loads.txt``), lie inside the span of the vectors' slews and loads.

The run also turns on OpenSTA's ``ccs_dcalc`` debug lines, which name every
driver pin that ``prima`` simulated, and a stage that meets the conditions but
is not named there fails too. The load inverters off the path have no SPEF net
and are not path stages. The length sweep's points are timed under ``prima``
in the same way, and the wire-estimate report's ``sta_prima`` columns and
``prima_wire_error_pct`` come from those runs.

``prima`` fixes what happens along a net. At the driver pin of a short net the
slew is set by the load that the receivers present, and an inverter draws most
of its Miller charge while its own output swings, in the middle of its input's
edge. sg13g2_nand3_1 B driving three sg13g2_inv_4 at tt slews like a lumped
46 fF, where the pins' charge over the swing gives 38 fF, and no calculator of
OpenSTA 3.1.0 takes a receiver's load from anything but its pin capacitance
(N32, ``tests/test_receivers_load.py``). The report's stage split under prima
therefore names each sink's slew error as made at the driver pin or along the
net, by the larger of the two shares: the driver pin's slew error, and the
error in the slew's growth from the driver pin to the sink.

ngspice
-------

The path deck instantiates the kit's cells from its schematic netlist, writes
every resistor and capacitor of the SPEF as an element, ties each side port to
its rail, puts the ``set_load`` capacitor on ``out`` and drives ``in`` with the
edge of the driver waveform that our Liberty names in its
``normalized_driver_waveform`` (``doc/method.rst``, "Driver waveform"), whose
20 to 80% time is the SDC's transition. The kit's shipped Liberty names no
driver waveform, which Liberty reads as a straight ramp, so the shipped run's
first stage sees a longer tail than its tables were made under. Each edge of
the input has a run of its own, which starts from the DC operating point with
``in`` at the level before that edge. The input makes that edge, the path
settles, and the input makes the opposite edge. The correlation reads each
input edge only from the run that starts with it, so every edge it reads
starts from the quiet state, as OpenSTA's ``write_path_spice`` decks and our
characterisation do (N13 in ``doc/design_review.rst``). A fall that followed a
rise in the same run read up to 1.06% faster on p20 at tt (R25).

Every pin of a sensitised path makes exactly one rise and one fall in each run,
so the deck measures both crossings of every pin at the header's thresholds
(the output thresholds at driver pins, the input thresholds elsewhere) and both
20 to 80% slews, and holds no expectation of which edge comes first. The
correlation then takes, for each input edge, the crossing of each pin in the
direction that the stages' senses give. A wrong sense thus reads a real
crossing of the opposite edge, later in the run, and gives a wrong delay rather
than a failed measure, which is what the planted xor2 path fault needs (N12).
The inputs of the load inverters are measured the same way, for the
wire-estimate report (``doc/wires.rst``), which takes each pin's edge from the
run in which the pin makes that edge first. Each half of a run lasts the full
input edge plus twice the sum of OpenSTA's path delay and its slowest slew on the
path. Where a pin misses a crossing, or has not come within 1% of a rail when
the input turns or the run ends, the window is doubled, at most three times.
The maximum step follows the quickest slew on the path by the rule of the
characterisation (``doc/method.rst``, "Time step"). Runs go through the same
run folders, cache and pool as the characterisation, and the runs with the most
time points times cell instances are started first.

Correlation and gate
--------------------

The whole-path delay is the time from ``in`` crossing to ``out`` crossing.
For every path, edge and corner ``build/paths/<corner>/correlation.csv`` gives
ngspice's delay, OpenSTA's in the gated and the shipped run, the error of
every run, and the worst stage of the gated and the shipped run: the cell and
the net after it whose own delay differs most from ngspice, in picoseconds.
``stages.json`` holds the arrival and slew of every pin of the gated, shipped
and SDF runs beside ngspice's, ``wire_estimate.csv`` holds the
wire-estimate report, one row for each sink of every net and for each point of
the length sweep, and ``pi_playback.csv`` the pi model played back at every
stage (``doc/wires.rst``). The sweep's files are under ``sweep/`` of the corner
folder.

``lirac paths STUDY`` builds and runs the whole set and writes
``build/paths/run.json`` with the run id, the figures, the cost and the misses
beyond 10%: those of the gated run under ``misses``, those of the shipped run
under ``kit_misses``, those of the SDF run under ``sdf_misses`` and those of the
pi run under ``pi_misses``; ``pi_playback_misses`` lists by net each pi that
misses its playback limit (``doc/wires.rst``). It exits
non-zero when the gated run timed no path at a corner. ``lirac bench paths``
prints the figures of the corner that signoff names in ``SIGNOFF_CORNER``,
after checking ``SIGNOFF_VDD`` and ``SIGNOFF_TEMP`` against the corner table:

============================  =============================================  ==================
Figure                        Worst absolute error over paths and edges of   Sign-off row
============================  =============================================  ==================
``path_error_pct``            the gated run, over the paths it timed         at most 10
``case_path_error_pct``       the gated run, over the cases of the corner    at most 10
``kit_path_error_pct``        the shipped run                                stretch, 10
``case_only_path_error_pct``  the case-only run                              stretch, 10
``sdf_path_error_pct``        the SDF run                                    stretch, 10
``sdf_d2m_path_error_pct``    the D2M SDF run                                stretch, 10
``pi_path_error_pct``         the pi model run, over the paths it timed      at most 10
``pi_change_pct``             the pi model run against the gated run         stretch, 2
``pi_playback_miss_count``    nets whose pi misses 5% or 2 ps when played    stretch, 0
                              back (a count)
``sta_wire_error_pct``        ``dmp_ceff_elmore``'s wire delay with our own  stretch, 10
                              Liberty against ngspice's, over the length
                              sweep (``doc/wires.rst``)
============================  =============================================  ==================

The bench runs the same flow as ``lirac paths``, so ``make test`` runs the
path set first and the bench finds every ngspice and OpenSTA run in its
cache.

In path run ``20261222T022557Z`` the gate holds at every corner. ``path_error_pct``
reads −5.33% at tt (p06 falling), +5.75% at ss (p18 falling) and −6.54% at ff
(p06 falling), and ``pi_path_error_pct`` −5.33%, +5.69% and −6.54%.
``case_path_error_pct`` reads +3.04% at tt and +4.01% at ss (both the N5 case
rising) and −4.56% at ff (R6 rising); the chains of sg13g2_a21oi_2 into
branched Metal2 read −2.48% at tt, −0.81% at ss and −3.12% at ff at worst. The
shipped Liberty is within 10% on every path, worst +9.99% at ss (p09 rising).
``doc/results.rst`` gives the medians, the other runs and the stages behind
them.

Stage split
-----------

``lirac report`` splits the error of every path edge that our own Liberty
timed into its stages' parts, from ``stages.json``: each stage's cell part,
from its input pin to its output pin, and its wire part, from its output pin
to the next stage's input pin or to ``out``, OpenSTA against ngspice. ``in``
and the first stage's input pin are one node in the deck and have no wire in
OpenSTA, so the parts add up to the path's error; the report fails where they
differ from ``correlation.csv`` by more than the two decimals it keeps. The
summary names the part behind the worst own-Liberty path at each corner, with
each part's slew at its first pin beside ngspice's, so that a cell part's error
shows whether its table or the slew that reaches it is off.
``stage_split.csv`` of the report holds every part.

The kit's misses
----------------

Each ``kit_misses`` entry of ``run.json`` is one path edge at one corner on
which the shipped run lies beyond 10%, from the release set or a case. It
names the worst stage of the shipped run and gives that stage's cell delay
and output slew from ngspice, from the shipped tables and from ours. In run
``20261222T022557Z`` there is none. A case file may also name cell
outputs under ``slews``. Where the shipped run's slew at such a pin lies beyond
10% of ngspice's, the pin goes to ``kit_slew_misses``. The N5 case names the
a21oi_2 and xor2_1 outputs whose slews N5 was about.

``lirac pending --check`` holds ``signoff/pending`` to the last run both
ways. Every path with a kit miss at any corner needs a row
``kit:path:<path>``, every slew miss a row ``kit:slew:<path>:<pin>``, and a
row whose path or pin no longer misses at any corner fails the check, as does
any other key that starts with ``kit:``. The reason of each row gives the
corners, edges and errors, the worst stage and its three values, so that the
list reads as the finding.

The slews of the release set are not held this way. With a resistive net on a
cell output, ngspice's 20 to 80% time at the driver pin carries the net's
shielded tail, while OpenSTA's slew there is that of its effective-capacitance
model, so at 10% they differ on most paths with either Liberty.

Cases
-----

A case is a path drawn by hand to hold a finding in every run. The study names
its case files, from the project's root, in ``cases`` under ``[paths]``.
``lirac paths`` reads each one before the first run, checks that it is a legal
design at every corner of the study as it does a draw, and times and simulates
it at each of its own corners into ``build/paths/cases/<corner>/``, with the
same files and tables as the set. The figures of each case, corner and edge go
to ``cases`` in ``run.json`` and to the report's "Cases" section. The worst
error of the gated run over the cases of a corner is ``case_path_error_pct``,
held to the same 10% as the path set; the other runs of a case are not gated.
The path takes the file's name, and its nets are cut into the study's
sections:

.. code-block:: toml

   corners = ["ss", "ff"]
   input_slew = 0.1  # ns
   load = 0.01  # pF

   [[stage]]
   cell = "sg13g2_buf_8"
   pin = "A"

   [[stage]]
   cell = "sg13g2_xor2_1"
   pin = "A"
   sides = { B = 0 }

   # the net after each stage, the last one to out
   [[net]]
   layer = "Metal2"
   length_um = 2000

   [[net]]
   layer = "Metal2"
   length_um = 20

A case gives either ``corner`` or a list of ``corners`` (``corners = ["tt",
"ss"]``), never both. ``sides`` may be left out only where the pin has a single
side state.

A net is a ladder unless it gives ``shares``, the trunk's and each branch's
part of ``length_um``, as in a drawn branched net. The first branch goes to the
next stage (or out) and every further one to a load inverter, ``sg13g2_inv_4``
input A, named ``l<k>_<j>`` for the k-th net (from 0) and its j-th load. Three
to five shares are allowed, so a net has one to three loads. The first two
branches start at the end of the trunk. With four or five shares, ``taps``
gives where each further branch starts: 0 for the end of the trunk, or the
number of an earlier branch (from 1) to start at its middle. For example, the
N5 case has its second net branched to one load:

.. code-block:: toml

   [[net]]
   layer = "Metal2"
   length_um = 400
   shares = [1.0, 0.8, 1.2]

A file that cannot be read, a key that is not known, a stage, net or corner
that the study does not hold, or shares and taps that do not fit stop the run
before any case is timed. The release study holds four cases:

==============================================  ====================================================
case file                                       path
==============================================  ====================================================
``tests/cases/r6_buf8_metal2_2000um.toml``      the long Metal2 net of R6, at ss and ff
``tests/cases/n5_a21oi_xor2_nand3.toml``        the probe path of N5, at tt, ss and ff
``tests/cases/w1_a21oi2_metal2_1500um.toml``    five sg13g2_a21oi_2 B1 stages, each into 1500 µm of
                                                Metal2 branched to one load, at tt, ss and ff (R45)
``tests/cases/w3_a21oi2_metal2_1500um.toml``    the same five stages, each net branched to three
                                                loads, at tt, ss and ff (R45)
==============================================  ====================================================
