import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYERS = rules.read_layer_map()


def gds(path, shapes, name="case"):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"(\S+)\s+worst (\S+?)(?: um)?, at (?:most|least) \S+ um: (pass|FAIL)", line)
        if found:
            figures[found.group(1)] = (found.group(2), found.group(3))
    return result.returncode, figures, result.stdout


def tie(x0, x1, y0, y1):
    return [("Activ.drawing", (x0, y0, x1, y1)), ("pSD.drawing", (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)),
            ("Cont.drawing", (x0 + 0.2, y0 + 0.2, x0 + 0.36, y0 + 0.36))]


def nplus(x0, x1, y0, y1):
    return [("Activ.drawing", (x0, y0, x1, y1))]


# LU.b
def test_latchup_breaks_by_half_a_micron(tmp_path):
    # tie along y = 0..1, N+ from 5 to 21.5 um above its top edge, so its far edge is 20.5 um away
    path = gds(tmp_path / "lu.gds", tie(-10, 30, 0, 1) + nplus(0, 20, 6, 21.5))
    code, figures, _ = run(path)
    assert code == 1
    assert figures["LU.b"] == ("20.500", "FAIL")


def test_latchup_just_inside(tmp_path):
    path = gds(tmp_path / "lu.gds", tie(-10, 30, 0, 1) + nplus(0, 20, 6, 21))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["LU.b"] == ("20.000", "pass")


@pytest.mark.parametrize("first_far", [True, False])
def test_latchup_takes_the_farther_area_in_either_order(tmp_path, first_far):
    near, far = nplus(0, 5, 3, 13), nplus(10, 15, 3, 19)
    path = gds(tmp_path / "lu.gds", tie(-10, 30, 0, 1) + (far + near if first_far else near + far))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["LU.b"] == ("18.000", "pass")


def test_latchup_ignores_n_plus_inside_a_well(tmp_path):
    well = [("NWell.drawing", (-1, 29, 21, 61))] + nplus(0, 20, 30, 60)
    path = gds(tmp_path / "lu.gds", tie(-10, 30, 0, 1) + nplus(0, 20, 6, 12) + well)
    code, figures, _ = run(path)
    assert code == 0
    assert figures["LU.b"] == ("11.000", "pass")


def test_latchup_needs_a_contacted_tie(tmp_path):
    bare = [("Activ.drawing", (-10, 0, 30, 1)), ("pSD.drawing", (-10.03, -0.03, 30.03, 1.03))]
    path = gds(tmp_path / "lu.gds", bare + nplus(0, 20, 6, 10))
    code, figures, _ = run(path)
    assert code == 1
    assert figures["LU.b"] == ("inf", "FAIL")


# WIDE-METAL SPACE
def pair(layer, width, length, gap, neighbour=0.2, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, 0, width + gap + neighbour, neighbour_length))]


@pytest.mark.parametrize("layer, name, width, gap, limit_gap", [
    ("Metal1.drawing", "M1.wide", 1.0, 0.20, 0.22),
    ("Metal2.drawing", "M2.wide", 0.4, 0.23, 0.24),
    ("Metal3.drawing", "M3.wide", 0.4, 0.23, 0.24),
    ("Metal4.drawing", "M4.wide", 0.4, 0.23, 0.24),
    ("Metal5.drawing", "M5.wide", 0.4, 0.23, 0.24),
])
def test_wide_space_breaks_and_holds(tmp_path, layer, name, width, gap, limit_gap):
    code, figures, _ = run(gds(tmp_path / "bad.gds", pair(layer, width, 5, gap)))
    assert code == 1
    assert figures[name] == (f"{gap:.3f}", "FAIL")
    code, figures, _ = run(gds(tmp_path / "good.gds", pair(layer, width, 5, limit_gap)))
    assert code == 0
    assert figures[name] == (f"{limit_gap:.3f}", "pass")


