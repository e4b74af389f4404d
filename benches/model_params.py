"""Parameters of the Verilog-A model, from block simulations at the sign-off corner."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import post

ROOT = Path(__file__).resolve().parents[1]
MODEL_OSDI = ROOT / "build" / "model" / "pilwatt.osdi"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
OPERATING_POINT = "optran 1 1 1 0.5u 3m 0"

# ngspice keeps going after some failures and still exits 0, so its log is read as well
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|no convergence", re.IGNORECASE)


@dataclass
class Parameters:
    v_zero: float       # V
    gain: float         # 1/V
    quad: float         # 1/V^3
    f0: float           # Hz
    q_factor: float
    vout_low: float     # V
    vout_high: float    # V
    trim_step: float    # V a code

    def model_card(self, name="pilwatt_model"):
        values = " ".join(f"{key}={float(value)!r}" for key, value in vars(self).items())
        return f".model {name} pilwatt {values}"

    def dc(self, vx, vy, trim=0):
        """Settled model output inside its range, at a signed trim value."""
        vx, vy = np.asarray(vx, dtype=float), np.asarray(vy, dtype=float)
        level = self.v_zero + self.gain * vx * vy + self.quad * vx * vy * (vx * vx + vy * vy)
        level = level + np.asarray(trim, dtype=float) * self.trim_step
        return np.clip(level, self.vout_low, self.vout_high)


# FITS

def fit_transconductor(vin, current):
    """Branch current c + Gm v + g2 v^2 + G3 v^3; returns (Gm, G3) in A/V and A/V^3."""
    vin, current = np.asarray(vin, dtype=float), np.asarray(current, dtype=float)
    measure._finite(vin, current)
    if vin.shape != current.shape or vin.size < 5 or np.ptp(vin) == 0:
        raise measure.MeasureError("transconductor sweep is too short")
    design = np.column_stack([np.ones_like(vin), vin, vin ** 2, vin ** 3])
    (_, gm, _, g3), *_ = np.linalg.lstsq(design, current, rcond=None)
    if gm == 0:
        raise measure.MeasureError("transconductor has no gain")
    return gm, g3


def fit_squarer(current, output):
    """Squarer law S(i) = S0 + K2 i^2 + K4 i^4; returns (S0, K2, K4) in A, 1/A and 1/A^3."""
    current, output = np.asarray(current, dtype=float), np.asarray(output, dtype=float)
    measure._finite(current, output)
    if current.shape != output.shape or current.size < 5:
        raise measure.MeasureError("squarer sweep is too short")
    scale = np.max(np.abs(current))
    if scale == 0:
        raise measure.MeasureError("squarer sweep has no input")

    # the fit runs on i / i_max, so the quartic column is not lost against the constant
    unit = current / scale
    design = np.column_stack([np.ones_like(unit), unit ** 2, unit ** 4])
    (s0, k2, k4), *_ = np.linalg.lstsq(design, output, rcond=None)
    return s0, k2 / scale ** 2, k4 / scale ** 4


def fit_line(x, y):
    """Least-squares y = zero + slope x; returns (zero, slope, largest residual)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    measure._finite(x, y)
    if x.shape != y.shape or x.size < 3 or np.ptp(x) == 0:
        raise measure.MeasureError("line fit needs a spread of points")
    design = np.column_stack([np.ones_like(x), x])
    (zero, slope), *_ = np.linalg.lstsq(design, y, rcond=None)
    return zero, slope, float(np.max(np.abs(y - zero - slope * x)))


