import sys
from pathlib import Path

import numpy as np
import pytest

from loris import averager, blocks, track

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_cases  # noqa: E402

CYCLES = 40


def replay_run(v1, v2, selects, vin=0.5):
    """A track run whose integrators hold v1[n] and v2[n] in phi1 of cycle n and something else in phi2.

    The selects are valid only from the register edge to 150 ns after it, so a reading on the
    wrong instant or edge sees zero.
    """
    time = np.arange(0, len(v1) * make_cases.PERIOD, 0.5e-9)
    cycle = np.minimum((time // make_cases.PERIOD).astype(int), len(v1) - 1)
    since = time - cycle * make_cases.PERIOD
    fall = make_cases.CLOCK_FALL
    supply = make_cases.SUPPLY
    waves = {"time": time, "clock": supply * (since < fall), "vin": np.full(len(time), vin),
             "supply": np.full(len(time), supply)}
    in_phi1 = since < fall + 5e-9
    waves["v1"] = np.where(in_phi1, v1[cycle], v1[cycle] + 0.3)
    waves["v2"] = np.where(in_phi1, v2[cycle], -v2[cycle])
    valid = (since > fall + 2e-9) & (since < fall + 150e-9)
    for unit in range(7):
        waves[f"sel{unit}"] = supply * (valid & ((selects[cycle] >> unit) & 1 == 1))
    return waves


@pytest.fixture(scope="module")
def replay_case(tmp_path_factory):
    generator = np.random.default_rng(11)
    v1 = generator.uniform(-0.5, 0.5, CYCLES)
    v2 = generator.uniform(-0.8, 0.8, CYCLES)
    selects = generator.integers(0, 128, CYCLES)
    selects[20] = 0b0000001
    selects[21] = 0b1000000
    path = tmp_path_factory.mktemp("replay") / "track.raw"
    make_cases.write(path, replay_run(v1, v2, selects))
    return path, v1, v2, selects


def test_replay_reads_each_cycle_and_the_next(replay_case):
    path, v1, v2, selects = replay_case
    cycles, v1_next, v2_next = track.replay_cycles(path)
    first = averager.SETTLING_CODES
    # the last cycle has no next pair to predict
    count = CYCLES - first - 1
    assert cycles.shape == (count, 4)
    assert cycles[:, 0] == pytest.approx(np.full(count, 0.5))
    assert cycles[:, 1] == pytest.approx(v1[first:first + count], abs=1e-12)
    assert cycles[:, 2] == pytest.approx(v2[first:first + count], abs=1e-12)
    assert list(cycles[:, 3].astype(int)) == list(selects[first:first + count])
    assert v1_next == pytest.approx(v1[first + 1:first + 1 + count], abs=1e-12)
    assert v2_next == pytest.approx(v2[first + 1:first + 1 + count], abs=1e-12)


def test_replay_keeps_the_bit_order_of_the_selects(replay_case):
    path, _, _, _ = replay_case
    cycles, _, _ = track.replay_cycles(path)
    row = 20 - averager.SETTLING_CODES
    assert int(cycles[row, 3]) == 1
    assert int(cycles[row + 1, 3]) == 64


def test_replay_needs_every_vector(tmp_path):
    waves = replay_run(np.zeros(CYCLES), np.zeros(CYCLES), np.zeros(CYCLES, dtype=int))
    del waves["sel3"]
    make_cases.write(tmp_path / "track.raw", waves)
    with pytest.raises(averager.TrackError, match="no vector sel3"):
        track.replay_cycles(tmp_path / "track.raw")


def test_replay_needs_enough_cycles(tmp_path):
    waves = replay_run(np.zeros(12), np.zeros(12), np.zeros(12, dtype=int))
    make_cases.write(tmp_path / "track.raw", waves)
    with pytest.raises(averager.TrackError, match="cycles"):
        track.replay_cycles(tmp_path / "track.raw")


def test_replay_fails_on_a_truncated_file(replay_case, tmp_path):
    whole = replay_case[0].read_bytes()
    (tmp_path / "track.raw").write_bytes(whole[:len(whole) - 3000])
    with pytest.raises(ValueError):
        track.replay_cycles(tmp_path / "track.raw")


def test_window_step_is_one_code_at_the_window_ends():
    # weights 1 to 48 and back sum to 48 x 49, and one code is 2/7 of full scale
    assert track.window_step() == pytest.approx(2 / 7 / 2352, rel=1e-12)


def test_deck_parameters_are_replaced_in_place():
    lines = ["* fixture", ".param vin=0.5 reset_cycles=4 vstep=0", "v1 a 0 {0.9 + vin/2}"]
    written = blocks.set_parameters(lines, {"vin": "-0.5"})
    assert written == ["* fixture", ".param vin=-0.5 reset_cycles=4 vstep=0", "v1 a 0 {0.9 + vin/2}"]
    assert blocks.set_parameters(lines, {"vstep": "1"})[1] == ".param vin=0.5 reset_cycles=4 vstep=1"
    with pytest.raises(blocks.BenchError, match="no .param lp"):
        blocks.set_parameters(lines, {"lp": "1"})
