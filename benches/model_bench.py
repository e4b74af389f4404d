"""Command benches of the Verilog-A model: DC agreement with the transistors, averaging, records."""

import sys

import numpy as np

import measure
import model_params
import post

GRID_STEP = 0.125
CYCLE = 1e-6

# OFF-GRID POINTS
# Cell centres walked after the grid, every move 0.125 V on each input, products of both signs.
OFF_GRID = [(0.4375, 0.4375), (0.3125, 0.3125), (0.1875, 0.1875), (0.0625, 0.0625),
            (-0.0625, 0.1875), (-0.1875, 0.3125), (-0.3125, 0.4375), (-0.4375, 0.3125),
            (-0.3125, 0.1875), (-0.1875, 0.0625), (-0.0625, -0.0625), (0.0625, -0.1875),
            (0.1875, -0.3125), (0.3125, -0.4375)]


def serpentine(count, span=0.5):
    """The transfer grid walked row by row, turning at each row end, so every step moves one input."""
    levels = np.linspace(-span, span, count)
    points = []
    for row, vy in enumerate(levels):
        for vx in (levels if row % 2 == 0 else levels[::-1]):
            points.append((float(vx), float(vy)))
    return points


def dc_points():
    return serpentine(9) + OFF_GRID


def table_source(name, node, values):
    pairs = [f"({index}, {value!r})" for index, value in enumerate(values)]
    lines = [f"{name} {node} 0 table {{v(index)}} ="]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    return "\n".join(lines)


def sweep_sources(points):
    return "\n".join([
        "vindex index 0 0",
        table_source("exs", "sx", [point[0] for point in points]),
        table_source("eys", "sy", [point[1] for point in points]),
    ])


# TRIM POINTS
# zero input, then the full positive and the full negative code
TRIM_VALUES = (15, -15)


def zero_index(points):
    index = [number for number, point in enumerate(points) if point == (0.0, 0.0)]
    if not index:
        raise measure.MeasureError("the walk has no point at zero input")
    return index[0]


def trim_tail(record, vectors, prepare=""):
    vdd = model_params.supply()
    lines = [f"alter vindex {zero_index(dc_points())}"]
    for pin in (3, 2, 1, 0):
        lines.append(f"alter vtrim{pin} {vdd!r}")
    lines += ["op", prepare, f"wrdata {record}_trim_up.dat {vectors}", f"alter vtrim4 {vdd!r}", "op", prepare,
              f"wrdata {record}_trim_down.dat {vectors}"]
    return "\n".join(line for line in lines if line)


def channel_grid_deck(points):
    return f"""pilwatt model_dc: transistor channel on the DC grid
{model_params.channel_header()}
* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* GRID WALK
{sweep_sources(points)}
{model_params.CHANNEL}
.control
set wr_singlescale
set wr_vecnames
{model_params.OPERATING_POINT}
save v(vxp) v(vxn) v(vyp) v(vyn) v(vout) v(xdut.vg) v(xdut.x1.xref.vr)
dc vindex 0 {len(points) - 1} 1
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata channel_dc.dat vxd vyd v(vout) v(xdut.vg) iref
{trim_tail("channel", "v(vout) v(xdut.vg) iref", "let iref = v(xdut.x1.xref.vr) / 120k")}
.endc
.end
"""


MODEL = model_params.TRIM_PINS + """
* MODEL AND LOAD
nmodel vdd 0 vxp vxn vyp vyn vref vout trim4 trim3 trim2 trim1 trim0 pilwatt_model
cload vout 0 10p
rload vout 0 1meg
"""


def model_grid_deck(parameters, points, record, trim=False):
    return f"""pilwatt model on a DC grid
{parameters.model_card()}
.option reltol=1e-6 vntol=1e-9

* SUPPLY AND REFERENCE
vdd vdd 0 {model_params.supply()!r}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* GRID WALK
{sweep_sources(points)}
{model_params.INPUTS}{MODEL}
.control
set wr_singlescale
set wr_vecnames
dc vindex 0 {len(points) - 1} 1
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
wrdata {record}.dat vxd vyd v(vout)
{trim_tail(record, "v(vout)") if trim else ""}
.endc
.end
"""


