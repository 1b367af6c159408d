"""rf bench: the trim, then S-parameters, noise figure, P1dB and gain at the chosen code."""

import numpy as np

from benches.fixture import F0, Corner, deck, run, run_bench, static_code, surroundings, table
from benches.testmode import sweep
from prelna import measure

BAND = (2.40e9, 2.48e9)
POWERS = np.arange(-40.0, -9.0, 2.0)
STEP = 8e-9
SETTLE = 20e-9
FIT = 5e-9
MAX_STEP = 1 / (F0 * 40)


def emf(dbm):
    """Peak EMF behind 50 ohm that makes dbm of available power."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def normal_mode(corner, code, rf_source):
    return surroundings(corner, rf_source, "dc 0", "dc 0", static_code(code, corner.vdd))


def noise_mode(corner, code):
    """Normal mode with a 1 V AC source EMF and a noiseless 50 ohm load."""
    return normal_mode(corner, code, "dc 0 ac 1").replace("RLOAD OUT 0 50", "RLOAD OUT 0 50 noisy=0")


def small_signal(corner, code):
    """S11 and S21 over the band, and the noise figure at 2.44 GHz with the source at 290 K.

    The 50 ohm load is noiseless in the noise run, so the figure is the amplifier's own."""
    body = noise_mode(corner, code)
    control = f"""ac lin 81 2.30e9 2.60e9
set wr_singlescale
set wr_vecnames
wrdata sparams.txt v(rfin) v(out)
noise v(out) VRF lin 3 {F0 - 1e6:.6g} {F0 + 1e6:.6g}
setplot noise1
wrdata noise.txt onoise_spectrum"""
    run(corner, "small_signal", deck(corner, "prelna S-parameters and noise", body, control),
        ["sparams.txt", "noise.txt"])
    data = table(corner, "sparams.txt", ["v(rfin)", "v(out)"])
    freq = data["frequency"]
    s11 = measure.s11(data["v(rfin)"], np.ones_like(freq))
    s21 = measure.s21(data["v(out)"], np.ones_like(freq))
    gain = np.interp(F0, freq, np.abs(data["v(out)"]))
    noise = table(corner, "noise.txt", ["onoise_spectrum"])
    nf = measure.nf_db(np.interp(F0, noise["frequency"], noise["onoise_spectrum"]), gain)
    return measure.band_max_db(freq, s11, *BAND), measure.value_at_db(freq, s21, F0), nf


def output_transient(corner, name, title, body, stop):
    # KLU: the default solver crawls through the overdriven steps at slow_hot
    control = f"""option klu
save v(out)
tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(out)"""
    run(corner, name, deck(corner, title, body, control), [f"{name}.txt"])
    return table(corner, f"{name}.txt", ["v(out)"])


def compression(corner, code):
    """Input P1dB from one transient that steps the input power every 8 ns.

    Returns the P1dB, whether the gain dropped 1 dB within POWERS, and the
    output amplitude at each of POWERS."""
    starts = SETTLE + STEP * np.arange(len(POWERS))
    stop = starts[-1] + STEP
    envelope = [(0.0, emf(POWERS[0]))]
    for start, power, before in zip(starts[1:], POWERS[1:], POWERS):
        envelope += [(start, emf(before)), (start + 0.2e-9, emf(power))]
    envelope.append((stop, emf(POWERS[-1])))
    table_text = ", ".join(f"{t:.5e}, {a:.6g}" for t, a in envelope)
    body = normal_mode(corner, code, "dc 0").replace(
        "VRF RF_SRC 0 dc 0", f"BRF RF_SRC 0 v = pwl(time, {table_text}) * sin(2*pi*{F0:.6g}*time)")
    data = output_transient(corner, "compression", "prelna stepped-power transient", body, stop)
    amplitudes = [measure.sine_fit(data["time"], data["v(out)"], F0, start + STEP - FIT, start + STEP).amplitude
                  for start in starts]
    ip1db, reached = measure.p1db(POWERS, amplitudes)
    return ip1db, reached, np.array(amplitudes)


def gain_at_minus_40(corner, code):
    """Transducer gain of a -40 dBm tone, from a transient."""
    stop = 30e-9
    body = normal_mode(corner, code, f"sin(0 {emf(-40):.6g} {F0:.6g})")
    data = output_transient(corner, "gain", "prelna -40 dBm transient", body, stop)
    amplitude = measure.sine_fit(data["time"], data["v(out)"], F0, stop - 10e-9, stop).amplitude
    return 20 * np.log10(2 * amplitude / emf(-40))


def main():
    corner = Corner()
    _, code, _ = sweep(corner)
    s11_max, s21_db, nf = small_signal(corner, code)
    ip1db, reached, _ = compression(corner, code)
    gain = gain_at_minus_40(corner, code)

    if not reached:
        print(f"no 1 dB compression up to {POWERS[-1]:.0f} dBm; ip1db_dbm is that input power")
    print(f"code = {code}")
    print(f"s11_max_db = {s11_max:.3f}")
    print(f"s21_db = {s21_db:.3f}")
    print(f"nf_db = {nf:.3f}")
    print(f"ip1db_dbm = {ip1db:.3f}")
    print(f"gain_db = {gain:.3f}")


if __name__ == "__main__":
    run_bench("rf", main)
