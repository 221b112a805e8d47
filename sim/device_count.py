#!/usr/bin/env python3
# ----------------------------------------------------------------------
# device_count.py    Kit device counts of every cell
# ----------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SPICE   = ROOT / "spice"
TOP     = "eskstepclock"
KINDS   = ("mosfet", "varactor", "capacitor", "resistor")
KIT     = re.compile(r"^sky130_fd_pr__(\w+)$", re.IGNORECASE)
PARAM   = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class CountError(Exception):
    pass


@dataclass
class Cell:
    name:       str
    ports:      list
    defaults:   dict
    instances:  list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CountError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_parameters(words):
    # positional words, then name=value pairs
    text = " ".join(words)
    first = PARAM.search(text)
    head = text[:first.start()].split() if first else text.split()
    params = {k.lower(): v for k, v in PARAM.findall(text[first.start():])} if first else {}
    return head, params


def read_cells(files):
    cells = {}
    for path in files:
        cell = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if cell is not None:
                    raise CountError(f"{path}: .subckt {words[1]} inside {cell.name}")
                head, params = split_parameters(words[2:])
                cell = Cell(words[1].lower(), head, params)
            elif key == ".ends":
                if cell is None:
                    raise CountError(f"{path}: .ends outside a subcircuit")
                cells[cell.name] = cell
                cell = None
            elif key.startswith("."):
                continue
            elif cell is None:
                raise CountError(f"{path}: element outside a subcircuit: {line!r}")
            else:
                cell.instances.append(words)
        if cell is not None:
            raise CountError(f"{path}: {cell.name} has no .ends")
    return cells


def evaluate(value, scope):
    text = value.strip("{}")
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except Exception as error:
        raise CountError(f"cannot evaluate {value!r} with {scope}: {error}") from None


def kind_of(model):
    match = KIT.match(model)
    if not match:
        return None
    name = match.group(1).lower()
    if name.startswith(("nfet", "pfet")):
        return "mosfet"
    if name.startswith("cap_var"):
        return "varactor"
    if name.startswith("cap"):
        return "capacitor"
    if name.startswith("res"):
        return "resistor"
    raise CountError(f"kit device of unknown kind: {model}")


def element_model(words):
    # the model of a subcircuit call or an R, C or L element, or None for a plain value
    head, _ = split_parameters(words[1:])
    letter = words[0][0].lower()
    if letter == "x":
        return head[-1]
    if letter in "rcl" and len(head) >= 3 and not re.match(r"^[\d.+-]", head[2]):
        return head[2]
    if letter in "rclvie":
        return None
    raise CountError(f"element of unknown kind: {' '.join(words)}")


def count(cells, name, scope=None, stack=()):
    """Instances and multiplied devices of every kind below cell name."""
    if name not in cells:
        raise CountError(f"no subcircuit {name}")
    if name in stack:
        raise CountError(f"recursive subcircuit {name}")
    cell = cells[name]
    scope = {**{k: evaluate(v, {}) for k, v in cell.defaults.items()}, **(scope or {})}
    totals = {k: [0, 0.0] for k in KINDS}
    for words in cell.instances:
        model = element_model(words)
        if model is None:
            continue
        _, params = split_parameters(words[1:])
        multiplier = evaluate(params.get("m", "1"), scope)
        kind = kind_of(model)
        if kind is not None:
            totals[kind][0] += 1
            totals[kind][1] += multiplier
            continue
        inner = {k: evaluate(v, scope) for k, v in params.items() if k != "m"}
        below = count(cells, model.lower(), inner, stack + (name,))
        for k in KINDS:
            totals[k][0] += below[k][0]
            totals[k][1] += below[k][1] * multiplier
    return totals


def table(cells, names):
    rows = ["| Cell | MOSFET instances | MOSFETs with m= | Capacitors | Resistors |",
            "|---|---|---|---|---|"]
    for name in names:
        totals = count(cells, name)
        capacitors = totals["capacitor"][0] + totals["varactor"][0]
        rows.append(f"| {name} | {totals['mosfet'][0]} | {totals['mosfet'][1]:g} | "
                    f"{capacitors} | {totals['resistor'][0]} |")
    return rows


def file_cells(cells, files):
    # the cell that each file is named after
    return [Path(f).stem.lower() for f in files if Path(f).stem.lower() in cells]


def revision():
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the kit devices of every cell.")
    parser.add_argument("files", nargs="*", type=Path)
    args = parser.parse_args(argv)
    files = args.files or sorted(SPICE.glob("*.sp"))
    try:
        cells = read_cells(files)
        blocks = [n for n in file_cells(cells, files) if n != TOP]
        names = sorted(blocks) + ([TOP] if TOP in cells else [])
        rows = table(cells, names)
    except (CountError, OSError) as error:
        print(f"device_count: {error}", file=sys.stderr)
        return 1
    print(f"Kit devices of spice/*.sp at {revision()}, counted through the hierarchy by sim/device_count.py")
    print()
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
