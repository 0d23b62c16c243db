import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

COLUMNS = ("part", "temp_c", "ref_code", "tmp_code", "vref_v", "vtemp_v")

_NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)", re.IGNORECASE)
_INTEGER = re.compile(r"[+-]?\d+")


class TrimReject(ValueError):
    """The part is rejected. The message gives the reason."""


class CodeOutOfRange(TrimReject):
    def __init__(self, codes, message):
        super().__init__(message)
        self.codes = codes


@dataclass(frozen=True)
class Reading:
    part: str
    temp_c: float
    ref_code: int
    tmp_code: int
    vref_v: float
    vtemp_v: float
    line: int = field(default=0, compare=False)

    def where(self):
        return f"reading on line {self.line}" if self.line else f"reading at {self.temp_c:g} C"


@dataclass(frozen=True)
class Chords:
    temp_cold_c: float
    temp_hot_c: float
    ref_code: int
    tmp_code: int
    vref_slope: float
    vtemp_slope: float
    vtemp_scale: float


@dataclass(frozen=True)
class Codes:
    ref_code: int
    tmp_code: int
    ref_exact: float
    tmp_exact: float
    ref_clamped: bool
    tmp_clamped: bool
    ref_margin: int
    tmp_margin: int
    margin_ok: bool
    target_slope: float
    vref_step: float
    shape_index: float
    chords: Chords

    @property
    def clamped(self):
        return self.ref_clamped or self.tmp_clamped


@dataclass(frozen=True)
class Verification:
    codes: Codes
    chords: Chords
    vref_target: float
    vref_error_steps: float
    vtemp_nominal: float
    vtemp_error_steps: float
    v0: float


# measurement files

