"""Speed-change bench: the whole modulator at +50% of full scale through both changes of speed."""

import sys

import numpy as np

from loris import averager, blocks, model

FAST_PERIOD = 390.625e-9   # s, lp low
SLOW_PERIOD = 4 * FAST_PERIOD
PERIOD_TOLERANCE = 1e-9    # s, on the spacing of the codes
DECK_FIGURES = ("v1_peak_v", "v2_peak_v")


def speeds_per_cycle(waves):
    """lp as each cycle's code is read, 0 or 1."""
    supply = float(np.median(waves["supply"]))
    try:
        return averager.codes_per_cycle(waves["time"], waves["clock"], [waves["lp"]], supply)
    except averager.TrackError:
        raise averager.TrackError("lp is between levels at a sampling instant") from None


def check_periods(waves, speeds):
    """Each code must follow the one before by the period of its own speed."""
    instants = averager.sampling_instants(waves["time"], waves["clock"])[:len(speeds)]
    spacing = np.diff(instants)
    same = speeds[1:] == speeds[:-1]
    expected = np.where(speeds[1:] == 1, SLOW_PERIOD, FAST_PERIOD)
    wrong = np.nonzero(same & (np.abs(spacing - expected) > PERIOD_TOLERANCE))[0]
    if len(wrong):
        cycle = wrong[0] + 1
        raise averager.TrackError(f"code {cycle} follows the one before by {1e9 * spacing[cycle - 1]:.1f} ns, "
                                  f"not the period of lp = {speeds[cycle]}")


def measure(path):
    """(mean, applied, error in % FS) over the window after the change to 640 kHz, then after the one back."""
    waves, codes = averager.read_run(path, ["lp"])
    speeds = speeds_per_cycle(waves)
    check_periods(waves, speeds)

    # lp starts low, rises once and falls once
    changes = np.nonzero(np.diff(speeds))[0] + 1
    if speeds[0] != 0 or len(changes) != 2:
        raise averager.TrackError(f"lp starts at {speeds[0]} and changes {len(changes)} times, "
                                  "not low with one change up and one back")
    down, up = (int(change) for change in changes)
    window = averager.SETTLING_CODES + averager.AVERAGED_CODES
    if up - down < window:
        raise averager.TrackError(f"{up - down} codes at 640 kHz, {window} needed")
    return (averager.window_error(waves, codes, down + averager.SETTLING_CODES),
            averager.window_error(waves, codes, up + averager.SETTLING_CODES))


def main():
    header, netlist, folder = blocks.signoff_environment()
    run_folder = folder / "speed_change"
    process, log = blocks.start("speed_change", run_folder, header, netlist)
    text = blocks.finish("speed_change", run_folder, process, log)

    results = measure(run_folder / "speed_change.raw")
    for name, value in blocks.figures(text, "speed_change", DECK_FIGURES).items():
        print(f"{name} = {value:.6g}")
    for change, (mean, applied, error) in zip(("down", "up"), results):
        print(f"{change}_mean_mv = {1e3 * mean:.4f}")
        print(f"{change}_applied_mv = {1e3 * applied:.4f}")
        print(f"{change}_error_pct = {round(error, 6) + 0.0:.4f}")
    print(f"cpu_min = {model.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"speed_change: {problem}", file=sys.stderr)
        sys.exit(1)
