#!/usr/bin/env python3
"""Supply power of each core block, from a signoff sim run of the chain with the core's schematic."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep import commit  # noqa: E402


class SplitError(Exception):
    pass


# Instances of coqdiv8_core, by the first word of their line, and the block each belongs to.
# A clock-powered latch takes its current from its clock, so the stages show under their drivers.
BLOCKS = [
    ("xclkgen3", "clock generator of stage 3"),
    ("xclkgen", "clock generator, with stage 1"),
    ("xrestore1", "restorer 1, with stage 2"),
    ("xrestore2m", "restorer 2m"),
    ("xrestore2", "restorer 2"),
    ("xrestore3", "restorer 3"),
    ("xselect", "phase selector"),
    ("xmtap", "observation taps"),
    ("xmdum", "observation taps"),
    ("xdiv", "latch stages"),
]


def block_of(word):
    for prefix, block in BLOCKS:
        if word == prefix or (word.startswith(prefix) and prefix in ("xmtap", "xmdum", "xdiv")):
            return block
    return None


def split_core(cells):
    """The cells text with each core instance on a supply of its own, and the blocks found."""
    match = re.search(r"(?ms)^\.subckt\s+coqdiv8_core\b.*?^\.ends\b", cells)
    if not match:
        raise SplitError("the run's cells hold no subcircuit coqdiv8_core")
    body = match.group(0).splitlines()
    header, lines, end = body[0], body[1:-1], body[-1]
    if "vdd" not in header.split():
        raise SplitError("coqdiv8_core has no port vdd")
    blocks, out = {}, [header]
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or not words[0].lower().startswith("x"):
            out.append(line)
            continue
        block = block_of(words[0].lower())
        if block is None:
            raise SplitError(f"core instance {words[0]} belongs to no block (a flat extraction can't be split; run the schematic)")
        node = "vdd_" + re.sub(r"\W", "_", block)
        blocks[block] = node
        comment = line.index(";") if ";" in line else len(line)
        words = line[:comment].split()
        out.append(" ".join(node if word == "vdd" else word for word in words))
    for number, (block, node) in enumerate(sorted(blocks.items())):
        out.append(f"vsplit{number} vdd {node} 0")
    out.append(end)
    return cells[:match.start()] + "\n".join(out) + cells[match.end():], sorted(blocks)


def split_deck(deck, blocks, start, stop):
    measures = [f".meas tran psplit{n} avg par('i(v.xdut.xcore.vsplit{n})*vdd*1e3') from={start} to={stop}"
                for n in range(len(blocks))]
    measures.append(f".meas tran ptotal avg par('-i(vsupply)*vdd*1e3') from={start} to={stop}")
    text = re.sub(r"(?mi)^\.end\s*$", "\n".join(measures) + "\n.end", deck, count=1)
    if text == deck:
        raise SplitError("the run's deck has no .end line")
    return text


def read_figures(log, count):
    values = {}
    for name, value in re.findall(r"(?mi)^(psplit\d+|ptotal)\s*=\s*(\S+)", log):
        try:
            values[name] = float(value)
        except ValueError:
            raise SplitError(f"{name} = {value!r} is not a number (failed measure)") from None
    wanted = [f"psplit{n}" for n in range(count)] + ["ptotal"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SplitError(f"no value for {', '.join(missing)} in the ngspice log")
    return [values[f"psplit{n}"] for n in range(count)], values["ptotal"]


def shown(value):
    """Four decimals, with no minus sign on a leakage that rounds to zero."""
    return f"{value:.4f}" if round(value, 4) != 0 else "0.0000"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, action="append", required=True, help="signoff sim run folder (run.sp, cells.spice)")
    parser.add_argument("--label", action="append", required=True, help="column name for each run")
    parser.add_argument("--window", action="append", required=True, help="start,stop of the power window of each run, in s")
    parser.add_argument("--spice-init", type=Path, required=True, help="folder of signoff's .spiceinit")
    parser.add_argument("--command", required=True)
    parser.add_argument("--markdown", type=Path, required=True)
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--commit", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if not (len(args.run) == len(args.label) == len(args.window)):
            raise SplitError("give one --label and one --window for each --run")
        made_on = args.commit.read_text().strip() if args.commit.is_file() else ""
        if not made_on:
            raise SplitError(f"{args.commit} does not name the commit of the run")
        if not (args.spice_init / ".spiceinit").is_file():
            raise SplitError(f"no .spiceinit in {args.spice_init}")
        columns, names = [], None
        for run, window in zip(args.run, args.window):
            for name in ("run.sp", "cells.spice"):
                if not (run / name).is_file():
                    raise SplitError(f"missing file {run / name}")
            start, _, stop = window.partition(",")
            cells, blocks = split_core((run / "cells.spice").read_text())
            if names is not None and blocks != names:
                raise SplitError(f"{run} holds other blocks than the first run")
            names = blocks
            folder = run / "split"
            folder.mkdir(exist_ok=True)
            (folder / "cells.spice").write_text(cells)
            (folder / "run.sp").write_text(split_deck((run / "run.sp").read_text(), blocks, start, stop))
            environment = os.environ | {"SPICE_USERINIT_DIR": str(args.spice_init.resolve())}
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
            (folder / "run.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or re.search(r"(?mi)^\s*error\b", done.stdout + done.stderr):
                raise SplitError(f"ngspice failed in {folder} (exit {done.returncode})")
            columns.append(read_figures(done.stdout, len(blocks)))
    except SplitError as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1

    header = "| block | " + " | ".join(f"{label} (mW)" for label in args.label) + " |"
    lines = [f"<!-- Generated by records/power_split.py from `{args.command}`; do not edit. -->", "",
             "Supply power of each block of the core's schematic at tt, 1.0 GHz, 600 mVpp, TEST low, SEL 00, "
             "each block on a supply of its own. The latches take their current from their clocks, so each stage "
             "shows under the block that drives its clock, and the latch stages' own supply carries only their "
             f"n-wells. Run on commit {made_on}.", "", header,
             "|---|" + "---|" * len(columns)]
    rows = ["block," + ",".join(args.label)]
    for number, block in enumerate(names):
        lines.append(f"| {block} | " + " | ".join(shown(column[0][number]) for column in columns) + " |")
        rows.append(f"{block}," + ",".join(f"{column[0][number]:.5f}" for column in columns))
    others = [total - sum(parts) for parts, total in columns]
    lines.append("| amplifier, output select and load flip-flop | " + " | ".join(f"{value:.4f}" for value in others) + " |")
    lines.append("| total | " + " | ".join(f"{total:.4f}" for _, total in columns) + " |")
    rows.append("amplifier output select and load," + ",".join(f"{value:.5f}" for value in others))
    rows.append("total," + ",".join(f"{total:.5f}" for _, total in columns))
    args.markdown.write_text("\n".join(lines) + "\n")
    args.csv.write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
