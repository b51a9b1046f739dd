import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "meas"))

import model as bench  # noqa: E402
import model_params  # noqa: E402
from model_params import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
VDD = 1.8


# SYNTHETIC WAVEFORMS

def clock(time, period, high, rise, fall=None):
    """Trapezoid clock of linear edges, rising from 0 at each multiple of period and high for high at 50 %."""
    fall = rise if fall is None else fall
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise / 2 - high + fall / 2) / fall, 0, 1)
    return VDD * (up - down)


def latch(time, edges, delay_to_level, level, swing=1.6):
    """Differential output that changes sign after each clock edge, ramping so that it
    reaches level exactly delay_to_level after the edge."""
    slope = 2 * level / delay_to_level
    out = np.full_like(time, -swing)
    sign = 1.0
    for edge in edges:
        after = time >= edge
        out[after] = sign * np.clip(slope * (time[after] - edge) - level, -swing, swing)
        sign = -sign
    return out / 2, -out / 2


def grid(stop, step=0.5 * PS):
    return np.arange(0, stop, step)


# CLOCK MEASURES

def test_slew_of_a_known_edge():
    time = grid(10e-9)
    ck = clock(time, 1e-9, 500 * PS, 50 * PS)
    # 20 to 80 % of a 50 ps linear edge is 30 ps, on the rise and on the fall
    assert model_params.slew(time, ck, VDD, 2e-9) == pytest.approx(30 * PS, rel=0.02)


def test_slew_takes_the_slower_edge_in_either_order():
    time = grid(10e-9)
    slow_rise = clock(time, 1e-9, 500 * PS, 100 * PS, 50 * PS)
    slow_fall = clock(time, 1e-9, 500 * PS, 50 * PS, 100 * PS)
    assert model_params.slew(time, slow_rise, VDD, 2e-9) == pytest.approx(60 * PS, rel=0.02)
    assert model_params.slew(time, slow_fall, VDD, 2e-9) == pytest.approx(60 * PS, rel=0.02)


def test_high_time_error_sign():
    time = grid(10e-9)
    long_high = clock(time, 1e-9, 540 * PS, 40 * PS)
    short_high = clock(time, 1e-9, 460 * PS, 40 * PS)
    assert model_params.high_time_error(time, long_high, VDD, 1e9, 2e-9) == pytest.approx(40 * PS, abs=1 * PS)
    assert model_params.high_time_error(time, short_high, VDD, 1e9, 2e-9) == pytest.approx(-40 * PS, abs=1 * PS)


def test_flat_clock_fails():
    time = grid(5e-9)
    with pytest.raises(MeasureError):
        model_params.high_time_error(time, np.zeros_like(time), VDD, 1e9, 1e-9)
    with pytest.raises(MeasureError):
        model_params.slew(time, np.zeros_like(time), VDD, 1e-9)


# LATCH HAND-OVER

def handover_case(delay):
    time = grid(10e-9)
    ck = clock(time, 1e-9, 500 * PS, 40 * PS)
    edges = np.arange(0, 10e-9, 1e-9) + 20 * PS  # half supply of a 40 ps edge
    out, outb = latch(time, edges, delay, 0.9)
    return time, ck, out, outb


def test_handover_of_a_known_ramp():
    time, ck, out, outb = handover_case(200 * PS)
    delays = model_params.handover_delays(time, ck, out, outb, VDD, 0.9, 2e-9)
    assert delays.mean() == pytest.approx(200 * PS, abs=1 * PS)


def test_handover_is_not_the_zero_crossing():
    time, ck, out, outb = handover_case(200 * PS)
    # the differential passes zero half way through its ramp
    delays = model_params.handover_delays(time, ck, out, outb, VDD, 1e-3, 2e-9)
    assert delays.mean() == pytest.approx(100 * PS, abs=2 * PS)


def test_a_latch_that_does_not_flip_fails():
    time = grid(10e-9)
    ck = clock(time, 1e-9, 500 * PS, 40 * PS)
    stuck = np.full_like(time, 0.8)
    with pytest.raises(MeasureError):
        model_params.handover_delays(time, ck, stuck, -stuck, VDD, 0.9, 2e-9)
    with pytest.raises(MeasureError):
        model_params.handover_delays(time, ck, stuck, -stuck, VDD, 0.0, 2e-9)


# DIVISION

def divided(fin, ratios, rise=100 * PS):
    """A full-swing output whose periods are the given numbers of input periods."""
    time = grid(sum(ratios) / fin + 2e-9, 2 * PS)
    value = np.zeros_like(time)
    start = 0.0
    for ratio in ratios:
        high = (time >= start) & (time < start + ratio / fin / 2)
        value[high] = VDD
        start += ratio / fin
    return time, value


def test_divides_by_eight():
    time, value = divided(1e9, [8] * 12)
    assert model_params.divides(time, value, VDD, 1e9, 0.0, 6)


def test_a_skipped_or_short_period_fails():
    time, value = divided(1e9, [8] * 10 + [9] + [8])
    assert not model_params.divides(time, value, VDD, 1e9, 0.0, 6)
    time, value = divided(1e9, [8] * 6 + [4] * 6)
    assert not model_params.divides(time, value, VDD, 1e9, 0.0, 6)


def test_too_few_periods_fail():
    time, value = divided(1e9, [8] * 3)
    assert not model_params.divides(time, value, VDD, 1e9, 0.0, 6)


# WAVEFORM FILES

