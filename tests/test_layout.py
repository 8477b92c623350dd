import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "flerm_core.py"
SCHEMATIC = (ROOT / "cells" / "flerm_core.spice").read_text()


def draw(tmp_path, text):
    schematic = tmp_path / "flerm_core.spice"
    schematic.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--schematic", str(schematic), "--out", str(tmp_path / "core.gds"),
                           "--pcells", str(tmp_path / "pcells"), "--drawn-schematic", str(tmp_path / "drawn.spice")],
                          capture_output=True, text=True)


def test_added_instance_is_named(tmp_path):
    text = SCHEMATIC.replace(".ends flerm_core", "xextra OAP gp VSS VSS sg13_lv_nmos w=4u l=0.13u\n.ends flerm_core")
    result = draw(tmp_path, text)
    assert result.returncode != 0
    assert "xextra" in result.stderr
    assert not (tmp_path / "core.gds").exists()


def test_renamed_instance_is_named(tmp_path):
    result = draw(tmp_path, SCHEMATIC.replace("xcmlimit ", "xcmclamp "))
    assert result.returncode != 0
    assert "xcmclamp" in result.stderr


def test_wire_loads_left_out_of_drawn_schematic(tmp_path):
    from importlib import util
    spec = util.spec_from_file_location("flerm_core_layout", SCRIPT)
    module = util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = tmp_path / "drawn.spice"
    source = tmp_path / "flerm_core.spice"
    source.write_text(SCHEMATIC)
    module.drawn_schematic(source, out)
    drawn = out.read_text()
    assert "cparasitic" not in drawn
    for line in drawn.splitlines():
        if " cap_cmim " in line:
            values = dict(word.split("=") for word in line.split()[4:])
            assert float(values["w"].rstrip("u")) * float(values["l"].rstrip("u")) <= module.MIM_MOST
