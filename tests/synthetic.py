import json
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from trim.constants import fit_shape, from_dict
from trim.procedure import COLUMNS, Reading, compute_codes

KELVIN = 273.15
EXPONENT = 1.8
# a synthetic process: VTEMP grows as T^e, and e leaves EXPONENT with the square of the unrounded
# VREF code's distance from the mid code, faster above it, as the corners move both in the macro
SQUARE_ABOVE = -1.0 / 256.0
SQUARE_BELOW = 1.0 / 512.0
SHAPE_INDICES = (16.0, 8.0, 12.0, 20.0, 24.0)
SET_POINTS = (27.0, 125.0)
GRID = np.linspace(-40.0, 125.0, 331)
DATASHEET = Path(__file__).with_name("cases") / "datasheet_synthetic.json"


@dataclass(frozen=True)
class Part:
    name: str = "nominal"
    dv0: float = 0.05
    exponent: float = EXPONENT
    vb0: float = 0.2
    vb1: float = -5.84e-4
    vb2: float = -1.3e-6
    r0: float = 1.6
    dr: float = 0.025
    g16: float = 4.0
    a0: float = 0.76
    a1: float = 0.015
    offset: float = 0.0

    def dv(self, temp_c):
        """VGS2 - VGS1, with offset standing for a threshold difference between m1 and m2."""
        scaled = ((np.asarray(temp_c, dtype=float) + KELVIN) / 300.15) ** self.exponent
        return self.dv0 * scaled + self.offset

    def vb(self, temp_c):
        offset = np.asarray(temp_c, dtype=float) - 27.0
        return self.vb0 + self.vb1 * offset + self.vb2 * offset**2

    def ratio(self, ref_code):
        return self.r0 + ref_code * self.dr

    def gain(self, tmp_code):
        return self.g16 * (self.a0 + self.a1 * tmp_code)

    def vref(self, temp_c, ref_code):
        return self.vb(temp_c) + self.ratio(ref_code) * self.dv(temp_c)

    def vtemp(self, temp_c, tmp_code):
        return self.gain(tmp_code) * self.dv(temp_c)

    def taps(self, temps_c):
        """VREF of every code, code x temperature."""
        return np.array([self.vref(temps_c, code) for code in range(32)])

    def readings(self, temps_c, ref_code=16, tmp_code=16):
        return [
            Reading(self.name, float(temp), ref_code, tmp_code,
                    float(self.vref(temp, ref_code)), float(self.vtemp(temp, tmp_code)))
            for temp in temps_c
        ]


NOMINAL = Part()


def chord(function, temp_cold, temp_hot):
    return float((function(temp_hot) - function(temp_cold)) / (temp_hot - temp_cold))


def box_error(volts):
    return (volts.max() - volts.min()) / volts.mean()


def box_optimal_ratio(part):
    """Tap ratio (continuous) with the smallest box error, by golden-section search."""
    low, high = part.ratio(-10), part.ratio(41)
    golden = (5**0.5 - 1) / 2
    for _ in range(200):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if box_error(part.vb(GRID) + left * part.dv(GRID)) < box_error(part.vb(GRID) + right * part.dv(GRID)):
            high = right
        else:
            low = left
    return (low + high) / 2


def nominal_h(temps_c, part=NOMINAL):
    cold, hot = SET_POINTS
    dv = part.dv
    return (hot - cold) * (dv(temps_c) - dv(cold)) / (dv(hot) - dv(cold))


def table_temps():
    return np.union1d(np.arange(-40.0, 126.0, 5.0), SET_POINTS)


def datasheet_dict(part=NOMINAL):
    return json.loads(datasheet_json(part))


