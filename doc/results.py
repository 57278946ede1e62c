"""Writes doc/results.rst, the datasheet's table of figures, from the values of a whole sign-off run."""

import argparse
import csv
import fnmatch
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODULATOR = "loris_delta"
SLOW = "loris_delta_5k"
ARRAY = "int1_caps"
SPEEDS = {MODULATOR: "20 kHz", SLOW: "5 kHz", ARRAY: "20 kHz"}
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
MODELS = {"model": "model", "track.agreement_pct": "model and transistors"}
LOGIC = {"logic": "RTL", "reset": "RTL", "flow": "logic flow report"}
COLUMNS = ["Row", "Description", "Limit at 20 kHz", "Min", "Typ", "Max", "Limit at 5 kHz", "Min", "Typ", "Max",
           "Unit", "Source", "Notes"]


class ResultsError(ValueError):
    pass


def shown(path):
    try:
        return path.resolve().relative_to(Path.cwd())
    except ValueError:
        return path


def need(path):
    if not path.is_file():
        raise ResultsError(f"{shown(path)} is missing")
    return path


def load_toml(path):
    try:
        with open(need(path), "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as problem:
        raise ResultsError(f"{shown(path)}: {problem}") from None


def configuration(path):
    """Rows of a sign-off configuration, the specification's first, and its benches, its includes' too."""
    own = load_toml(path)
    rows, benches = [], []
    for include in [own.get("include", [])] if isinstance(own.get("include"), str) else own.get("include", []):
        included = load_toml(ROOT / include)
        locked = include.endswith(".limits.toml")
        rows += [dict(entry, own=not locked) for entry in included.get("spec", [])]
        benches += included.get("bench", [])
    rows += [dict(entry, own=True) for entry in own.get("spec", [])]
    benches += own.get("bench", [])

    # A stretch row without words of its own takes those of the first row on its figure.
    for row in rows:
        if not row.get("about"):
            row["about"] = next((other["about"] for other in rows if other.get("about") and other["figure"] == row["figure"]), "")
    return own.get("name", path.stem), rows, {bench["name"]: bench for bench in benches}


def subcircuits(path, found):
    """Names that each subcircuit instantiates ('' is the deck's top level), through its includes."""
    text = re.sub(r"\n\+", " ", need(path).read_text())
    inside = ""
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".include":
            subcircuits(path.parent / words[1].strip("\"'"), found)
        elif key == ".subckt":
            inside = words[1].lower()
        elif key == ".ends":
            inside = ""
        elif key.startswith("x"):
            found.setdefault(inside, set()).add([word for word in words if "=" not in word][-1].lower())
    return found


def holds_array(bench):
    if "cell" in bench:
        return ARRAY in ([bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"])
    if "deck" not in bench:
        return False
    found = subcircuits(ROOT / bench["deck"], {})
    reached, waiting = set(), [""]
    while waiting:
        for name in found.get(waiting.pop(), ()):
            if name not in reached:
                reached.add(name)
                waiting.append(name)
    return ARRAY in reached


def read_values(path):
    """Values of each row as (corner, value, netlist)."""
    try:
        with open(need(path), newline="") as stream:
            lines = list(csv.reader(stream))
    except csv.Error as problem:
        raise ResultsError(f"{shown(path)}: {problem}") from None
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{shown(path)}: the first line must be {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        try:
            name, where, value, _, netlist = fields
            value = float(value)
            corner = re.match(r"[\w.+-]+", where).group()
        except (ValueError, AttributeError):
            raise ResultsError(f"{shown(path)}, line {number}: expected row,where,value,unit,netlist with a number, "
                               f"read {','.join(fields)!r}") from None
        if not math.isfinite(value) or netlist not in NETLISTS:
            raise ResultsError(f"{shown(path)}, line {number}: a value must be finite and a netlist one of {', '.join(NETLISTS)}")
        values.setdefault(name, []).append((corner, value, netlist))
    return values


def read_pending(path):
    entries = []
    for line in need(path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key and not key.startswith("#"):
            entries.append((key, reason.strip()))
    return entries


def first_words(reason, count=10):
    clause = re.split(r"[,;]", re.sub(r"\s*\([^)]*\)", "", reason))[0].split()
    return " ".join(clause[:count]) + (" ..." if len(clause) > count else "")


def number(value):
    return f"{value:.0f}" if 1e4 <= abs(value) < 1e7 else f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"±{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    return f"≥ {number(low)}" if low is not None else f"≤ {number(high)}"


def margin(row, value):
    bars = [value - row["min"]] if row.get("min") is not None else []
    return min(bars + ([row["max"] - value] if row.get("max") is not None else []), default=0)


def source(figure, netlists, array):
    """Where a figure comes from; MODELS takes a bench's name or one figure's."""
    words = " and ".join(NETLISTS[netlist] + " with extracted int1_caps" * (array and netlist == "schematic")
                         for netlist in sorted(netlists))
    bench = figure.split(".")[0]
    model = MODELS.get(figure, MODELS.get(bench))
    if model:
        return f"{model} ({words})"
    return LOGIC.get(bench, words)


def figures_of(row, found):
    """Min, typical and max of a row's values, or 'not run'."""
    if not found:
        return ["", "not run", ""]
    numbers = [value for _, value, _ in found]
    typical = [value for corner, value, _ in found if corner == TYPICAL]

    # A 3sigma row holds mean - 3 sigma and mean + 3 sigma at tt, so their midpoint is the mean.
    if row.get("statistic", "worst") != "worst":
        middle = statistics.fmean(typical) if typical else None
    else:
        middle = min(typical, key=lambda value: margin(row, value)) if typical else None
    return [number(min(numbers)), "" if middle is None else number(middle), number(max(numbers))]


def notes_of(config, row, pending):
    notes = ["own row"] * row["own"] + ["stretch"] * bool(row.get("stretch"))
    if row.get("samples"):
        notes.append(f"{row.get('statistic', 'worst').replace('3sigma', '3 sigma')} of {row['samples']} samples at {TYPICAL}")
    for name, values in sorted(row.get("at", {}).items()):
        notes.append(f"at {name} " + ", ".join(f"{value:g}" for value in (values if isinstance(values, list) else [values])))
    if row.get("corners"):
        notes.append(", ".join(row["corners"]) + " only")
    key = f"{config}:spec:{row['name']}"
    notes += [f"open: {escape(first_words(reason))}" for pattern, reason in pending
              if fnmatch.fnmatchcase(key, pattern) or fnmatch.fnmatchcase(key + "/schematic", pattern)]
    return notes


def line_of(name, suffix, entries, pending):
    """One row at both speeds; entries maps a speed to (config, row, values, array)."""
    first = next(iter(entries.values()))[1]
    cells = [f"``{name}``{suffix}", escape(first["about"])]
    sources, notes = set(), []
    for speed in ("20 kHz", "5 kHz"):
        if speed not in entries:
            cells += ["", "", "", ""]
            continue
        config, row, found, array = entries[speed]
        cells += [limit(row)] + figures_of(row, found)
        if found:
            sources.add(source(row["figure"], {netlist for _, _, netlist in found}, array))
        speed_notes = notes_of(config, row, pending)
        if speed_notes:
            notes.append(f"{speed}: " + "; ".join(speed_notes) if len(entries) > 1 else "; ".join(speed_notes))
    cells += [escape(first.get("unit", "")), "; ".join(sorted(sources))]
    return cells + [". ".join(notes)]


def escape(text):
    text = re.sub(r"([\\*`|_])", r"\\\1", str(text))

    # A cell of punctuation alone (a unit of %) would read as a transition.
    return "\\" + text if text and not any(character.isalnum() for character in text) else text


def table(run, sources, lines):
    text = [f".. Generated by doc/results.py from {', '.join(str(path) for path in sources)}. Edit the script, not this file.",
            "", f".. |run| replace:: {escape(run)}", "",
            ".. list-table:: Figures of the |run|", "   :header-rows: 1", ""]
    for cells in [COLUMNS] + lines:
        text += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="results", description="datasheet table from a whole sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--modulator", type=Path, default=ROOT / f"build/signoff/{MODULATOR}/spec/values.csv")
    parser.add_argument("--slow", type=Path, default=ROOT / f"build/signoff/{SLOW}/spec/values.csv",
                        help="values of the 5 kHz configuration")
    parser.add_argument("--array", type=Path, default=ROOT / f"build/signoff/{ARRAY}/spec/values.csv")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/results.rst")
    arguments = parser.parse_args(argv[1:])

    # Every input is read before the table is written, so a failed run leaves the old file alone.
    # A row of the same name at both speeds takes one line, with the 20 kHz figures first.
    try:
        pending = read_pending(arguments.pending)
        lines = {}
        for name, path in ((MODULATOR, arguments.modulator), (SLOW, arguments.slow), (ARRAY, arguments.array)):
            config, rows, benches = configuration(ROOT / "signoff" / f"{name}.toml")
            values = read_values(path)
            if unknown := sorted(set(values) - {row["name"] for row in rows}):
                raise ResultsError(f"{shown(path)}: {', '.join(unknown)} is no row of {config}")
            arrays = {bench: holds_array(entry) for bench, entry in benches.items()}
            for row in rows:
                array = arrays.get(row["figure"].split(".")[0], False)
                key = (row["own"], row["name"], "" if name != ARRAY else f" ({config})")
                lines.setdefault(key, {})[SPEEDS[name]] = (config, row, values.get(row["name"], []), array)
    except (OSError, ResultsError) as problem:
        print(f"results: {problem}", file=sys.stderr)
        return 1

    ordered = [line_of(name, suffix, entries, pending) for (own, name, suffix), entries in lines.items() if not own]
    ordered += [line_of(name, suffix, entries, pending) for (own, name, suffix), entries in lines.items() if own]
    sources = [shown(arguments.modulator), shown(arguments.slow), shown(arguments.array)]
    arguments.out.write_text(table(arguments.run, sources, ordered))
    print(f"{shown(arguments.out)}: {len(ordered)} rows, {', '.join(str(path) for path in sources)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
