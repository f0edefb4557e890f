Characterisation method
=======================

Lirac characterises each cell from the kit's own transistor netlist,
``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``, with the kit's device
models from ``cornerMOSlv.lib``. Every number in the written Liberty comes from
our ngspice runs. The shipped Liberty is read for three things only: the
header's thresholds and units, each cell's output function, and the kit's index
points, which seed our grid. Its tables also size the simulation window, but no
value of them is written.

Corners
-------

========  =============  ========  ================  ===================================
Corner    Model section  VDD (V)   Temperature (°C)  Shipped Liberty read for the header
========  =============  ========  ================  ===================================
tt        mos_tt         1.20      25                sg13g2_stdcell_typ_1p20V_25C
ss        mos_ss         1.08      125               sg13g2_stdcell_slow_1p08V_125C
ff        mos_ff         1.32      -40               sg13g2_stdcell_fast_1p32V_m40C
========  =============  ========  ================  ===================================

Every corner is characterised by the same method: its grid is seeded by its own
shipped Liberty's index points, its window is sized by that Liberty's tables,
and the kit median is taken against them. A corner name that is not in the table
is refused with the names that are. At ff all six cells met the bound on grids
of 14 × 14 to 15 × 16 points, as at tt and ss, and none was left out (run
``20261221T064715Z-784d9fa``). ``doc/results.rst``, "The ff corner", gives each cell's grid,
worst unseen point and kit median.

Thresholds and units
--------------------

The delay thresholds (50%), the slew thresholds (20% and 80%), the slew derate
(1), the time unit (1 ns), the capacitance unit (1 pF), the voltage unit and the
leakage power unit are all read from the shipped header. A header that lacks one
of them stops the run. Energy is written in voltage unit times capacitance unit,
which is pJ.

Driver waveform
---------------

Every point is characterised under one shape of input edge, the one that each
written Liberty names in its ``normalized_driver_waveform`` on the slews of its
grid, and that signoff's ``[models] waveform`` drives in its arcs check. The
shape is a ramp through one RC pole whose time constant is half the ramp's
duration (``lirac/cells/waveform.py``). It is sampled at sixteen levels of the
swing (0, 1, 5, 10 to 90 by tens, 95, 98, 99 and 100%) and drawn as straight
lines between them, the rail at the time the pole comes within 0.1% of it.
Scaled so that it takes the slew times ``slew_derate_from_library`` between the
slew thresholds, the edge crosses 50% 0.460 slews after 20%, reaches 80% 0.540
slews later, 99% 1.741 slews after that and the rail at 4.689 slews from its
start. A straight ramp takes 0.5, 0.5 and 0.317 slews and reaches the rail at
1.667.

OpenSTA hands a cell the slew of its input and nothing more of its edge. An
edge that reaches a pin over a net ends in an RC tail that a straight ramp of
the same slew lacks, and a cell switches later on it. Under straight ramps the
chains of sg13g2_a21oi_2 into 1500 µm of branched Metal2 (the cases
``w1_a21oi2_metal2_1500um`` and ``w3_a21oi2_metal2_1500um``) read up to
−13.85% at ss with our own Liberty, each stage about a fifth short (R45 in
``doc/design_review.rst``). The pole's time constant was chosen among none, half
and a whole ramp duration on a second draw of the path set, seed 20261223, which
the gate does not time, and on the cases. With a whole duration, and ``in``
still driven by a straight ramp, that draw read up to +17.4% at tt (Liberty of
run ``20261222T020514Z``); with half, and ``in`` on the same shape, up to +5.9%
at tt and +6.3% at ss (Liberty of run ``20261222T022210Z``), against −5.8% and
−5.7% under straight ramps. The path decks drive ``in`` with the same shape
(``doc/paths.rst``).

Arcs and side states
--------------------

Arcs come from the output's ``function``. For each input, the side states are
the assignments of the other inputs under which the output follows that input,
each with its own unateness. A pin with several side states gets one arc per
state with its ``when`` and ``sdf_cond``, and one arc without ``when`` whose
every entry is the slowest of its states, so that a tool that ignores conditions
stays pessimistic. Where a pin's states differ in sense, that arc is
``non_unate``. A pin with one side state gets the arc without ``when`` only,
since its ``when`` arc would be the same.

