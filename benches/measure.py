"""Figure extraction for the pilwatt benches."""

import math
from pathlib import Path

import numpy as np

FULL_SCALE_V = 0.8      # output swing at 0.5 V on both inputs
ZERO_LEVEL_V = 1.5      # output at zero power
TYPICAL_GAIN = 3.2      # 1/V


class MeasureError(Exception):
    """A figure that cannot be taken from the data."""


# READING

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of 1-D arrays keyed by the given column names. Any missing
    file, short row, unparsed number or wrong column count raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0].split()
    if all(_is_number(field) for field in header):
        raise MeasureError(f"{path}: no header line (set wr_vecnames)")
    if len(header) != len(columns):
        raise MeasureError(f"{path}: {len(header)} columns, expected {len(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(columns)}


# OPERATING-POINT METHOD
# ngspice's notes for each way to an operating point, the last resort first
OP_METHODS = ((3, "transient op started"), (2, "source stepping completed"), (1, "gmin stepping completed"))
RUN_DONE = "simulation executed"


def op_method(path):
    """Last resort that any operating point of an ngspice batch log needed.

    0 is plain Newton, 1 gmin stepping (dynamic or true), 2 source stepping and 3 the
    pseudo-transient that ngspice falls back to. A log that does not end its run raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace").lower()
    if RUN_DONE not in text:
        raise MeasureError(f"{path}: the simulation did not run to its end")
    for method, note in OP_METHODS:
        if note in text:
            return method
    return 0


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite(*arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0:
            raise MeasureError("empty data")
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite data")


# DC TRANSFER

def fit_product(vx, vy, vout, full_scale=FULL_SCALE_V):
    """Least-squares fit vout = c + k * vx * vy.

    Returns (c, k, linearity_pct), linearity being the largest residual in
    percent of full scale.
    """
    vx, vy, vout = (np.asarray(a, dtype=float) for a in (vx, vy, vout))
    _finite(vx, vy, vout)
    if not (vx.shape == vy.shape == vout.shape):
        raise MeasureError("vx, vy and vout differ in length")
    product = vx * vy
    if vx.size < 4 or np.ptp(product) == 0:
        raise MeasureError("the grid does not span the product")
    design = np.column_stack([np.ones_like(product), product])
    (offset, gain), *_ = np.linalg.lstsq(design, vout, rcond=None)
    residual = vout - design @ np.array([offset, gain])
    return offset, gain, 100.0 * np.max(np.abs(residual)) / full_scale


def offset_pct(vout, zero_level=ZERO_LEVEL_V, full_scale=FULL_SCALE_V):
    """Output offset in percent of full scale."""
    _finite([vout])
    return 100.0 * (float(vout) - zero_level) / full_scale


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    _finite(values)
    return float(values[np.argmax(np.abs(values))])


# FREQUENCY RESPONSE

def f3db(freq, magnitude):
    """First frequency where the magnitude falls 3 dB below its lowest-frequency value."""
    freq, magnitude = np.asarray(freq, dtype=float), np.abs(np.asarray(magnitude))
    _finite(freq, magnitude)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency axis must rise")
    reference = magnitude[0]
    if reference <= 0:
        raise MeasureError("zero response at the lowest frequency")
    level = reference / math.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB")
    index = below[0]
    if index == 0:
        raise MeasureError("response already below -3 dB at the lowest frequency")
    f1, f2 = math.log(freq[index - 1]), math.log(freq[index])
    m1, m2 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    return math.exp(f1 + (math.log(level) - m1) * (f2 - f1) / (m2 - m1))


def tian_loop_gain(va_v, vb_v, iprobe_i):
    """Loop gain by Tian's method.

    The probe is a voltage source from the driven node B (+) to the driving
    node A (-) and a current source into A. va_v and vb_v are v(A) and v(B)
    with 1 V injected and no current; iprobe_i is the probe source's current
    i(vprobe) with 1 A injected and no voltage.
    """
    va_v, vb_v, iprobe_i = (np.asarray(a, dtype=complex) for a in (va_v, vb_v, iprobe_i))
    _finite(va_v.real, va_v.imag, vb_v.real, vb_v.imag, iprobe_i.real, iprobe_i.imag)
    if np.any(vb_v == 0) or np.any(iprobe_i == 0):
        raise MeasureError("probe data has zeros")
    voltage_gain = -va_v / vb_v
    current_gain = -(1.0 + iprobe_i) / iprobe_i
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def phase_margin(freq, loop_gain):
    """Smallest phase margin over every unity-gain crossing, in degrees."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _finite(freq, loop_gain.real, loop_gain.imag)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency axis must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop is not negative feedback at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses unity")
    margins = []
    for index in crossings:
        m1, m2 = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = (0.0 - m1) / (m2 - m1)
        margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    return min(margins)


