import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import coqdiv8  # noqa: E402

PS = 1e-12


def corner(**changes):
    values = dict(handover_master=150 * PS, handover_slave=170 * PS, high_error_ck=0.0, high_error_ckb=0.0,
                  restore=300 * PS, slew=30 * PS, jitter=0.0)
    values.update(changes)
    return coqdiv8.Corner(**values)


# KNOWN ANSWERS

def test_latch_limit_is_one_over_twice_the_handover():
    assert coqdiv8.latch_limit(250 * PS, 0.0, 0.0) == pytest.approx(2.0e9)


def test_a_long_high_phase_raises_the_latch_limit():
    # 250 ps less a 50 ps longer high phase leaves 200 ps to fill a half period
    assert coqdiv8.latch_limit(250 * PS, 50 * PS, 0.0) == pytest.approx(2.5e9)
    assert coqdiv8.latch_limit(250 * PS, -50 * PS, 0.0) == pytest.approx(1e9 / 0.6)


def test_restore_limit():
    assert coqdiv8.restore_limit(620 * PS, 0.0) == pytest.approx(1.0e9)


def test_jitter_allowance_lowers_each_limit():
    jitter = 1 * PS
    assert coqdiv8.restore_limit(614 * PS, jitter) == pytest.approx(1.0e9)
    assert coqdiv8.latch_limit(244 * PS, 0.0, jitter) == pytest.approx(2.0e9)


def test_clock_limit():
    assert coqdiv8.clock_limit(60 * PS) == pytest.approx(5e9)


def test_fmax_takes_the_lowest_limit_in_either_order():
    slow_restore = corner(restore=600 * PS, handover_master=150 * PS, handover_slave=170 * PS)
    frequency, name = coqdiv8.fmax(slow_restore)
    assert name == "restore"
    assert frequency == pytest.approx(0.62 / 600e-12)

    slow_slave = corner(restore=100 * PS, handover_master=150 * PS, handover_slave=400 * PS)
    assert coqdiv8.fmax(slow_slave) == (pytest.approx(1.25e9), "slave")
    slow_master = corner(restore=100 * PS, handover_master=400 * PS, handover_slave=150 * PS)
    assert coqdiv8.fmax(slow_master) == (pytest.approx(1.25e9), "master")


def test_each_latch_takes_its_own_clock_error():
    # The master's CK is short and the slave's CKB long: swapping them moves the result
    frequency, name = coqdiv8.fmax(corner(restore=10 * PS, handover_master=200 * PS, handover_slave=200 * PS,
                                          high_error_ck=-50 * PS, high_error_ckb=50 * PS))
    assert name == "master"
    assert frequency == pytest.approx(2e9)


def test_noise_floor_and_jitter_are_inverse():
    # 159 fs at 1 GHz is -150 dBc/Hz
    assert coqdiv8.noise_floor(159.15e-15, 1e9) == pytest.approx(-150.0, abs=0.01)
    assert coqdiv8.jitter_from_floor(-150.0, 1e9) == pytest.approx(159.15e-15, rel=1e-3)
    assert coqdiv8.jitter_from_floor(-155.0, 1e9) == pytest.approx(89.5e-15, rel=1e-2)


def test_stage_jitter_adds_as_variances():
    assert coqdiv8.stage_jitter([3e-3, 4e-3], [1e10, 1e10]) == pytest.approx(5e-13)


# BAD INPUT

@pytest.mark.parametrize("name, value", [("restore", 0.0), ("slew", -1e-12), ("handover_master", math.nan),
                                         ("handover_slave", math.inf), ("jitter", -1e-15), ("high_error_ck", math.nan)])
def test_bad_parameters_fail(name, value):
    with pytest.raises(coqdiv8.ModelError):
        corner(**{name: value})


def test_a_handover_inside_the_high_error_fails():
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.latch_limit(50 * PS, 60 * PS, 0.0)


def test_bad_noise_inputs_fail():
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.noise_floor(0.0, 1e9)
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.jitter_from_floor(math.nan, 1e9)
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.stage_jitter([1e-3], [])
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.stage_jitter([1e-3], [0.0])


def test_sensitivity_model():
    switch = coqdiv8.switch_amplitude(50.0, 10.0)
    assert switch == pytest.approx(500.0)
    assert coqdiv8.sensitivity_curve({0.3: 10.0, 0.9: 5.0, 2.0: 2.0}, switch, 1.2) == pytest.approx({0.3: 50.0, 0.9: 100.0})
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.least_amplitude(500.0, 0.0)
    with pytest.raises(coqdiv8.ModelError):
        coqdiv8.switch_amplitude(-1.0, 10.0)
