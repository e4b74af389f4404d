import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

GRID = np.linspace(-0.5, 0.5, 9)


def grid():
    vx, vy = np.meshgrid(GRID, GRID)
    return vx.ravel(), vy.ravel()


# DC TRANSFER

def test_fit_recovers_gain_and_offset():
    vx, vy = grid()
    offset, gain, linearity = measure.fit_product(vx, vy, 1.5 + 3.2 * vx * vy)
    assert gain == pytest.approx(3.2, rel=1e-9)
    assert offset == pytest.approx(1.5, abs=1e-9)
    assert linearity == pytest.approx(0.0, abs=1e-9)


def test_fit_keeps_the_sign():
    vx, vy = grid()
    _, gain, _ = measure.fit_product(vx, vy, 1.5 - 3.2 * vx * vy)
    assert gain == pytest.approx(-3.2, rel=1e-9)


def test_linearity_of_a_single_bump():
    vx, vy = grid()
    vout = 1.5 + 3.2 * vx * vy
    corner = np.nonzero((vx == 0.5) & (vy == 0.5))[0][0]
    vout[corner] += 0.008
    _, _, linearity = measure.fit_product(vx, vy, vout)
    # 8 mV is 1 % of 0.8 V; the fit takes a little of it into gain and offset
    assert 0.9 < linearity < 1.0


@pytest.mark.parametrize("first, second", [(0.008, -0.004), (-0.004, 0.008)])
def test_linearity_picks_the_larger_residual_in_either_order(first, second):
    vx, vy = grid()
    vout = 1.5 + 3.2 * vx * vy
    points = [np.nonzero((vx == 0.25) & (vy == -0.375))[0][0], np.nonzero((vx == -0.125) & (vy == 0.5))[0][0]]
    vout[points[0]] += first
    vout[points[1]] += second
    _, _, linearity = measure.fit_product(vx, vy, vout)
    assert 0.9 < linearity < 1.05


def test_fit_refuses_a_grid_without_product():
    with pytest.raises(measure.MeasureError):
        measure.fit_product(np.zeros(9), GRID, np.ones(9))


def test_fit_refuses_nan():
    vx, vy = grid()
    vout = 1.5 + 3.2 * vx * vy
    vout[3] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_product(vx, vy, vout)


def test_offset_sign_and_scale():
    assert measure.offset_pct(1.54) == pytest.approx(5.0)
    assert measure.offset_pct(1.46) == pytest.approx(-5.0)


# FREQUENCY RESPONSE

def first_order(freq, corner):
    return 1.0 / np.sqrt(1.0 + (freq / corner) ** 2)


def test_f3db_of_a_single_pole():
    freq = np.logspace(2, 7, 201)
    assert measure.f3db(freq, 4.0 * first_order(freq, 1e4)) == pytest.approx(1e4, rel=0.01)


def test_f3db_of_a_second_order_butterworth():
    freq = np.logspace(2, 6, 161)
    s = 1j * freq / 1e4
    response = 1.0 / (s * s + math.sqrt(2.0) * s + 1.0)
    assert measure.f3db(freq, response) == pytest.approx(1e4, rel=0.01)


def test_f3db_refuses_a_rising_response():
    freq = np.logspace(2, 7, 201)
    with pytest.raises(measure.MeasureError):
        measure.f3db(freq, 1.0 / first_order(freq, 1e4))


def test_f3db_refuses_a_falling_axis():
    freq = np.logspace(7, 2, 201)
    with pytest.raises(measure.MeasureError):
        measure.f3db(freq, first_order(freq, 1e4))


# LOOP GAIN

def probe_runs(forward, output_impedance, input_impedance):
    """Node voltages and probe current of a driver with gain -forward, Zo and a load Zi."""
    ratio = output_impedance / input_impedance
    va = -(forward + ratio) / (1.0 + forward + ratio)
    vb = 1.0 / (1.0 + forward + ratio)
    node = 1.0 / ((1.0 + forward) / output_impedance + 1.0 / input_impedance)
    current_into_b = node / input_impedance
    return va, vb, -current_into_b


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1.0 + s / pole1) * (1.0 + s / pole2))