==============  =====  ===========================================  ==================
Cell            Pin    Side states                                  Arc without when
==============  =====  ===========================================  ==================
sg13g2_inv_4    A      none                                         negative_unate
sg13g2_buf_8    A      none                                         positive_unate
sg13g2_nand3_1  A      B & C, negative (likewise B and C)           negative_unate
sg13g2_a21oi_2  A1     A2 & !B1, negative (likewise A2)             negative_unate
sg13g2_a21oi_2  B1     !A1 & !A2, !A1 & A2, A1 & !A2, all negative  negative_unate
sg13g2_mux2_1   A0     !A1 & !S, A1 & !S, positive (likewise A1)    positive_unate
sg13g2_mux2_1   S      !A0 & A1 positive, A0 & !A1 negative         non_unate
sg13g2_xor2_1   A      !B positive, B negative (likewise B)         non_unate
==============  =====  ===========================================  ==================

The input capacitance of a pin, rise and fall, is the largest over its side
states, each read at the middle slew and middle load. Leakage is written for
every input state with its ``when``, and internal energy for every arc, the arc
without ``when`` taking the largest over the states as its delays do.

Transition runs
---------------

A point is one input slew and one load. One ngspice run covers a list of points
of one cell and corner. It holds two instances for every related pin and every
side state of that pin, one driven by a rising source and one by a falling
source. The input makes one edge of the driver waveform (below) whose 20 to 80%
time is the slew. Each instance has its related pin on that edge, its
other inputs tied to the rails of its side state, its own load capacitor, and
its own 0 V sense sources in series with its input and its supply, so charge
and energy are read for that instance and that edge alone. sg13g2_a21oi_2 is
ten instances: A1, A2 and the three states of B1, each on both sources.

The deck's ``.control`` block runs one transient for each point in turn.
Before each transient it sets both input edges and all the load capacitors with
``alter`` and then runs ``tran`` with that point's own stop time and maximum
step. The netlist itself holds placeholders (a source standing at its starting
level and loads of 0 F), so every transient, the first one included, takes its
values from ``alter``. In the review a load set in the netlist differed from the
same value set by ``alter`` in the last bit, and moved a supply charge by 0.08%
(N17 in ``doc/design_review.rst``). After its measures each transient's vectors are
destroyed, so a transient that fails leaves no plot for the next measures to
read by mistake. The circuit is parsed once per run, which is most of the cost
of a short run: ngspice spends about 0.3 s loading the kit's netlist and models,
expanding the subcircuits and parsing them before its first transient (N14).
The measures carry the point's number (``d0r_3`` is the delay of state 0 on the
rising source at point 3), and the log marks the start of each point, so a
failure is always named by its cell, corner, slew and load.

Every measured edge starts from its own DC operating point. For every transient
ngspice solves the operating point at t = 0 with the rising source at 0 V and
the falling source at VDD, and both edges start there. We used to run one
instance per state with a source that rose, held and fell, and read the fall
after the rise. Stack nodes that nothing drives then keep the charge the rise
left on them, and a fall after a rise read up to 8.9 ps faster than a fall from
the quiet state (mux2_1 A0 with A1 = S = 0, N13). OpenSTA's ``write_path_spice``
decks start each edge from DC too, as do our path decks, so the tables and both
kinds of deck share one convention.

The window of a point lasts its full input edge plus twice the shipped delay plus
transition at that point, the largest over the cell's pins, and the transient
runs 20 ps beyond it. Where an output has not come within 1% of its rail by the
end of the window, that point alone is run again in a run of its own with its
window doubled, at most three times, and a point that still has not settled
fails. The other points of its first run are kept.

Each batch of points that a measurement asks for, such as the grid or the
unseen points of a round, is cut into runs by cost. The cost of a point is its
instances times its stop time over its maximum step, a count of instance time
steps. A batch of total cost C becomes ⌈C / 25,000⌉ runs (never more than it has
points), and the points are dealt, costliest first, each to the run that costs
least so far. The runs of a batch then differ in cost by less than its costliest
point, and they do not depend on the order in which the points came nor on the
number of workers, so the cache holds whatever ``--jobs`` is. The cost per run
was chosen so that the grid of every cell of the release study gives at least
four runs (inv_4 at tt, the cheapest, costs 96,400 and gives four). The runs
go to the pool costliest first. Points added by a split or an unseen-point
round form a batch of their own, so the runs already done stay in the cache.

