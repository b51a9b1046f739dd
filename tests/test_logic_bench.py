import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import run_tb  # noqa: E402

CASES = ROOT / "tests" / "cases"
TB_FIGURES = ("failures", "checks")


def mutant(folder, *edits):
    """The counter RTL with each (old, new) text replaced, every old text present."""
    text = run_tb.RTL.read_text()
    for old, new in edits:
        assert old in text, f"the counter RTL no longer holds {old!r}"
        text = text.replace(old, new)
    path = folder / "coqdiv8_counter.sv"
    path.write_text(text)
    return path


# SUMMARY LINES

def test_summary_known_answer():
    text = "FAIL 0.9 GHz, COUNT: COUNT 14, expected 18\nchecks = 540\n  failures = 3  \n"
    assert run_tb.read_figures(text, TB_FIGURES) == {"failures": 3, "checks": 540}


@pytest.mark.parametrize("text", ["failures = 0\nchecks = 9\nfailures = 3\n",
                                  "failures = 3\nchecks = 9\nfailures = 0\n"])
def test_repeated_summary_fails_in_either_order(text):
    with pytest.raises(run_tb.BenchError, match="more than once"):
        run_tb.read_figures(text, TB_FIGURES)


@pytest.mark.parametrize("value", ["three", "-1", "2.5", "", "1e3"])
def test_summary_that_is_not_a_whole_number_fails(value):
    with pytest.raises(run_tb.BenchError, match="whole number"):
        run_tb.read_figures(f"checks = 9\nfailures = {value}\n", TB_FIGURES)


def test_unexpected_figure_line_fails():
    with pytest.raises(run_tb.BenchError, match="unexpected figure"):
        run_tb.read_figures("count = 17\nchecks = 9\nfailures = 0\n", TB_FIGURES)


def test_no_checks_fails():
    with pytest.raises(run_tb.BenchError, match="no checks"):
        run_tb.read_figures("checks = 0\nfailures = 0\n", TB_FIGURES)


def test_truncated_log_fails():
    with pytest.raises(run_tb.BenchError, match="no failures, checks"):
        run_tb.read_figures((CASES / "logic_truncated_tb.log").read_text(), TB_FIGURES)


def test_garbled_log_fails():
    with pytest.raises(run_tb.BenchError, match="whole number"):
        run_tb.read_figures((CASES / "logic_garbled_tb.log").read_text(), TB_FIGURES)


# SIMULATION FAILURES

@pytest.mark.parametrize("case, message", [
    ("logic_syntax_error_tb.sv", "iverilog failed"),
    ("logic_fatal_tb.sv", "vvp failed"),
    ("logic_no_summary_tb.sv", "no failures line"),
    ("logic_missing_tb.sv", "is missing"),
])
def test_broken_testbench_fails(tmp_path, case, message):
    with pytest.raises(run_tb.BenchError, match=message):
        run_tb.simulate(CASES / case, TB_FIGURES, tmp_path)


def test_runner_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_tb.main(["run_tb.py", "logic_tb"]) == 1


def test_runner_refuses_an_unknown_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_tb.main(["run_tb.py", "logic_bench"]) == 2


# TESTBENCHES ON KNOWN DESIGNS

@pytest.mark.parametrize("bench", sorted(run_tb.BENCHES))
def test_runner_prints_the_summary(monkeypatch, tmp_path, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_tb.main(["run_tb.py", bench]) == 0
    output = capsys.readouterr().out
    for name in run_tb.BENCHES[bench][1]:
        assert re.search(rf"^{name} = \d+$", output, re.M)


def test_counter_that_wraps(tmp_path, capsys):
    # 64 and 128 edges read 0 (COUNT, one change, hold) and 80 reads 16 (COUNT, hold)
    design = mutant(tmp_path, ("edges != 6'd63", "1'b1"))
    testbench, names = run_tb.BENCHES["logic_tb"]
    figures = run_tb.simulate(testbench, names, tmp_path, design)
    failed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL ")]
    assert figures["failures"] == 8
    assert len(failed) == 8
    assert all(re.match(r"FAIL (3\.20 GHz, 64|4\.00 GHz, 80|6\.40 GHz, 128) edges, ", line) for line in failed)


def test_unknown_count_bit(tmp_path, capsys):
    # COUNT[5] is never driven, so every sample of every counter holds one unknown bit
    design = mutant(tmp_path, ("count  <= 6'd0;", "count[4:0] <= 5'd0;"),
                    ("count <= edges;", "count[4:0] <= edges[4:0];"))
    testbench, names = run_tb.BENCHES["logic_reset"]
    figures = run_tb.simulate(testbench, names, tmp_path, design)
    match = re.search(r"^7 output bits of (\d+) counters sampled at (\d+) points$",
                      capsys.readouterr().out, re.M)
    assert match
    assert figures["unknown_outputs"] == int(match[1]) * int(match[2])