def test_narrow_lines_are_not_wide(tmp_path):
    # exactly 0.3 um on Metal1 and 0.39 um on Metal2 are not wider than the rule's width
    shapes = pair("Metal1.drawing", 0.3, 5, 0.19) + pair("Metal2.drawing", 0.39, 5, 0.22)
    code, figures, _ = run(gds(tmp_path / "narrow.gds", shapes))
    assert code == 0
    assert figures["M1.wide"] == ("none", "pass")
    assert figures["M2.wide"] == ("none", "pass")


def test_short_run_is_not_counted(tmp_path):
    shapes = pair("Metal1.drawing", 1.0, 5, 0.19, neighbour_length=1.0)
    code, figures, _ = run(gds(tmp_path / "short.gds", shapes))
    assert code == 0
    assert figures["M1.wide"] == ("none", "pass")


@pytest.mark.parametrize("layer, name", [(f"Metal{n}.drawing", f"M{n}.10um") for n in range(1, 6)])
def test_ten_micron_rule(tmp_path, layer, name):
    code, figures, _ = run(gds(tmp_path / "bad.gds", pair(layer, 12, 15, 0.55)))
    assert code == 1
    assert figures[name] == ("0.550", "FAIL")
    code, figures, _ = run(gds(tmp_path / "good.gds", pair(layer, 12, 15, 0.6)))
    assert code == 0
    assert figures[name] == ("0.600", "pass")


def test_top_metal_two(tmp_path):
    code, figures, _ = run(gds(tmp_path / "bad.gds", pair("TopMetal2.drawing", 6, 60, 4.9, neighbour=2)))
    assert code == 1
    assert figures["TM2.wide"] == ("4.900", "FAIL")
    code, figures, _ = run(gds(tmp_path / "good.gds", pair("TopMetal2.drawing", 6, 60, 5.0, neighbour=2)))
    assert code == 0
    assert figures["TM2.wide"] == ("5.000", "pass")
    code, figures, _ = run(gds(tmp_path / "short.gds", pair("TopMetal2.drawing", 6, 50, 4.9, neighbour=2)))
    assert figures["TM2.wide"] == ("none", "pass")


@pytest.mark.parametrize("near_first", [True, False])
def test_wide_space_takes_the_smaller_gap_in_either_order(tmp_path, near_first):
    wide = [("Metal1.drawing", (0, 0, 1, 5))]
    near = [("Metal1.drawing", (1.23, 0, 1.43, 5))]
    far = [("Metal1.drawing", (-0.45, 0, -0.25, 5))]
    path = gds(tmp_path / "order.gds", wide + (near + far if near_first else far + near))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["M1.wide"] == ("0.230", "pass")


# FILES THAT CANNOT BE CHECKED
def test_missing_file(tmp_path):
    code, _, out = run(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in out


def test_empty_file(tmp_path):
    code, _, out = run(gds(tmp_path / "empty.gds", []))
    assert code == 2
    assert "empty" in out


def test_zero_byte_and_garbled_files(tmp_path):
    (tmp_path / "zero.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file at all" * 10)
    for name in ("zero.gds", "garbled.gds"):
        code, _, out = run(tmp_path / name)
        assert code == 2
        assert out.startswith("ERROR")


def test_unknown_layer(tmp_path):
    code, _, out = run(gds(tmp_path / "unknown.gds", [((999, 0), (0, 0, 1, 1))] + tie(-10, 30, 0, 1)))
    assert code == 2
    assert "999/0" in out


def test_missing_layer_map(tmp_path):
    path = gds(tmp_path / "lu.gds", tie(-10, 30, 0, 1) + nplus(0, 20, 6, 21))
    code, _, out = run(path, "--map", tmp_path / "nokit.lyp")
    assert code == 2
    assert "no layer map" in out


def test_layer_map_without_a_needed_layer(tmp_path):
    lyp = tmp_path / "partial.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                   "</properties></layer-properties>")
    path = gds(tmp_path / "lu.gds", nplus(0, 20, 6, 21))
    code, _, out = run(path, "--map", lyp)
    assert code == 2
    assert "not in the layer map" in out