Before the points are dealt, a cell's side states are cut into groups of at most
8, in order and of sizes that differ by one at most, and each group's points are
cut into runs as above (N31). ngspice loads and parses every instance before
its first transient, and one run of all 128 instances of sg13g2_mux4_1 spends
about 7 s doing so and carries one point at the cost per run, so its set-up
would be paid once a point. In groups of 8 states a mux4_1 run holds 16
instances and several points. sg13g2_a221oi_1's 21 states make three groups of
7 and sg13g2_a22oi_1's 12 two of 6. The release cells have at most 6 states
(mux2_1), so each is one group and their runs are what they were.

Each transition deck prints ngspice's elapsed time (``rusage totalcputime``)
once its circuit is loaded and parsed and again after its last point, so the
characterisation report gives, per cell and corner, ngspice's seconds to set
the runs up and over their transients, summed over the runs from their logs. A
cached run gives the times of the process that made its log. A log without the
two times fails like any other unread value. These are cost figures and never
enter a table.

Time step
---------

ngspice's ``meas`` finds a crossing by straight-line interpolation between time
points. On an exponential edge of time constant τ, points h apart put a crossing
up to h²/(8τ) late or early. ngspice's error control keeps its points close on
a sharp edge, but on an output that follows a slow input ramp it takes the
maximum step all the way through the edge. With the fixed 100 ps maximum step
of the first release, an output edge of 200 ps got two or three points, and
every transition read long (N4 in ``doc/design_review.rst``).

Each point therefore has its own maximum step from the quickest output edge it
expects, the smallest 20 to 80% transition over the cell's pins in the shipped
tables at that slew and load, t. With τ = t / ln 4 and a crossing error of 0.05 ps,

   h = √(8 · 0.05 ps · τ) = 0.537 √(t · 1 ps),

bounded to 0.5 ps to 100 ps. A 10 ps edge gets 1.7 ps, a 100 ps edge 5.4 ps and
a 1 ns edge 17 ps. The input edge sets no step of its own, because it is
straight between its points and ngspice lands on its corners as breakpoints. The rule is held by
a test that repeats one point at half its step and requires every delay and
slew to agree within 0.2 ps, at three corners of the grid of inv_4 at tt.

Every deck carries ``.options num_threads=1 reltol=1e-4 trtol=1``, and every
transient is ``tran 1p <stop> 0 <h>``. The path and playback decks also set
``minbreak=10f``, because ngspice otherwise stopped two runs with "Timestep too
small" exactly at a ramp corner (R20). The transition deck cannot: the ``tran``
command of the control language copies every option of ``.options`` into its
analysis except ``minbreak`` (N18). Its input edges therefore start at t = 0, right
from the operating point, so that no time step has to land on their first
corner, where the mux2_1 run of R20 stopped. The later corners of each edge
are still reached by the solver's own steps, and a stall there would stop the
build with the point named. The measures are
control-language ``meas`` lines, because ngspice refuses ``.meas`` in batch mode
when a raw file is requested, and spicelib always asks for one.

================================  ==========================================================================
Figure                            Measurement
================================  ==========================================================================
``cell_rise``, ``cell_fall``      input crossing at the input threshold to output crossing at the output threshold
transitions                       20 to 80% time of the output, divided by ``slew_derate_from_library``
input capacitance                 charge through the input sense source over one swing, divided by VDD, at the
                                  middle slew and middle load, the largest over side states
``rise_power``, ``fall_power``    VDD times the charge through the supply sense source of the instance that
                                  makes that output edge, over the window, less the operating-point supply
                                  leakage times the window's length, less C\ :sub:`load` VDD times the
                                  output's swing where the supply charges the load
leakage                           static power in every input state from an ``.op`` run: the supply and every
                                  input held high
================================  ==========================================================================

The load's charge is taken off as the swing the output really made, not as a
full C\ :sub:`load` VDD\ :sup:`2`. A window may end with the output up to 1% short of
its rail, and at 1.2 pF that 1% is more than the cell's own energy.

The leakage taken off the energy comes from the operating point, not from the
supply current found at the end of the window. Under ``trtol=1`` that current
rings from one time point to the next by microamperes, where the leakage is
hundreds of picoamperes, and times a long window it would swamp the internal
energy.

The leakage is the power of every source, because the gate leakage of an input
held high is a real part of the cell's static power. Signoff's leakage check
counts all sources in the same way.

Grid and refinement
-------------------