def analytic_margin(dc_gain, pole1, pole2):
    freq = np.logspace(0, 10, 200001)
    loop = two_pole(freq, dc_gain, pole1, pole2)
    index = np.argmin(np.abs(np.abs(loop) - 1.0))
    return 180.0 + math.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("output_impedance, input_impedance", [(1.0, 1e12), (5e3, 20e3), (50e3, 10e3)])
def test_tian_recovers_the_loop_gain(output_impedance, input_impedance):
    freq = np.logspace(1, 8, 141)
    forward = two_pole(freq, 1000.0, 1e3, 1e6)
    va, vb, current = probe_runs(forward, output_impedance, input_impedance)
    loop = measure.tian_loop_gain(va, vb, current)
    expected = forward * input_impedance / (input_impedance + output_impedance)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_phase_margin_of_two_poles():
    freq = np.logspace(1, 9, 801)
    loop = two_pole(freq, 1000.0, 1e3, 1e6)
    assert measure.phase_margin(freq, loop) == pytest.approx(analytic_margin(1000.0, 1e3, 1e6), abs=0.5)


def test_phase_margin_is_not_the_phase_lag():
    freq = np.logspace(1, 9, 801)
    loop = two_pole(freq, 1000.0, 1e3, 3e5)
    margin = measure.phase_margin(freq, loop)
    assert 25 < margin < 35


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_phase_margin_takes_the_worse_of_two_crossings(first, second):
    freq = np.logspace(3, 8, 501)
    knots = np.log10([1e3, 1e6, 2e6, 3e6, 5e6, 1e8])
    magnitude = 10 ** np.interp(np.log10(freq), knots, np.log10([100.0, 1.0, 0.5, 2.0, 1.0, 0.01]))
    phase = np.interp(np.log10(freq), np.log10([1e3, 1e6, 3e6, 5e6, 1e8]),
                      [0.0, first - 180.0, -100.0, second - 180.0, -200.0])
    loop = magnitude * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, loop) == pytest.approx(30.0, abs=0.5)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1000.0, 1e3, 1e6))


def test_phase_margin_refuses_a_loop_below_unity():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


# TIME DOMAIN

def test_settle_error_of_an_exponential():
    time = np.linspace(0.0, 3e-3, 30001)
    vout = 2.3 + 0.2 * np.exp(-time / 100e-6)
    final, error = measure.settle_error_pct(time, vout, 500e-6, (2.5e-3, 3e-3))
    assert final == pytest.approx(2.3, abs=1e-6)
    assert error == pytest.approx(100.0 * 0.2 * math.exp(-5.0) / 0.8, rel=1e-3)


def test_settle_error_is_a_distance_either_side():
    time = np.linspace(0.0, 3e-3, 30001)
    above = measure.settle_error_pct(time, 2.3 + 0.01 * (time < 1e-3), 500e-6, (2.5e-3, 3e-3))[1]
    below = measure.settle_error_pct(time, 2.3 - 0.01 * (time < 1e-3), 500e-6, (2.5e-3, 3e-3))[1]
    assert above == pytest.approx(1.25) and below == pytest.approx(1.25)


def test_valid_time_takes_the_later_waveform():
    time = np.linspace(0.0, 4e-3, 4001)
    supply = np.clip(time / 5e-6, 0.0, 1.0) * 3.3
    reference = np.where(time >= 1e-3, 1.2, 0.0)
    assert measure.valid_time(time, [supply, reference]) == pytest.approx(1e-3, abs=2e-6)
    assert measure.valid_time(time, [reference, supply]) == pytest.approx(1e-3, abs=2e-6)


def test_valid_time_of_a_slow_ramp():
    time = np.linspace(0.0, 8e-3, 8001)
    supply = np.clip(time / 5e-3, 0.0, 1.0) * 3.0
    assert measure.valid_time(time, [supply]) == pytest.approx(0.99 * 5e-3, abs=2e-6)


