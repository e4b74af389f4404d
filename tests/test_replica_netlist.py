import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import replica_netlist  # noqa: E402

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_nmos\s+w=([0-9.]+)u\s+l=([0-9.]+)u")


def devices(text, gate):
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match.group(3) == gate:
            found.append((match.group(2), match.group(4), float(match.group(5)), float(match.group(6))))
    return found


def composite(found, top, bottom):
    """W/L and gate area of a network of equal devices in series strings between top and bottom."""
    strings = sum(1 for drain, _, _, _ in found if drain == top)
    series = len(found) // strings
    width, length = found[0][2], found[0][3]
    assert all((w, l) == (width, length) for _, _, w, l in found)
    assert sum(1 for _, source, _, _ in found if source == bottom) == strings
    return strings * width / (series * length), len(found) * width * length


def test_committed_cell_is_the_script_output():
    assert (ROOT / "cells" / "replica.sp").read_text() == replica_netlist.netlist()


def test_r1_pair_keeps_the_core_ratio_at_nine_times_the_area():
    text = replica_netlist.netlist()
    ratio, area = composite(devices(text, "test1"), "d1", "vss")
    assert ratio == pytest.approx(8 / 16)
    assert area == pytest.approx(9 * 128)


def test_r0_pair_matches_r1():
    # both sides share their gates at vag, so they read as one network of twice the W/L
    text = replica_netlist.netlist()
    pair = devices(text, "vag")
    r0 = [device for device in pair if device[0] == "d0" or device[0].startswith("z")]
    ratio, area = composite(r0, "d0", "vss")
    assert ratio == pytest.approx(2 * 0.5)
    assert area == pytest.approx(2 * 9 * 128)


def test_triode_part_keeps_the_core_ratio():
    text = replica_netlist.netlist()
    arm = [device for device in devices(text, "vg") if device[0] == "t1" or device[0].startswith("m3")]
    ratio, area = composite(arm, "t1", "vag")
    assert ratio == pytest.approx(6 / 4)
    assert area == pytest.approx(9 * 24)


def test_pair_drains_end_in_common_gate_devices():
    cascodes = devices(replica_netlist.netlist(), "vcas")
    assert sorted((drain, source) for drain, source, _, _ in cascodes) == [("ps0", "d0"), ("ps1", "d1"), ("vcas", "rb")]


def test_extra_argument_is_refused(capsys):
    assert replica_netlist.main(["replica_netlist.py", "extra"]) == 2
    assert "usage" in capsys.readouterr().err


def test_triode_unit_is_the_core_cell_unit():
    # a unit of another width carries another narrow-width shift than the drawn core
    core = (ROOT / "cells" / "squarer.sp").read_text()
    core_units = {(w, l) for _, _, w, l in devices(core, "vg")}
    replica_units = {(w, l) for drain, _, w, l in devices(replica_netlist.netlist(), "vg")}
    assert core_units == {(3.0, 4.0)}
    assert replica_units == core_units


def test_input_strip_is_the_core_cell_strip():
    # the strip heads carry part of R, so the replica keeps the core's strip and head count per square
    strip = re.compile(r"^x\S+\s+\S+\s+\S+\s+\S+\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u")
    core = {strip.match(line).groups() for line in (ROOT / "cells" / "squarer.sp").read_text().splitlines() if strip.match(line)}
    replica = {strip.match(line).groups() for line in replica_netlist.netlist().splitlines()
               if line.startswith(("xrp1", "xrp2")) and strip.match(line)}
    assert core == {("1", "23")}
    assert replica == core
