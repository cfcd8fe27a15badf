# ==============================================================================
# test_model.py   baseband model, its parameters and figures
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from miktune import agree, model, params
from miktune.params import ModelError, Parameters
from miktune.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def linear_params(**change):
    """A tank with no compression, a square-law detector and flat noise."""
    voltage = np.linspace(-1.6, 1.6, 33)
    amplitude = 1e-3 * 2.0 ** np.arange(8)
    values = dict(f0_hz=4.5e9, q_loaded=80.0, gain=25.0, r_tank=4600.0, nf_db=4.0,
                  pair_v=voltage, pair_i=-1e-3 * voltage,
                  det_amp=amplitude, det_out=400.0 * amplitude ** 2,
                  filter_a=7.85e-9, filter_b=3.19e-18,
                  noise_hz=np.array([1e5, 1e9]), noise_density=np.array([3e-8, 3e-8]))
    values.update(change)
    return Parameters(**values)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_carrier_sweeps_up_then_down():
    period = model.SUBCARRIER_S
    times = np.array([0.0, 0.25, 0.5, 0.75, 1.0]) * period
    frequency = model.carrier_frequency(times)
    assert frequency == pytest.approx([4.1e9, 4.5e9, 4.9e9, 4.5e9, 4.1e9], rel=1e-9)
    assert model.carrier_frequency(np.array([0.1 * period]))[0] < 4.5e9


def test_emf_of_minus_60_dbm():
    assert model.emf_peak(-60.0) == pytest.approx(np.sqrt(8 * 100 * 1e-9), rel=1e-12)


def test_trapezoidal_centre_falls_by_the_warp():
    shift = 4.5e9 - model.trapezoidal_centre(4.5e9, 4e-12)
    warp = 4.5e9 * (2 * np.pi * 4.5e9 * 4e-12) ** 2 / 12
    assert shift == pytest.approx(warp, rel=0.01)
    assert 4.5e6 < shift < 5.0e6


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def test_tank_rings_up_as_one_pole():
    p = linear_params()
    tank = model.Tank(p)
    step = 50e-12
    time = np.arange(4000) * step
    drive = np.full((time.size, 1), 0.02 + 0j)
    envelope = model.tank_envelope(tank, time, drive, 4.5e9, 80.0, np.full(time.size, 4.5e9))
    rate = 2 * np.pi * 4.5e9 / (2 * 80.0)
    expected = 0.02 * (1 - np.exp(-rate * (time + step)))
    assert np.abs(envelope[:, 0]) == pytest.approx(expected, rel=1e-6)
    tau = int(round(1 / rate / step))
    assert abs(envelope[tau - 1, 0]) == pytest.approx(0.02 * (1 - np.exp(-1)), rel=0.01)


def test_detuned_tank_settles_on_its_lorentzian():
    tank = model.Tank(linear_params())
    step = 100e-12
    time = np.arange(4000) * step
    drive = np.full((time.size, 1), 1.0 + 0j)
    offset = 28.125e6
    envelope = model.tank_envelope(tank, time, drive, 4.5e9, 80.0,
                                   np.full(time.size, 4.5e9 + offset))
    ratio = 2 * 80.0 * offset / 4.5e9
    assert abs(envelope[-1, 0]) == pytest.approx(1 / np.sqrt(1 + ratio ** 2), rel=1e-4)


def test_linear_pair_has_its_slope_at_every_amplitude():
    voltage = np.linspace(-1.6, 1.6, 321)
    conductance = model.describing_conductance(voltage, -2e-3 * voltage, [0.01, 0.3, 1.5])
    assert conductance == pytest.approx([-2e-3] * 3, rel=1e-6)


def test_switched_pair_falls_as_four_over_pi():
    voltage = np.linspace(-1.6, 1.6, 32001)
    current = -3e-4 * np.clip(voltage / 1e-4, -1, 1)
    conductance = model.describing_conductance(voltage, current, [0.2, 0.8], points=4096)
    assert conductance == pytest.approx(-4 * 3e-4 / (np.pi * np.array([0.2, 0.8])), rel=2e-3)


