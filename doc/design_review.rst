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
R17 to R20 were found while the side-state cells were built. A part that is not
built yet names the pending row that holds it, and its test comes with the part.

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
     - Path correlation, not built (``unbuilt:paths``).
   * - R2
     - Sink pin capacitance counted twice, in the tree and by the real gate in the path deck
       (5.4% at tt on a nand3_1, xor2_1, inv_4 path).
     - wrong
     - Tree nodes hold wire capacitance only; Elmore and the SDF add the pin's, SPEF and the path deck never do.
     - Path correlation, not built (``unbuilt:paths``).
   * - R3
     - The closed form without its load term, and the moment integrated from t = 0, fail correct trees.
     - blocks
     - RC N(N+1)/2 + N R C_L, and the first moment as the integral of v_root − v_node.
     - Wire-model check, not built (``unbuilt:wires``).
   * - R4
     - The wire-estimate report set 0.38 r c L² beside a driven, loaded net, so every row read unsafe.
     - wrong
     - Each estimate beside the quantity it estimates.
     - Wire-estimate report, not built (``unbuilt:wire_report``).
   * - R5
     - Input charge read from the one source that drives every instance gave 21 times the pin's capacitance.
     - wrong
     - 0 V sense sources in series with each instance's input and supply.
     - ``tests/test_simulation.py``: inv_4's input capacitance from 13 instances equals that from one within 1%.
   * - R6
     - The SDF run cannot meet 10% on legal long nets (13 to 15% slow at ss on 2000 µm of Metal2).
     - blocks
     - The 10% gate holds the SPEF run; the SDF run is reported with a stretch row.
     - Path correlation, not built (``unbuilt:paths:sdf_run``).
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
     - Path correlation, not built (``unbuilt:paths:endpoint_out``).
   * - I2
     - The wire-estimate report's exact t50 came from a ladder with each section's capacitance at its far end,
       which reads slow (the lesson's 3-section line gives 4.50 µs against 0.38 R_t C_t = 3.42 µs, and 10
       sections give 0.416 R_t C_t), so nearly every row of 0.38 r c L² would be marked unsafe.
     - wrong
     - The two t50 reference columns solve the line as at least 10 pi sections, half of each section's
       capacitance at each end.
     - Wire-estimate report, not built (``unbuilt:wire_report:t50_reference``).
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
   * - R17
     - With the step from the quickest edge, a run that holds every load of a slew takes the step of the
       lightest load over the window of the heaviest. mux2_1 at tt, one run per pin and slew, took 895 s on 2
       workers against 105 s with the fixed step (the lever study in ``doc/results.rst``).
     - cost
     - One run holds every pin and side state at one slew, and the loads of that slew are cut into bands whose
       expected transitions span at most a factor of 2, each band a run of its own (``doc/method.rst``,
       "Transition runs"). Runs are started longest first.
     - The lever study in ``doc/results.rst``.
   * - R18
     - A window of the ramp plus four times the shipped delay plus transition holds about twice the settling
       an output needs, and with the finer step every point of it costs.
     - cost
     - The ramp plus twice the shipped delay plus transition; the doubling of an unsettled window stays.
     - The lever study in ``doc/results.rst``; ``tests/test_simulation.py``: an unsettled window is doubled,
       and a run unsettled after the last doubling fails.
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
     - ``.options minbreak=10f`` in the transition deck.
     - ``tests/test_simulation.py``: the mux2_1 deck runs, and fails as before without the option.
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