def low_pass_corner(freq, response):
    """Natural frequency and Q of a second-order low-pass from its complex response.

    f0 is where the phase passes -90 degrees and Q is the gain there over the gain at the
    lowest frequency, as the filter block bench reads them. Returns (f0 in Hz, Q, H0).
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    measure._finite(freq, response.real, response.imag)
    if freq.size < 3 or np.any(np.diff(freq) <= 0) or np.any(response == 0):
        raise measure.MeasureError("filter response needs a rising frequency axis and no zeros")
    reference = response[0]
    if reference.real <= 0 or abs(np.angle(reference)) > math.radians(10):
        raise measure.MeasureError("filter response does not start as a low-pass with positive gain")
    phase = np.unwrap(np.angle(response))
    past = np.nonzero(phase <= -math.pi / 2)[0]
    if past.size == 0 or past[0] == 0:
        raise measure.MeasureError("filter phase never passes -90 degrees")
    index = past[0]
    share = (-math.pi / 2 - phase[index - 1]) / (phase[index] - phase[index - 1])
    log_freq = np.log(freq[index - 1:index + 1])
    log_gain = np.log(np.abs(response[index - 1:index + 1]))
    f0 = math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))
    gain = math.exp(log_gain[0] + share * (log_gain[1] - log_gain[0]))
    return f0, gain / abs(reference), abs(reference)


def trim_steps(zero, up, down, codes=15):
    """Output step a trim code from the full positive and full negative codes; returns (up, down, mean)."""
    for value in (zero, up, down):
        measure._finite(np.asarray([value], dtype=float))
    step_up, step_down = (up - zero) / codes, (zero - down) / codes
    if step_up <= 0 or step_down <= 0:
        raise measure.MeasureError(f"trim codes move the output the wrong way ({step_up:.3g}, {step_down:.3g} V a code)")
    return step_up, step_down, 0.5 * (step_up + step_down)


def product_coefficients(gm, g3, k2, k4, r_tr):
    """Gain k and quadratic error q of vout = V_Z + k Vx Vy + q Vx Vy (Vx^2 + Vy^2).

    Each squarer node takes Ix + Iy with I = Gm V + G3 V^3, the core returns
    I_O = 8 K2 Ix Iy + 16 K4 Ix Iy (Ix^2 + Iy^2), and vout moves by R_tr I_O. The
    transconductors' cubic term takes the same shape as the quartic of the squarer.
    """
    gain = 8 * k2 * gm ** 2 * r_tr
    quad = 16 * k4 * gm ** 4 * r_tr + gain * g3 / gm
    return gain, quad


# SIMULATION

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise measure.MeasureError(f"{name} does not name a file")
    return Path(value)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number") from None


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = [kit / name for name in KIT_OSDI] + [MODEL_OSDI]
    for library in libraries:
        if not library.is_file():
            raise measure.MeasureError(f"{library}: no such file (run make model for the model)")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {library}" for library in libraries]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise measure.MeasureError(f"ngspice: {line.strip()}")


def simulate(folder, name, deck, records):
    """Run one deck in folder and read the tables that it writes, {record: columns}."""
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    for record in records:
        (folder / f"{record}.dat").unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise measure.MeasureError(f"ngspice could not start: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice exit status {result.returncode}")
    check_log(log)
    return {record: measure.read_table(folder / f"{record}.dat", columns) for record, columns in records.items()}


def op_method(folder):
    """Last resort that any operating point of the decks run by simulate() needed."""
    logs = sorted(Path(folder).glob("model_*.log"))
    if not logs:
        raise measure.MeasureError(f"{folder}: no ngspice log")
    return max(measure.op_method(log) for log in logs)


def header():
    return (f".include {environment_file('SIGNOFF_HEADER')}\n"
            f".include {environment_file('SIGNOFF_NETLIST')}\n"
            ".option method=gear reltol=1e-4 itl1=1000\n")


REFERENCE = """
* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k
xref vdd 0 vref gate gate ib_bota_x ib_bota_y ib_replica vag ib_filter ib_buffer ib_core ib_trim iref
"""


# BLOCK DECKS

def bias_deck(vdd):
    return f"""pilwatt model parameters: reference, servo, transconductor and buffer
{header()}{REFERENCE}
* Reference outputs that feed no block of this deck sit at the level of their diodes.
vhby ib_bota_y 0 1.2
vhfl ib_filter 0 1.2
vhcr ib_core 0 1.2
vhtr ib_trim 0 1.2

* REPLICA SERVO
xrep vdd 0 vg vag ib_replica ps1 ps0 replica
xsrv vdd 0 vag vg ps1 servo

* TRANSCONDUCTOR
* Every branch is held at vag, the squarer-node level at zero input; shift moves all of them
* together for the output conductance.
vcm cm 0 1.2
vdiff diff 0 0
exp xp cm diff 0 0.5
exn xn cm diff 0 -0.5
rxp xp inp 2k
rxn xn inn 2k
xbx vdd 0 inp inn ib_bota_x op1 op2 op3 op4 on1 on2 on3 on4 bd bd bn bn bota
vshift shift 0 0
ehold held 0 vag shift 1
vp1 held op1 0
vp2 held op2 0
vp3 held op3 0
vp4 held op4 0
vn1 held on1 0
vn2 held on2 0
vn3 held on3 0
vn4 held on4 0

* BUFFER
vfs vfs 0 1.05
rfs vfs vf 2k
xbuf vdd 0 vf ib_buffer vout vout outbuf
cload vout 0 10p
rload vout 0 1meg