def test_cubic_pair_compresses_at_the_closed_form_point():
    # i = -g v + k v^3 gives g(A) = 1 + (3/4) k R A^2
    voltage = np.linspace(-1.6, 1.6, 3201)
    k, r_tank = 0.05, 4600.0
    p = linear_params(pair_v=voltage, pair_i=-1e-3 * voltage + k * voltage ** 3, r_tank=r_tank)
    c = 0.75 * k * r_tank
    amplitude = np.sqrt((10 ** (1 / 20) - 1) / c)
    emf = amplitude * 10 ** (1 / 20) / p.gain
    expected = 10 * np.log10(emf ** 2 / (8 * 100) / 1e-3)
    assert model.p1db_dbm(p, step_db=0.01) == pytest.approx(expected, abs=0.02)


def wide_linear_params():
    voltage = np.linspace(-100.0, 100.0, 3)
    return linear_params(pair_v=voltage, pair_i=-1e-3 * voltage)


def test_linear_tank_never_compresses():
    assert model.p1db_dbm(wide_linear_params(), last_dbm=-30.0) is None


def test_drive_past_the_table_fails():
    with pytest.raises(ModelError):
        model.p1db_dbm(wide_linear_params(), last_dbm=-10.0)


def test_negative_net_conductance_is_refused():
    voltage = np.linspace(-1.6, 1.6, 33)
    with pytest.raises(ModelError):
        model.Tank(linear_params(pair_v=voltage, pair_i=-1e-3 * voltage + 5e-3 * np.tanh(voltage)))


# ------------------------------------------------------------------------------
# Detector, filter and noise
# ------------------------------------------------------------------------------

def test_square_law_holds_between_and_below_levels():
    p = linear_params()
    amplitude = np.array([0.3e-3, 1.5e-3, 5e-3, 0.1])
    assert model.detector_output(p, amplitude) == pytest.approx(400.0 * amplitude ** 2, rel=1e-9)
    assert model.detector_output(p, 1.0) == pytest.approx(400.0 * 0.128 ** 2)


def test_compression_is_a_power_law_between_levels():
    amplitude = 1e-3 * 2.0 ** np.arange(8)
    p = linear_params(det_amp=amplitude, det_out=30.0 * amplitude ** 1.5)
    between = 1e-3 * 2.0 ** 4.5
    assert model.detector_output(p, between) == pytest.approx(30.0 * between ** 1.5, rel=1e-9)


def test_saturated_detector_never_overshoots():
    p = linear_params(det_amp=np.array([1e-3, 64e-3, 127e-3]), det_out=np.array([4e-4, 0.553, 0.586]))
    output = model.detector_output(p, np.linspace(64e-3, 127e-3, 50))
    assert np.all(np.diff(output) > 0)
    assert output.max() == pytest.approx(0.586)


def test_dead_detector_level_gives_no_pulse(tmp_path):
    record = json.loads((CASES / "model_params.json").read_text())
    record["normal"]["det_out"][0] = -2e-4
    path = tmp_path / "dead.json"
    path.write_text(json.dumps(record))
    p = params.load_parameters(path).normal
    assert model.detector_output(p, p.det_amp[0]) == pytest.approx(model.DEAD_V)
    assert model.detector_output(p, p.det_amp[-1]) == pytest.approx(record["normal"]["det_out"][-1])


def test_filter_step_follows_two_real_poles():
    tau1, tau2 = 6e-9, 1.5e-9
    step = 50e-12
    time = np.arange(8000) * step
    response = model.apply_filter(np.ones(time.size), step, tau1 + tau2, tau1 * tau2)
    expected = 1 - (tau1 * np.exp(-time / tau1) - tau2 * np.exp(-time / tau2)) / (tau1 - tau2)
    assert response[20:] == pytest.approx(expected[20:], abs=5e-3)
    assert response[int(tau1 / step)] < 0.6


def test_square_law_pulse_through_filter_settles():
    p = linear_params()
    step = 100e-12
    settled = model.apply_filter(model.detector_output(p, np.full(4000, 0.01)), step,
                                 p.filter_a, p.filter_b)
    assert settled[-1] == pytest.approx(400.0 * 1e-4, rel=1e-3)


