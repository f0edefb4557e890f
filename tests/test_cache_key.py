import shutil

import pytest

from lirac.kit import Kit
from lirac.spice import SpiceError, cache_key

SPICEINIT = """* fake kit
setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/a.osdi'
"""


@pytest.fixture
def kit(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    root = tmp_path / "pdk/ihp-sg13g2"
    files = {
        "libs.tech/ngspice/.spiceinit": SPICEINIT,
        "libs.tech/ngspice/osdi/a.osdi": "osdi 1\n",
        "libs.tech/ngspice/models/cornerMOSlv.lib": ".lib mos_tt\n.include inner.lib\n.endl mos_tt\n",
        "libs.tech/ngspice/models/inner.lib": ".param vth0 = 0.41\n",
        "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice": ".subckt sg13g2_inv_4 Y A VDD VSS\n.ends\n",
    }
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return Kit(pdk_root=tmp_path / "pdk")


def deck(kit):
    return f".lib {kit.models} mos_tt\n.include {kit.cell_netlist}\nx0 y a vdd 0 sg13g2_inv_4\n.end\n"


def add_byte(path):
    path.write_bytes(path.read_bytes() + b" ")


def test_key_is_stable(kit):
    assert cache_key(deck(kit), kit) == cache_key(deck(kit), kit)


@pytest.mark.parametrize("name", [
    "libs.tech/ngspice/models/inner.lib",
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/ngspice/osdi/a.osdi",
], ids=["nested_include", "spiceinit", "osdi"])
def test_key_follows_a_one_byte_change(kit, name):
    before = cache_key(deck(kit), kit)
    add_byte(kit.root / name)

    assert cache_key(deck(kit), kit) != before


def test_deck_loading_a_missing_file_is_refused(kit):
    text = deck(kit) + f".include {kit.root}/libs.ref/sg13g2_stdcell/spice/missing.spice\n"
    with pytest.raises(SpiceError):
        cache_key(text, kit)


def test_relative_name_is_found_from_the_run_folder(kit, tmp_path):
    root = tmp_path / "spice"
    root.mkdir()
    (root / "shared.lib").write_text(".param wire = 1\n")
    text = deck(kit) + ".include ../shared.lib\n"
    before = cache_key(text, kit, root)
    add_byte(root / "shared.lib")

    assert cache_key(text, kit, root) != before


def test_working_folder_is_not_searched(kit, tmp_path, monkeypatch):
    text = ".include inner.lib\n.end\n"
    monkeypatch.chdir(tmp_path)
    before = cache_key(text, kit)
    (tmp_path / "inner.lib").write_text(".param vth0 = 0.5\n")

    assert cache_key(text, kit) == before


def test_relative_name_is_followed_on_the_sourcepath(kit):
    text = ".include inner.lib\n.end\n"
    before = cache_key(text, kit)
    add_byte(kit.root / "libs.tech/ngspice/models/inner.lib")

    assert cache_key(text, kit) != before


def test_relative_name_found_nowhere_is_refused(kit):
    with pytest.raises(SpiceError):
        cache_key(deck(kit) + ".include nowhere.lib\n", kit)
