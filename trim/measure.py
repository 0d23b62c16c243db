import numpy as np


def _finite_vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _temperatures(temps_c, count):
    temps = _finite_vector(temps_c, "temps_c")
    if temps.size < 3:
        raise ValueError(f"box method needs at least 3 points, got {temps.size}")
    if temps.size != count:
        raise ValueError(f"{temps.size} temperatures but {count} voltages")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures must be strictly increasing")
    return temps


def box_tc_ppm(temps_c, volts):
    """Box-method temperature coefficient in ppm/C."""
    volts = _finite_vector(volts, "volts")
    temps = _temperatures(temps_c, volts.size)
    mean = volts.mean()
    if mean <= 0:
        raise ValueError(f"mean voltage {mean:g} V is not positive")
    return float((volts.max() - volts.min()) / (mean * (temps[-1] - temps[0])) * 1e6)


def best_code_box_tc(temps_c, taps):
    """Code (row of taps, code x temperature) with the lowest box TC, and that TC in ppm/C."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape[0] == 0:
        raise ValueError("taps must be a non-empty 2-D array of code x temperature")
    values = [box_tc_ppm(temps_c, row) for row in taps]
    code = int(np.argmin(values))
    return code, values[code]


def max_abs_error(true, measured):
    """Largest absolute difference between measured and true values, in their unit."""
    true = _finite_vector(true, "true")
    measured = _finite_vector(measured, "measured")
    if true.size == 0 or true.size != measured.size:
        raise ValueError(f"need equal, non-empty inputs, got {true.size} and {measured.size}")
    return float(np.max(np.abs(measured - true)))


def lowest_current_ua(alive_columns, unit_ua):
    """Lowest loop current in uA over alive columns that read 1 at unit_ua."""
    number = isinstance(unit_ua, (int, float)) and not isinstance(unit_ua, bool)
    if not number or not (unit_ua > 0 and np.isfinite(unit_ua)):
        raise ValueError(f"unit_ua must be a positive number, got {unit_ua!r}")
    columns = [_finite_vector(column, "alive") for column in alive_columns]
    if not columns or any(column.size == 0 for column in columns):
        raise ValueError("need at least one non-empty alive column")
    return float(min(column.min() for column in columns) * unit_ua)
