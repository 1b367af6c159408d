"""model bench: the model fitted from block AC benches, the trim, and the model's S21 against the transistors'."""

import numpy as np

from benches.fixture import CODE_PINS, F0, Corner, bits, deck, run, run_bench, static_code, surroundings, table
from benches.testmode import sweep
from prelna import model
from prelna.noise_parts import LINES, part_and_line_densities
from prelna.table import MeasurementError

# the tank is fitted over the span where any code's resonance may fall
TANK_SPAN = (1.4e9, 3.6e9)
TANK_POINTS = 45
INPUT_SPAN = (2.2e9, 2.7e9)
INPUT_POINTS = 11
INPUT_CODE = 15
NOISE_BANDWIDTH = 2e6
BAND = (2.40e9, 2.48e9)
# a tank fit further off than this at any frequency is no L, Rs, Gp and Cp
TANK_FIT_LIMIT = 0.1


def code_steps(code, vdd):
    return [f"alter V{pin} dc={bit * vdd}" for pin, bit in zip(CODE_PINS, bits(code))]


def ac_text(span, points):
    return f"ac lin {points} {span[0]:.6g} {span[1]:.6g}"


def wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(vectors)}"]


def normal_mode(corner, rf_source, code):
    return surroundings(corner, rf_source, "dc 0", "dc 0", static_code(code, corner.vdd))


def tank(corner):
    """The load node's admittance at every code, from 1 A of AC current into LOAD, RFIN in 50 ohm.

    Returns the admittances and LOAD's DC level at code 0."""
    body = normal_mode(corner, "dc 0", 0) + "\nIPROBE 0 XDUT.LOAD dc 0 ac 1\n"
    steps = ["op", *wrdata("tank_op", ["v(xdut.load)"])]
    for code in range(32):
        steps += code_steps(code, corner.vdd)
        steps += [ac_text(TANK_SPAN, TANK_POINTS), *wrdata(f"tank_{code}", ["v(xdut.load)"])]
    outputs = ["tank_op.txt"] + [f"tank_{code}.txt" for code in range(32)]
    run(corner, "tank", deck(corner, "prelna load node admittance by code", body, "\n".join(steps)), outputs)

    level = float(table(corner, "tank_op.txt", ["v(xdut.load)"])["v(xdut.load)"][0])
    admittances = []
    for code in range(32):
        data = table(corner, f"tank_{code}.txt", ["v(xdut.load)"])
        admittances.append((data["frequency"], 1 / data["v(xdut.load)"]))
    return admittances, level


def input_side(corner):
    """RFIN's admittance behind the pad, and the CG's transfer into LOAD held at AC ground."""
    body = normal_mode(corner, "dc 0 ac 1", INPUT_CODE)
    # 1 F behind a 0 V source holds LOAD at AC ground without moving its DC level
    body += "\nVSHORT XDUT.LOAD LOAD_AC dc 0\nCSHORT LOAD_AC 0 1\n"
    control = [ac_text(INPUT_SPAN, INPUT_POINTS), *wrdata("input", ["v(rfin)", "i(vshort)"])]
    run(corner, "input", deck(corner, "prelna input admittance and CG transfer", body, "\n".join(control)),
        ["input.txt"])
    data = table(corner, "input.txt", ["v(rfin)", "i(vshort)"])
    freq, rfin = data["frequency"], data["v(rfin)"]
    chip = (1 - rfin) * model.G0 / rfin - 1j * model.omega(freq) * model.C_PAD
    return freq, chip, data["i(vshort)"] / rfin


def buffer(corner, level):
    """The buffer's gain from LOAD into the 50 ohm port, with the detector on RFOUT in normal mode."""
    body = f"""
VSUPPLY VDD_SRC 0 {corner.vdd}
RSUPPLY VDD_SRC VDD 0.1
IIREF VDD IREF 10u
RIREF VDD IREF 10meg
VLOAD LOAD 0 dc {level:.6g} ac 1
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg
XBIAS IREF NB NG VGB VCAS VPAIR VB3 VSW PF VGF VDD 0 prelna_bias
XBUF LOAD RFOUT NB VDD 0 prelna_buf
XDET RFOUT DET_OUT 0 NB VDD 0 prelna_det
"""
    control = [ac_text(INPUT_SPAN, INPUT_POINTS), *wrdata("buffer", ["v(out)"])]
    run(corner, "buffer", deck(corner, "prelna buffer gain", body, "\n".join(control)), ["buffer.txt"])
    data = table(corner, "buffer.txt", ["v(out)"])
    return data["frequency"], data["v(out)"]


