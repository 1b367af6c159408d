"""Gain and noise model of prelna: the CG input, the active inductor's tank and the buffer.

The load node is a parallel resonator made of the gyrator's inductor, L in
series with Rs, across Gp and Cp:

    L  = C_X / (gm1 * Gm2)        C_X the gyrator node X, gm1 the slices, Gm2 the follower
    Rs = G_X / (gm1 * Gm2)        G_X the loss at X
    Gp = G_follower - G_pair      the follower's loss less the pair's negative conductance
    Cp = C_LOAD                   everything on the load node, the buffer's input too

    Y_L = 1 / (Rs + jwL) + Gp + jwCp

The CG device passes gm_t times the input voltage into the load node, where
it sees Y_L, and the buffer follows the load node into 50 ohm || 200 fF:

    Y_in = G_in + jwC_in          RFIN, behind the coupling capacitor
    S11  = (G0 - jwC_pad - Y_in) / (G0 + jwC_pad + Y_in)
    S21  = 2 * G0 / (G0 + jwC_pad + Y_in) * G_t / Y_L * A_buf

with G_t = gm_t / (1 + jf/f_t) and A_buf = A_0 / (1 + jf/f_b).

Noise enters as currents, each part's as a noise conductance G_n (i^2 = 4kT G_n
per Hz) at the node where it enters: IN (the sink and the source side), across
the CG device (its channel and its gate bias), the load node (the gyrator, the
pair and every bias current into LOAD), and at the buffer's input, as a noise
resistance R_n. Referred to the source, a current at IN counts as itself, one
at LOAD is divided by the CG's gain G_t / (G0 + Y_port), and one across the CG
by G_t / (G0 + Y_port - G_t):

    F = 1 + sum(G_n * |H_part / H_source|^2) / G0
"""

from dataclasses import dataclass, field

import numpy as np

from prelna.table import MeasurementError

G0 = 1 / 50.0
C_PAD = 200e-15
BOLTZMANN = 1.380649e-23
T0 = 290.0
PARTS = ("input", "cg", "load", "buffer")


def omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def db(value):
    return 20 * np.log10(np.abs(value))


@dataclass(frozen=True)
class ActiveInductor:
    """The load node's tank: L and Rs in series, across Gp and Cp."""

    L: float
    Rs: float
    Gp: float
    Cp: float

    @classmethod
    def from_gyrator(cls, c_x, g_x, gm1, gm2, g_follower, g_pair, c_load):
        return cls(L=c_x / (gm1 * gm2), Rs=g_x / (gm1 * gm2), Gp=g_follower - g_pair, Cp=c_load)

    def admittance(self, f):
        w = omega(f)
        return 1 / (self.Rs + 1j * w * self.L) + self.Gp + 1j * w * self.Cp

    def centre(self):
        """Frequency where the tank's susceptance crosses zero."""
        square = 1 / (self.L * self.Cp) - (self.Rs / self.L) ** 2
        if square <= 0:
            raise MeasurementError(f"the tank {self} has no resonance")
        return float(np.sqrt(square) / (2 * np.pi))

    def quality(self):
        """Loaded Q at the centre: w0 Cp over the tank's conductance there."""
        f0 = self.centre()
        return float(omega(f0) * self.Cp / self.admittance(f0).real)


def noise_conductance(density, transfer, part):
    """A part's noise conductance (S), or resistance for the buffer (ohm), from its output noise density (V/rtHz)."""
    density = float(density)
    if not np.isfinite(density) or density < 0:
        raise MeasurementError(f"the {part} part's noise density {density:g} is not a number of zero or more")
    return density ** 2 / (4 * BOLTZMANN * T0 * np.abs(transfer) ** 2)


def parallel_rlc(R, L, C):
    """A parallel R, L and C as a tank with no series loss, for checks."""
    return ActiveInductor(L=L, Rs=0.0, Gp=1 / R, Cp=C)


@dataclass(frozen=True)
class SinglePole:
    """gain / (1 + jf/pole), a transconductance or a voltage gain."""

    gain: float
    pole: float

    def __call__(self, f):
        return self.gain / (1 + 1j * np.asarray(f, dtype=float) / self.pole)


@dataclass(frozen=True)
class Input:
    """RFIN's admittance behind the pad, G_in + jwC_in, and the CG's transfer G_t to LOAD."""

    G_in: float
    C_in: float
    transfer: SinglePole

    def admittance(self, f):
        return self.G_in + 1j * omega(f) * self.C_in

    def port(self, f):
        """The chip with its pad, as the 50 ohm source sees it."""
        return self.admittance(f) + 1j * omega(f) * C_PAD


@dataclass(frozen=True)
class Noise:
    """Each part's noise conductance (S) at its node, the buffer's as a resistance (ohm) at LOAD."""

    input: float
    cg: float
    load: float
    buffer: float


