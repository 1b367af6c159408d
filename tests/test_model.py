import numpy as np
import pytest

from prelna import model
from prelna.model import ActiveInductor, Amplifier, Input, Noise, SinglePole
from prelna.table import MeasurementError

FREQ = np.linspace(1.4e9, 3.6e9, 45)
TANK = ActiveInductor(L=10.5e-9, Rs=16.6, Gp=2.47e-3, Cp=362e-15)


def amplifier(tanks=(TANK,), noise=None):
    return Amplifier(Input(G_in=18.5e-3, C_in=500e-15, transfer=SinglePole(17.5e-3, 17e9)), list(tanks),
                     SinglePole(0.70, 11e9), noise or {})


def test_parallel_rlc_centre_and_q():
    tank = model.parallel_rlc(R=1000.0, L=5e-9, C=800e-15)
    centre = 1 / (2 * np.pi * np.sqrt(5e-9 * 800e-15))
    assert tank.centre() == pytest.approx(centre, rel=0.01)
    assert tank.quality() == pytest.approx(1000.0 * np.sqrt(800e-15 / 5e-9), rel=0.01)


def test_gyrator_equations():
    tank = ActiveInductor.from_gyrator(c_x=300e-15, g_x=0.5e-3, gm1=6e-3, gm2=5e-3, g_follower=4e-3,
                                       g_pair=1.5e-3, c_load=360e-15)
    assert tank.L == pytest.approx(10e-9)
    assert tank.Rs == pytest.approx(16.667, rel=1e-4)
    assert tank.Gp == pytest.approx(2.5e-3)
    assert tank.Cp == 360e-15


@pytest.mark.parametrize("tank", [TANK, ActiveInductor(L=6e-9, Rs=9.0, Gp=-0.4e-3, Cp=380e-15),
                                  ActiveInductor(L=21e-9, Rs=29.0, Gp=3.2e-3, Cp=356e-15)])
def test_tank_fit_recovers_its_parameters(tank):
    fitted, error = model.fit_tank(FREQ, tank.admittance(FREQ))
    assert error < 1e-6
    assert fitted.L == pytest.approx(tank.L, rel=1e-3)
    assert fitted.Rs == pytest.approx(tank.Rs, rel=1e-3)
    assert fitted.Gp == pytest.approx(tank.Gp, rel=1e-3)
    assert fitted.Cp == pytest.approx(tank.Cp, rel=1e-3)


def test_tank_fit_with_measurement_noise():
    rng = np.random.default_rng(7)
    admittance = TANK.admittance(FREQ) * (1 + 0.002 * rng.standard_normal(FREQ.size))
    fitted, error = model.fit_tank(FREQ, admittance)
    assert error < 0.01
    assert fitted.L == pytest.approx(TANK.L, rel=0.01)
    assert fitted.Gp == pytest.approx(TANK.Gp, rel=0.05)


def test_tank_fit_rejects_a_capacitor():
    with pytest.raises(MeasurementError, match="inductor"):
        model.fit_tank(FREQ, 1e-3 + 1j * model.omega(FREQ) * 300e-15)


@pytest.mark.parametrize("freq, admittance, message", [
    (FREQ[:3], TANK.admittance(FREQ[:3]), "fewer than"),
    (FREQ, TANK.admittance(FREQ)[:-1], "frequencies against"),
    (FREQ[::-1], TANK.admittance(FREQ[::-1]), "increasing"),
    (FREQ, np.where(FREQ > 2e9, np.nan, TANK.admittance(FREQ)), "NaN"),
    (FREQ, ["a"] * FREQ.size, "not numeric"),
])
def test_tank_fit_refuses_a_bad_table(freq, admittance, message):
    with pytest.raises(MeasurementError, match=message):
        model.fit_tank(freq, admittance)


def test_single_pole_fit():
    freq = np.linspace(2.2e9, 2.7e9, 11)
    fitted = model.fit_single_pole(freq, SinglePole(0.7, 11e9)(freq), "buffer")
    assert fitted.gain == pytest.approx(0.7, rel=1e-6)
    assert fitted.pole == pytest.approx(11e9, rel=1e-6)
    with pytest.raises(MeasurementError, match="positive gain"):
        model.fit_single_pole(freq, -SinglePole(0.7, 11e9)(freq), "buffer")


def test_input_fit():
    freq = np.linspace(2.2e9, 2.7e9, 11)
    fitted = model.fit_input(freq, 18e-3 + 1j * model.omega(freq) * 500e-15, SinglePole(17e-3, 17e9)(freq))
    assert fitted.G_in == pytest.approx(18e-3)
    assert fitted.C_in == pytest.approx(500e-15)
    assert fitted.transfer.gain == pytest.approx(17e-3)


