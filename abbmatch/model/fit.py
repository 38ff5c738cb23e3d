# ----------------------------------------------------------------------
# fit.py  Compact device expressions fitted to ngspice
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from .characterise import CAP_BIAS, FIT_GEOMETRIES, GEOMETRIES, VDS, VGS, VSB

BOLTZMANN_OVER_Q = 8.617333e-5
PHI = 0.85
FLOOR_PER_SQUARE = 1e-8
EVALUATIONS = 4000
STRONG_WEIGHT = 3.0

# name, start, lower, upper
CURRENT_PARAMETERS = (
    ("vt0",   0.35,  0.05,  0.9),
    ("gamma", 0.30,  0.0,   1.5),
    ("k",     5e-5,  1e-7,  1e-2),
    ("alpha", 1.60,  0.8,   2.6),
    ("n",     1.40,  1.0,   2.5),
    ("lam",   0.05,  0.0,   1.0),
    ("kv",    0.80,  0.05,  3.0),
    ("m",     2.00,  0.8,   6.0),
    ("dl",    0.0,  -0.3,   0.1),
    ("dw",    0.0,  -0.1,   0.1),
    ("vtl",   0.0,  -0.05,  0.05),
    ("vtw",   0.0,  -0.05,  0.05),
    ("eta",   0.05,  0.0,   0.3),
    ("theta", 0.2,   0.0,   3.0),
    ("vsat",  0.0,   0.0,   20.0),
)


class FitError(Exception):
    pass


@dataclass
class DeviceFit:
    """Fitted expressions of one device at one corner. W and L in um, voltages as magnitudes."""

    device: str
    corner: str
    temp: float
    vdd: float
    current: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    drain_off: dict = field(default_factory=dict)
    drain_on: dict = field(default_factory=dict)
    widths: tuple = ()
    lengths: tuple = ()
    shift: tuple = ()
    scale: tuple = ()

    @property
    def thermal(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)

    def geometry(self, w, l):
        """Threshold shift (V) and current scale of a geometry, interpolated in log W and log L."""
        if not self.widths:
            return 0.0, 1.0
        x = np.interp(np.log(w), np.log(self.widths), np.arange(len(self.widths)))
        y = np.interp(np.log(l), np.log(self.lengths), np.arange(len(self.lengths)))
        values = []
        for table in (np.array(self.shift), np.array(self.scale)):
            i, j = min(int(x), len(self.widths) - 2), min(int(y), len(self.lengths) - 2)
            fx, fy = x - i, y - j
            values.append(float(table[i, j] * (1 - fx) * (1 - fy) + table[i + 1, j] * fx * (1 - fy)
                                + table[i, j + 1] * (1 - fx) * fy + table[i + 1, j + 1] * fx * fy))
        return values[0], values[1]

    def vt(self, vsb, w, l, vds=0.0):
        """Threshold magnitude in V, with body effect, length and width terms and drain lowering."""
        p = self.current
        vsb = np.maximum(vsb, -0.2)
        return (p["vt0"] + p["gamma"] * (np.sqrt(PHI + vsb) - np.sqrt(PHI)) - p["vtl"] / l + p["vtw"] / w
                - p["eta"] * (0.13 / l) * np.maximum(vds, 0.0) + self.geometry(w, l)[0])

    def id(self, vgs, vds, vsb, w, l):
        """Drain current magnitude in A."""
        return self.geometry(w, l)[1] * self.compact(vgs, vds, vsb, w, l)

    def compact(self, vgs, vds, vsb, w, l):
        p = self.current
        slope = 2 * p["n"] * self.thermal
        overdrive = slope * np.logaddexp(0.0, (vgs - self.vt(vsb, w, l, vds)) / slope)
        length = l - p["dl"]
        saturation = (p["k"] * ((w - p["dw"]) / length) * overdrive ** p["alpha"]
                      / (1 + p["theta"] * overdrive + p["vsat"] * overdrive * 0.13 / length))
        knee = p["kv"] * overdrive ** (p["alpha"] / 2) + 2 * self.thermal
        ratio = np.maximum(vds, 0.0) / knee
        shape = ratio / (1 + ratio ** p["m"]) ** (1 / p["m"])
        return saturation * (1 + p["lam"] * np.maximum(vds, 0.0)) * shape

    def gate_cap(self, w, l):
        """Gate capacitance in F, averaged over 0 to VDD with source, drain and bulk grounded."""
        return w * l * self.gate["area"] + w * self.gate["edge"]

    def drain_cap(self, w, l, on):
        """Drain capacitance in F, averaged over 0 to VDD, with the gate off (0) or on (VDD)."""
        table = self.drain_on if on else self.drain_off
        return w * table["width"] + w * l * table["area"] + table["fixed"]

    def as_table(self):
        return {"temp": self.temp, "vdd": self.vdd, "current": self.current, "gate": self.gate,
                "drain_off": self.drain_off, "drain_on": self.drain_on,
                "geometry": {"widths": list(self.widths), "lengths": list(self.lengths),
                             "shift": [list(row) for row in self.shift], "scale": [list(row) for row in self.scale]}}

    @classmethod
    def from_table(cls, device, corner, table):
        missing = [name for name, *_ in CURRENT_PARAMETERS if name not in table.get("current", {})]
        missing += [f"gate.{name}" for name in ("area", "edge") if name not in table.get("gate", {})]
        for state in ("drain_off", "drain_on"):
            missing += [f"{state}.{name}" for name in ("width", "area", "fixed") if name not in table.get(state, {})]
        if missing:
            raise FitError(f"the fit of {device} at {corner} lacks {', '.join(missing)}")
        try:
            geometry = table["geometry"]
            return cls(device, corner, float(table["temp"]), float(table["vdd"]),
                       {key: float(value) for key, value in table["current"].items()},
                       {key: float(value) for key, value in table["gate"].items()},
                       {key: float(value) for key, value in table["drain_off"].items()},
                       {key: float(value) for key, value in table["drain_on"].items()},
                       tuple(float(value) for value in geometry["widths"]),
                       tuple(float(value) for value in geometry["lengths"]),
                       tuple(tuple(float(value) for value in row) for row in geometry["shift"]),
                       tuple(tuple(float(value) for value in row) for row in geometry["scale"]))
        except (KeyError, TypeError, ValueError) as problem:
            raise FitError(f"the fit of {device} at {corner} is incomplete: {problem}") from problem


