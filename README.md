# Lirac

Lirac (Ladder and Interconnect RC Correlator) is the kit our library team runs before each IHP sg13g2_stdcell release. It characterises cells of the ihp-sg13g2 kit into Liberty from its own ngspice runs, and asks whether OpenSTA's path delays through real RC nets agree with ngspice at transistor level.

This release characterises six cells at the tt, ss and ff corners: sg13g2_inv_4, sg13g2_buf_8, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1 and sg13g2_xor2_1, with a conditional arc for every side state of the multi-input cells, and CCS current tables (`output_current_rise` and `output_current_fall`) on every arc. Each ngspice run parses a cell once and then runs one transient for each of its points. Yosys maps a 4-bit ALU onto each written library, through plain gates and a techmap built from the cells that library holds, and proves it equal to its source. The written libraries are committed under `liberty/`, and their figures are in `doc/results.rst`. The combinational study characterises one cell of each of the 27 logic functions of the kit's combinational cells at the same three corners, outside CI: in run `20261221T124015Z-35b0604` every one of the 81 cell corners met the bound and `signoff run signoff/combinational.toml` ended in SIGNOFF PASS, and the kit's shipped tables lie 0.87% to 6.03% from ours at the median, cell by cell (`doc/results.rst`, "The combinational study").

A seeded set of 24 paths of three to five stages, with a ladder or branched RC net after every stage, and four hand-drawn cases are timed by OpenSTA from Liberty and SPEF and simulated by ngspice with the same R and C, at tt, ss and ff (`doc/paths.rst`). With the Liberty that Lirac wrote, the worst whole-path error over the set, and over the cases, must be within 10%. The tables are characterised, signoff simulates them again, and the path decks drive their input, under one driver waveform, a ramp through one RC pole, that each Liberty names in its `normalized_driver_waveform` (`doc/method.rst`, "Driver waveform"). The same paths are timed with the kit's shipped Liberty too, and each path on which the shipped tables miss 10% is a finding for the kit, listed in `signoff/pending` with its worst stage. The wire check holds our Elmore engine, which also writes the paths' SDF, to the first moment that ngspice measures on 50 seeded trees and 10 ladders, within 1% (`doc/wires.rst`). A second SDF carries the D2M delay of each sink, ln 2 m1² / √m2 from the first two moments, held on the wire check's trees to the bound of 0.980 Elmore. A further run times the paths and the length sweep with our own Liberty's current tables under OpenSTA's `prima` calculator, checks that `prima` itself timed every stage, and is held to the same 10% (`prima_path_error_pct`): in run `20261222T022557Z` it reads +11.60% at tt, +8.56% at ss and +13.02% at ff, within 10% on every path edge but four, which stand on `signoff/pending`, and beyond 1000 µm its wire delays are within 5.4% of ngspice where dmp_ceff_elmore reads up to 12.2% low. A third run times the paths with our own Liberty and a reduced SPEF, each net's pi model from three admittance moments with its Elmore delays, and is held to the same 10%; each pi is also played back in ngspice against the whole net behind its own driver. The wire-estimate report sets 0.38 r c L², the loaded-line form, Elmore, D2M and OpenSTA's own wire delay (three delay calculators, with our own Liberty) beside the delay each of them estimates, for every sink of the path nets and for a length sweep on each layer from 10 µm to the longest length legal at ss, and names the shortest length on each layer where each estimate falls short; it also splits each own-Liberty path error into its stages' cell and wire parts. What is not built yet, and each figure not yet met, stands in `signoff/pending`.

## Set-up

```
make run     # characterise the default study, studies/release.toml, into build/lib/, and run its path set and wire check
make test    # pytest, the characterisation of the study's sample, the path set, the wire check, the sign-off, the report and the pending check, as CI runs them
```

`make library` runs the combinational study outside CI: one cell of each of the 27 logic functions of the kit's combinational cells (`studies/combinational.toml`) at tt, ss and ff, characterised into `build/combinational/<corner>/`, signed off by `signoff run signoff/combinational.toml`, and reported by `lirac library-report`, which writes `reports/<run-id>/combinational.md` and the committed summary `doc/combinational.json`. `JOBS=8 make library` sets the local workers. With `SCHEDULER=ADDRESS` (`lirac characterise STUDY --scheduler ADDRESS`) the runs go through joblib's Dask backend to a `dask.distributed` scheduler instead, with `build/spice` on a path that every worker reads; the runs and the Liberty are the local pool's. CI characterises the fixed sample of `studies/release.toml` afresh (inv_4, buf_8, nand3_1 and a21oi_2, `[characterise] sample`) and writes mux2_1 and xor2_1 as the committed Liberty holds them (`lirac characterise studies/release.toml --committed liberty`), so that signoff's `rebuilt` check compares the written Liberty with the committed one and its `arcs` check simulates all six cells again; `make run` characterises all six.

Both create `.venv` and install Lirac into it. They need `PDK_ROOT` to hold ihp-sg13g2, and ngspice, OpenSTA (`sta`), Yosys and `signoff` on PATH. Within the venv, `lirac paths STUDY` runs the path set alone, `lirac bench paths --corner tt` prints its sign-off figures, `lirac wires STUDY` and `lirac bench wires` do the same for the wire check, and `lirac report` writes `reports/<run-id>/` with a summary, histograms and the tables `wire_estimate.csv` and `stage_split.csv`. `.ci/run` checks for these tools and stops with the missing tool's name.

## Sign-off

`signoff` is a tool the project needs: `make test` runs `signoff run signoff/lirac.toml` on what it has just built. Only a last line of `SIGNOFF PASS` is signed off. Its verdict covers the checks it makes. The parts not built yet stand in `signoff/pending` under keys of the project's own, and while that list holds a row no release is cut.

Use case 1's 10% is met with Lirac's own Liberty in the gated run, which after `read_sdc` disables every arc that the tied side inputs switch off (`doc/paths.rst`, "OpenSTA"): the worst path reads −5.33% at tt, +5.75% at ss and −6.54% at ff, and with each net reduced to its pi model −5.33%, +5.69% and −6.54%; over the four cases, among them chains of sg13g2_a21oi_2 into 1500 µm of branched Metal2, the worst reads +3.04% at tt, +4.01% at ss and −4.56% at ff (run `20261222T022557Z`, `doc/results.rst`). They are not figures of case analysis alone, under which OpenSTA merges the slews of the switched-off arcs into each output (N5), and paths through xor2_1 held at A = 0 or B = 0 read slower. With the kit's shipped Liberty every path is within 10% too, worst +9.99% at ss on p09, and the shipped slews that the N5 case names are within 10% of ngspice, so no `kit:` row stands on `signoff/pending`.

## Documents

| File | Contents |
|---|---|
| `doc/method.rst` | the characterisation method |
| `doc/paths.rst` | the path correlation: the path set, its files, the OpenSTA and ngspice runs and the gate |
| `doc/wires.rst` | the wire check: the Elmore engine, the exact solver, the tree set and its gate; the wire-estimate report |
| `doc/results.rst` | measured figures, each with the run that made it |
| `doc/combinational.json` | the summary of the last combinational run, written by `lirac library-report`, that `lirac pending --check` holds the list to |
| `doc/design_review.rst` | the review table: failing cases, their fixes and the tests that cover them |

Lirac is licensed GPL-3.0-or-later.