def power_deck(parameters, stop, start, step):
    return f"""pilwatt model: 1 MHz triangular current times a rippled rail
{parameters.model_card()}
.option reltol=1e-6 vntol=1e-9

* SUPPLY AND REFERENCE
vdd vdd 0 {model_params.supply()!r}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
* vy is a triangle from 0.05 to 0.45 V, vx is 0.4 V with a +-0.05 V ripple in phase with it
vxp0 xp 0 pwl(0 1.4 0.25u 1.425 0.75u 1.375 1u 1.4) r=0
vxn0 xn 0 pwl(0 1.0 0.25u 0.975 0.75u 1.025 1u 1.0) r=0
vyp0 yp 0 pwl(0 1.325 0.25u 1.425 0.75u 1.225 1u 1.325) r=0
vyn0 yn 0 pwl(0 1.075 0.25u 0.975 0.75u 1.175 1u 1.075) r=0
rxp xp vxp 2k
rxn xn vxn 2k
ryp yp vyp 2k
ryn yn vyn 2k
{MODEL}
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} {start} {step}
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
wrdata power.dat v(vout) vxd vyd
.endc
.end
"""


# FIGURES

def agreement_pct(channel, model, full_scale=measure.FULL_SCALE_V):
    """Largest |model - channel| over every point, in percent of full scale."""
    channel, model = np.asarray(channel, dtype=float), np.asarray(model, dtype=float)
    measure._finite(channel, model)
    if channel.shape != model.shape:
        raise measure.MeasureError("model and channel records differ in length")
    return 100.0 * float(np.max(np.abs(model - channel))) / full_scale


def check_inputs(first, second, tolerance=1e-9):
    """Both records must be taken at the same inputs."""
    for one, other in zip(first, second):
        one, other = np.asarray(one), np.asarray(other)
        if one.shape != other.shape or np.max(np.abs(one - other)) > tolerance:
            raise measure.MeasureError("model and channel records are not on the same inputs")


def check_model(parameters, vx, vy, vout, trim=0, tolerance=1e-5):
    """The compiled model must follow its own equations, or its parameters did not reach it."""
    expected = parameters.dc(vx, vy, trim)
    if np.max(np.abs(np.asarray(vout) - expected)) > tolerance:
        raise measure.MeasureError("the compiled model does not follow its equations")


def ripple_figures(time, vout, vx, vy, cycles=20, cycle=CYCLE):
    """Averaging error and peak-to-peak ripple over the last cycles, in percent of full scale."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    measure._finite(time, vout)
    stop = time[-1]
    start = stop - cycles * cycle
    measured, ideal, error = measure.power_error_pct(time, vout, vx, vy, start, stop)
    window = (time >= start) & (time <= stop)
    samples = np.concatenate([vout[window], np.interp([start], time, vout)])
    return measured, ideal, error, 100.0 * float(np.ptp(samples)) / measure.FULL_SCALE_V


def spectrum(time, vout, step):
    """One-sided amplitude spectrum of vout resampled on a uniform grid, Hann window."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    measure._finite(time, vout)
    if time.size < 16 or np.any(np.diff(time) < 0):
        raise measure.MeasureError("record too short for a spectrum, or its time axis falls")

    # steps taken at a source breakpoint can print as one time point, so repeats are dropped
    rising = np.concatenate([[True], np.diff(time) > 0])
    time, vout = time[rising], vout[rising]
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, vout)
    window = np.hanning(grid.size)
    amplitude = 2.0 * np.abs(np.fft.rfft((samples - samples.mean()) * window)) / window.sum()
    return np.fft.rfftfreq(grid.size, step), amplitude


def line_amplitude(freq, amplitude, at, bins=3):
    """Largest amplitude within a few bins of a line, which catches its Hann leakage."""
    index = int(np.argmin(np.abs(freq - at)))
    return float(np.max(amplitude[max(index - bins, 0):index + bins + 1]))


# BENCHES

