import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402

KNOWN = model_params.Parameters(v_zero=1.502, gain=3.158, quad=0.163, f0=11.9e3, q_factor=0.61,
                                vout_low=0.017, vout_high=3.02, trim_step=3.02e-3)


def grid():
    points = np.array(model_bench.dc_points())
    return points[:, 0], points[:, 1]


# BLOCK FITS

def test_squarer_fit_recovers_a_known_law():
    current = np.linspace(-10.5e-6, 10.5e-6, 21)
    output = 8.54e-6 + 2.82e4 * current ** 2 + 7.47e12 * current ** 4
    s0, k2, k4 = model_params.fit_squarer(current, output)
    assert s0 == pytest.approx(8.54e-6, rel=1e-9)
    assert k2 == pytest.approx(2.82e4, rel=1e-9)
    assert k4 == pytest.approx(7.47e12, rel=1e-7)


def test_transconductor_fit_keeps_its_sign_and_cubic():
    vin = np.linspace(-0.5, 0.5, 9)
    current = -4e-9 - 1.0007e-5 * vin + 5e-10 * vin ** 2 + 1.47e-8 * vin ** 3
    gm, g3 = model_params.fit_transconductor(vin, current)
    assert gm == pytest.approx(-1.0007e-5, rel=1e-9)
    assert g3 == pytest.approx(1.47e-8, rel=1e-6)


def test_line_fit_gives_transresistance_and_zero_level():
    difference = np.linspace(-6e-6, 6e-6, 42)
    zero, slope, worst = model_params.fit_line(difference, 1.502 + 139.9e3 * difference)
    assert zero == pytest.approx(1.502)
    assert slope == pytest.approx(139.9e3)
    assert worst < 1e-12


def test_node_resistance_counts_two_branches():
    held = np.array([0.9, 1.0, 1.1])
    branches = [1e-9 + 1e-8 * (held - 1.0)] * 4 + [-1e-9 - 1e-8 * (held - 1.0)] * 4
    assert model_params.node_resistance(held, branches) == pytest.approx(50e6)


@pytest.mark.parametrize("f0, q_factor", [(10e3, 0.7), (11.9e3, 0.61), (8.3e3, 1.2)])
def test_low_pass_corner_of_a_known_biquad(f0, q_factor):
    freq = np.logspace(2, 5, 121)
    s = 2j * math.pi * freq
    omega = 2 * math.pi * f0
    response = 0.999 * omega ** 2 / (s * s + s * omega / q_factor + omega ** 2)
    found_f0, found_q, gain = model_params.low_pass_corner(freq, response)
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q_factor, rel=2e-3)
    assert gain == pytest.approx(0.999, rel=2e-4)


def test_low_pass_with_a_swapped_sign_gives_no_corner():
    freq = np.logspace(2, 5, 121)
    s = 2j * math.pi * freq
    omega = 2 * math.pi * 10e3
    response = -omega ** 2 / (s * s + s * omega / 0.7 + omega ** 2)
    with pytest.raises(measure.MeasureError):
        model_params.low_pass_corner(freq, response)


# MODEL COEFFICIENTS

def quarter_square_channel(vx, vy, gm, g3, s0, k2, k4, r_tr, zero):
    """The channel written out block by block: transconductors, four squarers, conveyor."""
    def branch(v):
        return gm * v + g3 * v ** 3

    def squarer(current):
        return s0 + k2 * current ** 2 + k4 * current ** 4

    ix, iy = branch(vx), branch(vy)
    product = squarer(ix + iy) + squarer(-(ix + iy)) - squarer(ix - iy) - squarer(-(ix - iy))
    return zero + r_tr * product


def test_coefficients_reproduce_a_quarter_square_core():
    vx, vy = grid()
    gain, quad = model_params.product_coefficients(-1.0007e-5, 0.0, 2.82e4, 7.47e12, 139.9e3)
    expected = quarter_square_channel(vx, vy, -1.0007e-5, 0.0, 8.5e-6, 2.82e4, 7.47e12, 139.9e3, 1.5)
    model = 1.5 + gain * vx * vy + quad * vx * vy * (vx ** 2 + vy ** 2)
    assert np.max(np.abs(model - expected)) < 1e-12
    assert gain == pytest.approx(3.158, rel=2e-3)