def test_read_waveforms(tmp_path):
    path = tmp_path / "run.txt"
    lines = [" time v(div_out) v(xdut.xcore.ck)"] + [f" {i * 1e-12:e} {i * 0.1:e} {1.8 - i * 0.1:e}" for i in range(20)]
    path.write_text("\n".join(lines) + "\n")
    waves = model_params.read_waveforms(path, ["div_out", "xdut.xcore.ck"])
    assert waves["div_out"][3] == pytest.approx(0.3)
    assert waves["xdut.xcore.ck"][3] == pytest.approx(1.5)


def test_missing_garbled_or_short_waveform_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_params.read_waveforms(tmp_path / "none.txt", ["div_out"])
    with pytest.raises(MeasureError):
        model_params.read_waveforms(CASES / "model_garbled_waves.txt", ["div_out"])
    path = tmp_path / "run.txt"
    path.write_text(" time v(div_out)\n" + "".join(f" {i}e-12 0.5\n" for i in range(20)))
    with pytest.raises(MeasureError):
        model_params.read_waveforms(path, ["xdut.xcore.ck"])
    path.write_text(" time v(div_out)\n" + "".join(f" {20 - i}e-12 0.5\n" for i in range(20)))
    with pytest.raises(MeasureError):
        model_params.read_waveforms(path, ["div_out"])


# NET NAMES

FLAT = """.subckt coqdiv8_core amp mc d2 d4 d8 vdd vss
X0 m1 mb1 ck vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
X1 xrestore1_xn q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xrestore1_xp qb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 q2 qb2 ckb q3 qb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""

SCHEMATIC = """.subckt coqdiv8_core amp mc d2 d4 d8 vdd vss
xclkgen amp ck ckb vdd vss coqdiv8_clkgen
xdiv1 ck ckb q1 qb1 m1 mb1 vdd vss coqdiv8_div2
xrestore1 q1 qb1 ck2 ck2b vdd vss coqdiv8_restore
.ends coqdiv8_core
"""


def test_flat_names():
    nets = bench.core_nets(FLAT, "xdut.xcore")
    assert nets["m1"] == "xdut.xcore.m1"
    assert nets["xn1"] == "xdut.xcore.xrestore1_xn"
    assert nets["ck"] == "xdut.xcore.ck"


def test_schematic_names():
    nets = bench.core_nets(SCHEMATIC, "xdut.xcore")
    assert nets["m1"] == "xdut.xcore.m1"
    assert nets["xp1"] == "xdut.xcore.xrestore1.xp"


def test_netlists_without_the_core_or_its_nets_fail():
    with pytest.raises(MeasureError):
        bench.core_nets(".subckt other a b\n.ends\n", "xcore")
    with pytest.raises(MeasureError):
        bench.core_nets(FLAT.replace("xrestore1_xn", "xrestore1_n9"), "xcore")
    with pytest.raises(MeasureError):
        bench.core_nets(".subckt coqdiv8_core amp mc d2 d4 d8 vdd vss\nX0 a b c d nfet\n.ends\n", "xcore")


# SEARCH

def counted(limit):
    calls = []

    def divides(frequency):
        calls.append(frequency)
        return frequency <= limit
    return divides, calls


@pytest.mark.parametrize("prediction", [1.0e9, 1.25e9, 0.5e9, 3.0e9])
def test_search_brackets_the_limit(prediction):
    divides, calls = counted(1.13e9)
    dividing, failing, points = bench.search(divides, prediction)
    assert dividing <= 1.13e9 < failing
    assert (failing - dividing) / dividing < 0.06
    assert len(calls) == len(set(calls))


def test_search_near_the_prediction_takes_seven_runs():
    divides, calls = counted(1.03e9)
    bench.search(divides, 1.0e9)
    assert len(calls) == 6


def test_search_that_never_fails_or_turns_over_stops():
    with pytest.raises(MeasureError):
        bench.search(lambda frequency: True, 1e9)
    with pytest.raises(MeasureError):
        bench.search(lambda frequency: frequency > 1.1e9, 1e9)
    with pytest.raises(MeasureError):
        bench.search(lambda frequency: True, float("nan"))


def test_error_is_a_magnitude():
    assert bench.error_pct(1.1e9, 1.0e9) == pytest.approx(10.0)
    assert bench.error_pct(0.9e9, 1.0e9) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        bench.error_pct(1e9, 0.0)


# LIMITS AND LOGS

def test_noise_limit_of_the_specification():
    assert bench.noise_limit() == -150


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.noise_limit(tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(MeasureError):
        bench.noise_limit(path)
    path.write_text('[[spec]]\nname = "power"\nmax = 3\n')
    with pytest.raises(MeasureError):
        bench.noise_limit(path)


def test_simulator_errors():
    log = "Circuit: coqdiv8\nDoing analysis at TEMP = 27\nError: no such vector xdut.d8\nNo. of Data Rows : 5001\n"
    assert bench.simulator_errors(log) == ["Error: no such vector xdut.d8"]
    assert bench.simulator_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not bench.simulator_errors("Note: Starting dynamic gmin stepping\nerror_pct = 3\n")


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bench.environment("SIGNOFF_DIR")


# DECK

def test_fixture_is_spelled_out():
    lines = bench.expand(ROOT / "bench" / "fixture.inc")
    text = "\n".join(lines)
    assert "$ROOT" not in text
    assert any(line.startswith("xdut rf_in sel0 sel1 test mc pd div_out") for line in lines)
    assert ".ic v(xdut.xcore.q1)=0 v(xdut.xcore.qb1)={vdd}" in lines
    assert f".include {ROOT}/spice/coqdiv8.sp" in lines


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.expand(tmp_path / "none.inc")
