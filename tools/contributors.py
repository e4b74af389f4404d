#!/usr/bin/env python3
"""Mismatch shares of each device group in the channel's offset and gain, by small-signal injection."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
LIMITS = ROOT / "signoff" / "pilwatt.limits.toml"

FULL_SCALE_V = 0.8
KIT_CELLS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic"}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b(.*)$", re.IGNORECASE)
RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\b(.*)$", re.IGNORECASE)
PRINTED = re.compile(r"^(\S+)\s+=\s+(\S+)$")

# input points (vx, vy) of each case; the gain case uses the four grid corners
CASES = {
    "offset": [(0.0, 0.0)],
    "gain": [(0.5, 0.5), (0.5, -0.5), (-0.5, 0.5), (-0.5, -0.5)],
}


class ContributorError(Exception):
    """A share that cannot be taken from the run."""


# NETLIST

def size(params, name, default=None):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)(u?)", params)
    if not match:
        if default is None:
            raise ContributorError(f"no {name} in '{params.strip()}'")
        return default
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def read_cells(paths):
    """Subcircuits of the project's cells: ports, devices with their section label, and instances."""
    cells = {}
    for path in paths:
        current = None
        section = ""
        for line in Path(path).read_text().splitlines():
            text = line.split(";")[0].strip()
            if text.lower().startswith(".subckt"):
                fields = text.split()
                current = {"ports": fields[2:], "devices": [], "instances": []}
                cells[fields[1]] = current
                section = ""
                continue
            if text.lower().startswith(".ends"):
                current = None
                continue
            if current is None:
                continue
            label = re.match(r"^\*\s+([A-Z0-9][A-Z0-9 ,+-]*[A-Z0-9])\s*$", line)
            if label:
                section = label.group(1)
                continue
            if not text or text.startswith("*"):
                continue
            mos = MOS.match(text)
            resistor = RESISTOR.match(text)
            if mos:
                name, drain, gate, source, bulk, model, params = mos.groups()
                current["devices"].append({
                    "name": name, "kind": model.lower()[-4:], "nodes": (drain, source), "section": section,
                    "w": size(params, "w"), "l": size(params, "l"), "ng": size(params, "ng", 1.0)})
            elif resistor:
                name, plus, minus, _, params = resistor.groups()
                current["devices"].append({
                    "name": name, "kind": "rppd", "nodes": (plus, minus), "section": section,
                    "w": size(params, "w"), "l": size(params, "l"), "b": size(params, "b", 0.0)})
            elif text.lower().startswith("x"):
                fields = text.split()
                subcircuit = [field for field in fields[1:] if "=" not in field][-1]
                if subcircuit not in KIT_CELLS:
                    current["instances"].append((fields[0], subcircuit))
    return cells


def instrument(text):
    """The cell text with a zero current source across every MOS channel and every rppd body."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        code = line.split(";")[0].strip()
        mos, resistor = MOS.match(code), RESISTOR.match(code)
        if mos:
            lines.append(f"i{mos.group(1)}_mm {mos.group(2)} {mos.group(4)} dc 0 ac 0")
        elif resistor:
            lines.append(f"i{resistor.group(1)}_mm {resistor.group(2)} {resistor.group(3)} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def flatten(cells, top, path):
    """Every device below an instance of top, with its full instance path and its block path."""
    if top not in cells:
        raise ContributorError(f"subcircuit {top} is not among the cells")
    devices = []
    for device in cells[top]["devices"]:
        devices.append(dict(device, path=f"{path}.{device['name']}", block=path, cell=top))
    for name, subcircuit in cells[top]["instances"]:
        devices.extend(flatten(cells, subcircuit, f"{path}.{name}"))
    return devices


# MISMATCH OF ONE DEVICE

def kit_mismatch():
    """The kit's Pelgrom figures for the 3.3 V devices, read from its mismatch library."""
    text = (MODELS / "sg13g2_moshv_mismatch.lib").read_text()
    figures = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"sg13g2_hv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise ContributorError(f"the kit's mismatch library has no {kind} {name}")
            figures[(kind, name)] = float(match.group(1))
    return figures


