"""Weighted mean of the modulator's output codes in a track run.

Reads track.raw from the run folder ($SIGNOFF_DIR, or the path given), takes the code
once a cycle, drops the settling codes and prints the triangular-weighted mean of the
next ones and its error against the input applied over those cycles, in % of full scale.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from loris import rawfile

SETTLING_CODES = 16
AVERAGED_CODES = 96
FULL_SCALE = 1.0  # V differential, the DAC's +-1 V at vrefp - vrefn = 1 V
LEVELS = 7
SAMPLE_DELAY = 100e-9  # after the register edge, inside phi2


class TrackError(ValueError):
    pass


def falling_edges(time, clock):
    """Times at which clock falls through half its swing, interpolated."""
    threshold = 0.5 * (clock.min() + clock.max())
    if clock.max() - clock.min() < 0.5:
        raise TrackError("the clock does not toggle")
    high = clock > threshold
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_instants(time, clock):
    """Instants at which each cycle's code is read, SAMPLE_DELAY after each falling clock edge."""
    instants = falling_edges(time, clock) + SAMPLE_DELAY
    return instants[instants <= time[-1]]


def codes_per_cycle(time, clock, bits, supply):
    """Code of each cycle, read SAMPLE_DELAY after each falling clock edge."""
    instants = sampling_instants(time, clock)
    codes = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(instants, time, bit)
        if np.any(np.abs(level - 0.5 * supply) < 0.25 * supply):
            raise TrackError(f"code bit {weight} is between levels at a sampling instant")
        codes += (level > 0.5 * supply).astype(int) << weight
    return codes


def triangular_weights(count):
    ramp = np.arange(1, count + 1, dtype=float)
    weights = np.minimum(ramp, ramp[::-1])
    return weights / weights.sum()


def weighted_mean(codes, settling=SETTLING_CODES):
    """Triangular-weighted mean of the codes after the settling ones, in volts."""
    needed = settling + AVERAGED_CODES
    if len(codes) < needed:
        raise TrackError(f"{len(codes)} codes, {needed} needed")
    window = np.asarray(codes[settling:needed])
    if window.min() < 0 or window.max() > LEVELS:
        raise TrackError("a code lies outside 0 to 7")
    levels = (2 * window - LEVELS) / LEVELS * FULL_SCALE
    return float(np.dot(triangular_weights(AVERAGED_CODES), levels))


def plain_name(name):
    """ngspice writes a vector made by let from a node voltage as v(name)."""
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_run(path, names=()):
    """A run's vectors under their plain names and the code of each cycle; names are further vectors it must hold."""
    waves = {plain_name(name): values for name, values in rawfile.read(path).items()}
    needed = ("time", "clock", "code0", "code1", "code2", "vin", "supply") + tuple(names)
    missing = [name for name in needed if name not in waves]
    if missing:
        raise TrackError(f"{path}: no vector {', '.join(missing)}")
    supply = float(np.median(waves["supply"]))
    codes = codes_per_cycle(waves["time"], waves["clock"], [waves[f"code{bit}"] for bit in range(3)], supply)
    return waves, codes


def window_error(waves, codes, settling=SETTLING_CODES):
    """Weighted mean of the window after the settling codes, the input applied over it, and the error in % FS."""
    mean = weighted_mean(codes, settling)

    # input over the averaged cycles, which an overload run steps before them
    instants = sampling_instants(waves["time"], waves["clock"])[settling:settling + AVERAGED_CODES]
    applied = float(np.mean(np.interp(instants, waves["time"], waves["vin"])))
    return mean, applied, 100.0 * (mean - applied) / FULL_SCALE


def measure(path, settling=SETTLING_CODES):
    waves, codes = read_run(path)
    return window_error(waves, codes, settling)


def main(argv):
    parser = argparse.ArgumentParser(prog="averager", description="weighted mean of a track run's codes")
    parser.add_argument("raw", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "track.raw")
    parser.add_argument("--settling", type=int, default=SETTLING_CODES, help="codes dropped before the window")
    arguments = parser.parse_args(argv[1:])
    if arguments.settling < 0:
        parser.error("--settling must not be negative")
    try:
        mean, applied, error = measure(arguments.raw, arguments.settling)
    except (OSError, ValueError) as problem:
        print(f"averager: {problem}", file=sys.stderr)
        return 1
    print(f"mean_mv = {1e3 * mean:.4f}")
    print(f"applied_mv = {1e3 * applied:.4f}")
    print(f"error_pct = {round(error, 6) + 0.0:.4f}")  # no -0.0000
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