Both axes start from the cell's own index in the shipped Liberty, with the
midpoint of every interval added, so the kit's 7 points become 13. After the
grid is simulated, Lirac simulates its unseen points: the midpoint of every
interval along the grid's diagonal, its last row (the largest slew) and its last
column (the largest load), 36 points on a 13 by 13 grid. The midpoint is where
bilinear interpolation misses a smooth table most. Where an unseen point misses
half the bound, 2.5% and 1 ps, the interval that holds it is split at that same
midpoint, in each axis in which the point lies between grid points, worst miss
first, so the point's run serves the new grid too. The unseen points of the new
grid are then simulated and checked again. There are at most three such rounds,
and an axis never holds more than 16 points. Added points go in runs of their
own, so the runs already done stay in the cache.

A cell is left out of the Liberty only for a measured reason: after the last
round an unseen point still misses the bound of 5% and 2 ps. The cell, corner,
worst point and error then go into ``build/lib/left_out.json``, and
``signoff/pending`` must hold a ``lirac:liberty:<cell>/<corner>/present`` row for
it. A failed run is never such a reason. It stops the build.

Measurement procedures
----------------------

Each measurement is a procedure of its own in ``lirac/cells/measures.py``:
delay and slew (with the grid, the unseen points and the split), energy, input
capacitance and leakage. A procedure asks for the points it needs, which are
cut into runs, gets back their values and returns its Liberty groups, and
``CellCharacteriser`` drives them in turn and puts the cell together. The transition and leakage decks are in
``lirac/cells/transition.py``. A point that an earlier procedure simulated is
not run again, so energy and input capacitance read the runs of the timing
grid. A new arc type, such as a setup check, is one more procedure with its own
runs.

The procedures of one cell run as one chain, and the chains of every cell at
every corner of a study run side by side: each round takes the next request of
every cell that has one, and all their runs go to the pool together, costliest
first. A cell's runs are those it would make alone, so the cache and the tables
do not depend on how many cells share a round; what changes is that no worker
waits for one cell's last run while another cell has runs to give. Every cell
at every corner is read, and its function taken, before the first run, so a
study that names a cell Lirac cannot take stops before anything is
characterised.

Lirac takes any combinational function with one output, whatever its number of
inputs, inverted inputs included: sg13g2_nand2b_1 is ``!(!A_N & B)``, so its
A_N arc is positive_unate, the sense of the function and not of the pin's name.
A cell with a flip-flop, latch or state table, a three-state output (such as
sg13g2_ebufn_2, whose Z carries ``three_state``), a pin that is neither input
nor output, more than one output or no input is refused with its name
(``CellRefused``).

Current tables
--------------

Every timing arc also carries CCS current tables, ``output_current_rise`` and
``output_current_fall``, which OpenSTA's ``prima`` calculator drives the net
with (``doc/paths.rst``, "The prima run"). Each holds one ``vector`` for every
point of its own grid, the output current into the load against time at one
input slew and load, in the driving sign: positive for a rising output and
negative for a falling one. ``reference_time`` is the time at which the input
edge crosses its delay threshold, so prima's delay is the time of the output's
threshold on the vector's voltage less ``reference_time``. The header gains
``voltage_map`` for ``VDD`` and ``VSS`` and the ``output_current_template``
``ccs_current`` on ``input_net_transition``, ``total_output_net_capacitance``
and ``time``.

``prima`` falls back to its table calculator without a word where a slew or
load lies outside the vectors' axes, so the current grid's seven loads run
from the timing grid's first to its last, evenly on a log scale, and its five
slews are 4 ps and four points of the timing grid from its first to its last,
spread the same way. 4 ps lies below the fastest edge that any written cell
drives (5.56 ps at ff into the first load), since a stage can be quicker than
the timing grid's first slew: p09's a21oi_2 sees 15.9 ps at tt (N27). A
Liberty is not written where a cell's grid starts at or above the fastest
transition of that Liberty, or stops short of the timing grid in either axis.

The loads must be dense where the path set's nets lie. OpenSTA 3.1.0's
``prima`` drives the net with the current that the vectors give at the
driver's voltage, interpolated in load at an effective capacitance that it
estimates step by step. buf_8's timing grid holds nothing between 1 fF and
47.6 fF, and with the current grid's loads taken from it (1, 94, 187, 250,
312, 691 and 2400 fF) the prima run put buf_8's cell part on p00 at tt 93%
slow and p00 itself 27.9% slow. A load of the log spacing is taken from the timing
grid where a point lies within 15% of it, and is simulated in a row of its own
otherwise.

