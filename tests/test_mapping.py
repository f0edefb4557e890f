import pytest

from lirac.formats.mapping import GATES, TECHMAP, MappingMiss, abc_gates, library_cells, map_design, techmap, usable
from lirac.spice import SpiceError
from test_liberty_writer import CELLS, LOGIC_CASE, PROVEN, TYPICAL, complaints, cut_cell

LIBERTY = "lirac_tt.lib"
XOR = "sg13g2_xor2_1"


# Gate list and techmap

def test_every_gate_with_every_cell():
    gates = usable(set(CELLS), LIBERTY)
    assert abc_gates(gates) == "NAND,XOR,MUX,AOI3"
    text = techmap(gates)
    assert text.count("endmodule") == len(GATES)
    for gate in GATES:
        assert f'techmap_celltype = "{gate.celltype}"' in text
        assert f"{gate.cell} _TECHMAP_REPLACE_" in text
    assert "sg13g2_nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(B), .Y(Y));" in text


def test_xor_is_dropped_without_its_cell():
    gates = usable(set(CELLS) - {XOR}, LIBERTY)
    assert abc_gates(gates) == "NAND,MUX,AOI3"
    text = techmap(gates)
    assert text.count("endmodule") == len(GATES) - 1
    assert "$_XOR_" not in text
    assert XOR not in text


@pytest.mark.parametrize("absent", [["sg13g2_inv_4"], ["sg13g2_nand3_1"], ["sg13g2_inv_4", "sg13g2_nand3_1"]],
                         ids=lambda absent: "+".join(absent))
def test_needed_cell_absent_is_refused(absent):
    with pytest.raises(MappingMiss) as refusal:
        usable(set(CELLS) - set(absent), LIBERTY)
    message = str(refusal.value)
    assert refusal.value.cells == absent
    assert LIBERTY in message
    for cell in CELLS:
        assert (cell in message) == (cell in absent), message


def test_garbled_library_fails(tmp_path):
    path = tmp_path / TYPICAL.name
    text = TYPICAL.read_text()
    for garbled in (text[:len(text) // 2], "cell (sg13g2_inv_4) {\n}\n"):
        path.write_text(garbled)
        with pytest.raises(ValueError, match="is not a whole Liberty library"):
            map_design(path, LOGIC_CASE, "alu4", tmp_path / "map")
    assert not (tmp_path / "map").exists()


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        library_cells(tmp_path / LIBERTY)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="yosys is not on PATH"):
        map_design(TYPICAL, LOGIC_CASE, "alu4", tmp_path)


# Committed library with a cell cut out (N30)

def test_maps_without_xor2(tmp_path):
    path = tmp_path / TYPICAL.name
    path.write_text(cut_cell(TYPICAL.read_text(), XOR))
    assert library_cells(path) == set(CELLS) - {XOR}

    code, log, types = map_design(path, LOGIC_CASE, "alu4", tmp_path / "map")
    assert code == 0, log
    assert complaints(log) == [], log
    assert XOR not in (tmp_path / "map" / TECHMAP).read_text()
    assert types and XOR not in types, types
    assert set(types) <= set(CELLS), types
    assert PROVEN in log, log


def test_refused_without_inv_4(tmp_path):
    path = tmp_path / TYPICAL.name
    path.write_text(cut_cell(TYPICAL.read_text(), "sg13g2_inv_4"))
    with pytest.raises(MappingMiss, match=r"holds no sg13g2_inv_4,") as refusal:
        map_design(path, LOGIC_CASE, "alu4", tmp_path / "map")
    assert path.name in str(refusal.value)
    assert not (tmp_path / "map").exists()
