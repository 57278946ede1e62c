import os
import subprocess
import sys

import numpy as np
import pytest

from loris import averager, blocks, model, spectrum


def gain_table(plus, minus):
    # 70 dB near zero, falling through 40 dB at +plus and -minus
    levels = [-1.4, -minus, -1.0, -0.5, 0.0, 0.5, 1.0, plus, 1.4]
    table = []
    for level in sorted(set(levels)):
        edge = plus if level > 0 else minus
        table.append((level, 70.0 if abs(level) < edge - 0.05 else (40.0 if abs(level) == edge else 20.0)))
    return table


def test_swing_is_the_nearer_crossing_in_both_orders():
    assert model.swing(gain_table(1.1, 1.2), "ota") == pytest.approx(1.1, abs=1e-9)
    assert model.swing(gain_table(1.2, 1.1), "ota") == pytest.approx(1.1, abs=1e-9)


def test_swing_interpolates_in_db():
    table = [(-1.0, 20.0), (-0.5, 60.0), (0.0, 70.0), (0.5, 60.0), (1.0, 20.0)]
    assert model.swing(table, "ota") == pytest.approx(0.75)


def test_swing_needs_a_crossing():
    with pytest.raises(blocks.BenchError, match="does not fall"):
        model.swing([(-0.5, 70.0), (0.0, 70.0), (0.5, 69.0)], "ota")


def test_figures_and_gain_lines_must_be_there():
    text = "gain_db = 70.2\nstatic gain 70 dB at v1 = 0.0 V\nstatic gain 69 dB at v1 = 0.27 V\n"
    assert blocks.figures(text, "ota1_loop", ["gain_db"]) == {"gain_db": 70.2}
    with pytest.raises(blocks.BenchError, match="no pm_deg"):
        blocks.figures(text, "ota1_loop", ["gain_db", "pm_deg"])
    with pytest.raises(blocks.BenchError, match="2 static gain lines"):
        blocks.static_gains(text, "ota1_loop")
    table = blocks.static_gains(text + "static gain 68 dB at v1 = -0.27 V\n", "ota1_loop")
    assert table == [(-0.27, 68.0), (0.0, 70.0), (0.27, 69.0)]


def test_capacitors_are_the_mean_of_both_sides():
    lines = []
    for array in ("int1", "int2"):
        for kind, value in (("cs", 1750.0), ("ci", 7000.0)):
            lines += [f"{array}_{kind}_p_ff = {value + 10}", f"{array}_{kind}_n_ff = {value - 30}"]
        lines += [f"{array}_dac{unit}_{side}_ff = {250 + unit + (2 if side == 'p' else 0)}"
                  for unit in range(7) for side in "pn"]
    values = model.capacitor_values("\n".join(lines))
    assert values["int1_cs"] == pytest.approx(1740.0)
    assert values["int2_ci"] == pytest.approx(6990.0)
    assert values["int1_cd_6"] == pytest.approx(257.0)


def test_flicker_density_holds_its_band():
    in_band = 10e-6
    noise = model.flicker(1 << 20, in_band, np.random.default_rng(3))
    power = np.abs(np.fft.rfft(noise)) ** 2 * 2 / len(noise) ** 2
    frequency = np.fft.rfftfreq(len(noise), 1 / model.CLOCK_HZ)
    window = (frequency > 100) & (frequency < 20e3)
    expected = in_band ** 2 / np.log(20e3) * np.log(20e3 / 100)
    assert power[window].sum() == pytest.approx(expected, rel=0.1)


def test_flicker_follows_the_slow_speed():
    # at 640 kHz the same in-band rms lies over 1 Hz to 5 kHz; a 20 kHz band would put 12% less there
    in_band = 10e-6
    speed = model.Speed(1)
    noise = model.flicker(1 << 20, in_band, np.random.default_rng(3), speed)
    power = np.abs(np.fft.rfft(noise)) ** 2 * 2 / len(noise) ** 2
    frequency = np.fft.rfftfreq(len(noise), 1 / speed.clock_hz)
    window = (frequency > 100) & (frequency < 5e3)
    expected = in_band ** 2 / np.log(5e3) * np.log(5e3 / 100)
    assert power[window].sum() == pytest.approx(expected, rel=0.05)


def test_speeds_give_their_clock_band_and_window(monkeypatch):
    fast, slow = model.Speed(0), model.Speed(1)
    assert (fast.clock_hz, fast.band_hz) == (2.56e6, 20e3)
    assert (slow.clock_hz, slow.band_hz) == (0.64e6, 5e3)
    assert fast.phi2_window_ns == pytest.approx(184.3125)
    assert slow.phi2_window_ns == pytest.approx(770.25)

    monkeypatch.setenv("SIGNOFF_LP", "1")
    assert model.signoff_speed().lp == 1
    monkeypatch.delenv("SIGNOFF_LP")
    assert model.signoff_speed().lp == 0
    for text in ("2", "high", ""):
        monkeypatch.setenv("SIGNOFF_LP", text)
        with pytest.raises(model.ModelError):
            model.signoff_speed()


