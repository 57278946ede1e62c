"""Writes doc/spectrum.png, doc/sndr_levels.png and doc/ota1_loop.png from a sign-off run of both speeds."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from loris import spectrum  # noqa: E402

CLOCK = 2.56e6
TYPICAL = "tt"
LIMITS = ROOT / "signoff" / "loris_delta.limits.toml"
SLOW_LIMITS = ROOT / "signoff" / "loris_delta_5k.limits.toml"
RUN = ROOT / "build" / "signoff" / "loris_delta" / "spec"
SLOW_RUN = ROOT / "build" / "signoff" / "loris_delta_5k" / "spec"
SIZE = (6, 4)
DPI = 100
LEVELS_HEADER = ["level_dbfs", "sndr_db", "snr_db"]


class PlotError(ValueError):
    pass


def shown(path):
    try:
        return path.resolve().relative_to(Path.cwd())
    except ValueError:
        return path


def need(path):
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing")
    return path


def settings(path):
    """name = value lines of a file."""
    values = {}
    for line in need(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = value.strip()
    return values


def model_limits(path):
    """Corners of the model's SNDR row and its lower limit."""
    with open(need(path), "rb") as stream:
        limits = tomllib.load(stream)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "model_sndr"]
    if not rows:
        raise PlotError(f"{shown(path)} has no model_sndr row")
    corners = rows[0].get("corners", [corner["name"] for corner in limits.get("corner", [])])
    if TYPICAL not in corners:
        raise PlotError(f"{shown(path)}: model_sndr is not judged at {TYPICAL}")
    return corners, rows[0].get("min")


def read_levels(path):
    """Rows of level_dbfs, sndr_db and snr_db, by rising level."""
    lines = [line for line in need(path).read_text().splitlines() if line.strip()]
    if not lines or [name.strip() for name in lines[0].split(",")] != LEVELS_HEADER:
        raise PlotError(f"{shown(path)}: the first line must be {','.join(LEVELS_HEADER)}")
    try:
        table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{shown(path)}: a row is not three numbers") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(LEVELS_HEADER):
        raise PlotError(f"{shown(path)}: no rows of three numbers")
    return table[np.argsort(table[:, 0])]


def read_peak(folder):
    peak = settings(folder / "peak.txt")
    try:
        signal_bin = int(peak["signal_bin"])
        level = float(peak["level_dbfs"])
    except (KeyError, ValueError):
        raise PlotError(f"{shown(folder / 'peak.txt')} needs signal_bin = K and level_dbfs = X") from None
    need(folder / "codes_peak.txt")
    try:
        return spectrum.analyse(spectrum.read_codes(folder / "codes_peak.txt"), signal_bin=signal_bin), level
    except spectrum.SpectrumError as problem:
        raise PlotError(f"{shown(folder / 'codes_peak.txt')}: {problem}") from None


