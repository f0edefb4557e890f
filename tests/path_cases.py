"""Paths built by hand for the path tests, and the release set that several test files share."""

import os
import subprocess
from functools import lru_cache
from pathlib import Path

from lirac import spice
from lirac.kit import Kit
from lirac.load import LOAD_CELL, LOAD_PIN
from lirac.paths import runs, timing
from lirac.paths.generate import Net, Path as TimingPath, Stage, Tap
from lirac.study import read_study
from lirac.wire.tree import Layer

ROOT = Path(__file__).resolve().parents[1]
RELEASE = ROOT / "studies/release.toml"

METAL2 = Layer("Metal2", 2.535, 0.169)
METAL3 = Layer("Metal3", 1.543, 0.183)
METAL4 = Layer("Metal4", 0.631, 0.166)
SECTION_UM = 50.0


def stage(number, cell, pin, output, sides=(), sense="negative_unate"):
    return Stage(f"u{number}", cell, pin, output, tuple(sides), sense)


def net(stages, k, layer, length_um, loads=0, shares=(), taps=()):
    """The net after stages[k], to the next stage's pin (or out) and to its load inverters."""
    driver = stages[k]
    if k == len(stages) - 1:
        name, own = "out", Tap("", "out", "")
    else:
        following = stages[k + 1]
        name, own = f"n{k + 1}", Tap(following.instance, following.pin, following.cell)
    sinks = (own,) + tuple(Tap(f"l{k}_{j}", LOAD_PIN, LOAD_CELL) for j in range(loads))
    return Net(name, Tap(driver.instance, driver.output, driver.cell), sinks, layer, length_um, SECTION_UM,
               tuple(shares), tuple(taps))


def three_stages():
    """inv_4, nand3_1 and xor2_1: a ladder, a branched net with two loads, and a ladder to out."""
    stages = (stage(0, "sg13g2_inv_4", "A", "Y"),
              stage(1, "sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 1))),
              stage(2, "sg13g2_xor2_1", "B", "X", (("A", 0),), "positive_unate"))
    nets = (net(stages, 0, METAL2, 100.0),
            net(stages, 1, METAL3, 300.0, loads=2, shares=(1.0, 1.0, 1.0, 1.0), taps=(1,)),
            net(stages, 2, METAL4, 60.0))
    return TimingPath("hand3", stages, nets, input_slew=0.1, load=0.01)


def slow_at_ss():
    """a21oi_2 A1, then xor2_1 A (B=0) and xor2_1 A (B=1), the middle xor2_1 driving a long Metal2 net.

    The middle net is 1450 um of Metal2 branched to the last xor2_1 and three load inverters. OpenSTA
    loads u1/X with 291.5 fF at tt (max_capacitance 300 fF), and the slowest slew on the net is 2.38 ns
    at tt and 3.63 ns at ss against a max_transition of 2.5074 ns, so the path is legal at tt only.
    """
    stages = (stage(0, "sg13g2_a21oi_2", "A1", "Y", (("A2", 1), ("B1", 0))),
              stage(1, "sg13g2_xor2_1", "A", "X", (("B", 0),), "positive_unate"),
              stage(2, "sg13g2_xor2_1", "A", "X", (("B", 1),), "negative_unate"))
    nets = (net(stages, 0, METAL2, 20.0),
            net(stages, 1, METAL2, 1450.0, loads=3, shares=(0.2, 1.0, 1.0, 1.0, 1.0), taps=(0, 0)),
            net(stages, 2, METAL2, 20.0))
    return TimingPath("slow_ss", stages, nets, input_slew=0.05, load=0.005)


@lru_cache(maxsize=1)
def release_set():
    """(study, kit, paths) of the release study; OpenSTA's legality runs are cached under build/sta."""
    # Read by a path relative to the working folder, as `lirac paths` names it: the study path goes
    # into every generated file, so only then are the OpenSTA runs of the command found in the cache.
    study = read_study(os.path.relpath(RELEASE))
    kit = Kit()
    paths, _ = runs.generate_set(study, kit)
    return study, kit, tuple(paths)


def sta_text(folder, files, liberty, top, commands):
    """The output of an OpenSTA script of our own on a path's files: the Liberty read, the design linked,
    then commands, one a line; a warning or error fails."""
    spice.require_tool("sta")
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (("path.v", files.verilog), ("path.spef", files.spef), ("path.sdc", files.sdc),
                       ("path.reduced.spef", files.reduced_spef), ("path.pi.tcl", files.pi_commands)):
        (folder / name).write_text(text)
    script = "\n".join([f"read_liberty {liberty}", "read_verilog path.v", f"link_design {top}", *commands, ""])
    (folder / "script.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-exit", "script.tcl"], cwd=folder, capture_output=True, text=True,
                            check=True)
    timing.check_log(result.stdout + "\n" + spice.DONE_MARK, folder)
    return result.stdout
