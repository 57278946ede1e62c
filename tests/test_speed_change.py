import sys
from pathlib import Path

import pytest

from loris import averager, rawfile, speed_change

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import speed_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("speed_cases")
    speed_cases.main(folder)
    return folder


def triangle_mean(window):
    # written apart from the product: weight k+1 rising, then falling, over the 96 codes
    weights = [min(k + 1, 96 - k) for k in range(96)]
    return sum(w * (2 * c - 7) / 7 for w, c in zip(weights, window)) / sum(weights)


def test_each_change_is_judged_on_its_own_window(cases):
    codes = speed_cases.changing_codes()
    slow = speed_cases.FIRST
    back = slow + speed_cases.SLOW_CYCLES
    down_expected = triangle_mean(codes[slow + 16:slow + 112])
    up_expected = triangle_mean(codes[back + 16:back + 112])
    # the two windows lie far apart, so a swap or a factor of 2 shows
    assert down_expected - up_expected > 0.4

    down, up = speed_change.measure(cases / "speed_change.raw")
    assert down[0] == pytest.approx(down_expected, abs=1e-12)
    assert up[0] == pytest.approx(up_expected, abs=1e-12)
    assert down[1] == pytest.approx(0.5, abs=1e-12)
    assert up[1] == pytest.approx(0.5, abs=1e-12)
    assert down[2] == pytest.approx(100 * (down_expected - 0.5), abs=1e-9)
    assert up[2] == pytest.approx(100 * (up_expected - 0.5), abs=1e-9)


def test_speed_is_read_per_cycle(cases):
    waves, codes = averager.read_run(cases / "speed_change.raw", ["lp"])
    assert list(speed_change.speeds_per_cycle(waves)) == speed_cases.speeds()
    assert list(codes) == speed_cases.changing_codes()


def test_clock_must_follow_lp(cases):
    with pytest.raises(averager.TrackError, match="not the period of lp = 1"):
        speed_change.measure(cases / "clock_stays.raw")


def test_both_changes_are_needed(cases):
    with pytest.raises(averager.TrackError, match="changes 1 times"):
        speed_change.measure(cases / "no_change_back.raw")


def test_slow_stretch_must_hold_a_window(cases):
    with pytest.raises(averager.TrackError, match="100 codes at 640 kHz"):
        speed_change.measure(cases / "short_slow.raw")


def test_run_without_lp_fails(cases):
    with pytest.raises(averager.TrackError, match="no vector lp"):
        speed_change.measure(cases / "no_lp.raw")


def test_truncated_run_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        speed_change.measure(cases / "truncated.raw")


def test_garbled_run_fails(cases):
    with pytest.raises(rawfile.RawFileError):
        speed_change.measure(cases / "garbled.raw")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        speed_change.measure(tmp_path / "speed_change.raw")
