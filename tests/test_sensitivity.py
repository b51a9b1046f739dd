import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import sensitivity  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Threshold:
    """Divides at and above a threshold in mVpp, and keeps the amplitudes it was asked about."""

    def __init__(self, threshold_mvpp):
        self.threshold = threshold_mvpp
        self.asked = []

    def __call__(self, mvpp):
        self.asked.append(mvpp)
        return mvpp >= self.threshold


# SEARCH

def test_search_known_answer():
    divides = Threshold(87)
    assert sensitivity.search(divides) == (78.4, 91.8)
    assert divides.asked == [1600, 10, 126, 35.5, 66.9, 91.8, 78.4]


def test_search_twice_the_threshold():
    assert sensitivity.search(Threshold(174)) == (173.0, 203.0)


def test_search_no_division_at_the_top():
    divides = Threshold(2000)
    assert sensitivity.search(divides) == (1600, None)
    assert divides.asked == [1600]


def test_search_division_at_the_bottom():
    divides = Threshold(5)
    assert sensitivity.search(divides) == (None, 10)
    assert divides.asked == [1600, 10]


def test_search_with_division_only_at_low_amplitude():
    assert sensitivity.search(lambda mvpp: mvpp < 100) == (1600, None)


# SIGNOFF OUTPUT

def test_dividing_run():
    assert sensitivity.read_run(CASES / "sensitivity_divides.log", "tt", 0.9, 126.2) is True


def test_stopped_measure_does_not_divide():
    assert sensitivity.read_run(CASES / "sensitivity_stopped.log", "tt", 0.9, 126.2) is False


@pytest.mark.parametrize("ratio", ["4.0003", "16.001", "7.98", "8.02"])
def test_other_ratios_do_not_divide(tmp_path, ratio):
    text = (CASES / "sensitivity_divides.log").read_text().replace("ratio=8.0006", f"ratio={ratio}")
    (tmp_path / "run.log").write_text(text)
    assert sensitivity.read_run(tmp_path / "run.log", "tt", 0.9, 126.2) is False


def test_where_words_in_either_order(tmp_path):
    text = (CASES / "sensitivity_divides.log").read_text().replace("fin=0.9g vpk=0.0631", "vpk=0.0631 fin=0.9g")
    (tmp_path / "run.log").write_text(text)
    assert sensitivity.read_run(tmp_path / "run.log", "tt", 0.9, 126.2) is True


def test_garbled_ratio_fails():
    with pytest.raises(sensitivity.RecordError, match="not a number"):
        sensitivity.read_run(CASES / "sensitivity_garbled.log", "tt", 0.9, 126.2)


