# Lirac

Lirac (Ladder and Interconnect RC Correlator) is the kit our library team runs before each IHP sg13g2_stdcell release. It characterises cells of the ihp-sg13g2 kit into Liberty from its own ngspice runs, and will go on to ask whether OpenSTA's path delays through real RC nets agree with ngspice at transistor level.

This release characterises six cells at the tt and ss corners: sg13g2_inv_4, sg13g2_buf_8, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1 and sg13g2_xor2_1, with a conditional arc for every side state of the multi-input cells. Yosys maps a 4-bit ALU onto each written library and proves it equal to its source. The written libraries are committed under `liberty/`, and their figures are in `doc/results.rst`. What is not built yet stands in `signoff/pending`.

## Set-up

```
make run     # characterise the default study, studies/release.toml, into build/lib/
make test    # pytest, the characterisation, the sign-off and the pending check, as CI runs them
```

Both create `.venv` and install Lirac into it. They need `PDK_ROOT` to hold ihp-sg13g2, and ngspice, OpenSTA (`sta`), Yosys and `signoff` on PATH. `.ci/run` checks for these tools and stops with the missing tool's name.

## Sign-off

`signoff` is a tool the project needs: `make test` runs `signoff run signoff/lirac.toml` on what it has just built. Only a last line of `SIGNOFF PASS` is signed off. Its verdict covers the checks it makes. The parts not built yet stand in `signoff/pending` under keys of the project's own, and while that list holds a row no release is cut.

## Documents

| File | Contents |
|---|---|
| `doc/method.rst` | the characterisation method |
| `doc/results.rst` | measured figures, each with the run that made it |
| `doc/design_review.rst` | the review table: failing cases, their fixes and the tests that cover them |

Lirac is licensed GPL-3.0-or-later.
