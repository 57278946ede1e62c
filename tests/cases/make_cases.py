"""Writes the synthetic track runs that the averager's tests read, into a folder given or this one."""

import sys
from pathlib import Path

import numpy as np

PERIOD = 390.625e-9
CLOCK_FALL = 184.3e-9
SUPPLY = 1.8
HERE = Path(__file__).parent


def run(codes, vin, window=None):
    """Clock (phi1e) and code bits of a run whose register takes codes[n] at the nth falling edge.

    vin is one level for the whole run, or one level a cycle. With window set, the code
    returns to 0 that long after each edge, so only a reading taken on the right edge sees it.
    """
    levels = np.broadcast_to(np.asarray(vin, dtype=float), (len(codes),))
    rows = []
    for cycle, code in enumerate(codes):
        start = cycle * PERIOD
        fall = start + CLOCK_FALL
        previous = 0 if window else (codes[cycle - 1] if cycle else 0)
        marks = [(start, 0.0, previous), (start + 1e-9, SUPPLY, previous), (fall, SUPPLY, previous),
                 (fall + 1e-9, 0.0, previous), (fall + 2e-9, 0.0, code)]
        if window:
            marks += [(fall + window, 0.0, code), (fall + window + 1e-9, 0.0, 0)]
        # hold the last levels to the next cycle, so the input steps only between cycles
        if cycle < len(codes) - 1:
            marks.append((start + PERIOD - 1e-12,) + marks[-1][1:])
        rows += [mark + (levels[cycle],) for mark in marks]
    time = np.array([row[0] for row in rows])
    clock = np.array([row[1] for row in rows])
    code = np.array([row[2] for row in rows])
    bits = [SUPPLY * ((code >> bit) & 1) for bit in range(3)]
    return {"time": time, "clock": clock, "code0": bits[0], "code1": bits[1], "code2": bits[2],
            "vin": np.array([row[3] for row in rows]), "supply": np.full(len(time), SUPPLY)}


def write(path, waves, title="synthetic track run, written by tests/cases/make_cases.py"):
    names = list(waves)
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def main(folder=HERE):
    generator = np.random.default_rng(5)
    steady = [5] * 120
    write(folder / "steady_five.raw", run(steady, 3 / 7))

    # full scale in the middle third weighs more under a triangle than under a flat mean
    middle = [0] * 16 + [0] * 32 + [7] * 32 + [0] * 32 + [3] * 8
    write(folder / "middle.raw", run(middle, 0.0))

    # settling codes at the bottom, then a fixed random pattern
    pattern = [0] * 16 + list(generator.integers(2, 7, 96)) + [4] * 8
    write(folder / "pattern.raw", run(pattern, -0.2))

    # the code is valid for 150 ns after each falling edge only
    write(folder / "window.raw", run(steady, 3 / 7, window=150e-9))

    # names as ngspice writes them for vectors made by let
    named = run(steady, 3 / 7)
    write(folder / "ngspice_names.raw", {name if name in ("time", "vin") else f"v({name})": values
                                       for name, values in named.items()})

    # overload: full scale while the input is 1.1, then a step to 0.25 and a pattern after 20 codes
    overload_codes = [7] * 40 + [3] * 20 + list(generator.integers(3, 7, 96)) + [4] * 8
    write(folder / "overload.raw", run(overload_codes, [1.1] * 40 + [0.25] * 124))

    short = run([5] * 100, 3 / 7)
    write(folder / "short.raw", short)

    whole = (folder / "steady_five.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(whole[: len(whole) - 4000])
    (folder / "garbled.raw").write_bytes(whole.replace(b"No. Points:", b"No. Pts", 1))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
