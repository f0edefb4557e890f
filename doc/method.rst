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
========  =============  ========  ================  ===================================

The ff corner (mos_ff, 1.32 V, -40 °C) is in the corner table for a later
release and is not characterised yet.

Thresholds and units
--------------------

The delay thresholds (50%), the slew thresholds (20% and 80%), the slew derate
(1), the time unit (1 ns), the capacitance unit (1 pF), the voltage unit and the
leakage power unit are all read from the shipped header. A header that lacks one
of them stops the run. Energy is written in voltage unit times capacitance unit,
which is pJ.

Arcs and side states
--------------------

Arcs come from the output's ``function``. For each input, the side states are
the assignments of the other inputs under which the output follows that input,
each with its own unateness. A pin with several side states gets one arc per
state with its ``when`` and ``sdf_cond``, and one arc without ``when`` whose
every entry is the slowest of its states, so that a tool that ignores conditions
stays pessimistic. sg13g2_inv_4 and sg13g2_buf_8 have one input and so one arc
each.

Transition runs
---------------

One ngspice run covers one cell, one related pin and one input slew. It holds
an instance for every side state and every load of the run, all driven by one
ideal source. The source rises, holds and falls, so both edges are measured in
the same run. The input is a straight ramp whose 20 to 80% time is the slew, so
the full swing takes slew / 0.6. Each instance has its own 0 V sense sources in
series with its input and its supply, so charge and energy are read for that
instance alone.

Each half of the run lasts the full ramp plus four times the shipped delay plus
transition at that point. Where an output has not come within 1% of its rail by
the end of a half, the window is doubled, at most three times, and a run that
still has not settled fails.

Every deck carries ``.options num_threads=1 reltol=1e-4 trtol=1``, and every
transient ``.tran 1p <stop> 0 100p``, so ngspice's error control picks the step. The
measures are control-language ``meas`` lines after ``run``, because ngspice
refuses ``.meas`` in batch mode when a raw file is requested, and spicelib always
asks for one.

================================  ==========================================================================
Figure                            Measurement
================================  ==========================================================================
``cell_rise``, ``cell_fall``      input crossing at the input threshold to output crossing at the output threshold
transitions                       20 to 80% time of the output, divided by ``slew_derate_from_library``
input capacitance                 charge through the input sense source over one swing, divided by VDD, at the
                                  middle slew and middle load, the largest over side states
``rise_power``, ``fall_power``    VDD times the charge through the supply sense source over that output edge's
                                  half, less the operating-point supply leakage times the half's length, less
                                  C\ :sub:`load` VDD\ :sup:`2` where the supply charges the load
leakage                           static power in every input state from an ``.op`` run: the supply and every
                                  input held high
================================  ==========================================================================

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
grid is simulated, Lirac simulates its unseen points: the quarter and
three-quarter points of every interval along the grid's diagonal, its last row
(the largest slew) and its last column (the largest load). Where an unseen point
misses half the bound, 2.5% and 1 ps, the interval that holds it is split at its
midpoint, in each axis in which the point lies between grid points, worst miss
first. The unseen points of the new grid are then simulated and checked again.
There are at most three such rounds, and an axis never holds more than 16
points. Added points go in runs of their own, so the runs already done stay in
the cache.

A cell is left out of the Liberty only for a measured reason: after the last
round an unseen point still misses the bound of 5% and 2 ps. The cell, corner,
worst point and error then go into ``build/lib/left_out.json``, and
``signoff/pending`` must hold a ``lirac:liberty:<cell>/<corner>/present`` row for
it. A failed run is never such a reason. It stops the build.

Run folders and the cache
-------------------------

Each run has its own folder, ``build/spice/<key>/``, holding the deck, a copy of
the kit's ``.spiceinit`` and ngspice's log. The key is the SHA-256 of the deck
text, the bytes of every file the deck loads (followed through ``.lib`` and
``.include``), the ``.spiceinit`` and the OSDI files it names, and
``ngspice --version``. A folder whose log ends with the deck's done mark is a
cache hit. Results are parsed from the log every time. A run fails when ngspice
exits non-zero, prints an error, fails a measure, gives a value that is not a
finite number, or leaves a log without the done mark. The runs go through a
joblib pool, two workers by default.

Outputs
-------

================================================  =========================================================
File                                              Contents
================================================  =========================================================
``build/lib/<corner>/lirac_sg13g2_<corner>_...``  the Liberty of the cells that met the bound, read back
                                                  with liberty-parser before it is saved
``build/lib/unseen.csv``                          every unseen point with its table value, ngspice value
                                                  and error
``build/lib/characterisation.json``               run id, grid sizes, splits, worst unseen error, runs and
                                                  instance transients per cell and corner
``build/lib/left_out.json``                       cells left out, with their worst point
``liberty/*.lib``                                 the committed copies, held to the built ones by signoff
================================================  =========================================================