.control
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
op
let iref = v(xref.vr) / 120k
wrdata bias_state.dat v(vg) v(vag) iref
dc vdiff -0.5 0.5 0.125
let vin = v(inp) - v(inn)
wrdata bias_gm.dat vin i(vp1) i(vp2) i(vp3) i(vp4) i(vn1) i(vn2) i(vn3) i(vn4)
dc vshift -0.1 0.1 0.1
wrdata bias_gout.dat v(held) i(vp1) i(vp2) i(vp3) i(vp4) i(vn1) i(vn2) i(vn3) i(vn4)
dc vfs 0 {vdd:.4g} {vdd / 11:.6g}
wrdata bias_buffer.dat v(vf) v(vout)
.endc
.end
"""


def core_deck(vg, vag, unit, node_resistance, vdd):
    inputs = []
    for cell, control in (("a", "sab"), ("b", "sab"), ("c", "scd"), ("d", "scd")):
        inputs.append(f"g{cell}1 0 {cell}1 {control} 0 {float(unit)!r}")
        inputs.append(f"g{cell}2 {cell}2 0 {control} 0 {float(unit)!r}")
    for cell in "abcd":
        for side in "12":
            inputs.append(f"rn{cell}{side} {cell}{side} vag {float(node_resistance)!r}")
    sources = "\n".join(inputs)
    return f"""pilwatt model parameters: squarers, conveyor, filter and buffer
{header()}{REFERENCE}
vhbx ib_bota_x 0 1.2
vhby ib_bota_y 0 1.2
vhrp ib_replica 0 1.2

* SERVO LEVELS
* the reference's servo output runs into the vag source, as it runs into the vag diode
vvg vg 0 {float(vg)!r}
vvag vag 0 {float(vag)!r}

* SQUARER INPUTS
* Each node takes its current as from two transconductor branches, with their output
* resistance to the node level. A and B see +-i from control sab, C and D from scd.
vsab sab 0 0
vscd scd 0 0
{sources}

* SQUARERS AND CONVEYOR
xa a1 a2 vg vag sa 0 squarer
xb b1 b2 vg vag sb 0 squarer
xc c1 c2 vg vag sc 0 squarer
xd d1 d2 vg vag sd 0 squarer
va sum sa 0
vb sum sb 0
vc diff sc 0
vd diff sd 0
xcci vdd 0 sum diff vt vag ib_core cci
iac 0 vt dc 0 ac 1u

* TRIM DAC
* into vt as in the channel; its pins step from 00000 to 01111 and 11111 after the sweeps
xtrim vdd 0 ib_trim vt trim4 trim3 trim2 trim1 trim0 trim
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* FILTER, BUFFER AND LOAD
xlpf vdd 0 vt ib_filter vf lpf
xbuf vdd 0 vf ib_buffer vout vout outbuf
xwvt vt 0 cparasitic c=20f
xwvf vf 0 cparasitic c=20f
cload vout 0 10p
rload vout 0 1meg

