"""Model bench: the block benches at the sign-off's corner, then the real-number loop over levels and noise seeds."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loris import blocks, spectrum

ROOT = blocks.ROOT
MODEL = ROOT / "build" / "model" / "loris_delta"
MODEL_ICARUS = ROOT / "build" / "model" / "loris_delta.vvp"
REPLAY = ROOT / "build" / "model" / "loris_replay"

FULL_SCALE = 1.0         # V differential
CLOCK_HZ = 2.56e6        # 20 kHz speed; lp high divides it by 4
OSR = 64
PHI2E_EARLY_NS = 11.0    # phi2e falls this long before the period ends, at either speed
SWING_GAIN_DB = 40.0     # an OTA's swing ends where its static gain falls to this
BOLTZMANN = 1.380649e-23

RECORD = 32768
SIGNAL_BIN = 67          # 5.23 kHz, so the 3rd harmonic lies in the band
SETTLING = 1024
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)   # noise, each drawn afresh over the 12 levels
MISMATCH_SEED = 1                 # one fixed draw of the unit mismatch
LEVELS_DBFS = (-60, -40, -20, -12, -8, -6, -4, -3, -2, -1.5, -1, -0.5)
VARIANT_LEVELS_DBFS = (-6, -4, -3, -2, -1.5, -1, -0.5)
THRESHOLD_LIMIT_LSB = 0.25
SIMULTANEOUS_RUNS = 4     # model runs side by side, one process each

# unit capacitors as drawn, um, and their counts per side
UNIT_SIDE_UM = {"int1": 11.03, "int2": 4.85}
UNITS = {"int1": {"cs": 7, "ci": 28}, "int2": {"cs": 14, "ci": 7}}


class ModelError(RuntimeError):
    pass


class Speed:
    """Clock, band and the first integrator's settling window at one setting of lp."""

    def __init__(self, lp=0):
        if lp not in (0, 1):
            raise ModelError(f"lp is {lp}, not 0 or 1")
        self.lp = lp
        self.clock_hz = CLOCK_HZ / (1 + 3 * lp)
        self.band_hz = self.clock_hz / (2 * OSR)
        self.phi2_window_ns = 0.5e9 / self.clock_hz - PHI2E_EARLY_NS


def signoff_speed():
    """The corner's speed, from SIGNOFF_LP where the sign-off sets it, else the 20 kHz speed."""
    text = os.environ.get("SIGNOFF_LP", "0")
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_LP is {text!r}, not a number") from None
    if value not in (0.0, 1.0):
        raise ModelError(f"SIGNOFF_LP is {text}, not 0 or 1")
    return Speed(int(value))


# block benches

def block_figures(folder, header, netlist, extra=None):
    """Runs the block benches of one corner side by side and returns their logs by bench.

    extra names one more bench to run beside them.
    """
    folder.mkdir(parents=True, exist_ok=True)
    benches = ([extra] if extra else []) + ["thresholds", "capacitors", "ota1_loop", "ota2_loop", "settle"]
    started = {bench: blocks.start(bench, folder / bench, header, netlist) for bench in benches}
    return {bench: blocks.finish(bench, folder / bench, process, log) for bench, (process, log) in started.items()}


def swing(table, bench):
    """Least output level, of either sign, at which the static gain falls to SWING_GAIN_DB."""
    limits = []
    for sign in (1, -1):
        side = sorted((sign * level, gain) for level, gain in table if sign * level >= 0)
        below = [index for index, (_, gain) in enumerate(side) if gain < SWING_GAIN_DB]
        if not below or below[0] == 0:
            raise blocks.BenchError(f"{bench}: the static gain does not fall through {SWING_GAIN_DB} dB")
        (level_in, gain_in), (level_out, gain_out) = side[below[0] - 1], side[below[0]]
        limits.append(level_in + (gain_in - SWING_GAIN_DB) * (level_out - level_in) / (gain_in - gain_out))
    return min(limits)


def capacitor_values(log):
    """Capacitors of both arrays, fF, each the mean of its two sides."""
    names = [f"{array}_{kind}_{side}_ff" for array in UNITS for kind in ("cs", "ci") for side in "pn"]
    names += [f"{array}_dac{unit}_{side}_ff" for array in UNITS for unit in range(7) for side in "pn"]
    found = blocks.figures(log, "capacitors", names)
    values = {}
    for array in UNITS:
        for kind in ("cs", "ci"):
            values[f"{array}_{kind}"] = 0.5 * (found[f"{array}_{kind}_p_ff"] + found[f"{array}_{kind}_n_ff"])
        for unit in range(7):
            values[f"{array}_cd_{unit}"] = 0.5 * (found[f"{array}_dac{unit}_p_ff"] + found[f"{array}_dac{unit}_n_ff"])
    return values


