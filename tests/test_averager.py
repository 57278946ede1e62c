import sys
from pathlib import Path

import numpy as np
import pytest

from loris import averager, rawfile

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    # The raw files are written for each test run rather than kept in git.
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(folder)
    return folder



def triangle_mean(codes, start=16):
    # written apart from the product: weight k+1 rising, then falling, over the 96 codes
    window = codes[start:start + 96]
    weights = [min(k + 1, 96 - k) for k in range(96)]
    return sum(w * (2 * c - 7) / 7 for w, c in zip(weights, window)) / sum(weights)


def test_steady_code_matches_its_level(cases):
    mean, applied, error = averager.measure(cases / "steady_five.raw")
    assert mean == pytest.approx(3 / 7, abs=1e-12)
    assert applied == pytest.approx(3 / 7, abs=1e-12)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_codes_are_weighted_by_a_triangle(cases):
    codes = [0] * 16 + [0] * 32 + [7] * 32 + [0] * 32 + [3] * 8
    flat = np.mean([(2 * c - 7) / 7 for c in codes[16:112]])
    mean, _, error = averager.measure(cases / "middle.raw")
    assert mean == pytest.approx(triangle_mean(codes), abs=1e-12)
    assert abs(mean - flat) > 0.01
    assert error == pytest.approx(100 * triangle_mean(codes), abs=1e-9)


def test_error_sign_follows_the_input(cases):
    # pattern.raw: settling codes at 0, a pattern, and -0.2 V applied
    waves = rawfile.read(cases / "pattern.raw")
    codes = averager.codes_per_cycle(waves["time"], waves["clock"], [waves[f"code{b}"] for b in range(3)], 1.8)
    expected = triangle_mean(list(codes))
    mean, applied, error = averager.measure(cases / "pattern.raw")
    assert applied == pytest.approx(-0.2)
    assert mean == pytest.approx(expected, abs=1e-12)
    assert error == pytest.approx(100 * (expected + 0.2), abs=1e-9)
    assert error > 0


def test_settling_codes_are_dropped(cases):
    waves = rawfile.read(cases / "pattern.raw")
    codes = averager.codes_per_cycle(waves["time"], waves["clock"], [waves[f"code{b}"] for b in range(3)], 1.8)
    assert list(codes[:16]) == [0] * 16
    assert min(codes[16:112]) >= 2


def test_code_is_read_after_the_falling_edge(cases):
    # the code is valid for only 150 ns after each falling edge, so a reading on the rising edge sees 0
    mean, _, _ = averager.measure(cases / "window.raw")
    assert mean == pytest.approx(3 / 7, abs=1e-12)


def test_falling_edges_are_found_not_rising_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    edges = averager.falling_edges(time, clock)
    assert edges == pytest.approx([2.5])


def test_too_few_cycles_fail(cases):
    with pytest.raises(averager.TrackError, match="99 codes"):
        averager.measure(cases / "short.raw")


def test_truncated_raw_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        averager.measure(cases / "truncated.raw")


def test_garbled_raw_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="header"):
        averager.measure(cases / "garbled.raw")


def test_missing_file_fails_from_the_command(tmp_path, capsys):
    assert averager.main(["averager", str(tmp_path / "track.raw")]) == 1
    assert "averager:" in capsys.readouterr().err


def test_command_prints_the_figures(cases, capsys):
    assert averager.main(["averager", str(cases / "steady_five.raw")]) == 0
    assert "error_pct = 0.0000" in capsys.readouterr().out


def test_ngspice_vector_names_are_read(cases):
    mean, applied, _ = averager.measure(cases / "ngspice_names.raw")
    assert mean == pytest.approx(3 / 7, abs=1e-12)
    assert applied == pytest.approx(3 / 7, abs=1e-12)


def test_overload_run_is_averaged_after_its_settling_codes(cases):
    # overload.raw: 40 codes of 7 at 1.1 V, then 0.25 V, 20 codes of 3 and a pattern from code 60
    waves = rawfile.read(cases / "overload.raw")
    codes = list(averager.codes_per_cycle(waves["time"], waves["clock"], [waves[f"code{b}"] for b in range(3)], 1.8))
    mean, applied, error = averager.measure(cases / "overload.raw", settling=60)
    assert applied == pytest.approx(0.25, abs=1e-12)
    assert mean == pytest.approx(triangle_mean(codes, start=60), abs=1e-12)
    assert error == pytest.approx(100 * (triangle_mean(codes, start=60) - 0.25), abs=1e-9)


def test_input_is_taken_over_the_window_only(cases):
    # with the default 16 settling codes the window holds 24 codes at 1.1 V
    _, applied, _ = averager.measure(cases / "overload.raw")
    assert applied == pytest.approx((24 * 1.1 + 72 * 0.25) / 96, abs=1e-9)


def test_command_takes_the_settling_count(cases, capsys):
    assert averager.main(["averager", str(cases / "overload.raw"), "--settling", "60"]) == 0
    assert "applied_mv = 250.0000" in capsys.readouterr().out


def test_negative_settling_count_fails(cases):
    with pytest.raises(SystemExit):
        averager.main(["averager", str(cases / "overload.raw"), "--settling", "-1"])
