import math
from dataclasses import dataclass

# CONSTANTS

RESOLVE_SHARE = 0.5  # differential that the next latch resolves, as a share of vdd
RESTORE_FRACTION = 0.62  # share of an input period in which the first restorer must commit, fitted (doc/model.md)
EDGE_SIGMAS = 6.0  # edge jitter allowance, in rms jitter


class ModelError(ValueError):
    pass


@dataclass
class Corner:
    """Timing of the first divide-by-2 stage and its restorer at one corner, in seconds.

    handover_master and handover_slave run from the rising crossing of a latch's own clock
    (CK for the master, CKB for the slave) to the point where the latch's differential output,
    having changed sign, reaches the level that the next latch resolves. high_error_ck and
    high_error_ckb are each clock's high time less half the input period. restore is the time
    from the rising crossing of CKB to the sign change of the first restorer's cross-coupled pair.
    slew is the slower 20 to 80 % edge of CK and CKB. jitter is the rms edge jitter.
    """

    handover_master: float
    handover_slave: float
    high_error_ck: float
    high_error_ckb: float
    restore: float
    slew: float
    jitter: float

    def __post_init__(self):
        for name in ("handover_master", "handover_slave", "restore", "slew"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive time, not {value!r}")
        for name in ("high_error_ck", "high_error_ckb", "jitter"):
            value = getattr(self, name)
            if not math.isfinite(value):
                raise ModelError(f"{name} must be a finite time, not {value!r}")
        if self.jitter < 0:
            raise ModelError(f"jitter must not be negative, not {self.jitter!r}")


# LIMITS

def latch_limit(handover, high_error, jitter):
    """A latch hands over within its clock's high phase, T/2 + high_error, less the edge jitter."""
    need = handover - high_error + EDGE_SIGMAS * jitter
    if need <= 0:
        raise ModelError(f"a hand-over of {handover:.4g} s fits any half period with a high-time error of {high_error:.4g} s")
    return 1 / (2 * need)


def restore_limit(restore, jitter):
    """The restorer after stage 1 commits within RESTORE_FRACTION of an input period of the CKB edge."""
    return RESTORE_FRACTION / (restore + EDGE_SIGMAS * jitter)


def clock_limit(slew):
    """A clock of linear edges reaches full swing within a half period: T/2 >= slew / 0.6."""
    return 0.3 / slew


def limits(corner):
    return {
        "master": latch_limit(corner.handover_master, corner.high_error_ck, corner.jitter),
        "slave": latch_limit(corner.handover_slave, corner.high_error_ckb, corner.jitter),
        "restore": restore_limit(corner.restore, corner.jitter),
        "clock": clock_limit(corner.slew),
    }


def fmax(corner):
    """Highest input frequency, and the limit that sets it."""
    found = limits(corner)
    name = min(found, key=found.get)
    return found[name], name


# NOISE

def noise_floor(jitter, frequency):
    """Phase-noise floor in dBc/Hz of rms edge jitter at a carrier frequency."""
    if jitter <= 0 or frequency <= 0:
        raise ModelError("the noise floor needs a positive jitter and frequency")
    return 10 * math.log10((2 * math.pi * frequency) ** 2 * jitter ** 2 / frequency)


def jitter_from_floor(floor, frequency):
    """rms edge jitter in seconds of a phase-noise floor in dBc/Hz at a carrier frequency."""
    if frequency <= 0 or not math.isfinite(floor):
        raise ModelError("the jitter needs a finite floor and a positive frequency")
    return math.sqrt(10 ** (floor / 10) * frequency) / (2 * math.pi * frequency)


def stage_jitter(noise_volts, slew_rates):
    """rms jitter of stages in series, each its rms output noise over its slew rate at the crossing."""
    if len(noise_volts) != len(slew_rates) or not noise_volts:
        raise ModelError("each stage needs one noise voltage and one slew rate")
    if any(rate <= 0 for rate in slew_rates) or any(volts < 0 for volts in noise_volts):
        raise ModelError("slew rates must be positive and noise voltages not negative")
    return math.sqrt(sum((volts / rate) ** 2 for volts, rate in zip(noise_volts, slew_rates)))


# SENSITIVITY

def switch_amplitude(least, gain):
    """Amplitude at the amplifier output that the clock generator needs, from one transistor point:
    the least dividing amplitude at the source times the small-signal gain to the amplifier output."""
    if least <= 0 or gain <= 0:
        raise ModelError("the switching amplitude needs a positive amplitude and gain")
    return least * gain


def least_amplitude(switch, gain):
    """Least amplitude at the source, v_min(f) = V_switch / |H(f)|."""
    if switch <= 0 or gain <= 0:
        raise ModelError("the least amplitude needs a positive switching amplitude and gain")
    return switch / gain


def sensitivity_curve(gains, switch, fmax_ghz):
    """{GHz: least amplitude} over a gain curve {GHz: |H|}, ending at the model's fmax."""
    return {frequency: least_amplitude(switch, gain) for frequency, gain in gains.items() if frequency <= fmax_ghz}
