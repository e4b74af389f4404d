import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import contributors  # noqa: E402

CELLS = """.subckt pair vdd vss in out
* MIRROR
xm1 in in s1 vss sg13_hv_nmos w=10u l=10u ; area for matching
xm2 out in s2 vss sg13_hv_nmos w=10u l=10u
* DEGENERATION
xr1 s1 vss vss rppd w=1u l=38.65u
xr2 s2 vss vss rppd w=1u l=38.65u b=3
.ends pair

.subckt top vdd vss in out
xleft vdd vss in mid pair
xright vdd vss mid out pair
xc out vss cap_cmim w=10u l=10u
xw out vss cparasitic c=10f
.ends top
"""

FIGURES = {("nmos", "delvto"): 0.007, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 3e-9, ("nmos", "dl"): 3e-9,
           ("pmos", "delvto"): 0.0045, ("pmos", "factuo"): 0.004, ("pmos", "dw"): 3e-9, ("pmos", "dl"): 3e-9}


def cells(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(CELLS)
    return contributors.read_cells([path])


def test_every_device_gets_one_injection_source():
    text = contributors.instrument(CELLS)
    assert "ixm1_mm in s1 dc 0 ac 0" in text
    assert "ixm2_mm out s2 dc 0 ac 0" in text
    assert "ixr2_mm s2 vss dc 0 ac 0" in text
    assert text.count("_mm ") == 4


def test_flattened_paths_sections_and_sizes(tmp_path):
    devices = contributors.flatten(cells(tmp_path), "top", "xdut")
    assert [device["path"] for device in devices] == [
        "xdut.xleft.xm1", "xdut.xleft.xm2", "xdut.xleft.xr1", "xdut.xleft.xr2",
        "xdut.xright.xm1", "xdut.xright.xm2", "xdut.xright.xr1", "xdut.xright.xr2"]
    assert devices[0]["section"] == "MIRROR"
    assert devices[3]["section"] == "DEGENERATION"
    assert devices[0]["w"] == pytest.approx(10e-6)
    assert devices[3]["b"] == 3.0


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(contributors.ContributorError):
        contributors.flatten(cells(tmp_path), "nothere", "xdut")


def test_pelgrom_figures_of_a_100_um2_device():
    device = {"kind": "nmos", "w": 10e-6, "l": 10e-6}
    threshold, factor = contributors.mos_parameters(device, FIGURES)
    assert threshold == pytest.approx(0.7e-3, rel=1e-9)
    assert factor == pytest.approx(math.sqrt(0.0005 ** 2 + 2 * 0.0003 ** 2), rel=1e-9)
    pmos = contributors.mos_parameters(dict(device, kind="pmos"), FIGURES)
    assert pmos[0] == pytest.approx(0.45e-3, rel=1e-9)


def test_kit_figures_are_read_from_its_library():
    figures = contributors.kit_mismatch()
    assert figures[("nmos", "delvto")] == pytest.approx(0.007)
    assert figures[("pmos", "factuo")] == pytest.approx(0.004)


def shares(points, signs):
    devices = [{"kind": "nmos", "w": 10e-6, "l": 10e-6, "path": "x.a", "block": "x", "section": "A"},
               {"kind": "rppd", "w": 1e-6, "l": 10e-6, "b": 0.0, "path": "x.b", "block": "x", "section": "B"}]
    resistors = {(1e-6, 10e-6, 0.0): 0.002}
    return contributors.device_shares(devices, points, signs, 100.0, FIGURES, resistors)


def test_offset_share_is_sensitivity_times_current_error():
    point = {"sensitivity": [1000.0, -500.0],
             "operating": [{"ids": 10e-6, "gm": 100e-6}, {"ibody": 20e-6}]}
    result = shares([point], [1.0])
    threshold = 1000.0 * 100e-6 * 0.7e-3 * 100.0
    factor = 1000.0 * 10e-6 * math.sqrt(0.0005 ** 2 + 2 * 0.0003 ** 2) * 100.0
    assert result[0]["share"] == pytest.approx(math.hypot(threshold, factor), rel=1e-9)
    assert result[1]["share"] == pytest.approx(500.0 * 20e-6 * 0.002 * 100.0, rel=1e-9)


def test_gain_share_keeps_only_the_part_that_follows_the_product():
    operating = [{"ids": 10e-6, "gm": 100e-6}, {"ibody": 20e-6}]
    # the first device moves every corner alike (an offset), the second follows the sign of vx vy
    signs = [1.0, -1.0, -1.0, 1.0]
    points = [{"sensitivity": [1000.0, 250.0 * sign], "operating": operating} for sign in signs]
    result = shares(points, signs)
    assert result[0]["share"] == pytest.approx(0.0, abs=1e-12)
    assert result[1]["share"] == pytest.approx(4 * 250.0 * 20e-6 * 0.002 * 100.0, rel=1e-9)
    swapped = shares(points, [-sign for sign in signs])
    assert swapped[1]["signed"]["resistance"] == pytest.approx(-result[1]["signed"]["resistance"], rel=1e-9)


def test_groups_add_in_quadrature_and_sort_in_either_order():
    rows = [{"share": 3.0, "name": "a"}, {"share": 4.0, "name": "b"}, {"share": 1.0, "name": "a"}]
    forward = contributors.group(rows, lambda row: row["name"])
    backward = contributors.group(list(reversed(rows)), lambda row: row["name"])
    assert forward == backward
    assert forward[0] == ("b", pytest.approx(4.0))
    assert forward[1] == ("a", pytest.approx(math.sqrt(10.0)))


def test_printed_values_are_taken_in_order():
    text = "v(vout) = 1.5\nreal(v(vout)) = 2.0e+03\nreal(v(vout)) = -3.0e+02\n"
    assert contributors.parse_printed(text, ["v(vout)", "real(v(vout))", "real(v(vout))"]) == [1.5, 2000.0, -300.0]


def test_a_missing_printed_value_fails():
    with pytest.raises(contributors.ContributorError):
        contributors.parse_printed("v(vout) = 1.5\n", ["v(vout)", "real(v(vout))"])


def test_a_garbled_printed_value_fails():
    with pytest.raises(contributors.ContributorError):
        contributors.parse_printed("v(vout) = nonsense\n", ["v(vout)"])


def test_a_corner_that_is_not_locked_fails():
    with pytest.raises(contributors.ContributorError):
        contributors.header("nokit")
