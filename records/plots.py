#!/usr/bin/env python3
"""Datasheet plots from the recorded tables in doc/records."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
OWN_SUPPLY = {"tt": "1.8", "ss_cold": "1.62", "ss_hot": "1.62", "ff_hot": "1.98"}
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


class RecordError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Rows of a recorded CSV as dicts, with every named column present. Empty cells read None,
    other cells of the numeric columns must be numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing; run the make target that records it")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise RecordError(f"{path} has no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, 2):
            for name, numeric in columns.items():
                cell = (row[name] or "").strip()
                if not numeric:
                    row[name] = cell
                elif cell == "":
                    row[name] = None
                else:
                    try:
                        row[name] = float(cell)
                    except ValueError:
                        raise RecordError(f"{path} line {number}: {name} {cell!r} is not a number") from None
                    if not math.isfinite(row[name]):
                        raise RecordError(f"{path} line {number}: {name} is not finite")
            rows.append(row)
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def by_corner(rows):
    found = {}
    for row in rows:
        found.setdefault(row["corner"], []).append(row)
    unknown = [corner for corner in found if corner not in CORNERS]
    if unknown:
        raise RecordError(f"unknown corner {', '.join(unknown)}")
    return found


# PLOTS

def figure(width=5.5, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_fmax(out):
    rows = read_table(RECORDS / "fmax_supply.csv", {"corner": False, "vdd": True, "fmax_model_ghz": True,
                                                    "fmax_dividing_ghz": True, "fmax_failing_ghz": True})
    plt, fig, axes = figure()
    for corner, points in by_corner(rows).items():
        points = sorted(points, key=lambda row: row["vdd"])
        measured = [row for row in points if row["fmax_dividing_ghz"] is not None]
        modelled = [row for row in points if row["fmax_model_ghz"] is not None]
        colour = COLOURS[corner]
        axes.plot([row["vdd"] for row in modelled], [row["fmax_model_ghz"] for row in modelled], "--", color=colour)
        middles = [(row["fmax_dividing_ghz"] + row["fmax_failing_ghz"]) / 2 for row in measured]
        spans = [(row["fmax_failing_ghz"] - row["fmax_dividing_ghz"]) / 2 for row in measured]
        axes.errorbar([row["vdd"] for row in measured], middles, yerr=spans, fmt="o", color=colour, capsize=3,
                      label=f"{corner}")
        own = [row for row in measured if f"{row['vdd']:g}" == OWN_SUPPLY[corner]]
        for row in own:
            axes.plot(row["vdd"], (row["fmax_dividing_ghz"] + row["fmax_failing_ghz"]) / 2, "s", color=colour,
                      markersize=9, fillstyle="none")
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.text(1.625, 1.02, "1.0 GHz row", fontsize=8)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("highest input frequency (GHz)")
    axes.set_title("fmax, extracted core: transistors (points) and model (dashed)", fontsize=9)
    axes.legend(fontsize=8, title="squares: the corner's own supply", title_fontsize=7)
    save(plt, fig, out / "fmax.png")


def plot_noise(out):
    stages = ("amp", "shared", "pre", "drive")
    columns = {"corner": False, "jitter_fs": True, "floor_dbc_hz": True}
    columns.update({f"sigma_{stage}_fs": True for stage in stages})
    rows = read_table(RECORDS / "noise_split.csv", columns)
    plt, fig, axes = figure()
    width = 0.18
    corners = [row["corner"] for row in rows]
    for index, stage in enumerate(stages + ("total",)):
        key = "jitter_fs" if stage == "total" else f"sigma_{stage}_fs"
        values = [row[key] or 0.0 for row in rows]
        axes.bar([position + (index - 2) * width for position in range(len(rows))], values, width, label=stage)
    for position, row in enumerate(rows):
        if row["floor_dbc_hz"] is not None:
            axes.text(position, (row["jitter_fs"] or 0) + 8, f"{row['floor_dbc_hz']:.1f} dBc/Hz", ha="center", fontsize=8)
    axes.axhline(159.2, color="black", linewidth=0.8)
    axes.text(-0.45, 162, "-150 dBc/Hz", fontsize=8)
    axes.set_xticks(range(len(rows)), corners)
    axes.set_ylabel("rms edge jitter (fs)")
    axes.set_title("Noise floor by stage, estimate from .noise, extracted clock loads", fontsize=9)
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    save(plt, fig, out / "noise_split.png")


def plot_power(out):
    rows = read_table(RECORDS / "power.csv", {"corner": False, "fin": False, "power_mw": True})
    plt, fig, axes = figure()
    points = []
    for row in rows:
        text = row["fin"].lower()
        if not text.endswith("g"):
            raise RecordError(f"power.csv: input frequency {row['fin']!r} is not in GHz")
        points.append((float(text[:-1]), row["power_mw"]))
    points.sort()
    axes.plot([f for f, _ in points if _ is not None], [p for _, p in points if p is not None], "o-", color="tab:green")
    axes.axhline(3.0, color="black", linewidth=0.8)
    axes.text(0.2, 3.05, "3.0 mW limit, set at 1.0 GHz", fontsize=8)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("supply power (mW)")
    axes.set_title("Power at tt, 1.8 V, 27 C, 600 mVpp, TEST low, extracted core", fontsize=9)
    save(plt, fig, out / "power.png")


def plot_sensitivity(out):
    rows = read_table(RECORDS / "sensitivity.csv", {"corner": False, "frequency_ghz": True, "transistor_low_mvpp": True,
                                                    "transistor_high_mvpp": True, "model_mvpp": True})
    plt, fig, axes = figure()
    for corner, points in by_corner(rows).items():
        points = sorted(points, key=lambda row: row["frequency_ghz"])
        colour = COLOURS[corner]
        modelled = [row for row in points if row["model_mvpp"] is not None]
        axes.plot([row["frequency_ghz"] for row in modelled], [row["model_mvpp"] for row in modelled], "--", color=colour)
        # The transistors' least amplitude lies between the two ends of its search.
        measured = [row for row in points if row["transistor_low_mvpp"] is not None and row["transistor_high_mvpp"] is not None]
        for row in measured:
            axes.plot([row["frequency_ghz"]] * 2, [row["transistor_low_mvpp"], row["transistor_high_mvpp"]], color=colour)
        axes.plot([row["frequency_ghz"] for row in measured],
                  [math.sqrt(row["transistor_low_mvpp"] * row["transistor_high_mvpp"]) for row in measured],
                  "o", color=colour, label=corner)
    axes.set_yscale("log")
    axes.axhline(250, color="black", linewidth=0.8)
    axes.text(0.1, 262, "250 mVpp row at 0.9 GHz", fontsize=8)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("least input amplitude (mVpp)")
    axes.set_title("Sensitivity, extracted core: transistors (points) and model (dashed)", fontsize=9)
    axes.legend(fontsize=8)
    save(plt, fig, out / "sensitivity.png")


PLOTS = {"fmax": plot_fmax, "noise": plot_noise, "power": plot_power, "sensitivity": plot_sensitivity}


def main(argv=None):
    parser = argparse.ArgumentParser()
    # The names are checked here, because Python 3.11's argparse checks an empty nargs="*" list
    # against its choices as one value.
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)}; all when none is given")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    try:
        for name in args.plots or list(PLOTS):
            PLOTS[name](args.out)
    except RecordError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