def mos_parameters(device, figures):
    """One-sigma threshold (V) and relative current factor of a MOS device, as the kit draws them."""
    area_um2 = device["w"] * device["l"] * 1e12
    kind = device["kind"]
    threshold = figures[(kind, "delvto")] / math.sqrt(area_um2)
    factor = math.hypot(figures[(kind, "factuo")] / math.sqrt(area_um2),
                        figures[(kind, "dw")] / device["w"], figures[(kind, "dl")] / device["l"])
    return threshold, factor


def current_error(kind, parameter, operating):
    """Drain-current change per unit of a mismatch parameter at fixed terminal voltages."""
    if kind == "rppd":
        return -operating["ibody"]
    if parameter == "threshold":
        return -operating["gm"]
    return operating["ids"]


# ONE INPUT POINT

def header(corner):
    """Kit sections, temperature and supply of one corner of the locked limits."""
    with LIMITS.open("rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise ContributorError(f"corner {corner} is not in {LIMITS.name}")
    entry = corners[corner]
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{entry['process']}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ])


BENCH = """{title}
{header}
{includes}
.option method=gear reltol=1e-4 itl1=1000
vdd vdd 0 {{vdd}}
vbg bandgap 0 1.2
rbg bandgap vref 1k
vx sx 0 {vx}
vy sy 0 {vy}
vcm cm 0 1.2
exp xp cm sx 0 0.5
exn xn cm sx 0 -0.5
eyp yp cm sy 0 0.5
eyn yn cm sy 0 -0.5
rxp xp vxp 2k
rxn xn vxn 2k
ryp yp vyp 2k
ryn yn vyn 2k
xdut vdd 0 vxp vxn vyp vyn vref vout 0 0 0 0 0 pilwatt
cload vout 0 10p
rload vout 0 1meg
{nodeset}
.control
set num_threads=1
{control}
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # the kit's start-up file loads its compiled device models
    (folder / ".spiceinit").write_text((KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "singular matrix" not in line.lower()]
    if result.returncode != 0 or errors:
        raise ContributorError(f"ngspice failed in {folder / name}.sp: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return result.stdout


def parse_printed(text, names):
    """Values that ngspice printed as 'name = value', in the order of names; any missing one fails."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
            except ValueError:
                raise ContributorError(f"unparsed value in '{line.strip()}'") from None
    result = []
    counters = {}
    for name in names:
        key = name.lower()
        index = counters.get(key, 0)
        if key not in values or index >= len(values[key]):
            raise ContributorError(f"ngspice printed no value for {name}")
        result.append(values[key][index])
        counters[key] = index + 1
    return result


def read_raw(path, names):
    """Values of one operating point from an ASCII raw file, in the order of names."""
    if not path.is_file():
        raise ContributorError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise ContributorError(f"{path}: not an ASCII raw file") from None
    index = {}
    for line in lines[variables + 1:values]:
        fields = line.split()
        index[fields[1].lower()] = int(fields[0])
    data = [field for line in lines[values + 1:] for field in line.split()]
    try:
        numbers = [float(field) for field in data[1:]]
    except ValueError:
        raise ContributorError(f"{path}: unparsed value") from None
    result = []
    for name in names:
        if name.lower() not in index:
            raise ContributorError(f"{path}: no vector {name}")
        result.append(numbers[index[name.lower()]])
    return result


def probe(device):
    """ngspice names of the device's model instance and of its injection source."""
    inner = "nsg13_hv_" + device["kind"] if device["kind"] != "rppd" else "nr1"
    base, name = device["path"].rsplit(".", 1)
    return f"@n.{device['path']}.{inner}", f"i.{base}.i{name}_mm"