def noise(corner, code, amplifier):
    """Each part's noise conductance, from a .noise run of the whole amplifier at one code."""
    body = normal_mode(corner, "dc 0 ac 1", code).replace("RLOAD OUT 0 50", "RLOAD OUT 0 50 noisy=0")
    control = f"""noise v(out) VRF lin 3 {F0 - NOISE_BANDWIDTH / 2:.6g} {F0 + NOISE_BANDWIDTH / 2:.6g} 1
setplot noise2
print all"""
    name = f"noise_{code}"
    output = run(corner, name, deck(corner, f"prelna noise by part at code {code}", body, control), [])
    densities, line_densities = part_and_line_densities(output, corner.netlist.read_text(), NOISE_BANDWIDTH)
    conductances = {part: model.noise_conductance(densities.get(part, 0.0), amplifier.transfer(F0, code, part), part)
                    for part in model.PARTS}
    lines = {line: model.noise_conductance(line_densities[line], amplifier.transfer(F0, code, "load"), line)
             for line in LINES}
    return model.Noise(**conductances), lines


def fit(corner, noise_codes=()):
    """The corner's model from its block benches, with the noise fitted at noise_codes."""
    admittances, level = tank(corner)
    tanks = []
    for code, (freq, admittance) in enumerate(admittances):
        fitted, error = model.fit_tank(freq, admittance)
        if error > TANK_FIT_LIMIT:
            raise MeasurementError(f"the tank fit at code {code} is off by {error:.1%} of |Y|")
        tanks.append(fitted)
    freq, chip, transfer = input_side(corner)
    amplifier = model.Amplifier(model.fit_input(freq, chip, transfer), tanks,
                                model.fit_single_pole(*buffer(corner, level), "buffer"))
    for code in noise_codes:
        amplifier.noise[code], _ = noise(corner, code, amplifier)
    return amplifier


def transistor_s21(corner, code):
    """S21 at 2.44 GHz of the whole amplifier's transistors at one code."""
    body = normal_mode(corner, "dc 0 ac 1", code)
    control = [f"ac lin 3 {F0 - 1e6:.6g} {F0 + 1e6:.6g}", *wrdata("s21", ["v(out)"])]
    run(corner, "s21", deck(corner, "prelna S21 at the trimmed code", body, "\n".join(control)), ["s21.txt"])
    data = table(corner, "s21.txt", ["v(out)"])
    return model.db(2 * np.interp(F0, data["frequency"], np.abs(data["v(out)"])))


def main():
    corner = Corner()
    amplifier = fit(corner)
    _, code, _ = sweep(corner)
    amplifier.noise[code], lines = noise(corner, code, amplifier)
    transistor = transistor_s21(corner, code)

    tank_at_code = amplifier.tank(code)
    band = np.linspace(*BAND, 17)
    s21 = float(model.db(amplifier.s21(F0, code)))
    _, shares = amplifier.noise_factor(F0, code)
    print(f"code = {code}")
    print(f"l_nh = {tank_at_code.L * 1e9:.4f}")
    print(f"rs_ohm = {tank_at_code.Rs:.4f}")
    print(f"gp_ms = {tank_at_code.Gp * 1e3:.4f}")
    print(f"cp_ff = {tank_at_code.Cp * 1e15:.4f}")
    print(f"centre_ghz = {tank_at_code.centre() / 1e9:.4f}")
    print(f"gt_ms = {amplifier.input.transfer.gain * 1e3:.4f}")
    print(f"buffer_gain = {amplifier.buffer.gain:.4f}")
    for part, share in shares.items():
        print(f"model_share_{part} = {share:.4f}")
    # the load node's lines, each as a noise conductance at LOAD and its share of F - 1
    load = amplifier.noise_at(code).load
    for line, conductance in lines.items():
        print(f"load_line_{line}_ms = {conductance * 1e3:.4f}")
        print(f"load_line_{line}_share = {shares['load'] * conductance / load:.4f}")
    print(f"model_s11_max_db = {max(model.db(amplifier.s11(band))):.3f}")
    print(f"model_nf_db = {float(amplifier.nf_db(F0, code)):.3f}")
    print(f"model_s21_db = {s21:.3f}")
    print(f"transistor_s21_db = {transistor:.3f}")
    print(f"s21_offset_db = {s21 - transistor:.3f}")
    print(f"s21_error_db = {abs(s21 - transistor):.3f}")


if __name__ == "__main__":
    run_bench("model", main)