def test_shaped_noise_has_its_density():
    rng = np.random.default_rng(3)
    step = 1e-9
    noise = model.shaped_noise(rng, 200000, step, np.array([1e3, 1e8]), np.array([2e-8, 2e-8]))
    assert np.std(noise) == pytest.approx(2e-8 * np.sqrt(1e8), rel=0.03)


def test_tank_noise_follows_the_noise_figure():
    p = linear_params(nf_db=10 * np.log10(2))
    source = 4 * 1.380649e-23 * 290 * 100 * 25.0 ** 2
    assert p.tank_noise == pytest.approx(2 * source, rel=1e-9)


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

def test_block_solution_matches_step_by_step():
    p = linear_params()
    tank = model.Tank(p)
    step = 200e-12
    time = np.arange(3000) * step
    detune = 2 * np.pi * (4.5e9 - model.carrier_frequency(time[:, None] + np.array([0.0, 1e-7])))
    drive = np.array([0.01, 0.02], dtype=complex)
    alpha = 2 * np.pi * 4.5e9 / 160
    blocks = model.integrate_tank(tank, step, alpha, detune, drive, keep_phase=True)
    steps = model.integrate_tank(tank, step, alpha, detune, drive, keep_phase=True, block=1)
    assert np.max(np.abs(blocks - steps)) < 1e-9 * np.max(np.abs(steps))
    assert np.max(np.abs(steps)) > 0.005


def test_compressing_tank_falls_back_to_steps():
    voltage = np.linspace(-1.6, 1.6, 3201)
    p = linear_params(pair_v=voltage, pair_i=-1e-3 * voltage + 0.05 * voltage ** 3)
    tank = model.Tank(p)
    step = 200e-12
    detune = np.zeros((2000, 1))
    alpha = 2 * np.pi * 4.5e9 / 160
    drive = np.array([0.3 + 0j])
    blocks = model.integrate_tank(tank, step, alpha, detune, drive)
    steps = model.integrate_tank(tank, step, alpha, detune, drive, block=1)
    assert blocks == pytest.approx(steps, rel=1e-9)
    assert blocks[-1, 0] == pytest.approx(tank.steady_amplitude(0.3), rel=2e-3)
    assert blocks[-1, 0] < 0.3 * 10 ** (-1 / 20)


def test_joined_segments_match_one_record():
    p = linear_params()
    whole = model.chain_output(p, [-60.0, -50.0], model.Sweep(phase=0.1), 3e-6, noise=False,
                               segment=5e-6)
    joined = model.chain_output(p, [-60.0, -50.0], model.Sweep(phase=0.1), 3e-6, noise=False,
                                segment=0.7e-6, lead=0.3e-6)
    assert np.max(np.abs(joined - whole)) < 1e-6 * np.max(whole)
    assert np.max(whole[:, 1]) / np.max(whole[:, 0]) == pytest.approx(10.0, rel=0.02)


def test_output_at_clocks_matches_the_full_record():
    p = linear_params()
    clocks = model.clock_times(2e-6)
    full = model.chain_output(p, [-60.0], model.Sweep(), 2e-6, noise=False, segment=0.5e-6)
    sampled = model.chain_output(p, [-60.0], model.Sweep(), 2e-6, noise=False, segment=0.5e-6,
                                 clocks=clocks)
    time = np.arange(full.shape[0]) * model.STEP_S
    assert sampled[:, 0] == pytest.approx(np.interp(clocks, time, full[:, 0]), abs=1e-12)


