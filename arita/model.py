# ==============================================================================
# model.py   Passive-equivalent model of the tanks and amplifier
# ==============================================================================

import numpy as np
from scipy.optimize import least_squares

from arita import measure, search

BOLTZMANN = 1.380649e-23
CAP_BITS = 4


class ModelError(ValueError):
    pass


def omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def _checked(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or values.shape != freq.shape or len(freq) < 4:
        raise ModelError("a fit needs matching frequency and value vectors of four or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ModelError("non-finite value in a fit's input")
    if np.any(freq <= 0):
        raise ModelError("fit frequencies must be positive")
    return freq, values


# ------------------------------------------------------------------------------
# Tank: L in series with Rs, in parallel with Rp and Cp
# ------------------------------------------------------------------------------

class Tank:
    def __init__(self, l, rs, gp, cp):
        self.l, self.rs, self.gp, self.cp = float(l), float(rs), float(gp), float(cp)

    @property
    def rp(self):
        return np.inf if self.gp == 0 else 1.0 / self.gp

    @property
    def f0(self):
        return 1.0 / (2 * np.pi * np.sqrt(self.l * self.cp))

    def admittance(self, freq):
        w = omega(freq)
        return 1.0 / (self.rs + 1j * w * self.l) + self.gp + 1j * w * self.cp

    def shifted(self, ratio):
        """The same tank with its resonance scaled by ratio, through L."""
        return Tank(self.l / ratio ** 2, self.rs, self.gp, self.cp)

    def as_dict(self):
        return {"l_nh": self.l * 1e9, "rs_ohm": self.rs, "rp_kohm": self.rp / 1e3,
                "cp_ff": self.cp * 1e15, "f0_mhz": self.f0 / 1e6}


def fit_tank(freq, admittance):
    """Fit Y = 1/(Rs + jwL) + 1/Rp + jwCp, each point weighted by 1/|Y|.

    The start comes from the two linear forms that hold while wL >> Rs:
    w Im(Y) = w^2 Cp - 1/L and Re(Y) = Gp + Rs/(wL)^2.
    """
    freq, admittance = _checked(freq, admittance)
    w = omega(freq)

    # columns scaled to one so that the solve stays well conditioned
    w_mid = np.mean(w)
    basis = np.column_stack([(w / w_mid) ** 2, -np.ones_like(w)])
    (cp_scaled, inverse_l0), *_ = np.linalg.lstsq(basis, w * admittance.imag, rcond=None)
    cp0 = cp_scaled / w_mid ** 2
    if cp0 <= 0 or inverse_l0 <= 0:
        raise ModelError("admittance does not look like a parallel LC tank")
    l0 = 1.0 / inverse_l0
    basis = np.column_stack([np.ones_like(w), (w_mid / w) ** 2])
    (gp0, rs_scaled), *_ = np.linalg.lstsq(basis, admittance.real, rcond=None)
    rs0 = rs_scaled * (w_mid * l0) ** 2

    scale = np.abs(admittance)

    def residual(p):
        tank = Tank(np.exp(p[0]), p[1], p[2] * 1e-6, np.exp(p[3]))
        error = (tank.admittance(freq) - admittance) / scale
        return np.concatenate([error.real, error.imag])

    start = [np.log(l0), rs0, gp0 * 1e6, np.log(cp0)]
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise ModelError(f"tank fit did not converge: {result.message}")
    p = result.x
    tank = Tank(np.exp(p[0]), p[1], p[2] * 1e-6, np.exp(p[3]))
    if not freq[0] < tank.f0 < freq[-1]:
        raise ModelError(f"fitted resonance {tank.f0:.4g} Hz lies outside the fitted points")
    return tank


def fit_residual(tank, freq, admittance):
    """Largest relative misfit of a fitted tank over the fitted points."""
    freq, admittance = _checked(freq, admittance)
    return float(np.max(np.abs(tank.admittance(freq) - admittance) / np.abs(admittance)))


def resonance(freq, admittance):
    """Frequency where Im(Y) crosses zero going up, interpolated."""
    freq, admittance = _checked(freq, admittance)
    imag = admittance.imag
    rising = np.nonzero((imag[:-1] < 0) & (imag[1:] >= 0))[0]
    if len(rising) == 0:
        raise ModelError("no resonance inside the sweep")
    k = rising[0]
    return float(freq[k] - imag[k] * (freq[k + 1] - freq[k]) / (imag[k + 1] - imag[k]))


# ------------------------------------------------------------------------------
# Stage elements
# ------------------------------------------------------------------------------

class Shunt:
    """A conductance in parallel with a capacitance, G + jwC."""

    def __init__(self, g, c):
        self.g, self.c = float(g), float(c)

    def admittance(self, freq):
        return self.g + 1j * omega(freq) * self.c


def fit_shunt(freq, admittance):
    freq, admittance = _checked(freq, admittance)
    w = omega(freq)
    return Shunt(np.mean(admittance.real), np.sum(w * admittance.imag) / np.sum(w ** 2))


class SeriesLoad:
    """Q resistor to its own MIM return, with a shunt capacitance beside it."""

    def __init__(self, r, c_return, c_shunt):
        self.r, self.c_return, self.c_shunt = float(r), float(c_return), float(c_shunt)

    def admittance(self, freq):
        w = omega(freq)
        return 1.0 / (self.r + 1.0 / (1j * w * self.c_return)) + 1j * w * self.c_shunt


def fit_load(freq, admittance):
    freq, admittance = _checked(freq, admittance)
    w = omega(freq)
    scale = np.abs(admittance)
    r0 = 1.0 / np.max(admittance.real)

    def residual(p):
        load = SeriesLoad(np.exp(p[0]), np.exp(p[1]), p[2] * 1e-15)
        error = (load.admittance(freq) - admittance) / scale
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [np.log(r0), np.log(1e-12), 10.0], method="lm", max_nfev=2000)
    if not result.success:
        raise ModelError(f"load fit did not converge: {result.message}")
    return SeriesLoad(np.exp(result.x[0]), np.exp(result.x[1]), result.x[2] * 1e-15)


class Transfer:
    """A gain with one pole and an input high-pass, a0 / (1 + jf/fp) / (1 + fz/jf).

    a0 may be negative, and fz = 0 leaves no high-pass."""

    def __init__(self, a0, fp, fz=0.0):
        self.a0, self.fp, self.fz = float(a0), float(fp), float(fz)

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.a0 / (1 + 1j * freq / self.fp) / (1 + self.fz / (1j * freq))


# gm_mid's input coupling corner sits near 8 MHz and leads by about 5 degrees
# at 100 MHz. Where its pole is high, as at ff_1v9_85, a pole alone fits a
# net lead as a negative frequency, so the corner is fitted with it.
TRANSFER_FP_MAX = 1e13
TRANSFER_FZ_MIN = 1e3


def fit_transfer(freq, values):
    """Pole and high-pass corner from the phase, gain from the magnitude."""
    freq, values = _checked(freq, values)
    sign = np.sign(values[0].real) or 1.0
    lag = -np.angle(values * sign)

    def residual(p):
        fp, fz = np.exp(p)
        return np.arctan(freq / fp) - np.arctan(fz / freq) - lag

    single = np.sum(freq * freq) / np.sum(freq * np.tan(lag))
    fp0 = single if 0 < single < TRANSFER_FP_MAX else 10 * freq[-1]
    fz0 = 0.01 * freq[0]
    low = [np.log(freq[0]), np.log(TRANSFER_FZ_MIN)]
    high = [np.log(TRANSFER_FP_MAX), np.log(freq[-1])]
    result = least_squares(residual, np.clip(np.log([fp0, fz0]), low, high), bounds=(low, high))
    if not result.success:
        raise ModelError(f"transfer fit did not converge: {result.message}")
    fp, fz = np.exp(result.x)
    if np.max(np.abs(result.fun)) > np.radians(2.0):
        raise ModelError("transfer phase does not fit one pole and one high-pass corner within 2 degrees")
    a0 = np.mean(np.abs(values) * np.abs(1 + 1j * freq / fp) * np.abs(1 + fz / (1j * freq)))
    return Transfer(sign * a0, fp, fz)


# ------------------------------------------------------------------------------
# Stages and cascade
# ------------------------------------------------------------------------------

def bank_bits(code):
    return search.code_bits(code, CAP_BITS)[::-1]


class Stage:
    """Transconductor into a tank, its Q resistor and the next stage's input.

    tanks maps each gm code to the tank fitted with its driver attached, at
    the nominal bank code. bank[i] is the change in admittance when bit i of
    the bank turns on.
    """

    def __init__(self, gm, tanks, bank, nominal_bank, load, next_input):
        self.gm, self.tanks, self.bank = gm, tanks, bank
        self.nominal_bank, self.load, self.next_input = nominal_bank, load, next_input

    def tank_admittance(self, freq, gm_code, bank_code, ratio=1.0):
        if gm_code not in self.tanks:
            raise ModelError(f"no tank fit at gm code {gm_code}")
        admittance = self.tanks[gm_code].shifted(ratio).admittance(freq)
        for bit, (now, nominal) in enumerate(zip(bank_bits(bank_code), bank_bits(self.nominal_bank))):
            admittance = admittance + (now - nominal) * self.bank[bit].admittance(freq)
        return admittance

    def node_admittance(self, freq, gm_code, bank_code, ratio=1.0):
        return (self.tank_admittance(freq, gm_code, bank_code, ratio)
                + self.load.admittance(freq) + self.next_input.admittance(freq))

    def gain(self, freq, gm_code, bank_code, ratio=1.0):
        return self.gm(freq) / self.node_admittance(freq, gm_code, bank_code, ratio)


def cascade(freq, stage_gains, buffer_gain):
    """Response of stages in series: the product of their gains and the buffer's."""
    response = np.asarray(buffer_gain(freq), dtype=complex)
    for gain in stage_gains:
        response = response * gain
    return response


class Amplifier:
    def __init__(self, stage1, stage2, buffer):
        self.stage1, self.stage2, self.buffer = stage1, stage2, buffer

    def response(self, freq, codes, ratios=(1.0, 1.0)):
        gains = [self.stage1.gain(freq, codes["gm"], codes["ca"], ratios[0]),
                 self.stage2.gain(freq, codes["gm"], codes["cb"], ratios[1])]
        return cascade(freq, gains, self.buffer)

    def band(self, freq, codes, ratios=(1.0, 1.0)):
        gain_db = 20 * np.log10(np.abs(self.response(freq, codes, ratios)))
        return measure.passband(freq, gain_db)


# ------------------------------------------------------------------------------
# Trim on the model
# ------------------------------------------------------------------------------

SEARCH_FREQ = np.geomspace(20e6, 2e9, 1201)
CAP_FREQ = np.linspace(100e6, 400e6, 1201)


def trim(amplifier, ratios=(1.0, 1.0)):
    """The trim search's own steps, each point judged on the model."""
    def centre(freq, codes):
        try:
            return amplifier.band(freq, codes, ratios)["centre"] / 1e6
        except measure.MeasurementError:
            return None

    nominal = dict(search.NOMINAL)
    by_gm = {code: centre(SEARCH_FREQ, dict(nominal, gm=code)) for code in search.GM_CODES}
    untrimmed = by_gm[nominal["gm"]]
    usable = {code: value for code, value in by_gm.items() if value is not None}
    gm = search.pick_gm_code(usable)

    common = {point: centre(CAP_FREQ, dict(gm=gm, ca=point[0], cb=point[1]))
              for point in search.common_cap_points()}
    start = search.pick_common_cap({k: v for k, v in common.items() if v is not None})

    local = {}
    for point in search.local_cap_points(start, reach=2):
        try:
            band = amplifier.band(CAP_FREQ, dict(gm=gm, ca=point[0], cb=point[1]), ratios)
        except measure.MeasurementError:
            continue
        local[point] = (band["centre"] / 1e6, band["bandwidth"] / 1e6)
    ca, cb = search.pick_cap_pair(local)
    return dict(gm=gm, ca=ca, cb=cb), untrimmed, local[(ca, cb)]


def mismatch_population(covariance, count, seed):
    """Log shifts of the two tanks' resonances, drawn with a fixed seed."""
    covariance = np.asarray(covariance, dtype=float)
    if covariance.shape != (2, 2) or not np.all(np.isfinite(covariance)):
        raise ModelError("mismatch covariance must be a finite 2 x 2 matrix")
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(np.zeros(2), covariance, size=count)


def trimmed_errors(amplifier, shifts):
    """Centre error (%) after the model's own trim, for each pair of log shifts."""
    errors = []
    for shift in shifts:
        ratios = tuple(np.exp(shift))
        _, _, (centre, _) = trim(amplifier, ratios)
        errors.append(search.error_pct(centre))
    return np.array(errors)


# ------------------------------------------------------------------------------
# Noise referred to the input
# ------------------------------------------------------------------------------

def thermal_current(admittance, temp_c):
    """Short-circuit noise current density of a passive one-port."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * np.real(admittance))


def input_noise(parts, gains):
    """Input-referred density of independent noise sources.

    parts maps a name to (density, stage), where stage k names the node the
    density is referred from and gains[k] is the transfer from the input to
    that node's source quantity. Returns the total and each part's share.
    """
    referred = {}
    for name, (density, stage) in parts.items():
        if stage not in gains:
            raise ModelError(f"noise part {name} refers to unknown stage {stage}")
        if not np.isfinite(density) or density < 0:
            raise ModelError(f"noise part {name} has density {density}")
        referred[name] = float(density / abs(gains[stage]))
    total = float(np.sqrt(sum(value ** 2 for value in referred.values())))
    return total, referred


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------

def budget(parts, total):
    """Rows of a budget whose last part takes what the others leave of the total.

    parts is a list of (name, value) with the last value None. The filled-in
    list and its sum are returned; the sum equals total.
    """
    if not parts or parts[-1][1] is not None:
        raise ModelError("the budget's last part must be the remainder")
    known = [(name, float(value)) for name, value in parts[:-1]]
    for name, value in known:
        if not np.isfinite(value):
            raise ModelError(f"budget part {name} is not finite")
    rest = float(total) - sum(value for _, value in known)
    rows = known + [(parts[-1][0], rest)]
    return rows, sum(value for _, value in rows)
