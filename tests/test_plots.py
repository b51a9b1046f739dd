import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import plots  # noqa: E402

COLUMNS = {"corner": False, "vdd": True, "fmax_model_ghz": True}


def test_read_table(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("corner,vdd,fmax_model_ghz\ntt,1.8,1.934\nss_cold,1.62,\n")
    rows = plots.read_table(path, COLUMNS)
    assert rows[0]["fmax_model_ghz"] == pytest.approx(1.934)
    assert rows[1]["fmax_model_ghz"] is None
    assert sorted(plots.by_corner(rows)) == ["ss_cold", "tt"]


@pytest.mark.parametrize("text", ["corner,vdd\ntt,1.8\n", "corner,vdd,fmax_model_ghz\ntt,1.8,fast\n",
                                  "corner,vdd,fmax_model_ghz\ntt,1.8,nan\n", "corner,vdd,fmax_model_ghz\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "a.csv"
    path.write_text(text)
    with pytest.raises(plots.RecordError):
        plots.read_table(path, COLUMNS)


def test_missing_table_and_unknown_corner_fail(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.read_table(tmp_path / "none.csv", COLUMNS)
    with pytest.raises(plots.RecordError):
        plots.by_corner([{"corner": "nokit_corner"}])


def test_unknown_plot_name_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["fmax", "nosuch", "--out", str(tmp_path)])
    assert stop.value.code == 2
    assert not list(tmp_path.iterdir())
