import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "model"))

import model_params  # noqa: E402
from model_params import MeasureError  # noqa: E402


# NET NAMES

# Nets of the core that the bench probes, as (flat extraction, schematic) names.
CORE_NETS = {
    "ck": ("ck", "ck"),
    "ckb": ("ckb", "ckb"),
    "m1": ("m1", "m1"),
    "mb1": ("mb1", "mb1"),
    "q1": ("q1", "q1"),
    "qb1": ("qb1", "qb1"),
    "xn1": ("xrestore1_xn", "xrestore1.xn"),
    "xp1": ("xrestore1_xp", "xrestore1.xp"),
}


def core_body(netlist):
    """Lines of the coqdiv8_core subcircuit in a netlist."""
    match = re.search(r"(?ims)^\.subckt\s+coqdiv8_core\b(.*?)^\.ends", netlist)
    if not match:
        raise MeasureError("the netlist holds no subcircuit coqdiv8_core")
    return match.group(1)


def core_nets(netlist, instance):
    """Probe paths under the core instance xcore, taken from the netlist: the extraction is flat
    (xrestore1/xn is written xrestore1_xn), the schematic keeps its hierarchy."""
    body = core_body(netlist)
    tokens = set(re.findall(r"[\w.]+", body.lower()))
    flat = "xrestore1_xn" in tokens and "xrestore1_xp" in tokens
    hierarchical = re.search(r"(?im)^x\w*\s.*\bcoqdiv8_div2\s*$", body) is not None
    hierarchical = hierarchical and re.search(r"(?im)^x\w*\s.*\bcoqdiv8_restore\s*$", body) is not None
    if flat == hierarchical:
        raise MeasureError("the core netlist is neither a flat extraction nor the schematic")
    nets = {}
    for key, (flat_name, schematic_name) in CORE_NETS.items():
        name = flat_name if flat else schematic_name
        if flat and name not in tokens:
            raise MeasureError(f"the extracted core has no net {name}")
        nets[key] = f"{instance}.{name}"
    return nets


# DECKS

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VPK = 0.3  # 600 mVpp from the 50 ohm source
SETTLE_PERIODS = 3  # output periods before any measure
CHECK_PERIODS = 4  # output periods that must each be 8 input periods


def expand(path):
    """A bench include file with its own includes in line and $ROOT spelled out, because
    ngspice reads the deck without the sign-off's substitutions."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/bench/"):
            lines += expand(ROOT / words[1].removeprefix("$ROOT/"))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


class Bench:
    def __init__(self, folder, header, netlist, pdk_root):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cells = Path(pdk_root) / STANDARD_CELLS
        for path in (self.header, self.netlist, self.cells):
            if not path.is_file():
                raise MeasureError(f"missing file {path}")
        self.nets = core_nets(self.netlist.read_text(), "xdut.xcore")
        self.fixture = "\n".join(expand(ROOT / "bench" / "fixture.inc") + expand(ROOT / "bench" / "sel00.inc")
                                 + expand(ROOT / "bench" / "mc_low.inc") + expand(ROOT / "bench" / "pd_low.inc"))
        self.runs = 0

    def deck(self, name, fin, probes):
        periods = SETTLE_PERIODS + CHECK_PERIODS + 1
        stop = periods * 8 / fin
        # Only the characterisation reads times in picoseconds. The bracket's points only ask whether
        # the chain divides, which a 40 ps step decides as a 20 ps step does.
        step = min(20e-12, 0.02 / fin) if name == "characterise" else min(40e-12, 0.04 / fin)
        vectors = " ".join(f"v({probe})" for probe in probes)
        return f"""coqdiv8 model bench, {name}, {fin / 1e9:.6g} GHz at 600 mVpp
.include {self.header}
.include {self.netlist}
.include {self.cells}

* VCO
vrf rf_source 0 sin(0 {VPK} {fin:.9g})

{self.fixture}

.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {vectors}
quit
.endc
.end
"""

    def simulate(self, name, fin, probes):
        """Runs one transient and returns its waveforms. Any simulator error is fatal."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(name, fin, probes))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        failed = simulator_errors(result.stdout + result.stderr)
        if result.returncode != 0 or failed:
            raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}): {'; '.join(failed[:3])}")
        waveforms = model_params.read_waveforms(self.folder / f"{name}.txt", probes)
        stop = (SETTLE_PERIODS + CHECK_PERIODS + 1) * 8 / fin
        if waveforms["time"][-1] < 0.999 * stop:
            raise MeasureError(f"{name} stopped at {waveforms['time'][-1]:.4g} s of {stop:.4g} s")
        return waveforms


SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                             r"unable to open|no such vector|undefined parameter|too (few|many) parameters for subcircuit|"
                             r"can't find model|unknown subckt|could not find", re.I | re.M)


def simulator_errors(text):
    return [line.strip() for line in text.split("\n") if SIMULATOR_ERROR.search(line)]


# CHARACTERISATION

CHARACTERISE_AT = 1.0e9  # the main function's input frequency, which divides at every corner
LIMITS_FILE = ROOT / "signoff" / "coqdiv8.limits.toml"


def noise_limit(path=LIMITS_FILE):
    """The specification's noise floor, which sets the edge jitter allowance."""
    import tomllib
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"can't read the limits in {path}: {error}")
    found = [row["max"] for row in rows if row.get("name") == "noise_floor" and "max" in row]
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} noise_floor rows with a max, not one")
    return float(found[0])


