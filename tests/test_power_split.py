import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "records"))

import power_split  # noqa: E402
from power_split import SplitError  # noqa: E402


def test_each_instance_gets_its_block_supply():
    cells, blocks = power_split.split_core((CASES / "power_split_schematic_core.spice").read_text())
    assert "clock generator of stage 3" in blocks and "clock generator, with stage 1" in blocks
    assert "xclkgen3 sel ck8 ck8b vdd_clock_generator_of_stage_3 vss coqdiv8_clkgen3" in cells
    assert "xmtap2n d2 ck2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in cells
    assert cells.count("vsplit") == len(blocks)


def test_flat_extraction_is_refused():
    with pytest.raises(SplitError, match="flat extraction"):
        power_split.split_core((CASES / "power_split_flat_core.spice").read_text())


def test_missing_core_is_refused():
    with pytest.raises(SplitError):
        power_split.split_core(".subckt other a b\n.ends\n")


def test_failed_measure_is_refused():
    with pytest.raises(SplitError, match="failed measure"):
        power_split.read_figures((CASES / "power_split_failed_measure.log").read_text(), 2)


def test_missing_measure_is_refused():
    with pytest.raises(SplitError, match="no value"):
        power_split.read_figures("psplit0 = 1.0\nptotal = 2.0\n", 2)


def test_deck_without_end_is_refused():
    with pytest.raises(SplitError):
        power_split.split_deck("* deck\n.tran 1p 1n\n", ["a"], "0", "1n")


def test_missing_run_folder_fails(tmp_path, capsys):
    commit = tmp_path / "commit"
    commit.write_text("abc1234\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("")
    code = power_split.main(["--run", str(tmp_path / "nothing"), "--label", "MC low", "--window", "0,1n",
                             "--spice-init", str(tmp_path / "spice"), "--command", "test",
                             "--markdown", str(tmp_path / "out.md"), "--csv", str(tmp_path / "out.csv"),
                             "--commit", str(commit)])
    assert code == 1
    assert "missing file" in capsys.readouterr().err
