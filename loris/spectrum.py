"""In-band SNDR and SNR of a stream of the modulator's output codes."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import fft
from scipy.signal import windows

OSR = 64
LEVELS = 7
MIN_LENGTH = 4096

# Hann window bins
# Under a periodic Hann window a sine exactly on bin k fills bins k - 1 to k + 1 and nothing
# else, and an offset fills bins 0 and 1. The band is bins 1 to N/(2 OSR), of which bin 1 is
# left out with DC. SNDR counts every other band bin outside the signal's lobe, and SNR also
# leaves out the lobes of the 2nd to 5th harmonics.
DC_BINS = 2
LOBE = 1
HARMONICS = range(2, 6)

# coherence check
# A sine exactly on bin k puts a quarter of bin k's power into each of bins k - 1 and k + 1.
# Off its bin by d, the two differ by about 1.5 d of bin k's power, 0.15% at 0.001 bin. A spur
# of the stream itself, even beside the lobe, leaves this balance alone, where it would stand
# out as leakage. The difference must also clear what noise does to those bins, mostly its
# cross term with the signal, whose size is about the root of bin k's power times the floor.
LEAKAGE_BINS = (2, 3)
ASYMMETRY_LIMIT = 0.001
NOISE_LIMIT = 10.0
NEIGHBOURS = 64


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    sndr_db: float
    snr_db: float
    signal_dbfs: float
    signal_bin: int
    band_bins: range
    spectrum: np.ndarray  # one-sided, bins 0 to N/2, power over that of a full-scale sine

    @property
    def length(self):
        return 2 * (len(self.spectrum) - 1)


def levels(codes):
    """Levels (2 code - 7)/7 of full scale for codes 0 to 7."""
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise SpectrumError("the stream must be one code after another")
    if codes.size == 0:
        raise SpectrumError("the stream is empty")
    if codes.dtype.kind == "f" and np.all(np.isfinite(codes)) and np.all(codes == np.round(codes)):
        codes = codes.astype(np.int64)
    if codes.dtype.kind not in "iu":
        raise SpectrumError("codes must be integers")
    if codes.min() < 0 or codes.max() > LEVELS:
        raise SpectrumError(f"a code lies outside 0 to {LEVELS} (found {codes.min()} to {codes.max()})")
    return (2 * codes - LEVELS) / LEVELS


def window(length):
    return windows.hann(length, sym=False)


def noise_bandwidth(length):
    """Noise bandwidth of the window in bins, by which a sine's peak bin falls short of its power."""
    taper = window(length)
    return length * np.sum(taper**2) / np.sum(taper) ** 2


def power_spectrum(values):
    """One-sided power per bin under the window, relative to a full-scale sine.

    Scaled by the window's power, so the bins of a sine's lobe add up to its power and the
    bins of white noise add up to the noise power in their span.
    """
    taper = window(len(values))
    spectrum = np.abs(fft.rfft(taper * values)) ** 2 / (len(values) * np.sum(taper**2))
    spectrum[1:-1] *= 2
    return spectrum / 0.5


def check_length(length, osr):
    if length < MIN_LENGTH:
        raise SpectrumError(f"{length} codes, at least {MIN_LENGTH} needed")
    if length & (length - 1):
        raise SpectrumError(f"{length} codes is not a power of two (truncated stream?)")
    if not isinstance(osr, (int, np.integer)) or osr < 1:
        raise SpectrumError(f"OSR {osr} must be a positive integer")
    if length // (2 * osr) < 4 * (DC_BINS + LOBE):
        raise SpectrumError(f"{length} codes leave too few bins in the band at OSR {osr}")


def check_signal_bin(signal_bin, band):
    # leakage bins clear of DC, and the 2nd harmonic's lobe clear of the leakage bins
    lowest = max(band.start + max(LEAKAGE_BINS), LOBE + max(LEAKAGE_BINS) + 1)
    if signal_bin < lowest:
        raise SpectrumError(f"signal bin {signal_bin} is too close to DC, the lowest allowed is {lowest}")
    if signal_bin + LOBE > band.stop - 1:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the band, which ends at bin {band.stop - 1}")


