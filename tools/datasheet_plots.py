#!/usr/bin/env python3
import argparse
import csv
import functools
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

RUN = ROOT / "build" / "signoff" / "pilwatt"
PLOTS = ROOT / "doc" / "plots"

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
SAMPLES = 30
TRANSFER_POINTS = 81
TRANSFER_ROW = 9
SHOWN_ROWS = (0, 2, 4, 6, 8)            # Vy of -0.5, -0.25, 0, 0.25 and 0.5 V
STARTUP_AT = 500e-6
FINAL_WINDOW = 0.5e-3
POWER_PERIOD = 1e-6
POWER_WINDOW = 20e-6
TRIM_TAIL = 20e-6

# SPECIFICATION LIMITS
GAIN_LIMITS = (3.04, 3.36)              # 1/V
BANDWIDTH_MIN_HZ = 5e6
FILTER_LIMITS_HZ = (5e3, 20e3)
SETTLE_PCT = 1.0
OFFSET_PCT = 5.0
TRIMMED_PCT = 0.5


# READING

def names_file(read):
    """Make every failure of a reader name the file that it read."""
    @functools.wraps(read)
    def reader(path, *args):
        try:
            return read(path, *args)
        except measure.MeasureError as error:
            if str(path) in str(error):
                raise
            raise measure.MeasureError(f"{path}: {error}") from None
        except (OSError, ValueError) as error:
            raise measure.MeasureError(f"{path}: {error}") from None
    return reader