# TIME DOMAIN

def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform between start and stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    _finite(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time axis must not fall")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settled_mean(time, value, stop, span, tolerance):
    """Mean of a waveform over the span that ends at stop.

    The span before it must give the same mean within tolerance, so a waveform still moving
    at stop gives no figure.
    """
    if span <= 0 or tolerance <= 0:
        raise MeasureError("span and tolerance must be positive")
    last = window_mean(time, value, stop - span, stop)
    before = window_mean(time, value, stop - 2 * span, stop - span)
    if abs(last - before) > tolerance:
        raise MeasureError(f"still moving at {stop:g} s: {before:.6g} then {last:.6g}")
    return last


def step_time(time, value, threshold):
    """Last instant before a waveform that starts at zero first leaves it by more than threshold."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    _finite(time, value)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    away = np.nonzero(np.abs(value) > threshold)[0]
    if abs(value[0]) > threshold:
        raise MeasureError("the waveform does not start at zero")
    if away.size == 0:
        raise MeasureError("the waveform never leaves zero")
    return float(time[away[0] - 1])


def value_at(time, value, instant):
    """Waveform value at one instant, by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    _finite(time, value)
    if not (time[0] <= instant <= time[-1]):
        raise MeasureError(f"{instant:g} s lies outside the record")
    return float(np.interp(instant, time, value))


def valid_time(time, waveforms, fraction=0.99):
    """First instant from which every waveform stays at or above fraction of its final value."""
    time = np.asarray(time, dtype=float)
    _finite(time)
    instant = time[0]
    for waveform in waveforms:
        waveform = np.asarray(waveform, dtype=float)
        _finite(waveform)
        level = fraction * waveform[-1]
        if waveform[-1] <= 0:
            raise MeasureError("a waveform ends at or below zero")
        low = np.nonzero(waveform < level)[0]
        if low.size and low[-1] == waveform.size - 1:
            raise MeasureError("a waveform never settles")
        instant = max(instant, time[low[-1] + 1] if low.size else time[0])
    return float(instant)


def settle_error_pct(time, vout, at, final_window, full_scale=FULL_SCALE_V):
    """Distance of vout at one instant from its final value, in percent of full scale.

    The final value is the mean over final_window (start, stop).
    """
    final = window_mean(time, vout, *final_window)
    return final, 100.0 * abs(value_at(time, vout, at) - final) / full_scale


def power_error_pct(time, vout, vx, vy, start, stop, gain=TYPICAL_GAIN,
                    zero_level=ZERO_LEVEL_V, full_scale=FULL_SCALE_V):
    """Averaged output against the ideal output for the mean of vx * vy, in percent of full scale."""
    time = np.asarray(time, dtype=float)
    power = window_mean(time, np.asarray(vx) * np.asarray(vy), start, stop)
    measured = window_mean(time, vout, start, stop)
    ideal = zero_level + gain * power
    return measured, ideal, 100.0 * (measured - ideal) / full_scale


# SUPPLY RIPPLE

RIPPLE_SETTLED = (0.05, 0.005)      # halves agree within 5 % of the larger or 0.005 % FS


def _span(time, value, start, stop):
    """Peak-to-peak of a waveform between start and stop, with the end values interpolated."""
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    samples = np.concatenate([inside, ends])
    return float(samples.max() - samples.min())


def _last_periods(time, value, period, periods):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    _finite(time, value)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time axis must not fall")
    if not period > 0 or periods < 1:
        raise MeasureError(f"{periods} periods of {period:g} s is no window")
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise MeasureError(f"record of {stop - time[0]:g} s is shorter than {periods} periods of {period:g} s")
    return time, value, start, stop


def ripple_pct(time, value, period, periods, full_scale=FULL_SCALE_V, settled=RIPPLE_SETTLED):
    """Peak-to-peak of a waveform over its last whole periods, in percent of full scale.

    The window holds an even number of periods. Its two halves must give the same peak-to-peak
    within the settled tolerance (relative, and absolute in percent of full scale), so a record
    whose transient has not died out gives no figure.
    """
    if periods < 2 or periods % 2:
        raise MeasureError(f"{periods} periods cannot be split into two whole halves")
    time, value, start, stop = _last_periods(time, value, period, periods)
    middle = start + 0.5 * periods * period
    first, second, whole = _span(time, value, start, middle), _span(time, value, middle, stop), _span(time, value, start, stop)
    relative, absolute = settled
    if abs(first - second) > relative * max(first, second) + absolute * full_scale / 100.0:
        raise MeasureError(f"ripple has not settled: {first:.4g} V then {second:.4g} V peak to peak")
    return 100.0 * whole / full_scale


def check_sine(time, value, period, periods, peak_to_peak, tolerance=0.02):
    """Refuse a record whose last whole periods do not carry the expected sine.

    The peak-to-peak must lie within tolerance of peak_to_peak, and the waveform must cross its
    mean upwards once a period.
    """
    time, value, start, stop = _last_periods(time, value, period, periods)
    measured = _span(time, value, start, stop)
    if abs(measured - peak_to_peak) > tolerance * peak_to_peak:
        raise MeasureError(f"sine of {measured:.4g} V peak to peak, expected {peak_to_peak:g} V")
    inside = (time >= start) & (time <= stop)
    level = window_mean(time, value, start, stop)
    above = value[inside] > level
    rising = int(np.count_nonzero(~above[:-1] & above[1:]))
    if abs(rising - periods) > 1:
        raise MeasureError(f"{rising} rising crossings in {periods} periods")


# OFFSET TRIM

TRIM_CODES = 32
TRIM_SIGN = 0b10000     # set: the code lowers vout


def trim_value(code):
    """Signed trim value of a 5-bit sign-magnitude code."""
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"trim code {code} is not a 5-bit code")
    magnitude = code & 0b01111
    return -magnitude if code & TRIM_SIGN else magnitude


