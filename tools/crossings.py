#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the corner ranges and record every figure, failures too."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
RECORD = ROOT / "doc" / "crossings.md"

# corner of tools/crossings.toml or signoff/pilwatt.toml, --at settings, what the crossing covers
CROSSINGS = [
    ("slow_hot", ["temp=125", "vdd=3.0"], "MOS ss, rppd and cap_cmim wcs, 125 C, 3.0 V"),
    ("fast_hot_low", ["temp=125", "vdd=3.0"], "MOS ff, rppd and cap_cmim bcs, 125 C, 3.0 V"),
    ("fast_cold_low", ["temp=-40", "vdd=3.0"], "MOS ff, rppd and cap_cmim bcs, -40 C, 3.0 V"),
    ("ss_passives_bcs", ["temp=-40", "vdd=3.0"], "MOS ss against rppd and cap_cmim bcs, -40 C, 3.0 V"),
    ("ff_passives_wcs", ["temp=125", "vdd=3.6"], "MOS ff against rppd and cap_cmim wcs, 125 C, 3.6 V"),
    ("slow", ["temp=-40", "vdd=3.0", "vcm=1.0"], "slow corner, input common mode 1.0 V"),
    ("slow", ["temp=-40", "vdd=3.0", "vcm=1.4"], "slow corner, input common mode 1.4 V"),
    ("fast_hot_low", ["temp=125", "vdd=3.0", "vcm=1.4"], "MOS ff, passives bcs, 125 C, 3.0 V, input common mode 1.4 V (BOTA supply node)"),
]
BENCHES = ["transfer", "mult_ac", "lpf_ac", "servo_loop", "iref_loop", "bota_loop", "outbuf_loop", "supply", "startup",
           "common_mode"]
# highest op_method taken as found: 0 Newton, 1 gmin stepping, 2 source stepping, 3 the pseudo-transient
OP_METHOD_MAX = 2
# the input common mode reaches the transconductors alone
COMMON_MODE_BENCHES = ["transfer", "mult_ac", "bota_loop"]


def runs():
    for corner, settings, what in CROSSINGS:
        benches = COMMON_MODE_BENCHES if any(item.startswith("vcm=") for item in settings) else BENCHES
        for bench in benches:
            yield bench, corner, settings, what


def figures(bench, corner, settings):
    """Run one bench at one crossing and return the figures its post script printed, or the failure."""
    tag = "_".join([corner] + [item.replace("=", "") for item in settings if item.startswith("vcm=")])
    out = ROOT / "build" / "crossings" / f"{bench}_{tag}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for item in settings:
        command += ["--at", item]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return None, "timed out after 3600 s"
    logs = sorted((out / "spec" / bench).glob("*/post.log"))
    values = {}
    for line in (logs[0].read_text().splitlines() if len(logs) == 1 else []):
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = value.strip()
    if len(logs) != 1 or not values:
        tail = (result.stdout + result.stderr).strip().splitlines()[-2:]
        return None, " ".join(tail) or f"no single run folder under {out}"
    failure = method_failure(values)
    return (None, failure) if failure else (values, "")


def method_failure(values):
    """Why a run's figures do not stand for lack of a proper operating point, or an empty string."""
    method = values.get("op_method")
    if method is None:
        return "no op_method printed"
    try:
        number = float(method)
    except ValueError:
        return f"op_method {method!r} is not a number"
    if not 0 <= number <= OP_METHOD_MAX:
        return f"operating point not found by Newton, gmin or source stepping (op_method {method})"
    return ""


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    head = head or "unknown"
    return f"{head} with uncommitted changes" if changed else head


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="benches run side by side, one thread each")
    args = parser.parse_args(argv)

    work = list(runs())
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda run: figures(*run[:3]), work))

    rows = []
    failed = 0
    for (bench, corner, settings, what), (values, failure) in zip(work, results):
        where = f"{corner}, {' '.join(settings)}"
        if values is None:
            failed += 1
            rows.append(f"| {bench} | {where} | {what} | no figure: {failure} |")
        else:
            shown = ", ".join(f"{name} {value}" for name, value in values.items())
            rows.append(f"| {bench} | {where} | {what} | {shown} |")
        print(rows[-1], flush=True)

    text = [
        "# Crossing runs",
        "",
        f"Generated by tools/crossings.py (`make crossings`) at commit {commit()}, on the extracted",
        "multiplier core with every other block on the schematic.",
        "Each row is one `signoff sim` run of the bench at the crossing given, without mismatch samples. The",
        "crossing corners are defined in tools/crossings.toml, the common-mode runs use the slow corner of the",
        "specification. A failed run is recorded with its message; a run whose operating point needed the",
        "pseudo-transient (op_method 3) counts as failed.",
        "",
        "| bench | corner and settings | case | figures |",
        "|---|---|---|---|",
        *rows,
        "",
        f"{len(rows) - failed} of {len(rows)} runs gave figures.",
        "",
    ]
    RECORD.write_text("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