def test_ideal_loop_reads_its_paper_sndr_and_mean(tmp_path):
    # catches any change of the noiseless loop's arithmetic or edge order that moves its tones
    parameters = tmp_path / "ideal.params"
    model.write_parameters(parameters, model.ideal_parameters())

    # A tiny change of amplitude moves this loop between 92.8 and 94.8 dB, so the case is pinned.
    codes = model.simulate(parameters, tmp_path / "sine.codes", model.RECORD, 256,
                           amplitude=10 ** (-2 / 20), signal_bin=model.SIGNAL_BIN)
    assert spectrum.analyse(codes, model.OSR, model.SIGNAL_BIN).sndr_db == pytest.approx(92.85, abs=0.5)

    codes = model.simulate(parameters, tmp_path / "dc.codes", 112, 0, dc=0.5)
    assert averager.weighted_mean(codes) == pytest.approx(0.5, abs=2.5e-4)


def test_half_integrating_capacitor_spoils_the_loop(tmp_path):
    half = model.ideal_parameters()
    half["int1_ci"] /= 2
    parameters = tmp_path / "half.params"
    model.write_parameters(parameters, half)
    codes = model.simulate(parameters, tmp_path / "sine.codes", model.RECORD, 256,
                           amplitude=10 ** (-2 / 20), signal_bin=model.SIGNAL_BIN)
    assert spectrum.analyse(codes, model.OSR, model.SIGNAL_BIN).sndr_db < 80


def block_logs(error_lsb, ideal_error_lsb):
    """Logs of the five block benches as the model reads them, thresholds with both error sets."""
    capacitors = []
    for array, cs, ci in (("int1", 1750.0, 7000.0), ("int2", 700.0, 350.0)):
        for kind, value in (("cs", cs), ("ci", ci)):
            capacitors += [f"{array}_{kind}_{side}_ff = {value}" for side in "pn"]
        capacitors += [f"{array}_dac{unit}_{side}_ff = {cs / 7}" for unit in range(7) for side in "pn"]
    thresholds = [f"error{index + 1}_lsb = {error}" for index, error in enumerate(error_lsb)]
    thresholds += [f"ideal_error{index + 1}_lsb = {error}" for index, error in enumerate(ideal_error_lsb)]
    gains = {ota: "\n".join(f"static gain {gain} dB at {node} = {level} V"
                            for level, gain in gain_table(1.2, 1.2))
             for ota, node in (("ota1_loop", "v1"), ("ota2_loop", "v2"))}
    return {"capacitors": "\n".join(capacitors), "thresholds": "\n".join(thresholds),
            "settle": "kick_ratio = 0.05\nslew_v_per_us = 30\ntau_ns = 12\n", **gains}


def test_thresholds_come_from_the_ideal_ladder():
    # catches thresholds read against the taps as sampled, which hide the ladder's own errors
    errors = [0.01, -0.02, 0.03, 0.0, -0.01, 0.02, -0.03]
    ideal_errors = [0.11, 0.12, -0.13, 0.14, 0.05, -0.16, 0.17]
    parameters = model.corner_parameters(block_logs(errors, ideal_errors), 0.98, None, draw=False)
    for index, error in enumerate(ideal_errors):
        assert parameters[f"threshold_{index}"] == pytest.approx((index - 3 + error) * 0.98 / 7, abs=1e-12)


def test_thresholds_without_ideal_errors_fail():
    logs = block_logs([0.0] * 7, [0.0] * 7)
    logs["thresholds"] = "\n".join(line for line in logs["thresholds"].splitlines() if "ideal_error4" not in line)
    with pytest.raises(blocks.BenchError, match="no ideal_error4_lsb"):
        model.corner_parameters(logs, 1.0, None, draw=False)


def test_missing_temperature_fails_before_any_simulation(tmp_path):
    # catches a model bench that quietly runs at 27 C when the sign-off gives no temperature
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "loris.model"], cwd=model.ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr
    assert not (tmp_path / "blocks").exists()


@pytest.mark.parametrize("missing", ["vref", "threshold_3", "int1_cd_6", "int2_ci", "int1_swing"])
def test_a_parameter_file_without_a_value_fails(tmp_path, missing):
    parameters = model.ideal_parameters()
    del parameters[missing]
    path = tmp_path / "short.params"
    model.write_parameters(path, parameters)
    with pytest.raises(model.ModelError, match="lacks"):
        model.simulate(path, tmp_path / "dc.codes", 16, 0, dc=0.5)