def test_valid_time_refuses_a_dead_waveform():
    time = np.linspace(0.0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.valid_time(time, [np.zeros(101)])


def test_window_outside_the_record_fails():
    time = np.linspace(0.0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, np.ones(101), 0.5e-3, 2e-3)


def triangle(time, period, low, high):
    phase = (time / period) % 1.0
    return low + (high - low) * (1.0 - np.abs(2.0 * phase - 1.0))


def test_power_error_of_an_ideal_channel():
    time = np.linspace(0.0, 40e-6, 400001)
    vy = triangle(time, 1e-6, 0.05, 0.45)
    vx = triangle(time, 1e-6, 0.35, 0.45)
    ideal = 1.5 + 3.2 * (0.4 * 0.25 + 0.05 * 0.2 / 3.0)
    vout = np.full_like(time, ideal)
    measured, expected, error = measure.power_error_pct(time, vout, vx, vy, 20e-6, 40e-6)
    assert expected == pytest.approx(ideal, abs=1e-5)
    assert error == pytest.approx(0.0, abs=2e-3)


def test_power_error_keeps_the_sign():
    time = np.linspace(0.0, 40e-6, 400001)
    vy = triangle(time, 1e-6, 0.05, 0.45)
    vx = triangle(time, 1e-6, 0.35, 0.45)
    ideal = 1.5 + 3.2 * (0.4 * 0.25 + 0.05 * 0.2 / 3.0)
    error = measure.power_error_pct(time, np.full_like(time, ideal - 0.016), vx, vy, 20e-6, 40e-6)[2]
    assert error == pytest.approx(-2.0, abs=0.01)


# READING

def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-6 1.5\n")
    table = measure.read_table(path, ["time", "vout"])
    assert list(table["vout"]) == [1.0, 1.5]


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["time", "vout"])


@pytest.mark.parametrize("text", [
    " time v(out)\n 0.0 1.0\n 1e-6 nan\n",
    " time v(out)\n 0.0 1.0\n 1e-6\n",
    " time v(out)\n 0.0 1.0\n 1e-6 1.5x\n",
    " time\n 0.0\n",
    " 0.0 1.0\n 1e-6 1.5\n",
    "",
])
def test_read_table_refuses_garbled_data(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "vout"])


# SUPPLY RIPPLE

def sine_record(amplitude, frequency=20e3, periods=4, points=200, level=2.3, growth=0.0):
    time = np.linspace(0.0, periods / frequency, periods * points + 1)
    envelope = 1.0 + growth * time * frequency
    return time, level + amplitude * envelope * np.sin(2 * np.pi * frequency * time)


def test_ripple_of_a_known_sine():
    # 4 mV of amplitude is 8 mV peak to peak, 1 % of 0.8 V
    time, vout = sine_record(0.004)
    assert measure.ripple_pct(time, vout, 50e-6, 2) == pytest.approx(1.0, rel=1e-3)


def test_ripple_tells_a_factor_of_two():
    time, vout = sine_record(0.002)
    assert measure.ripple_pct(time, vout, 50e-6, 2) == pytest.approx(0.5, rel=1e-3)


def test_ripple_reads_only_the_last_periods():
    time, vout = sine_record(0.004)
    vout = vout + 0.05 * (time < 90e-6)
    assert measure.ripple_pct(time, vout, 50e-6, 2) == pytest.approx(1.0, rel=1e-3)


def test_ripple_that_has_not_settled_gives_no_figure():
    time, vout = sine_record(0.004, growth=0.2)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.ripple_pct(time, vout, 50e-6, 2)


def test_ripple_below_the_floor_counts_as_settled():
    time, vout = sine_record(1e-6, growth=0.5)
    assert measure.ripple_pct(time, vout, 50e-6, 2) < 0.001


@pytest.mark.parametrize("periods", [1, 3, 6])
def test_ripple_needs_an_even_window_inside_the_record(periods):
    time, vout = sine_record(0.004, periods=4)
    with pytest.raises(measure.MeasureError):
        measure.ripple_pct(time, vout, 50e-6, periods)


def test_ripple_refuses_nan():
    time, vout = sine_record(0.004)
    vout[-3] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.ripple_pct(time, vout, 50e-6, 2)


def test_supply_sine_is_accepted():
    time, vdd = sine_record(0.05, frequency=1e6, periods=6, level=3.3)
    measure.check_sine(time, vdd, 1e-6, 4, 0.1)