def mim_mismatch(header):
    """The kit's MIM matching coefficient: sigma of C is this over the root of the area in um2."""
    for line in Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".include") and line.rstrip().endswith("models_global.spice"):
            match = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", Path(line.split()[1]).read_text())
            if match:
                return float(match.group(1))
    raise ModelError(f"{header}: no sw_mm_cmim in the kit's global models")


def unit_draw(values, coefficient, seed=MISMATCH_SEED):
    """Capacitors with a fixed-seed draw of every unit's mismatch scaled to 3 sigma.

    Each unit on each side takes 3 sigma times a standard normal draw, and a capacitor of n units
    a side moves by the mean of its 2n draws.
    """
    generator = np.random.default_rng(seed)
    drawn = dict(values)
    for array, counts in UNITS.items():
        sigma = coefficient / UNIT_SIDE_UM[array]
        for name in [f"{array}_cs", f"{array}_ci"] + [f"{array}_cd_{unit}" for unit in range(7)]:
            count = counts.get(name.split("_")[1], 1)
            drawn[name] = values[name] * (1 + 3 * sigma * generator.standard_normal(2 * count).mean())
    return drawn


def threshold(index, error_lsb, vref):
    """Threshold index (0 to 6) at v2, error_lsb off its tap; one LSB is vref/7."""
    return (index - 3 + error_lsb) * vref / 7


def corner_parameters(logs, vref, header, draw, speed=Speed()):
    """The model's parameters from the block benches' logs, run at the given speed."""
    parameters = capacitor_values(logs["capacitors"])
    if draw:
        parameters = unit_draw(parameters, mim_mismatch(header))
    parameters["vref"] = vref

    # against the ideal ladder at the pins, so the ladder's own errors reach the loop
    errors = blocks.figures(logs["thresholds"], "thresholds", [f"ideal_error{index}_lsb" for index in range(1, 8)])
    for index in range(7):
        parameters[f"threshold_{index}"] = threshold(index, errors[f"ideal_error{index + 1}_lsb"], vref)

    for array, bench in (("int1", "ota1_loop"), ("int2", "ota2_loop")):
        table = blocks.static_gains(logs[bench], bench)
        parameters[f"{array}_gains"] = [(level, 10 ** (-gain / 20)) for level, gain in table]
        parameters[f"{array}_swing"] = swing(table, bench)

    settle = blocks.figures(logs["settle"], "settle", ["kick_ratio", "slew_v_per_us", "tau_ns"])
    parameters.update(int1_kick=settle["kick_ratio"], int1_slew=settle["slew_v_per_us"],
                      int1_tau=settle["tau_ns"], int1_window=speed.phi2_window_ns)
    return parameters


def ideal_parameters():
    """The loop as drawn on paper: exact ratios, infinite gain, no swing limit, exact thresholds."""
    parameters = {"vref": FULL_SCALE, "int1_kick": 0.0, "int1_slew": 1e9, "int1_tau": 1e-3,
                  "int1_window": Speed().phi2_window_ns}
    for array, counts in UNITS.items():
        parameters[f"{array}_cs"] = counts["cs"]
        parameters[f"{array}_ci"] = counts["ci"]
        parameters.update({f"{array}_cd_{unit}": 1.0 for unit in range(7)})
        parameters[f"{array}_gains"] = [(-10.0, 0.0), (10.0, 0.0)]
        parameters[f"{array}_swing"] = 10.0
    parameters.update({f"threshold_{index}": threshold(index, 0.0, FULL_SCALE) for index in range(7)})
    return parameters


def thresholds_at_limit(parameters):
    """Every threshold THRESHOLD_LIMIT_LSB off its tap, in alternating directions."""
    moved = dict(parameters)
    for index in range(7):
        moved[f"threshold_{index}"] = threshold(index, THRESHOLD_LIMIT_LSB * (-1) ** index, parameters["vref"])
    return moved


def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if name.endswith("_gains"):
            array = name[:-len("_gains")]
            for level, inverse in value:
                lines += [f"{array}_level {level:.9g}", f"{array}_inverse_gain {inverse:.9g}"]
        else:
            lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# noise

