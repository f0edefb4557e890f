"""The receivers' load at a short net's driver pin, a finding that no pin capacitance removes (N32).

sg13g2_nand3_1 B drives three sg13g2_inv_4 over 22 um of Metal3 at tt. An inverter draws most of its
Miller charge while its own output swings, so with a light load on each inverter's output the
driver pin slews as if loaded by more than the pins' charge over the swing, and with a heavy one it
does not. OpenSTA takes the receivers' load from the pin capacitance alone, whatever the load beyond.
"""

import subprocess
from pathlib import Path
from string import Template

import pytest

from lirac import spice
from lirac.cells import waveform
from lirac.cells.transition import spice_number
from lirac.kit import Kit
from lirac.paths import timing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "liberty" / "lirac_sg13g2_tt_1p20V_25C.lib"
INPUT_SLEW_NS = 0.05
LENGTH_UM, OHM_PER_UM, FF_PER_UM = 22.0, 1.543, 0.183  # Metal3, as in the release study
LIGHT_FF, HEAVY_FF = 2.0, 200.0
SLOWER_PCT = 10.0

VERILOG = """module receivers (in, in_a, in_c, out1);
  input in, in_a, in_c;
  output out1;
  wire y, out2, out3;
  sg13g2_nand3_1 u0 (.A(in_a), .B(in), .C(in_c), .Y(y));
  sg13g2_inv_4 u1 (.A(y), .Y(out1));
  sg13g2_inv_4 u2 (.A(y), .Y(out2));
  sg13g2_inv_4 u3 (.A(y), .Y(out3));
endmodule
"""

SCRIPT = """source path_design.tcl
read_liberty $liberty
read_verilog receivers.v
link_design receivers
read_spef receivers.spef
set_input_transition $slew [get_ports in]
set_case_analysis 1 [get_ports in_a]
set_case_analysis 1 [get_ports in_c]
disable_constant_arcs
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out1] -format json -fields {slew} > rise.json
puts $done
"""


def spef():
    half = LENGTH_UM * FF_PER_UM * 1e-3 / 2
    resistance = LENGTH_UM * OHM_PER_UM
    return "\n".join([
        '*SPEF "IEEE 1481-1998"', '*DESIGN "receivers"', '*DATE "0"', '*VENDOR "lirac"', '*PROGRAM "test"',
        '*VERSION "0"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
        f"*D_NET y {2 * half:.6g}", "*CONN", "*I u0:Y O", "*I u1:A I", "*I u2:A I", "*I u3:A I",
        "*CAP", f"1 u0:Y {half:.6g}", f"2 y:1 {half:.6g}",
        "*RES", f"1 u0:Y y:1 {resistance:.6g}", "2 y:1 u1:A 0.001", "3 y:1 u2:A 0.001", "4 y:1 u3:A 0.001",
        "*END", ""])


@pytest.fixture(scope="module")
def opensta_slew(tmp_path_factory):
    """OpenSTA's falling slew at u0/Y with our own Liberty, in seconds."""
    spice.require_tool("sta")
    folder = tmp_path_factory.mktemp("receivers")
    (folder / "receivers.v").write_text(VERILOG)
    (folder / "receivers.spef").write_text(spef())
    (folder / "path_design.tcl").write_text(timing.script_text(timing.COMMON))
    (folder / "receivers.tcl").write_text(Template(SCRIPT).substitute(
        liberty=LIBERTY, slew=INPUT_SLEW_NS, done=spice.DONE_MARK))
    result = subprocess.run(["sta", "-no_init", "-exit", "receivers.tcl"], cwd=folder, capture_output=True,
                            text=True, check=False)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    timing.check_log(log, folder)
    found = timing.read_path((folder / "rise.json").read_text(),
                             ["in", "u0/B", "u0/Y", "u1/A", "u1/Y", "out1"], "rise.json")
    return found["u0/Y"][1]


def ngspice_slew(receiver_ff, root):
    kit = Kit()
    corner, header = kit.corner("tt"), kit.header("tt")
    vdd = corner.vdd
    edge = waveform.edges(header, INPUT_SLEW_NS * header.time_unit * header.slew_derate)["rise"]
    input_wave = " ".join(f"{spice_number(time)} {spice_number(volts)}"
                          for time, volts in waveform.volts(edge, 0.0, vdd))
    deck = Template((CASES / "receivers_load.sp").read_text()).substitute(
        receiver_load=spice_number(receiver_ff * 1e-15), corner=corner.name, models=kit.models,
        section=corner.section, cells=kit.cell_netlist, temp=spice_number(corner.temp), vdd=spice_number(vdd),
        input_wave=input_wave, wire_half=spice_number(LENGTH_UM * FF_PER_UM * 1e-15 / 2),
        resistance=spice_number(LENGTH_UM * OHM_PER_UM), stop=spice_number(4e-9), max_step=spice_number(1e-12),
        slew_from=spice_number(header.slew_upper_fall * vdd), slew_to=spice_number(header.slew_lower_fall * vdd),
        done=spice.DONE_MARK)
    values = spice.Run(deck, kit, root=root, expect=["slew"]).execute()
    return values["slew"] / header.slew_derate


@pytest.mark.parametrize("receiver_ff, slower", [(LIGHT_FF, True), (HEAVY_FF, False)])
def test_driver_pin_slews_with_the_receivers_load(opensta_slew, tmp_path, receiver_ff, slower):
    measured = ngspice_slew(receiver_ff, str(tmp_path))
    excess = 100.0 * (measured - opensta_slew) / opensta_slew
    assert (excess > SLOWER_PCT) == slower, (f"{receiver_ff} fF on each inverter: ngspice {measured * 1e12:.1f} ps, "
                                             f"OpenSTA {opensta_slew * 1e12:.1f} ps, {excess:+.1f}%")