@names_file
def read_figure(path, name):
    """The one value that a post script printed as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(f"{name} ="):
            continue
        try:
            value = float(line.split("=", 1)[1])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
        if not np.isfinite(value):
            raise measure.MeasureError(f"{path}:{number}: {name} is not finite")
        values.append(value)
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {len(values)} lines of {name}, expected 1")
    return values[0]


@names_file
def read_gains(path):
    """Gain rows of values.csv, keyed by (corner, temperature, supply)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    gains = {}
    with path.open(newline="") as stream:
        rows = csv.reader(stream)
        header = next(rows, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise measure.MeasureError(f"{path}: header is not row,where,value,unit")
        for row in rows:
            if not row or row[0] != "gain":
                continue
            number = rows.line_num
            match = re.fullmatch(r"(\w+) temp=(-?\d+) vdd=(\d+\.\d+)", row[1]) if len(row) >= 4 else None
            if match is None or row[3] != "1/V":
                raise measure.MeasureError(f"{path}:{number}: unparsed gain row {','.join(row)!r}")
            try:
                value = float(row[2])
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: unparsed gain {row[2]!r}") from None
            if not np.isfinite(value):
                raise measure.MeasureError(f"{path}:{number}: gain is not finite")
            key = (match[1], int(match[2]), float(match[3]))
            if key not in [(c, t, s) for c in CORNERS for t in TEMPERATURES for s in SUPPLIES]:
                raise measure.MeasureError(f"{path}:{number}: gain at {row[1]}, outside the plotted conditions")
            if key in gains:
                raise measure.MeasureError(f"{path}:{number}: second gain at {row[1]}")
            gains[key] = value
    missing = [f"{c} temp={t} vdd={s}" for c in CORNERS for t in TEMPERATURES for s in SUPPLIES
               if (c, t, s) not in gains]
    if missing:
        raise measure.MeasureError(f"{path}: no gain at {', '.join(missing)}")
    return gains


@names_file
def read_transfer(path):
    """Rows of the DC grid as (Vy, Vx, vout), each row sorted by Vx."""
    table = measure.read_table(path, ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"])
    if table["sweep"].size != TRANSFER_POINTS or np.any(table["sweep"] != np.arange(TRANSFER_POINTS)):
        raise measure.MeasureError(f"sweep index is not 0 to {TRANSFER_POINTS - 1}")

    # the sweep turns at each row end, so a row is nine consecutive points
    rows = []
    for start in range(0, TRANSFER_POINTS, TRANSFER_ROW):
        part = slice(start, start + TRANSFER_ROW)
        order = np.argsort(table["vx"][part])
        rows.append((float(np.median(table["vy"][part])), table["vx"][part][order], table["vout"][part][order]))
    return rows


@names_file
def read_response(path):
    """Frequency and the magnitude of an AC record in dB, relative to its lowest frequency."""
    table = measure.read_table(path, ["freq", "real", "imag"])
    freq = table["freq"]
    magnitude = np.hypot(table["real"], table["imag"])
    if freq.size < 3 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise measure.MeasureError("frequency axis must be positive and rise")
    if np.any(magnitude <= 0):
        raise measure.MeasureError("zero response")
    return freq, 20 * np.log10(magnitude / magnitude[0])


@names_file
def read_startup(path):
    """Time, vout and the final value, which is the mean over the last 0.5 ms as the post script takes it."""
    table = measure.read_table(path, ["time", "vout", "vg", "iref"])
    time, vout = table["time"], table["vout"]
    if time[-1] < STARTUP_AT + FINAL_WINDOW:
        raise measure.MeasureError(f"record ends at {time[-1]:g} s")
    final = measure.window_mean(time, vout, time[-1] - FINAL_WINDOW, time[-1])
    return time, vout, final


def running_mean(time, value, span):
    """Time-weighted mean of value over the span before each instant, from one span after the start."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] - time[0] < span:
        raise measure.MeasureError(f"record is shorter than {span:g} s")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    kept = time >= time[0] + span
    earlier = np.interp(time[kept] - span, time, area)
    return time[kept], (area[kept] - earlier) / span


@names_file
def read_power(path):
    """Time, vout, its running mean over one input period and the ideal output over the post script's window."""
    table = measure.read_table(path, ["time", "vout", "vx", "vy", "vg", "iref"])
    time = table["time"]
    _, ideal, _ = measure.power_error_pct(time, table["vout"], table["vx"], table["vy"],
                                          time[-1] - POWER_WINDOW, time[-1])
    return time, table["vout"], running_mean(time, table["vout"], POWER_PERIOD), ideal


@names_file
def read_trim(path):
    """Signed trim value and output offset in % FS of each of the 32 codes, read as benches/post.py reads them."""
    table = measure.read_table(path, ["time", "vout", "trim4", "trim3", "trim2", "trim1", "trim0", "vg", "iref"])
    pins = [table[name] for name in ("trim4", "trim3", "trim2", "trim1", "trim0")]
    levels = measure.trim_levels(table["time"], table["vout"], pins, 0.5 * max(pin.max() for pin in pins), TRIM_TAIL)
    return {code: (measure.trim_value(code), measure.offset_pct(level)) for code, level in levels.items()}


def read_samples(folder, corner, name):
    return np.array([read_figure(folder / f"{corner}_sample_{number}" / "post.log", name)
                     for number in range(1, SAMPLES + 1)])


def read_run(run):
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise measure.MeasureError(f"{spec}: no such folder")
    return {
        "transfer": {corner: read_transfer(spec / "transfer" / corner / "transfer.dat") for corner in CORNERS},
        "gain": read_gains(spec / "values.csv"),
        "bandwidth": {(corner, source): read_response(spec / "mult_ac" / corner / f"mult_ac_{source}.dat")
                      for corner in CORNERS for source in ("x", "y")},
        "filter": {corner: read_response(spec / "lpf_ac" / corner / "lpf_ac.dat") for corner in CORNERS},
        "startup": {corner: read_startup(spec / "startup" / corner / "startup.dat") for corner in CORNERS},
        "power": {corner: read_power(spec / "power" / corner / "power.dat") for corner in CORNERS},
        "offset": {corner: read_samples(spec / "offset", corner, "offset_pct") for corner in CORNERS},
        "trimmed": read_samples(spec / "trim_search", "tt", "trimmed_pct"),
        "trim": {corner: read_trim(spec / "trim_sweep" / corner / "trim_sweep.dat") for corner in CORNERS},
    }


# DRAWING

COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LIMIT = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}


def pyplot():
    # matplotlib is imported here and not at the top, so the tests of the reading code need NumPy alone
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7,
                         "legend.framealpha": 0.9})
    return plt


def figure(plt, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(6.4, 4.2), dpi=100, layout="constrained", **options)


def draw_transfer(plt, data):
    fig, axes = figure(plt)
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    shades = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(SHOWN_ROWS)))
    for corner in CORNERS:
        for shade, index in zip(shades, SHOWN_ROWS):
            vy, vx, vout = data[corner][index]
            axes.plot(vx, vout, styles[corner], color=shade, marker="o" if corner == "tt" else None,
                      markersize=3, label=f"{vy:+.2f} V" if corner == "tt" else None)
    first = axes.legend(title="Vy", loc="upper center")
    axes.add_artist(first)
    axes.legend([plt.Line2D([], [], color="black", linestyle=styles[corner]) for corner in CORNERS], CORNERS,
                title="corner", loc="lower center")
    axes.set_xlabel("Vx (V)")
    axes.set_ylabel("vout (V)")
    axes.set_title("DC transfer, vout against Vx")
    return fig


