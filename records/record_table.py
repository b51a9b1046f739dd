#!/usr/bin/env python3
"""Markdown table of a signoff sim run at extra corners or under mismatch."""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Where", "Status")
ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<status>[^:]+): (?P<rest>.*)$")
COUNT = re.compile(r"(?P<count>\d+) values from \S+ to \S+(?:, (?P<outside>\d+) outside)?\s*$")
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<index>\d+)$")
PRINTOUT = re.compile(r"^(?P<bench>\w+) (?P<where>\S+): (?P<pairs>\w+=.*)$")
STATUS = re.compile(r"^(?P<verdict>met|missed|measured|not measured)(?P<schematic> on the schematic)?"
                    r"(?P<stretch> \(stretch\))?$")
KIT_CELL = re.compile(r"^sky130_(fd|ef)_sc_")
SCHEMATIC = ".schematic.spice"


class RecordError(Exception):
    pass


# CONFIGURATION

def read_config(path, root):
    """Corners and rows of a configuration, with the files that it includes."""
    corners = {}
    rows = {}
    visited = set()

    def visit(file):
        if file.resolve() in visited:
            raise RecordError(f"{file} is included twice")
        visited.add(file.resolve())
        if not file.is_file():
            raise RecordError(f"{file} is missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{file} is not valid TOML ({error})") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(root / name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row

    visit(Path(path))
    return corners, rows


# SIGNOFF OUTPUT

def read_values(path):
    """Figures of spec/values.csv as (row, where, value, unit, netlist)."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in VALUE_COLUMNS):
            raise RecordError(f"{path} lacks the columns {', '.join(VALUE_COLUMNS)}")
        figures = []
        for line in reader:
            if None in line.values() or None in line:
                raise RecordError(f"{path} line {reader.line_num} has the wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path} line {reader.line_num}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path} line {reader.line_num}: {line['row']} is not finite")
            figures.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
    if not figures:
        raise RecordError(f"{path} holds no figures")
    return figures


def split_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path):
    """Limit, worst figure and status of each row of spec/table.md, by its about text."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise RecordError(f"{path} holds no table rows")
    header = split_cells(lines[0])
    if any(name not in header for name in TABLE_COLUMNS):
        raise RecordError(f"{path} lacks the columns {', '.join(TABLE_COLUMNS)}")
    if not set(lines[1].replace("|", "").strip()) <= set("-: "):
        raise RecordError(f"{path} has no separator line under its header")
    entries = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise RecordError(f"{path} has a line of {len(cells)} cells under {len(header)} columns")
        entry = dict(zip(header, cells))
        if entry["Row"] in entries:
            raise RecordError(f"{path} lists '{entry['Row']}' twice")
        entries[entry["Row"]] = entry
    return entries


def read_log(path):
    """Row verdicts and each run's printed figures, from what signoff sim printed.

    A verdict is (status, values, outside, reason). A run's figures are keyed by
    (bench, where), so a row that signoff could not judge at every corner still
    shows the corners where its run gave a value.
    """
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    verdicts = {}
    printed = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        match = ROW_LINE.match(line)
        if match:
            status = match["status"]
            if not STATUS.match(status):
                raise RecordError(f"{path}: row {match['name']} has the status '{status}', "
                                  "which signoff does not print")
            count = COUNT.search(match["rest"])
            reason = ""
            if status.startswith("not measured"):
                values, outside = None, None
                reason = match["rest"].split("; see ")[0]
            elif count:
                values, outside = int(count["count"]), int(count["outside"] or 0)
            else:
                values, outside = 1, int(status.startswith("missed"))
            verdicts[match["name"]] = (status, values, outside, reason)
            continue
        match = PRINTOUT.match(line)
        if match:
            figures = {}
            for pair in match["pairs"].split(", "):
                name, _, value = pair.partition("=")
                figures[name] = value
            printed[(match["bench"], match["where"])] = figures
    if not verdicts:
        raise RecordError(f"{path} holds no row verdicts")
    return verdicts, printed


def printed_figure(printed, row, where, log):
    bench, _, name = row["figure"].partition(".")
    text = printed.get((bench, where), {}).get(name)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{log}: {bench} at {where} printed {name}={text}, which is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{log}: {bench} at {where} printed {name} that is not finite")
    return value


# JOINED ROWS

def collect(folder, log, rows, corners=None):
    """Each row of the run in table order, with its figures, limit, status and count outside.

    corners: the corners of a run without samples, where the figures of a row
    that signoff could not judge are taken from its printout.
    """
    figures = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    verdicts, printed = read_log(log)
    sources = read_netlists(folder)

    abouts = {}
    for name, row in rows.items():
        about = row.get("about", name)
        if about in abouts:
            raise RecordError(f"rows {abouts[about]} and {name} share the text '{about}'")
        abouts[about] = name

    collected = {}
    for about, entry in table.items():
        if about not in abouts:
            raise RecordError(f"table.md row '{about}' is not in the configuration")
        name = abouts[about]
        if name not in verdicts:
            raise RecordError(f"row {name} has no verdict in {log}")
        collected[name] = {"row": rows[name], "table": entry, "verdict": verdicts[name],
                           "unit": entry.get("Unit", ""), "figures": []}

    for name, where, value, unit, netlist in figures:
        if name not in collected:
            raise RecordError(f"row {name} of values.csv has no line in table.md")
        collected[name]["figures"].append((where, value, netlist))

    for name, record in collected.items():
        record["status"] = status(name, record["table"]["Status"], record["verdict"][0], log, sources)
        values = record["verdict"][1]
        if values is not None and values != len(record["figures"]):
            raise RecordError(f"row {name} has {len(record['figures'])} figures but {values} in {log}")
        if values is None and corners and not record["figures"]:
            for corner in corners:
                value = printed_figure(printed, record["row"], corner, log)
                if value is not None:
                    record["figures"].append((corner, value, None))
    return collected


# FORMATTING

def number(value):
    return f"{value:.5g}"


def read_netlists(folder):
    """Blocks and kit cells of the run, each split into (extracted, schematic), from its netlists folder."""
    netlists = sorted((folder / "netlists").glob("*.spice"))
    if not netlists:
        raise RecordError(f"{folder / 'netlists'} holds no cell netlists")
    extracted = [path.name.removesuffix(".spice") for path in netlists if not path.name.endswith(SCHEMATIC)]
    schematic = [path.name.removesuffix(SCHEMATIC) for path in netlists if path.name.endswith(SCHEMATIC)]
    both = sorted(set(extracted) & set(schematic))
    if both:
        raise RecordError(f"{folder / 'netlists'} holds both the extracted and the schematic netlist of "
                          f"{', '.join(both)}, so it does not show which one the run simulated")
    blocks = tuple([name for name in names if not KIT_CELL.match(name)] for names in (extracted, schematic))
    kit = tuple([name for name in names if KIT_CELL.match(name)] for names in (extracted, schematic))
    return blocks, kit


def joined(names):
    if len(names) == 1:
        return names[0]
    return f"{', '.join(names[:-1])} and {names[-1]}"


def cell_names(blocks, kit, listed):
    """Blocks by name, then kit cells as one group, whose names follow in parentheses if listed."""
    if not kit:
        return joined(blocks)
    return joined(blocks + ["kit cells" + f" ({', '.join(kit)})" * listed])


def sources_text(sources):
    """The netlists of the run as a Status column gives them."""
    (extracted, schematic), (kit_extracted, kit_schematic) = sources
    if not extracted and not kit_extracted:
        return "every cell schematic"
    if not schematic and not kit_schematic:
        return "every cell extracted"
    return (f"{cell_names(extracted, kit_extracted, False)} extracted, "
            f"{cell_names(schematic, kit_schematic, False)} schematic")


def status(name, table_status, log_status, log, sources):
    """Signoff's verdict of a row with the run's netlists in place of its own wording."""
    table_match = STATUS.match(table_status)
    if not table_match:
        raise RecordError(f"row {name} has the status '{table_status}' in table.md, which signoff does not write")
    log_match = STATUS.match(log_status)
    if table_match.group("verdict", "schematic") != log_match.group("verdict", "schematic"):
        raise RecordError(f"row {name} is '{table_status}' in table.md but '{log_status}' in {log}")
    (_, schematic), (_, kit_schematic) = sources
    if table_match["schematic"] and not schematic and not kit_schematic:
        raise RecordError(f"row {name} is '{table_status}' but the run's netlists hold no schematic")
    return f"{table_match['verdict']}, {sources_text(sources)}" + " (stretch)" * bool(table_match["stretch"])


def provenance(folder):
    """Which cells the run simulated from the schematic and which from the extracted layout."""
    (extracted, schematic), (kit_extracted, kit_schematic) = read_netlists(folder)
    if not extracted and not kit_extracted:
        return f"Every figure is from the schematic of {cell_names(schematic, kit_schematic, True)}."
    if not schematic and not kit_schematic:
        return f"Every figure is from the extracted layout of {cell_names(extracted, kit_extracted, True)}."
    return (f"The run simulated {cell_names(extracted, kit_extracted, True)} from the extracted layout and "
            f"{cell_names(schematic, kit_schematic, True)} from the schematic.")


def outside_text(record):
    _, values, outside, _ = record["verdict"]
    if values is None:
        return "not measured"
    if "min" not in record["row"] and "max" not in record["row"]:
        return ""
    return f"{outside} of {values}"


def reasons(collected):
    """Why signoff could not judge a row, one bullet each."""
    notes = [f"- {name}: {record['verdict'][3]}" for name, record in collected.items() if record["verdict"][3]]
    if not notes:
        return []
    return ["", "Rows that signoff could not judge at every corner:", ""] + notes


def corner_table(corners, names):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


def header(title, command, run, config, folder, more=""):
    return [f"# {title}", "",
            f"Generated by `{command}`, which ran `{run}` and wrote this table with records/record_table.py. "
            "Do not edit it by hand.", "",
            f"The configuration is {config}. {provenance(folder)}{more}", ""]


def crossings(collected, corners, names, config, command, run, folder):
    lines = header("Crossing corners", command, run, config, folder)
    lines += corner_table(corners, names)
    lines += ["",
              "Each row is judged at every corner of the run, also where the specification sets it at fewer "
              "corners (see Set at). A miss of such a row at a crossing is shown but is not a miss of the "
              "specification. Outside counts the corners whose figure misses the limit. A row that signoff "
              "could not judge at every corner has no values.csv entry, so its figures at the other corners "
              "are those that signoff printed for their runs.", ""]
    lines.append("| Row | Set at | Limit | Unit | " + " | ".join(names) + " | Outside | Status |")
    lines.append("|---|---|---|---|" + "---|" * len(names) + "---|---|")
    for name, record in collected.items():
        by_corner = {}
        for where, value, _ in record["figures"]:
            if where not in names:
                raise RecordError(f"row {name} has a figure at {where}, which is not a corner of this run")
            by_corner[where] = value
        set_at = ", ".join(record["row"].get("corners", ["every corner"]))
        cells = [number(by_corner[corner]) if corner in by_corner else "" for corner in names]
        lines.append(f"| {name} | {set_at} | {record['table']['Limit']} | {record['unit']} | "
                     + " | ".join(cells) + f" | {outside_text(record)} | {record['status']} |")
    return lines + reasons(collected)


def mismatch(collected, corners, config, command, run, folder):
    sampled = {name: record for name, record in collected.items() if record["row"].get("samples")}
    if not sampled:
        raise RecordError("the run holds no row with samples")
    used = []
    table = []
    for name, record in sampled.items():
        values = {}
        for where, value, _ in record["figures"]:
            match = SAMPLE.match(where)
            if not match:
                raise RecordError(f"row {name} has a figure at '{where}', which is not a sample")
            values.setdefault(match["corner"], []).append(value)
        if not values:
            values = {corner: [] for corner in record["row"].get("corners", [])}
        for corner in values:
            if corner not in corners:
                raise RecordError(f"row {name} has samples at {corner}, which the configuration does not define")
            if corner not in used:
                used.append(corner)
        if len(values) != 1:
            raise RecordError(f"row {name} has samples at {', '.join(values)}; give each corner its own row")
        (corner, samples), = values.items()
        if record["verdict"][1] is None:
            spread = ["", "", "", "", "", ""]
        elif len(samples) < 2:
            raise RecordError(f"row {name} has fewer than two samples")
        else:
            bounded = "min" in record["row"] or "max" in record["row"]
            worst = f"{record['table']['Worst']} ({record['table']['Where']})" if bounded else ""
            spread = [str(len(samples)), number(min(samples)), number(max(samples)),
                      number(statistics.mean(samples)), number(statistics.stdev(samples)), worst]
        table.append(f"| {name} | {corner} | {record['table']['Limit']} | {record['unit']} | "
                     + " | ".join(spread) + f" | {outside_text(record)} | {record['status']} |")

    lines = header("Mismatch records", command, run, config, folder, " The samples use signoff's fixed seeds.")
    lines += corner_table(corners, used)
    lines += ["",
              "Sigma is the sample standard deviation. Worst is the sample that signoff reports against the "
              "limit, and Outside counts the samples that miss it.", "",
              "| Row | Corner | Limit | Unit | Samples | Least | Greatest | Mean | Sigma | Worst | Outside | Status |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    return lines + table + reasons(sampled)


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("layout", choices=["crossings", "mismatch"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", required=True, help="the signoff sim folder given to --out")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--corners", help="the corners given to --corner, with commas")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--signoff", required=True, help="the signoff sim command line")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv[1:])

    try:
        corners, rows = read_config(Path(arguments.root) / arguments.config, Path(arguments.root))
        if arguments.layout == "crossings":
            if not arguments.corners:
                raise RecordError("crossings need --corners")
            names = arguments.corners.split(",")
            missing = [name for name in names if name not in corners]
            if missing:
                raise RecordError(f"{arguments.config} defines no corner {', '.join(missing)}")
            collected = collect(Path(arguments.run), Path(arguments.log), rows, names)
            lines = crossings(collected, corners, names, arguments.config, arguments.command, arguments.signoff,
                              Path(arguments.run))
        else:
            collected = collect(Path(arguments.run), Path(arguments.log), rows)
            lines = mismatch(collected, corners, arguments.config, arguments.command, arguments.signoff,
                             Path(arguments.run))
    except RecordError as error:
        print(f"error: no table written: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
