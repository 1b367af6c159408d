from pathlib import Path

import numpy as np
import pytest

from prelna.measure import (band_max_db, decay_time, magnitude_db, nf_db, p1db, s11, s21, settle_to, sine_dbm,
                            sine_fit, value_at_db, worst_time)
from prelna.table import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"
RF = 2.44e9
BOLTZMANN = 1.380649e-23


def test_sine_fit_on_uneven_samples():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 5e-9], rng.uniform(0, 5e-9, 2000))))
    y = 0.25 + 0.1 * np.cos(2 * np.pi * RF * time + 0.7)
    fit = sine_fit(time, y, RF, 0.3e-9, 4.9e-9)
    assert fit.amplitude == pytest.approx(0.1, rel=1e-3)
    assert fit.phase == pytest.approx(0.7, abs=2e-3)
    assert fit.offset == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("start, stop, message", [
    (0.0, 1.2e-9, "fewer than 3"),
    (-1e-9, 4e-9, "outside"),
    (1e-9, 6e-9, "outside"),
])
def test_sine_fit_bad_window_fails(start, stop, message):
    time = np.linspace(0, 5e-9, 1001)
    with pytest.raises(MeasurementError, match=message):
        sine_fit(time, np.sin(2 * np.pi * RF * time), RF, start, stop)


def compressed_sweep(pin_dbm, a1=10.0, a3=20.0):
    """Fitted output amplitude of y = a1*x - a3*x^3 driven by a tone of each power into 50 ohm."""
    time = np.arange(0, 12 / RF, 5e-12)
    amplitudes = []
    for power in pin_dbm:
        x = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)) * np.sin(2 * np.pi * RF * time)
        amplitudes.append(sine_fit(time, a1 * x - a3 * x**3, RF, 0.0, 10 / RF).amplitude)
    return amplitudes


def test_p1db_of_cubic():
    # The fundamental is a1*A - 0.75*a3*A^3, so A^2 = (4/3)*(1 - 10^(-1/20))*a1/a3.
    amplitude = np.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * 10 / 20)
    expected = 10 * np.log10(amplitude**2 / (2 * 50) / 1e-3)
    pin = np.arange(-40, 2.01, 0.5)
    point, reached = p1db(pin, compressed_sweep(pin))
    assert reached
    assert point == pytest.approx(expected, abs=0.03)


def test_p1db_not_reached():
    pin = np.arange(-20, -9.99, 0.5)
    assert p1db(pin, compressed_sweep(pin)) == (-10.0, False)


@pytest.mark.parametrize("pin, amplitude, message", [
    ([-20, -19, -18], [1.0, 1.1], "3 input powers against 2"),
    ([-20, -18, -19], [1.0, 1.1, 1.2], "increase"),
    ([-20, -20, -19], [1.0, 1.1, 1.2], "increase"),
    ([-20, -19, -18], [1.0, 0.0, 1.2], "zero or negative"),
])
def test_p1db_bad_steps_fail(pin, amplitude, message):
    with pytest.raises(MeasurementError, match=message):
        p1db(pin, amplitude)


def test_sine_dbm_into_50_ohm():
    # 1 V peak is 10 mW, and sqrt(0.1) V peak is 1 mW
    assert sine_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert sine_dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert sine_dbm(1.0, resistance=100.0) == pytest.approx(10 * np.log10(5), abs=1e-9)
    assert sine_dbm(np.array([0.5, 2.0])) == pytest.approx([10 * np.log10(2.5), 10 * np.log10(40)], abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, np.nan, [0.1, np.inf]])
def test_sine_dbm_bad_amplitude_fails(amplitude):
    with pytest.raises(MeasurementError, match="amplitude"):
        sine_dbm(amplitude)


def test_magnitude_db():
    assert magnitude_db(np.array([0.5, 2j, -10.0])) == pytest.approx([-6.0206, 6.0206, 20.0], abs=1e-4)
    assert magnitude_db(0.1) == pytest.approx(-20.0)


