"""The test-mode sweep over every code and the trim that reads it."""

import numpy as np

from benches.fixture import CODE_PINS, F0, bits, code_sources, deck, run, static_code, surroundings, table, values
from prelna import trim
from prelna.measure import mean_over
from prelna.table import MeasurementError

STEP = 20e-9
HOLD = 100e-9
TONE_OFF = 40e-9
# V peak behind 50 ohm at TEST_IN. Through the 18.6 fF injection capacitor it
# drives IN like an RF input near -47 dBm, about 18 dB under the input P1dB.
# A tone 20 dB under leaves slow_hot below the detector's 1 mV per 2% of
# amplitude, so the last 2 dB are given up to the detector.
TONE = 0.1
SMOOTH = 4 / F0
MAX_STEP = 1 / (F0 * 32)
PROBES = ["v(det_out)"] + [f"v({pin.lower()})" for pin in CODE_PINS]


def transient(corner, name, schedule, stop, tone, ports=None):
    body = surroundings(corner, "dc 0", f"dc {corner.vdd}", tone, code_sources(schedule, corner.vdd))
    if ports is not None:
        body = ports(body)
    # reltol 1e-5, since 1e-4 of a 0.5 V level is already 50 uV
    control = f"""option reltol=1e-5
option klu
save {' '.join(PROBES)}
tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(PROBES)}"""
    run(corner, name, deck(corner, f"prelna {name}", body, control), [f"{name}.txt"])
    data = table(corner, f"{name}.txt", PROBES)
    codes = trim.decode_codes([data[probe] for probe in PROBES[1:]], corner.vdd)
    windows = trim.code_windows(data["time"], codes, shortest=STEP / 10)
    return data["time"], data["v(det_out)"], windows


def sweep(corner, name="sweep", tone=TONE, ports=None):
    """Steps codes 0 to 31 in test mode and returns the levels and the trimmed code.

    ports, where given, edits the surroundings' text, for a tester that leaves a port open."""
    schedule = [(code * STEP, code) for code in range(32)]
    time, det, windows = transient(corner, name, schedule, 32 * STEP, f"sin(0 {tone} {F0:.6g})", ports)
    levels = trim.sweep_levels(time, det, windows, STEP)
    return levels, trim.pick(levels), windows


def jumps(corner, levels, peak, sweep_windows):
    """Holds the trimmed code with the tone off, then on, then jumps to 0 and to 31 and back.

    A trim that lands on 0 or 31 jumps only to the other end.

    Returns the worst settling and the detector swing between tone off and the peak."""
    start = 2 * TONE_OFF
    schedule = [(0.0, peak)]
    for far in (code for code in (0, 31) if code != peak):
        schedule += [(start, far), (start + HOLD, peak)]
        start += 2 * HOLD
    tone = f"sin(0 {TONE} {F0:.6g} {TONE_OFF:.4e})"
    time, det, windows = transient(corner, "jumps", schedule, start, tone)
    if [code for code, _, _ in windows] != [code for _, code in schedule]:
        raise MeasurementError(f"jump record holds codes {[code for code, _, _ in windows]}")
    quiet = mean_over(time, det, TONE_OFF / 2, TONE_OFF)
    joined = sweep_windows[:31] + windows
    settling = trim.settle_time(time, det, joined, levels, peak, SMOOTH)
    return settling, levels[peak] - quiet


def s21_by_code(corner):
    """Normal-mode S21 at 2.44 GHz at every code, from one AC run a code."""
    body = surroundings(corner, "dc 0 ac 1", "dc 0", "dc 0", static_code(0, corner.vdd))
    steps = []
    for code in range(32):
        for pin, bit in zip(CODE_PINS, bits(code)):
            steps.append(f"alter V{pin} dc={bit * corner.vdd}")
        steps.append(f"ac lin 3 {F0 - 1e6:.6g} {F0 + 1e6:.6g}")
        steps.append(f"meas ac s21_code{code} find vdb(out) at={F0:.6g}")
        steps.append(f'echo "s21_code{code} = $&s21_code{code}" >> s21_codes.txt')
    run(corner, "s21_codes", deck(corner, "prelna S21 by code", body, "\n".join(steps)), ["s21_codes.txt"])
    names = [f"s21_code{code}" for code in range(32)]
    found = values(corner, "s21_codes.txt", names)
    return np.array([found[name] for name in names]) + 20 * np.log10(2)
