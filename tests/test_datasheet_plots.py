import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as plots  # noqa: E402
from datasheet_plots import measure  # noqa: E402


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# POST LOGS

def test_figure_of_a_known_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("untrimmed_pct = -0.357309\nstep_pct = 0.349802\ntrimmed_pct = -0.0130694\n")
    assert plots.read_figure(path, "trimmed_pct") == pytest.approx(-0.0130694)
    assert plots.read_figure(path, "untrimmed_pct") == pytest.approx(-0.357309)


def test_missing_log_names_the_file(tmp_path):
    path = tmp_path / "tt_sample_3" / "post.log"
    with pytest.raises(measure.MeasureError, match="tt_sample_3/post.log: no such file"):
        plots.read_figure(path, "offset_pct")


@pytest.mark.parametrize("text", ["offset_pct = 0.8x\n", "offset_pct = nan\n", "", "no figure: record ends early\n",
                                  "offset_pct = 0.5\noffset_pct = 0.6\n"])
def test_garbled_empty_or_repeated_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=str(path)):
        plots.read_figure(path, "offset_pct")


def test_samples_are_read_in_order_and_one_missing_fails(tmp_path):
    for number in range(1, plots.SAMPLES + 1):
        (tmp_path / f"slow_sample_{number}").mkdir()
        (tmp_path / f"slow_sample_{number}" / "post.log").write_text(f"offset_pct = {0.1 * number - 1.5}\n")
    values = plots.read_samples(tmp_path, "slow", "offset_pct")
    assert values == pytest.approx(0.1 * np.arange(1, 31) - 1.5)
    (tmp_path / "slow_sample_17" / "post.log").unlink()
    with pytest.raises(measure.MeasureError, match="slow_sample_17/post.log"):
        plots.read_samples(tmp_path, "slow", "offset_pct")


# GAIN TABLE

REPLACED = "slow temp=125 vdd=3.6"      # line 19 of the table


def gain_table(path, skip=None, replace=None):
    lines = ["row,where,value,unit,netlist"]
    for corner_index, corner in enumerate(plots.CORNERS):
        for temperature in plots.TEMPERATURES:
            for supply in plots.SUPPLIES:
                where = f"{corner} temp={temperature} vdd={supply:.1f}"
                if where == skip:
                    continue
                value = 3.2 + 0.01 * corner_index + 1e-4 * temperature - 0.02 * (supply - 3.3)
                lines.append(replace if where == REPLACED and replace else f"gain,{where},{value:.6g},1/V,schematic")
    lines += ['gain_mismatch,"tt, 3sigma of 30 samples",3.15,1/V,schematic', "bandwidth,tt,7.41,MHz,schematic"]
    path.write_text("\n".join(lines) + "\n")


def test_gain_of_a_known_table(tmp_path):
    path = tmp_path / "values.csv"
    gain_table(path)
    gains = plots.read_gains(path)
    assert len(gains) == 27
    assert gains[("tt", 27, 3.3)] == pytest.approx(3.2027)
    assert gains[("fast", -40, 3.0)] == pytest.approx(3.2 + 0.02 - 0.004 + 0.006)
    assert gains[("slow", 125, 3.6)] == pytest.approx(3.2 + 0.01 + 0.0125 - 0.006)


def test_missing_gain_condition_fails(tmp_path):
    path = tmp_path / "values.csv"
    gain_table(path, skip="fast temp=27 vdd=3.6")
    with pytest.raises(measure.MeasureError, match="values.csv: no gain at fast temp=27 vdd=3.6"):
        plots.read_gains(path)
    with pytest.raises(measure.MeasureError, match="no such file"):
        plots.read_gains(tmp_path / "other.csv")


@pytest.mark.parametrize("line", ["gain,slow temp=125 vdd=3.6,three,1/V,schematic",
                                  "gain,slow temp=125 vdd=3.6,inf,1/V,schematic",
                                  "gain,slow 125 C 3.6 V,3.2,1/V,schematic",
                                  "gain,slow temp=125 vdd=3.6",
                                  "gain,tt temp=27 vdd=3.3,3.2,1/V,schematic"])
def test_garbled_or_repeated_gain_row_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    gain_table(path, replace=line)
    with pytest.raises(measure.MeasureError, match="values.csv:19"):
        plots.read_gains(path)


# DATA RECORDS

def transfer_rows(gain=3.2):
    """The bench's serpentine grid: Vx turns at each row end, Vy steps once a row."""
    rows = []
    grid = np.linspace(-0.5, 0.5, 9)
    for row, vy in enumerate(grid):
        for vx in (grid if row % 2 == 0 else grid[::-1]):
            rows.append([len(rows), vx, vy, 1.5 + gain * vx * vy, 2.4, 1.05, 10e-6])
    return rows


def test_transfer_rows_of_a_known_grid(tmp_path):
    path = tmp_path / "transfer.dat"
    write(path, ["v-sweep", "vxd", "vyd", "v(vout)", "vg", "vt", "iref"], transfer_rows())
    rows = plots.read_transfer(path)
    assert len(rows) == 9
    vy, vx, vout = rows[1]
    assert vy == pytest.approx(-0.375)
    assert vx == pytest.approx(np.linspace(-0.5, 0.5, 9))
    assert vout[0] == pytest.approx(1.5 + 3.2 * 0.5 * 0.375)
    assert vout[-1] == pytest.approx(1.5 - 3.2 * 0.5 * 0.375)


