"""Track bench: the whole modulator on a DC input, and at +50% the model on the same case."""

import os
import sys

import numpy as np

from loris import averager, blocks, model, rawfile

AGREEMENT_INPUT = 0.5    # V differential, where the model is held against the transistors
DECK_FIGURES = ("vref_pins_mv", "v2_peak_v", "v2_high_v", "v2_low_v")
HOLD_BEFORE_EDGE = 35e-9  # v1 and v2 read in phi1, 35 ns before phi1e falls at either speed
LEVELS = averager.LEVELS


def window_step():
    """How far one code of the triangle window moves the weighted mean, V."""
    return 2 * averager.FULL_SCALE / LEVELS * averager.triangular_weights(averager.AVERAGED_CODES).min()


def replay_cycles(path, first=averager.SETTLING_CODES):
    """Each cycle's input, v1, v2 and selects as the transistor run holds them, and the next v1 and v2.

    v1 and v2 are read in phi1, before the logic registers; the selects and the input after it,
    at the instant where the averager reads the code.
    """
    waves = {averager.plain_name(name): values for name, values in rawfile.read(path).items()}
    names = ["time", "clock", "vin", "v1", "v2", "supply"] + [f"sel{unit}" for unit in range(7)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise averager.TrackError(f"{path}: no vector {', '.join(missing)}")
    time = waves["time"]
    registered = averager.sampling_instants(time, waves["clock"])
    if len(registered) < first + 2:
        raise averager.TrackError(f"{path}: {len(registered)} cycles, {first + 2} needed for the replay")
    hold = registered - averager.SAMPLE_DELAY - HOLD_BEFORE_EDGE

    # the selects are read as the code is, bit k for unit k
    supply = float(np.median(waves["supply"]))
    select = averager.codes_per_cycle(time, waves["clock"], [waves[f"sel{unit}"] for unit in range(7)], supply)

    x = np.interp(registered, time, waves["vin"])
    v1 = np.interp(hold, time, waves["v1"])
    v2 = np.interp(hold, time, waves["v2"])
    now = slice(first, len(registered) - 1)
    following = slice(first + 1, len(registered))
    return np.column_stack([x[now], v1[now], v2[now], select[now]]), v1[following], v2[following]


def agreement(folder, header, logs, track_log, mean_transistors, applied):
    """The model on the same case as the transistors, and its one-step replay of their codes."""
    vref = 1e-3 * blocks.figures(track_log, "track", ["vref_pins_mv"])["vref_pins_mv"]

    # no mismatch draw and no noise, as in the transistor run
    parameters = model.corner_parameters(logs, vref, header, draw=False, speed=model.signoff_speed())
    parameters_file = folder / "agreement.params"
    model.write_parameters(parameters_file, parameters)
    codes = model.simulate(parameters_file, folder / "agreement.codes",
                           record=averager.SETTLING_CODES + averager.AVERAGED_CODES, settling=0, dc=applied)
    mean_model = averager.weighted_mean(codes)
    difference = mean_model - mean_transistors

    cycles, v1_next, v2_next = replay_cycles(folder / "track" / "track.raw")
    cycles_file = folder / "replay.cycles"
    np.savetxt(cycles_file, cycles, fmt=["%.9g", "%.9g", "%.9g", "%d"])
    v1_model, v2_model = model.replay(parameters_file, cycles_file, folder / "replay.out")
    v1_error = 1e3 * (np.asarray(v1_model) - v1_next)
    v2_error = 1e3 * (np.asarray(v2_model) - v2_next)

    print(f"model_mean_mv = {1e3 * mean_model:.4f}")
    print(f"agreement_pct = {100 * abs(difference) / averager.FULL_SCALE:.4f}")
    print(f"agreement_steps = {difference / window_step():.3f}")
    print(f"replay_cycles = {len(cycles)}")
    print(f"replay_v1_mean_mv = {v1_error.mean():.4f}")
    print(f"replay_v1_rms_mv = {np.sqrt(np.mean(v1_error ** 2)):.4f}")
    print(f"replay_v2_mean_mv = {v2_error.mean():.4f}")
    print(f"replay_v2_rms_mv = {np.sqrt(np.mean(v2_error ** 2)):.4f}")


def main():
    header, netlist, folder = blocks.signoff_environment()
    if "SIGNOFF_VIN" not in os.environ:
        raise blocks.BenchError("no SIGNOFF_VIN: the track bench runs at a row's vin")
    vin = float(os.environ["SIGNOFF_VIN"])
    compared = abs(vin - AGREEMENT_INPUT) < 1e-9

    # At +50% the model's block benches run beside the whole modulator.
    process, log = blocks.start("track", folder / "track", header, netlist, {"vin": f"{vin:g}"})
    logs = model.block_figures(folder / "blocks", header, netlist) if compared else None
    track_log = blocks.finish("track", folder / "track", process, log)

    mean, applied, error = averager.measure(folder / "track" / "track.raw")
    if abs(applied - vin) > 1e-6:
        raise averager.TrackError(f"the track run applied {applied} V, not {vin} V")
    for name, value in blocks.figures(track_log, "track", DECK_FIGURES).items():
        print(f"{name} = {value:.6g}")
    print(f"mean_mv = {1e3 * mean:.4f}")
    print(f"applied_mv = {1e3 * applied:.4f}")
    print(f"error_pct = {round(error, 6) + 0.0:.4f}")
    if compared:
        agreement(folder, header, logs, track_log, mean, applied)
    print(f"cpu_min = {model.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"track: {problem}", file=sys.stderr)
        sys.exit(1)
