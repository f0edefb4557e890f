Design review
=============

This table holds every case in which the design, as planned or as first built,
failed or would have failed, with its fix and the test or run that covers it.
R1 to R11 come from the review of the plan before any work, where each case was
worked on the kit's cells with ngspice 45 and OpenSTA 3.1.0. R12 to R16 were
found while the characterisation was built. I1 and I2 come from a second reading
of the plan, in which nothing was simulated. N1 to N6 come from the review of
the side-state cells, path correlation and the wire check before they were
built, and N4 also from a separate measurement of the first committed Liberty.
R17 to R21 were found while the side-state cells were built, R22 to R25 while
path correlation was built, R26 while the wire check was built, R27 while the
wire-estimate report was built, R28 while D2M was built, R29 to R31 while
the pi model was built, R32 and R33 while the path gate was landed, R34 when the path set first ran
at ff, and R35 to R37 while the combinational study was built. N12 comes
from the review of the path gate and the orders after it, and N13 from a separate
measurement of the landed six-cell Liberty. N14 to N17 come from the review of
the characterisation cost, and N18 was found while its order was built. N19 to N23 were found while the
wire-estimate report's length sweep and stage split were built. N8 to N10 come from the review of the
reduced nets before the release that gates them, and N24 to N26 were found while that release was built,
in which the pi run moved from the kit's shipped Liberty to our own. N30 comes from the review of the ff
corner, the combinational cells and CCS, and was built with the ff corner; N31 comes from the same review
and was built with the combinational study. N27 to N29 and N32 come from the same review and were built
with the current tables and the prima run, while which R38 to R44 were found. R45 came from a filed case of
the path gate and was built with the driver waveform, and R46 from a filed case of the README. A part that is not built yet
names
the pending row that holds it, and its test comes with the part.