def lobe(centre):
    return range(centre - LOBE, centre + LOBE + 1)


def check_coherent(spectrum, signal_bin, band, harmonic_bins):
    """Fails when the signal's lobe leans to one side by more than the noise can explain."""
    taken = set(lobe(signal_bin)) | set(harmonic_bins)
    taken |= {signal_bin + side * step for step in LEAKAGE_BINS for side in (-1, 1)}
    candidates = [index for index in band if index not in taken]
    if not candidates:
        raise SpectrumError("no noise bins are left in the band")
    nearest = sorted(candidates, key=lambda index: abs(index - signal_bin))[:NEIGHBOURS]
    floor = np.median(spectrum[nearest])
    lean = abs(spectrum[signal_bin + 1] - spectrum[signal_bin - 1])
    if lean > ASYMMETRY_LIMIT * spectrum[signal_bin] and lean > NOISE_LIMIT * np.sqrt(spectrum[signal_bin] * floor):
        raise SpectrumError(
            f"the signal is off its bin {signal_bin}: bins {signal_bin - 1} and {signal_bin + 1} "
            f"differ by {100 * lean / spectrum[signal_bin]:.1f}% of bin {signal_bin}, "
            "so the sine is not coherent with the record")


def analyse(codes, osr=OSR, signal_bin=None):
    """SNDR, SNR and signal level of a coherent sine in a stream of codes.

    Without signal_bin, the largest band bin outside the DC bins is taken as the signal.
    """
    values = levels(codes)
    length = len(values)
    check_length(length, osr)
    band = range(1, length // (2 * osr) + 1)
    spectrum = power_spectrum(values)
    usable = range(DC_BINS, band.stop)
    if signal_bin is None:
        signal_bin = usable.start + int(np.argmax(spectrum[usable.start:usable.stop]))
    if signal_bin != int(signal_bin):
        raise SpectrumError(f"signal bin {signal_bin} is not a whole bin")
    signal_bin = int(signal_bin)
    check_signal_bin(signal_bin, usable)

    harmonic_bins = sorted({index for order in HARMONICS for index in lobe(order * signal_bin)
                            if index in usable})
    check_coherent(spectrum, signal_bin, usable, harmonic_bins)
    if math.gcd(signal_bin, length) != 1:
        raise SpectrumError(f"signal bin {signal_bin} shares a factor with the {length} codes, "
                            "so the sine repeats within the record")

    signal = spectrum[list(lobe(signal_bin))].sum()
    noise_bins = [index for index in usable if index not in lobe(signal_bin)]
    distortion = spectrum[noise_bins].sum()
    noise = spectrum[[index for index in noise_bins if index not in harmonic_bins]].sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return Result(sndr_db=float(10 * np.log10(signal / distortion)),
                  snr_db=float(10 * np.log10(signal / noise)),
                  signal_dbfs=float(10 * np.log10(signal)),
                  signal_bin=signal_bin, band_bins=band, spectrum=spectrum)


def read_codes(path):
    """Codes of a file with one code a line."""
    codes = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text:
                continue
            try:
                codes.append(int(text))
            except ValueError:
                raise SpectrumError(f"line {number}: {text!r} is not a code") from None
    return np.array(codes, dtype=np.int64)


def main(argv):
    parser = argparse.ArgumentParser(prog="spectrum", description="in-band SNDR and SNR of a code stream")
    parser.add_argument("codes", type=Path, help="file of one code a line")
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--bin", type=int, dest="signal_bin", help="signal bin, the largest band bin if left out")
    arguments = parser.parse_args(argv[1:])
    try:
        result = analyse(read_codes(arguments.codes), arguments.osr, arguments.signal_bin)
    except (OSError, ValueError) as problem:
        print(f"spectrum: {arguments.codes}: {problem}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"snr_db = {result.snr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
