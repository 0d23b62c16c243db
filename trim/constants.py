import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np


class ConstantsError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    generator: str
    set_points_c: tuple[float, float]
    temp_tolerance_k: float
    min_separation_k: float
    mid_code: int
    code_min: int
    code_max: int
    margin_codes: int
    vref_min_v: float
    vref_max_v: float
    s_ref: float
    s_ref_shape: float
    kappa: float
    c_r: float
    a0: float
    a1: float
    s_tmp: float
    h_temps_c: tuple[float, ...]
    h_values_k: tuple[float, ...]
    shape_center: float
    shape_range: tuple[float, float]
    shape_above_k: tuple[float, ...]
    shape_below_k: tuple[float, ...]
    vtemp_slope_tolerance: float
    verify_steps: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            for number in values:
                if isinstance(number, (int, float)) and not math.isfinite(number):
                    raise ConstantsError(f"{item.name} is not finite")

        cold, hot = self.set_points_c
        if not hot > cold:
            raise ConstantsError("set_points_c must be increasing")
        if self.temp_tolerance_k <= 0 or self.min_separation_k <= 0:
            raise ConstantsError("temperature tolerance and separation must be positive")
        if not self.code_min < self.mid_code < self.code_max:
            raise ConstantsError("mid_code must lie strictly inside code_min..code_max")
        if self.margin_codes < 0:
            raise ConstantsError("margin_codes must not be negative")
        if not 0 < self.vref_min_v < self.vref_max_v:
            raise ConstantsError("vref window must satisfy 0 < vref_min_v < vref_max_v")
        if self.c_r == 0 or self.a1 == 0:
            raise ConstantsError("c_r and a1 must not be zero")
        if abs(self.a0 + self.mid_code * self.a1 - 1) > 1e-6:
            raise ConstantsError(
                f"a0 + mid_code * a1 must be 1, got {self.a0 + self.mid_code * self.a1:.9f}")
        if self.s_tmp <= 0:
            raise ConstantsError("s_tmp must be positive")
        if not 0 < self.vtemp_slope_tolerance < 1:
            raise ConstantsError("vtemp_slope_tolerance must lie between 0 and 1")
        if self.verify_steps <= 0:
            raise ConstantsError("verify_steps must be positive")

        # nominal curve table
        temps = np.asarray(self.h_temps_c, dtype=float)
        values = np.asarray(self.h_values_k, dtype=float)
        if temps.size != values.size or temps.size < 2:
            raise ConstantsError("h_temps_c and h_values_k must have equal length of at least 2")
        if np.any(np.diff(temps) <= 0):
            raise ConstantsError("h_temps_c must be strictly increasing")
        if np.any(np.diff(values) <= 0):
            raise ConstantsError("h_values_k must be strictly increasing")
        if temps[0] > cold or temps[-1] < hot:
            raise ConstantsError("the h table must cover both set points")
        span = self.h(np.array([cold, hot]))
        if abs(span[0]) > 0.02 or abs(span[1] - (hot - cold)) > 0.02:
            raise ConstantsError(
                f"h must be 0 at {cold:g} C and {hot - cold:g} at {hot:g} C, "
                f"got {span[0]:.4f} and {span[1]:.4f}")

        # shape tables
        low, high = self.shape_range
        if not low <= self.shape_center <= high or not low < high:
            raise ConstantsError("shape_range must be increasing and hold shape_center")
        for name in ("shape_above_k", "shape_below_k"):
            table = np.asarray(getattr(self, name), dtype=float)
            if table.size != temps.size:
                raise ConstantsError(f"{name} must have one value for each of h_temps_c")
            ends = np.interp([cold, hot], temps, table)
            if np.any(np.abs(ends) > 1e-6):
                raise ConstantsError(f"{name} must be 0 at both set points")
        for index in np.linspace(low, high, 65):
            if np.any(np.diff(self.shape_values(index)) <= 0):
                raise ConstantsError(
                    f"h is not strictly increasing at shape index {index:.2f}")

    def shape_values(self, shape_index=None):
        """Table of h in kelvin at h_temps_c for a part's shape index, the nominal one for None."""
        values = np.asarray(self.h_values_k, dtype=float)
        if shape_index is None:
            return values
        above, below = _square_terms(self.clamp_shape(shape_index) - self.shape_center)
        return values + above * np.asarray(self.shape_above_k) + below * np.asarray(self.shape_below_k)

    def clamp_shape(self, shape_index):
        """Shape index held inside the range that the tables were fitted over."""
        if not _is_number(shape_index) or not math.isfinite(shape_index):
            raise ConstantsError(f"shape index {shape_index!r} is not a finite number")
        low, high = self.shape_range
        return min(max(float(shape_index), low), high)

    def h(self, temps_c, shape_index=None):
        """VTEMP curve in kelvin, extrapolated linearly past the table ends."""
        return _interpolate(temps_c, self.h_temps_c, self.shape_values(shape_index))

    def h_inverse(self, values_k, shape_index=None):
        """Temperature in C at which h takes the given values."""
        return _interpolate(values_k, self.shape_values(shape_index), self.h_temps_c)


def _square_terms(offset):
    """Squares of the shape index's distance above and below the nominal one."""
    offset = np.asarray(offset, dtype=float)
    return np.maximum(offset, 0.0) ** 2, np.maximum(-offset, 0.0) ** 2


