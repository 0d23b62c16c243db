import itertools
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import synthetic
from synthetic import GRID, NOMINAL, SET_POINTS, make_part, shape_part
from trim.__main__ import main
from trim.constants import ConstantsError, fit_shape, fit_target_shape, from_dict, load
from trim.procedure import (
    CodeOutOfRange,
    Reading,
    TrimReject,
    compute_codes,
    fit_offset,
    parse_measurements,
    read_measurements,
    read_temperature,
    split_rows,
    target_slope,
    verify,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
SHEET = CASES / "datasheet_synthetic.json"


@pytest.fixture(scope="module")
def sheet():
    return load(SHEET)


def expected_codes(part, sheet):
    """Codes found by trying every code on the model at the set points."""
    cold, hot = SET_POINTS
    ref_chords = [(part.vref(hot, code) - part.vref(cold, code)) / (hot - cold) for code in range(32)]
    tmp_chords = [(part.vtemp(hot, code) - part.vtemp(cold, code)) / (hot - cold) for code in range(32)]
    ref_code = int(np.argmin(np.abs(np.array(ref_chords) - sheet.s_ref)))
    tmp_code = int(np.argmin(np.abs(np.array(tmp_chords) - sheet.s_tmp)))
    return ref_code, tmp_code


def trim_and_verify(part, sheet, mid_temps=SET_POINTS, verify_temps=SET_POINTS):
    codes = compute_codes(part.readings(mid_temps), sheet)
    rows = part.readings(verify_temps, codes.ref_code, codes.tmp_code)
    return verify(part.readings(mid_temps), rows, sheet)


def exchange(readings, name):
    first, second = readings
    return [replace(first, **{name: getattr(second, name)}),
            replace(second, **{name: getattr(first, name)})]


# constants

def test_case_files_match_the_synthetic_part():
    assert SHEET.read_text() == synthetic.datasheet_json()
    for name, text in synthetic.case_files().items():
        assert (CASES / name).read_text() == text, name


def test_load_gives_typed_constants(sheet):
    assert sheet.generator.startswith("written for the tests")
    assert sheet.set_points_c == (27.0, 125.0)
    assert (sheet.code_min, sheet.mid_code, sheet.code_max, sheet.margin_codes) == (0, 16, 31, 3)
    assert isinstance(sheet.mid_code, int)
    assert sheet.h(27.0) == pytest.approx(0.0, abs=1e-9)
    assert sheet.h(125.0) == pytest.approx(98.0, abs=1e-9)
    with pytest.raises(AttributeError):
        sheet.s_ref = 0.0


def _set(key, value):
    def edit(data):
        data[key] = value
    return edit


def _drop(key):
    def edit(data):
        del data[key]
    return edit


def _swap_h(data):
    data["h_values_k"][3], data["h_values_k"][4] = data["h_values_k"][4], data["h_values_k"][3]


def _shift_shape_end(data):
    hot = data["h_temps_c"].index(125.0)
    data["shape_above_k"][hot] = 0.01


def _set_shape_scale(factor):
    def edit(data):
        data["shape_above_k"] = [value * factor for value in data["shape_above_k"]]
    return edit


@pytest.mark.parametrize("edit, message", [
    (_drop("kappa"), "missing key"),
    (_drop("generator"), "missing key"),
    (_set("s_ref", "-3.4e-5"), "must be a number"),
    (_set("c_r", True), "must be a number"),
    (_set("mid_code", 16.0), "must be an integer"),
    (_set("set_points_c", [27.0]), "exactly 2"),
    (_set("h_values_k", "flat"), "list of numbers"),
    (_set("generator", ""), "non-empty string"),
    (_set("spare", 1.0), "unknown key"),
    (_swap_h, "strictly increasing"),
    (_set("a1", 0.016), "a0 \\+ mid_code \\* a1"),
    (_set("vref_max_v", 0.1), "vref window"),
    (_set("s_tmp", -1e-3), "s_tmp must be positive"),
    (_drop("shape_above_k"), "missing key"),
    (_set("shape_range", [8.0]), "exactly 2"),
    (_set("shape_range", [17.0, 24.0]), "hold shape_center"),
    (_set("shape_range", [24.0, 8.0]), "hold shape_center"),
    (_set("shape_center", "16"), "must be a number"),
    (_set("shape_below_k", [0.0, 0.0]), "one value for each of h_temps_c"),
    (_shift_shape_end, "0 at both set points"),
    (_set_shape_scale(40.0), "not strictly increasing at shape index"),
])
def test_load_fails_loudly(tmp_path, edit, message):
    data = synthetic.datasheet_dict()
    edit(data)
    path = tmp_path / "sheet.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ConstantsError, match=message):
        load(path)


def test_load_rejects_bad_files(tmp_path):
    with pytest.raises(ConstantsError, match="cannot read"):
        load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{\"kappa\": ")
    with pytest.raises(ConstantsError, match="not valid JSON"):
        load(broken)
    nan = tmp_path / "nan.json"
    nan.write_text(SHEET.read_text().replace('"kappa": -', '"kappa": NaN, "x": -'))
    with pytest.raises(ConstantsError, match="NaN"):
        load(nan)


def test_h_offset_from_set_points_is_rejected():
    data = synthetic.datasheet_dict()
    data["h_values_k"] = [value + 0.5 for value in data["h_values_k"]]
    with pytest.raises(ConstantsError, match="h must be 0"):
        from_dict(data)


# known codes

KNOWN_PARTS = [
    ("mid", 16, 16, 0.0, 0.0),
    ("low_ref", 11, 20, 0.2, -0.2),
    ("high_ref", 21, 12, -0.3, 0.3),
    ("near_bottom", 1, 2, 0.3, -0.3),
    ("near_top", 30, 29, -0.2, 0.2),
    ("bottom", 0, 16, 0.3, 0.0),
    ("top", 31, 16, -0.3, 0.0),
]


@pytest.mark.parametrize("name, ref_code, tmp_code, ref_offset, tmp_offset", KNOWN_PARTS)
def test_known_codes(sheet, name, ref_code, tmp_code, ref_offset, tmp_offset):
    part = make_part(name, ref_code, tmp_code, ref_offset, tmp_offset)
    assert expected_codes(part, sheet) == (ref_code, tmp_code)

    result = trim_and_verify(part, sheet)
    codes = result.codes
    assert (codes.ref_code, codes.tmp_code) == (ref_code, tmp_code)
    assert codes.ref_exact == pytest.approx(ref_code + ref_offset, abs=0.01)
    assert codes.tmp_exact == pytest.approx(tmp_code + tmp_offset, abs=0.01)
    assert not codes.clamped
    assert codes.ref_margin == min(ref_code, 31 - ref_code)
    assert codes.tmp_margin == min(tmp_code, 31 - tmp_code)
    assert codes.margin_ok == (min(codes.ref_margin, codes.tmp_margin) >= 3)
    assert abs(result.vref_error_steps) < 0.5
    assert abs(result.vtemp_error_steps) < 0.5


def test_margin_is_reported_not_rejected(sheet):
    codes = compute_codes(make_part("edge", 2, 29).readings(SET_POINTS), sheet)
    assert (codes.ref_margin, codes.tmp_margin, codes.margin_ok) == (2, 2, False)
    codes = compute_codes(make_part("inside", 3, 28).readings(SET_POINTS), sheet)
    assert (codes.ref_margin, codes.tmp_margin, codes.margin_ok) == (3, 3, True)


def test_rows_in_any_order_give_the_same_result(sheet):
    rows = read_measurements(CASES / "part_a.csv")
    results = set()
    for order in itertools.permutations(rows):
        mid, others = split_rows(order, sheet)
        result = verify(mid, others, sheet)
        results.add((result.codes.ref_code, result.codes.tmp_code, round(result.v0, 12)))
    assert len(results) == 1
    assert results.pop()[:2] == (21, 12)


@pytest.mark.parametrize("file_name", ["two_parts.csv", "two_parts_reversed.csv"])
def test_two_parts_in_either_order(sheet, file_name):
    with pytest.raises(TrimReject, match="select one"):
        read_measurements(CASES / file_name)

    found = {}
    for part in ("A", "B"):
        mid, others = split_rows(read_measurements(CASES / file_name, part), sheet)
        result = verify(mid, others, sheet)
        found[part] = (result.codes.ref_code, result.codes.tmp_code)
    assert found == {"A": (21, 12), "B": (9, 19)}


def test_unequal_parts_keep_their_own_codes(sheet):
    first = make_part("P", 8, 23, 0.1, 0.1)
    second = make_part("Q", 24, 9, -0.1, -0.1)
    for one, two in ((first, second), (second, first)):
        codes = [compute_codes(part.readings(SET_POINTS[::-1]), sheet) for part in (one, two)]
        assert [(code.ref_code, code.tmp_code) for code in codes] == [
            expected_codes(one, sheet), expected_codes(two, sheet)]


def test_byte_order_mark_is_read_as_such(sheet):
    assert (CASES / "byte_order_mark.csv").read_bytes().startswith(b"\xef\xbb\xbf")
    marked = read_measurements(CASES / "byte_order_mark.csv")
    assert marked == read_measurements(CASES / "part_a.csv")
    mid, others = split_rows(marked, sheet)
    result = verify(mid, others, sheet)
    assert (result.codes.ref_code, result.codes.tmp_code) == (21, 12)


def test_mid_codes_as_result(sheet):
    rows = read_measurements(CASES / "mid_codes.csv")
    mid, others = split_rows(rows, sheet)
    assert len(mid) == len(others) == 2
    result = verify(mid, others, sheet)
    assert (result.codes.ref_code, result.codes.tmp_code) == (16, 16)


def test_mid_codes_with_repeated_readings(sheet, tmp_path):
    lines = (CASES / "mid_codes.csv").read_text().splitlines()
    path = tmp_path / "repeated.csv"
    path.write_text("\n".join(lines[:3] + lines[1:3]) + "\n")
    mid, others = split_rows(read_measurements(path), sheet)
    result = verify(mid, others, sheet)
    assert (result.codes.ref_code, result.codes.tmp_code) == (16, 16)


# rejections

def test_swapped_vref_pair_gives_in_range_code_that_verification_rejects(sheet):
    part = synthetic.PART_SWAPPED
    mid = part.readings(SET_POINTS)
    assert compute_codes(mid, sheet).ref_code == 20 == expected_codes(part, sheet)[0]

    codes = compute_codes(exchange(mid, "vref_v"), sheet)
    assert 0 <= codes.ref_code <= 31 and not codes.clamped
    assert abs(codes.ref_code - 20) > 5

    mid, others = split_rows(read_measurements(CASES / "swapped_vref.csv"), sheet)
    with pytest.raises(TrimReject, match="VREF chord .* code steps"):
        verify(mid, others, sheet)


def test_swapped_temperature_labels(sheet):
    rows = read_measurements(CASES / "swapped_labels.csv")
    mid, others = split_rows(rows, sheet)
    with pytest.raises(TrimReject, match="VTEMP chord slope .* not positive"):
        verify(mid, others, sheet)

    mid, others = split_rows(read_measurements(CASES / "part_a.csv"), sheet)
    with pytest.raises(TrimReject, match="verification VTEMP chord slope .* not positive"):
        verify(mid, exchange(others, "temp_c"), sheet)


def test_millivolts_for_volts(sheet):
    mid, others = split_rows(read_measurements(CASES / "millivolts.csv"), sheet)
    with pytest.raises(TrimReject, match="VREF 299.* outside 0.2 to 0.5 V"):
        compute_codes(mid, sheet)

    rows = [replace(reading, vtemp_v=reading.vtemp_v * 1e3) for reading in NOMINAL.readings(SET_POINTS)]
    with pytest.raises(TrimReject, match="VTEMP scale .* from nominal"):
        compute_codes(rows, sheet)


@pytest.mark.parametrize("name", ["temp_c", "vref_v", "vtemp_v"])
@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_reading(sheet, name, value):
    rows = NOMINAL.readings(SET_POINTS)
    rows[1] = replace(rows[1], **{name: value})
    with pytest.raises(TrimReject, match=f"{name} is not finite"):
        compute_codes(rows, sheet)


def test_nan_in_file(sheet):
    mid, _ = split_rows(read_measurements(CASES / "nan_reading.csv"), sheet)
    with pytest.raises(TrimReject, match="line 2: vref_v is not finite"):
        compute_codes(mid, sheet)


def test_missing_readings(sheet):
    with pytest.raises(TrimReject, match="line 2: vtemp_v is missing"):
        read_measurements(CASES / "empty_field.csv")

    mid, others = split_rows(read_measurements(CASES / "missing_row.csv"), sheet)
    with pytest.raises(TrimReject, match="missing mid-code reading"):
        compute_codes(mid, sheet)

    mid, others = split_rows(read_measurements(CASES / "part_a.csv"), sheet)
    with pytest.raises(TrimReject, match="missing verification reading"):
        verify(mid, others[:1], sheet)
    with pytest.raises(TrimReject, match="missing verification reading"):
        verify(mid, [], sheet)


def test_duplicates(sheet):
    mid, _ = split_rows(read_measurements(CASES / "duplicate_temperature.csv"), sheet)
    with pytest.raises(TrimReject, match="share the temperature 27.3 C"):
        compute_codes(mid, sheet)

    mid, _ = split_rows(read_measurements(CASES / "duplicate_row.csv"), sheet)
    with pytest.raises(TrimReject, match="duplicate row"):
        compute_codes(mid, sheet)

    rows = NOMINAL.readings([27.0, 125.0, 124.0])
    with pytest.raises(TrimReject, match="3 mid-code readings"):
        compute_codes(rows, sheet)


GOOD_LINE = "A,27.30,16,16,0.3068840,0.2141742"


@pytest.mark.parametrize("line, message", [
    ("A,27.30,16,16,0.3068840", "5 fields, header has 6"),
    ("A,27.30,16,16,0.3068840,0.2141742,0.1", "7 fields"),
    ("A;27.30;16;16;0.3068840;0.2141742", "1 fields"),
    ("A,27.30,16,16,0.3O68840,0.2141742", "vref_v is not a number"),
    ("A,27.30,16,16,0.306_8840,0.2141742", "vref_v is not a number"),
    ("A,27.30 C,16,16,0.3068840,0.2141742", "temp_c is not a number"),
    ("A,27.30,16.5,16,0.3068840,0.2141742", "ref_code is not an integer"),
    ("A,27.30,16,,0.3068840,0.2141742", "tmp_code is missing"),
    (",27.30,16,16,0.3068840,0.2141742", "part is empty"),
])
def test_garbled_lines(line, message):
    text = "part,temp_c,ref_code,tmp_code,vref_v,vtemp_v\n" + line + "\n"
    with pytest.raises(TrimReject, match=f"line 2: {message}"):
        parse_measurements(text)
    assert parse_measurements(text.replace(line, GOOD_LINE))[0].vref_v == 0.306884


def test_garbled_files():
    with pytest.raises(TrimReject, match="line 3: 5 fields"):
        read_measurements(CASES / "garbled_line.csv")
    with pytest.raises(TrimReject, match="header lacks column.* vtemp_v"):
        read_measurements(CASES / "missing_column.csv")
    with pytest.raises(TrimReject, match="header lacks"):
        parse_measurements(GOOD_LINE + "\n" + GOOD_LINE + "\n")
    with pytest.raises(TrimReject, match="no readings after the header"):
        parse_measurements("part,temp_c,ref_code,tmp_code,vref_v,vtemp_v\n")
    with pytest.raises(TrimReject, match="no header"):
        parse_measurements("\n\n")


def test_columns_in_any_order():
    text = "vtemp_v,vref_v,tmp_code,ref_code,temp_c,part\n0.2141742,0.3068840,16,16,27.30,A\n"
    reading = parse_measurements(text)[0]
    assert reading == Reading("A", 27.3, 16, 16, 0.306884, 0.2141742)


def test_code_out_of_range_is_clamped_flagged_rejected(sheet):
    mid, _ = split_rows(read_measurements(CASES / "out_of_range.csv"), sheet)
    with pytest.raises(CodeOutOfRange, match="VREF code -3.0 clamped to 0") as caught:
        compute_codes(mid, sheet)
    codes = caught.value.codes
    assert (codes.ref_code, codes.ref_clamped, codes.tmp_clamped, codes.clamped) == (0, True, False, True)
    assert codes.ref_margin == 0 and not codes.margin_ok

    with pytest.raises(CodeOutOfRange, match="VREF code 35.0 clamped to 31") as caught:
        compute_codes(make_part("H", 35, 16).readings(SET_POINTS), sheet)
    assert caught.value.codes.ref_code == 31

    with pytest.raises(CodeOutOfRange, match="VTEMP code 34.0 clamped to 31") as caught:
        compute_codes(make_part("T", 16, 34).readings(SET_POINTS), sheet)
    assert (caught.value.codes.tmp_code, caught.value.codes.tmp_clamped) == (31, True)
    assert isinstance(caught.value, TrimReject)


@pytest.mark.parametrize("temps, message", [
    ((29.5, 125.0), "not within 2 K"),
    ((27.0, 122.5), "not within 2 K"),
    ((27.0, 28.0), "not within 2 K"),
    ((27.0, 60.0), "not within 2 K"),
    ((-40.0, 27.0), "not within 2 K"),
])
def test_temperatures_off_set_points(sheet, temps, message):
    with pytest.raises(TrimReject, match=message):
        compute_codes(NOMINAL.readings(temps), sheet)


def test_separation_rule(sheet):
    loose = replace(sheet, temp_tolerance_k=30.0, min_separation_k=80.0)
    compute_codes(NOMINAL.readings((30.0, 110.0)), loose)
    with pytest.raises(TrimReject, match="60 K apart, at least 80 K"):
        compute_codes(NOMINAL.readings((50.0, 110.0)), loose)


def test_vtemp_slope_window(sheet):
    rows = NOMINAL.readings(SET_POINTS)
    for factor, rejected in ((1.35, True), (0.65, True), (1.2, False), (0.85, False)):
        scaled = [replace(reading, vtemp_v=reading.vtemp_v * factor) for reading in rows]
        if rejected:
            with pytest.raises(TrimReject, match="from nominal"):
                compute_codes(scaled, sheet)
        else:
            compute_codes(scaled, sheet)


def test_verification_rows_must_carry_the_new_codes(sheet):
    part = synthetic.PART_A
    mid = part.readings(SET_POINTS)
    with pytest.raises(TrimReject, match="trim gave 21/12"):
        verify(mid, part.readings(SET_POINTS, 21, 13), sheet)
    with pytest.raises(TrimReject, match="needs 16/16"):
        compute_codes(part.readings(SET_POINTS, 21, 12), sheet)


def test_verification_rejects_a_part_that_drifted(sheet):
    part = synthetic.PART_A
    mid = part.readings(SET_POINTS)
    drifted = replace(part, vb1=part.vb1 + 1.5 * sheet.c_r * sheet.s_tmp)
    with pytest.raises(TrimReject, match="VREF chord"):
        verify(mid, drifted.readings(SET_POINTS, 21, 12), sheet)
    stretched = replace(part, g16=part.g16 * (1 + 1.5 * sheet.a1))
    with pytest.raises(TrimReject, match="VTEMP chord"):
        verify(mid, stretched.readings(SET_POINTS, 21, 12), sheet)


# temperature offsets at verification

@pytest.mark.parametrize("mid_temps", [(27.0, 125.0), (25.0, 127.0), (29.0, 123.0), (25.0, 123.0)])
@pytest.mark.parametrize("verify_temps", [(25.0, 123.0), (29.0, 127.0), (25.0, 127.0), (29.0, 123.0)])
def test_verification_two_kelvin_off_with_rounded_code(sheet, mid_temps, verify_temps):
    part = synthetic.PART_OFFSET
    result = trim_and_verify(part, sheet, mid_temps, verify_temps)
    assert (result.codes.ref_code, result.codes.tmp_code) == (18, 14)
    assert result.codes.ref_exact == pytest.approx(17.6, abs=0.02)
    assert result.codes.tmp_exact == pytest.approx(13.6, abs=0.02)
    assert abs(result.vref_error_steps) == pytest.approx(0.4, abs=0.05)
    assert abs(result.vtemp_error_steps) == pytest.approx(0.4, abs=0.05)


def test_curvature_correction_is_needed_two_kelvin_off(sheet):
    part = synthetic.PART_OFFSET
    cold, hot = 25.0, 123.0
    chord = (part.vref(hot, 18) - part.vref(cold, 18)) / (hot - cold)
    step = part.dr * (part.dv(hot) - part.dv(cold)) / (hot - cold)
    assert (chord - sheet.s_ref) / step > 0.5

    mid, others = split_rows(read_measurements(CASES / "off_setpoint.csv"), sheet)
    result = verify(mid, others, sheet)
    assert abs(result.vref_error_steps) < 0.5


def test_target_slope_follows_a_parabola(sheet):
    base = replace(NOMINAL, exponent=1.0, vb2=sheet.kappa)
    part = make_part("P", 16, 16, base=base)
    offsets = []
    for cold, hot in ((27.0, 125.0), (25.0, 123.0), (29.0, 127.0), (25.0, 127.0)):
        chord = (part.vref(hot, 16) - part.vref(cold, 16)) / (hot - cold)
        offsets.append(chord - target_slope(cold, hot, sheet))
    assert np.ptp(offsets) < 1e-12
    assert target_slope(27.0, 125.0, sheet) == sheet.s_ref


# target that follows the shape index

SHAPE_SLOPE = 8e-7


def shape_sheet(sheet):
    return replace(sheet, s_ref_shape=SHAPE_SLOPE)


@pytest.mark.parametrize("index", [9.0, 23.0])
def test_shape_target_moves_the_code_by_its_slope(sheet, index):
    part = shape_part("T", index)
    rows = part.readings(SET_POINTS)
    plain = compute_codes(rows, sheet)
    shaped = compute_codes(rows, shape_sheet(sheet))
    assert shaped.shape_index == pytest.approx(plain.shape_index, abs=1e-9)

    # the code moves by the target's change over the part's own code step, with the sign of the offset
    expected = SHAPE_SLOPE * (plain.shape_index - sheet.shape_center) / plain.vref_step
    assert shaped.ref_exact - plain.ref_exact == pytest.approx(expected, rel=1e-6)
    assert abs(expected) > 0.5
    assert shaped.target_slope - plain.target_slope == pytest.approx(
        SHAPE_SLOPE * (plain.shape_index - sheet.shape_center), rel=1e-9)


def test_shape_target_is_nominal_at_the_center(sheet):
    part = shape_part("C", sheet.shape_center)
    rows = part.readings(SET_POINTS)
    assert compute_codes(rows, shape_sheet(sheet)).ref_exact == pytest.approx(
        compute_codes(rows, sheet).ref_exact, abs=1e-9)
    assert target_slope(27.0, 125.0, shape_sheet(sheet), sheet.shape_center) == pytest.approx(sheet.s_ref)


def test_shape_target_holds_the_index_inside_its_range(sheet):
    low, high = sheet.shape_range
    far = target_slope(27.0, 125.0, shape_sheet(sheet), high + 40.0)
    edge = target_slope(27.0, 125.0, shape_sheet(sheet), high)
    assert far == edge
    assert edge - sheet.s_ref == pytest.approx(SHAPE_SLOPE * (high - sheet.shape_center))


def test_verification_aims_at_the_shape_target(sheet):
    part = shape_part("V", 21.0)
    shaped = shape_sheet(sheet)
    codes = compute_codes(part.readings(SET_POINTS), shaped)
    result = verify(part.readings(SET_POINTS), part.readings(SET_POINTS, codes.ref_code, codes.tmp_code), shaped)
    assert result.vref_target == pytest.approx(codes.target_slope, rel=1e-12)
    assert result.vref_target != pytest.approx(target_slope(27.0, 125.0, sheet), rel=1e-3)


@pytest.mark.parametrize("offsets, shifts, slope", [
    ([-2.0, 1.0, 3.0], [4e-7, -2e-7, -6e-7], -2e-7),
    ([3.0, -2.0, 1.0], [-6e-7, 4e-7, -2e-7], -2e-7),
    ([-1.0, 2.0], [-1e-7, 2e-7], 1e-7),
])
def test_target_fit_finds_a_known_slope(offsets, shifts, slope):
    assert fit_target_shape(offsets, shifts) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("offsets, shifts", [
    ([1.0, 2.0], [1e-7, 2e-7]),
    ([-1.0, float("nan")], [1e-7, 2e-7]),
    ([-1.0, 1.0], [1e-7]),
])
def test_target_fit_refuses_bad_input(offsets, shifts):
    with pytest.raises(ConstantsError):
        fit_target_shape(offsets, shifts)


# off-centre parabola

def vertex_c(part, code):
    curve = np.polyfit(GRID, part.vref(GRID, code), 2)
    return -curve[1] / (2 * curve[0])


@pytest.mark.parametrize("ref_code", [10, 16, 22])
def test_zero_chord_doubles_box_error(sheet, ref_code):
    base = replace(NOMINAL, exponent=1.0, vb2=sheet.kappa)
    part = make_part("P", ref_code, 16, base=base)
    rows = part.readings(SET_POINTS)
    aimed = compute_codes(rows, sheet).ref_code
    zeroed = compute_codes(rows, replace(sheet, s_ref=0.0, kappa=0.0)).ref_code
    assert aimed == ref_code
    assert zeroed - aimed == 4

    assert vertex_c(part, aimed) == pytest.approx(42.5, abs=2.0)
    assert vertex_c(part, zeroed) == pytest.approx(76.0, abs=2.0)
    ratio = synthetic.box_error(part.vref(GRID, zeroed)) / synthetic.box_error(part.vref(GRID, aimed))
    assert 1.8 < ratio < 2.2


def test_aimed_code_is_box_optimal_on_the_nominal_curve(sheet):
    part = make_part("N", 16, 16)
    aimed = compute_codes(part.readings(SET_POINTS), sheet).ref_code
    zeroed = compute_codes(part.readings(SET_POINTS), replace(sheet, s_ref=0.0, kappa=0.0)).ref_code
    errors = [synthetic.box_error(part.vref(GRID, code)) for code in range(32)]
    assert aimed == int(np.argmin(errors)) == 16
    assert errors[zeroed] / errors[aimed] > 1.6


# temperature readout

def test_curve_read_beats_straight_line(sheet):
    part = make_part("V", 16, 21)
    result = trim_and_verify(part, sheet)
    assert result.codes.tmp_code == 21
    temps = np.linspace(-40.0, 125.0, 166)
    vtemp = part.vtemp(temps, 21)

    read = read_temperature(vtemp, result.v0, sheet, result.codes.shape_index)
    assert np.max(np.abs(read - temps)) < 0.5

    cold, hot = SET_POINTS
    line = cold + (hot - cold) * (vtemp - part.vtemp(cold, 21)) / (part.vtemp(hot, 21) - part.vtemp(cold, 21))
    assert line[0] - temps[0] > 5.0
    assert abs(line[-1] - temps[-1]) < 1e-9


@pytest.mark.parametrize("tmp_offset", [-0.5, -0.25, 0.25, 0.49])
def test_read_error_after_rounding(sheet, tmp_offset):
    part = make_part("V", 16, 14, 0.0, tmp_offset)
    result = trim_and_verify(part, sheet, verify_temps=(26.0, 124.0))
    temps = np.linspace(-40.0, 125.0, 166)
    read = read_temperature(part.vtemp(temps, result.codes.tmp_code), result.v0, sheet,
                            result.codes.shape_index)
    assert np.max(np.abs(read - temps)) < 1.5


def test_read_temperature_inverts_the_table(sheet):
    temps = np.array(sheet.h_temps_c)
    center = sheet.shape_center
    volts = 0.2 + sheet.s_tmp * np.array(sheet.h_values_k)
    assert np.allclose(read_temperature(volts, 0.2, sheet, center), temps, atol=1e-9)
    assert read_temperature(0.2, 0.2, sheet, center) == pytest.approx(27.0, abs=1e-9)
    assert isinstance(read_temperature(0.2, 0.2, sheet, center), float)
    assert read_temperature(0.2 + sheet.s_tmp * 100.0, 0.2, sheet, center) > 125.0

    bent = 0.2 + sheet.s_tmp * sheet.shape_values(22.0)
    assert np.allclose(read_temperature(bent, 0.2, sheet, 22.0), temps, atol=1e-9)
    assert not np.allclose(read_temperature(bent, 0.2, sheet, center), temps, atol=0.5)


def test_read_temperature_fails_on_bad_input(sheet):
    with pytest.raises(TrimReject, match="not finite"):
        read_temperature(np.array([0.2, math.nan]), 0.2, sheet, 16.0)
    with pytest.raises(TrimReject, match="not finite"):
        read_temperature(0.2, math.nan, sheet, 16.0)
    for shape in (math.nan, math.inf, None, "16", True):
        with pytest.raises(TrimReject, match="shape index"):
            read_temperature(0.2, 0.2, sheet, shape)

    broken = replace(sheet)
    values = list(sheet.h_values_k)
    values[5] = values[4]
    object.__setattr__(broken, "h_values_k", tuple(values))
    with pytest.raises(ConstantsError, match="not strictly increasing"):
        read_temperature(0.25, 0.2, broken, 16.0)


def test_fit_offset(sheet):
    temps = [26.0, 124.0]
    for shape in (sheet.shape_center, 10.0, 22.0):
        vtemps = [0.15 + sheet.s_tmp * float(sheet.h(temp, shape)) for temp in temps]
        assert fit_offset(temps, vtemps, sheet, shape) == pytest.approx(0.15, abs=1e-12)
    with pytest.raises(TrimReject):
        fit_offset([26.0], [0.1, 0.2], sheet, 16.0)
    with pytest.raises(TrimReject):
        fit_offset([26.0, math.nan], [0.1, 0.2], sheet, 16.0)
    with pytest.raises(TrimReject, match="shape index"):
        fit_offset(temps, [0.1, 0.2], sheet, math.nan)


# the part's own curve

def readout_error(part, sheet, shape_index=None):
    """Largest read error from -40 to 125 C after the trim, with the part's shape index or another."""
    result = trim_and_verify(part, sheet)
    shape = result.codes.shape_index if shape_index is None else shape_index
    tmp_code = result.codes.tmp_code
    v0 = fit_offset(list(SET_POINTS), [part.vtemp(temp, tmp_code) for temp in SET_POINTS], sheet, shape)
    temps = np.linspace(-40.0, 125.0, 166)
    read = read_temperature(part.vtemp(temps, tmp_code), v0, sheet, shape)
    return float(np.max(np.abs(read - temps)))


def test_shape_tables_reproduce_the_corners(sheet):
    assert sheet.shape_center == 16.0 and sheet.shape_range == (8.0, 24.0)
    temps = np.array(sheet.h_temps_c)
    for index in synthetic.SHAPE_INDICES:
        part = shape_part("C", index)
        assert compute_codes(part.readings(SET_POINTS), sheet).shape_index == pytest.approx(index, abs=1e-6)
        assert np.allclose(sheet.h(temps, index), synthetic.nominal_h(temps, part), atol=0.05)
    for name in ("shape_above_k", "shape_below_k"):
        values = dict(zip(sheet.h_temps_c, getattr(sheet, name)))
        assert values[27.0] == 0.0 and values[125.0] == 0.0
        assert values[-40.0] != 0.0


@pytest.mark.parametrize("index", [22.0, 10.0])
def test_two_known_shapes(sheet, index):
    part = shape_part("K", index)
    result = trim_and_verify(part, sheet)
    assert (result.codes.ref_code, result.codes.tmp_code) == (index, 16)
    assert result.codes.shape_index == pytest.approx(index, abs=0.01)
    assert readout_error(part, sheet) < 0.05

    # the nominal curve, and a shape index off by a factor of 2 either way or of the wrong sign
    offset = index - sheet.shape_center
    assert readout_error(part, sheet, sheet.shape_center) > 1.2
    for wrong in (2.0 * offset, 0.5 * offset, -offset):
        assert readout_error(part, sheet, sheet.shape_center + wrong) > 0.8


def test_vgs_offset_does_not_move_the_shape(sheet):
    """A threshold offset between m1 and m2 moves the ratio of the two VTEMP readings as much as a
    real shape change that the nominal curve reads 2 C wrong, but not the part's shape index."""
    nominal = shape_part("N", 16.0)
    shifted = shape_part("D", 16.0, offset=0.004)
    bent = shape_part("B", 21.0)

    def ratio(part):
        return part.vtemp(125.0, 16) / part.vtemp(27.0, 16)
    assert abs(ratio(shifted) - ratio(nominal)) > abs(ratio(bent) - ratio(nominal))
    assert readout_error(bent, sheet, sheet.shape_center) > 1.5

    for part, index in ((shifted, 16.0), (bent, 21.0), (shape_part("E", 21.0, offset=0.004), 21.0)):
        result = trim_and_verify(part, sheet)
        assert result.codes.shape_index == pytest.approx(index, abs=0.01)
        assert readout_error(part, sheet) < 0.05


def test_shape_index_is_held_in_the_fitted_range(sheet):
    for index, held in ((26.0, 24.0), (6.0, 8.0)):
        codes = compute_codes(shape_part("X", index).readings(SET_POINTS), sheet)
        assert codes.ref_exact == pytest.approx(index, abs=0.01)
        assert codes.shape_index == held
    assert np.array_equal(sheet.shape_values(30.0), sheet.shape_values(24.0))


def test_shape_part_files(sheet):
    for file_name, index in (("shape_part.csv", 22.0), ("vgs_offset_part.csv", 16.0)):
        mid, others = split_rows(read_measurements(CASES / file_name), sheet)
        result = verify(mid, others, sheet)
        assert result.codes.shape_index == pytest.approx(index, abs=0.02)
        assert abs(result.vtemp_error_steps) < 0.05


def test_fit_shape_known_tables():
    offsets = np.array([0.0, -4.0, 3.0, 8.0, -6.0])
    above = np.array([-0.025, 0.012, 0.0])
    below = np.array([0.008, -0.003, 0.0])
    deviations = (np.outer(np.maximum(offsets, 0.0)**2, above)
                  + np.outer(np.maximum(-offsets, 0.0)**2, below))
    for order in (slice(None), slice(None, None, -1)):
        found = fit_shape(offsets[order], deviations[order])
        assert np.allclose(found[0], above, atol=1e-12)
        assert np.allclose(found[1], below, atol=1e-12)


@pytest.mark.parametrize("offsets, deviations, message", [
    ([0.0, 2.0, 3.0], [[0.0], [0.1], [0.2]], "both sides"),
    ([0.0, -2.0, -3.0], [[0.0], [0.1], [0.2]], "both sides"),
    ([0.0, 2.0, -3.0], [[0.0], [0.1]], "one row of deviations"),
    ([0.0, 2.0, -3.0], [0.0, 0.1, 0.2], "one row of deviations"),
    ([0.0, math.nan, -3.0], [[0.0], [0.1], [0.2]], "not finite"),
    ([0.0, 2.0, -3.0], [[0.0], [math.inf], [0.2]], "not finite"),
])
def test_fit_shape_fails(offsets, deviations, message):
    with pytest.raises(ConstantsError, match=message):
        fit_shape(offsets, deviations)


# command line

def run(capsys, *arguments):
    code = main([*arguments, "--constants", str(SHEET)])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_cli_codes(capsys, tmp_path):
    out = tmp_path / "codes.json"
    code, stdout, stderr = run(capsys, "codes", str(CASES / "part_a.csv"), "--out", str(out))
    assert code == 0 and stderr == ""
    assert "ref_code = 21\n" in stdout and "tmp_code = 12\n" in stdout
    assert "ref_margin = 10\n" in stdout and "margin_ok = yes\n" in stdout
    written = json.loads(out.read_text())
    assert (written["part"], written["ref_code"], written["tmp_code"], written["margin_ok"]) == ("A", 21, 12, True)

    code, stdout, _ = run(capsys, "codes", str(CASES / "shape_part.csv"))
    figures = dict(line.split(" = ") for line in stdout.splitlines())
    assert code == 0 and figures["ref_code"] == "22"
    assert float(figures["shape_index"]) == pytest.approx(22.0, abs=0.01)


def test_cli_verify(capsys, tmp_path, sheet):
    out = tmp_path / "verify.json"
    code, stdout, _ = run(capsys, "verify", str(CASES / "part_a.csv"), "--out", str(out))
    assert code == 0
    assert stdout.splitlines()[-1] == "accepted"
    rows = read_measurements(CASES / "part_a.csv")
    shape = compute_codes(rows[:2], sheet).shape_index
    v0 = fit_offset([row.temp_c for row in rows[2:]], [row.vtemp_v for row in rows[2:]], sheet, shape)
    assert f"v0 = {v0:.7f} V\n" in stdout
    assert f"shape_index = {shape:.4f}\n" in stdout
    written = json.loads(out.read_text())
    assert written["v0_v"] == pytest.approx(v0, abs=1e-15)
    assert written["shape_index"] == pytest.approx(shape, abs=1e-12)


def test_cli_gives_the_readout(capsys, tmp_path, sheet):
    out = tmp_path / "verify.json"
    code, stdout, _ = run(capsys, "verify", str(CASES / "shape_part.csv"), "--out", str(out))
    assert code == 0 and stdout.splitlines()[-1] == "accepted"
    written = json.loads(out.read_text())
    assert written["shape_index"] == pytest.approx(22.0, abs=0.01)

    # the tester's readout from the printed figures alone
    part = synthetic.PART_SHAPE
    temps = np.linspace(-40.0, 125.0, 34)
    read = read_temperature(part.vtemp(temps, written["tmp_code"]), written["v0_v"], sheet,
                            written["shape_index"])
    assert np.max(np.abs(read - temps)) < 0.05


def test_cli_part_selector(capsys):
    for file_name in ("two_parts.csv", "two_parts_reversed.csv"):
        code, stdout, _ = run(capsys, "verify", str(CASES / file_name), "--part", "B")
        assert code == 0 and "ref_code = 9\n" in stdout and "tmp_code = 19\n" in stdout


@pytest.mark.parametrize("command, file_name, message", [
    ("verify", "swapped_vref.csv", "VREF chord"),
    ("codes", "swapped_labels.csv", "not positive"),
    ("codes", "millivolts.csv", "outside 0.2 to 0.5 V"),
    ("codes", "nan_reading.csv", "not finite"),
    ("codes", "empty_field.csv", "missing"),
    ("codes", "missing_row.csv", "missing mid-code reading"),
    ("codes", "duplicate_temperature.csv", "share the temperature"),
    ("codes", "duplicate_row.csv", "duplicate row"),
    ("codes", "garbled_line.csv", "5 fields"),
    ("codes", "missing_column.csv", "header lacks"),
    ("codes", "out_of_range.csv", "clamped to 0"),
    ("codes", "two_parts.csv", "select one with --part"),
])
def test_cli_rejects(capsys, tmp_path, command, file_name, message):
    out = tmp_path / "result.json"
    code, stdout, stderr = run(capsys, command, str(CASES / file_name), "--out", str(out))
    assert code == 1
    assert stderr.startswith("rejected: ") and message in stderr
    assert stdout == ""
    assert not out.exists()


def test_cli_bad_constants(capsys, tmp_path):
    code = main(["codes", str(CASES / "part_a.csv"), "--constants", str(tmp_path / "absent.json")])
    assert code == 2
    assert "cannot read" in capsys.readouterr().err


def test_cli_entry_point(tmp_path):
    out = tmp_path / "codes.json"
    command = [sys.executable, "-m", "trim", "verify", str(CASES / "off_setpoint.csv"),
               "--constants", str(SHEET), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "ref_code = 18" in done.stdout and done.stdout.rstrip().endswith("accepted")
    assert out.exists()

    command[4] = str(CASES / "swapped_vref.csv")
    done = subprocess.run(command[:-2], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "rejected" in done.stderr