def read_loop(path):
    """Frequency, gain and phase of an ngspice wrdata file of two real vectors."""
    need(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise PlotError(f"{shown(path)}: {problem}") from None
    if table.shape[1] != 4 or len(table) < 2 or not np.allclose(table[:, 0], table[:, 2]):
        raise PlotError(f"{shown(path)}: expected columns frequency, gain_db, frequency, phase_deg")
    frequency, gain, phase = table[:, 0], table[:, 1], table[:, 3]
    try:
        crossover(frequency, gain, phase)
    except PlotError as problem:
        raise PlotError(f"{shown(path)}: {problem}") from None
    return frequency, gain, phase


def crossover(frequency, gain, phase):
    """First fall of the gain through 0 dB, interpolated on log frequency, and the phase there."""
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if not len(falls):
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[0]
    fraction = gain[index] / (gain[index] - gain[index + 1])
    log_frequency = np.log10(frequency[index:index + 2])
    at = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    return at, phase[index] + fraction * (phase[index + 1] - phase[index])


def plot_spectrum(result, level, png):
    frequency = np.arange(len(result.spectrum)) * CLOCK / result.length

    # Scaled by the noise bandwidth, so the sine's peak bin reads its level.
    bandwidth = spectrum.noise_bandwidth(result.length)
    power = 10 * np.log10(bandwidth * result.spectrum[1:] + np.finfo(float).tiny)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(frequency[1:], power, linewidth=0.5)
    edge = result.band_bins[-1] * CLOCK / result.length
    axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.text(edge * 1.1, -20, f"band edge\n{edge / 1e3:.0f} kHz", fontsize=8, color="grey")
    axes.set_xlim(frequency[1], CLOCK / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.text(0.02, 0.03, f"Hann window, N = {result.length}, noise bandwidth {bandwidth:.2f} bins",
              transform=axes.transAxes, fontsize=8)
    axes.set_title(f"{TYPICAL}, input {level:.1f} dBFS, SNDR {result.sndr_db:.1f} dB, SNR {result.snr_db:.1f} dB",
                   fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_levels(curves, limit, png):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for label, table in curves:
        axes.plot(table[:, 0], table[:, 1], marker="o", markersize=3, label=label)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_loop(frequency, gain, phase, png):
    at, phase_at = crossover(frequency, gain, phase)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    upper.semilogx(frequency, gain)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"OTA1 differential loop in phi2, {TYPICAL}: crossover {at / 1e6:.1f} MHz, "
                    f"margin {180 + phase_at:.1f} deg", fontsize=10)
    lower.semilogx(frequency, phase)
    lower.plot([at], [phase_at], marker="o", markersize=4, color="C3")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.axvline(at, color="C3", linestyle="--", linewidth=0.8)
        axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="plots", description="datasheet plots from a sign-off run")
    parser.add_argument("--run", type=Path, default=RUN, help="the 20 kHz run's spec folder")
    parser.add_argument("--slow-run", type=Path, default=SLOW_RUN, help="the 5 kHz run's spec folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv[1:])
    model = arguments.run / "model"
    slow_model = arguments.slow_run / "model"
    loop = arguments.run / "ota1_loop" / TYPICAL

    # Every input is read before the first plot is written, so a missing one leaves no partial set.
    try:
        corners, limit = model_limits(LIMITS)
        slow_corners, slow_limit = model_limits(SLOW_LIMITS)
        if slow_limit != limit:
            raise PlotError(f"the model_sndr limits differ, {limit} and {slow_limit} dB, and the plot has one line")
        result, level = read_peak(model / TYPICAL)
        speeds = {"20 kHz": (model, {corner: read_levels(model / corner / "levels.csv") for corner in corners}),
                  "5 kHz": (slow_model, {corner: read_levels(slow_model / corner / "levels.csv")
                                         for corner in slow_corners})}
        frequency, gain, phase = read_loop(loop / "ota1_loop_gain.txt")
    except (OSError, ValueError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1

    curves, folders = [], []
    for speed, (folder, levels) in speeds.items():
        worst = min(levels, key=lambda corner: levels[corner][:, 1].max())
        for corner in dict.fromkeys([TYPICAL, worst]):
            curves.append((f"{speed}, {corner}{' (worst)' if corner == worst else ''}, "
                           f"peak {levels[corner][:, 1].max():.1f} dB", levels[corner]))
            folders.append(str(shown(folder / corner)))

    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_spectrum(result, level, arguments.out / "spectrum.png")
    print(f"{shown(arguments.out / 'spectrum.png')}: {shown(model / TYPICAL)}")
    plot_levels(curves, limit, arguments.out / "sndr_levels.png")
    print(f"{shown(arguments.out / 'sndr_levels.png')}: {', '.join(folders)}")
    plot_loop(frequency, gain, phase, arguments.out / "ota1_loop.png")
    print(f"{shown(arguments.out / 'ota1_loop.png')}: {shown(loop)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