def test_crashed_run_fails():
    with pytest.raises(sensitivity.RecordError, match="no ratio"):
        sensitivity.read_run(CASES / "sensitivity_crashed.log", "tt", 0.9, 126.2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(sensitivity.RecordError, match="missing"):
        sensitivity.read_run(tmp_path / "run.log", "tt", 0.9, 126.2)


def test_log_without_the_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("Not a sign-off.\n")
    with pytest.raises(sensitivity.RecordError, match="0 lines"):
        sensitivity.read_run(tmp_path / "run.log", "tt", 0.9, 126.2)


def test_run_of_another_point_fails():
    with pytest.raises(sensitivity.RecordError, match="not at ss_cold"):
        sensitivity.read_run(CASES / "sensitivity_divides.log", "ss_cold", 0.9, 126.2)
    with pytest.raises(sensitivity.RecordError, match="vpk"):
        sensitivity.read_run(CASES / "sensitivity_divides.log", "tt", 0.9, 252.4)
    with pytest.raises(sensitivity.RecordError, match="fin"):
        sensitivity.read_run(CASES / "sensitivity_divides.log", "tt", 0.3, 126.2)


def test_gain_curve():
    gains = sensitivity.read_gain(CASES / "sensitivity_gain.txt")
    assert sorted(gains) == [0.1, 0.3, 0.9, 1.2]
    assert gains[0.9] == pytest.approx(4.0862, rel=1e-4)


def test_garbled_gain_fails(tmp_path):
    with pytest.raises(sensitivity.RecordError, match="not a positive number"):
        sensitivity.read_gain(CASES / "sensitivity_gain_garbled.txt")
    with pytest.raises(sensitivity.RecordError, match="missing"):
        sensitivity.read_gain(tmp_path / "gain.txt")
    (tmp_path / "gain.txt").write_text("frequency gain\n1e8 3 4\n")
    with pytest.raises(sensitivity.RecordError, match="3 fields"):
        sensitivity.read_gain(tmp_path / "gain.txt")


# EXIT STATUS BESIDE THE PRINTED LINE

def fake_simulate(case, status):
    def simulate(command, log):
        log.write_text((CASES / case).read_text())
        return status
    return simulate


@pytest.mark.parametrize("case, status, result", [("sensitivity_divides.log", 0, True),
                                                  ("sensitivity_stopped.log", 1, False)])
def test_status_that_agrees(tmp_path, monkeypatch, case, status, result):
    monkeypatch.setattr(sensitivity, "simulate", fake_simulate(case, status))
    runner = sensitivity.Runner(tmp_path)
    assert runner.divides("tt", 0.9, 126.2) is result
    assert runner.runs == [tmp_path / "tt_0.9g_126.2mv"]


@pytest.mark.parametrize("case, status", [("sensitivity_divides.log", 1), ("sensitivity_stopped.log", 0),
                                          ("sensitivity_divides.log", 2)])
def test_status_that_disagrees_fails(tmp_path, monkeypatch, case, status):
    monkeypatch.setattr(sensitivity, "simulate", fake_simulate(case, status))
    with pytest.raises(sensitivity.RecordError, match="exited"):
        sensitivity.Runner(tmp_path).divides("tt", 0.9, 126.2)


def test_error_stops_the_other_points(tmp_path, monkeypatch):
    monkeypatch.setattr(sensitivity, "simulate", fake_simulate("sensitivity_garbled.log", 0))
    runner = sensitivity.Runner(tmp_path)
    with pytest.raises(sensitivity.RecordError, match="vpk=0.0631, not at 0.8"):
        sensitivity.run_searches(runner, ["tt"], [0.9])
    assert runner.stopped.is_set()
    with pytest.raises(sensitivity.RecordError, match="stopped"):
        runner.divides("tt", 0.9, 126.2)


# MODEL AND COMPARISON

def test_model_known_answer():
    switch = sensitivity.switch_amplitude(60.0, 8.0)
    assert switch == pytest.approx(480.0)
    curve = sensitivity.sensitivity_curve({0.3: 8.0, 0.9: 4.0, 1.2: 3.0}, switch, 1.0)
    assert curve == pytest.approx({0.3: 60.0, 0.9: 120.0})


def test_difference_on_either_side_of_the_bracket():
    assert sensitivity.difference(130.0, 80.0, 100.0) == pytest.approx(0.3)
    assert sensitivity.difference(56.0, 80.0, 100.0) == pytest.approx(-0.3)
    assert sensitivity.difference(90.0, 80.0, 100.0) == 0.0
    assert sensitivity.note(130.0, 80.0, 100.0) == "model 30 % above"
    assert sensitivity.note(56.0, 80.0, 100.0) == "model 30 % below"
    assert sensitivity.note(115.0, 80.0, 100.0) == ""


def test_notes_at_open_ends():
    assert sensitivity.note(900.0, 1600.0, None) == "the transistors do not divide"
    assert sensitivity.note(None, 1600.0, None) == ""
    assert sensitivity.note(None, 80.0, 100.0) == "divides above the model's fmax"
    assert sensitivity.note(14.0, None, 10.0) == "model 40 % above"


# WHOLE RECORD

class FakeRunner:
    """Divides above a threshold that doubles with frequency, with a run folder of netlists."""

    def __init__(self, folder):
        out = folder / "fake_run"
        (out / "netlists").mkdir(parents=True, exist_ok=True)
        for name in ["coqdiv8_core.spice", "coqdiv8_inamp.schematic.spice", "coqdiv8_outmux.schematic.spice"]:
            (out / "netlists" / name).write_text("")
        self.runs = [out]

    def point(self, corner, frequency):
        if frequency > 1.0:
            return sensitivity.search(lambda mvpp: False)
        return sensitivity.search(Threshold(40 * frequency / 0.3))


def fake_ac(folder, corners):
    out = folder / "ac"
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    for name in ["coqdiv8_core.spice", "coqdiv8_inamp.schematic.spice"]:
        (out / "netlists" / name).write_text("")
    gains = {0.1: 12.0, 0.3: 10.0, 0.6: 5.0, 0.9: 3.0, 1.2: 2.5}
    return {corner: gains for corner in corners}, out


def arguments(folder, fmax="tt=1.1,ss_cold=0.95"):
    (folder / "commit").write_text("abc1234\n")
    return ["sensitivity.py", "--commit", str(folder / "commit"), "--corners", "tt,ss_cold", "--frequencies", "0.3,0.6,0.9,1.2",
            "--model-fmax", fmax, "--folder", str(folder / "runs"), "--command", "make sensitivity",
            "--out", str(folder / "sensitivity.md"), "--csv", str(folder / "records" / "sensitivity.csv")]


def test_whole_record(tmp_path):
    runner = FakeRunner(tmp_path)
    assert sensitivity.main(arguments(tmp_path), runner, fake_ac) == 0

    with (tmp_path / "records" / "sensitivity.csv").open() as file:
        rows = list(csv.DictReader(file))
    assert list(rows[0]) == list(sensitivity.CSV_COLUMNS)
    by_point = {(row["corner"], row["frequency_ghz"]): row for row in rows}
    assert len(rows) == 10
    assert by_point["tt", "0.3"]["transistor_high_mvpp"] == "41.6"
    assert float(by_point["tt", "0.6"]["model_mvpp"]) == pytest.approx(83.2)
    assert by_point["tt", "0.1"]["transistor_low_mvpp"] == ""
    assert float(by_point["tt", "0.1"]["model_mvpp"]) == pytest.approx(34.67, rel=1e-3)
    assert by_point["tt", "1.2"]["transistor_low_mvpp"] == "1600"
    assert by_point["tt", "1.2"]["model_mvpp"] == ""
    assert by_point["ss_cold", "0.9"]["model_mvpp"] != ""

    text = (tmp_path / "sensitivity.md").read_text()
    assert text.startswith("<!-- Generated by records/sensitivity.py from `make sensitivity`; do not edit. -->")
    assert "| tt | 1.2 GHz | no division up to 1600 |  |  |" in text
    assert "coqdiv8_core from the extracted layout" in text


def test_no_record_without_a_dividing_switch_point(tmp_path):
    runner = FakeRunner(tmp_path)
    runner.point = lambda corner, frequency: (1600.0, None)
    assert sensitivity.main(arguments(tmp_path), runner, fake_ac) == 1
    assert not (tmp_path / "sensitivity.md").exists()


def test_bad_command_line_fails(tmp_path):
    assert sensitivity.main(arguments(tmp_path, fmax="tt=1.1"), FakeRunner(tmp_path), fake_ac) == 1
    assert sensitivity.main(arguments(tmp_path, fmax="tt=fast,ss_cold=0.95"), FakeRunner(tmp_path), fake_ac) == 1
    assert not (tmp_path / "sensitivity.md").exists()


def test_existing_run_folder_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    assert sensitivity.main(arguments(tmp_path), FakeRunner(tmp_path), fake_ac) == 1
