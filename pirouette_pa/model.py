"""Memoryless AM-AM and AM-PM model of pa_top at the fundamental, with an output noise floor."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

from . import power
from .records import RecordError

COLUMNS = ["input_dbm", "output_dbm", "phase_deg", "supply_w"]
LEAST_POINTS = 4
SEARCH_STEPS = 4001


def _dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts, dtype=float) / 1e-3)


def _amplitude(input_dbm):
    return np.sqrt(power.watts(np.asarray(input_dbm, dtype=float)))


def _scalar(values):
    values = np.asarray(values)
    return values.item() if values.ndim == 0 else values


# Single-tone points

@dataclass
class Points:
    input_dbm: np.ndarray
    output_dbm: np.ndarray
    phase_deg: np.ndarray
    supply_w: np.ndarray = None

    def __post_init__(self):
        self.input_dbm = np.asarray(self.input_dbm, dtype=float)
        self.output_dbm = np.asarray(self.output_dbm, dtype=float)
        self.phase_deg = np.asarray(self.phase_deg, dtype=float)
        if self.supply_w is None:
            self.supply_w = np.full(self.input_dbm.shape, math.nan)
        self.supply_w = np.asarray(self.supply_w, dtype=float)

        count = len(self.input_dbm)
        for name in COLUMNS:
            values = getattr(self, name)
            if values.ndim != 1 or len(values) != count:
                raise RecordError(f"{name} has shape {values.shape}, input_dbm has {count} points")
        if count < LEAST_POINTS:
            raise RecordError(f"{count} points, the fit needs at least {LEAST_POINTS}")
        for name in COLUMNS[:3]:
            bad = np.nonzero(~np.isfinite(getattr(self, name)))[0]
            if len(bad):
                raise RecordError(f"point {bad[0] + 1}: non-finite {name}")
        if np.any(np.isinf(self.supply_w)):
            raise RecordError("infinite supply_w (nan marks a missing one)")
        step = np.nonzero(np.diff(self.input_dbm) <= 0)[0]
        if len(step):
            first = step[0] + 1
            raise RecordError(f"point {first + 1}: input {self.input_dbm[first]:g} dBm does not "
                              f"increase on {self.input_dbm[first - 1]:g} dBm")

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm


def write_points(path, points):
    lines = [",".join(COLUMNS)]
    for row in zip(points.input_dbm, points.output_dbm, points.phase_deg, points.supply_w):
        lines.append(",".join(f"{value:.10g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(path):
    """Read points written by write_points. The supply_w column may be left out."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")

    # A line cut in the middle of a number can still parse, so a record
    # that does not end with a newline is taken as cut.
    if not text.endswith("\n"):
        raise RecordError(f"{path}: record ends in the middle of a line")

    header = [name.strip() for name in lines[0][1].split(",")]
    if header not in (COLUMNS, COLUMNS[:3]):
        raise RecordError(f"{path}: header {lines[0][1].strip()!r}, expected {','.join(COLUMNS)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise RecordError(f"{path}, line {number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number in {line.strip()!r}") from None

    data = np.array(rows, dtype=float).reshape(-1, len(header))
    try:
        return Points(*data.T)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


# AM-AM forms

class Form:
    """An AM-AM curve: amplitude gain g(A) and gain in dB against input power."""

    name = ""
    rms_error_db = math.nan
    max_error_db = math.nan

    def amplitude_gain(self, amplitude):
        raise NotImplementedError

    def gain_db(self, input_dbm):
        return _scalar(20 * np.log10(self.amplitude_gain(_amplitude(input_dbm))))

    def errors_db(self, points):
        """Rms and largest magnitude of the gain error over the points."""
        error = self.gain_db(points.input_dbm) - points.gain_db
        return float(np.sqrt(np.mean(error**2))), float(np.max(np.abs(error)))

    def _fitted(self, points):
        self.rms_error_db, self.max_error_db = self.errors_db(points)
        return self


def _best_fit(build, points, starts, lower, upper):
    """Least squares on gain in dB from each start, keeping the least cost."""
    def residual(parameters):
        return build(parameters).gain_db(points.input_dbm) - points.gain_db

    best = None
    for start in starts:
        start = np.clip(start, lower, upper)
        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                               xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    return build(best.x)._fitted(points)


class Rapp(Form):
    """Rapp curve: b = g0 A / (1 + (g0 A / A_sat)^(2p))^(1/(2p)).

    g0 is the small-signal amplitude gain, A_sat the output saturation
    amplitude in sqrt(W) and p the smoothness of the knee. The output never
    exceeds A_sat, so the fit holds A_sat at or above the largest output.
    """

    name = "rapp"

    def __init__(self, g0, a_sat, p):
        self.g0, self.a_sat, self.p = g0, a_sat, p

    def amplitude_gain(self, amplitude):
        drive = self.g0 * np.asarray(amplitude, dtype=float) / self.a_sat
        return self.g0 / (1 + drive ** (2 * self.p)) ** (1 / (2 * self.p))

    @classmethod
    def fit(cls, points):
        def build(parameters):
            gain0_db, saturation_dbm, p = parameters
            return cls(10 ** (gain0_db / 20), math.sqrt(power.watts(saturation_dbm)), p)

        top = points.output_dbm.max()
        gain0 = points.gain_db.max()
        starts = [[gain0, top + margin, p] for margin in (0.5, 3.0) for p in (1.0, 2.0, 4.0, 8.0)]
        return _best_fit(build, points, starts,
                         lower=[-20.0, top, 0.3], upper=[60.0, top + 40.0, 20.0])

    def describe(self):
        return (f"Rapp, b = g0 A / (1 + (g0 A / A_sat)^(2p))^(1/(2p)) with "
                f"g0 = {self.g0:.5g} ({20 * math.log10(self.g0):.3f} dB), "
                f"A_sat = {self.a_sat:.5g} sqrt(W) ({power.dbm(self.a_sat**2):.3f} dBm), "
                f"p = {self.p:.4g}")


class Saleh(Form):
    """Saleh curve: b = alpha A / (1 + beta A^2), with alpha > 0 and beta >= 0.

    The output peaks at alpha / (2 sqrt(beta)) for A = 1 / sqrt(beta) and
    falls beyond it. The fit works on the knee, the input power 1 / beta.
    """

    name = "saleh"

    def __init__(self, alpha, beta):
        self.alpha, self.beta = alpha, beta

    def amplitude_gain(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return self.alpha / (1 + self.beta * amplitude**2)

    @classmethod
    def fit(cls, points):
        def build(parameters):
            alpha_db, knee_dbm = parameters
            return cls(10 ** (alpha_db / 20), 1 / power.watts(knee_dbm))

        low, high = points.input_dbm[0], points.input_dbm[-1]
        alpha_db = points.gain_db[0]
        excess = 10 ** ((alpha_db - points.gain_db[-1]) / 20) - 1
        knee = high - 10 * math.log10(excess) if excess > 1e-3 else high + 30
        starts = [[alpha_db, knee], [points.gain_db.max(), high + 10], [alpha_db, high]]
        return _best_fit(build, points, starts, lower=[-20.0, low - 20], upper=[60.0, high + 60])

    def describe(self):
        return (f"Saleh, b = alpha A / (1 + beta A^2) with alpha = {self.alpha:.5g} "
                f"({20 * math.log10(self.alpha):.3f} dB), beta = {self.beta:.5g} 1/W")


class Polynomial(Form):
    """Gain in dB as a polynomial in input power x in dBm: G(x) = c0 + c1 x + c2 x^2 + c3 x^3.

    It can follow the expansion of a class-B stage. A polynomial has no
    sensible asymptote, so outside the fitted range the input is held at the
    nearer end: the gain is flat below the lowest point (small signal), and
    above the highest point no further compression is modelled.
    """

    name = "polynomial"

    def __init__(self, coefficients, low_dbm, high_dbm):
        # lowest order first
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.low_dbm, self.high_dbm = low_dbm, high_dbm

    def gain_db(self, input_dbm):
        held = np.clip(np.asarray(input_dbm, dtype=float), self.low_dbm, self.high_dbm)
        return _scalar(np.polynomial.polynomial.polyval(held, self.coefficients))

    def amplitude_gain(self, amplitude):
        input_dbm = _dbm(np.asarray(amplitude, dtype=float) ** 2)
        return 10 ** (np.asarray(self.gain_db(input_dbm)) / 20)

    @classmethod
    def fit(cls, points, degree=None):
        """Linear least squares. Degree 3 from six points up, else degree 2."""
        if degree is None:
            degree = 3 if len(points.input_dbm) >= 6 else 2
        if degree not in (2, 3):
            raise ValueError(f"polynomial degree {degree}, expected 2 or 3")
        coefficients = np.polynomial.polynomial.polyfit(points.input_dbm, points.gain_db, degree)
        return cls(coefficients, points.input_dbm[0], points.input_dbm[-1])._fitted(points)

    def describe(self):
        terms = " + ".join(f"({value:.6g}) x^{order}" for order, value in enumerate(self.coefficients))
        return (f"polynomial, gain in dB = {terms}, x the input in dBm held to "
                f"{self.low_dbm:g} to {self.high_dbm:g} dBm")


class Table(Form):
    """Gain in dB against input power in dBm, a monotone cubic (PCHIP) through every point.

    A table passes through the points, so its error means something only at a
    point kept out of the fit. It follows the slow gain droop of the class-B
    pair below compression that the three-parameter curves average away.
    Outside the fitted range the input is held at the nearer end, as for the
    polynomial.
    """

    name = "table"

    def __init__(self, input_dbm, gain_db):
        self.input_dbm = np.asarray(input_dbm, dtype=float)
        self.gains_db = np.asarray(gain_db, dtype=float)
        self.curve = PchipInterpolator(self.input_dbm, self.gains_db)

    def gain_db(self, input_dbm):
        held = np.clip(np.asarray(input_dbm, dtype=float), self.input_dbm[0], self.input_dbm[-1])
        return _scalar(self.curve(held))

    def amplitude_gain(self, amplitude):
        input_dbm = _dbm(np.asarray(amplitude, dtype=float) ** 2)
        return 10 ** (np.asarray(self.gain_db(input_dbm)) / 20)

    @classmethod
    def fit(cls, points):
        return cls(points.input_dbm, points.gain_db)._fitted(points)

    def describe(self):
        pairs = ", ".join(f"{x:.3f} dBm: {g:.4f} dB" for x, g in zip(self.input_dbm, self.gains_db))
        return ("table, gain in dB by monotone cubic interpolation in the input power in dBm, "
                f"held at the ends, through {pairs}")


FORMS = (Rapp, Saleh, Polynomial, Table)


# The form of pa_top's model, for the least error against dense transistor
# sweeps at every corner (make model_forms, doc/model_forms.rst)
CHOSEN_FORM = Table


def held_out_error_db(form, points):
    """Rms gain error at each inner point, predicted by the form fitted to the others.

    The two end points stay in every fit, since no form is asked to
    extrapolate. The polynomial keeps the degree of its fit to all points.
    """
    options = {}
    if form is Polynomial:
        options["degree"] = 3 if len(points.input_dbm) >= 6 else 2
    errors = []
    for kept_out in range(1, len(points.input_dbm) - 1):
        keep = np.arange(len(points.input_dbm)) != kept_out
        others = Points(points.input_dbm[keep], points.output_dbm[keep], points.phase_deg[keep])
        predicted = form.fit(others, **options).gain_db(points.input_dbm[kept_out])
        errors.append(predicted - points.gain_db[kept_out])
    return float(np.sqrt(np.mean(np.square(errors))))


# AM-PM

@dataclass
class PhaseCurve:
    """phi(P) = phi0 + c1 P + c2 P^2 in degrees, P the input power in watts.

    Above the highest fitted input the phase is held, because a quadratic has
    no asymptote.
    """

    phi0_deg: float
    c1_deg_per_w: float
    c2_deg_per_w2: float
    highest_w: float = math.inf

    def phase_deg(self, input_dbm):
        held = np.minimum(power.watts(np.asarray(input_dbm, dtype=float)), self.highest_w)
        return _scalar(self.phi0_deg + self.c1_deg_per_w * held + self.c2_deg_per_w2 * held**2)

    @classmethod
    def fit(cls, points):
        unwrapped = np.degrees(np.unwrap(np.radians(points.phase_deg)))
        watts = power.watts(points.input_dbm)
        phi0, c1, c2 = np.polynomial.polynomial.polyfit(watts, unwrapped, 2)
        return cls(phi0, c1, c2, watts[-1])

    def describe(self):
        return (f"phi = phi0 + c1 P + c2 P^2 with phi0 = {self.phi0_deg:.4g} deg, "
                f"c1 = {self.c1_deg_per_w:.5g} deg/W, c2 = {self.c2_deg_per_w2:.5g} deg/W^2, "
                f"held above {power.dbm(self.highest_w):.2f} dBm")


# Whole amplifier

@dataclass
class Model:
    """b = g(|a|) exp(j phi(|a|)) a + n, n white with the output noise floor's density.

    Envelopes are in sqrt(W): |a|^2 is the available input power and |b|^2
    the power into the 50 Ohm load, both in watts.

    noise_figure_db is an estimate from an ngspice .noise run and is carried
    for reporting. The noise that amplify adds comes from noise_floor_dbm_hz,
    the output noise density into the load.
    """

    amam: Form
    ampm: PhaseCurve
    input_range_dbm: tuple
    noise_floor_dbm_hz: float = math.nan
    noise_figure_db: float = math.nan
    form_errors_db: dict = field(default_factory=dict)

    def gain_db(self, input_dbm):
        return self.amam.gain_db(input_dbm)

    def output_dbm(self, input_dbm):
        return _scalar(np.asarray(input_dbm, dtype=float) + self.gain_db(input_dbm))

    def phase_deg(self, input_dbm):
        return self.ampm.phase_deg(input_dbm)

    def complex_gain(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        phase = np.radians(self.phase_deg(_dbm(amplitude**2)))
        return self.amam.amplitude_gain(amplitude) * np.exp(1j * phase)

    def _grid(self, start):
        return np.linspace(start, self.input_range_dbm[1], SEARCH_STEPS)

    def input_for_output(self, output_dbm):
        """Lowest input inside the fitted range that gives output_dbm, nan if none does."""
        def miss(input_dbm):
            return self.output_dbm(input_dbm) - output_dbm

        grid = self._grid(self.input_range_dbm[0])
        reached = np.nonzero(miss(grid) >= 0)[0]
        if len(reached) == 0 or (reached[0] == 0 and miss(grid[0]) > 0):
            return math.nan
        first = reached[0]
        if first == 0:
            return float(grid[0])
        return brentq(miss, grid[first - 1], grid[first], xtol=1e-9)

    def op1db_dbm(self, reference_dbm=4.0):
        """First output above reference_dbm where gain is 1 dB below its value there.

        nan when the gain does not fall that far inside the fitted input range.
        """
        start = self.input_for_output(reference_dbm)
        if math.isnan(start):
            return math.nan
        floor = self.gain_db(start) - 1.0

        def excess(input_dbm):
            return self.gain_db(input_dbm) - floor

        grid = self._grid(start)
        below = np.nonzero(excess(grid) <= 0)[0]
        if len(below) == 0:
            return math.nan
        first = below[0]
        found = brentq(excess, grid[first - 1], grid[first], xtol=1e-9)
        return float(self.output_dbm(found))

    def amplify(self, envelope, sample_rate, seed=1):
        """Output envelope with complex white noise of variance N0 fs added.

        N0 is the noise floor in W/Hz. A floor of -inf adds no noise.
        """
        if math.isnan(self.noise_floor_dbm_hz):
            raise ValueError("the model has no noise floor")
        envelope = np.asarray(envelope, dtype=complex)
        output = self.complex_gain(np.abs(envelope)) * envelope
        deviation = math.sqrt(power.watts(self.noise_floor_dbm_hz) * sample_rate / 2)
        generator = np.random.default_rng(seed)
        noise = generator.normal(0, deviation, (2,) + envelope.shape)
        return output + noise[0] + 1j * noise[1]

    def share_above_range(self, envelope):
        """Share of envelope samples whose input power lies above the fitted range."""
        top = power.watts(self.input_range_dbm[1])
        return float(np.mean(np.abs(np.asarray(envelope)) ** 2 > top))

    def describe(self):
        low, high = self.input_range_dbm
        lines = [f"AM-AM: {self.amam.describe()}",
                 f"AM-PM: {self.ampm.describe()}",
                 "A is the input amplitude in sqrt(W), P = A^2 in W, b = g(A) exp(j phi) a + n",
                 f"fitted from {low:g} to {high:g} dBm input, rms gain error "
                 f"{self.amam.rms_error_db:.4f} dB, largest {self.amam.max_error_db:.4f} dB"]
        if self.form_errors_db:
            others = ", ".join(f"{name} {value:.4f} dB" for name, value in self.form_errors_db.items())
            lines.append(f"rms gain error of each form at points kept out of its fit: {others}")
        lines += [f"output noise floor {self.noise_floor_dbm_hz:.2f} dBm/Hz",
                  f"noise figure {self.noise_figure_db:.2f} dB (estimate from .noise)"]
        return "\n".join(lines)


def fit_model(points, noise_floor_dbm_hz=math.nan, noise_figure_db=math.nan, form=None):
    """Fit the AM-AM form given, or else the one that best predicts points kept out of its fit.

    Every form's held_out_error_db is returned, by name, either way. The
    choice goes by that error rather than by the error at the fitted points,
    which a table would always win with zero.
    """
    errors = {candidate.name: held_out_error_db(candidate, points) for candidate in FORMS}
    if form is None:
        form = min(FORMS, key=lambda candidate: errors[candidate.name])
    model = Model(form.fit(points), PhaseCurve.fit(points),
                  (float(points.input_dbm[0]), float(points.input_dbm[-1])),
                  noise_floor_dbm_hz, noise_figure_db, errors)
    return model, errors