@pytest.mark.parametrize("amplitude, frequency", [(0.025, 1e6), (0.1, 1e6), (0.05, 20e3), (0.05, 2e6)])
def test_supply_sine_of_the_wrong_size_or_frequency_is_refused(amplitude, frequency):
    time = np.linspace(0.0, 6e-6, 6001)
    vdd = 3.3 + amplitude * np.sin(2 * np.pi * frequency * time)
    with pytest.raises(measure.MeasureError):
        measure.check_sine(time, vdd, 1e-6, 4, 0.1)


# OFFSET TRIM

HOLD = 120e-6


def sweep_record(level_of_value, samples=60):
    """A trim sweep in the bench's order, with each pin at 0 or 3.3 V and vout at its level."""
    order = [0b10000 | m for m in range(15, 0, -1)] + [0b10000, 0] + list(range(1, 16))
    time, vout, pins = [], [], [[] for _ in range(5)]
    for index, code in enumerate(order):
        for instant in np.linspace(index * HOLD, (index + 1) * HOLD, samples, endpoint=False):
            time.append(instant)
            vout.append(level_of_value(measure.trim_value(code)))
            for bit in range(5):
                pins[4 - bit].append(3.3 if code >> bit & 1 else 0.0)
    return np.array(time), np.array(vout), [np.array(pin) for pin in pins]


def test_trim_values_of_sign_magnitude_codes():
    assert measure.trim_value(0b00000) == 0
    assert measure.trim_value(0b10000) == 0
    assert measure.trim_value(0b01111) == 15
    assert measure.trim_value(0b10011) == -3
    with pytest.raises(measure.MeasureError):
        measure.trim_value(32)


def test_trim_sweep_of_a_known_step():
    time, vout, pins = sweep_record(lambda value: 1.5 + 0.0028 * value)
    levels = measure.trim_levels(time, vout, pins, 1.65, 20e-6)
    figures = measure.trim_figures(levels)
    assert figures["step_max_pct"] == pytest.approx(0.35, rel=1e-6)
    assert figures["step_min_pct"] == pytest.approx(0.35, rel=1e-6)
    assert figures["range_up_pct"] == pytest.approx(5.25, rel=1e-6)
    assert figures["range_down_pct"] == pytest.approx(5.25, rel=1e-6)
    assert figures["wrong_steps"] == 0
    assert figures["neutral_gap_pct"] == pytest.approx(0.0, abs=1e-9)


def test_trim_sweep_of_a_reversed_direction():
    time, vout, pins = sweep_record(lambda value: 1.5 - 0.0028 * value)
    figures = measure.trim_figures(measure.trim_levels(time, vout, pins, 1.65, 20e-6))
    assert figures["wrong_steps"] == 30
    assert figures["range_up_pct"] == pytest.approx(-5.25, rel=1e-6)
    assert figures["range_down_pct"] == pytest.approx(-5.25, rel=1e-6)


@pytest.mark.parametrize("value", [-8, 8])
def test_trim_sweep_finds_one_double_step_on_either_side(value):
    def level(code_value):
        extra = 0.0028 if (code_value >= value if value > 0 else code_value <= value) else 0.0
        return 1.5 + 0.0028 * code_value + (extra if value > 0 else -extra)
    time, vout, pins = sweep_record(level)
    figures = measure.trim_figures(measure.trim_levels(time, vout, pins, 1.65, 20e-6))
    assert figures["step_max_pct"] == pytest.approx(0.70, rel=1e-6)
    assert figures["step_min_pct"] == pytest.approx(0.35, rel=1e-6)


def test_trim_sweep_counts_a_step_the_wrong_way():
    def level(value):
        return 1.5 + 0.0028 * (value if value != 4 else 2)
    time, vout, pins = sweep_record(level)
    figures = measure.trim_figures(measure.trim_levels(time, vout, pins, 1.65, 20e-6))
    assert figures["wrong_steps"] == 1


def test_trim_sweep_with_a_missing_code_fails():
    time, vout, pins = sweep_record(lambda value: 1.5 + 0.0028 * value)
    keep = time < 31 * HOLD
    with pytest.raises(measure.MeasureError):
        measure.trim_levels(time[keep], vout[keep], [pin[keep] for pin in pins], 1.65, 20e-6)


def test_trim_sweep_with_a_stuck_pin_fails():
    time, vout, pins = sweep_record(lambda value: 1.5 + 0.0028 * value)
    pins[0] = np.zeros_like(pins[0])
    with pytest.raises(measure.MeasureError):
        measure.trim_levels(time, vout, pins, 1.65, 20e-6)


