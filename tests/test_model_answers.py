import math

import numpy as np
import pytest

from loris import model, spectrum

KELVIN = 300.15  # 27 C


def scaled(parameters, factor):
    """The same loop with every capacitor multiplied by factor."""
    moved = dict(parameters)
    for name in moved:
        if name.endswith(("_cs", "_ci")) or "_cd_" in name:
            moved[name] *= factor
    return moved


def quiet(thermal_uv=0.0):
    return {"ota1": {"noise_thermal_uv": thermal_uv, "noise_flicker_uv": 0.0},
            "ota2": {"noise_thermal_uv": 0.0, "noise_flicker_uv": 0.0}}


def replayed(tmp_path, parameters, cycles):
    parameters_file = tmp_path / "step.params"
    model.write_parameters(parameters_file, parameters)
    cycles_file = tmp_path / "step.cycles"
    np.savetxt(cycles_file, cycles, fmt=["%.12e", "%.12e", "%.12e", "%d"])
    return model.replay(parameters_file, cycles_file, tmp_path / "step.out")


def test_white_noise_reads_its_snr(tmp_path):
    # catches a white level that lost the root of OSR in noise_sequences, which reads 18 dB high
    length, settling, signal_bin, amplitude = 1 << 17, 256, 269, 0.5
    thermal = 300e-6
    # Capacitors a thousand times the ideal units keep the loop and leave kT/C 33 dB under the OTA.
    parameters = scaled(model.ideal_parameters(), 1000.0)
    noise_file = tmp_path / "noise.txt"
    model.noise_sequences(noise_file, settling + length, parameters, quiet(1e6 * thermal), 27.0, seed=5)
    parameters_file = tmp_path / "white.params"
    model.write_parameters(parameters_file, parameters)
    codes = model.simulate(parameters_file, tmp_path / "white.codes", length, settling,
                           amplitude=amplitude, signal_bin=signal_bin, noise_file=noise_file)

    # In-band noise: the OTA's own figure plus kT/C over OSR. The SNR leaves out bin 1, the
    # signal's lobe and the 2nd and 3rd harmonics' lobes, 10 of the band's 1024 bins.
    ktc = 4 * model.BOLTZMANN * KELVIN * 14e-12 / 7e-12 ** 2
    in_band = (thermal ** 2 + ktc / model.OSR) * (1024 - 10) / 1024
    expected = 10 * math.log10(amplitude ** 2 / 2 / in_band)
    assert spectrum.analyse(codes, model.OSR, signal_bin).snr_db == pytest.approx(expected, abs=0.5)


def test_ktc_level_of_the_sampled_noise(tmp_path):
    # catches kT/C written with 2 kT in place of 4 kT, 3 dB low
    noise_file = tmp_path / "noise.txt"
    model.noise_sequences(noise_file, 1 << 16, model.ideal_parameters(), quiet(), 27.0, seed=7)
    columns = np.loadtxt(noise_file)
    first = math.sqrt(4 * model.BOLTZMANN * KELVIN * (7 + 7) * 1e-15) / 7e-15
    second = math.sqrt(4 * model.BOLTZMANN * KELVIN * (14 + 7) * 1e-15) / 14e-15
    assert columns.std(axis=0) == pytest.approx([first, second], rel=0.015)


def test_constant_gain_step_holds_the_charge_balance(tmp_path):
    # catches a wrong sign or a lost term of the summing node's error in loris_integrator
    inverse_gain = 1e-3
    parameters = model.ideal_parameters()
    for array in ("int1", "int2"):
        parameters[f"{array}_gains"] = [(-10.0, inverse_gain), (10.0, inverse_gain)]
        parameters.update({f"{array}_cd_{unit}": 1.0 + 0.1 * unit for unit in range(7)})
    cycles = np.array([[0.3, 0.2, -0.4, 0b0010111], [-0.5, -0.6, 0.5, 0], [0.9, 0.45, 0.7, 0b1111110]])
    v1_next, v2_next = replayed(tmp_path, parameters, cycles)

    def step(array, sample, v, select):
        cs, ci = parameters[f"{array}_cs"], parameters[f"{array}_ci"]
        units = [parameters[f"{array}_cd_{unit}"] for unit in range(7)]
        q = cs * sample - sum(cd * (1.0 if select >> unit & 1 else -1.0) for unit, cd in enumerate(units))
        # ci (v' - v) = q - (cs + cdac + ci) v'/A + ci v/A, solved for v'
        return (ci * v * (1 + inverse_gain) + q) / (ci + (cs + sum(units) + ci) * inverse_gain)

    for (x, v1, v2, select), first, second in zip(cycles, v1_next, v2_next):
        assert first == pytest.approx(step("int1", x, v1, int(select)), abs=1e-6)
        assert second == pytest.approx(step("int2", v1, v2, int(select)), abs=1e-6)


@pytest.mark.parametrize("kick, start, x, expected", [
    # 1 V at 0.02 V/ns slews for 1/0.02 - 10 = 40 ns, then closes from 0.2 V for 60 ns
    (0.0, 0.0, 4.0, 1.0 - 0.2 * math.exp(-6)),
    (0.0, 0.5, -4.0, -0.5 + 0.2 * math.exp(-6)),
    # 2 V slews for 90 ns, 10 ns left
    (0.0, 0.0, 8.0, 2.0 - 0.2 * math.exp(-1)),
    # 3 V still slews at the window's end, 2 V covered
    (0.0, 0.0, 12.0, 2.0),
    # 0.1 V is under slew times tau and closes exponentially over the whole window
    (0.0, 0.0, 0.4, 0.1 - 0.1 * math.exp(-10)),
    # a kick of half the step makes 1.5 V to cover: 65 ns of slewing, 35 ns closing
    (0.5, 0.0, 4.0, 1.0 - 0.2 * math.exp(-3.5)),
])
def test_settling_slews_then_closes(tmp_path, kick, start, x, expected):
    # catches a slewing time without its tau, a slew rate in the wrong unit, or a lost kick
    parameters = model.ideal_parameters()
    parameters.update({f"int1_cd_{unit}": 0.0 for unit in range(7)})
    parameters.update(int1_kick=kick, int1_slew=20.0, int1_tau=10.0, int1_window=100.0)
    v1_next, _ = replayed(tmp_path, parameters, np.array([[x, start, 0.0, 0]]))
    assert v1_next[0] == pytest.approx(expected, abs=1e-9)


def test_unit_draw_spread():
    # catches a spread that forgets one of the two sides (root of n) or the factor of 3
    coefficient = 4.7e-3
    values = model.ideal_parameters()
    draws = [model.unit_draw(values, coefficient, seed) for seed in range(4000)]
    for name, array, units in (("int1_ci", "int1", 28), ("int1_cs", "int1", 7), ("int1_cd_3", "int1", 1),
                               ("int2_cs", "int2", 14), ("int2_cd_0", "int2", 1)):
        spread = np.std([draw[name] / values[name] - 1 for draw in draws])
        sigma = coefficient / model.UNIT_SIDE_UM[array]
        assert spread == pytest.approx(3 * sigma / math.sqrt(2 * units), rel=0.04), name