def test_noise_is_the_seed_s_own():
    p = linear_params()
    first = model.chain_output(p, [-70.0], model.Sweep(), 1e-6, seed=3)
    again = model.chain_output(p, [-70.0], model.Sweep(), 1e-6, seed=3)
    other = model.chain_output(p, [-70.0], model.Sweep(), 1e-6, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noiseless_model_counts_every_pulse():
    p = linear_params()
    time, output, clocks, found = model.run_levels(p, [-60.0], "normal", periods=12)
    result = found[0]
    assert result.error == 0.0
    assert result.count == pytest.approx(result.expected)
    assert result.amplitude > 0


def test_agree_reads_pulse_amplitude():
    centres = 125e-9 + 250e-9 * np.arange(3)
    time = np.arange(0, 0.7e-6, 20e-12)
    value = sum(0.15 * np.exp(-0.5 * ((time - c) / 5e-9) ** 2) for c in centres)
    amplitude, crossings, _ = agree.mean_pulse(time, value - 0.02)
    assert amplitude == pytest.approx(0.15, rel=1e-3)
    assert crossings.size == 3


# ------------------------------------------------------------------------------
# Level check
# ------------------------------------------------------------------------------

def test_level_check_selects_where_the_pulse_passes_the_top_code():
    p = linear_params(gain=4.0, q_loaded=12.0, r_tank=700.0)
    reference = -60.0
    time, output = model.simulate(p, reference, 1.5e-6, noise=False)
    settled = output[time > 0.5e-6, 0]
    # square law, so the rise over the gap goes as the input power
    rise = np.max(settled) - np.min(settled)
    crossing = reference + 10 * np.log10(model.THRESHOLDS_V[model.THR_TOP] / rise)
    levels = np.arange(crossing - 3.0, crossing + 3.01, 0.25)
    selects = model.level_check(p, levels)
    lowest = model.lowest_selected(levels, selects)
    assert crossing - 0.3 <= lowest <= crossing + 0.75
    assert not selects[0].any() and selects[-1].all()


def test_lowest_selected_and_states():
    levels = np.array([-60.0, -55.0, -50.0, -45.0])
    selects = np.array([[0, 0], [0, 1], [1, 1], [1, 1]], dtype=bool)
    assert model.lowest_selected(levels, selects) == -55.0
    assert model.lowest_selected(levels, np.zeros((4, 2), bool)) is None
    assert model.states_at(levels, selects, -60.0) == ("normal",)
    assert model.states_at(levels, selects, -55.0) == ("normal", "lowgain")
    assert model.states_at(levels, selects, -45.0) == ("lowgain",)
    with pytest.raises(MeasureError):
        model.states_at(levels, selects, -52.0)


def test_worst_level_in_either_order():
    low, high = (0.5, 25.0), (2.0, 12.0)
    assert model.worst([low, high]) == (2.0, 12.0)
    assert model.worst([high, low]) == (2.0, 12.0)
    assert model.worst([(0.5, 12.0), (2.0, 25.0)]) == (2.0, 12.0)
    assert model.worst([(0.5, None), (0.0, 25.0)]) == (0.5, None)
    assert model.worst([(0.0, 25.0), (0.5, None)]) == (0.5, None)
    with pytest.raises(MeasureError):
        model.worst([])


# ------------------------------------------------------------------------------
# Parameter files and decks
# ------------------------------------------------------------------------------

def test_parameter_file_loads():
    pset = params.load_parameters(CASES / "model_params.json")
    assert pset.normal.q_loaded == 80.0
    assert pset.check.q_loaded == 12.0
    assert pset.lowgain.gain == 2.5
    assert pset.normal.det_amp.size == pset.normal.det_out.size == 7
    assert pset.state("lowgain") is pset.lowgain


def test_parameters_survive_a_round_trip(tmp_path):
    pset = params.load_parameters(CASES / "model_params.json")
    path = tmp_path / "again.json"
    params.save_parameters(vars(pset), path, codes={"normal": (152, 103)})
    again = params.load_parameters(path)
    assert again.check.r_tank == pset.check.r_tank
    assert again.lowgain.det_out == pytest.approx(pset.lowgain.det_out)
    assert json.loads(path.read_text())["codes"]["normal"] == {"tune": 152, "q": 103}


def test_normal_state_alone_loads(tmp_path):
    pset = params.load_parameters(CASES / "model_params.json")
    path = tmp_path / "normal.json"
    params.save_parameters({"normal": pset.normal}, path)
    alone = params.load_parameters(path, states=("normal",))
    assert alone.normal.gain == pset.normal.gain
    with pytest.raises(ModelError):
        alone.state("lowgain")
    with pytest.raises(ModelError):
        params.load_parameters(path)


@pytest.mark.parametrize("name", ["model_params_missing.json", "model_params_garbled.json",
                                  "model_params_unsorted.json", "model_params_text.json",
                                  "model_params_nostate.json", "model_params_absent.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ModelError):
        params.load_parameters(CASES / name)


@pytest.mark.parametrize("state", params.STATES)
def test_negative_gain_fails(tmp_path, state):
    record = json.loads((CASES / "model_params.json").read_text())
    record[state]["gain"] = -25.0
    path = tmp_path / "negative.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match=state):
        params.load_parameters(path)


def test_noise_figure_at_the_centre(tmp_path):
    frequency = np.linspace(4.0e9, 5.0e9, 11)
    source = np.full(11, 1e-18)
    total = source * np.where(frequency < 4.45e9, 2.0, 4.0)
    path = tmp_path / "noise.dat"
    np.savetxt(path, np.column_stack([frequency, total, frequency, source]))
    assert params.noise_figure_at(path, 4.3e9) == pytest.approx(10 * np.log10(2))
    assert params.noise_figure_at(path, 4.8e9) == pytest.approx(10 * np.log10(4))
    with pytest.raises(ModelError):
        params.noise_figure_at(path, 5.2e9)
    np.savetxt(path, np.column_stack([frequency, source / 2, frequency, source]))
    with pytest.raises(ModelError):
        params.noise_figure_at(path, 4.3e9)


def test_resonance_of_a_known_tank():
    frequency = np.linspace(4.3e9, 4.7e9, 401)
    response = 4600.0 / (1 + 2j * 80.0 * (frequency - 4.501e9) / 4.501e9)
    centre, peak, q_loaded = params.resonance(frequency, response)
    assert centre == pytest.approx(4.501e9, abs=0.2e6)
    assert peak == pytest.approx(4600.0, rel=2e-3)
    assert q_loaded == pytest.approx(80.0, rel=5e-3)


def test_resonance_at_the_sweep_edge_fails():
    frequency = np.linspace(4.3e9, 4.7e9, 401)
    with pytest.raises(ModelError):
        params.resonance(frequency, 1 / (1 + 2j * 80 * (frequency - 4.8e9) / 4.8e9))


def test_filter_fit_recovers_both_poles():
    frequency = np.geomspace(1e5, 3e9, 300)
    s = 2j * np.pi * frequency
    a, b = 7.9e-9, 3.2e-18
    fitted = params.fit_filter(frequency, 8150.0 / (1 + a * s + b * s * s))
    assert fitted == pytest.approx((a, b), rel=1e-3)


def test_tone_levels_read_amplitude_and_output():
    step = 8e-12
    dwell, levels = 40e-9, 4
    time = np.arange(0, levels * dwell + step, step)
    level = np.minimum(np.floor(time / dwell), levels - 1)
    amplitude = np.where(level < 1, 0.0, 1e-3 * 2.0 ** (level - 1))
    tank = amplitude * np.sin(2 * np.pi * 4.5e9 * time)
    output = 0.2 + 400.0 * amplitude ** 2
    found, above = params.tone_levels(time, tank, output, dwell=dwell, levels=levels)
    assert found == pytest.approx([1e-3, 2e-3, 4e-3], rel=1e-3)
    assert above == pytest.approx([4e-4, 1.6e-3, 6.4e-3], rel=1e-6)


def test_short_tone_run_fails():
    time = np.arange(0, 100e-9, 8e-12)
    with pytest.raises(ModelError):
        params.tone_levels(time, np.zeros_like(time), np.zeros_like(time))


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(ModelError):
        params.read_columns(tmp_path / "front_gain.dat", 2)


def test_decks_need_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError):
        params.run_parameter_decks()


def test_failing_deck_fails(tmp_path):
    root = CASES / "model_bad_deck"
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(ModelError):
        params.run_deck("broken", tmp_path, empty, empty, root)


def test_deck_without_its_output_fails(tmp_path):
    root = CASES / "model_quiet_deck"
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(ModelError, match="pair_dc"):
        params.run_deck("pair", tmp_path, empty, empty, root, tag="q0")


def test_parameters_after_the_deck_override_its_own(tmp_path):
    root = CASES / "model_quiet_deck"
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    assert params.run_deck("mode", tmp_path, empty, empty, root)["model_lowgain"] == 0
    figures = params.run_deck("mode", tmp_path, empty, empty, root, params=".param lowgain=1\n",
                              tag="lowgain")
    assert figures["model_lowgain"] == 1
    assert (tmp_path / "mode_lowgain.log").is_file()
