"""Block benches run from a command bench, on the sign-off's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
STATIC_GAIN = re.compile(r"^static gain\s+([-+0-9.eE]+)\s+dB at v[12]\s*=\s*([-+0-9.eE]+)\s+V")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s", re.IGNORECASE)
SPEED = re.compile(r"^\s*\.param\s.*(?<![\w])lp\s*=", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def signoff_environment():
    """The header, netlist and run folder that the sign-off gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def expand(path):
    """A deck's lines with every .include written out in place, paths taken from its own folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(Path(path).parent / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def set_parameters(lines, parameters):
    """The deck's own .param values replaced by those given; each must be defined in the deck."""
    unused = set(parameters)
    written = []
    for line in lines:
        if PARAMETER.match(line):
            for name, value in parameters.items():
                line, count = re.subn(rf"(?<![\w]){name}\s*=\s*[^\s]+", f"{name}={value}", line)
                if count:
                    unused.discard(name)
        written.append(line)
    if unused:
        raise BenchError(f"no .param {', '.join(sorted(unused))} in the deck")
    return written


def write_deck(bench, folder, header, netlist, parameters=None):
    """The bench's deck behind the corner's header and the cells' netlist, as the sign-off runs it.

    A deck with a speed pin runs at the corner's speed, SIGNOFF_LP, where the sign-off sets it.
    """
    title, *body = expand(BENCHES / f"{bench}.sp")
    parameters = dict(parameters or {})
    if os.environ.get("SIGNOFF_LP") and any(SPEED.match(line) for line in body):
        parameters.setdefault("lp", os.environ["SIGNOFF_LP"])
    if parameters:
        body = set_parameters(body, parameters)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n")
    return deck


def start(bench, folder, header, netlist, parameters=None):
    deck = write_deck(bench, folder, header, netlist, parameters)
    log = open(folder / f"{bench}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(bench, folder, process, log):
    """Waits for a run and returns its log, failing on a bad exit or any ngspice error."""
    code = process.wait()
    log.close()
    text = (folder / f"{bench}.log").read_text()
    errors = [line for line in text.splitlines() if line.lstrip().startswith(("Error", "ERROR"))]
    if code != 0 or errors:
        raise BenchError(f"{bench}: ngspice exit {code}, {errors[0] if errors else 'no error line'}; see {folder / bench}.log")
    return text


def figures(text, bench, names):
    """The figures printed as name = number; every one asked for must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{bench}: no {', '.join(missing)} in its log")
    return {name: found[name] for name in names}


def static_gains(text, bench):
    """(level, gain in dB) of every static gain line, sorted by level."""
    matches = [STATIC_GAIN.match(line) for line in text.splitlines()]
    table = sorted((float(match.group(2)), float(match.group(1))) for match in matches if match)
    if len(table) < 3:
        raise BenchError(f"{bench}: {len(table)} static gain lines, 3 or more needed")
    return table
