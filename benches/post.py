"""Figures of the pilwatt benches from the data that each deck writes into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

import measure

# OPERATING WINDOWS
# A record whose reference or servo is outside these ranges is not in its operating state,
# so it gives no figure. vg runs from about 2.2 V (ff, 125 C) to 2.67 V (ss, -40 C); Newton
# found a servo_loop operating point at 1.77 V at slow, with the servo out of regulation.
IREF_UA = (8.0, 12.0)
VG_V = (2.0, 3.0)
STARTUP_FINAL_V = (2.22, 2.38)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def check_state(iref_ua, vg):
    if not IREF_UA[0] <= iref_ua <= IREF_UA[1]:
        raise measure.MeasureError(f"reference current {iref_ua:.3g} uA is outside {IREF_UA} uA")
    if not VG_V[0] <= vg <= VG_V[1]:
        raise measure.MeasureError(f"servo output vg {vg:.3g} V is outside {VG_V} V")


def read_state(path):
    """I_ref in uA and vg of the operating point that an AC analysis was taken at."""
    state = measure.read_table(path, ["scale", "iref", "vg"])
    return 1e6 * state["iref"][0], state["vg"][0]


# BENCHES

def transfer(folder, record="transfer.dat", points=81):
    table = measure.read_table(folder / record, ["sweep", "vx", "vy", "vout", "vg", "vt", "iref"])
    if table["vx"].size != points:
        raise measure.MeasureError(f"transfer grid has {table['vx'].size} points, expected {points}")
    check_state(1e6 * table["iref"].min(), table["vg"].min())
    check_state(1e6 * table["iref"].max(), table["vg"].max())
    _, gain, linearity = measure.fit_product(table["vx"], table["vy"], table["vout"])
    emit("gain", gain)
    emit("linearity_pct", linearity)
    emit("vg_max_v", table["vg"].max())
    emit("vt_min_v", table["vt"].min())
    emit("vt_max_v", table["vt"].max())


def offset(folder):
    table = measure.read_table(folder / "offset.dat", ["time", "vout", "vg", "iref"])
    stop = table["time"][-1]
    start = stop - 20e-6
    check_state(1e6 * measure.window_mean(table["time"], table["iref"], start, stop),
                measure.window_mean(table["time"], table["vg"], start, stop))
    emit("offset_pct", measure.offset_pct(measure.window_mean(table["time"], table["vout"], start, stop)))


def common_mode(folder):
    # each point against the typical gain, so a wrong state reads as a large error
    errors = []
    for number in range(1, 6):
        table = measure.read_table(folder / f"common_mode_{number}.dat", ["scale", "vx", "vy", "vout", "vg", "iref"])
        check_state(1e6 * table["iref"][0], table["vg"][0])
        product = measure.TYPICAL_GAIN * table["vx"][0] * table["vy"][0]
        errors.append(measure.offset_pct(table["vout"][0] - product))
    emit("case_error_pct", errors[2])
    emit("error_pct", measure.largest(errors))


def product_corners(folder, bench):
    corners = []
    for source in ("x", "y"):
        table = measure.read_table(folder / f"{bench}_{source}.dat", ["freq", "real", "imag"])
        corner = measure.f3db(table["freq"], np.hypot(table["real"], table["imag"])) / 1e6
        emit(f"f3db_{source}_mhz", corner)
        corners.append(corner)
    emit("f3db_mhz", min(corners))


def mult_ac(folder):
    # each of the two AC analyses finds its own operating point
    for source in ("x", "y"):
        check_state(*read_state(folder / f"mult_ac_{source}_state.dat"))
    product_corners(folder, "mult_ac")


def core_ac(folder):
    iref_ua, vg = read_state(folder / "core_ac_state.dat")
    emit("iref_ua", iref_ua)
    emit("vg_v", vg)
    check_state(iref_ua, vg)
    product_corners(folder, "core_ac")


def lpf_ac(folder):
    check_state(*read_state(folder / "lpf_ac_state.dat"))
    table = measure.read_table(folder / "lpf_ac.dat", ["freq", "real", "imag"])
    emit("f3db_khz", measure.f3db(table["freq"], np.hypot(table["real"], table["imag"])) / 1e3)


def loop(folder, records):
    margins = []
    for record in records:
        # A margin taken away from the operating point would read as a pass. Each of the two AC
        # analyses finds its own operating point, so both are checked.
        iref_ua, vg = read_state(folder / f"{record}_state.dat")
        emit(f"iref_{record}_ua", iref_ua)
        emit(f"vg_{record}_v", vg)
        check_state(iref_ua, vg)
        check_state(*read_state(folder / f"{record}_state_current.dat"))
        columns = ["freq", "va_re", "va_im", "vb_re", "vb_im", "i_re", "i_im"]
        table = measure.read_table(folder / f"{record}.dat", columns)
        gain = measure.tian_loop_gain(table["va_re"] + 1j * table["va_im"],
                                      table["vb_re"] + 1j * table["vb_im"],
                                      table["i_re"] + 1j * table["i_im"])
        margin = measure.phase_margin(table["freq"], gain)
        emit(f"pm_{record}_deg", margin)
        emit(f"dc_gain_{record}_db", 20 * np.log10(abs(gain[0])))
        margins.append(margin)
    emit("pm_deg", min(margins))


def startup(folder):
    table = measure.read_table(folder / "startup.dat", ["time", "vout", "vg", "iref"])
    settle(table, 500e-6)


def settle(table, at):
    """Print the operating state after start-up, and the settling figure only when that state is right."""
    time = table["time"]
    stop = time[-1]
    if stop < at + 2.5e-3 * (1 - 1e-6):
        raise measure.MeasureError(f"record ends at {stop:g} s, before {at + 2.5e-3:g} s")
    window = (stop - 0.5e-3, stop)
    final = measure.window_mean(time, table["vout"], *window)
    iref_ua = 1e6 * measure.window_mean(time, table["iref"], *window)
    vg = measure.window_mean(time, table["vg"], *window)
    emit("final_v", final)
    emit("iref_ua", iref_ua)
    emit("vg_v", vg)

    # A channel stuck in a wrong state reads as settled, so it gets no settling figure; the state
    # figures above still fail their own rows.
    try:
        check_state(iref_ua, vg)
        if not STARTUP_FINAL_V[0] <= final <= STARTUP_FINAL_V[1]:
            raise measure.MeasureError(f"final output {final:.4g} V is outside {STARTUP_FINAL_V} V")
    except measure.MeasureError as error:
        print(f"no settling figure: {error}", file=sys.stderr)
        return
    emit("settle_err_pct", measure.settle_error_pct(time, table["vout"], at, window)[1])


def startup_valid(folder):
    """Start-up timed from the instant when both the supply and the reference input are valid."""
    table = measure.read_table(folder / "startup.dat", ["time", "vout", "vdd", "vref", "vg", "iref"])
    valid = measure.valid_time(table["time"], [table["vdd"], table["vref"]])
    emit("valid_us", 1e6 * valid)
    settle(table, valid + 500e-6)


def supply(folder):
    for record in ("supply_zero", "supply_full"):
        table = measure.read_table(folder / f"{record}.dat", ["time", "idd", "vg", "iref"])
        stop = table["time"][-1]
        start = stop - 20e-6
        check_state(1e6 * measure.window_mean(table["time"], table["iref"], start, stop),
                    measure.window_mean(table["time"], table["vg"], start, stop))
        emit("idd_ua", 1e6 * measure.window_mean(table["time"], table["idd"], start, stop))


SUPPLY_BLOCKS = ["reference", "bota_x", "bota_y", "core", "replica", "servo", "trim", "filter", "buffer"]
SUPPLY_SPAN_S = 40e-6
SUPPLY_SETTLED_A = 20e-9        # between the means of the last two spans, every block and the total
SUPPLY_SUM_A = 1e-9             # between the sum of the block pins and the supply source
FULL_SCALE_INPUT_V = 0.5


def supply_blocks(folder):
    """Current of every block pin, settled at the end of the zero-input span and at the end of the record."""
    table = measure.read_table(folder / "supply_blocks.dat", ["time", "input", "idd", *SUPPLY_BLOCKS, "vg", "iref"])
    time = table["time"]
    step = measure.step_time(time, table["input"], 1e-3)
    stop = time[-1]
    late = time >= stop - 2 * SUPPLY_SPAN_S
    if np.any(np.abs(table["input"][late] - FULL_SCALE_INPUT_V) > 1e-3):
        raise measure.MeasureError("the input is not at full scale over the last spans")
    for case, end in (("zero", step), ("full", stop)):
        check_state(1e6 * measure.window_mean(time, table["iref"], end - SUPPLY_SPAN_S, end),
                    measure.window_mean(time, table["vg"], end - SUPPLY_SPAN_S, end))
        total = measure.settled_mean(time, table["idd"], end, SUPPLY_SPAN_S, SUPPLY_SETTLED_A)
        blocks = {name: measure.settled_mean(time, table[name], end, SUPPLY_SPAN_S, SUPPLY_SETTLED_A)
                  for name in SUPPLY_BLOCKS}
        if abs(sum(blocks.values()) - total) > SUPPLY_SUM_A:
            raise measure.MeasureError(f"block pins carry {1e6 * sum(blocks.values()):.4f} uA against "
                                       f"{1e6 * total:.4f} uA from the supply ({case} input)")
        for name, current in blocks.items():
            emit(f"idd_{name}_{case}_ua", 1e6 * current)
        emit(f"idd_{case}_ua", 1e6 * total)


def power(folder):
    table = measure.read_table(folder / "power.dat", ["time", "vout", "vx", "vy", "vg", "iref"])
    stop = table["time"][-1]
    start = stop - 20e-6
    check_state(1e6 * measure.window_mean(table["time"], table["iref"], start, stop),
                measure.window_mean(table["time"], table["vg"], start, stop))
    measured, ideal, error = measure.power_error_pct(table["time"], table["vout"], table["vx"], table["vy"], start, stop)
    emit("vout_mean_v", measured)
    emit("vout_ideal_v", ideal)
    emit("error_pct", error)


# supply sine of each record: name, frequency, periods read at the end
PSRR_RECORDS = (("20k", 20e3, 2), ("1m", 1e6, 4))
SUPPLY_RIPPLE_V = 0.1


def psrr(folder):
    ripples = []
    for name, frequency, periods in PSRR_RECORDS:
        table = measure.read_table(folder / f"psrr_{name}.dat", ["time", "vdd", "vout", "vg", "iref"])
        time = table["time"]
        stop = time[-1]
        start = stop - periods / frequency
        check_state(1e6 * measure.window_mean(time, table["iref"], start, stop),
                    measure.window_mean(time, table["vg"], start, stop))
        measure.check_sine(time, table["vdd"], 1 / frequency, periods, SUPPLY_RIPPLE_V)
        ripple = measure.ripple_pct(time, table["vout"], 1 / frequency, periods)
        emit(f"vout_{name}_v", measure.window_mean(time, table["vout"], start, stop))
        emit(f"ripple_{name}_pct", ripple)
        ripples.append(ripple)
    emit("ripple_pct", max(ripples))


def trim_sweep(folder):
    table = measure.read_table(folder / "trim_sweep.dat",
                               ["time", "vout", "trim4", "trim3", "trim2", "trim1", "trim0", "vg", "iref"])
    check_state(1e6 * table["iref"].min(), table["vg"].min())
    check_state(1e6 * table["iref"].max(), table["vg"].max())
    pins = [table[name] for name in ("trim4", "trim3", "trim2", "trim1", "trim0")]
    levels = measure.trim_levels(table["time"], table["vout"], pins, 0.5 * max(pin.max() for pin in pins), 20e-6)
    for name, value in measure.trim_figures(levels).items():
        emit(name, value)


def trim_search(folder):
    # the untrimmed code, the full positive code, the nearest code and its neighbour
    records = []
    for number in range(1, 5):
        table = measure.read_table(folder / f"trim_search_{number}.dat", ["scale", "code", "vout", "vg", "iref"])
        check_state(1e6 * table["iref"][0], table["vg"][0])
        code = table["code"][0]
        if code != round(code):
            raise measure.MeasureError(f"record {number} holds code {code:g}")
        records.append((int(round(code)), table["vout"][0]))
    emit("untrimmed_pct", measure.offset_pct(records[0][1]))
    emit("step_pct", (measure.offset_pct(records[1][1]) - measure.offset_pct(records[0][1])) / 15)
    code, _, trimmed = measure.trim_choice(records)
    emit("code", code)
    emit("value", measure.trim_value(code))
    emit("trimmed_pct", trimmed)


BENCHES = {
    "transfer": transfer,
    "transfer_fine": lambda folder: transfer(folder, "transfer_fine.dat", 41 * 41),
    "offset": offset,
    "common_mode": common_mode,
    "mult_ac": mult_ac,
    "core_ac": core_ac,
    "lpf_ac": lpf_ac,
    "servo_loop": lambda folder: loop(folder, ["servo"]),
    "iref_loop": lambda folder: loop(folder, ["iref"]),
    "bota_loop": lambda folder: loop(folder, ["bota_pos", "bota_neg"]),
    "outbuf_loop": lambda folder: loop(folder, ["outbuf_low", "outbuf_high"]),
    "startup": startup,
    "startup_ramp": startup_valid,
    "startup_late": startup_valid,
    "supply": supply,
    "supply_blocks": supply_blocks,
    "power": power,
    "psrr": psrr,
    "trim_sweep": trim_sweep,
    "trim_search": trim_search,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        BENCHES[argv[1]](folder)
        emit("op_method", measure.op_method(folder / "run.log"))
    except measure.MeasureError as error:
        print(f"{argv[1]}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
