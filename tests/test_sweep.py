import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"

LOG = """== a line of another kind
model tt vdd=1.62: fmax_error_pct=2.5, fmax_model_ghz=1.5, fmax_transistors_ghz=1.46
model ss_cold vdd=1.8: the command of bench model exited with 1: model bench: the chain does not divide; see x/command.log
model tt vdd=1.8: fmax_error_pct=1.2, fmax_model_ghz=1.93, fmax_transistors_ghz=1.96
model ss_cold vdd=1.62: fmax_error_pct=5.9, fmax_model_ghz=1.13, fmax_transistors_ghz=1.2
row model_fmax, met: 5.9 % (at most 10) at ss_cold
"""


def test_points_in_any_order():
    points = sweep.read_points(LOG, "model")
    assert points[("tt", (("vdd", "1.8"),))]["fmax_model_ghz"] == 1.93
    assert points[("ss_cold", (("vdd", "1.62"),))]["fmax_transistors_ghz"] == 1.2
    assert points[("ss_cold", (("vdd", "1.8"),))].startswith("the command of bench model exited")


def test_rows_follow_the_order_asked_for():
    points = sweep.read_points(LOG, "model")
    swept = sweep.combinations(["vdd=1.8,1.62"])
    table = sweep.rows(points, ["ss_cold", "tt"], swept, ["fmax_model_ghz", "fmax_transistors_ghz"])
    assert [(corner, values[0][1]) for corner, values, _, _ in table] == [
        ("ss_cold", "1.8"), ("ss_cold", "1.62"), ("tt", "1.8"), ("tt", "1.62")]
    assert table[0][2] is None and "exited" in table[0][3]
    assert table[1][2] == [1.13, 1.2]
    text = sweep.markdown(table, ["vdd"], ["fmax_model_ghz", "fmax_transistors_ghz"], "make x", "Caption.", "abc1234")
    assert "| ss_cold | 1.8 | no value: the command of bench model exited" in text
    assert "| tt | 1.62 | 1.5 | 1.46 |" in text
    assert "Caption. Run on commit abc1234." in text
    assert sweep.comma_separated(table, ["vdd"], ["fmax_model_ghz"] * 2).splitlines()[1] == "ss_cold,1.8,,"


def test_combinations():
    assert sweep.combinations(["fin=1g,2g", "vdd=1.62,1.8"]) == [
        (("fin", "1g"), ("vdd", "1.62")), (("fin", "1g"), ("vdd", "1.8")),
        (("fin", "2g"), ("vdd", "1.62")), (("fin", "2g"), ("vdd", "1.8"))]
    assert sweep.combinations([]) == [()]


def test_missing_point_or_figure_fails():
    points = sweep.read_points(LOG, "model")
    with pytest.raises(sweep.SweepError):
        sweep.rows(points, ["ff_hot"], sweep.combinations(["vdd=1.8"]), ["fmax_model_ghz"])
    with pytest.raises(sweep.SweepError):
        sweep.rows(points, ["tt"], sweep.combinations(["vdd=1.8"]), ["slew_ps"])


def test_garbled_output_fails():
    with pytest.raises(sweep.SweepError):
        sweep.read_points(LOG, "chain")
    with pytest.raises(sweep.SweepError):
        sweep.read_points((CASES / "sweep_garbled.log").read_text(), "model")
    with pytest.raises(sweep.SweepError):
        sweep.read_points("model tt: fmax_model_ghz=nan\n", "model")
    with pytest.raises(sweep.SweepError):
        sweep.read_points("model tt: fmax_model_ghz=1\nmodel tt: fmax_model_ghz=2\n", "model")
    with pytest.raises(sweep.SweepError):
        sweep.combinations(["vdd"])


def test_main_refuses_a_missing_log(tmp_path):
    code = sweep.main(["--bench", "model", "--log", str(tmp_path / "none.log"), "--corners", "tt",
                       "--figures", "fmax_model_ghz", "--command", "make x", "--caption", "c",
                       "--markdown", str(tmp_path / "a.md"), "--csv", str(tmp_path / "a.csv"),
                       "--commit", str(tmp_path / "commit")])
    assert code == 1
    assert not (tmp_path / "a.md").exists()


def test_main_refuses_a_run_with_no_commit(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    code = sweep.main(["--bench", "model", "--log", str(log), "--corners", "tt", "--at", "vdd=1.8",
                       "--figures", "fmax_model_ghz", "--command", "make x", "--caption", "c",
                       "--markdown", str(tmp_path / "a.md"), "--csv", str(tmp_path / "a.csv"),
                       "--commit", str(tmp_path / "commit")])
    assert code == 1
    (tmp_path / "commit").write_text("abc1234\n")
    code = sweep.main(["--bench", "model", "--log", str(log), "--corners", "tt", "--at", "vdd=1.8",
                       "--figures", "fmax_model_ghz", "--command", "make x", "--caption", "c",
                       "--markdown", str(tmp_path / "a.md"), "--csv", str(tmp_path / "a.csv"),
                       "--commit", str(tmp_path / "commit")])
    assert code == 0
    assert "Run on commit abc1234." in (tmp_path / "a.md").read_text()
