import re
import sys
from pathlib import Path

# The schematic for LVS of the whole macro: the block files inlined, with the
# estimated wire capacitors between the blocks left out, because LVS compares
# devices only and the drawn wires are in the layout itself.
ESTIMATE = re.compile(r";\s*estimated wire")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def inline(path, seen):
    path = path.resolve()
    if path in seen:
        return []
    if not path.is_file():
        raise NetlistError(f"no schematic file {path}")
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(path.parent / match.group(1).strip("\"'"), seen)
        elif ESTIMATE.search(line):
            if not line.lstrip().lower().startswith("c"):
                raise NetlistError(f"{path.name}: an estimated wire that is not a capacitor: {line.strip()}")
        else:
            lines.append(line)
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: lvs_netlist.py SCHEMATIC OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        text = "\n".join(inline(Path(sys.argv[1]), set())) + "\n"
    except NetlistError as error:
        print(f"lvs_netlist: {error}", file=sys.stderr)
        sys.exit(1)
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(text)
