import math

import numpy as np
import pytest

from gaspar import blocks, model, records

TAU = 0.5e-6


def ideal_crrc(frequency):
    """Series and parallel responses of an ideal CR-RC, normalized to a unit peak for unit charge."""
    omega = 2 * np.pi * frequency
    shape = math.e * omega * TAU / np.abs((1 + 1j * omega * TAU) ** 2)
    return shape, shape / omega


def test_weighting_of_an_ideal_crrc():
    frequency = np.logspace(-2, 12, 3001)
    series, parallel = ideal_crrc(frequency)
    found = model.weighting(frequency, series, parallel, TAU)
    assert found["series"] == pytest.approx(math.e ** 2 / 8, rel=2e-3)
    assert found["flicker"] == pytest.approx(math.e ** 2 / 2, rel=2e-3)
    assert found["parallel"] == pytest.approx(math.e ** 2 / 8, rel=2e-3)


def test_weighting_scales_with_the_peaking_time():
    frequency = np.logspace(-2, 12, 3001)
    series, parallel = ideal_crrc(frequency)
    doubled = model.weighting(frequency, series, parallel, 2 * TAU)
    assert doubled["series"] == pytest.approx(math.e ** 2 / 4, rel=2e-3)
    assert doubled["parallel"] == pytest.approx(math.e ** 2 / 16, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_takes_the_largest_deviation_either_way(sign):
    charges = np.array([1.0, 2.0, 3.0, 4.0])
    peaks = 2 * charges
    peaks[1] += sign * 0.2
    peaks[3] -= sign * 0.05
    slope = np.sum(charges * peaks) / np.sum(charges ** 2)
    expected = 100 * np.max(np.abs(peaks - slope * charges)) / np.max(np.abs(peaks))
    assert model.integral_nonlinearity(charges, peaks) == pytest.approx(expected)
    assert model.integral_nonlinearity(charges, peaks) > 1.5


def test_inl_of_a_straight_line_is_zero():
    charges = np.arange(1.0, 6.0)
    assert model.integral_nonlinearity(charges, -3e-3 * charges) == pytest.approx(0.0, abs=1e-9)


def test_inl_rejects_short_or_unequal_input():
    with pytest.raises(ValueError):
        model.integral_nonlinearity([1, 2], [1, 2])
    with pytest.raises(ValueError):
        model.integral_nonlinearity([1, 2, 3], [1, 2])


def test_recovery_of_an_exponential_tail():
    time = np.linspace(0, 100e-6, 10001)
    signal = np.where(time > 10e-6, -20e-3 * np.exp(-(time - 10e-6) / 10e-6), 0.0)
    expected = 10e-6 * math.log(20)
    assert model.recovery_time(time, signal, 10e-6, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_recovery_fails_when_the_record_ends_outside():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        model.recovery_time(time, np.full(101, 5e-3), 1e-6, 1e-3)


def test_shaper_fit_recovers_its_elements():
    values = (1e-12, 0.9e6, 1.8e6, 0.5e-12, 0.04e-12)
    time = np.arange(0, 30e-6, 5e-9)
    start = 2e-6
    after = time >= start
    sh, current = np.zeros_like(time), np.zeros_like(time)
    sh[after], current[after] = model.shaper_step(values, -0.01, time[after] - start)
    csa = np.where(after, 1.0 - 0.01, 1.0)
    frequency = np.logspace(4, 8, 81)
    admittance = model.shaper_admittance(values, frequency) + 2j * np.pi * frequency * 30e-15
    found = model.fit_shaper(time, csa, 0.6 + sh, current, 0.9 + 0.95 * sh, start, frequency, admittance)
    for name, value in zip(("c1", "r1", "r2", "c2", "cp"), values):
        assert found[name] == pytest.approx(value, rel=1e-2)
    assert found["buffer_gain"] == pytest.approx(0.95, rel=1e-6)
    assert found["c_shaper_csa"] == pytest.approx(30e-15, rel=2e-2)


def test_shaper_fit_fails_without_a_step():
    time = np.arange(0, 10e-6, 5e-9)
    flat = np.ones_like(time)
    with pytest.raises(ValueError):
        model.fit_shaper(time, flat, flat, 0 * flat, flat, 2e-6, np.logspace(4, 8, 5), np.ones(5) * 1j)


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(0, 9, 181)
    density = np.sqrt(64e-18 + 1.5e-11 / frequency)
    white, flicker = model.fit_noise(frequency, density)
    assert white == pytest.approx(64e-18, rel=1e-6)
    assert flicker == pytest.approx(1.5e-11, rel=1e-6)


def test_amplifier_fit_recovers_its_small_signal_model():
    frequency = np.logspace(1, 9, 161)
    omega = 2 * np.pi * frequency
    gm, ro, co, tau = 0.5e-3, 10e6, 15e-15, 1.5e-9
    gain = -gm * ro / ((1 + 1j * omega * ro * co) * (1 + 1j * omega * tau))
    found = model.fit_amplifier(frequency, gain, -gm / (1 + 1j * omega * tau), 1j * omega * 230e-15)
    assert found["gm"] == pytest.approx(gm, rel=1e-2)
    assert found["ro"] == pytest.approx(ro, rel=2e-2)
    assert found["co"] == pytest.approx(co, rel=2e-2)
    assert found["tau_gm"] == pytest.approx(tau, rel=2e-2)
    assert found["c_amp_in"] == pytest.approx(230e-15, rel=1e-6)


def test_feedback_and_branch_fits():
    frequency = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequency
    feedback = 1e-9 + 1j * omega * 21e-15
    cf, rest = model.fit_feedback(frequency, feedback, feedback + 1j * omega * 9e-15)
    assert cf == pytest.approx(21e-15, rel=1e-6)
    assert rest == pytest.approx(9e-15, rel=1e-6)
    admittance = 1j * omega * 550e-15 + 1j * omega * 175e-15 / (1 + 1j * omega * 2e6 * 175e-15)
    found = model.fit_branch(frequency, admittance)
    assert found == pytest.approx((550e-15, 175e-15, 2e6), rel=1e-3)


def test_feedback_fit_fails_without_capacitance():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(ValueError):
        model.fit_feedback(frequency, np.full(121, 1e-9 + 0j), np.full(121, 1e-9 + 0j))


def linear_channel(gm=50e-3):
    """A channel with a near-ideal amplifier and a linear 1 GOhm reset, no vg movement."""
    voltage = np.linspace(-0.2, 0.9, 111)
    return model.Parameters(
        temperature=300.0, gm=gm, ro=1e9, co=10e-15, tau_gm=0.1e-9, c_amp_in=200e-15,
        swing_offset=[-1.0, 0.0, 0.5], swing_gain=[5e4, 5e4, 5e4], noise_white=64e-18, noise_flicker=0.0,
        cf=20e-15, c_reset_in=10e-15, c_reset_csa=100e-15, c_reset_branch=1e-15, r_reset_branch=1e6,
        mr_offset=0.0, mr_voltage=voltage.tolist(), mr_gate=[-0.1, 0.0, 0.1],
        mr_current=[(voltage / 1e9).tolist()] * 3, junction_current=[[0.0] * voltage.size] * 3,
        replica_slew=1.0, replica_scale=1.0,
        replica_floor=-np.inf, filter_time=1e-3, parallel_frequency=[1.0, 1e9], parallel_noise=[4e-15, 4e-15],
        c1=1e-12, r1=0.9e6, r2=1.8e6, c2=0.5e-12, cp=0.04e-12,
        c_shaper_csa=30e-15, buffer_gain=0.95, shaper_noise=50e-6, baseline=[0.9] * 16)


def test_charge_step_at_csa_is_q_over_cf():
    channel = model.Channel(linear_channel())
    time, _, states = channel.pulse(4000, stop=0.2e-6, step=1e-9)
    step = states[model.CSA][np.argmin(np.abs(time - 50e-9))]
    assert step == pytest.approx(-4000 * model.ELECTRON / 20e-15, rel=2e-2)


def test_linear_channel_is_linear_and_rf_is_read_back():
    channel = model.Channel(linear_channel())
    small, _ = channel.peak(4000)
    large, _ = channel.peak(40000)
    assert large == pytest.approx(10 * small, rel=1e-3)
    assert 1 / channel.feedback_conductance() == pytest.approx(1e9, rel=1e-6)


def test_junction_on_the_input_side_compresses_only_large_charges():
    parameters = linear_channel()
    voltage = np.asarray(parameters.mr_voltage)
    diode = (1e-15 * np.expm1(np.clip(voltage, 0, None) / 0.04)).tolist()
    leaky = model.Parameters(**{**vars(parameters), "junction_current": [diode] * 3})
    clean, leaking = model.Channel(parameters), model.Channel(leaky)
    assert leaking.peak(4000)[0] == pytest.approx(clean.peak(4000)[0], rel=1e-3)
    assert abs(leaking.peak(80000)[0]) < 0.98 * abs(clean.peak(80000)[0])
    assert 1 / leaking.feedback_conductance() == pytest.approx(1e9, rel=1e-6)


def test_enc_terms_follow_their_densities():
    parameters = linear_channel()
    channel = model.Channel(parameters)
    peak, peaking_time = channel.peak(4000)
    total, terms, coefficients = channel.noise(peak, peaking_time)
    assert coefficients["parallel_density"] == pytest.approx(16e-30, rel=1e-3)
    assert terms["shaper"] == pytest.approx(4000 * 50e-6 / abs(peak), rel=1e-6)
    assert total ** 2 == pytest.approx(sum(value ** 2 for value in terms.values()), rel=1e-9)
    louder = model.Parameters(**{**vars(parameters), "noise_white": 4 * parameters.noise_white,
                                 "parallel_noise": [8e-15, 8e-15], "shaper_noise": 100e-6})
    doubled, _, _ = model.Channel(louder).noise(peak, peaking_time)
    assert doubled == pytest.approx(2 * total, rel=1e-6)


def test_swing_and_baseline_tables_must_be_printed():
    with pytest.raises(ValueError):
        model.swing_table("no figures here\nswing 1.0\n", 1.0)
    with pytest.raises(ValueError):
        model.baseline_table("baseline 0 0.9\nbaseline 1 0.904\n")
    offsets, gains = model.swing_table("swing 0.5 100\nswing 1.0 5000\nswing 1.2 3000\n", 1.0)
    assert offsets == pytest.approx([-0.5, 0.0, 0.2])
    assert gains == [100.0, 5000.0, 3000.0]


def test_extract_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.extract(str(tmp_path), {"in": 1.0, "csa": 1.0, "amp_in": 1.0}, {"amp": "swing 1 1\n" * 3}, 300.0)


def test_stimulus_is_scaled_in_charge():
    lines = blocks.stimulus(blocks.PULSE, scale=5)
    pulse = [line for line in lines if line.lower().startswith("isignal")]
    assert len(pulse) == 1 and "PULSE(0 32u " in pulse[0]


def test_fixture_takes_the_sensor():
    lines = blocks.fixture("2p")
    assert any(line.split()[:4] == ["csensor", "in", "0", "2p"] for line in lines)


def test_unit_spread_from_dac_steps():
    nominal = 0.9 + 4e-3 * (np.arange(16) - 8)
    generator = np.random.default_rng(1)
    samples = []
    for _ in range(4000):
        errors = generator.normal(0, 0.2e-3, 3) * np.sqrt([1, 2, 4])
        codes = {8: 0.9}
        codes.update({8 | 1 << bit: nominal[8 | 1 << bit] + errors[bit] for bit in range(3)})
        samples.append({"codes": codes})
    assert records.bit_spread(samples, nominal) == pytest.approx(0.2e-3, rel=3e-2)