def point(folder, corner, devices, vx, vy, includes):
    """Operating values and output sensitivity of every device at one input point."""
    folder.mkdir(parents=True, exist_ok=True)
    common = dict(title=f"pilwatt contributors at vx {vx} V, vy {vy} V", header=header(corner),
                  includes=includes, vx=vx, vy=vy)

    # Newton alone misses the operating point at the cold corner, so a pseudo-transient settles it once;
    # the injection runs then start from that solution.
    control = "optran 1 1 1 0.5u 3m 0\nop\nwrnodev operating.ic\nprint v(vout)"
    run_ngspice(folder, "operating", BENCH.format(nodeset="", control=control, **common))
    nodeset = "\n".join(line.replace(".ic ", ".nodeset ", 1)
                        for line in (folder / "operating.ic").read_text().splitlines() if line.startswith(".ic "))

    lines = ["op", "print v(vout) v(xdut.vg)"]
    names = ["v(vout)", "v(xdut.vg)"]
    for device in devices:
        model, _ = probe(device)
        wanted = ["ibody"] if device["kind"] == "rppd" else ["ids", "gm"]
        for item in wanted:
            lines.append(f"print {model}[{item}]")
            names.append(f"{model}[{item}]")
    lines.append("save vout")
    for device in devices:
        _, source = probe(device)
        lines += [f"alter @{source}[acmag] = 1", "ac lin 1 1m 1m", "print real(v(vout))",
                  f"alter @{source}[acmag] = 0", "destroy all"]
        names.append("real(v(vout))")
    output = run_ngspice(folder, "inject", BENCH.format(nodeset=nodeset, control="\n".join(lines), **common))
    values = parse_printed(output, names)

    vout, vg = values[0], values[1]
    index = 2
    operating = []
    for device in devices:
        if device["kind"] == "rppd":
            operating.append({"ibody": values[index]})
            index += 1
        else:
            operating.append({"ids": values[index], "gm": values[index + 1]})
            index += 2
    sensitivity = values[index:]
    return {"vout": vout, "vg": vg, "operating": operating, "sensitivity": sensitivity}


# SHARES

def resistor_sigmas(folder, devices, seed=11, copies=1000):
    """Relative one-sigma error of each rppd geometry, from a fixed-seed run of many copies."""
    geometries = sorted({(d["w"], d["l"], d["b"]) for d in devices if d["kind"] == "rppd"})
    lines = ["rppd mismatch", f".lib {MODELS}/cornerRES.lib res_typ_mismatch", f".option seed={seed}", "v1 a 0 1"]
    names = []
    for index, (w, l, b) in enumerate(geometries):
        for copy in range(copies):
            lines.append(f"xr{index}_{copy} a n{index}_{copy} 0 rppd w={w * 1e6:.6g}u l={l * 1e6:.6g}u b={b:g}")
            lines.append(f"v{index}_{copy} n{index}_{copy} 0 0")
            names.append(f"i(v{index}_{copy})")
    control = ["op", "set filetype=ascii", "write resistors.raw"]
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines + [".control", *control, ".endc", ".end", ""])
    run_ngspice(folder, "resistors", text)
    currents = read_raw(folder / "resistors.raw", names)
    sigmas = {}
    for index, geometry in enumerate(geometries):
        values = currents[index * copies:(index + 1) * copies]
        mean = sum(values) / copies
        sigmas[geometry] = math.sqrt(sum((value - mean) ** 2 for value in values) / (copies - 1)) / abs(mean)
    return sigmas


def device_shares(devices, points, signs, scale, figures, resistors):
    """One-sigma change of the figure from each device: sum over points of sign x sensitivity, per parameter."""
    shares = []
    for index, device in enumerate(devices):
        if device["kind"] == "rppd":
            parameters = [("resistance", resistors[(device["w"], device["l"], device["b"])])]
        else:
            threshold, factor = mos_parameters(device, figures)
            parameters = [("threshold", threshold), ("factor", factor)]
        total = 0.0
        signed = {}
        for parameter, sigma in parameters:
            change = sum(sign * data["sensitivity"][index] * current_error(device["kind"], parameter, data["operating"][index])
                         for sign, data in zip(signs, points))
            signed[parameter] = change * sigma * scale
            total += signed[parameter] ** 2
        shares.append(dict(device, share=math.sqrt(total), signed=signed))
    return shares


def group(shares, key):
    """Root-sum-square of the shares under each key, largest first."""
    totals = {}
    for share in shares:
        name = key(share)
        totals[name] = totals.get(name, 0.0) + share["share"] ** 2
    return sorted(((name, math.sqrt(value)) for name, value in totals.items()), key=lambda item: -item[1])


BLOCKS = {"xref": "reference", "xbx": "BOTA X", "xby": "BOTA Y", "xcore": "core", "xrep": "replicas",
          "xsrv": "servo", "xlpf": "filter", "xbuf": "buffer"}


