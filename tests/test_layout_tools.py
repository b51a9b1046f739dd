import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", sys.executable)
LEF = ROOT / "layout" / "lef.py"
LVS_NETLIST = ROOT / "layout" / "lvs_netlist.py"


def run(*arguments, python=sys.executable):
    return subprocess.run([python, *[str(argument) for argument in arguments]], capture_output=True, text=True)


# SCHEMATIC FOR LVS

def test_netlist_inlines_and_drops_estimated_wires(tmp_path):
    (tmp_path / "block.sp").write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    (tmp_path / "top.sp").write_text(".include block.sp\n.subckt top a b\nx1 a b block\n"
                                     "cwa a 0 2f  ; estimated wire from the drawn macro\n.ends top\n")
    result = run(LVS_NETLIST, tmp_path / "top.sp", tmp_path / "out" / "top.sp")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "top.sp").read_text()
    assert ".subckt block a b" in text and "x1 a b block" in text
    assert "cwa" not in text and ".include" not in text


def test_netlist_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include gone.sp\n.subckt top a\n.ends top\n")
    result = run(LVS_NETLIST, tmp_path / "top.sp", tmp_path / "out.sp")
    assert result.returncode == 1
    assert "no schematic file" in result.stderr and "gone.sp" in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_netlist_estimate_that_is_no_capacitor_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".subckt top a b\nrwa a b 10  ; estimated wire\n.ends top\n")
    result = run(LVS_NETLIST, tmp_path / "top.sp", tmp_path / "out.sp")
    assert result.returncode == 1
    assert "not a capacitor" in result.stderr


def test_netlist_of_the_macro_has_no_capacitor():
    output = Path(os.environ.get("TMPDIR", "/tmp")) / f"coqdiv8_lvs_{os.getpid()}.sp"
    result = run(LVS_NETLIST, ROOT / "spice" / "coqdiv8.sp", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text().lower()
    output.unlink()
    devices = [line.split()[0] for line in text.splitlines() if line.strip() and line[0] not in "*.+"]
    assert devices and not any(name.startswith("c") for name in devices)
    assert ".subckt coqdiv8 " in text and ".subckt coqdiv8_inamp_bias " in text


# LEF ABSTRACT

def write_gds(path, shapes, texts, tops=1):
    script = f"""
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for index in range({tops}):
    top = layout.create_cell("macro" if index == 0 else "other")
for (layer, box) in {shapes!r}:
    top = layout.cell("macro")
    top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
for (layer, text, x, y) in {texts!r}:
    layout.cell("macro").shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
layout.write({str(path)!r})
"""
    result = subprocess.run([PYTHON_EXE, "-c", script], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"no klayout module in {PYTHON_EXE}: {result.stderr.strip()[-200:]}")


SHAPES = [((68, 20), (0, 0, 10, 0.5)), ((69, 20), (2, 0, 2.2, 4)), ((69, 20), (5, 1, 6, 2))]
TEXTS = [((68, 5), "vss", 1, 0.25), ((69, 5), "out", 2.1, 0.2)]


def test_lef_known_answer(tmp_path):
    write_gds(tmp_path / "macro.gds", SHAPES, TEXTS)
    result = run(LEF, tmp_path / "macro.gds", tmp_path / "macro.lef", "vss", "out", python=PYTHON_EXE)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "macro.lef").read_text()
    assert "SIZE 10.000 BY 4.000 ;" in text
    assert "PIN vss" in text and "USE GROUND ;" in text
    assert "RECT 0.000 0.000 10.000 0.500 ;" in text
    assert "PIN out" in text and "RECT 2.000 0.000 2.200 4.000 ;" in text
    obstruction = text[text.index("  OBS"):]
    assert "RECT 5.000 1.000 6.000 2.000 ;" in obstruction
    assert "RECT 2.000 0.000 2.200 4.000 ;" not in obstruction


def test_lef_missing_pin_label_fails(tmp_path):
    write_gds(tmp_path / "macro.gds", SHAPES, TEXTS)
    result = run(LEF, tmp_path / "macro.gds", tmp_path / "macro.lef", "vss", "out", "vdd", python=PYTHON_EXE)
    assert result.returncode == 1
    assert "no label in the top cell for vdd" in result.stderr
    assert not (tmp_path / "macro.lef").exists()


def test_lef_label_off_metal_fails(tmp_path):
    write_gds(tmp_path / "macro.gds", SHAPES, TEXTS + [((69, 5), "stray", 8, 3)])
    result = run(LEF, tmp_path / "macro.gds", tmp_path / "macro.lef", "stray", python=PYTHON_EXE)
    assert result.returncode == 1
    assert "lies on none of the top cell's own met2" in result.stderr


def test_lef_two_top_cells_fail(tmp_path):
    write_gds(tmp_path / "macro.gds", SHAPES, TEXTS, tops=2)
    result = run(LEF, tmp_path / "macro.gds", tmp_path / "macro.lef", "vss", python=PYTHON_EXE)
    assert result.returncode == 1
    assert "2 top cells" in result.stderr


def test_lef_missing_gds_fails(tmp_path):
    result = run(LEF, tmp_path / "gone.gds", tmp_path / "macro.lef", "vss", python=PYTHON_EXE)
    assert result.returncode == 1
    assert "lef:" in result.stderr