Severity is *blocks* (a use case or CI cannot work), *wrong* (a wrong result is
reported) or *cost* (time or cores beyond the budget).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pathless SDC gives ``{"checks": []}`` from ``report_checks -format json`` with a clean log,
       and the JSON is in seconds where the text report is in ns.
     - blocks
     - ``-unconstrained``, the JSON read in SI units, exactly one path per input edge.
     - ``tests/test_sta_reports.py``: an empty ``checks`` list and a report with two paths each fail; the
       ``out`` arrival of one path's JSON equals OpenSTA's text report to the rounding of both printouts.
   * - R2
     - Sink pin capacitance counted twice, in the tree and by the real gate in the path deck
       (5.4% at tt on a nand3_1, xor2_1, inv_4 path).
     - wrong
     - Tree nodes hold wire capacitance only; Elmore and the SDF add the pin's, SPEF and the path deck never do.
     - ``tests/test_path_files.py``: the path deck's net capacitors add up to the SPEF's total, one net's
       ``*D_NET`` total equals a hand sum of its ladder, and neither holds a pin capacitance.
       ``tests/test_exact.py``: μ1 equals the engine's Elmore delay at every node of a tree with pin
       capacitance. The SDF half is under R6.
   * - R3
     - The closed form without its load term, and the moment integrated from t = 0, fail correct trees.
     - blocks
     - RC N(N+1)/2 + N R C_L, and the first moment as the integral of v_root − v_node.
     - ``tests/test_wire_check.py``: a loaded and an unloaded 10-section Metal2 ladder in ngspice against the
       closed form and the engine within 0.1%; on 200 µm of Metal4 into 5 fF the cancelled integral is within
       1% of Elmore and the integral of 1 − v from t = 0 is not, by half the 1 ps ramp.
   * - R4
     - The wire-estimate report set 0.38 r c L² beside a driven, loaded net, so every row read unsafe.
     - wrong
     - Each estimate beside the quantity it estimates.
     - ``tests/test_wire_estimate.py``: the lesson's 1 mm and 5 mm wires against their exact lines, and one
       row of a ladder net by hand; run ``20261220T170147Z-fde7907`` of ``lirac paths studies/release.toml``,
       whose ``wires.csv`` is summarised in ``doc/results.rst``.
   * - R5
     - Input charge read from the one source that drives every instance gave 21 times the pin's capacitance.
     - wrong
     - 0 V sense sources in series with each instance's input and supply.
     - ``tests/test_simulation.py``: inv_4's input capacitance from a run of 13 points equals that from a run
       of one, and that of each a21oi_2 B1 state from a run of every state equals that from a run of the one
       state, within 1%.
   * - R6
     - The SDF run cannot meet 10% on legal long nets (13 to 15% slow at ss on 2000 µm of Metal2).
     - blocks
     - The 10% gate holds the SPEF run; the SDF run is reported with a stretch row.
     - ``tests/test_sdf.py``: an SDF entry of a two-section ladder equals a hand sum that counts the pin once,
       and OpenSTA reads a written SDF without warning and takes its wire delays. The case
       ``tests/cases/r6_buf8_metal2_2000um.toml`` runs with every ``lirac paths`` and stands in the report.
   * - R7
     - A failed run would have left its cell out, so a crash passed and a measured miss failed.
     - wrong
     - A failed run stops the build; a cell is left out only for a measured miss, written to
       ``build/lib/left_out.json``; ``lirac pending --check`` holds the list to it.
     - ``tests/test_simulation.py`` (a failing run makes ``lirac characterise`` exit non-zero and write no
       Liberty); ``tests/test_pending.py`` (an accuracy row, a present row for a present cell and a left-out
       cell without its row each fail the check).
   * - R8
     - Refinement over a shared index doubled every axis per pass, 78 minutes on 2 cores at two passes.
     - cost
     - The kit's points plus midpoints, splits only of the intervals that miss, added points in runs of their
       own, at most 16 points an axis. R12 changes the number of rounds.
     - ``tests/test_grid.py``: a miss just past 2.5% and 1 ps splits its interval once, one just under does not,
       and an axis at 16 points gains none.
   * - R9
     - ngspice ran two threads despite ``OMP_NUM_THREADS=1``.
     - cost
     - ``.options num_threads=1`` in every deck.
     - ``tests/test_simulation.py``: every rendered deck carries the option.
   * - R10
     - No time step was set: a forced 10 ps step put 20% on a slew, a forced 1 ps step took 81 s a run.
     - wrong
     - ``reltol=1e-4 trtol=1`` in every deck and for signoff under ``[spice]``. The fixed 100 ps maximum step
       of the first release was itself wrong (N4), and each run now sets its own.
     - ``tests/test_simulation.py``: a run repeated at half its maximum step agrees within 0.2 ps, at three
       corners of the grid of inv_4 at tt.
   * - R11
     - The CI budget left out the midpoint runs and ran the benches cold inside signoff.
     - blocks
     - A budget in instance transients; ``make test`` builds before signoff; each closing note gives the CI time.
     - The cold characterisation and CI times in ``doc/results.rst``.
   * - R12
     - With a single split, inv_4 at tt still missed the bound on ``cell_rise`` at the largest slew and a light
       load, where delay against load bends sharply below 50 fF. The cell would have been left out. Seen in a
       development run of the characteriser before its first commit, which was not kept, so no figure is
       given.
     - blocks
     - Up to three rounds of splits, each checking the quarter points of the grid it has made, still at most
       16 points an axis. The cost stays small because added points go in runs of their own.
     - The worst unseen error per cell and corner in ``doc/results.rst``, and signoff's ``arcs``. R19 changes
       the unseen points to midpoints.
   * - R13
     - The leakage taken off the internal energy was first read as the supply current at the window's end,
       which rings by microamperes under ``trtol=1``, so rise_power read well above the energy the supply gave
       at a light load. Seen in the same development run, so no figure is given.
     - wrong
     - The leakage taken off is the supply current of the ``.op`` run in the state the window ends in.
     - ``tests/test_second_method.py``: energy against a supply capacitor's droop; signoff's energy item.
   * - R14
     - spicelib always runs ngspice with ``-r``, and ngspice then refuses every ``.meas`` in batch mode, with
       exit code 0.
     - blocks
     - Measures are control-language ``meas`` lines after ``run``, and a log without the done mark fails.
     - ``tests/test_spice_log.py``: a log cut off before the done mark fails.
   * - R15
     - Leakage from the supply alone gave 216 pW for inv_4 at tt with A high, where the gate leakage of the
       input adds about half as much again; signoff counts all sources.
     - wrong
     - Leakage is the power of the supply and of every input held high.
     - ``tests/test_second_method.py``: leakage against a transient average; signoff's leakage items.
   * - R16
     - ABC will not load a library of fewer than three cell classes, so Yosys cannot map a design onto
       inv_4 and buf_8 alone ("Library with only 2 cell classes cannot be used").
     - blocks
     - With the six cells the library has more classes, but ABC still cannot map onto them (N1), and the
       mapping goes through plain gates and a techmap.
     - See N1.
   * - I1
     - OpenSTA's reported path can end at a load inverter on a branched last net, because
       ``report_checks -unconstrained`` names no ``-to`` and an open output is an endpoint. 279 ps would be
       compared with ngspice's 300 ps (−7%, passes) where the true arrival at ``out`` is 264 ps (−12%).
     - wrong
     - ``-to out`` on both reports, and a run fails unless its path ends at ``out`` through the pins of the
       generated path.
     - ``tests/test_sta_reports.py``: a report whose one path ends at ``l1_0/A``, and one through other pins,
       each fail.
   * - I2
     - The wire-estimate report's exact t50 came from a ladder with each section's capacitance at its far end,
       which reads slow (the lesson's 3-section line gives 4.50 µs against 0.38 R_t C_t = 3.42 µs, and 10
       sections give 0.416 R_t C_t), so nearly every row of 0.38 r c L² would be marked unsafe.
     - wrong
     - The two t50 reference columns solve the line as at least 10 pi sections, half of each section's
       capacitance at each end.
     - ``tests/test_wire_estimate.py``: the reference of a 1 mm line is 0.3787 R C, and a 10-section ladder
       with its capacitance at the far ends reads more than 5% above it.
   * - N1
     - ABC cannot map onto the six cells. The library has no two-input NAND or NOR, ``abc -liberty`` stops on an
       assertion in its ``&nf`` step (status 6) on a 4-bit adder, an 8-bit parity tree and a 4-bit comparator,
       and ``map`` cannot find AND2, NAND2, OR2 or NOR2.
     - blocks
     - ``abc -g NAND,XOR,MUX,AOI3`` to plain gates, then a techmap onto the cells (``lirac/tcl/cells_techmap.v``:
       NAND2 as nand3_1 with B and C joined, NOT as inv_4, AOI3 as a21oi_2, MUX as mux2_1, XOR as xor2_1),
       and a proof with ``miter -equiv`` and ``sat -prove`` against the cells built from the Liberty's own
       ``function`` (``lirac/tcl/map_design.tcl``). The design is a 4-bit ALU, because an adder alone maps
       onto two cell types.
     - ``tests/test_liberty_writer.py``: the ALU maps onto each committed Liberty with at least three cell
       types and no Yosys gate left, and is proven equal to its source; an xor2_1 whose function is inverted
       makes the proof fail.
   * - N2
     - A lumped-ladder fault planted in the ladder generator gives one section to every view, so the ngspice
       moment, Elmore and the closed form with N = 1 all read R_t (C_t + C_L) and no item changes.
     - blocks
     - The fault lumps the closed form, and the closed form takes N, R, C and C_L from the study's ladder
       (length, ``section_um``, layer, load), never from the tree. The lumped form then misses by
       R_t C_t (N − 1) / 2N, which is (N − 1) / (N + 1) of the true moment on an unloaded ladder.
     - ``tests/test_wire_check.py``: the figure with the patch past 1% and without it within, and each
       ladder's lumped value against R_t (C_t + C_L) from the study; signoff's ``faults`` on
       ``tests/faults/ladder_lumped.patch``.
   * - N3
     - OpenSTA given a Liberty without one of the path's cells warns "Creating black box" and reports
       ``{"checks": []}``, so an own-Liberty run would fail, and with it the bench that prints the gated
       figure.
     - blocks
     - The own-Liberty run times only the paths whose cells all stand in the corner's written Liberty and
       names the others with the reason; the gated figure never depends on it.
     - ``tests/test_path_simulation.py``: with xor2_1 cut out of the written Liberty, ``lirac bench paths``
       still prints ``path_error_pct`` and names exactly the paths that hold an xor2_1.
   * - N4
     - The fixed 100 ps maximum step put two or three time points on a slow output edge, so every transition
       read 1.0 to 3.5 ps high against a 1 ps step. Signoff's arcs decks set their own step and tolerances after
       the ``[spice]`` options, so its runs are a second simulation and the first release's claim that they
       were alike was wrong.
     - wrong
     - Each run sets its maximum step from the quickest output edge it expects, h = √(8 · 0.05 ps · t / ln 4)
       for a 20 to 80% time t, bounded to 0.5 to 100 ps (``doc/method.rst``, "Time step").
     - ``tests/test_simulation.py``: a run repeated at half its step agrees within 0.2 ps at the least slew
       and load, the largest slew and least load, and the largest slew and load of inv_4 at tt; the step rule
       against a hand calculation and its two bounds.
   * - N5
     - OpenSTA 3.1.0 keeps the largest slew over every arc into a pin, also of arcs that the tied side inputs
       switch off (OpenSTA pull request 401). On the probe path a21oi_2 B1 (A1 = A2 = 0), xor2_1 B (A = 0),
       nand3_1 A, a21oi_2 A1, a21oi_2 B1, the xor2_1 output fall slew read 0.341 ns against 0.178 ns.
     - blocks
     - After ``read_sdc``, ``set_disable_timing`` on every edge that OpenSTA flags ``is_disabled_constant``.
       The run with case analysis alone is kept as a stretch row.
     - ``tests/test_path_simulation.py``: on that path, the case ``tests/cases/n5_a21oi_xor2_nand3.toml``,
       the gated run's a21oi_2 and xor2_1 output slews agree with ngspice within 10% at tt and ss for both
       input edges, and so do the shipped run's but for the a21oi_2 at tt with in rising (R24); the
       case-only run of the same path is 15.1% slow at tt.
   * - N6
     - A net within ``max_capacitance`` can break ``max_transition`` at ss: xor2_1 loaded with 290 of its
       300 fF slewed 3.67 ns against 2.51 ns, so the next stage read beyond its tables.
     - wrong
     - A draw is legal only if OpenSTA's ``report_check_types -max_slew -max_capacitance`` is clean at every
       corner; otherwise it is drawn again, at most 20 times, and a set that cannot be drawn fails.
     - ``tests/test_path_set.py``: a path legal at tt (u1/X loaded with 291.5 fF, worst slew 2.383 ns) and
       not at ss (3.634 ns) is refused with the ss max-slew breach named; a refused draw is drawn again, and
       21 refusals stop the set.
   * - R17
     - With the step from the quickest edge, a run that holds every load of a slew takes the step of the
       lightest load over the window of the heaviest. mux2_1 at tt, one run per pin and slew, took 895 s on 2
       workers against 105 s with the fixed step (the lever study in ``doc/results.rst``).
     - cost
     - One run holds every pin and side state at one slew, and the loads of that slew are cut into bands whose
       expected transitions span at most a factor of 2, each band a run of its own. Runs are started longest
       first. Superseded by N14 and N16: each point is a transient with its own step and window, so the
       bands are gone.
     - The lever study in ``doc/results.rst``.
   * - R18
     - A window of the ramp plus four times the shipped delay plus transition holds about twice the settling
       an output needs, and with the finer step every point of it costs.
     - cost
     - The ramp plus twice the shipped delay plus transition; the doubling of an unsettled window stays, for
       the unsettled point alone (N16).
     - The lever study in ``doc/results.rst``; ``tests/test_simulation.py``: an unsettled point is run again
       alone with its window doubled while the other point of its run is not, and a point unsettled after
       the last doubling fails with its slew and load named.
   * - R19
     - The quarter points of every interval on the diagonal, last row and last column cost as much as the grid
       itself.
     - cost
     - One unseen point an interval, its midpoint, where bilinear interpolation misses a smooth table most
       (the error goes as u(1 − u)). A split cuts the interval at that same point, so its run is used again.
       This changes the grid rule; its measured effect is in the lever study in ``doc/results.rst``.
     - ``tests/test_grid.py``: the unseen points are the midpoints, and a split lands on the point that
       missed.
   * - R20
     - A transition run of mux2_1 at ss, at an unseen point with a 9.76 ps step, stopped with "Timestep too
       small" at the ramp's first corner, 20 ps, and so did a run of inv_4 at tt with a 2 ps step at the
       falling ramp's corner. Both ran with the same measures once ngspice took a corner within 1 fs as
       reached.
     - blocks
     - ``.options minbreak=10f`` in the transition deck, and later in the path and playback decks. The
       transition deck lost it to N18, and its ramps start at t = 0 instead.
     - ``tests/test_simulation.py``: the mux2_1 point runs with its ramps from t = 0, and with its ramps 20 ps
       later it stops under ``tran`` and runs under ``.tran`` and ``run`` with ``minbreak=10f``.
   * - R21
     - The rising half's internal energy took off the load's C VDD² as if the output had reached VDD. The
       settle check lets a half end 1% short of the rail, and with the shorter windows of R18 inv_4 at tt,
       18.6 ps and 1.2 pF, read 9.968 fJ for rise plus fall against 12.583 fJ from the droop of a supply
       capacitor. At that load 1% of C VDD² is 17 fJ.
     - wrong
     - The load's charge taken off is C VDD times the swing the output made in that half, from the output
       levels the deck already measures at the ends of the halves.
     - ``tests/test_second_method.py``: rise plus fall energy against the supply capacitor's droop, within
       15%, now 12.573 against 12.583 fJ.
   * - R22
     - The gated figure, as first planned, held the kit's shipped Liberty, and it missed on one path of the
       release set, p09 (buf_8 A, a21oi_2 B1 with A1 = 0 and A2 = 1, buf_8 A, on nets of 26 to 57 µm, input
       slew 23.5 ps): +12.25% at tt and +12.54% at ss. Its worst stage is the first buf_8, 62.2 ps in OpenSTA
       against 51.2 ps in ngspice at tt. The shipped buf_8 table gives 55.9 ps at its own first point
       (18.6 ps, 1 fF), where the written Liberty gives 44.4 ps. The own-Liberty run of the same path is
       −4.1% at tt. A probe put a C-only Magic extraction of the kit's layouts in place of the plain netlist,
       characterised the six cells at tt and ran the path set with it (runs
       ``20261220T110127Z-4379293-dirty`` and ``20261220T110457Z-4379293-dirty`` in a scratch clone; the
       probe is not kept as code). The kit's buf_8 tables then came within 2% of the extracted cell, but its
       mux2_1 tables read 19% fast against it at light loads, and 13 of the 24 paths missed 10%, worst
       −15.45% (p14). The kit's tables follow neither netlist throughout (N7).
     - blocks
     - The gate ``path_error_pct`` holds OpenSTA with the Liberty that Lirac wrote for the corner, which we
       make and can mend, and fails CI when it misses. The shipped Liberty's figure is the stretch row
       ``kit_path_error_pct``, and each path on which it misses 10% at a corner stands on
       ``signoff/pending`` as ``kit:path:<path>`` with its corners, edges, errors and worst stage, so no
       release is cut while it stands. ``lirac pending --check`` holds the rows to the last path run both
       ways.
     - ``tests/test_path_gate.py``: the bench prints the own-Liberty figure as ``path_error_pct`` and the
       shipped one as ``kit_path_error_pct`` in both orders of the two, and a run whose own Liberty timed no
       path prints no figure and fails; a kit miss just past 10% is listed with its worst stage's three cell
       delays. ``tests/test_pending.py``: a kit miss without its row fails, a row whose path no longer
       misses fails, and a garbled ``kit:`` row fails. ``kit:path:p09`` stood on the list until ``in`` made
       the driver waveform's edge (R45).
   * - R23
     - Found by reasoning before the deck was written: a deck that measured only the edge each pin is
       expected to make would change with every change to the sense logic, missing the cache, and a wrong
       sense would fail a measure and stop the run rather than give a wrong figure.
     - wrong
     - The deck measures both crossings and both slews of every pin, since each pin of a sensitised path
       makes exactly one rise and one fall in the run, and the correlation picks the crossing that the
       stages' senses give.
     - ``tests/faults/xor2_path_edge_swap.patch``: with the xor2_1 stages' edges swapped the worst path
       error reads −85.36% at tt and −86.24% at ss from the same cached runs, since each run still makes the
       opposite edge after the one it starts with (N12).
   * - R24
     - The shipped a21oi_2 B1 fall table (A1 = A2 = 0) reads 14.5% slow at tt on the N5 path: 111.2 ps of
       output slew in OpenSTA against 97.1 ps in ngspice, where the written Liberty gives 97.35 ps on the
       same net.
     - wrong
     - None on our side; it is the kit's table. The N5 path is the case ``tests/cases/n5_a21oi_xor2_nand3.toml``,
       run at tt and ss by every ``lirac paths``. Its file names the a21oi_2 and xor2_1 outputs under
       ``slews``, and a shipped slew beyond 10% of ngspice's at one of them stands on the list as
       ``kit:slew:<path>:<pin>``, held both ways by ``lirac pending --check``.
     - ``tests/test_path_simulation.py``: the gated run's slews at both pins, corners and edges within 10%,
       and the shipped run's the same since ``in`` makes the driver waveform's edge (R45); before, tt input
       rise at u0/Y missed and stood on the list as ``kit:slew:n5_a21oi_xor2_nand3:u0/Y``.
   * - R25
     - Found by a probe of the 24 release paths at tt against OpenSTA's ``write_path_spice`` decks
       (``lirac/paths/second.py``): every rising edge agreed within 0.015%, but the falling edges of
       OpenSTA's decks, which start from the DC point, read 0 to 1.06% above ours (p20 +1.06%, p07 +0.77%).
       Our deck runs the fall after the rise, and stack nodes inside xor2_1, mux2_1 and nand3_1 that the rise
       left floating relax only through leakage: in p20, xu2.net6 stood at 0.567 V where its DC level is
       1.157 V. A window four times longer moved p20's fall by 1.6 ps only.
     - wrong
     - Every edge of a path now has a run of its own from its DC operating point, and the correlation reads
       each input edge from the run that starts with it (N12, N13). p20's fall then agrees with OpenSTA's
       deck within 0.001%.
     - ``tests/test_write_path_spice.py``: p00 and p20, both edges, within 1% of OpenSTA's deck (p00
       −0.007% and −0.008%, p20 +0.000% and −0.001% at tt).
   * - R26
     - Found by reasoning while the wire check was built: the path nets are π ladders, half of each section's
       capacitance at each end, and the Elmore delay at the end of N such sections is RC N²/2 + N R C_L, not
       the closed form RC N(N+1)/2 + N R C_L. On 10 sections, unloaded, the closed form would read 10% above
       a correct moment and fail the 1% gate.
     - blocks
     - The wire check's ladders are built as the lesson's ladder, N sections of R and then C to ground, from
       the study's draw. The path nets keep their π sections, which I2 needs.
     - ``tests/test_wire_check.py``: a loaded and an unloaded 10-section ladder against the closed form in
       ngspice; run ``lirac wires studies/release.toml``, whose ten ladders agree with their closed form
       within the gate.
   * - R27
     - Found by reasoning while the wire-estimate report was built: it needs the in-path delay and OpenSTA's
       wire delay at every sink, but the path deck measured only the path's own pins and ``report_checks``
       names only those, so the load inverters of a branched net had neither.
     - blocks
     - The path deck also measures each load inverter's input, and ``time_path.tcl`` writes OpenSTA's
       ``report_edges`` from every driver pin to each pin it drives in the gated run.
     - ``tests/test_path_files.py``: the load pins' measures follow the header, and ``report_edges`` names
       every sink, equals the path report's step between the path's pins and lies within 10% of Elmore;
       ``tests/test_write_path_spice.py``: every wire delay of our deck against OpenSTA's own deck of the
       path within 1% and 0.05 ps.
   * - R28
     - D2M set beside the t50 that ngspice measures on the wire check's trees read 32.6% low at tree t04 sink
       s0 (Metal3, 20 µm): 0.140 ps against 0.208 ps. The deck's 1 ps ramp is long against a tree of a few
       tenths of a picosecond, and the measured t50 then moves toward μ1.
     - wrong
     - D2M is set beside the exact step response's t50, which is what it estimates. The ngspice t50 stays in
       ``sinks.csv``.
     - ``tests/test_wire_check.py``: D2M is judged against the exact t50 where the ngspice t50 differs, and
       the worst sink is found in both orders.
   * - R29
     - Found by a probe while the π model was built: OpenSTA 3.1.0 reads a reduced SPEF's
       ``*R_NET`` but keeps its π model under the rising edge only. With p13's net n1 written as
       ``*C2_R1_C1`` and one ``*RC``, ``report_dcalc`` loaded xor2_1's rising output with the π (Ceff
       94.5 fF) and its falling output with the pin alone (6.26 fF), and ``report_edges`` gave the falling
       wire delay as 0.
     - blocks
     - The π run hands OpenSTA the π and the Elmore delays with ``sta::set_pi_model`` and
       ``sta::set_elmore``, which set both edges. The reduced SPEF is still written, for other readers.
     - ``tests/test_pi_model.py``: the commands load both edges with our π; the reduced SPEF loading both
       edges is a strict expected failure, listed as ``miss:opensta:reduced_spef_fall``.
   * - R30
     - Found while the π model was checked against OpenSTA's own reduction of the SPEF: OpenSTA's max
       analysis loads each pin with the top of its ``rise_capacitance_range`` and ``fall_capacitance_range``
       (13.17 fF on inv_4 A at tt), where Lirac's trees carry the pin's ``capacitance`` (11.22 fF). On a
       branched 300 µm Metal3 net the far capacitor of our π came out 5% below OpenSTA's.
     - wrong
     - None yet: every Lirac estimate of a wire (Elmore, SDF, D2M, π, the wire-estimate report) keeps the
       ``capacitance`` attribute, the one value the kit gives for the whole swing, and the difference is
       stated where the estimates are set beside OpenSTA's. With the range's top the two π models agree
       within 0.5%.
     - ``tests/test_pi_model.py``: our π against OpenSTA's own from the same SPEF, with the range's top.
   * - R31
     - Found while the π model was played back: a bench that drives a stage with a ramp of the 20 to 80% slew
       its input had in the path read up to 30% off the path's own delay of that stage (p07 u2, inv_4 after
       nand3_1 and three loads, 110.7 ps against 157.6 ps at tt), because the input edge in the path has the
       long tail of an RC net.
     - wrong
     - The π is judged only against the whole net in the same bench, with the same ramp and the same
       capacitors for the pins. The bench's delays are never set beside the path's.
     - ``tests/test_playback.py``: the first stage, whose input is a ramp in the bench and the driver
       waveform's edge of the same slew in the path, within 5% of the path; a one-section net equal to its own π; a 1500 µm Metal2 line apart from its π.
   * - R32
     - Found by reasoning while the path gate was landed: the cache key followed a relative ``.include`` of a
       deck from the Python process's working folder, while ngspice opens it from the run folder and then
       along the ``.spiceinit`` sourcepath. A file of that name in the working folder would have entered the
       key though ngspice never reads it, and a change to the file ngspice reads would have left the key
       alone and given a stale cache hit.
     - wrong
     - ``loaded_files`` follows ngspice 45's order, found by probing it: the run folder, then the
       sourcepath, then the including file's folder. The run folder is named by the key, so it stands in
       by name, with ``..`` taken lexically; absolute includes give the same key as before.
     - ``tests/test_cache_key.py``: a one-byte change to a file included as ``../shared.lib`` from the run
       folder changes the key; a file of the same name in the working folder does not enter it; a name
       found only on the sourcepath is followed; a name found nowhere is refused.
   * - R33
     - Found while the N5 slews were made a held case: at 10% of ngspice, the driver-pin slews of the
       release set miss on 82 of its 384 cell-output edges at tt and ss with the shipped Liberty, and on 143
       with ours (p07 u2, inv_4 at tt with the input rising: ngspice 95.8 ps, shipped 53.2 ps, own 59.6 ps;
       run ``20261220T170147Z-fde7907``). ngspice's 20 to 80% time at a driver pin carries the net's shielded tail and the
       input's own tail, while OpenSTA's is that of its effective-capacitance model, so these misses are the
       delay calculation's and not the tables'. Held on every path, they would have stood on the list as the
       kit's.
     - wrong
     - Slews are held only at the cell outputs that a case file names under ``slews``. The whole-path
       delays, which are gated, carry the effect of the tails.
     - ``tests/test_case_files.py``: ``slews`` names cell outputs of the path once each, or the case is
       refused; ``tests/test_path_gate.py``: a slew miss is listed only at a named pin.
   * - R34
     - Found when the path set first ran at ff: ``lirac report`` refused ``build/paths/ff/wire_estimate.csv``
       at p04's net out, whose ``unsafe`` column named ``sta_arnoldi`` where the delays written gave it no
       shortfall. OpenSTA's arnoldi read 0.6355 ps and ngspice 0.63550004 ps, so the writer, working on
       full values, marked a margin of −6e-5% unsafe, and the report, reading six digits back, found none.
     - blocks
     - The writer takes every margin and the ``unsafe`` column from the values as it writes them, to six
       significant digits, so the table agrees with itself and the report reads what the file holds.
     - ``tests/test_wire_estimate.py``: that row is written without ``sta_arnoldi`` unsafe and a margin
       of 0, and a miss in the sixth digit is written unsafe.
   * - R35
     - Found while the combinational study was built: the characterisation drove one cell at a time, and
       each step of a cell (its grid, each round of unseen points, each split) waited for its last run
       before the next began, so the workers stood idle at the tail of every step. The release run of
       ``784d9fa`` kept its 2 workers busy 91% of the time; 81 cell corners on 8 workers would each pay that
       tail several times over.
     - cost
     - Every cell at every corner runs side by side: each round takes the next request of every cell, and
       all their runs go to one pool, costliest first. A cell's runs are those it would make alone.
     - The combinational run ``20261221T124015Z-35b0604``: 8 workers busy 94.5% of its 6276.4 s. ``tests/test_release.py``: totals by cell and corner
       from characterisers that run side by side; CI's ``[[rebuilt]]`` item holds the release Liberty,
       characterised side by side, equal byte for byte to the committed files made one cell at a time.
   * - R36
     - Found by probe while any combinational function was built: ``sg13g2_ebufn_2`` passed the function
       reader as a one-output cell, its ``three_state`` ignored, and would have been characterised as a
       buffer that always drives; ``sg13g2_tiehi`` has no input and stopped with an ``IndexError``.
     - wrong
     - ``CellRefused`` names the cell and the reason: a flip-flop, latch or state table, a three-state
       output, a pin that is neither input nor output, more than one output, an output without a function
       or no input. Every cell of a study is read before the first run.
     - ``tests/test_functions.py``: ebufn_2 and dfrbp_1 are refused by name, and a study of inv_4 and either
       of them runs nothing and writes nothing.
   * - R37
     - Once cells run side by side, a cell's wall-clock seconds in ``characterisation.json`` no longer
       measure that cell: they would span every cell of its rounds.
     - wrong
     - Each transition deck prints ngspice's elapsed time after its set-up and after its last point
       (``rusage totalcputime``), and the report sums per cell and corner the set-up and transient seconds
       of its runs' logs. The run's own wall-clock seconds and worker count stay, for the whole run.
     - ``tests/test_run_cut.py``: the two times of a log by hand, and a log with none, one, three, a garbled
       or a non-finite time, or the two out of order, fails.
   * - N12
     - Running each input edge alone removes the crossing that the planted xor2 path fault needs. With one
       edge a run, each pin crosses once, so a wrong sense would fail its measure and the run, and a fault
       would be caught by a crash.
     - blocks
     - Each path run starts from its own DC point with ``in`` at the level before its first edge, makes that
       edge and then the opposite one, and the correlation reads the first. A wrong sense then reads a real
       crossing of the opposite edge, later in the same run.
     - ``tests/test_edge_runs.py``: hand-made crossings of two runs, each edge read from its own run, and a
       wrong xor2 sense reading the later crossing with a large error and no exception; a pin missing a
       crossing, or making the same edge first in both runs, fails with the path named.
       ``tests/test_path_files.py``: the rise-first deck starts at 0 V and the fall-first at VDD, each with
       its edge at 20 ps, and both measure every pin both ways. signoff's ``faults`` on
       ``tests/faults/xor2_path_edge_swap.patch``: −85.36% at tt and −86.24% at ss, every run succeeding.
   * - N13
     - The characteriser measured each rising input from the DC operating point and each falling input
       after a rise in the same instance, so stack nodes that nothing drives carried the rise's charge into
       the fall. With the Liberty of ``6d53283``, a one-instance deck from DC read the a21oi_2 A1 rising
       output at ss 3.87 ps slower than the table at slew 0.3 ns and 50 fF (382.85 against 378.98 ps), and
       the mux2_1 A0 falling output (A1 = S = 0) at tt 4.42 ps slower (326.83 against 322.41 ps). The same
       values on a rising input agreed within 0.31 ps.
     - wrong
     - Each transition run holds two instances for every side state and load, one on a rising and one on a
       falling source, both from the DC operating point, so every edge is measured from the quiet state. The
       committed Liberty of both corners was written afresh. Its largest timing change is +14.12 ps (3.31%)
       on mux2_1 A1 (A0 = 0, S = 1) at tt, at the largest slew. a21oi_2, mux2_1 and xor2_1 moved by 6.3 to
       14.1 ps at both corners, and inv_4, buf_8 and nand3_1 by at most 1.98 ps (``doc/results.rst``).
     - ``tests/test_dc_start.py``: at slew 0.3 ns and 50 fF, the a21oi_2 A1 slews at ss and the mux2_1 A0
       delays and slews at tt, both input edges, within 0.5 ps of a one-instance deck from DC. The a21oi_2
       delays there read 0.75 ps (input rise) and 0.53 ps (input fall) low through bilinear interpolation,
       while the grid point above agrees within 0.5 ps; they are strict expected failures, listed as
       ``miss:n13:a21oi_2_ss_delay``. ``tests/test_simulation.py``: both
       sources start at their DC level and each instance measures one edge.
   * - N14
     - Most of a short characterisation run was ngspice start-up. At tt the a21oi_2 row at slew 0.1353 ns
       was 16 runs of 10 instances, one load each, because its loads fell into separate bands; as 16
       processes on one core they took 12.8 s, and as one deck that parses once and sets each load with
       ``alter`` 5.5 s. ngspice's ``rusage all`` on an inv_4 run of 12 instances gave 0.28 s of netlist
       loading, subcircuit expansion and parsing against a 0.40 s transient.
     - cost
     - One run holds a list of points of one cell and corner, and its ``.control`` block runs one transient a
       point after setting both ramps and every load with ``alter``, so the circuit is parsed once a run.
     - ``tests/test_simulation.py``: one run of three loads (1 fF, 0.36 pF and 0.6 pF) at 1.263 ns agrees
       with three one-point decks within 0.001 ps on every delay and slew and within 0.01% or 1e-18 C on
       every charge. The cold characterisation before and after, side by side, in ``doc/results.rst``.
   * - N15
     - The costly rows are bound by their transients, not by start-up. mux2_1 at tt and 1.263 ns went from
       45.3 to 31.0 s as one deck, a21oi_2 at 1.263 ns from 16.8 to 11.2 s, and start-up is about 0.6 s of
       the 31 s mux2_1 loop, so the whole characterisation cannot gain much more than 1.5 times this way.
     - cost
     - The order asks for the ratio as measured. The 10-minute goal moves to a later order that cuts
       transient work.
     - The cold characterisation before and after, side by side, per cell, in ``doc/results.rst``.
   * - N16
     - Only whole rows would share a process. Run as first written, a21oi_2 at tt makes 80 runs, 37 of one
       load and 27 of two, because split columns and unseen points come one or two loads a slew.
     - cost
     - A run holds any list of points, slews too, since ``alter`` sets the ramps as well as the loads. Each
       batch of points is cut into runs by a fixed cost a run (25,000 instance time steps), never by the
       number of workers, dealing the points costliest first to the cheapest run so far, so the cache holds
       for any ``--jobs``. A point that has not settled is run again alone.
     - ``tests/test_run_cut.py``: a batch of unequal points gives runs whose costs differ by less than its
       costliest point, and the same decks in either order and for one or two workers; a cost a run just
       over and just under a third of the batch gives three and four runs; the grid of every cell of the
       release study at tt and ss gives at least four runs. ``tests/test_simulation.py``: two slews at one
       load in one run agree with their one-point decks as in N14.
   * - N17
     - A load set by ``alter`` differs in the last bit from the same value in the netlist. a21oi_2 at tt and
       1.263 ns, one deck of 1 fF, 0.36 pF and 0.6 pF against three one-load decks: every delay and slew
       equal, but the supply charge of pin A2 at 0.36 pF read −1.55208e-17 against −1.55334e-17 C (0.081%).
     - blocks
     - Every transient sets its ramps and loads with ``alter``, the first one included, and the netlist holds
       placeholders. Charges are compared within 0.01% or 1e-18 C, whichever is larger.
     - ``tests/test_simulation.py``: three points read exactly the same in forward and reverse order and
       each alone; the second simulations of N14 and N16 hold charges within 0.01% or 1e-18 C.
   * - N18
     - ngspice's ``tran`` command of the control language copies every option of the circuit's
       ``.options`` into the analysis it makes except ``minbreak`` (with ``delmin``, which is recomputed, and
       ``oldlimit``). The mux2_1 point of R20 at ss, slew 0.446175 ns and 61.575 fF, in the loop deck with
       its ramps starting 20 ps after the operating point, stopped with "Timestep too small" at 20 ps
       with ``.options minbreak=10f`` in the deck, and also after ``option minbreak=10f`` in the control
       block or a first ``run`` of the deck's own ``.tran``. The order asked for minbreak to stay.
     - blocks
     - The transition deck drops ``minbreak``, where it did nothing, and its ramps start at t = 0, right
       from the operating point, so no step has to land on their first corner. The same point then runs,
       with every delay and slew within 0.5 fs of the late ramps under ``.tran`` and ``run``. The end of each ramp is still reached
       by the solver's own steps, and a stall there would fail its run with the point named. The path and
       playback decks keep ``.tran``, ``run`` and ``minbreak``.
     - ``tests/test_simulation.py``: the point runs with its ramps from t = 0, stops under ``tran`` with
       its ramps 20 ps later and ``minbreak=10f`` in ``.options``, and runs under ``.tran`` and ``run`` with
       the same late ramps, every delay and slew within 0.01 ps of the first. A probe of 200 random points
       of mux2_1 at ss, outside CI, stalled on none, with the ramps from t = 0 or 20 ps later.
   * - N19
     - OpenSTA 3.1.0's ``dmp_ceff_two_pole`` puts 0 ps on every wire of a detailed SPEF, in ``report_edges``
       and in the path report alike. On 280.7 µm of Metal2 from buf_8 into an inv_4, whose Elmore delay is
       24.9 ps and whose ngspice delay is 23.5 ps rising at tt, it gave 0 on both edges. It gave 0 on
       every sink of the sweep and on 176 of the 181 path-set sinks at tt (179 at ss); on the other five, all
       in p16 and p17, it gave ``dmp_ceff_elmore``'s value to the last digit, the calculator that the script
       sets before it. The two-pole path figure (−49.90% at tt) is thus mostly the error of the cells
       alone.
     - wrong
     - The calculator's column stays in the wire-estimate report and its path figure stays ungated; both are
       named as wireless in ``doc/results.rst``.
     - ``tests/test_sweep.py``: the 280.7 µm point with our own Liberty, 0 ps from ``dmp_ceff_two_pole`` and
       above 0 from ``dmp_ceff_elmore`` and ``arnoldi``.
   * - N20
     - ``arnoldi`` in OpenSTA 3.1.0 puts 0 ps on the shortest wires: 10 µm of Metal4 and of Metal5 in the
       sweep, 0.06 to 0.07 ps in ngspice at tt and ss, where ``dmp_ceff_elmore`` gives 0.08 to 0.09 ps.
     - wrong
     - Reported with its margin of −100%, ungated.
     - ``tests/test_sweep.py``: buf_8 into 10 µm of Metal4 at ss, 0 ps from ``arnoldi``.
   * - N21
     - ``dmp_ceff_elmore``'s wire delay with our own Liberty reads high on the sweep's shortest wires: +33.14%
       at tt and +38.20% at ss, on 10 µm of Metal5 from buf_8 (0.0843 ps against 0.0610 ps at ss). On 10 µm
       of Metal2 from buf_8 at tt it gave 0.342 ps, R_w (C_w / 2 + C_pin) with our inv_4 A capacitance of
       12.67 fF, the charge of one full swing; ngspice's 0.260 ps would take 9.4 fF. It is still +22.88% at
       135.9 µm of Metal5 at ss. On the long wires it reads low, to −12.51% at tt (1409.1 µm of Metal4 from
       inv_4, −15.33 ps) and −12.41% at ss (the same length from buf_8), and by −129.27 ps (−9.89%) on
       4855 µm of Metal4 from inv_4 at ss.
     - wrong
     - None yet; ``sta_wire_error_pct`` is a stretch row, and the miss stands on ``signoff/pending`` as
       ``miss:sta_wire:sweep``.
     - ``tests/test_sweep.py``: buf_8 into 10 µm of Metal5 at ss, timed with the committed Liberty and
       simulated, within 10% is a strict expected failure.
   * - N22
     - The own-Liberty path errors hide stage errors that cancel. At tt, p22 with the input rising is
       −6.38%, and its u2 buf_8 A cell part alone is −47.15 ps (−25.02%), with a slew at its input of
       248.9 ps in OpenSTA against 304.2 ps in ngspice, out of nand3_1 B into a Metal3 net with three load
       inverters. The largest cell part of the set is −100.19 ps (−32.09%) at p05 u2 buf_8 A, where the
       path gate holds 10% and the order's aim for a stage is 2%.
     - wrong
     - The report splits every own-Liberty path into its stages' cell and wire parts, each with its slew in,
       and names the part behind the worst path. The miss stands on ``signoff/pending`` as
       ``miss:stage_split:cell_part``.
     - ``tests/test_report.py``: the parts add up to the path's error, a split off by 0.02 ps fails, the
       largest part is picked in both orders, and a first input pin that lags ``in`` fails.
   * - N23
     - Found by reasoning while the sweep was built: its lengths are fixed in the study, and a kit or OpenSTA
       that moved the limit of N6 would leave a point beyond max_transition in the sweep, so the next cell
       would read off its tables.
     - wrong
     - Each point is held to the rule of N6 at every corner when the run starts, and a layer's sweep of one
       driver ends before its first illegal point, which ``lirac paths`` prints. The committed longest
       lengths are tested against the rule.
     - ``tests/test_sweep.py``: a Metal2 sweep to 3000 µm is cut at 2592 µm for inv_4 and at 2700 µm for
       buf_8, and each layer's last length is legal for both drivers where 1% more is not for inv_4.
   * - N8
     - OpenSTA 3.1.0 keeps a reduced net's pi model under the rising edge only. With buf_8 into 2000 µm of
       Metal4 and an inv_4, the reduced SPEF read alone gives the falling wire 0 ps and the falling path
       0.128 ns at tt, against 0.390 ns with the detailed SPEF, with no warning.
     - wrong
     - After ``read_spef``, the pi run sets every driver's pi and every sink's Elmore delay with
       ``sta::set_pi_model`` and ``sta::set_elmore``, which set both edges (R29); ``time_path.tcl`` says why.
     - ``tests/test_pi_model.py``: the falling path with the commands within 1% of the detailed one (0.388
       against 0.390 ns), its wire short by the sink pin's range alone (R30), and the reduced SPEF read alone
       dropping the falling wire; the reduced SPEF of a path is read with no warning.
   * - N9
     - D2M judged against a 50% point that the deck's 1 ps ramp moves (R28), and a bound that no figure
       held: since μ2 ≥ μ1², D2M ≤ √2 ln 2 Elmore = 0.980 Elmore on every RC tree, so a moment off by its
       factor of 2 would put D2M above it and pass every gate.
     - wrong
     - D2M is judged against the exact t50 of the eigen solver (``d2m_error_pct`` and ``d2m_nearer_pct``,
       stretch rows), and ``d2m_over_bound_count``, the sinks above 0.980 Elmore, is a spec row at 0. The
       planted fault ``d2m_second_moment`` returns m2 where μ2 belongs.
     - ``tests/test_wire_check.py``: a sink just past the bound counts and one just inside does not, in both
       orders; with the planted fault every D2M reads √2 long and the count is above 0, where the release
       set's is 0; signoff's ``[[fault]]`` of the same patch.
   * - N10
     - A single R and C gives C2 = y1 − y2²/y3 of −2e-25 F by rounding, and a pi model that clipped or wrote
       it would hide a real error of the same sign.
     - blocks
     - ``reduce.pi_from_moments`` writes a C2 within ±1e-9 y1 as 0 and refuses a more negative one, a
       negative R1 or C1 and any non-finite element, with the net named. A net with no capacitance beyond a
       resistor is written as its lumped load, ``*C2_R1_C1 C 0 0``.
     - ``tests/test_reduce.py``: C2 at 0.9e-9 y1 either side is 0, at −1.1e-9 y1 refused; raw moments of a
       negative R1 or C1 and non-finite ones refused; ``tests/test_pi_model.py``: a single R and C gives C2 = 0,
       and a net of capacitance alone is written as a lumped load.
   * - N24
     - The pi run, moved to our own Liberty, read −11.43% at tt and −11.25% at ss on p22 with the input
       rising, past the 10% gate, and 5.89% faster than the detailed run of the same Liberty. Its pi models
       and Elmore delays held the shipped Liberty's pin capacitance, the trees' (R30), where OpenSTA loads
       the detailed SPEF with our own Liberty's pins: inv_4 A is 12.67 fF there and 11.22 fF shipped, and
       p22's first net drives three load inverters besides nand3_1 B.
     - blocks
     - The pi models and Elmore delays of the pi run, and the reduced SPEF, take their pins from the Liberty
       that the run reads (``runs.own_pi_files``); the other runs keep the shipped pins. The pi run then
       reads −6.36% at tt and −6.17% at ss, within 0.10% of the detailed run (run
       ``20261221T024016Z-16d9069-dirty`` before the fix, run ``20261221T030746Z-550a67a`` of the ``.ci/run``
       of ``550a67a`` after it).
     - ``tests/test_pi_model.py``: the own pi's capacitance is the wire's and our Liberty's pins, and
       OpenSTA's own reduction of the detailed SPEF with our Liberty equals it within 0.5%.
   * - N25
     - Found by reasoning while the moments were moved to linear passes: a net whose moments give no
       capacitance beyond a resistor has y2 = y3 = 0, and C1 = y2²/y3 is then 0/0.
     - blocks
     - Such a net is its lumped load (N10); one of y2 and y3 zero without the other is refused.
     - ``tests/test_reduce.py``: the lumped load of a net with capacitance on its driver pin alone, and
       y3 = 0 with y2 below zero refused.
   * - N26
     - The pi played back behind its driver misses the limit of 5% or 2 ps on one net: p03 n1, buf_8 into a
       branched Metal2 net 725 and 869 µm to its sinks, whose driver slew reads −9.64% rising at tt
       (53.96 ps against 59.72 ps). Three moments can't hold the fast first step at a strong driver's pin.
     - wrong
     - None yet; ``pi_playback_miss_count`` is a stretch row, and the net stands on ``signoff/pending`` as
       ``miss:pi_playback:p03_n1``.
     - ``tests/test_playback.py``: the limit just past and just inside 5% and 2 ps, misses listed by net, and
       1500 µm of Metal2 from buf_8 apart from its pi.
   * - N30
     - A cell left out of a written Liberty breaks the Yosys mapping: the tt Liberty without sg13g2_xor2_1
       stops Yosys on the 4-bit ALU with "Module \\sg13g2_xor2_1 ... is not part of the design", because
       ``abc -g NAND,XOR,MUX,AOI3`` and the fixed techmap named five cells. A cell that misses at one corner
       would then fail CI through the mapping test.
     - blocks
     - ``lirac/formats/mapping.py`` builds the ``abc -g`` list and the techmap from the cells that the
       Liberty holds: XOR, MUX and AOI3 are dropped with their cell. NOT (inv_4) and NAND (nand3_1) are
       needed by every mapping, so a Liberty without one is refused with ``MappingMiss`` naming the cell,
       and that corner's mapping is a listed miss tied to the cell's ``present`` row.
     - ``tests/test_mapping.py``: the tt Liberty without xor2_1 maps the 4-bit ALU with no xor2_1 and
       proves it equal; without inv_4 it is refused naming inv_4, before Yosys runs. ``tests/test_liberty_writer.py``: each committed Liberty maps and proves equal, or its refusal
       names the missing cell and ``signoff/pending`` holds that cell's ``present`` row.
   * - N31
     - The combinational study's budget was half the cost. The plan took 20 s per side state and corner,
       but the cost grows with a cell's devices too: mux2_1 took 25.8 s per state and corner and inv_4
       7.5 s, and mux4_1 has 26 devices against mux2_1's 12. One run of all 128 mux4_1 instances takes
       about 7 s to load and parse and carries one point at the cost per run, so a point a run would add
       about 12 minutes a corner of set-up alone.
     - cost
     - The budget by devices times instance steps, and a cell's side states cut into groups of at most 8
       before its points are cut into runs, so that a mux4_1 run holds 16 instances and several points.
       Each cell's set-up and transient seconds are read from its runs' logs (R37). A probe
       outside the study, two mux4_1 points at tt (slew 0.3294 ns, the fifth and sixth loads of the grid)
       run four ways at once on this 8-core host, gave 8.5 s of set-up and 110.3 s of transients as one
       run of 128 instances, 12.3 s and 81.3 s as 4 runs of 32, 12.7 s and 70.5 s as 8 runs of 16, and
       15.4 s and 62.1 s as 16 runs of 8: smaller runs cost less in transients too. 8 states keep the
       release cells' runs as they were.
     - The combinational run ``20261221T124015Z-35b0604``: set-up and transient seconds, instances a run, runs and instance
       transients per cell and corner in ``doc/results.rst``. ``tests/test_run_cut.py``: groups of at most
       8 in order, one group for each release cell, and mux4_1's grid rows cut into runs of 16 instances
       that hold every point once per group and at least three points a run on average.
   * - N27
     - The prima run falls back where a stage is quicker than the first index point. On the release set
       p09's u1 (a21oi_2 B1 after buf_8 and 26 µm of Metal2) sees 15.87 and 16.30 ps at tt in the
       own-Liberty run, below the timing grid's first slew of 18.6 ps, and the shipped ff inv_4 drives
       6.4 ps into 1 fF. On a small CCS test library ``prima`` at 15 ps returned dmp_ceff_elmore's
       numbers to six digits, and from 18.6 ps up it did not.
     - blocks
     - The current grid's slews start at 4 ps, below the fastest transition of every written Liberty
       (5.56 ps at ff), and end at the timing grid's last; its loads are the timing grid's first, last and
       three between. ``check_ccs_grid`` refuses a Liberty whose grid starts at or above its fastest
       transition or stops short of the timing grid, and the prima run checks every stage's slew and
       load against the vectors' span.
     - ``tests/test_ccs.py``: the grid of inv_4 at tt spans the timing grid and starts below the fastest
       transition, and grids just short in each axis, or starting at the fastest slew, are refused.
       ``tests/test_prima.py``: a slew just past either end of the span and a load just past either end
       fail the stage by name.
   * - N28
     - A current vector started at 1% of its peak drops the Miller charge. On inv_4 at tt with the input
       rising, integrated from its first sample as OpenSTA builds its voltage, such a vector gives
       1.105 C × VDD at 18.6 ps and 1 fF, 1.080 at 10 fF and 1.028 at 50 ps and 30 fF, and moves the 50%
       point by −0.94 to −2.44 ps; the output reaches 1.30 V.
     - wrong
     - Each vector starts where the output last crosses 0.1% of its swing, past the starting rail after
       the bump, and samples fourteen levels of the swing (``CURRENT_LEVELS``).
     - ``tests/test_ccs.py``: at the first slew and first load, at the timing grid's first slew and at a
       middle point, both edges integrate to C × VDD within 2%, and each played back in ngspice as a
       current source into the same load gives the measured delay within 1 ps and slew within 2 ps.
   * - N29
     - Equal digits against the dmp run do not find a fallback after the first stage. On a path of an
       inverter with current tables, a net and a copy without them, the second cell read 53.045 ps and
       79.041 ps under ``prima`` against dmp's 40.469 and 61.422 ps, and dmp_ceff_elmore at prima's own
       input slew into that stage (0.121987 ns) gives 53.045 and 79.041 ps to every digit.
     - wrong
     - The prima run checks per stage and edge the conditions under which ``prima`` runs: both current
       groups on every arc from the pin, ``VDD`` in ``voltage_map``, a SPEF net on the driver, and the
       slew and the load that ``report_net`` gives inside the vectors' span. A stage must also appear in
       OpenSTA's ``ccs_dcalc`` debug lines.
     - ``tests/test_prima.py``: the committed tt Liberty with n5's middle stage (u2, nand3_1 A) stripped
       of ``output_current_fall`` fails the run naming u2; the committed Liberty passes at every stage;
       each condition alone fails its stage by name.
   * - N32
     - The worst stages come from the receivers' load, which ``prima`` cannot fix. p05's and p22's n2
       are 15 to 22 µm long. Over twelve held-out paths the slew error is made at the driver pin (median
       −7.9%, 72 of 192 beyond 10%), while the growth along the net is off by a median of 0.1%. An
       inverter draws most of its Miller charge mid-edge: nand3_1 B into three inv_4 at tt slews 378 ps
       with 2 fF on each inverter's output, like a lumped 46 fF, where the pins' charge over the swing
       gives 38 fF. Raising every pin capacitance by 20% took the driver-pin slew median to −2.7% but put
       56 of 96 cell delays at tt beyond 5% and 2 ps (from 41) and the worst path at 6.8% (from 4.9%).
     - wrong
     - The pin capacitance stays the charge over the swing. The stage split under ``prima`` names each
       sink's slew error as made at the driver pin or along the net, and the receiver part is a finding
       on ``signoff/pending``.
     - ``tests/test_receivers_load.py``: nand3_1 B into three inv_4 over 22 µm of Metal3 at tt, ngspice
       against OpenSTA with our Liberty: with 2 fF on each inverter's output ngspice's driver-pin slew
       exceeds OpenSTA's by more than 10%, with 200 fF it does not. ``tests/test_prima.py``: p05's
       u2 buf_8 A cell part under ``prima`` within 5%, a strict expected failure.
   * - R38
     - Current vectors on the timing grid's loads leave ``prima`` interpolating across wide gaps. buf_8's
       timing grid holds nothing between 1 fF and 47.6 fF, and with loads of 1, 94, 187, 250, 312, 691
       and 2400 fF the prima run put p00 at tt 27.9% slow, its buf_8 cell part 93% slow, and prima gave
       buf_8 into 10 µm of Metal5 a 46 ps slew where dmp_ceff_elmore gives 18.5 ps.
     - wrong
     - Seven loads from the timing grid's first to its last, evenly on a log scale, each taken from the
       timing grid within 15% and simulated in a row of its own otherwise.
     - ``tests/test_ccs.py``: the loads of a four-point grid, a point 5% off taken and one 16% off not. The
       prima run of the release set.
   * - R39
     - The sampled current rings under the trapezoid rule after a 4 ps ramp into a large load. sg13g2_nand3_1
       at ss, 4 ps into 1.2 pF: the currents wander by 10% and change sign at the 99% and 99.9% levels,
       where the same run under Gear's method is smooth at the same cost.
     - blocks
     - The current grid's 4 ps row runs apart under ``method=gear``; its measures never enter the timing
       tables. A run that mixes such points with timing-grid points is refused.
     - ``tests/test_ccs.py``: the 4 ps row's deck carries ``method=gear``, a grid point's does not, and a
       mixed run is refused.
   * - R40
     - sg13g2_xor2_1 at ff (slew 0.174 ns, load 0.144 pF) dips 1.3 mV below its rail 100 ps before its
       own falling edge, so the first crossing of the first level came with a current of the wrong sign.
       Under a slow input (inv_4 at tt, 0.64 ns into 1 fF) the output creeps over 99.9% as the input
       ends its ramp, with a current of +0.49 nA, at the solver's noise.
     - blocks
     - The vector takes the last crossing of each level, and ends where its current has decayed to 0.1% of
       its peak. A vector whose times do not rise or whose currents change sign still fails its run.
     - The characterisation of the release cells at tt, ss and ff, where every vector is checked.
   * - R41
     - Twelve levels put the played-back slew 3.0 ps off at inv_4's middle point at tt (0.174 ns,
       0.259 pF, falling), and twenty made each committed Liberty 1.95 MB.
     - wrong
     - Fourteen levels: 1.3% of charge, 0.4 ps of delay and 1.9 ps of slew at most on the probe points.
     - ``tests/test_ccs.py``: charge and playback at three points, both edges.
   * - R42
     - OpenSTA 3.1.0 prints the pins of the nets that ``prima`` builds at ``ccs_dcalc`` debug level 3 only,
       and a report inside ``sta::redirect_string_begin`` takes the debug lines into its own file
       (``wires.prima.txt``).
     - blocks
     - The prima run finds the delays with ``sta::find_delays`` under level 3 before any report, then
       turns the debug lines off.
     - ``tests/test_prima.py``: the committed Liberty is timed by ``prima`` at every stage of n5.
   * - R43
     - CI took 3818 s against the 60 minutes, and 1935 s of it was the characterisation of six cells at
       three corners, mux2_1 and xor2_1 alone 69% of its ngspice time; the current tables and the prima
       run add to it.
     - cost
     - CI characterises a fixed sample afresh (``[characterise] sample``: inv_4, buf_8, nand3_1 and
       a21oi_2) and writes mux2_1 and xor2_1 as the committed Liberty holds them
       (``lirac characterise --committed liberty``). ``[[rebuilt]]`` compares the written Liberty with
       the committed one, signoff's arcs check simulates every cell of it again, and the full
       characterisation runs with ``make run``.
     - ``tests/test_release.py``: buf_8 taken from the committed tt Liberty as it stands, beside inv_4
       from its own runs, which reproduce the committed cell. ``tests/test_liberty_writer.py``: every
       committed Liberty reads back into the model that writes it again, byte for byte.
   * - R44
     - OpenSTA 3.1.0's ``prima`` drives the net by the current that the vectors give against the
       driver's voltage alone, interpolated in slew and load, so a coarse current grid shows as a slow
       input misread. With five slews (about a factor of 5 apart) by seven loads of the timing grid,
       inv_4 A after a 319 ps input read −55% in its cell part on p12 at tt and the worst path −19.4%;
       eight slews by five loads put p11 at +17.6%
       at ff and two more path edges beyond 10%. Seven slews by six loads leave p11's rising edge alone,
       +10.53% at tt and +16.81% at ff, whose first buf_8 sees 1.195 ns between the grid's 0.952 and
       2.507 ns.
     - wrong
     - Seven slews by six loads, each Liberty under 1.5 MB (1.47 MB at most). ``prima_path_error_pct`` is a
       stretch row while a path edge misses, and those that miss stand on ``signoff/pending`` as
       ``miss:prima:paths``.
     - The path run ``20261221T171728Z``: every other path edge within 10% at every corner.
   * - R45
     - Five a21oi_2 B1 stages into branched Metal2 read −13.85% at ss: tables made under straight ramps
       miss the RC tail of a net's edge.
     - wrong
     - Tables, signoff and ``in`` under one driver waveform, ``normalized_driver_waveform``.
     - ``case_path_error_pct``, run ``20261222T022557Z``.
   * - R46
     - The README's figures read as holding under case analysis alone, which merges switched-off
       arcs' slews (N5): xor2_1 paths held at A = 0 or B = 0 read slower.
     - wrong
     - The README names the gated run's disabled arcs.
     - README, "Sign-off".