def _interpolate(x, xp, fp):
    x = np.asarray(x, dtype=float)
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    if np.any(np.diff(xp) <= 0) or np.any(np.diff(fp) <= 0):
        raise ConstantsError("the h table is not strictly increasing")

    y = np.interp(x, xp, fp)
    low_slope = (fp[1] - fp[0]) / (xp[1] - xp[0])
    high_slope = (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    y = np.where(x < xp[0], fp[0] + (x - xp[0]) * low_slope, y)
    y = np.where(x > xp[-1], fp[-1] + (x - xp[-1]) * high_slope, y)
    return y if y.ndim else float(y)


_NUMBER = "number"
_INTEGER = "integer"
_KINDS = {
    "generator": "string",
    "set_points_c": (_NUMBER, 2),
    "temp_tolerance_k": _NUMBER,
    "min_separation_k": _NUMBER,
    "mid_code": _INTEGER,
    "code_min": _INTEGER,
    "code_max": _INTEGER,
    "margin_codes": _INTEGER,
    "vref_min_v": _NUMBER,
    "vref_max_v": _NUMBER,
    "s_ref": _NUMBER,
    "s_ref_shape": _NUMBER,
    "kappa": _NUMBER,
    "c_r": _NUMBER,
    "a0": _NUMBER,
    "a1": _NUMBER,
    "s_tmp": _NUMBER,
    "h_temps_c": (_NUMBER, None),
    "h_values_k": (_NUMBER, None),
    "shape_center": _NUMBER,
    "shape_range": (_NUMBER, 2),
    "shape_above_k": (_NUMBER, None),
    "shape_below_k": (_NUMBER, None),
    "vtemp_slope_tolerance": _NUMBER,
    "verify_steps": _NUMBER,
}


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _convert(key, value, kind):
    if kind == "string":
        if not isinstance(value, str) or not value.strip():
            raise ConstantsError(f"{key} must be a non-empty string")
        return value
    if kind == _INTEGER:
        if not isinstance(value, int) or isinstance(value, bool):
            raise ConstantsError(f"{key} must be an integer, got {value!r}")
        return value
    if kind == _NUMBER:
        if not _is_number(value):
            raise ConstantsError(f"{key} must be a number, got {value!r}")
        return float(value)

    _, length = kind
    if not isinstance(value, list) or not all(_is_number(item) for item in value):
        raise ConstantsError(f"{key} must be a list of numbers")
    if length is not None and len(value) != length:
        raise ConstantsError(f"{key} must hold exactly {length} numbers")
    return tuple(float(item) for item in value)


def from_dict(data):
    """Build Constants from a decoded JSON object, checking every key and type."""
    if not isinstance(data, dict):
        raise ConstantsError("the constants file must hold a JSON object")
    missing = sorted(set(_KINDS) - set(data))
    unknown = sorted(set(data) - set(_KINDS))
    if missing:
        raise ConstantsError(f"missing key(s): {', '.join(missing)}")
    if unknown:
        raise ConstantsError(f"unknown key(s): {', '.join(unknown)}")

    values = {key: _convert(key, data[key], kind) for key, kind in _KINDS.items()}
    return Constants(**values)


def load(path):
    """Read the datasheet constants from a JSON file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConstantsError(f"cannot read {path}: {error.strerror}") from error
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise ConstantsError(f"{path}: not valid JSON ({error})") from error
    except ConstantsError as error:
        raise ConstantsError(f"{path}: {error}") from None
    try:
        return from_dict(data)
    except ConstantsError as error:
        raise ConstantsError(f"{path}: {error}") from None


def _reject_constant(name):
    raise ConstantsError(f"{name} is not allowed in the constants file")


def fit_shape(offsets, deviations):
    """Tables of h per square of the shape index above and below the nominal one, by least squares.

    offsets holds each sweep's shape index less the nominal one, and deviations
    its normalized VTEMP curve less the nominal curve, one row a sweep.
    """
    offsets = np.asarray(offsets, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if offsets.ndim != 1 or deviations.ndim != 2 or deviations.shape[0] != offsets.size:
        raise ConstantsError("shape fit needs one row of deviations for each shape index")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(deviations))):
        raise ConstantsError("shape fit got a value that is not finite")
    if not (np.any(offsets > 0) and np.any(offsets < 0)):
        raise ConstantsError("shape fit needs sweeps on both sides of the nominal shape index")
    design = np.column_stack(_square_terms(offsets))
    tables, *_ = np.linalg.lstsq(design, deviations, rcond=None)
    return tables[0], tables[1]


def fit_target_shape(offsets, chord_shifts):
    """Change of the VREF target chord per code of shape index, by least squares through the origin.

    offsets holds each sweep's shape index less the nominal one, and chord_shifts the chord of its
    box-optimal setting less the nominal target.
    """
    offsets = np.asarray(offsets, dtype=float)
    shifts = np.asarray(chord_shifts, dtype=float)
    if offsets.ndim != 1 or shifts.shape != offsets.shape:
        raise ConstantsError("target fit needs one chord shift for each shape index")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shifts))):
        raise ConstantsError("target fit got a value that is not finite")
    if not (np.any(offsets > 0) and np.any(offsets < 0)):
        raise ConstantsError("target fit needs sweeps on both sides of the nominal shape index")
    return float(offsets @ shifts / (offsets @ offsets))