def flicker(length, in_band_rms, generator, speed=Speed()):
    """Seeded 1/f noise whose density K/f holds in_band_rms between 1 Hz and the band edge."""
    coefficient = in_band_rms ** 2 / np.log(speed.band_hz / 1.0)
    frequency = np.fft.rfftfreq(length, 1 / speed.clock_hz)
    density = np.zeros_like(frequency)
    density[1:] = coefficient / frequency[1:]
    # each bin's cosine carries density times the bin width on average
    amplitude = np.sqrt(density * speed.clock_hz / length)
    bins = amplitude * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
    return np.fft.irfft(bins * length / 2, length)


def noise_sequences(path, length, parameters, noise, temperature, seed, speed=Speed()):
    """Noise of every cycle at the modulator input and at the second integrator's input, V.

    kT/C of the sampling and DAC capacitors on both phases and both sides,
    4 kT (Cs + DAC)/Cs^2, and the OTAs' .noise estimates, white and 1/f. These are estimates:
    ngspice's devices make no noise in a transient.
    """
    generator = np.random.default_rng(seed)
    kelvin = temperature + 273.15
    columns = []
    for array, ota in (("int1", "ota1"), ("int2", "ota2")):
        dac = sum(parameters[f"{array}_cd_{unit}"] for unit in range(7)) * 1e-15
        sampling = parameters[f"{array}_cs"] * 1e-15
        ktc = np.sqrt(4 * BOLTZMANN * kelvin * (sampling + dac)) / sampling
        white = 1e-6 * noise[ota]["noise_thermal_uv"] * np.sqrt(OSR)
        columns.append(ktc * generator.standard_normal(length) + white * generator.standard_normal(length)
                       + flicker(length, 1e-6 * noise[ota]["noise_flicker_uv"], generator, speed))
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def cpu_minutes():
    """CPU time of this bench and every simulation that it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# runs of the model

def run(binary, arguments, name):
    if not binary.exists():
        raise ModelError(f"{binary} is not built (make all)")
    command = ["vvp", "-n", str(binary)] if binary.suffix == ".vvp" else [str(binary), "+verilator+quiet"]
    result = subprocess.run(command + arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or any(mark in output for mark in ("FATAL", "%Fatal", "%Error")):
        raise ModelError(f"{name} run failed: {output.strip()[-400:]}")


def simulate(parameters_file, codes_file, record, settling, amplitude=0.0, dc=0.0, signal_bin=0, noise_file=None,
             simulator="verilator", trace_file=None):
    """Codes of one run of the loop; trace_file takes the input, v1, v2 and selects of every recorded cycle."""
    binaries = {"verilator": MODEL, "icarus": MODEL_ICARUS}
    if simulator not in binaries:
        raise ModelError(f"no simulator {simulator}, only {' or '.join(binaries)}")
    binary = binaries[simulator]
    arguments = [f"+params={parameters_file}", f"+codes={codes_file}", f"+record={record}",
                 f"+settling={settling}", f"+amplitude={amplitude:.9g}", f"+dc={dc:.9g}", f"+bin={signal_bin}"]
    if noise_file:
        arguments.append(f"+noise={noise_file}")
    if trace_file:
        arguments.append(f"+trace={trace_file}")
    run(binary, arguments, "model")
    codes = spectrum.read_codes(codes_file)
    if len(codes) != record:
        raise ModelError(f"{codes_file}: {len(codes)} codes, {record} expected")
    return codes


def replay(parameters_file, cycles_file, out_file):
    """Next v1 and v2 of every cycle "x v1 v2 select", each integrated once from that cycle's own state."""
    cycles = sum(1 for line in Path(cycles_file).read_text().splitlines() if line.strip())
    if cycles == 0:
        raise ModelError(f"{cycles_file}: no cycles")
    run(REPLAY, [f"+params={parameters_file}", f"+cycles={cycles_file}", f"+out={out_file}"], "replay")
    predicted = np.loadtxt(out_file, ndmin=2)
    if predicted.shape != (cycles, 2):
        raise ModelError(f"{out_file}: {predicted.shape[0]} predictions of {predicted.shape[1]} values, "
                         f"{cycles} pairs expected")
    return predicted[:, 0], predicted[:, 1]


def sweep(folder, name, parameters_file, levels_dbfs, noise_file):
    """SNDR and SNR at each input level, and the level, SNDR and codes of the best."""
    def level_run(level):
        codes = simulate(parameters_file, folder / f"{name}_{level}.codes", RECORD, SETTLING,
                         amplitude=FULL_SCALE * 10 ** (level / 20), signal_bin=SIGNAL_BIN,
                         noise_file=noise_file)
        return level, spectrum.analyse(codes, OSR, SIGNAL_BIN), codes

    with ThreadPoolExecutor(SIMULTANEOUS_RUNS) as pool:
        runs = list(pool.map(level_run, levels_dbfs))
    rows = [(level, result.sndr_db, result.snr_db) for level, result, _ in runs]
    level, result, codes = max(runs, key=lambda entry: entry[1].sndr_db)
    return rows, (level, result.sndr_db, codes)