def corner_parameters(waveforms, nets, vdd, fin, jitter):
    """The model's parameters from one run of the chain."""
    import coqdiv8
    time = waveforms["time"]
    start = SETTLE_PERIODS * 8 / fin
    if not model_params.divides(time, waveforms["div_out"], vdd, fin, start, CHECK_PERIODS):
        raise MeasureError(f"the chain does not divide by 8 at {fin / 1e9:.4g} GHz, where it is characterised")
    wave = {key: waveforms[net] for key, net in nets.items() if net in waveforms}
    level = coqdiv8.RESOLVE_SHARE * vdd
    return coqdiv8.Corner(
        handover_master=model_params.handover_delays(time, wave["ck"], wave["m1"], wave["mb1"], vdd, level, start).mean(),
        handover_slave=model_params.handover_delays(time, wave["ckb"], wave["q1"], wave["qb1"], vdd, level, start).mean(),
        high_error_ck=model_params.high_time_error(time, wave["ck"], vdd, fin, start),
        high_error_ckb=model_params.high_time_error(time, wave["ckb"], vdd, fin, start),
        restore=model_params.handover_delays(time, wave["ckb"], wave["xp1"], wave["xn1"], vdd, 1e-3, start).mean(),
        slew=max(model_params.slew(time, wave["ck"], vdd, start), model_params.slew(time, wave["ckb"], vdd, start)),
        jitter=jitter,
    )


# SEARCH

BRACKET = 0.2  # each end of the first bracket, and each widening step, as a share of the prediction
WIDENINGS = 6
BISECTIONS = 4


def search(divides, prediction):
    """Highest dividing and lowest failing input frequency found by bracketing the prediction
    and bisecting. divides(f) runs the transistors at f. Returns (dividing, failing, points)."""
    if not (prediction > 0 and prediction < float("inf")):
        raise MeasureError(f"no search around a prediction of {prediction!r} Hz")
    points = {}

    def run(frequency):
        if frequency not in points:
            points[frequency] = bool(divides(frequency))
        return points[frequency]

    low, high = prediction * (1 - BRACKET), prediction * (1 + BRACKET)
    for _ in range(WIDENINGS + 1):
        low_divides, high_divides = run(low), run(high)
        if low_divides and not high_divides:
            break
        if low_divides:
            low, high = high, high * (1 + BRACKET)
        elif not high_divides:
            low, high = low * (1 - BRACKET), low
        else:
            raise MeasureError(f"the chain fails at {low / 1e9:.4g} GHz but divides at {high / 1e9:.4g} GHz")
    else:
        raise MeasureError(f"no dividing and failing pair within {WIDENINGS} widenings of {prediction / 1e9:.4g} GHz")

    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if run(middle):
            low = middle
        else:
            high = middle
    return low, high, points


def error_pct(prediction, transistors):
    """Magnitude of the model's error against the transistors, in percent."""
    if transistors <= 0:
        raise MeasureError(f"no error against a transistor fmax of {transistors!r} Hz")
    return abs(prediction - transistors) / transistors * 100


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff, which sets it")
    return value


def main():
    import coqdiv8
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    bench = Bench(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("PDK_ROOT"))
    jitter = coqdiv8.jitter_from_floor(noise_limit(), CHARACTERISE_AT)

    probes = ["div_out"] + [bench.nets[key] for key in ("ck", "ckb", "m1", "mb1", "q1", "qb1", "xn1", "xp1")]
    waveforms = bench.simulate("characterise", CHARACTERISE_AT, probes)
    corner = corner_parameters(waveforms, bench.nets, vdd, CHARACTERISE_AT, jitter)
    prediction, binding = coqdiv8.fmax(corner)
    print(f"model: {binding} limit binds", flush=True)

    def divides(frequency):
        name = f"point_{frequency / 1e9:.5f}g".replace(".", "p")
        waves = bench.simulate(name, frequency, ["div_out"])
        result = model_params.divides(waves["time"], waves["div_out"], vdd, frequency,
                                      SETTLE_PERIODS * 8 / frequency, CHECK_PERIODS)
        print(f"transistors at {frequency / 1e9:.4f} GHz: {'divide' if result else 'fail'}", flush=True)
        return result

    # The transistors' figure is the middle of the last bracket, because the prediction
    # itself lies on the bisection grid and its error would otherwise read zero.
    dividing, failing, _ = search(divides, prediction)
    transistors = (dividing + failing) / 2
    figures = {
        "fmax_error_pct": error_pct(prediction, transistors),
        "fmax_model_ghz": prediction / 1e9,
        "fmax_transistors_ghz": transistors / 1e9,
        "fmax_dividing_ghz": dividing / 1e9,
        "fmax_failing_ghz": failing / 1e9,
        "handover_master_ps": corner.handover_master * 1e12,
        "handover_slave_ps": corner.handover_slave * 1e12,
        "restore_ps": corner.restore * 1e12,
        "high_error_ck_ps": corner.high_error_ck * 1e12,
        "high_error_ckb_ps": corner.high_error_ckb * 1e12,
        "slew_ps": corner.slew * 1e12,
        "transients": bench.runs,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