.control
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
dc vsab -1 1 0.1
wrdata core_ab.dat v(sab) i(va) i(vb) i(vc) i(vd) v(vout)
dc vscd -1 1 0.1
wrdata core_cd.dat v(scd) i(va) i(vb) i(vc) i(vd) v(vout)
ac dec 40 100 100k
let biquad = v(vf) / v(xlpf.vtp)
wrdata core_ac.dat real(biquad) imag(biquad)
op
wrdata core_trim_zero.dat v(vout)
alter vtrim3 {vdd!r}
alter vtrim2 {vdd!r}
alter vtrim1 {vdd!r}
alter vtrim0 {vdd!r}
op
wrdata core_trim_up.dat v(vout)
alter vtrim4 {vdd!r}
op
wrdata core_trim_down.dat v(vout)
.endc
.end
"""


INPUTS = """
* INPUTS
* Each pin carries half the differential voltage about 1.2 V, through 2 kOhm.
vcm cm 0 1.2
exp xp cm sx 0 0.5
exn xn cm sx 0 -0.5
eyp yp cm sy 0 0.5
eyn yn cm sy 0 -0.5
rxp xp vxp 2k
rxn xn vxn 2k
ryp yp vyp 2k
ryn yn vyn 2k
"""

TRIM_PINS = """
* TRIM PINS
vtrim4 p4 0 0
rtrim4 p4 trim4 2k
vtrim3 p3 0 0
rtrim3 p3 trim3 2k
vtrim2 p2 0 0
rtrim2 p2 trim2 2k
vtrim1 p1 0 0
rtrim1 p1 trim1 2k
vtrim0 p0 0 0
rtrim0 p0 trim0 2k
"""

CHANNEL = INPUTS + TRIM_PINS + """
* CHANNEL AND LOAD
xdut vdd 0 vxp vxn vyp vyn vref vout trim4 trim3 trim2 trim1 trim0 pilwatt
cload vout 0 10p
rload vout 0 1meg
"""


def channel_header():
    return f"{header()}.include {ROOT / 'cells' / 'pilwatt.sp'}\n"


# EXTRACTION

def node_resistance(held, branches):
    """Resistance of one squarer node, fed by two branches, from a sweep of their held level."""
    conductance = []
    for current in branches:
        _, slope, _ = fit_line(held, current)
        conductance.append(abs(slope))
    mean = float(np.mean(conductance))
    if mean <= 0:
        raise measure.MeasureError("transconductor branches show no output conductance")
    return 1.0 / (2 * mean)


def branch_columns():
    return ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]


def extract(folder, emit=post.emit):
    """Block simulations at this corner; prints every parameter and returns the Parameters."""
    vdd = supply()

    # REFERENCE, SERVO, TRANSCONDUCTOR, BUFFER
    records = simulate(folder, "model_bias", bias_deck(vdd), {
        "bias_state": ["scale", "vg", "vag", "iref"],
        "bias_gm": ["sweep", "vin"] + branch_columns(),
        "bias_gout": ["sweep", "held"] + branch_columns(),
        "bias_buffer": ["sweep", "vf", "vout"],
    })
    state = records["bias_state"]
    vg, vag, iref_ua = state["vg"][0], state["vag"][0], 1e6 * state["iref"][0]
    post.check_state(iref_ua, vg)
    gm_table = records["bias_gm"]
    fits = [fit_transconductor(gm_table["vin"], gm_table[name]) for name in branch_columns()]
    # the n branches carry the opposite current
    signs = [1.0] * 4 + [-1.0] * 4
    gm = float(np.mean([sign * fit[0] for sign, fit in zip(signs, fits)]))
    g3 = float(np.mean([sign * fit[1] for sign, fit in zip(signs, fits)]))
    gout = records["bias_gout"]
    resistance = node_resistance(gout["held"], [gout[name] for name in branch_columns()])
    buffer = records["bias_buffer"]
    vout_low, vout_high = float(buffer["vout"].min()), float(buffer["vout"].max())
    emit("iref_ua", iref_ua)
    emit("vg_v", vg)
    emit("vag_v", vag)
    emit("gm_us", 1e6 * abs(gm))
    emit("g3_rel", g3 / gm)
    emit("node_r_mohm", resistance / 1e6)
    emit("vout_low_v", vout_low)
    emit("vout_high_v", vout_high)

    # SQUARERS, CONVEYOR, FILTER
    # the sweep reaches 1.05 times the largest node current of the channel, |Gm| (0.5 V + 0.5 V)
    unit = 1.05 * abs(gm)
    records = simulate(folder, "model_core", core_deck(vg, vag, unit, resistance, vdd), {
        "core_ab": ["sweep", "control", "ia", "ib", "ic", "id", "vout"],
        "core_cd": ["sweep", "control", "ia", "ib", "ic", "id", "vout"],
        "core_ac": ["freq", "real", "imag"],
        "core_trim_zero": ["scale", "vout"],
        "core_trim_up": ["scale", "vout"],
        "core_trim_down": ["scale", "vout"],
    })
    ab, cd = records["core_ab"], records["core_cd"]
    squarers = [fit_squarer(unit * ab["control"], ab["ia"]), fit_squarer(unit * cd["control"], cd["ic"])]
    s0, k2, k4 = (float(np.mean(values)) for values in zip(*squarers))
    difference = np.concatenate([ab["ia"] + ab["ib"] - ab["ic"] - ab["id"],
                                 cd["ia"] + cd["ib"] - cd["ic"] - cd["id"]])
    zero_level, r_tr, _ = fit_line(difference, np.concatenate([ab["vout"], cd["vout"]]))
    ac = records["core_ac"]
    f0, q_factor, _ = low_pass_corner(ac["freq"], ac["real"] + 1j * ac["imag"])
    emit("s0_ua", 1e6 * s0)
    emit("k2_per_ma", k2 * 1e-3)
    emit("k4_per_ma3", k4 * 1e-9)
    emit("r_tr_kohm", r_tr / 1e3)
    emit("zero_level_v", zero_level)
    emit("f0_khz", f0 / 1e3)
    emit("q_factor", q_factor)
    step_up, step_down, trim_step = trim_steps(records["core_trim_zero"]["vout"][0],
                                               records["core_trim_up"]["vout"][0],
                                               records["core_trim_down"]["vout"][0])
    emit("trim_step_up_mv", 1e3 * step_up)
    emit("trim_step_down_mv", 1e3 * step_down)
    emit("trim_step_mv", 1e3 * trim_step)

    # OFFSET
    # the zero level of the conveyor, filter and buffer with the four squarers at zero input
    v_zero = float(zero_level)
    emit("v_zero", v_zero)

    gain, quad = product_coefficients(gm, g3, k2, k4, r_tr)
    emit("k", gain)
    emit("q", quad)
    return Parameters(v_zero=v_zero, gain=gain, quad=quad, f0=f0, q_factor=q_factor,
                      vout_low=vout_low, vout_high=vout_high, trim_step=trim_step)


def main():
    try:
        extract(run_folder())
    except measure.MeasureError as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