def test_s21_and_s11_by_hand():
    # a tank at its own resonance with no series loss is 1/R, and an input of G0 with no capacitance
    # but the pad's gives S21 = 2 G0 / (2 G0 + jwC_pad) * gm R * A
    tank = model.parallel_rlc(R=800.0, L=5e-9, C=800e-15)
    f = tank.centre()
    chip = Amplifier(Input(model.G0, 0.0, SinglePole(20e-3, np.inf)), [tank], SinglePole(0.5, np.inf))
    pad = 1j * model.omega(f) * model.C_PAD
    expected = 2 * model.G0 / (2 * model.G0 + pad) * 20e-3 * 800.0 * 0.5
    assert chip.s21(f, 0) == pytest.approx(expected, rel=1e-9)
    assert abs(expected) == pytest.approx(7.98, rel=0.01)
    assert chip.s11(f) == pytest.approx(-pad / (2 * model.G0 + pad), rel=1e-9)


def test_noise_factor_by_part():
    f = 2.44e9
    # a noise current at IN as large as the source's: F = 2
    chip = amplifier(noise={0: Noise(input=model.G0, cg=0.0, load=0.0, buffer=0.0)})
    assert chip.noise_factor(f, 0)[0] == pytest.approx(2.0)
    # one at LOAD counts (G0 + Y_port)^2 / G_t^2 times more
    chip = amplifier(noise={0: Noise(input=0.0, cg=0.0, load=1e-3, buffer=0.0)})
    port = chip.input.port(f)
    gain = chip.input.transfer(f)
    assert chip.noise_factor(f, 0)[0] - 1 == pytest.approx(1e-3 * abs((model.G0 + port) / gain) ** 2 / model.G0)
    # |0.0385 + j 0.01073|^2 / 0.0175^2 * |1 + j 2.44/17|^2 * 1 mS / 20 mS
    assert chip.noise_factor(f, 0)[0] - 1 == pytest.approx(0.2662, rel=1e-3)


def test_noise_conductance_round_trip():
    # output densities made from known conductances give them back, and the model's F is that of the densities
    chip = amplifier()
    known = Noise(input=2e-3, cg=8e-3, load=3e-3, buffer=40.0)
    f, code = 2.44e9, 0
    densities = {part: np.sqrt(4 * model.BOLTZMANN * model.T0 * getattr(known, part))
                 * abs(chip.transfer(f, code, part)) for part in model.PARTS}
    chip.noise[code] = Noise(**{part: model.noise_conductance(densities[part], chip.transfer(f, code, part), part)
                                for part in model.PARTS})
    for part in model.PARTS:
        assert getattr(chip.noise[code], part) == pytest.approx(getattr(known, part), rel=1e-9)
    source = np.sqrt(4 * model.BOLTZMANN * model.T0 * model.G0) * abs(chip.transfer(f, code))
    direct = 1 + sum(density ** 2 for density in densities.values()) / source ** 2
    assert chip.noise_factor(f, code)[0] == pytest.approx(direct, rel=1e-9)
    with pytest.raises(MeasurementError, match="not a number"):
        model.noise_conductance(float("nan"), 1.0, "load")


def test_noise_interpolates_between_fitted_codes():
    chip = amplifier(tanks=[TANK] * 32, noise={4: Noise(1e-3, 2e-3, 3e-3, 10.0), 24: Noise(3e-3, 2e-3, 1e-3, 30.0)})
    middle = chip.noise_at(14)
    assert (middle.input, middle.load, middle.buffer) == pytest.approx((2e-3, 2e-3, 20.0))
    assert chip.noise_at(0).input == pytest.approx(1e-3)
    assert chip.noise_at(31).input == pytest.approx(3e-3)
    with pytest.raises(MeasurementError, match="no noise"):
        amplifier().noise_at(0)


def test_best_code_either_order():
    low = ActiveInductor(L=20e-9, Rs=20.0, Gp=2e-3, Cp=360e-15)
    centred = ActiveInductor(L=11.8e-9, Rs=15.0, Gp=2e-3, Cp=360e-15)
    assert amplifier(tanks=[low, centred, TANK]).best_code(2.44e9) == 1
    assert amplifier(tanks=[TANK, centred, low]).best_code(2.44e9) == 1
    assert amplifier(tanks=[centred, low]).best_code(2.44e9) == 0
    assert amplifier(tanks=[low, centred]).best_code(2.44e9) == 1


def test_code_outside_the_tanks_fails():
    with pytest.raises(MeasurementError, match="outside"):
        amplifier().s21(2.44e9, 3)