@dataclass
class Amplifier:
    """One corner's model: the input, the tank at every code, the buffer, and the noise at some codes.

    Between the codes where the noise was fitted, each part's noise
    conductance is interpolated linearly in the code, and held beyond them.
    """

    input: Input
    tanks: list
    buffer: SinglePole
    noise: dict = field(default_factory=dict)

    def noise_at(self, code):
        if not self.noise:
            raise MeasurementError("the model holds no noise conductances")
        codes = sorted(self.noise)
        return Noise(*(float(np.interp(code, codes, [getattr(self.noise[fitted], part) for fitted in codes]))
                       for part in PARTS))

    def tank(self, code):
        if not 0 <= code < len(self.tanks):
            raise MeasurementError(f"code {code} is outside 0 to {len(self.tanks) - 1}")
        return self.tanks[code]

    def s11(self, f):
        port = self.input.port(f)
        return (G0 - port) / (G0 + port)

    def transfer(self, f, code, part="input"):
        """Output voltage for 1 A of noise current at a part's node (1 V at LOAD for the buffer)."""
        port = self.input.port(f)
        gt = self.input.transfer(f)
        load = self.buffer(f) / self.tank(code).admittance(f)
        if part == "input":
            return gt / (G0 + port) * load
        if part == "cg":
            return (gt / (G0 + port) - 1) * load
        if part == "load":
            return load
        if part == "buffer":
            return self.buffer(f)
        raise MeasurementError(f"no part {part}; the parts are {', '.join(PARTS)}")

    def s21(self, f, code):
        """2 G0 times the output for the source's Norton current."""
        return 2 * G0 * self.transfer(f, code)

    def best_code(self, f):
        """The code of the highest S21 at f."""
        return int(np.argmax([np.abs(self.s21(f, code)) for code in range(len(self.tanks))]))

    def noise_factor(self, f, code):
        """1 plus each part's noise conductance referred to the source."""
        noise = self.noise_at(code)
        port = self.input.port(f)
        gt = self.input.transfer(f)
        yl = self.tank(code).admittance(f)
        load = np.abs((G0 + port) / gt) ** 2
        shares = {
            "input": noise.input,
            "cg": noise.cg * np.abs((G0 + port - gt) / gt) ** 2,
            "load": noise.load * load,
            "buffer": noise.buffer * np.abs(yl) ** 2 * load,
        }
        return 1 + sum(shares.values()) / G0, {part: share / G0 for part, share in shares.items()}

    def nf_db(self, f, code):
        factor, _ = self.noise_factor(f, code)
        return 10 * np.log10(factor)


# fits

def _check_response(freq, response, name, points):
    try:
        freq = np.asarray(freq, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the {name} table is not numeric: {error}") from None
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasurementError(f"the {name} table has {freq.size} frequencies against {response.size} values")
    if freq.size < points:
        raise MeasurementError(f"the {name} table holds {freq.size} points, fewer than {points}")
    if not (np.isfinite(freq).all() and np.isfinite(response).all()):
        raise MeasurementError(f"the {name} table holds NaN or inf")
    if (np.diff(freq) <= 0).any() or freq[0] <= 0:
        raise MeasurementError(f"the {name} table's frequencies are not positive and increasing")
    return freq, response


def fit_tank(freq, admittance, iterations=50):
    """L, Rs, Gp and Cp from the load node's admittance, by least squares.

    Y (Rs + jwL) = 1 + (Gp + jwCp)(Rs + jwL) is linear in Rs/k, L/k,
    (Gp L + Cp Rs)/k and Cp L/k with k = 1 + Gp Rs, which gives the start.
    Gauss-Newton steps on the relative error of Y then refine it.
    """
    freq, y = _check_response(freq, admittance, "tank", 5)
    w = omega(freq)

    # linear start
    columns = np.column_stack([y, 1j * w * y, -1j * w, w ** 2])
    scale = np.abs(columns).max(axis=0)
    weight = 1 / np.abs(y)
    rows = columns / scale * weight[:, None]
    solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                   np.concatenate([weight, np.zeros_like(weight)]), rcond=None)
    rs_k, l_k, b_k, c_k = solution / scale
    if not l_k > 0:
        raise MeasurementError("the tank's admittance is not that of an inductor in parallel with a capacitor")
    cp = c_k / l_k
    gp = (b_k - cp * rs_k) / l_k
    k = 1 / (1 - gp * rs_k)
    params = np.array([k * rs_k, k * l_k, gp, cp])

    # refinement on |Y|-relative error
    typical = np.array([abs(w.mean() * params[1]), params[1], np.abs(y).mean(), np.abs(y).mean() / w.mean()])
    for _ in range(iterations):
        series = params[0] + 1j * w * params[1]
        model = 1 / series + params[2] + 1j * w * params[3]
        residual = (model - y) * weight
        jacobian = np.column_stack([-1 / series ** 2, -1j * w / series ** 2,
                                    np.ones_like(w), 1j * w]) * weight[:, None] * typical
        step, *_ = np.linalg.lstsq(np.vstack([jacobian.real, jacobian.imag]),
                                   -np.concatenate([residual.real, residual.imag]), rcond=None)
        params = params + step * typical
        if np.all(np.abs(step) < 1e-10):
            break
    tank = ActiveInductor(L=float(params[1]), Rs=float(params[0]), Gp=float(params[2]), Cp=float(params[3]))
    error = np.abs(tank.admittance(freq) - y) / np.abs(y)
    return tank, float(error.max())


def fit_single_pole(freq, response, name):
    """gain / (1 + jf/pole) from a measured response: 1/H is linear in f."""
    freq, response = _check_response(freq, response, name, 2)

    # 1/H = 1/gain + j f/(gain pole): the real part gives the gain, and the
    # imaginary part, a line through the origin, the pole
    inverse = 1 / response
    gain = 1 / inverse.real.mean()
    if not gain > 0:
        raise MeasurementError(f"the {name} response has no positive gain")
    slope = np.sum(freq * inverse.imag) / np.sum(freq ** 2)
    pole = 1 / (slope * gain) if slope > 0 else np.inf
    return SinglePole(float(gain), float(pole))


def fit_input(freq, admittance, transfer):
    """G_in and C_in from RFIN's admittance over the band, and the CG's transfer as a single pole."""
    freq, y = _check_response(freq, admittance, "input", 2)
    g_in = float(y.real.mean())
    w = omega(freq)
    c_in = float(np.sum(w * y.imag) / np.sum(w ** 2))
    if not g_in > 0:
        raise MeasurementError(f"RFIN's conductance {g_in:g} S is not positive")
    return Input(g_in, c_in, fit_single_pole(freq, transfer, "CG transfer"))