def block_name(share):
    parts = share["block"].split(".")
    name = BLOCKS.get(parts[2], parts[2]) if len(parts) > 2 else share["block"]
    return " ".join([name] + [part[1:] for part in parts[3:]])


def table(rows, unit, total):
    text = [f"| group | sigma, {unit} |", "|---|---|"]
    text += [f"| {name} | {value:.3f} |" for name, value in rows]
    text.append(f"| total | {total:.3f} |")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/contributors")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--top", type=int, default=25, help="device groups listed")
    parser.add_argument("--only", default="", help="comma-separated block instances, such as xrep,xsrv")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    out = (ROOT / args.out / f"{args.case}_{args.corner}").resolve()
    netlists = out / "cells"
    netlists.mkdir(parents=True, exist_ok=True)
    paths = sorted((ROOT / args.cells).glob("*.sp"))
    if not paths:
        raise ContributorError(f"no cells in {args.cells}")
    for path in paths:
        (netlists / path.name).write_text(instrument(path.read_text()))
    includes = "\n".join(f".include {netlists / path.name}" for path in paths)
    cells = read_cells(paths)
    devices = flatten(cells, "pilwatt_open", "xdut.x1")
    if args.only:
        blocks = tuple(f"xdut.x1.{name.strip()}" for name in args.only.split(","))
        devices = [device for device in devices if device["path"].startswith(blocks)]
        if not devices:
            raise ContributorError(f"no devices in {args.only}")
    figures = kit_mismatch()
    resistors = resistor_sigmas(out / "resistors", devices)

    coordinates = CASES[args.case]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        points = list(pool.map(lambda item: point(out / f"point{item[0]}", args.corner, devices, *item[1], includes),
                               enumerate(coordinates)))
    if args.case == "offset":
        signs = [1.0]
        scale = 100.0 / FULL_SCALE_V
        unit = "% FS"
        nominal = f"offset {100.0 * (points[0]['vout'] - 1.5) / FULL_SCALE_V:.3f} % FS"
    else:
        # least-squares slope over the four corners, where vx vy is +-0.25 V2
        signs = [math.copysign(1.0, vx * vy) for vx, vy in coordinates]
        gain = sum(sign * data["vout"] for sign, data in zip(signs, points))
        if not 2.0 < gain < 4.5:
            raise ContributorError(f"corner gain {gain:.3f} 1/V is not an operating channel")
        scale = 100.0 / gain
        unit = "% of gain"
        nominal = f"corner gain {gain:.4f} 1/V"
    for data in points:
        if not 1.6 <= data["vg"] <= 3.3:
            raise ContributorError(f"servo output vg {data['vg']:.3g} V is outside its window")

    shares = device_shares(devices, points, signs, scale, figures, resistors)
    total = math.sqrt(sum(share["share"] ** 2 for share in shares))
    blocks = group(shares, block_name)
    sections = group(shares, lambda share: f"{block_name(share)}: {share['section'].lower() or share['cell']}")
    singles = sorted(shares, key=lambda share: -share["share"])[:args.top]

    with (out / "devices.csv").open("w") as handle:
        handle.write("device,kind,w_um,l_um,section,share_pct,threshold_pct,factor_pct,resistance_pct\n")
        for share in shares:
            signed = share["signed"]
            handle.write(",".join([share["path"], share["kind"], f"{share['w'] * 1e6:.4g}", f"{share['l'] * 1e6:.4g}",
                                   share["section"], f"{share['share']:.5f}"]
                                  + [f"{signed.get(name, 0.0):.5f}" for name in ("threshold", "factor", "resistance")]) + "\n")

    print(f"# {args.case} contributors at {args.corner}: {nominal}, one-sigma total {total:.3f} {unit}")
    print(f"# {len(devices)} devices, {len(coordinates)} input points; per-device figures in {out / 'devices.csv'}\n")
    print("## By block\n")
    print(table(blocks, unit, total))
    print("\n## By device group\n")
    print(table(sections[:args.top], unit, total))
    print("\n## Largest devices\n")
    print(table([(share["path"][len("xdut.x1."):], share["share"]) for share in singles], unit, total))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ContributorError as error:
        print(f"contributors: {error}", file=sys.stderr)
        sys.exit(1)
