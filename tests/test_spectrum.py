import sys
from pathlib import Path

import numpy as np
import pytest

from loris import spectrum

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_stream  # noqa: E402


@pytest.fixture(scope="module")
def full():
    return spectrum.analyse(synthetic_stream.stream())


@pytest.fixture(scope="module")
def half():
    return spectrum.analyse(synthetic_stream.stream(amplitude=synthetic_stream.AMPLITUDE / 2))


def test_levels_of_the_codes():
    assert spectrum.levels([0, 3, 4, 7]) == pytest.approx([-1, -1 / 7, 1 / 7, 1])


def test_known_snr(full):
    # 0.5 of full scale against 0.15 rms of dither and a step of 2/7 reads about 24.4 dB
    assert full.signal_bin == synthetic_stream.CYCLES
    assert full.snr_db == pytest.approx(synthetic_stream.snr_db(), abs=0.5)
    assert full.sndr_db == pytest.approx(synthetic_stream.sndr_db(), abs=0.5)
    assert full.signal_dbfs == pytest.approx(20 * np.log10(synthetic_stream.AMPLITUDE), abs=0.05)


def test_half_amplitude_reads_6_db_lower(full, half):
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.5)
    assert full.snr_db - half.snr_db == pytest.approx(6.02, abs=0.5)
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.05)


def test_harmonics_count_in_sndr_only(full):
    third = 0.05
    result = spectrum.analyse(synthetic_stream.stream(third=third))
    assert result.snr_db == pytest.approx(synthetic_stream.snr_db(), abs=0.5)
    assert result.sndr_db == pytest.approx(synthetic_stream.sndr_db(third=third), abs=0.5)
    assert result.sndr_db < full.sndr_db - 4


def test_given_bin_and_band(full):
    result = spectrum.analyse(synthetic_stream.stream(), signal_bin=synthetic_stream.CYCLES)
    assert result.sndr_db == full.sndr_db
    assert full.band_bins == range(1, synthetic_stream.LENGTH // 128 + 1)
    assert full.length == synthetic_stream.LENGTH


def test_tone_beside_the_lobe_is_not_taken_for_leakage():
    # a coherent tone three bins above the signal, as a loop's own spurs can make
    codes = np.arange(1 << 15)
    values = 0.5 * np.sin(2 * np.pi * 67 * codes / len(codes)) + 0.02 * np.sin(2 * np.pi * 70 * codes / len(codes))
    stream = np.clip(np.round((values * 7 + 7) / 2 + 0.1 * np.random.default_rng(3).standard_normal(len(codes))), 0, 7)
    result = spectrum.analyse(stream.astype(int), signal_bin=67)
    assert result.sndr_db < 40


@pytest.mark.parametrize("cycles", [101.5, 101.25])
def test_signal_off_its_bin_fails(cycles):
    with pytest.raises(spectrum.SpectrumError, match="off its bin"):
        spectrum.analyse(synthetic_stream.stream(cycles=cycles))


def test_even_signal_bin_fails():
    with pytest.raises(spectrum.SpectrumError, match="shares a factor"):
        spectrum.analyse(synthetic_stream.stream(cycles=100))


@pytest.mark.parametrize("signal_bin, message", [(3, "too close to DC"), (4097, "outside the band")])
def test_signal_bin_outside_the_band_fails(signal_bin, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.analyse(synthetic_stream.stream(), signal_bin=signal_bin)


def test_empty_stream_fails():
    with pytest.raises(spectrum.SpectrumError, match="empty"):
        spectrum.analyse([])


@pytest.mark.parametrize("length, message", [(2**16 - 1, "not a power of two"), (2048, "at least 4096")])
def test_truncated_stream_fails(length, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.analyse(synthetic_stream.stream()[:length])


@pytest.mark.parametrize("code", [8, -1])
def test_code_outside_range_fails(code):
    codes = synthetic_stream.stream()
    codes[1000] = code
    with pytest.raises(spectrum.SpectrumError, match="outside 0 to 7"):
        spectrum.analyse(codes)


def test_fractional_code_fails():
    codes = synthetic_stream.stream().astype(float)
    codes[1000] = 3.5
    with pytest.raises(spectrum.SpectrumError, match="integers"):
        spectrum.analyse(codes)


def test_command_line(tmp_path, capsys, full):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(str(code) for code in synthetic_stream.stream()) + "\n")
    assert spectrum.main(["spectrum", str(path), "--bin", str(synthetic_stream.CYCLES)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"sndr_db = {full.sndr_db:.2f}", f"snr_db = {full.snr_db:.2f}"]


@pytest.mark.parametrize("text, message", [("3\n4\nx\n", "line 3"), ("3\n" * 4000, "at least 4096"), ("", "empty")])
def test_command_line_rejects_a_bad_file(tmp_path, capsys, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    assert spectrum.main(["spectrum", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_command_line_missing_file(tmp_path, capsys):
    assert spectrum.main(["spectrum", str(tmp_path / "none.txt")]) == 1
    assert "none.txt" in capsys.readouterr().err