@pytest.mark.parametrize("s", [np.array([1.0, 0.0]), np.array([np.nan]), np.array([1 + 1j * np.inf])])
def test_magnitude_db_bad_input_fails(s):
    with pytest.raises(MeasurementError, match="dB"):
        magnitude_db(s)


def ringing(tau, kick=5e-9, stop=30e-9):
    time = np.arange(0, stop + 1e-12, 10e-12)
    after = np.clip(time - kick, 0, None)
    return time, 0.3 + 0.05 * np.exp(-after / tau) * np.sin(2 * np.pi * RF * after)


@pytest.mark.parametrize("fraction", [0.1, 0.01])
def test_decay_time_of_damped_sine(fraction):
    time, y = ringing(3e-9)
    decay, decayed = decay_time(time, y, 5e-9, 30e-9, fraction)
    assert decayed
    assert decay == pytest.approx(3e-9 * np.log(1 / fraction), rel=0.05)


def test_growing_ringing_never_decays():
    time, y = ringing(-5e-9)
    assert decay_time(time, y, 5e-9, 30e-9) == (pytest.approx(25e-9), False)


@pytest.mark.parametrize("kick, stop, message", [
    (5e-9, 31e-9, "outside"),
    (5e-9, 7e-9, "too short"),
])
def test_decay_time_bad_window_fails(kick, stop, message):
    time, y = ringing(3e-9)
    with pytest.raises(MeasurementError, match=message):
        decay_time(time, y, kick, stop)


def test_decay_time_without_response_fails():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(MeasurementError, match="no response"):
        decay_time(time, np.full_like(time, 0.3), 5e-9, 30e-9)


@pytest.mark.parametrize("entries, label", [
    ([("25 ohm code 3", 5e-9, True), ("50 ohm code 9", 7e-9, True)], "50 ohm code 9"),
    ([("50 ohm code 9", 7e-9, True), ("25 ohm code 3", 5e-9, True)], "50 ohm code 9"),
    ([("25 ohm code 3", 19e-9, True), ("100 ohm code 31", 2e-9, False)], "100 ohm code 31"),
    ([("100 ohm code 31", 2e-9, False), ("25 ohm code 3", 19e-9, True)], "100 ohm code 31"),
])
def test_worst_time(entries, label):
    assert worst_time(entries)[0] == label


def test_worst_time_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst_time([])


def test_s_parameters_from_port_voltages():
    impedance = np.array([100.0, 50 + 50j, 20 - 10j])
    emf = 2 * np.exp(0.3j) * np.ones(3)
    port = emf * impedance / (impedance + 50)
    assert s11(port, emf) == pytest.approx((impedance - 50) / (impedance + 50))
    assert s21(emf * 5 * np.exp(-1j), emf) == pytest.approx(10 * np.exp(-1j) * np.ones(3))


def test_s_parameters_from_wrdata_table():
    table = read_table(CASES / "ac_wrdata.txt", ["v(emf)", "v(rfin)", "v(rfout)"])
    freq = table["frequency"]
    reflection = s11(table["v(rfin)"], table["v(emf)"])
    transmission = s21(table["v(rfout)"], table["v(emf)"])
    impedance = 52 + 3j
    assert reflection[1] == pytest.approx((impedance - 50) / (impedance + 50), abs=1e-7)
    assert value_at_db(freq, transmission, 2.44e9) == pytest.approx(20 * np.log10(18.0), abs=1e-6)
    worst = max(abs((z - 50) / (z + 50)) for z in (45 - 8j, 52 + 3j, 60 + 12j))
    assert band_max_db(freq, reflection, 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(worst), abs=1e-6)


def test_s_parameters_with_zero_emf_fail():
    with pytest.raises(MeasurementError, match="zero"):
        s11([0.5, 0.5], [1.0, 0.0])