def parse_measurements(text, source="<text>", part=None):
    """Parse measurement CSV text into readings of one part."""
    # spreadsheets often save UTF-8 with a byte-order mark, which is no part of the first column's name
    text = text.removeprefix("\ufeff")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise TrimReject(f"{source}: no header line and no readings")

    header_number, header_line = lines[0]
    header = [name.strip() for name in next(csv.reader([header_line]))]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TrimReject(f"{source} line {header_number}: header lacks column(s) {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise TrimReject(f"{source} line {header_number}: header repeats a column")
    index = {name: header.index(name) for name in COLUMNS}

    readings = []
    for number, line in lines[1:]:
        cells = [value.strip() for value in next(csv.reader([line]))]
        if len(cells) != len(header):
            raise TrimReject(
                f"{source} line {number}: {len(cells)} fields, header has {len(header)}")
        values = {name: cells[index[name]] for name in COLUMNS}
        readings.append(Reading(
            part=_text(values["part"], "part", source, number),
            temp_c=_float(values["temp_c"], "temp_c", source, number),
            ref_code=_int(values["ref_code"], "ref_code", source, number),
            tmp_code=_int(values["tmp_code"], "tmp_code", source, number),
            vref_v=_float(values["vref_v"], "vref_v", source, number),
            vtemp_v=_float(values["vtemp_v"], "vtemp_v", source, number),
            line=number,
        ))
    if not readings:
        raise TrimReject(f"{source}: no readings after the header")

    parts = list(dict.fromkeys(reading.part for reading in readings))
    if part is None:
        if len(parts) > 1:
            raise TrimReject(
                f"{source}: holds parts {', '.join(parts)}, select one with --part")
        return readings
    if part not in parts:
        raise TrimReject(f"{source}: no readings for part {part}")
    return [reading for reading in readings if reading.part == part]


def read_measurements(path, part=None):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TrimReject(f"cannot read {path}: {error}") from error
    return parse_measurements(text, str(path), part)


def _text(value, name, source, number):
    if not value:
        raise TrimReject(f"{source} line {number}: {name} is empty")
    return value


def _float(value, name, source, number):
    if not value:
        raise TrimReject(f"{source} line {number}: {name} is missing")
    if not _NUMBER.fullmatch(value):
        raise TrimReject(f"{source} line {number}: {name} is not a number ({value!r})")
    return float(value)


def _int(value, name, source, number):
    if not value:
        raise TrimReject(f"{source} line {number}: {name} is missing")
    if not _INTEGER.fullmatch(value):
        raise TrimReject(f"{source} line {number}: {name} is not an integer code ({value!r})")
    return int(value)


# input checks

def split_rows(readings, constants):
    """Split one part's readings into the mid-code pair and the verification rows.

    When the trimmed codes are themselves the mid codes, the verification pair
    must follow the mid-code pair in the file.
    """
    mid = constants.mid_code
    at_mid = [reading for reading in readings if (reading.ref_code, reading.tmp_code) == (mid, mid)]
    others = [reading for reading in readings if (reading.ref_code, reading.tmp_code) != (mid, mid)]
    # a stable part can repeat its mid-code readings exactly, so the pairs are split by order alone
    if not others and len(at_mid) == 4:
        return at_mid[:2], at_mid[2:]
    return at_mid, others


def check_pair(readings, constants, label):
    """Check one two-temperature measurement and return its chords."""
    readings = list(readings)
    for reading in readings:
        for name in ("temp_c", "vref_v", "vtemp_v"):
            value = getattr(reading, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimReject(f"{label} {reading.where()}: {name} is not finite ({value!r})")

    if len(set(readings)) < len(readings):
        raise TrimReject(f"{label} readings contain a duplicate row")
    if len(readings) < 2:
        raise TrimReject(
            f"missing {label} reading: {len(readings)} found, one at each set point needed")
    if len(readings) > 2:
        raise TrimReject(f"{len(readings)} {label} readings, exactly two needed")

    first, second = readings
    if (first.ref_code, first.tmp_code) != (second.ref_code, second.tmp_code):
        raise TrimReject(f"the two {label} readings carry different codes")
    if first.temp_c == second.temp_c:
        raise TrimReject(f"{label} readings share the temperature {first.temp_c:g} C")

    cold, hot = sorted(readings, key=lambda reading: reading.temp_c)
    cold_set, hot_set = constants.set_points_c
    tolerance = constants.temp_tolerance_k
    for reading, set_point in ((cold, cold_set), (hot, hot_set)):
        if abs(reading.temp_c - set_point) > tolerance:
            raise TrimReject(
                f"{label} temperatures {cold.temp_c:g} C and {hot.temp_c:g} C are not within "
                f"{tolerance:g} K of the set points {cold_set:g} C and {hot_set:g} C")
    span = hot.temp_c - cold.temp_c
    if span < constants.min_separation_k:
        raise TrimReject(
            f"{label} temperatures are {span:g} K apart, at least "
            f"{constants.min_separation_k:g} K needed")

    for reading in readings:
        if not constants.vref_min_v <= reading.vref_v <= constants.vref_max_v:
            raise TrimReject(
                f"{label} {reading.where()}: VREF {reading.vref_v:g} V is outside "
                f"{constants.vref_min_v:g} to {constants.vref_max_v:g} V")

    vref_slope = (hot.vref_v - cold.vref_v) / span
    vtemp_slope = (hot.vtemp_v - cold.vtemp_v) / span
    if vtemp_slope <= 0:
        raise TrimReject(
            f"{label} VTEMP chord slope {vtemp_slope * 1e3:.4g} mV/K is not positive")
    scale = vtemp_slope * span / float(constants.h(hot.temp_c) - constants.h(cold.temp_c))
    deviation = scale / constants.s_tmp - 1
    if abs(deviation) > constants.vtemp_slope_tolerance:
        raise TrimReject(
            f"{label} VTEMP scale {scale * 1e3:.4g} mV/K is {deviation:+.0%} from nominal "
            f"{constants.s_tmp * 1e3:.4g} mV/K (limit {constants.vtemp_slope_tolerance:.0%})")

    return Chords(cold.temp_c, hot.temp_c, first.ref_code, first.tmp_code,
                  vref_slope, vtemp_slope, scale)


# codes

def target_slope(temp_cold_c, temp_hot_c, constants, shape_index=None):
    """VREF chord slope aimed at, corrected for curvature at the recorded temperatures.

    With a shape index the target also follows the part's own curve: the rhigh segment bends a
    part on the wcs side of the resistors more than one on the bcs side, and the box-optimal
    chord moves with it.
    """
    target = constants.s_ref + constants.kappa * (
        (temp_cold_c + temp_hot_c) - sum(constants.set_points_c))
    if shape_index is not None:
        target += constants.s_ref_shape * (constants.clamp_shape(shape_index) - constants.shape_center)
    return target


def vtemp_scale(chords, constants, shape_index):
    """VTEMP scale in V/K of one pair, through the part's own curve."""
    cold, hot = chords.temp_cold_c, chords.temp_hot_c
    span = float(constants.h(hot, shape_index) - constants.h(cold, shape_index))
    return chords.vtemp_slope * (hot - cold) / span


def _round(value):
    return math.floor(value + 0.5)


def compute_codes(readings, constants):
    """Both trim codes from the mid-code pair. Raises CodeOutOfRange on a clamped code."""
    mid = constants.mid_code
    for reading in readings:
        if (reading.ref_code, reading.tmp_code) != (mid, mid):
            raise TrimReject(
                f"{reading.where()} is at codes {reading.ref_code}/{reading.tmp_code}, "
                f"the trim measurement needs {mid}/{mid}")
    chords = check_pair(readings, constants, "mid-code")

    step = constants.c_r * chords.vtemp_slope
    nominal = target_slope(chords.temp_cold_c, chords.temp_hot_c, constants)

    # the unrounded VREF code at the nominal target is the part's shape index. A VGS offset between
    # m1 and m2 moves it only through I1, where the ratio of the two VTEMP readings follows the
    # offset itself
    shape_index = constants.clamp_shape(mid + (nominal - chords.vref_slope) / step)
    target = target_slope(chords.temp_cold_c, chords.temp_hot_c, constants, shape_index)
    ref_exact = mid + (target - chords.vref_slope) / step
    tmp_exact = (constants.s_tmp / vtemp_scale(chords, constants, shape_index)
                 - constants.a0) / constants.a1

    low, high = constants.code_min, constants.code_max
    ref_code = min(max(_round(ref_exact), low), high)
    tmp_code = min(max(_round(tmp_exact), low), high)
    ref_margin = min(ref_code - low, high - ref_code)
    tmp_margin = min(tmp_code - low, high - tmp_code)
    codes = Codes(
        ref_code=ref_code,
        tmp_code=tmp_code,
        ref_exact=ref_exact,
        tmp_exact=tmp_exact,
        ref_clamped=_round(ref_exact) != ref_code,
        tmp_clamped=_round(tmp_exact) != tmp_code,
        ref_margin=ref_margin,
        tmp_margin=tmp_margin,
        margin_ok=min(ref_margin, tmp_margin) >= constants.margin_codes,
        target_slope=target,
        vref_step=step,
        shape_index=shape_index,
        chords=chords,
    )

    if codes.clamped:
        problems = []
        if codes.ref_clamped:
            problems.append(f"VREF code {ref_exact:.1f} clamped to {ref_code}")
        if codes.tmp_clamped:
            problems.append(f"VTEMP code {tmp_exact:.1f} clamped to {tmp_code}")
        raise CodeOutOfRange(codes, f"code out of range: {', '.join(problems)}")
    return codes


# verification and readout

def verify(mid_readings, verify_readings, constants):
    """Compute the codes, then check the verification pair taken at those codes."""
    codes = compute_codes(mid_readings, constants)
    verify_readings = list(verify_readings)
    for reading in verify_readings:
        if (reading.ref_code, reading.tmp_code) != (codes.ref_code, codes.tmp_code):
            raise TrimReject(
                f"verification {reading.where()} is at codes {reading.ref_code}/"
                f"{reading.tmp_code}, the trim gave {codes.ref_code}/{codes.tmp_code}")
    chords = check_pair(verify_readings, constants, "verification")
    cold, hot = chords.temp_cold_c, chords.temp_hot_c
    shape = codes.shape_index

    vref_target = target_slope(cold, hot, constants, shape)
    vref_error = (chords.vref_slope - vref_target) / abs(codes.vref_step)
    if abs(vref_error) > constants.verify_steps:
        raise TrimReject(
            f"verification VREF chord {chords.vref_slope * 1e6:.2f} uV/K is "
            f"{vref_error:+.2f} code steps from its target {vref_target * 1e6:.2f} uV/K "
            f"(limit {constants.verify_steps:g})")

    span = float(constants.h(hot, shape) - constants.h(cold, shape))
    vtemp_nominal = constants.s_tmp * span / (hot - cold)
    vtemp_error = (chords.vtemp_slope - vtemp_nominal) / abs(constants.a1 * constants.s_tmp)
    if abs(vtemp_error) > constants.verify_steps:
        raise TrimReject(
            f"verification VTEMP chord {chords.vtemp_slope * 1e3:.4f} mV/K is "
            f"{vtemp_error:+.2f} code steps from nominal {vtemp_nominal * 1e3:.4f} mV/K "
            f"(limit {constants.verify_steps:g})")

    temps = [reading.temp_c for reading in verify_readings]
    vtemps = [reading.vtemp_v for reading in verify_readings]
    return Verification(
        codes=codes,
        chords=chords,
        vref_target=vref_target,
        vref_error_steps=vref_error,
        vtemp_nominal=vtemp_nominal,
        vtemp_error_steps=vtemp_error,
        v0=fit_offset(temps, vtemps, constants, shape),
    )


def _check_shape(shape_index, what):
    number = isinstance(shape_index, (int, float)) and not isinstance(shape_index, bool)
    if not number or not math.isfinite(shape_index):
        raise TrimReject(f"{what} got the shape index {shape_index!r}, not a finite number")


def fit_offset(temps_c, vtemps_v, constants, shape_index):
    """VTEMP offset V0 fitted to trimmed readings: mean of VTEMP - S_tmp * h(T) on the part's curve."""
    temps = np.asarray(temps_c, dtype=float)
    vtemps = np.asarray(vtemps_v, dtype=float)
    if temps.shape != vtemps.shape or temps.size == 0:
        raise TrimReject("offset fit needs equal, non-empty lists of temperatures and VTEMP readings")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vtemps))):
        raise TrimReject("offset fit got a reading that is not finite")
    _check_shape(shape_index, "offset fit")
    return float(np.mean(vtemps - constants.s_tmp * constants.h(temps, shape_index)))


def read_temperature(vtemp, v0, constants, shape_index):
    """Temperature in C from VTEMP of a trimmed part, through the inverse of the part's curve."""
    vtemp = np.asarray(vtemp, dtype=float)
    if not (np.all(np.isfinite(vtemp)) and math.isfinite(v0)):
        raise TrimReject("temperature readout got a value that is not finite")
    _check_shape(shape_index, "temperature readout")
    return constants.h_inverse((vtemp - v0) / constants.s_tmp, shape_index)