def test_transconductor_cubic_enters_the_quadratic_error():
    vx, vy = grid()
    g3 = 1.47e-8
    gain, quad = model_params.product_coefficients(-1.0007e-5, g3, 2.82e4, 7.47e12, 139.9e3)
    expected = quarter_square_channel(vx, vy, -1.0007e-5, g3, 8.5e-6, 2.82e4, 7.47e12, 139.9e3, 1.5)
    model = 1.5 + gain * vx * vy + quad * vx * vy * (vx ** 2 + vy ** 2)
    # only terms of sixth order and above are left out
    assert 100 * np.max(np.abs(model - expected)) / 0.8 < 0.005


# COMPARISON

def test_known_model_agrees_with_itself():
    vx, vy = grid()
    assert model_bench.agreement_pct(KNOWN.dc(vx, vy), KNOWN.dc(vx, vy)) == 0


def test_swapped_sign_of_the_gain_is_caught():
    vx, vy = grid()
    swapped = model_params.Parameters(**dict(vars(KNOWN), gain=-KNOWN.gain, quad=-KNOWN.quad))
    error = model_bench.agreement_pct(KNOWN.dc(vx, vy), swapped.dc(vx, vy))
    # twice the full-scale product at 0.5 V on both inputs
    full = 2 * (KNOWN.gain * 0.25 + KNOWN.quad * 0.25 * 0.5)
    assert error == pytest.approx(100 * full / 0.8, rel=1e-9)
    assert error > 2


def test_factor_of_two_in_the_gain_is_caught():
    vx, vy = grid()
    doubled = model_params.Parameters(**dict(vars(KNOWN), gain=2 * KNOWN.gain, vout_high=5.0))
    error = model_bench.agreement_pct(KNOWN.dc(vx, vy), doubled.dc(vx, vy))
    assert error == pytest.approx(100 * KNOWN.gain * 0.25 / 0.8, rel=1e-9)


@pytest.mark.parametrize("where", [0, -1])
def test_agreement_takes_the_worst_point_in_either_order(where):
    vx, vy = grid()
    channel = KNOWN.dc(vx, vy)
    model = channel.copy()
    model[where] += 0.016
    model[len(model) // 2] -= 0.004
    assert model_bench.agreement_pct(channel, model) == pytest.approx(2.0)


def test_records_on_other_inputs_are_refused():
    vx, vy = grid()
    with pytest.raises(measure.MeasureError):
        model_bench.check_inputs((vx, vy), (vx, vy[::-1]))


def test_model_that_ignores_its_parameters_is_caught():
    vx, vy = grid()
    default = model_params.Parameters(**dict(vars(KNOWN), gain=3.2, quad=0.0))
    with pytest.raises(measure.MeasureError):
        model_bench.check_model(KNOWN, vx, vy, default.dc(vx, vy))


def test_model_output_stops_at_the_buffer_range():
    assert KNOWN.dc(0.5, 0.5) < KNOWN.vout_high
    narrow = model_params.Parameters(**dict(vars(KNOWN), vout_high=2.0))
    assert narrow.dc(0.5, 0.5) == 2.0


# AVERAGING

def test_ripple_figures_of_a_known_waveform():
    time = np.linspace(0, 40e-6, 40001)
    phase = (time / 1e-6) % 1.0
    triangle = np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))
    vy = 0.25 + 0.2 * triangle
    vx = 0.4 + 0.05 * triangle
    power = 0.1 + 0.05 * 0.2 / 3
    vout = 1.5 + 3.2 * power + 0.008 + 0.002 * np.sin(2 * math.pi * time / 1e-6)
    measured, ideal, error, ripple = model_bench.ripple_figures(time, vout, vx, vy)
    assert ideal == pytest.approx(1.5 + 3.2 * power, abs=1e-6)
    assert error == pytest.approx(1.0, abs=1e-3)
    assert ripple == pytest.approx(0.5, rel=1e-3)
    _, _, error, _ = model_bench.ripple_figures(time, vout - 0.016, vx, vy)
    assert error == pytest.approx(-1.0, abs=1e-3)


def test_spectrum_finds_a_known_line():
    step = 20e-9
    time = np.arange(0, 2e-3, step)
    vout = 1.8 + 30e-6 * np.sin(2 * math.pi * 1e6 * time)
    freq, amplitude = model_bench.spectrum(time, vout, step)
    assert model_bench.line_amplitude(freq, amplitude, 1e6) == pytest.approx(30e-6, rel=0.02)
    assert model_bench.line_amplitude(freq, amplitude, 2e6) < 1e-9


