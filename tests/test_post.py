import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


NEWTON_LOG = "Circuit: * run at tt\nNo. of Data Rows : 81\nNote: Simulation executed from .control section\n"


def run_post(bench, folder, log=NEWTON_LOG):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(BENCHES / "post.py"), bench], capture_output=True, text=True,
                            env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_transfer_of_an_ideal_channel(tmp_path):
    grid = np.linspace(-0.5, 0.5, 9)
    rows = []
    for vy in grid:
        for vx in grid:
            rows.append([vx, vx, vy, 1.5 + 3.1 * vx * vy, 2.4, 1.05 + 0.5 * vx * vy, 10e-6])
    write(tmp_path / "transfer.dat", ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"], rows)
    code, figures, _ = run_post("transfer", tmp_path)
    assert code == 0
    assert figures["gain"][0] == pytest.approx(3.1, rel=1e-6)
    assert figures["linearity_pct"][0] == pytest.approx(0.0, abs=1e-6)


def test_transfer_with_a_dead_reference_gives_no_figure(tmp_path):
    grid = np.linspace(-0.5, 0.5, 9)
    rows = [[vx, vx, vy, 1.5 + 3.1 * vx * vy, 2.4, 1.05, 0.0] for vy in grid for vx in grid]
    write(tmp_path / "transfer.dat", ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"], rows)
    code, figures, message = run_post("transfer", tmp_path)
    assert code != 0 and "gain" not in figures and "reference current" in message


def test_transfer_with_a_short_grid_gives_no_figure(tmp_path):
    rows = [[0.5, 0.5, 0.5, 2.3, 2.4, 1.45, 10e-6], [-0.5, -0.5, 0.5, 0.7, 2.4, 0.65, 10e-6]] * 4
    write(tmp_path / "transfer.dat", ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"], rows)
    code, figures, _ = run_post("transfer", tmp_path)
    assert code != 0 and not figures



COLUMNS = ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"]


def fine_grid(bow, vg_low_first=True):
    # vx squared less its grid mean is orthogonal to 1 and to vx vy on the symmetric grid, so the
    # fit keeps the gain and leaves a residual of bow (0.25 - 0.0875) at the grid edge
    grid = np.linspace(-0.5, 0.5, 41)
    mean = np.mean(grid ** 2)
    rows = []
    for row, vy in enumerate(grid):
        vg = 2.4 if (row < 20) == vg_low_first else 2.5
        for vx in grid:
            rows.append([vx, vx, vy, 1.5 + 3.1 * vx * vy + bow * (vx ** 2 - mean), vg, 1.05, 10e-6])
    return rows


@pytest.mark.parametrize("bow", [0.02, -0.02])
def test_transfer_fine_known_bow(tmp_path, bow):
    write(tmp_path / "transfer_fine.dat", COLUMNS, fine_grid(bow))
    code, figures, _ = run_post("transfer_fine", tmp_path)
    assert code == 0
    assert figures["gain"][0] == pytest.approx(3.1, rel=1e-6)
    assert figures["linearity_pct"][0] == pytest.approx(100 * 0.02 * 0.1625 / 0.8, rel=1e-4)


@pytest.mark.parametrize("low_first", [True, False])
def test_transfer_fine_takes_the_highest_vg(tmp_path, low_first):
    write(tmp_path / "transfer_fine.dat", COLUMNS, fine_grid(0.0, low_first))
    code, figures, _ = run_post("transfer_fine", tmp_path)
    assert code == 0 and figures["vg_max_v"][0] == pytest.approx(2.5)


def test_transfer_fine_refuses_the_coarse_grid(tmp_path):
    grid = np.linspace(-0.5, 0.5, 9)
    rows = [[vx, vx, vy, 1.5 + 3.1 * vx * vy, 2.4, 1.05, 10e-6] for vy in grid for vx in grid]
    write(tmp_path / "transfer_fine.dat", COLUMNS, rows)
    code, figures, message = run_post("transfer_fine", tmp_path)
    assert code != 0 and not figures and "1681" in message


def test_transfer_fine_refuses_a_garbled_record(tmp_path):
    write(tmp_path / "transfer_fine.dat", COLUMNS, fine_grid(0.02))
    lines = (tmp_path / "transfer_fine.dat").read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    (tmp_path / "transfer_fine.dat").write_text("\n".join(lines) + "\n")
    code, figures, message = run_post("transfer_fine", tmp_path)
    assert code != 0 and not figures and "unparsed" in message


def test_transfer_fine_without_its_record_gives_no_figure(tmp_path):
    write(tmp_path / "transfer.dat", COLUMNS, fine_grid(0.02))
    code, figures, message = run_post("transfer_fine", tmp_path)
    assert code != 0 and not figures and "no such file" in message

def test_missing_record_gives_no_figure(tmp_path):
    code, figures, message = run_post("power", tmp_path)
    assert code != 0 and not figures and "no such file" in message


def startup_record(path, final, iref=10e-6, vg=2.4):
    time = np.linspace(0.0, 3e-3, 3001)
    vout = final - 0.5 * np.exp(-time / 50e-6)
    write(path / "startup.dat", ["time", "vout", "vg", "iref"],
          np.column_stack([time, vout, np.full_like(time, vg), np.full_like(time, iref)]))


def test_startup_of_a_live_channel(tmp_path):
    startup_record(tmp_path, 2.30)
    code, figures, _ = run_post("startup", tmp_path)
    assert code == 0
    assert figures["settle_err_pct"][0] == pytest.approx(100 * 0.5 * np.exp(-10.0) / 0.8, abs=1e-4)


@pytest.mark.parametrize("final, iref, vg", [(1.50, 10e-6, 2.4), (2.30, 0.0, 2.4), (2.30, 10e-6, 0.3)])
def test_startup_of_a_stuck_channel_gives_no_figure(tmp_path, final, iref, vg):
    startup_record(tmp_path, final, iref, vg)
    code, figures, message = run_post("startup", tmp_path)
    assert code == 0 and "settle_err_pct" not in figures and "no settling figure" in message
    assert figures["final_v"][0] == pytest.approx(final, abs=1e-6)
    assert figures["iref_ua"][0] == pytest.approx(1e6 * iref, abs=1e-6)


def test_supply_prints_both_records(tmp_path):
    time = np.linspace(0.0, 60e-6, 121)
    for record, current in (("supply_zero", 300e-6), ("supply_full", 320e-6)):
        write(tmp_path / f"{record}.dat", ["time", "idd", "vg", "iref"],
              np.column_stack([time, np.full_like(time, current), np.full_like(time, 2.4), np.full_like(time, 10e-6)]))
    code, figures, _ = run_post("supply", tmp_path)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx([300.0, 320.0])


def write_loop(path, record, pole, iref=10e-6, vg=2.4, current_iref=10e-6, current_vg=2.4):
    freq = np.logspace(0, 9, 361)
    loop = 1e3 / ((1.0 + 1j * freq / 1e3) * (1.0 + 1j * freq / pole))
    # unidirectional probe: the voltage run gives the loop gain, the current run is made large
    vb = np.ones_like(freq, dtype=complex)
    va = -loop
    current = np.full_like(freq, -1e-12, dtype=complex)
    write(path / f"{record}.dat", ["freq", "va_re", "va_im", "vb_re", "vb_im", "i_re", "i_im"],
          np.column_stack([freq, va.real, va.imag, vb.real, vb.imag, current.real, current.imag]))
    write(path / f"{record}_state.dat", ["vdd", "iref", "vg"], [[3.3, iref, vg]])
    write(path / f"{record}_state_current.dat", ["vdd", "iref", "vg"], [[3.3, current_iref, current_vg]])


@pytest.mark.parametrize("second_poles", [(1e6, 3e5), (3e5, 1e6)])
def test_bota_loop_reports_the_worse_record(tmp_path, second_poles):
    for record, pole in zip(("bota_pos", "bota_neg"), second_poles):
        write_loop(tmp_path, record, pole)
    code, figures, _ = run_post("bota_loop", tmp_path)
    assert code == 0
    # two poles at 1 kHz and 300 kHz with 60 dB: crossing near 510 kHz, margin near 30.7 deg
    assert figures["pm_deg"][0] == pytest.approx(30.7, abs=0.5)
    assert max(figures["pm_bota_pos_deg"][0], figures["pm_bota_neg_deg"][0]) > 45.0
    assert figures["iref_bota_pos_ua"][0] == pytest.approx(10.0)


@pytest.mark.parametrize("iref, vg", [(0.0, 2.4), (10e-6, 0.3), (10e-6, 1.77), (10e-6, 3.5)])
def test_loop_away_from_its_operating_point_gives_no_figure(tmp_path, iref, vg):
    write_loop(tmp_path, "servo", 1e6, iref=iref, vg=vg)
    code, figures, error = run_post("servo_loop", tmp_path)
    assert code == 1
    assert "pm_deg" not in figures
    assert "no figure" in error


@pytest.mark.parametrize("iref, vg", [(0.0, 2.4), (10e-6, 0.3)])
def test_loop_whose_second_analysis_left_the_operating_point_gives_no_figure(tmp_path, iref, vg):
    write_loop(tmp_path, "servo", 1e6, current_iref=iref, current_vg=vg)
    code, figures, error = run_post("servo_loop", tmp_path)
    assert code == 1
    assert "pm_deg" not in figures
    assert "no figure" in error


def test_loop_without_its_state_record_gives_no_figure(tmp_path):
    write_loop(tmp_path, "iref", 1e6)
    (tmp_path / "iref_state.dat").unlink()
    code, figures, _ = run_post("iref_loop", tmp_path)
    assert code == 1
    assert "pm_deg" not in figures


def test_loop_without_its_second_state_record_gives_no_figure(tmp_path):
    write_loop(tmp_path, "iref", 1e6)
    (tmp_path / "iref_state_current.dat").unlink()
    code, figures, _ = run_post("iref_loop", tmp_path)
    assert code == 1
    assert "pm_deg" not in figures


def test_unknown_bench_is_refused(tmp_path):
    code, _, _ = run_post("nonsense", tmp_path)
    assert code == 2


def write_ac(path, name, corner_hz, iref=10e-6, vg=2.4):
    freq = np.logspace(1, 8, 281)
    response = 1.0 / (1.0 + 1j * freq / corner_hz)
    write(path / f"{name}.dat", ["freq", "real", "imag"], np.column_stack([freq, response.real, response.imag]))
    write(path / f"{name}_state.dat", ["vdd", "iref", "vg"], [[3.3, iref, vg]])


def test_mult_ac_reports_the_lower_corner(tmp_path):
    write_ac(tmp_path, "mult_ac_x", 8e6)
    write_ac(tmp_path, "mult_ac_y", 6e6)
    code, figures, _ = run_post("mult_ac", tmp_path)
    assert code == 0
    assert figures["f3db_mhz"][0] == pytest.approx(6.0, rel=0.02)


@pytest.mark.parametrize("vg_x, vg_y", [(2.4, 1.77), (1.77, 2.4)])
def test_mult_ac_with_either_analysis_away_from_its_operating_point_gives_no_figure(tmp_path, vg_x, vg_y):
    write_ac(tmp_path, "mult_ac_x", 8e6, vg=vg_x)
    write_ac(tmp_path, "mult_ac_y", 6e6, vg=vg_y)
    code, figures, error = run_post("mult_ac", tmp_path)
    assert code == 1
    assert "f3db_mhz" not in figures
    assert "no figure" in error


def test_lpf_ac_corner_and_its_state(tmp_path):
    write_ac(tmp_path, "lpf_ac", 10e3)
    code, figures, _ = run_post("lpf_ac", tmp_path)
    assert code == 0
    assert figures["f3db_khz"][0] == pytest.approx(10.0, rel=0.02)
    write_ac(tmp_path, "lpf_ac", 10e3, iref=0.0)
    code, figures, _ = run_post("lpf_ac", tmp_path)
    assert code == 1
    assert "f3db_khz" not in figures


def write_search(folder, records, iref=10e-6, vg=2.4):
    for number, (code, vout) in enumerate(records, start=1):
        write(folder / f"trim_search_{number}.dat", ["vdd", "code", "v(vout)", "vg", "iref"],
              [[3.3, code, vout, vg, iref]])


def test_trim_search_reports_the_nearest_code(tmp_path):
    write_search(tmp_path, [(0, 1.5064), (15, 1.5484), (0b10010, 1.5008), (0b10011, 1.4980)])
    code, figures, _ = run_post("trim_search", tmp_path)
    assert code == 0
    assert figures["untrimmed_pct"][0] == pytest.approx(0.8, rel=1e-6)
    assert figures["step_pct"][0] == pytest.approx(0.35, rel=1e-6)
    assert figures["value"][0] == -2
    assert figures["trimmed_pct"][0] == pytest.approx(0.1, rel=1e-6)


def test_trim_search_with_a_lost_record_gives_no_figure(tmp_path):
    write_search(tmp_path, [(0, 1.5064), (15, 1.5484), (0b10010, 1.5008)])
    code, figures, _ = run_post("trim_search", tmp_path)
    assert code != 0
    assert "trimmed_pct" not in figures


def test_trim_search_away_from_the_operating_point_gives_no_figure(tmp_path):
    write_search(tmp_path, [(0, 1.5064), (15, 1.5484), (0b10010, 1.5008), (0b10011, 1.4980)], iref=0.0)
    code, figures, _ = run_post("trim_search", tmp_path)
    assert code != 0
    assert "trimmed_pct" not in figures


def test_operating_point_method_is_printed(tmp_path):
    grid = np.linspace(-0.5, 0.5, 9)
    rows = [[vx, vx, vy, 1.5 + 3.2 * vx * vy, 2.4, 1.05, 10e-6] for vy in grid for vx in grid]
    write(tmp_path / "transfer.dat", ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"], rows)
    code, figures, _ = run_post("transfer", tmp_path)
    assert code == 0 and figures["op_method"] == [0.0]
    fallback = "Note: Starting dynamic gmin stepping\nNote: Transient op started\n" + NEWTON_LOG
    code, figures, _ = run_post("transfer", tmp_path, log=fallback)
    assert code == 0 and figures["op_method"] == [3.0]


def test_operating_point_method_needs_the_log(tmp_path):
    grid = np.linspace(-0.5, 0.5, 9)
    rows = [[vx, vx, vy, 1.5 + 3.2 * vx * vy, 2.4, 1.05, 10e-6] for vy in grid for vx in grid]
    write(tmp_path / "transfer.dat", ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"], rows)
    code, figures, message = run_post("transfer", tmp_path, log=None)
    assert code != 0 and "op_method" not in figures and "run.log" in message


def common_mode_records(folder, vout_of):
    points = [(0, 0), (0, 0), (0.5, -0.5), (-0.5, 0.5), (0.5, 0.5)]
    for number, (vx, vy) in enumerate(points, start=1):
        write(folder / f"common_mode_{number}.dat", ["scale", "vx", "vy", "vout", "vg", "iref"],
              [[0, vx, vy, vout_of(vx, vy), 2.4, 10e-6]])


def test_common_mode_reads_the_error_against_the_typical_gain(tmp_path):
    # 4 mV high at every point is 0.5 % FS; the third point 8 mV low is -1 % FS
    common_mode_records(tmp_path, lambda vx, vy: 1.504 + 3.2 * vx * vy - (0.012 if vx > 0 > vy else 0))
    code, figures, _ = run_post("common_mode", tmp_path)
    assert code == 0
    assert figures["case_error_pct"][0] == pytest.approx(-1.0, abs=1e-6)
    assert figures["error_pct"][0] == pytest.approx(-1.0, abs=1e-6)


def test_common_mode_refuses_a_missing_point(tmp_path):
    common_mode_records(tmp_path, lambda vx, vy: 1.5 + 3.2 * vx * vy)
    (tmp_path / "common_mode_4.dat").unlink()
    code, figures, _ = run_post("common_mode", tmp_path)
    assert code != 0 and "error_pct" not in figures




SUPPLY_BLOCKS = ["reference", "bota_x", "bota_y", "core", "replica", "servo", "trim", "filter", "buffer"]
ZERO_UA = [51.5, 71.6, 71.7, 63.6, 42.3, 15.6, 0.16, 3.6, 20.5]
FULL_UA = [51.4, 71.5, 71.8, 72.3, 42.2, 15.5, 0.17, 3.5, 20.4]


def supply_blocks_record(path, zero=ZERO_UA, full=FULL_UA, total_shift=0.0, drift=0.0, iref=10e-6, final_input=0.5):
    time = np.linspace(0.0, 1e-3, 2001)
    step = np.clip((time - 600e-6) / 10e-6, 0.0, 1.0)
    columns = [1e-6 * (a + (b - a) * step) + drift * time for a, b in zip(zero, full)]
    total = sum(columns) + total_shift
    rows = np.column_stack([time, final_input * step, total, *columns, np.full_like(time, 2.4), np.full_like(time, iref)])
    write(path / "supply_blocks.dat", ["time", "input", "idd", *SUPPLY_BLOCKS, "vg", "iref"], rows)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_blocks_gives_every_block(tmp_path, order):
    zero, full = ZERO_UA[::order], FULL_UA[::order]
    supply_blocks_record(tmp_path, zero, full)
    code, figures, _ = run_post("supply_blocks", tmp_path)
    assert code == 0
    for name, a, b in zip(SUPPLY_BLOCKS, zero, full):
        assert figures[f"idd_{name}_zero_ua"][0] == pytest.approx(a, abs=1e-6)
        assert figures[f"idd_{name}_full_ua"][0] == pytest.approx(b, abs=1e-6)
    assert figures["idd_zero_ua"][0] == pytest.approx(sum(zero), abs=1e-6)
    assert figures["idd_full_ua"][0] == pytest.approx(sum(full), abs=1e-6)


@pytest.mark.parametrize("settings, message", [
    ({"total_shift": 0.1e-6}, "block pins carry"),
    ({"drift": 1e-3}, "still moving"),
    ({"iref": 0.0}, "reference current"),
    ({"final_input": 0.25}, "not at full scale"),
])
def test_supply_blocks_refuses_a_bad_record(tmp_path, settings, message):
    supply_blocks_record(tmp_path, **settings)
    code, figures, error = run_post("supply_blocks", tmp_path)
    assert code != 0 and not figures and message in error


def test_supply_blocks_refuses_a_missing_column(tmp_path):
    supply_blocks_record(tmp_path)
    lines = (tmp_path / "supply_blocks.dat").read_text().splitlines()
    (tmp_path / "supply_blocks.dat").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    code, figures, _ = run_post("supply_blocks", tmp_path)
    assert code != 0 and not figures


def test_supply_blocks_refuses_a_missing_record(tmp_path):
    code, figures, error = run_post("supply_blocks", tmp_path)
    assert code != 0 and not figures and "no such file" in error


def psrr_records(folder, ripple_20k, ripple_1m, supply=0.05, iref=10e-6):
    # a ripple figure in % FS is written as a sine of that peak-to-peak share of 0.8 V
    for name, frequency, ripple in (("20k", 20e3, ripple_20k), ("1m", 1e6, ripple_1m)):
        periods = 4 if name == "20k" else 6
        time = np.linspace(0.0, periods / frequency, 200 * periods + 1)
        phase = 2 * np.pi * frequency * time
        vout = 2.3 + 0.5 * ripple / 100 * 0.8 * np.sin(phase + 1.0)
        vdd = 3.3 + supply * np.sin(phase)
        write(folder / f"psrr_{name}.dat", ["time", "vdd", "vout", "vg", "iref"],
              np.column_stack([time, vdd, vout, np.full_like(time, 2.4), np.full_like(time, iref)]))


@pytest.mark.parametrize("ripple_20k, ripple_1m", [(0.2, 0.05), (0.05, 0.2)])
def test_psrr_reports_both_frequencies_and_the_larger(tmp_path, ripple_20k, ripple_1m):
    psrr_records(tmp_path, ripple_20k, ripple_1m)
    code, figures, _ = run_post("psrr", tmp_path)
    assert code == 0
    assert figures["ripple_20k_pct"][0] == pytest.approx(ripple_20k, rel=2e-3)
    assert figures["ripple_1m_pct"][0] == pytest.approx(ripple_1m, rel=2e-3)
    assert figures["ripple_pct"][0] == pytest.approx(0.2, rel=2e-3)
    assert figures["vout_20k_v"][0] == pytest.approx(2.3, abs=1e-4)


def test_psrr_without_a_record_gives_no_figure(tmp_path):
    psrr_records(tmp_path, 0.2, 0.05)
    (tmp_path / "psrr_1m.dat").unlink()
    code, figures, message = run_post("psrr", tmp_path)
    assert code != 0 and "ripple_pct" not in figures and "psrr_1m.dat" in message


@pytest.mark.parametrize("supply, iref", [(0.0, 10e-6), (0.025, 10e-6), (0.05, 0.0)])
def test_psrr_without_its_supply_sine_or_state_gives_no_figure(tmp_path, supply, iref):
    psrr_records(tmp_path, 0.2, 0.05, supply=supply, iref=iref)
    code, figures, _ = run_post("psrr", tmp_path)
    assert code != 0 and "ripple_pct" not in figures


def test_psrr_with_a_garbled_record_gives_no_figure(tmp_path):
    psrr_records(tmp_path, 0.2, 0.05)
    path = tmp_path / "psrr_20k.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("psrr", tmp_path)
    assert code != 0 and "ripple_pct" not in figures