# ----------------------------------------------------------------------
# Grid views
# ----------------------------------------------------------------------
def grid(index):
    w, l = GEOMETRIES[index]
    vsb, vds, vgs = np.meshgrid(np.array(VSB), VDS, VGS, indexing="ij")
    return w, l, vgs, vds, vsb


def averaged(values, vdd):
    """Average of C(V) over 0 to vdd, from the bias grid."""
    stop = vdd
    points = np.append(CAP_BIAS[CAP_BIAS < stop], stop)
    sampled = np.interp(points, CAP_BIAS, values)
    return np.trapezoid(sampled, points) / stop


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------
def fit_current(data, temp, vdd):
    names = [entry[0] for entry in CURRENT_PARAMETERS]
    start = np.array([entry[1] for entry in CURRENT_PARAMETERS])
    lower = np.array([entry[2] for entry in CURRENT_PARAMETERS])
    upper = np.array([entry[3] for entry in CURRENT_PARAMETERS])
    trial = DeviceFit(data.device, data.corner, temp, vdd)
    indices = [GEOMETRIES.index(geometry) for geometry in FIT_GEOMETRIES]
    views = [grid(index) for index in indices]

    def residuals(values):
        trial.current = dict(zip(names, values))
        parts = []
        for index, (w, l, vgs, vds, vsb) in zip(indices, views):
            measured = data.current[index]
            floor = FLOOR_PER_SQUARE * w / l
            parts.append(((trial.id(vgs, vds, vsb, w, l) - measured) / (measured + floor)).ravel())
        return np.concatenate(parts)

    result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", max_nfev=EVALUATIONS,
                           method="trf")
    if not np.all(np.isfinite(result.x)):
        raise FitError(f"the current fit of {data.device} at {data.corner} did not converge")
    return dict(zip(names, (float(value) for value in result.x)))