@lru_cache(maxsize=None)
def base_sheet(part=NOMINAL):
    """Datasheet of the nominal part with flat shape tables."""
    cold, hot = SET_POINTS
    ratio = box_optimal_ratio(part)
    s_ref = chord(lambda temp: part.vb(temp) + ratio * part.dv(temp), cold, hot)
    kappa = float(np.polyfit(GRID, part.vref(GRID, 16), 2)[0])
    s_tmp = chord(lambda temp: part.vtemp(temp, 16), cold, hot)
    table = table_temps()
    return {
        "generator": "written for the tests from the synthetic part in tests/synthetic.py "
                     "(python -m tests.synthetic)",
        "set_points_c": list(SET_POINTS),
        "temp_tolerance_k": 2.0,
        "min_separation_k": 50.0,
        "mid_code": 16,
        "code_min": 0,
        "code_max": 31,
        "margin_codes": 3,
        "vref_min_v": 0.2,
        "vref_max_v": 0.5,
        "s_ref": round(s_ref, 12),
        "s_ref_shape": 0.0,
        "kappa": round(kappa, 15),
        "c_r": part.dr / part.g16,
        "a0": part.a0,
        "a1": part.a1,
        "s_tmp": round(s_tmp, 12),
        "h_temps_c": [float(temp) for temp in table],
        "h_values_k": [round(float(value), 9) for value in nominal_h(table, part)],
        "shape_center": 16.0,
        "shape_range": [0.0, 31.0],
        "shape_above_k": [0.0] * table.size,
        "shape_below_k": [0.0] * table.size,
        "vtemp_slope_tolerance": 0.30,
        "verify_steps": 1.0,
    }


def process_exponent(index):
    offset = index - 16.0
    return EXPONENT + (SQUARE_ABOVE if offset > 0 else SQUARE_BELOW) * offset**2


def process_part(name, ref_code, tmp_code, ref_offset=0.0, tmp_offset=0.0, **changes):
    """Like make_part, with the exponent that the synthetic process gives its VREF code."""
    base = replace(NOMINAL, exponent=process_exponent(ref_code + ref_offset), **changes)
    return make_part(name, ref_code, tmp_code, ref_offset, tmp_offset, base=base)


def shape_part(name, index, **changes):
    """A part of the synthetic process at an unrounded VREF code, its VTEMP code exactly at mid code."""
    return process_part(name, 16, 16, index - 16.0, **changes)


def shape_deviation(part):
    return nominal_h(table_temps(), part) - nominal_h(table_temps())


@lru_cache(maxsize=None)
def datasheet_json(part=NOMINAL):
    """Datasheet with shape tables fitted to the corners of the synthetic process, as the
    generator fits them to the macro's corner sweeps."""
    sheet = base_sheet(part)
    provisional = from_dict(sheet)
    corners = [shape_part(f"c{index:g}", index) for index in SHAPE_INDICES]
    indices = [compute_codes(corner.readings(SET_POINTS), provisional).shape_index for corner in corners]
    center = indices[0]
    above, below = fit_shape(np.array(indices) - center, [shape_deviation(corner) for corner in corners])
    sheet = dict(sheet)
    sheet.update(
        shape_center=round(center, 9),
        shape_range=[round(min(indices), 9), round(max(indices), 9)],
        shape_above_k=[round(float(value), 12) for value in above],
        shape_below_k=[round(float(value), 12) for value in below],
    )
    return json.dumps(sheet, indent=2) + "\n"


def make_part(name, ref_code, tmp_code, ref_offset=0.0, tmp_offset=0.0, base=NOMINAL):
    """A part whose exact codes are ref_code + ref_offset and tmp_code + tmp_offset.

    The VTEMP scale is set through dv0 and the VREF chord through the linear
    term of Vb, because the resistor ratios are design constants.
    """
    sheet = base_sheet()
    cold, hot = SET_POINTS

    scale = sheet["s_tmp"] / (base.a0 + base.a1 * (tmp_code + tmp_offset))
    unit_chord = base.g16 * chord(replace(base, dv0=1.0).dv, cold, hot)
    part = replace(base, name=name, dv0=scale / unit_chord)

    rest = chord(lambda temp: part.vref(temp, ref_code + ref_offset) - part.vb1 * (temp - 27.0), cold, hot)
    return replace(part, vb1=sheet["s_ref"] - rest)


FORMATS = {"part": "{}", "temp_c": "{:.2f}", "ref_code": "{}", "tmp_code": "{}",
           "vref_v": "{:.7f}", "vtemp_v": "{:.7f}"}


def csv_text(readings, header=COLUMNS):
    """Readings as a tester would log them, volts to 0.1 uV and temperatures to 0.01 K."""
    lines = [",".join(header)]
    for reading in readings:
        lines.append(",".join(FORMATS[column].format(getattr(reading, column)) for column in header))
    return "\n".join(lines) + "\n"


