"""Agree bench: the model and the transistors at +50% of full scale, on the averager's window."""

import sys

from loris import averager, blocks, model

INPUT = 0.5 * model.FULL_SCALE


def main():
    header, netlist, folder = blocks.signoff_environment()

    # The whole modulator runs beside the block benches.
    logs = model.block_figures(folder / "blocks", header, netlist, extra="track")
    mean_transistors, applied, _ = averager.measure(folder / "blocks" / "track" / "track.raw")
    if abs(applied - INPUT) > 1e-6:
        raise model.ModelError(f"the track run applied {applied} V, not {INPUT} V")
    vref = 1e-3 * blocks.figures(logs["track"], "track", ["vref_pins_mv"])["vref_pins_mv"]

    # The transistors run without mismatch or noise, and so does the model.
    parameters = model.corner_parameters(logs, vref, header, draw=False)
    parameters_file = folder / "agree.params"
    model.write_parameters(parameters_file, parameters)
    codes = model.simulate(parameters_file, folder / "agree.codes",
                           record=averager.SETTLING_CODES + averager.AVERAGED_CODES, settling=0, dc=INPUT)
    mean_model = averager.weighted_mean(codes)

    print(f"transistor_mean_mv = {1e3 * mean_transistors:.4f}")
    print(f"model_mean_mv = {1e3 * mean_model:.4f}")
    print(f"vref_pins_mv = {1e3 * vref:.3f}")
    print(f"error_pct = {100 * abs(mean_model - mean_transistors) / model.FULL_SCALE:.4f}")
    print(f"cpu_min = {model.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"agree: {problem}", file=sys.stderr)
        sys.exit(1)