def fit_geometries(fitted, data):
    """Per fitted geometry, the threshold shift and current scale that best match its own data.

    Only points within the corner's supply count, and strong inversion counts three times, so
    that the table serves the stack and precharge currents first.
    """
    widths = sorted({w for w, _ in FIT_GEOMETRIES})
    lengths = sorted({l for _, l in FIT_GEOMETRIES})
    shift = np.zeros((len(widths), len(lengths)))
    scale = np.ones((len(widths), len(lengths)))
    base = dict(fitted.current)
    for i, w in enumerate(widths):
        for j, l in enumerate(lengths):
            index = GEOMETRIES.index((w, l))
            _, _, vgs, vds, vsb = grid(index)
            measured = data.current[index]
            floor = FLOOR_PER_SQUARE * w / l
            within = (vgs <= fitted.vdd + 1e-9) & (vds <= fitted.vdd + 1e-9)
            weight = np.where(vgs - fitted.vt(vsb, w, l) > 0.1, STRONG_WEIGHT, 1.0)

            def residuals(values):
                fitted.current = dict(base, vt0=base["vt0"] + values[0])
                error = (values[1] * fitted.compact(vgs, vds, vsb, w, l) - measured) / (measured + floor)
                return (error * weight)[within]

            result = least_squares(residuals, [0.0, 1.0], bounds=([-0.2, 0.3], [0.2, 3.0]), max_nfev=200)
            shift[i, j], scale[i, j] = result.x
    fitted.current = base
    fitted.widths, fitted.lengths = tuple(widths), tuple(lengths)
    fitted.shift = tuple(tuple(float(value) for value in row) for row in shift)
    fitted.scale = tuple(tuple(float(value) for value in row) for row in scale)


def fit_linear(columns, target):
    solution, *_ = np.linalg.lstsq(np.array(columns).T, np.array(target), rcond=None)
    return solution


def fit_capacitances(data, vdd):
    indices = [GEOMETRIES.index(geometry) for geometry in FIT_GEOMETRIES]
    widths = np.array([FIT_GEOMETRIES[n][0] for n in range(len(indices))])
    lengths = np.array([FIT_GEOMETRIES[n][1] for n in range(len(indices))])
    gate = [averaged(data.gate[index], vdd) for index in indices]
    area, edge = fit_linear([widths * lengths, widths], gate)
    tables = {"gate": {"area": float(area), "edge": float(edge)}}
    for state in ("drain_off", "drain_on"):
        values = [averaged(getattr(data, state)[index], vdd) for index in indices]
        width, per_area, fixed = fit_linear([widths, widths * lengths, np.ones_like(widths)], values)
        tables[state] = {"width": float(width), "area": float(per_area), "fixed": float(fixed)}
    return tables


def fit_device(data, temp, vdd):
    fitted = DeviceFit(data.device, data.corner, temp, vdd)
    fitted.current = fit_current(data, temp, vdd)
    fit_geometries(fitted, data)
    tables = fit_capacitances(data, vdd)
    fitted.gate, fitted.drain_off, fitted.drain_on = tables["gate"], tables["drain_off"], tables["drain_on"]
    return fitted


# ----------------------------------------------------------------------
# Errors on held-out and fitted points
# ----------------------------------------------------------------------
def current_errors(fitted, data, geometries, vdd):
    """Relative errors of the drain current where |Vgs| and |Vds| lie within the corner's supply
    and the current is at least the floor, in strong inversion (Vgs - Vt above 0.1 V)."""
    errors = []
    for geometry in geometries:
        index = GEOMETRIES.index(geometry)
        w, l, vgs, vds, vsb = grid(index)
        measured = data.current[index]
        model = fitted.id(vgs, vds, vsb, w, l)
        keep = (vgs <= vdd + 1e-9) & (vds <= vdd + 1e-9) & (vgs - fitted.vt(vsb, w, l) > 0.1)
        errors.append(((model - measured) / measured)[keep])
    return np.concatenate(errors)


def capacitance_errors(fitted, data, geometries, vdd):
    found = {"gate": [], "drain_off": [], "drain_on": []}
    for w, l in geometries:
        index = GEOMETRIES.index((w, l))
        found["gate"].append(fitted.gate_cap(w, l) / averaged(data.gate[index], vdd) - 1)
        found["drain_off"].append(fitted.drain_cap(w, l, False) / averaged(data.drain_off[index], vdd) - 1)
        found["drain_on"].append(fitted.drain_cap(w, l, True) / averaged(data.drain_on[index], vdd) - 1)
    return {key: np.array(value) for key, value in found.items()}
