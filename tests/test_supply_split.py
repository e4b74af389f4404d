import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import supply_split  # noqa: E402

TOP = (ROOT / "cells" / "pilwatt.sp").read_text()


def test_committed_bench_copy_is_the_script_output():
    assert (ROOT / "benches" / "pilwatt_supplies.sp").read_text() == supply_split.netlist(TOP)


def test_every_block_sits_on_its_own_pin_and_nothing_else_on_vdd():
    text = supply_split.netlist(TOP)
    body = supply_split.subcircuits(text)["pilwatt_open_supplies"][1:]
    first = {line.split()[0]: line.split()[1] for line in body}
    for instance, block in supply_split.BLOCKS.items():
        assert first[instance] == f"vdd_{block}"
    assert all("vdd" not in line.split() for line in body)


def test_the_copy_keeps_every_instance_line():
    original = supply_split.subcircuits(TOP)["pilwatt_open"][1:]
    copy = supply_split.subcircuits(supply_split.netlist(TOP))["pilwatt_open_supplies"][1:]
    assert [line.split()[0] for line in copy] == [line.split()[0] for line in original]
    assert [line.split()[2:] for line in copy] == [line.split()[2:] for line in original]


def test_an_unnamed_block_on_vdd_is_refused():
    text = TOP.replace("* OFFSET TRIM", "xnew vdd vss vt lpf\n* OFFSET TRIM", 1)
    with pytest.raises(supply_split.SplitError, match="xnew"):
        supply_split.netlist(text)


def test_vdd_on_another_pin_is_refused():
    text = TOP.replace("xtrim vdd vss ib_trim vt trim4", "xtrim vdd vss ib_trim vt vdd", 1)
    with pytest.raises(supply_split.SplitError, match="xtrim"):
        supply_split.netlist(text)


def test_a_missing_block_is_refused():
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith("xsrv "))
    with pytest.raises(supply_split.SplitError, match="xsrv"):
        supply_split.netlist(text)


def test_extra_argument_is_refused(capsys):
    assert supply_split.main(["supply_split.py", "extra"]) == 2
    assert "usage" in capsys.readouterr().err


def test_an_include_in_the_top_level_follows_the_copy():
    # an include is read relative to the file that holds it, so the copy in benches/ must reach cells/
    text = TOP.replace("* WIRE LOADS", ".include extra_loads.sp\n* WIRE LOADS", 1)
    body = supply_split.subcircuits(supply_split.netlist(text))["pilwatt_open_supplies"]
    assert ".include ../cells/extra_loads.sp" in body
