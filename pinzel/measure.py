import math
from pathlib import Path

import numpy as np

BITS = 4
CODES = 2 ** BITS
LEVELS = CODES - 1
MID_THRESHOLD = 8
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8
RAMP_STEP_TOLERANCE = 1e-4


def _real(name, values, minimum_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name} needs at least {minimum_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _same_length(reference_name, reference, name, array):
    if array.size != reference.size:
        raise ValueError(f"{name} has {array.size} values but {reference_name} has {reference.size}")


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _codes(name, values):
    array = _real(name, values)
    if np.any(array != np.round(array)) or np.any(array < 0) or np.any(array > LEVELS):
        raise ValueError(f"{name} must hold whole codes from 0 to {LEVELS}")
    return array.astype(int)


def read_wrdata(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = [token.lower() for token in lines[0]]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names (wr_vecnames not set?)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows after the header")

    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(header):
            raise ValueError(f"{path}, line {number}: {len(tokens)} values under {len(header)} header columns")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}, line {number}: non-numeric value in {' '.join(tokens)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data contain NaN or infinite values")

    # a complex vector is written as two adjacent columns (real, imaginary) under a repeated name
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in columns:
            raise ValueError(f"{path}: vector {name!r} appears twice in the header (wr_singlescale not set?)")
        columns[name] = (index, width)
        index += width

    scale = header[0]
    if columns[scale][1] != 1:
        raise ValueError(f"{path}: scale {scale!r} must be a single real column")
    result = {scale: data[:, 0]}
    for requested in names:
        key = str(requested).lower()
        if key not in columns:
            raise ValueError(f"{path}: no vector {requested!r}; the file has {', '.join(columns)}")
        start, width = columns[key]
        result[requested] = data[:, start] if width == 1 else data[:, start] + 1j * data[:, start + 1]
    return result


def sample_levels(t, v, times, vdd):
    t = _real("t", t, 2)
    v = _real("v", v, 2)
    _same_length("t", t, "v", v)
    _increasing("t", t)
    times = _real("times", np.atleast_1d(times))
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise ValueError(f"sample time {times[outside][0]:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")

    levels = np.interp(times, t, v)
    undecided = (levels > LOGIC_LOW * vdd) & (levels < LOGIC_HIGH * vdd)
    if np.any(undecided):
        first = np.flatnonzero(undecided)[0]
        raise ValueError(f"undecided level {levels[first]:.4g} V at {times[first]:g} s "
                         f"(between {LOGIC_LOW:.0%} and {LOGIC_HIGH:.0%} of {vdd:g} V)")
    return (levels >= LOGIC_HIGH * vdd).astype(int)


def ideal_codes(vin, lsb=0.025):
    vin = _real("vin", np.ravel(vin)).reshape(np.shape(vin))
    lsb = _number("lsb", lsb)
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, got {lsb}")
    thresholds = (np.arange(1, CODES) - MID_THRESHOLD) * lsb
    return np.sum(vin[..., np.newaxis] > thresholds, axis=-1)


def thermometer_to_code(bits):
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bits are not numeric") from None
    if bits.ndim != 2 or bits.shape[1] != LEVELS or bits.shape[0] == 0:
        raise ValueError(f"bits must have shape (n, {LEVELS}) with n >= 1, got {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.sum(axis=1).astype(int)


def ramp_transition_levels(vin, codes):
    vin = _real("vin", vin, 2)
    codes = _codes("codes", codes)
    _same_length("vin", vin, "codes", codes)
    step = (vin[-1] - vin[0]) / (vin.size - 1)
    if step <= 0:
        raise ValueError("vin must be an increasing ramp")
    if np.max(np.abs(np.diff(vin) - step)) > RAMP_STEP_TOLERANCE * step:
        raise ValueError("vin must be uniformly spaced")

    below = np.array([np.count_nonzero(codes < k) for k in range(1, CODES)])
    return vin[0] - step / 2 + step * below


def dnl_inl(levels):
    levels = _real("levels", levels)
    if levels.size != LEVELS:
        raise ValueError(f"levels must hold {LEVELS} transition levels, got {levels.size}")
    if levels[-1] <= levels[0]:
        raise ValueError(f"T{LEVELS} ({levels[-1]:g}) must lie above T1 ({levels[0]:g})")
    lsb = (levels[-1] - levels[0]) / (LEVELS - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(LEVELS)
    return dnl, inl


def missing_codes(codes):
    codes = _codes("codes", codes)
    return CODES - np.unique(codes).size


def code_errors(codes, vin, lsb=0.025):
    codes = _codes("codes", codes)
    vin = _real("vin", vin)
    _same_length("codes", codes, "vin", vin)
    return int(np.count_nonzero(np.abs(codes - ideal_codes(vin, lsb)) > 1))


def average_power(t, supplies, t_start, period):
    t = _real("t", t, 2)
    _increasing("t", t)
    t_start = _number("t_start", t_start)
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    if not supplies:
        raise ValueError("no supplies given")

    power = np.zeros_like(t)
    for number, supply in enumerate(supplies):
        try:
            voltage, current = supply
        except (TypeError, ValueError):
            raise ValueError(f"supply {number} must be a (voltage, current) pair") from None
        voltage = _real(f"supply {number} voltage", voltage)
        current = _real(f"supply {number} current", current)
        _same_length("t", t, f"supply {number} voltage", voltage)
        _same_length("t", t, f"supply {number} current", current)
        power -= voltage * current

    # allow for rounding when the run ends exactly on a period boundary
    periods = math.floor((t[-1] - t_start) / period + 1e-9)
    if periods < 1:
        raise ValueError(f"not one whole period of {period:g} s fits between {t_start:g} s and {t[-1]:g} s")
    t_stop = min(t_start + periods * period, t[-1])

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, power)
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def integrated_noise(freq, density, f_low, f_high):
    freq = _real("freq", freq, 2)
    density = _real("density", density, 2)
    _same_length("freq", freq, "density", density)
    _increasing("freq", freq)
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    if not f_low < f_high:
        raise ValueError(f"f_low ({f_low:g} Hz) must lie below f_high ({f_high:g} Hz)")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")

    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    spectrum = np.interp(points, freq, density ** 2)
    return float(math.sqrt(np.trapezoid(spectrum, points)))


def ktc_noise(capacitance, temp_c):
    capacitance = _number("capacitance", capacitance)
    temperature = _number("temp_c", temp_c) + ZERO_CELSIUS
    if capacitance <= 0:
        raise ValueError(f"capacitance must be positive, got {capacitance}")
    if temperature <= 0:
        raise ValueError(f"temperature must lie above absolute zero, got {temp_c} C")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def group_delay(freq, response, f0):
    freq = _real("freq", freq, 3)
    _increasing("freq", freq)
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("response is not numeric") from None
    if response.ndim != 1:
        raise ValueError(f"response must be one-dimensional, got shape {response.shape}")
    _same_length("freq", freq, "response", response)
    if not np.all(np.isfinite(response)):
        raise ValueError("response contains NaN or infinite values")
    if np.any(response == 0):
        raise ValueError("response is zero somewhere, so its phase is undefined")
    f0 = _number("f0", f0)
    if not freq[1] <= f0 <= freq[-2]:
        raise ValueError(f"f0 {f0:g} Hz needs a grid point on each side ({freq[1]:g} to {freq[-2]:g} Hz)")

    omega = 2 * math.pi * freq
    phase = np.unwrap(np.angle(response))

    # second-order central difference on an uneven grid
    before = omega[1:-1] - omega[:-2]
    after = omega[2:] - omega[1:-1]
    slope = (before ** 2 * phase[2:] - after ** 2 * phase[:-2] + (after ** 2 - before ** 2) * phase[1:-1]) \
        / (before * after * (before + after))
    return float(np.interp(f0, freq[1:-1], -slope))