def test_short_or_garbled_transfer_fails(tmp_path):
    path = tmp_path / "transfer.dat"
    write(path, ["v-sweep", "vxd", "vyd", "v(vout)", "vg", "vt", "iref"], transfer_rows()[:72])
    with pytest.raises(measure.MeasureError, match="transfer.dat"):
        plots.read_transfer(path)
    write(path, ["v-sweep", "vxd", "vyd", "v(vout)", "vg", "vt", "iref"], transfer_rows())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="transfer.dat:41: unparsed"):
        plots.read_transfer(path)


def test_response_of_a_known_pole(tmp_path):
    freq = np.logspace(4, 8, 81)
    response = 5.7e-6 / (1 + 1j * freq / 7e6)
    path = tmp_path / "mult_ac_x.dat"
    write(path, ["frequency", "i_re", "i_im"], np.column_stack([freq, response.real, response.imag]))
    read_freq, gain_db = plots.read_response(path)
    assert read_freq == pytest.approx(freq)
    assert gain_db[0] == pytest.approx(0.0, abs=1e-12)
    assert np.interp(np.log(7e6), np.log(freq), gain_db) == pytest.approx(-3.01, abs=0.02)
    assert gain_db[-1] == pytest.approx(-20 * np.log10(np.hypot(1, 1e8 / 7e6)) + 20 * np.log10(np.hypot(1, 1e4 / 7e6)))


def test_missing_or_empty_response_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="lpf_ac.dat: no such file"):
        plots.read_response(tmp_path / "lpf_ac.dat")
    (tmp_path / "lpf_ac.dat").write_text(" frequency v_re v_im\n")
    with pytest.raises(measure.MeasureError, match="lpf_ac.dat: no data rows"):
        plots.read_response(tmp_path / "lpf_ac.dat")


def test_startup_final_value(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    vout = 2.31 * (1 - np.exp(-time / 40e-6))
    path = tmp_path / "startup.dat"
    write(path, ["time", "v(vout)", "vg", "iref"], np.column_stack([time, vout, 2.4 + 0 * time, 1e-5 + 0 * time]))
    _, _, final = plots.read_startup(path)
    assert final == pytest.approx(2.31, rel=1e-9)
    write(path, ["time", "v(vout)", "vg", "iref"], np.column_stack([time, vout, 2.4 + 0 * time, 1e-5 + 0 * time])[:800])
    with pytest.raises(measure.MeasureError, match="startup.dat: record ends"):
        plots.read_startup(path)


def test_running_mean_removes_the_ripple():
    time = np.arange(0, 20e-6, 10e-9)
    mean_time, mean = plots.running_mean(time, 1.8 + 0.01 * np.sin(2 * np.pi * 1e6 * time), 1e-6)
    assert mean_time[0] == pytest.approx(1e-6)
    assert mean == pytest.approx(1.8, abs=1e-6)
    _, ramp = plots.running_mean(time, time, 1e-6)
    assert ramp == pytest.approx(mean_time - 0.5e-6, abs=1e-12)


@pytest.mark.parametrize("vy, ideal", [(0.25, 1.82), (-0.25, 1.18)])
def test_ideal_power_output(tmp_path, vy, ideal):
    time = np.arange(0, 40e-6, 10e-9)
    rows = np.column_stack([time, 1.8 + 0 * time, 0.4 + 0 * time, vy + 0 * time, 2.4 + 0 * time, 1e-5 + 0 * time])
    path = tmp_path / "power.dat"
    write(path, ["time", "v(vout)", "vxd", "vyd", "vg", "iref"], rows)
    _, _, _, read_ideal = plots.read_power(path)
    assert read_ideal == pytest.approx(ideal, rel=1e-9)


def trim_record(path, level_of_value, hold=120e-6, samples=60):
    order = [0b10000 | magnitude for magnitude in range(15, 0, -1)] + [0b10000, 0] + list(range(1, 16))
    rows = []
    for index, code in enumerate(order):
        for instant in np.linspace(index * hold, (index + 1) * hold, samples, endpoint=False):
            pins = [3.3 if code >> bit & 1 else 0.0 for bit in range(4, -1, -1)]
            rows.append([instant, level_of_value(measure.trim_value(code))] + pins + [2.4, 1e-5])
    header = ["time", "v(vout)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "vg", "iref"]
    write(path, header, rows)


def test_trim_levels_of_a_known_sweep(tmp_path):
    path = tmp_path / "trim_sweep.dat"
    trim_record(path, lambda value: 1.5 + 0.0028 * value + 0.002)
    levels = plots.read_trim(path)
    assert len(levels) == 32
    assert levels[0b01111] == pytest.approx((15, 5.5))
    assert levels[0b11111] == pytest.approx((-15, -5.0))
    assert levels[0b10000] == pytest.approx((0, 0.25))


def test_trim_sweep_with_a_code_missing_fails(tmp_path):
    path = tmp_path / "trim_sweep.dat"
    trim_record(path, lambda value: 1.5 + 0.0028 * value)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-60]) + "\n")
    with pytest.raises(measure.MeasureError, match="trim_sweep.dat: codes never held: 01111"):
        plots.read_trim(path)


# WHOLE RUN

def test_incomplete_run_exits_nonzero_and_names_the_file(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert f"{tmp_path}/spec: no such folder" in capsys.readouterr().err
    for corner in plots.CORNERS:
        write(tmp_path / "spec" / "transfer" / corner / "transfer.dat",
              ["v-sweep", "vxd", "vyd", "v(vout)", "vg", "vt", "iref"], transfer_rows())
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "spec/values.csv: no such file" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