# parts behind the files in tests/cases

PART_A = make_part("A", 21, 12, 0.2, -0.3)
PART_B = make_part("B", 9, 19, -0.3, 0.25)
PART_MID = make_part("M", 16, 16, 0.1, -0.1)
PART_SWAPPED = make_part("S", 20, 16)
PART_CLAMPED = make_part("R", -3, 16)
PART_OFFSET = process_part("O", 18, 14, -0.4, -0.4)
PART_SHAPE = shape_part("E", 22.0)
PART_VGS_OFFSET = shape_part("D", 16.0, offset=0.004)


def trimmed_readings(part, mid_temps=(27.2, 124.7), verify_temps=(26.6, 125.3)):
    """Mid-code pair, then the verification pair at the codes that it gives."""
    mid = part.readings(mid_temps)
    codes = compute_codes(mid, from_dict(datasheet_dict()))
    return mid + part.readings(verify_temps, codes.ref_code, codes.tmp_code)


def part_a_readings():
    return PART_A.readings([124.6, 27.3]) + PART_A.readings([26.8, 125.4], 21, 12)


def part_b_readings():
    return (PART_B.readings([125.9]) + PART_B.readings([124.2, 27.9], 9, 19)
            + PART_B.readings([26.5]))


def swapped_vref_readings():
    """Mid-code VREF readings exchanged, then verified at the codes they give."""
    cold, hot = PART_SWAPPED.readings(SET_POINTS)
    mid = [replace(cold, vref_v=hot.vref_v), replace(hot, vref_v=cold.vref_v)]
    codes = compute_codes(mid, from_dict(datasheet_dict()))
    return mid + PART_SWAPPED.readings(SET_POINTS, codes.ref_code, codes.tmp_code)


def case_files():
    a = part_a_readings()
    hot_mid, cold_mid = a[0], a[1]
    rest = a[1:]
    text_a = csv_text(a)
    lines_a = text_a.splitlines()

    files = {
        "part_a.csv": text_a,
        "part_b.csv": csv_text(part_b_readings()),
        "two_parts.csv": csv_text(a + part_b_readings()),
        "two_parts_reversed.csv": csv_text(part_b_readings() + a),
        "mid_codes.csv": csv_text(PART_MID.readings([27.4, 124.8]) + PART_MID.readings([26.9, 125.2])),
        "off_setpoint.csv": csv_text(PART_OFFSET.readings(SET_POINTS) + PART_OFFSET.readings([25.0, 123.0], 18, 14)),
        "out_of_range.csv": csv_text(PART_CLAMPED.readings(SET_POINTS)),
        "swapped_vref.csv": csv_text(swapped_vref_readings()),
        "swapped_labels.csv": csv_text(
            [replace(hot_mid, temp_c=cold_mid.temp_c), replace(cold_mid, temp_c=hot_mid.temp_c)] + a[2:]),
        "millivolts.csv": csv_text([replace(reading, vref_v=reading.vref_v * 1e3) for reading in a]),
        "nan_reading.csv": csv_text([replace(hot_mid, vref_v=float("nan"))] + rest),
        "missing_row.csv": csv_text(rest),
        "duplicate_temperature.csv": csv_text([replace(hot_mid, temp_c=cold_mid.temp_c)] + rest),
        "duplicate_row.csv": csv_text(a + [cold_mid]),
        "empty_field.csv": "\n".join(lines_a[:1] + [lines_a[1].rsplit(",", 1)[0] + ","] + lines_a[2:]) + "\n",
        "garbled_line.csv": "\n".join(lines_a[:2] + [lines_a[2].rsplit(",", 1)[0]] + lines_a[3:]) + "\n",
        "missing_column.csv": csv_text(a, header=COLUMNS[:-1]),
        "shape_part.csv": csv_text(trimmed_readings(PART_SHAPE)),
        "vgs_offset_part.csv": csv_text(trimmed_readings(PART_VGS_OFFSET)),
    }
    return files


if __name__ == "__main__":
    DATASHEET.write_text(datasheet_json())
    for name, text in case_files().items():
        (DATASHEET.parent / name).write_text(text)