Every run that holds a point of the current grid samples the current as it
measures the delays: each instance's load hangs behind a 0 V sense source,
and the deck reads the time and the current at which the output last crosses
each of fourteen levels, 0.1%, 3%, 10%, 20%, 30%, 40%, 50%, 60%, 70%, 80%,
90%, 96%, 99% and 99.9% of its swing. The first level lies just past the
starting rail, so the vector starts where the output comes back through that
rail after the Miller bump. A vector started where the current first reaches
1% of its peak keeps the bump's charge: on inv_4 at tt it integrated to
1.105 C × VDD at 18.6 ps and 1 fF and moved the 50% point by up to −2.4 ps
(N28). The last crossing of each level, not the first, is taken, because an
xor2_1 output at ff dips below its rail before its own edge. The levels close
in on the far rail, where the current decays, so that a trapezoid over the
samples still gives the load's charge. The vector ends at 99.9% or where the
current has fallen to 0.1% of its peak: under a slow input the output creeps
over its last levels as the input ends its edge, with a current at the
solver's noise, and OpenSTA takes the last sample as the far rail in any case.
A vector whose times do not rise or whose currents change sign fails the run,
since OpenSTA integrates it into a voltage that must rise.

A sampled current rings under the trapezoid rule where a step spans much of
the edge, so a point of the current grid keeps its step below a twentieth of
the quickest output edge that the shipped tables expect. The 4 ps row runs apart
and integrates by Gear's method, where the trapezoid rule rings in the sampled
current after a ramp far quicker than the step into a large load; its measures
never enter the timing tables. A
``when`` arc carries its own side state's currents, and the arc without
``when`` carries at each point the currents of the state whose delay is the
largest there, as its delay tables take the slowest state.

Run folders and the cache
-------------------------

Each run has its own folder, ``build/spice/<key>/``, holding the deck, a copy of
the kit's ``.spiceinit`` and ngspice's log. The key is the SHA-256 of the deck
text, the bytes of every file the deck loads (followed through ``.lib`` and
``.include``), the ``.spiceinit`` and the OSDI files it names, and
``ngspice --version``. A folder whose log ends with the deck's done mark is a
cache hit. Results are parsed from the log every time. A run fails when ngspice
exits non-zero, prints an error, fails a measure, gives a value that is not a
finite number, or leaves a log without the done mark. A transition run names
the point at which it failed, and keeps no value of its other points. The runs go through a
joblib pool, two workers by default.

With ``--scheduler ADDRESS``, ``lirac characterise`` and ``lirac run`` send the
same runs through joblib's Dask backend to the ``dask.distributed`` scheduler at
that address instead. Each worker runs ngspice in the run's own folder, and the
client reads the logs, so ``build/spice`` must lie on a path that every worker
reads and writes under the same name, and each worker should have one thread
(``dask worker ADDRESS --nthreads 1``). The runs, their cache keys and the
Liberty are those of the local pool; ``tests/test_scheduler.py`` holds this on a
``LocalCluster`` of two single-thread workers. A scheduler that does not answer
within ten seconds stops the run with its address named; the ten seconds decide
only whether the run starts.

Outputs
-------

================================================  =========================================================
File                                              Contents
================================================  =========================================================
``build/lib/<corner>/lirac_sg13g2_<corner>_...``  the Liberty of the cells that met the bound, read back
                                                  with liberty-parser before it is saved
``build/lib/unseen.csv``                          every unseen point with its table value, ngspice value
                                                  and error
``build/lib/characterisation.json``               run id, grid sizes, splits, worst unseen error, side
                                                  states, instances a run, runs, instance transients,
                                                  instance time steps and ngspice's set-up and transient
                                                  seconds per cell and per corner, and the run's own
                                                  seconds and workers
``build/lib/left_out.json``                       cells left out, with their worst point
``liberty/*.lib``                                 the committed copies, held to the built ones by signoff
================================================  =========================================================

A study's ``[characterise] library`` names the folder of these files, ``build/lib``
unless given. The combinational study, ``studies/combinational.toml``, writes
them under ``build/combinational/``, where ``signoff/combinational.limits.toml``
looks for its Liberty.