def signoff_temperature():
    if not os.environ.get("SIGNOFF_TEMP"):
        raise ModelError("SIGNOFF_TEMP is unset: the sign-off gives every command bench its corner's temperature")
    return float(os.environ["SIGNOFF_TEMP"])


def measure(folder, logs, header, temperature, speed):
    """The loop on the corner's figures over every noise seed, and its two variants; prints the figures."""
    vref = 1e-3 * blocks.figures(logs["settle"], "settle", ["vref_pins_mv"])["vref_pins_mv"]
    parameters = corner_parameters(logs, vref, header, draw=True, speed=speed)
    noise = {ota: blocks.figures(logs[f"{ota}_loop"], f"{ota}_loop", ["noise_thermal_uv", "noise_flicker_uv"])
             for ota in ("ota1", "ota2")}
    parameters_file = folder / "model.params"
    write_parameters(parameters_file, parameters)

    # every seed over every level
    sweeps = {}
    for seed in SEEDS:
        noise_file = folder / f"noise_{seed}.txt"
        noise_sequences(noise_file, SETTLING + RECORD, parameters, noise, temperature, seed, speed)
        sweeps[seed] = sweep(folder, f"model_seed{seed}", parameters_file, LEVELS_DBFS, noise_file)
    peaks = np.array([sweeps[seed][1][1] for seed in SEEDS])
    lowest = SEEDS[int(np.argmin(peaks))]
    rows, best = sweeps[lowest]

    # The variants run on the first seed's noise only, and the ideal loop on none.
    limit_file = folder / "thresholds_at_limit.params"
    write_parameters(limit_file, thresholds_at_limit(parameters))
    _, limit_best = sweep(folder, "thresholds_at_limit", limit_file, VARIANT_LEVELS_DBFS,
                          folder / f"noise_{SEEDS[0]}.txt")
    ideal_file = folder / "ideal.params"
    write_parameters(ideal_file, ideal_parameters())
    _, ideal_best = sweep(folder, "ideal", ideal_file, VARIANT_LEVELS_DBFS, None)

    # files for the datasheet's plots, from the lowest seed
    with open(folder / "levels.csv", "w") as table:
        table.write("level_dbfs,sndr_db,snr_db\n")
        table.writelines(f"{level},{sndr:.3f},{snr:.3f}\n" for level, sndr, snr in rows)
    np.savetxt(folder / "codes_peak.txt", best[2], fmt="%d")
    (folder / "peak.txt").write_text(f"signal_bin = {SIGNAL_BIN}\nlevel_dbfs = {best[0]}\nseed = {lowest}\n")

    for seed in SEEDS:
        level, sndr, _ = sweeps[seed][1]
        print(f"model, noise seed {seed}: peak SNDR {sndr:.2f} dB at {level} dBFS")
    for level, sndr, snr in rows:
        print(f"model at {level} dBFS, noise seed {lowest}: SNDR {sndr:.2f} dB, SNR {snr:.2f} dB")
    print(f"ota1_swing_v = {parameters['int1_swing']:.4f}")
    print(f"ota2_swing_v = {parameters['int2_swing']:.4f}")
    print(f"a1 = {parameters['int1_cs'] / parameters['int1_ci']:.6f}")
    print(f"a2 = {parameters['int2_cs'] / parameters['int2_ci']:.6f}")
    print(f"band_khz = {speed.band_hz / 1e3:g}")
    print(f"sndr_peak_level_dbfs = {best[0]}")
    print(f"sndr_peak_seed = {lowest}")
    print(f"sndr_peak_mean_db = {peaks.mean():.2f}")
    print(f"sndr_peak_sigma_db = {peaks.std(ddof=1):.2f}")
    print(f"sndr_peak_highest_db = {peaks.max():.2f}")
    print(f"sndr_peak_thresholds_at_limit_db = {limit_best[1]:.2f}")
    print(f"sndr_peak_ideal_db = {ideal_best[1]:.2f}")
    print(f"sndr_peak_db = {best[1]:.2f}")


def main():
    header, netlist, folder = blocks.signoff_environment()
    temperature = signoff_temperature()
    speed = signoff_speed()
    logs = block_figures(folder / "blocks", header, netlist)
    measure(folder, logs, header, temperature, speed)
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
