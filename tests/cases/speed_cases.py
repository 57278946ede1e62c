"""Writes synthetic speed-change runs for the speed_change tests, into a folder given or this one."""

import sys
from pathlib import Path

import numpy as np

import make_cases

FAST = 390.625e-9
SLOW = 4 * FAST
SUPPLY = make_cases.SUPPLY
HERE = Path(__file__).parent

# cycles at each speed, as in benches/speed_change.sp
FIRST, SLOW_CYCLES, LAST = 20, 112, 112


def run(codes, speeds, vin=0.5, periods=None):
    """phi1e, lp and code bits of a run whose register takes codes[n] as phi1e falls in cycle n.

    Cycle n lasts periods[n], the period of speeds[n] unless given, and lp holds speeds[n]
    from its start. phi1e falls 11 ns before half the cycle, as at both speeds.
    """
    if periods is None:
        periods = [SLOW if speed else FAST for speed in speeds]
    rows = []
    start = 0.0
    previous = 0
    for code, speed, period in zip(codes, speeds, periods):
        fall = start + period / 2 - 11e-9
        lp = SUPPLY * speed
        rows += [(start, 0.0, previous, lp), (start + 1e-9, SUPPLY, previous, lp), (fall, SUPPLY, previous, lp),
                 (fall + 1e-9, 0.0, previous, lp), (fall + 2e-9, 0.0, code, lp),
                 (start + period - 1e-12, 0.0, code, lp)]
        previous = code
        start += period
    time, clock, code, lp = (np.array(column) for column in zip(*rows))
    waves = {"time": time, "clock": clock, "lp": lp}
    waves.update({f"code{bit}": SUPPLY * ((code.astype(int) >> bit) & 1) for bit in range(3)})
    waves.update(vin=np.full(len(time), vin), supply=np.full(len(time), SUPPLY))
    return waves


def speeds():
    return [0] * FIRST + [1] * SLOW_CYCLES + [0] * LAST


def changing_codes(seed=3):
    """Codes whose settling codes are at full scale and whose two windows differ."""
    generator = np.random.default_rng(seed)
    return ([0] * FIRST
            + [7] * 16 + list(generator.integers(4, 8, 96))
            + [0] * 16 + list(generator.integers(1, 5, 96)))


def main(folder=HERE):
    codes = changing_codes()
    make_cases.write(folder / "speed_change.raw", run(codes, speeds()),
                     title="synthetic speed-change run, written by tests/cases/speed_cases.py")

    # lp changes but the clock stays at 2.56 MHz
    make_cases.write(folder / "clock_stays.raw", run(codes, speeds(), periods=[FAST] * len(codes)))

    # lp never falls again
    make_cases.write(folder / "no_change_back.raw", run(codes, [0] * FIRST + [1] * (len(codes) - FIRST)))

    # only 100 codes at 640 kHz
    short = [0] * FIRST + [1] * 100 + [0] * (len(codes) - FIRST - 100)
    make_cases.write(folder / "short_slow.raw", run(codes, short))

    whole = make_cases.run([5] * 120, 0.5)
    make_cases.write(folder / "no_lp.raw", whole)

    changing = (folder / "speed_change.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(changing[:len(changing) - 4000])
    (folder / "garbled.raw").write_bytes(changing.replace(b"No. Variables:", b"No. Vars", 1))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