def draw_gain(plt, data):
    fig, axes = figure(plt, 1, len(CORNERS), sharey=True)
    markers = {3.0: "v", 3.3: "o", 3.6: "^"}
    for panel, corner in zip(axes, CORNERS):
        for supply in SUPPLIES:
            panel.plot(TEMPERATURES, [data[(corner, temperature, supply)] for temperature in TEMPERATURES],
                       marker=markers[supply], color=COLOURS[corner], markersize=4)
        for limit in GAIN_LIMITS:
            panel.axhline(limit, **LIMIT)
        panel.set_title(corner)
        panel.set_xlabel("temperature (C)")
        panel.set_xticks(TEMPERATURES)
    axes[0].set_ylim(3.0, 3.4)
    axes[0].set_ylabel("conversion gain (1/V)")
    handles = [plt.Line2D([], [], color="black", marker=markers[supply], markersize=4) for supply in SUPPLIES]
    handles.append(plt.Line2D([], [], **LIMIT))
    fig.legend(handles, [f"{supply:.1f} V" for supply in SUPPLIES] + ["limits 3.04, 3.36 1/V"],
               loc="outside lower center", ncols=4)
    fig.suptitle("Conversion gain over temperature, at three supplies", fontsize=9)
    return fig


def draw_bandwidth(plt, data):
    fig, axes = figure(plt)
    # the two inputs give almost the same curve, so Vx is drawn wide and pale under a dashed Vy
    styles = {"x": {"linewidth": 3.0, "alpha": 0.45}, "y": {"linewidth": 1.0, "linestyle": "--"}}
    for (corner, source), (freq, gain_db) in data.items():
        axes.semilogx(freq, gain_db, color=COLOURS[corner], label=f"{corner}, from V{source}", **styles[source])
    axes.axhline(-3, color="grey", linestyle=":", linewidth=1.0, label="-3 dB")
    axes.axvline(BANDWIDTH_MIN_HZ, **LIMIT, label="limit 5 MHz")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-12, 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("product current, relative to 10 kHz (dB)")
    axes.set_title("Product current from either input, the other at full-scale DC")
    axes.legend(loc="lower left")
    return fig


def draw_filter(plt, data):
    fig, axes = figure(plt)
    for corner, (freq, gain_db) in data.items():
        axes.semilogx(freq, gain_db, color=COLOURS[corner], label=corner)
    axes.axhline(-3, color="grey", linestyle=":", linewidth=1.0, label="-3 dB")
    for limit in FILTER_LIMITS_HZ:
        axes.axvline(limit, **LIMIT, label="limits 5, 20 kHz" if limit == FILTER_LIMITS_HZ[0] else None)
    axes.set_xlim(10, 1e6)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / Vx, relative to 10 Hz (dB)")
    axes.set_title("Averaging filter, whole channel from Vx to vout")
    axes.legend(loc="lower left")
    return fig


def draw_startup(plt, data):
    fig, (upper, lower) = figure(plt, 2, 1, sharex=True, height_ratios=(3, 2))
    for corner, (time, vout, final) in data.items():
        shown = time <= 1e-3
        upper.plot(1e6 * time[shown], vout[shown], color=COLOURS[corner], label=corner)
        lower.plot(1e6 * time[shown], 100 * (vout[shown] - final) / measure.FULL_SCALE_V, color=COLOURS[corner])
    for panel in (upper, lower):
        panel.axvline(1e6 * STARTUP_AT, color="grey", linestyle=":", linewidth=1.0)
    lower.axhspan(-SETTLE_PCT, SETTLE_PCT, color="tab:red", alpha=0.12, label="limit +-1 % FS")
    lower.plot([], [], color="grey", linestyle=":", label="500 us")
    upper.set_ylabel("vout (V)")
    upper.set_title("Start-up after a 10 us supply ramp, both inputs at full scale")
    upper.legend(loc="lower right")
    lower.set_ylim(-3, 3)
    lower.set_xlim(0, 1000)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("vout - final (% FS)")
    lower.legend(loc="lower right")
    return fig