def test_spectrum_takes_repeated_time_points_and_refuses_a_falling_axis():
    step = 20e-9
    time = np.arange(0, 1e-3, step)
    vout = 1.8 + 30e-6 * np.sin(2 * math.pi * 1e6 * time)
    repeated = np.insert(time, 500, time[500])
    freq, amplitude = model_bench.spectrum(repeated, np.insert(vout, 500, vout[500]), step)
    assert model_bench.line_amplitude(freq, amplitude, 1e6) == pytest.approx(30e-6, rel=0.02)
    with pytest.raises(measure.MeasureError):
        model_bench.spectrum(time[::-1], vout, step)


# RECORDS AND RUNS

def test_ngspice_error_in_the_log_fails():
    with pytest.raises(measure.MeasureError):
        model_params.check_log("Circuit: x\nError on line 18 or its substitute:\n")
    with pytest.raises(measure.MeasureError):
        model_params.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    model_params.check_log("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n")


def fake_kit(tmp_path, monkeypatch, script):
    """A stand-in ngspice and OSDI files, so simulate() runs without the kit."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    for name in model_params.KIT_OSDI:
        (kit / name).write_text("")
    model = tmp_path / "pilwatt.osdi"
    model.write_text("")
    binary = tmp_path / "bin"
    binary.mkdir()
    ngspice = binary / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(model_params, "MODEL_OSDI", model)
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_simulate_reads_a_good_record(tmp_path, monkeypatch):
    run = fake_kit(tmp_path, monkeypatch, "printf 'v-sweep vout\\n0 1.5\\n1 1.6\\n' > zero.dat\n")
    records = model_params.simulate(run, "deck", "title\n.end\n", {"zero": ["sweep", "vout"]})
    assert list(records["zero"]["vout"]) == [1.5, 1.6]
    assert "osdi" in (run / ".spiceinit").read_text()


def test_simulate_with_a_missing_record_fails(tmp_path, monkeypatch):
    run = fake_kit(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(measure.MeasureError):
        model_params.simulate(run, "deck", "title\n.end\n", {"zero": ["sweep", "vout"]})


def test_simulate_with_a_garbled_record_fails(tmp_path, monkeypatch):
    run = fake_kit(tmp_path, monkeypatch, "printf 'v-sweep vout\\n0 1.5\\n1 nonsense\\n' > zero.dat\n")
    with pytest.raises(measure.MeasureError):
        model_params.simulate(run, "deck", "title\n.end\n", {"zero": ["sweep", "vout"]})


def test_simulate_with_a_failed_ngspice_fails(tmp_path, monkeypatch):
    run = fake_kit(tmp_path, monkeypatch, "printf 'v-sweep vout\\n0 1.5\\n1 1.6\\n' > zero.dat\nexit 1\n")
    with pytest.raises(measure.MeasureError):
        model_params.simulate(run, "deck", "title\n.end\n", {"zero": ["sweep", "vout"]})


def test_simulate_without_the_compiled_model_fails(tmp_path, monkeypatch):
    run = fake_kit(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.setattr(model_params, "MODEL_OSDI", tmp_path / "absent.osdi")
    with pytest.raises(measure.MeasureError):
        model_params.simulate(run, "deck", "title\n.end\n", {})


def test_bench_without_its_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "dc"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == ""


# COMPILED MODEL

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model" / "pilwatt.va"), "-o", str(folder / "pilwatt.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'pilwatt.osdi'}\n")
    return folder


def run_model(folder, lines, analysis):
    deck = "\n".join(["pilwatt model test", KNOWN.model_card(), ".option reltol=1e-6 vntol=1e-9"] + lines
                     + [".control", analysis, ".endc", ".end", ""])
    (folder / "test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    model_params.check_log(result.stdout + result.stderr)
    return result.stdout


def settled(folder, vx, vy, code):
    pins = ["3.3" if bit == "1" else "0" for bit in code]
    lines = ["vdd vdd 0 3.3", f"vxp vxp 0 {1.2 + vx / 2}", f"vxn vxn 0 {1.2 - vx / 2}",
             f"vyp vyp 0 {1.2 + vy / 2}", f"vyn vyn 0 {1.2 - vy / 2}", "vref vref 0 1.2"]
    lines += [f"vt{index} t{index} 0 {level}" for index, level in zip((4, 3, 2, 1, 0), pins)]
    lines += ["nmodel vdd 0 vxp vxn vyp vyn vref vout t4 t3 t2 t1 t0 pilwatt_model", "rload vout 0 1meg"]
    output = run_model(folder, lines, "op\nprint v(vout) i(vxp) i(vyn) i(vref)")
    values = {}
    for line in output.splitlines():
        if line.startswith(("v(", "i(")):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_compiled_model_follows_its_transfer(compiled):
    for vx, vy in ((0.5, 0.5), (-0.375, 0.25), (0.0, 0.0)):
        values = settled(compiled, vx, vy, "00000")
        assert values["v(vout)"] == pytest.approx(float(KNOWN.dc(vx, vy)), abs=1e-6)
        assert values["i(vxp)"] == 0 and values["i(vyn)"] == 0 and values["i(vref)"] == 0


@pytest.mark.parametrize("code, steps", [("00000", 0), ("10000", 0), ("00001", 1), ("10001", -1),
                                         ("01000", 8), ("11111", -15), ("00110", 6)])
def test_compiled_model_trim_is_sign_magnitude(compiled, code, steps):
    values = settled(compiled, 0.25, 0.25, code)
    base = float(KNOWN.dc(0.25, 0.25))
    assert values["v(vout)"] - base == pytest.approx(steps * KNOWN.trim_step, abs=1e-6)


def test_compiled_model_settles_at_its_corner(compiled):
    lines = ["vdd vdd 0 3.3", "vxp vxp 0 pwl(0 1.2 1n 1.45)", "vxn vxn 0 pwl(0 1.2 1n 0.95)",
             "vyp vyp 0 1.45", "vyn vyn 0 0.95", "vref vref 0 1.2",
             "nmodel vdd 0 vxp vxn vyp vyn vref vout 0 0 0 0 0 pilwatt_model"]
    output = run_model(compiled, lines, "tran 0.1u 400u 0 0.1u\nmeas tran peak max v(vout)\n"
                                        "meas tran final find v(vout) at=400u")
    values = {}
    for line in output.splitlines():
        if line.startswith(("peak", "final")):
            name, value = line.split("=")[:2]
            values[name.strip()] = float(value.split()[0])
    peak, final = values["peak"], values["final"]
    start = float(KNOWN.dc(0, 0))
    assert final == pytest.approx(float(KNOWN.dc(0.5, 0.5)), abs=1e-5)
    # Q 0.61 leaves an overshoot of about 1.3 % of the step
    overshoot = (peak - final) / (final - start)
    damping = 1 / (2 * KNOWN.q_factor)
    assert overshoot == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), abs=2e-3)


# TRIM STEP

def test_trim_steps_of_known_codes():
    up, down, mean = model_params.trim_steps(1.5, 1.5 + 15 * 3.0e-3, 1.5 - 15 * 3.2e-3)
    assert up == pytest.approx(3.0e-3, rel=1e-9)
    assert down == pytest.approx(3.2e-3, rel=1e-9)
    assert mean == pytest.approx(3.1e-3, rel=1e-9)


@pytest.mark.parametrize("up, down", [(1.5 - 0.045, 1.5 - 0.045), (1.5 + 0.045, 1.5 + 0.045)])
def test_trim_steps_the_wrong_way_fail(up, down):
    with pytest.raises(measure.MeasureError):
        model_params.trim_steps(1.5, up, down)


def test_trim_steps_of_a_garbled_record_fail():
    with pytest.raises(measure.MeasureError):
        model_params.trim_steps(1.5, float("nan"), 1.45)


def test_model_op_method_takes_the_worst_deck(tmp_path):
    done = "Note: Simulation executed from .control section\n"
    (tmp_path / "model_bias.log").write_text("Note: Dynamic gmin stepping completed\n" + done)
    (tmp_path / "model_core.log").write_text(done)
    (tmp_path / "command.log").write_text("signoff's own log, no ngspice notes\n")
    assert model_params.op_method(tmp_path) == 1
    (tmp_path / "model_core.log").write_text("Note: Transient op started\n" + done)
    assert model_params.op_method(tmp_path) == 3


def test_model_op_method_needs_a_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_params.op_method(tmp_path)