def dc(folder):
    parameters = model_params.extract(folder)
    points = dc_points()

    records = model_params.simulate(folder, "model_dc_channel", channel_grid_deck(points), {
        "channel_dc": ["sweep", "vx", "vy", "vout", "vg", "iref"],
        "channel_trim_up": ["scale", "vout", "vg", "iref"],
        "channel_trim_down": ["scale", "vout", "vg", "iref"]})
    channel = records["channel_dc"]
    channel_trim = [records[f"channel_trim_{side}"] for side in ("up", "down")]
    for state in channel_trim:
        post.check_state(1e6 * state["iref"][0], state["vg"][0])
    if channel["vx"].size != len(points):
        raise measure.MeasureError(f"channel record has {channel['vx'].size} points, expected {len(points)}")
    post.check_state(1e6 * channel["iref"].min(), channel["vg"].min())
    post.check_state(1e6 * channel["iref"].max(), channel["vg"].max())

    records = model_params.simulate(folder, "model_dc_model",
                                    model_grid_deck(parameters, points, "model_dc", trim=True), {
        "model_dc": ["sweep", "vx", "vy", "vout"],
        "model_dc_trim_up": ["scale", "vout"],
        "model_dc_trim_down": ["scale", "vout"]})
    model = records["model_dc"]
    model_trim = [records[f"model_dc_trim_{side}"] for side in ("up", "down")]
    check_inputs((channel["vx"], channel["vy"]), (model["vx"], model["vy"]))
    check_model(parameters, model["vx"], model["vy"], model["vout"])
    check_model(parameters, [0.0, 0.0], [0.0, 0.0], [state["vout"][0] for state in model_trim], TRIM_VALUES)

    grid = slice(0, 81)
    _, channel_gain, channel_linearity = measure.fit_product(channel["vx"][grid], channel["vy"][grid],
                                                             channel["vout"][grid])
    _, model_gain, model_linearity = measure.fit_product(model["vx"][grid], model["vy"][grid], model["vout"][grid])
    # gain is fitted on the model's own grid record, as the transfer bench fits the channel's
    post.emit("gain", model_gain)
    post.emit("linearity_pct", model_linearity)
    post.emit("channel_gain", channel_gain)
    post.emit("channel_linearity_pct", channel_linearity)
    post.emit("grid_err_pct", agreement_pct(channel["vout"][grid], model["vout"][grid]))
    channel_trim_vout = [state["vout"][0] for state in channel_trim]
    model_trim_vout = [state["vout"][0] for state in model_trim]
    post.emit("trim_err_pct", agreement_pct(channel_trim_vout, model_trim_vout))
    post.emit("max_err_pct", agreement_pct(np.concatenate([channel["vout"], channel_trim_vout]),
                                           np.concatenate([model["vout"], model_trim_vout])))


def ripple(folder):
    parameters = model_params.extract(folder)
    records = model_params.simulate(folder, "model_ripple", power_deck(parameters, "2m", "1.97m", "10n"), {
        "power": ["time", "vout", "vx", "vy"]})
    power = records["power"]
    measured, ideal, error, ripple_pct = ripple_figures(power["time"], power["vout"], power["vx"], power["vy"])
    post.emit("vout_mean_v", measured)
    post.emit("vout_ideal_v", ideal)
    # the averaging row has a bar on one side only, so it holds the size of the error
    post.emit("avg_err_signed_pct", error)
    post.emit("avg_err_pct", abs(error))
    post.emit("ripple_pct", ripple_pct)


def linearity(folder):
    parameters = model_params.extract(folder)
    points = serpentine(41)
    records = model_params.simulate(folder, "model_linearity", model_grid_deck(parameters, points, "model_fine"), {
        "model_fine": ["sweep", "vx", "vy", "vout"]})
    model = records["model_fine"]
    check_model(parameters, model["vx"], model["vy"], model["vout"])
    _, gain, linearity_pct = measure.fit_product(model["vx"], model["vy"], model["vout"])
    post.emit("fine_points", model["vx"].size)
    post.emit("gain", gain)
    post.emit("linearity_pct", linearity_pct)


def output_spectrum(folder):
    parameters = model_params.extract(folder)
    step = 20e-9
    records = model_params.simulate(folder, "model_spectrum", power_deck(parameters, "12m", "2m", "20n"), {
        "power": ["time", "vout", "vx", "vy"]})
    power = records["power"]
    measured, ideal, error, ripple_pct = ripple_figures(power["time"], power["vout"], power["vx"], power["vy"],
                                                        cycles=10000)
    freq, amplitude = spectrum(power["time"], power["vout"], step)
    post.emit("record_ms", 1e3 * (power["time"][-1] - power["time"][0]))
    post.emit("resolution_hz", freq[1])
    post.emit("vout_mean_v", measured)
    post.emit("avg_err_signed_pct", error)
    post.emit("ripple_pct", ripple_pct)
    for harmonic in (1, 2, 3):
        post.emit(f"line_{harmonic}mhz_uv", 1e6 * line_amplitude(freq, amplitude, harmonic * 1e6))
    lines = np.zeros(freq.size, dtype=bool)
    for harmonic in range(1, int(freq[-1] / 1e6) + 1):
        lines |= np.abs(freq - harmonic * 1e6) <= 3 * freq[1]
    rest = ~lines & (freq > 3 * freq[1])
    post.emit("largest_other_uv", 1e6 * float(np.max(amplitude[rest])))
    post.emit("largest_other_khz", freq[rest][np.argmax(amplitude[rest])] / 1e3)


BENCHES = {"dc": dc, "ripple": ripple, "linearity": linearity, "spectrum": output_spectrum}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: model_bench.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = model_params.run_folder()
        BENCHES[argv[1]](folder)
        post.emit("op_method", model_params.op_method(folder))
    except measure.MeasureError as error:
        print(f"model {argv[1]}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