@pytest.mark.parametrize("records", [
    [(0, 1.5060), (15, 1.5480), (0b10010, 1.4995), (0b10011, 1.4970)],
    [(0, 1.5060), (15, 1.5480), (0b10011, 1.4970), (0b10010, 1.4995)],
])
def test_trim_choice_takes_the_nearest_in_either_order(records):
    code, vout, trimmed = measure.trim_choice(records)
    assert code == 0b10010
    assert trimmed == pytest.approx(-0.0625, rel=1e-6)


def test_trim_choice_keeps_the_sign():
    _, _, trimmed = measure.trim_choice([(0, 1.504)])
    assert trimmed == pytest.approx(0.5, rel=1e-6)


def test_trim_choice_without_records_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_choice([])
    with pytest.raises(measure.MeasureError):
        measure.trim_choice([(40, 1.5)])


# OPERATING-POINT METHOD

DONE = "Note: Simulation executed from .control section\n"


@pytest.mark.parametrize("notes, method", [
    ("", 0),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 1),
    ("Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n", 2),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", 3),
])
def test_op_method_of_each_note(tmp_path, notes, method):
    (tmp_path / "run.log").write_text("Circuit: deck\n" + notes + DONE)
    assert measure.op_method(tmp_path / "run.log") == method


@pytest.mark.parametrize("first, second", [
    ("Note: Dynamic gmin stepping completed\n", "Note: Source stepping completed\n"),
    ("Note: Source stepping completed\n", "Note: Dynamic gmin stepping completed\n"),
])
def test_op_method_takes_the_last_resort_in_either_order(tmp_path, first, second):
    (tmp_path / "run.log").write_text(first + second + DONE)
    assert measure.op_method(tmp_path / "run.log") == 2


def test_op_method_refuses_a_missing_or_cut_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.op_method(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nTrying gmin =   1.0E-03 ")
    with pytest.raises(measure.MeasureError):
        measure.op_method(tmp_path / "run.log")


@pytest.mark.parametrize("values, expected", [([0.2, -0.7, 0.5], -0.7), ([-0.2, 0.7, -0.5], 0.7), ([0.7, -0.2], 0.7)])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert measure.largest(values) == expected
    assert measure.largest(values[::-1]) == expected


def test_largest_refuses_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        measure.largest([])
    with pytest.raises(measure.MeasureError):
        measure.largest([0.1, float("nan")])


# SETTLED CURRENTS

def test_settled_mean_of_a_decaying_current():
    time = np.linspace(0.0, 1e-3, 2001)
    current = 42e-6 + 8e-6 * np.exp(-time / 20e-6)
    assert measure.settled_mean(time, current, 1e-3, 40e-6, 1e-9) == pytest.approx(42e-6, abs=1e-12)


def test_settled_mean_keeps_the_sign():
    time = np.linspace(0.0, 1e-3, 2001)
    assert measure.settled_mean(time, np.full_like(time, -3e-6), 0.6e-3, 40e-6, 1e-9) == pytest.approx(-3e-6)


def test_settled_mean_refuses_a_moving_current():
    time = np.linspace(0.0, 1e-3, 2001)
    current = 42e-6 + 1e-6 * time / 1e-3
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.settled_mean(time, current, 1e-3, 40e-6, 20e-9)


def test_settled_mean_refuses_a_span_before_the_record():
    time = np.linspace(0.0, 50e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settled_mean(time, np.ones(101), 50e-6, 40e-6, 1e-9)


@pytest.mark.parametrize("level", [0.5, -0.5])
def test_step_time_of_either_sign(level):
    time = np.linspace(0.0, 1e-3, 1001)
    value = np.interp(time, [0.0, 600e-6, 610e-6, 1e-3], [0.0, 0.0, level, level])
    assert measure.step_time(time, value, 1e-3) == pytest.approx(600e-6)


@pytest.mark.parametrize("value", [np.zeros(11), np.full(11, 0.5)])
def test_step_time_needs_a_step_from_zero(value):
    with pytest.raises(measure.MeasureError):
        measure.step_time(np.linspace(0.0, 1e-3, 11), value, 1e-3)