BAND_FREQ = np.array([2.30e9, 2.42e9, 2.46e9, 2.60e9])


@pytest.mark.parametrize("magnitude, expected", [
    ([0.1, 0.2, 0.3, 0.5], 0.3 + 0.2 * 0.02 / 0.14),
    ([0.5, 0.3, 0.2, 0.1], 0.5 - 0.2 * 0.10 / 0.12),
    ([0.1, 0.4, 0.2, 0.1], 0.4),
])
def test_band_max_interpolates_edges(magnitude, expected):
    s = np.array(magnitude) * np.exp(1j * np.arange(4))
    assert band_max_db(BAND_FREQ, s, 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(expected), abs=1e-9)


@pytest.mark.parametrize("low, high", [(2.2e9, 2.48e9), (2.40e9, 2.7e9), (2.48e9, 2.40e9)])
def test_band_max_outside_data_fails(low, high):
    with pytest.raises(MeasurementError):
        band_max_db(BAND_FREQ, np.ones(4), low, high)


def test_value_at_interpolates_magnitude():
    s = np.array([0.1, -0.2, 0.3j, 0.5])
    assert value_at_db(BAND_FREQ, s, 2.44e9) == pytest.approx(20 * np.log10(0.25), abs=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        value_at_db(BAND_FREQ, s, 2.7e9)


def test_nf_of_known_noise_factor():
    gain = 5.0
    onoise = np.sqrt(4.0 * 4 * BOLTZMANN * 290 * 50) * gain
    assert nf_db(onoise, gain) == pytest.approx(6.0206, abs=1e-4)
    assert nf_db(onoise, gain * np.exp(1j)) == pytest.approx(6.0206, abs=1e-4)
    assert nf_db([onoise, 2 * onoise], gain) == pytest.approx([6.0206, 12.0412], abs=1e-4)


@pytest.mark.parametrize("onoise, gain, message", [
    (0.5 * np.sqrt(4 * BOLTZMANN * 290 * 50) * 5, 5.0, "below 1"),
    (1e-9, 0.0, "positive"),
    (-1e-9, 5.0, "positive"),
    (np.nan, 5.0, "NaN"),
])
def test_nf_garbled_input_fails(onoise, gain, message):
    with pytest.raises(MeasurementError, match=message):
        nf_db(onoise, gain)


def startup_record(tau=200e-9, ramp=1e-6, stop=4e-6, final=0.72, start=0.0):
    time = np.linspace(0, stop, 4001)
    after = np.clip(time - ramp, 0, None)
    return time, final + (start - final) * np.exp(-after / tau)


def test_settle_to_exponential():
    # 0.72 V from 0 V with tau 200 ns enters a 20 mV band after tau ln(36)
    time, load = startup_record()
    settle, settled = settle_to(time, load, 0.72, 0.02, 1e-6)
    assert settled
    assert settle == pytest.approx(200e-9 * np.log(36), rel=0.01)


@pytest.mark.parametrize("start", [0.0, 1.44])
def test_settle_to_from_either_side(start):
    time, load = startup_record(start=start)
    settle, _ = settle_to(time, load, 0.72, 0.02, 1e-6)
    assert settle == pytest.approx(200e-9 * np.log(36), rel=0.01)


def test_settle_to_wrong_state_never_settles():
    # latched at a rail: flat, but 0.5 V away from the operating point
    time, load = startup_record(final=0.22)
    settle, settled = settle_to(time, load, 0.72, 0.02, 1e-6)
    assert not settled
    assert settle == pytest.approx(3e-6)


@pytest.mark.parametrize("tolerance, start, message", [(0.0, 1e-6, "band"), (0.02, 5e-6, "outside")])
def test_settle_to_bad_input_fails(tolerance, start, message):
    time, load = startup_record()
    with pytest.raises(MeasurementError, match=message):
        settle_to(time, load, 0.72, tolerance, start)