def draw_power(plt, data):
    fig, axes = figure(plt)
    for corner, (time, vout, (mean_time, mean), ideal) in data.items():
        axes.plot(1e6 * time, vout, color=COLOURS[corner], linewidth=0.8, label=f"{corner}, vout")
        axes.plot(1e6 * mean_time, mean, color=COLOURS[corner], linestyle="--", linewidth=1.0,
                  label=f"{corner}, mean over 1 us")
        axes.axhline(ideal, color="tab:red", linestyle=":", linewidth=1.2,
                     label="ideal 1.5 V + 3.2 <Vx Vy>" if corner == CORNERS[-1] else None)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Whole channel, 1 MHz triangular current times a rippled rail")
    axes.legend(loc="lower right", ncols=2)
    return fig


def draw_offset(plt, untrimmed, trimmed):
    fig, (left, right) = figure(plt, 1, 2, width_ratios=(3, 2))
    left.hist([untrimmed[corner] for corner in CORNERS], bins=np.arange(-6, 6.01, 0.25), stacked=True,
              color=[COLOURS[corner] for corner in CORNERS], label=list(CORNERS), edgecolor="white", linewidth=0.5)
    for limit in (-OFFSET_PCT, OFFSET_PCT):
        left.axvline(limit, **LIMIT, label="limits +-5 % FS" if limit > 0 else None)
    left.set_title(f"Before trim, {SAMPLES} samples a corner")
    left.set_xlabel("offset (% FS)")
    left.set_ylabel("samples in bin")
    left.legend(loc="upper left")
    right.hist(trimmed, bins=np.arange(-0.6, 0.601, 0.05), color=COLOURS["tt"], label="tt", edgecolor="white",
               linewidth=0.5)
    for limit in (-TRIMMED_PCT, TRIMMED_PCT):
        right.axvline(limit, **LIMIT, label="limits +-0.5 % FS" if limit > 0 else None)
    right.set_title(f"After trim search, {SAMPLES} samples")
    right.set_xlabel("trimmed offset (% FS)")
    right.legend(loc="upper left")
    return fig


def draw_trim(plt, data):
    fig, axes = figure(plt)
    for corner, levels in data.items():
        # both neutral codes are drawn at zero, each at the end of its own half
        down = [levels[0b10000 | magnitude] for magnitude in range(15, -1, -1)]
        up = [levels[magnitude] for magnitude in range(16)]
        for half, label in ((down, corner), (up, None)):
            axes.plot([value for value, _ in half], [offset for _, offset in half], marker="o", markersize=3,
                      color=COLOURS[corner], label=label)
    axes.set_xlabel("signed trim value")
    axes.set_ylabel("output offset, inputs at zero (% FS)")
    axes.set_xticks(range(-15, 16, 3))
    axes.set_title("Output against trim value, all 32 codes")
    axes.legend(loc="upper left")
    return fig


def draw_all(data, out, source):
    plt = pyplot()
    figures = {
        "transfer.png": draw_transfer(plt, data["transfer"]),
        "gain.png": draw_gain(plt, data["gain"]),
        "bandwidth.png": draw_bandwidth(plt, data["bandwidth"]),
        "filter.png": draw_filter(plt, data["filter"]),
        "startup.png": draw_startup(plt, data["startup"]),
        "power.png": draw_power(plt, data["power"]),
        "offset.png": draw_offset(plt, data["offset"], data["trimmed"]),
        "trim.png": draw_trim(plt, data["trim"]),
    }
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        path = out / name
        fig.savefig(path, metadata={"Software": "tools/datasheet_plots.py", "Source": source})
        plt.close(fig)
        print(f"{path}: {path.stat().st_size // 1000} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from one run of signoff/pilwatt.toml")
    parser.add_argument("--run", type=Path, default=RUN, help="run folder (default build/signoff/pilwatt)")
    parser.add_argument("--out", type=Path, default=PLOTS, help="plot folder (default doc/plots)")
    arguments = parser.parse_args(argv)

    # read every input before drawing, to leave no partial set of plots when one is missing
    try:
        data = read_run(arguments.run)
    except measure.MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    run = arguments.run.resolve()
    draw_all(data, arguments.out, str(run.relative_to(ROOT) if run.is_relative_to(ROOT) else run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
