import numpy as np
import pytest

from loris import model


def rough_parameters():
    """A loop off its paper values everywhere: ratios, gain over the swing, settling, thresholds."""
    parameters = model.thresholds_at_limit(model.ideal_parameters())
    parameters.update(int1_ci=27.7, int2_cs=14.1, int1_kick=0.08, int1_slew=30.0, int1_tau=15.0,
                      int1_swing=1.15, int2_swing=1.2)
    parameters.update({f"int1_cd_{unit}": 1.0 + 0.002 * (unit - 3) for unit in range(7)})
    parameters["int1_gains"] = [(-1.5, 3e-3), (-0.6, 6e-4), (0.0, 3e-4), (0.5, 5e-4), (1.5, 4e-3)]
    parameters["int2_gains"] = [(-1.5, 8e-3), (0.0, 1e-3), (1.5, 6e-3)]
    return parameters


def test_verilator_and_icarus_give_the_same_codes(tmp_path):
    # catches a model that the two simulators order or round differently, as an edge at time 0 did
    record, settling = 4096, 256
    parameters = rough_parameters()
    parameters_file = tmp_path / "rough.params"
    model.write_parameters(parameters_file, parameters)
    noise = {"ota1": {"noise_thermal_uv": 25.0, "noise_flicker_uv": 25.0},
             "ota2": {"noise_thermal_uv": 20.0, "noise_flicker_uv": 20.0}}
    noise_file = tmp_path / "noise.txt"
    model.noise_sequences(noise_file, record + settling, parameters, noise, 27.0, seed=2)

    runs = {}
    for simulator in ("verilator", "icarus"):
        codes = model.simulate(parameters_file, tmp_path / f"{simulator}.codes", record, settling,
                               amplitude=10 ** (-1.5 / 20), signal_bin=9, noise_file=noise_file,
                               simulator=simulator, trace_file=tmp_path / f"{simulator}.trace")
        runs[simulator] = codes, (tmp_path / f"{simulator}.trace").read_text()
    assert np.array_equal(runs["verilator"][0], runs["icarus"][0])
    assert runs["verilator"][1] == runs["icarus"][1]
    assert set(runs["verilator"][0]) == set(range(8))


@pytest.mark.parametrize("name", ["ideal", "rough"])
def test_replay_of_the_loop_reproduces_its_next_pair(tmp_path, name):
    # catches a replay that steps its integrators differently from the loop, or swaps v1 and v2
    parameters = model.ideal_parameters() if name == "ideal" else rough_parameters()
    parameters_file = tmp_path / f"{name}.params"
    model.write_parameters(parameters_file, parameters)
    trace_file = tmp_path / "loop.trace"
    model.simulate(parameters_file, tmp_path / "loop.codes", 2048, 64, amplitude=10 ** (-2 / 20), signal_bin=9,
                   trace_file=trace_file)
    cycles = np.loadtxt(trace_file)
    assert cycles.shape == (2048, 4)

    cycles_file = tmp_path / "replay.cycles"
    np.savetxt(cycles_file, cycles[:-1], fmt=["%.12e", "%.12e", "%.12e", "%d"])
    v1_next, v2_next = model.replay(parameters_file, cycles_file, tmp_path / "replay.out")
    assert np.max(np.abs(v1_next - cycles[1:, 1])) < 1e-6
    assert np.max(np.abs(v2_next - cycles[1:, 2])) < 1e-6
    assert np.ptp(cycles[:, 2]) > 0.1


@pytest.mark.parametrize("text, message", [
    ("0.1 0.2 0.3 5\n0.1 0.2 x 5\n", "line 2"),
    ("0.1 0.2 0.3 128\n", "line 1"),
    ("0.1 0.2 0.3\n", "line 1"),
    ("", "no cycles"),
])
def test_replay_rejects_a_garbled_cycle(tmp_path, text, message):
    parameters_file = tmp_path / "ideal.params"
    model.write_parameters(parameters_file, model.ideal_parameters())
    cycles_file = tmp_path / "bad.cycles"
    cycles_file.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.replay(parameters_file, cycles_file, tmp_path / "bad.out")


def test_short_codes_file_fails(tmp_path, monkeypatch):
    parameters_file = tmp_path / "ideal.params"
    model.write_parameters(parameters_file, model.ideal_parameters())
    real_read = model.spectrum.read_codes
    monkeypatch.setattr(model.spectrum, "read_codes", lambda path: real_read(path)[:-1])
    with pytest.raises(model.ModelError, match="4095 codes, 4096 expected"):
        model.simulate(parameters_file, tmp_path / "short.codes", 4096, 0, dc=0.1)