def trim_codes(pins, threshold):
    """Code at each time point from the five pin voltages, trim4 first."""
    if len(pins) != 5:
        raise MeasureError(f"{len(pins)} trim pins, expected 5")
    code = np.zeros(np.asarray(pins[0]).size, dtype=int)
    for pin in pins:
        pin = np.asarray(pin, dtype=float)
        _finite(pin)
        code = 2 * code + (pin > threshold)
    return code


def trim_levels(time, vout, pins, threshold, tail):
    """Settled output of every code: the mean of vout over the last tail seconds that each code is held.

    Every one of the 32 codes must be held once, for at least three tails.
    """
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    _finite(time, vout)
    code = trim_codes(pins, threshold)
    edges = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [code.size]])
    levels = {}
    for start, stop in zip(starts, stops):
        begin, end = time[start], time[stop - 1]
        if end - begin < tail:
            continue            # a pin edge passing the threshold between two codes
        if end - begin < 3 * tail:
            raise MeasureError(f"code {code[start]:05b} is held only {end - begin:g} s")
        if code[start] in levels:
            raise MeasureError(f"code {code[start]:05b} is held twice")
        levels[int(code[start])] = window_mean(time, vout, end - tail, end)
    missing = sorted(set(range(TRIM_CODES)) - set(levels))
    if missing:
        raise MeasureError(f"codes never held: {', '.join(f'{c:05b}' for c in missing)}")
    return levels


def trim_figures(levels, full_scale=FULL_SCALE_V):
    """Step, range and monotonicity of a trim sweep, in percent of full scale.

    Steps run between adjacent signed values from -15 to +15: -1 to zero is taken to 10000,
    zero to +1 from 00000, and the two neutral codes are compared on their own.
    """
    missing = sorted(set(range(TRIM_CODES)) - set(levels))
    if missing:
        raise MeasureError(f"codes without a level: {', '.join(f'{c:05b}' for c in missing)}")
    scale = 100.0 / full_scale
    down = [levels[TRIM_SIGN | magnitude] for magnitude in range(15, 0, -1)] + [levels[TRIM_SIGN]]
    up = [levels[0]] + [levels[magnitude] for magnitude in range(1, 16)]
    steps = scale * np.concatenate([np.diff(down), np.diff(up)])
    return {
        "step_max_pct": float(steps.max()),
        "step_min_pct": float(steps.min()),
        "range_up_pct": scale * (levels[15] - levels[0]),
        "range_down_pct": scale * (levels[0] - levels[TRIM_SIGN | 15]),
        "wrong_steps": int(np.count_nonzero(steps <= 0)),
        "neutral_gap_pct": scale * abs(levels[TRIM_SIGN] - levels[0]),
    }


def trim_choice(records, zero_level=ZERO_LEVEL_V, full_scale=FULL_SCALE_V):
    """The (code, vout) pair nearest the zero level, and its distance from it in percent of full scale."""
    if not records:
        raise MeasureError("no trim records")
    for code, vout in records:
        trim_value(code)
        _finite(np.asarray([vout], dtype=float))
    code, vout = min(records, key=lambda record: abs(record[1] - zero_level))
    return code, vout, 100.0 * (vout - zero_level) / full_scale
