"""Dithered 3-bit sine streams of known SNR for the spectrum tests."""

import numpy as np

LENGTH = 2**19
CYCLES = 101
AMPLITUDE = 0.5
DITHER = 0.15  # rms, above half a step, so the quantization error is white and uniform
LEVELS = 7
STEP = 2 / LEVELS
SEED = 11


def stream(amplitude=AMPLITUDE, cycles=CYCLES, third=0.0, length=LENGTH, seed=SEED):
    """Codes of a sine with cycles periods in the record, plus Gaussian dither, amplitudes in full scale.

    third adds a 3rd harmonic of that amplitude ahead of the quantizer.
    """
    phase = 2 * np.pi * cycles * np.arange(length) / length + 0.3
    dither = np.random.default_rng(seed).normal(0.0, DITHER, length)
    signal = amplitude * np.sin(phase) + third * np.sin(3 * phase) + dither
    return np.clip(np.round((LEVELS * signal + LEVELS) / 2), 0, LEVELS).astype(np.int64)


def noise_power(osr=64):
    """In-band power of the dither and the quantization error, in full scale squared."""
    return (DITHER**2 + STEP**2 / 12) / osr


def snr_db(amplitude=AMPLITUDE, osr=64):
    return 10 * np.log10(amplitude**2 / 2 / noise_power(osr))


def sndr_db(amplitude=AMPLITUDE, third=0.0, osr=64):
    return 10 * np.log10(amplitude**2 / 2 / (noise_power(osr) + third**2 / 2))
