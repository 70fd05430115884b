# ------------------------------------------------------------------------
# test_lef_writer.py  LEF writer on small drawn cells
# ------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
WRITER = ROOT / "pcells" / "lef_writer.py"

spec = importlib.util.spec_from_file_location("lef_writer", WRITER)
lef_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef_writer)

TABLE = """\
[tiny_1]
pins      = ["D", "GATE", "Q", "VDD", "VSS"]
direction = { D = "input", GATE = "input", Q = "output", VDD = "inout", VSS = "inout" }
use       = { VDD = "power", VSS = "ground" }
"""

LABELS = [
    ("VSS",  0.10, 0.00),
    ("VSS",  0.10, 7.56),
    ("VDD",  0.10, 3.78),
    ("D",    0.35, 1.25),
    ("GATE", 1.15, 1.25),
    ("Q",    1.70, 2.50),
]

Q_SHAPE = [(1.4, 2.0), (1.8, 2.0), (1.8, 3.0), (1.6, 3.0), (1.6, 2.3), (1.4, 2.3)]


# ------------------------------------------------------------------------
# Test cells
# ------------------------------------------------------------------------
def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def draw(path, width=1.92, height=7.56, origin=(0.0, 0.0), boundary=True, labels=LABELS, name="tiny_1"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    metal = top.shapes(layout.layer(8, 0))
    pins = top.shapes(layout.layer(8, 25))

    metal.insert(box(0, -0.22, width, 0.22))
    metal.insert(box(0, 7.34, width, 7.78))
    metal.insert(box(0, 3.56, width, 4.00))
    metal.insert(box(1.5, 0.22, 1.7, 1.0))
    metal.insert(box(0.2, 1.0, 0.5, 1.5))
    metal.insert(box(1.0, 1.0, 1.3, 1.5))
    metal.insert(db.Polygon([db.Point(nm(x), nm(y)) for x, y in Q_SHAPE]))
    metal.insert(box(0.2, 5.0, 1.2, 5.2))

    for text, x, y in labels:
        pins.insert(db.Text(text, nm(x), nm(y)))

    if boundary:
        left, bottom = origin
        top.shapes(layout.layer(189, 4)).insert(box(left, bottom, left + width, bottom + height))

    layout.write(str(path))
    return path


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(TABLE)
    return path


def write(gds, table, cell="tiny_1"):
    return lef_writer.cell_lef(gds, cell, table)


def port_rects(text, pin):
    body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.M | re.S)[1]
    return [tuple(map(float, line.split()[1:5])) for line in body.splitlines() if line.strip().startswith("RECT")]


def obs_rects(text):
    body = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)[1]
    return [tuple(map(float, line.split()[1:5])) for line in body.splitlines() if line.strip().startswith("RECT")]


def area(rects):
    return sum((right - left) * (top - bottom) for left, bottom, right, top in rects)


# ------------------------------------------------------------------------
# Good cell
# ------------------------------------------------------------------------
def test_good_cell(tmp_path, table):
    text = write(draw(tmp_path / "tiny_1.gds"), table)

    assert text.splitlines()[0] == lef_writer.HEADER
    for line in ["MACRO tiny_1", "  CLASS CORE ;", "  ORIGIN 0 0 ;", "  FOREIGN tiny_1 0 0 ;",
                 "  SIZE 1.920 BY 7.560 ;", "  SYMMETRY X Y ;", "  SITE SehSite ;", "END tiny_1"]:
        assert line in text.splitlines()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["D", "GATE", "Q", "VDD", "VSS"]

    for pin, direction, use in [("D", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
                                ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]:
        body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.M | re.S)[1]
        assert f"DIRECTION {direction} ;" in body
        assert f"USE {use} ;" in body
        assert ("SHAPE ABUTMENT ;" in body) == (use != "SIGNAL")


def test_both_vss_rails_in_one_pin(tmp_path, table):
    text = write(draw(tmp_path / "tiny_1.gds"), table)
    rects = port_rects(text, "VSS")
    assert (0.0, -0.22, 1.92, 0.22) in rects
    assert (0.0, 7.34, 1.92, 7.78) in rects
    assert (1.5, 0.22, 1.7, 1.0) in rects
    assert port_rects(text, "VDD") == [(0.0, 3.56, 1.92, 4.0)]


def test_polygon_split_into_rectangles(tmp_path, table):
    text = write(draw(tmp_path / "tiny_1.gds"), table)
    rects = port_rects(text, "Q")
    assert len(rects) == 2
    assert area(rects) == pytest.approx(0.4 * 0.3 + 0.2 * 0.7)
    assert "POLYGON" not in text


def test_unlabelled_metal_is_obstruction(tmp_path, table):
    text = write(draw(tmp_path / "tiny_1.gds"), table)
    assert obs_rects(text) == [(0.2, 5.0, 1.2, 5.2)]


def test_pin_order_from_table(tmp_path):
    reordered = tmp_path / "reordered.toml"
    reordered.write_text(TABLE.replace('["D", "GATE", "Q", "VDD", "VSS"]', '["VSS", "Q", "D", "VDD", "GATE"]'))
    text = write(draw(tmp_path / "tiny_1.gds"), reordered)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["VSS", "Q", "D", "VDD", "GATE"]


def test_same_input_same_text(tmp_path, table):
    gds = draw(tmp_path / "tiny_1.gds")
    assert write(gds, table) == write(gds, table)


def test_site_text():
    lines = lef_writer.site_text().splitlines()
    assert lines[0] == lef_writer.HEADER
    for line in ["SITE SehSite", "  CLASS CORE ;", "  SYMMETRY X ;", "  SIZE 0.48 BY 7.56 ;", "END SehSite"]:
        assert line in lines


# ------------------------------------------------------------------------
# Frame limits
# ------------------------------------------------------------------------
@pytest.mark.parametrize("width", [1.915, 1.925, 1.44 + 0.485])
def test_width_off_site_grid(tmp_path, table, width):
    with pytest.raises(lef_writer.LefError, match="no whole number of 0.48 um sites"):
        write(draw(tmp_path / "tiny_1.gds", width=width), table)


@pytest.mark.parametrize("width", [0.48, 2.40])
def test_width_on_site_grid(tmp_path, table, width):
    text = write(draw(tmp_path / "tiny_1.gds", width=width), table)
    assert f"  SIZE {width:.3f} BY 7.560 ;" in text.splitlines()


@pytest.mark.parametrize("height", [7.555, 7.565, 3.78])
def test_height_not_double_row(tmp_path, table, height):
    with pytest.raises(lef_writer.LefError, match="um high, expected 7.56 um"):
        write(draw(tmp_path / "tiny_1.gds", height=height), table)


def test_no_boundary(tmp_path, table):
    with pytest.raises(lef_writer.LefError, match="has no prBoundary"):
        write(draw(tmp_path / "tiny_1.gds", boundary=False), table)


@pytest.mark.parametrize("origin", [(0.005, 0.0), (0.0, -0.005)])
def test_boundary_off_origin(tmp_path, table, origin):
    with pytest.raises(lef_writer.LefError, match="not at the origin"):
        write(draw(tmp_path / "tiny_1.gds", origin=origin), table)


# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------
def test_label_without_metal(tmp_path, table):
    labels = [(text, x, 6.0 if text == "D" else y) for text, x, y in LABELS]
    with pytest.raises(lef_writer.LefError, match="label D .* has no Metal1 under it"):
        write(draw(tmp_path / "tiny_1.gds", labels=labels), table)


def test_label_just_off_metal(tmp_path, table):
    labels = [(text, 0.501 if text == "D" else x, y) for text, x, y in LABELS]
    with pytest.raises(lef_writer.LefError, match="has no Metal1 under it"):
        write(draw(tmp_path / "tiny_1.gds", labels=labels), table)


def test_label_on_metal_edge(tmp_path, table):
    labels = [(text, 0.5 if text == "D" else x, y) for text, x, y in LABELS]
    text = write(draw(tmp_path / "tiny_1.gds", labels=labels), table)
    assert port_rects(text, "D") == [(0.2, 1.0, 0.5, 1.5)]


def test_pin_without_label(tmp_path, table):
    labels = [label for label in LABELS if label[0] != "GATE"]
    with pytest.raises(lef_writer.LefError, match="pin GATE of tiny_1 has no label"):
        write(draw(tmp_path / "tiny_1.gds", labels=labels), table)


def test_label_not_in_table(tmp_path, table):
    labels = LABELS + [("CLK", 0.5, 5.1)]
    with pytest.raises(lef_writer.LefError, match="label CLK .* not a pin in the cell table"):
        write(draw(tmp_path / "tiny_1.gds", labels=labels), table)


def test_two_nets_on_one_piece(tmp_path, table):
    labels = LABELS + [("Q", 0.3, 1.2)]
    with pytest.raises(lef_writer.LefError, match="labels D and Q of tiny_1 are on one piece"):
        write(draw(tmp_path / "tiny_1.gds", labels=labels), table)


# ------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------
def test_missing_layout(tmp_path, table):
    with pytest.raises(lef_writer.LefError, match="does not exist"):
        write(tmp_path / "absent.gds", table)


def test_garbled_layout(tmp_path, table):
    gds = tmp_path / "tiny_1.gds"
    gds.write_bytes(b"this is no stream file\n")
    with pytest.raises(lef_writer.LefError, match="cannot be read"):
        write(gds, table)


def test_layout_without_the_cell(tmp_path, table):
    gds = draw(tmp_path / "tiny_1.gds", name="other_1")
    with pytest.raises(lef_writer.LefError, match="has no cell tiny_1"):
        write(gds, table)


def test_missing_table(tmp_path):
    with pytest.raises(lef_writer.LefError, match="does not exist"):
        write(draw(tmp_path / "tiny_1.gds"), tmp_path / "absent.toml")


def test_garbled_table(tmp_path):
    garbled = tmp_path / "cells.toml"
    garbled.write_text(TABLE.replace("]\n", "\n", 1))
    with pytest.raises(lef_writer.LefError, match="not valid TOML"):
        write(draw(tmp_path / "tiny_1.gds"), garbled)


def test_cell_not_in_table(tmp_path, table):
    with pytest.raises(lef_writer.LefError, match=r"no entry \[nokit_1\]"):
        write(draw(tmp_path / "nokit_1.gds", name="nokit_1"), table, cell="nokit_1")


def test_bad_direction(tmp_path):
    bad = tmp_path / "cells.toml"
    bad.write_text(TABLE.replace('Q = "output"', 'Q = "outward"'))
    with pytest.raises(lef_writer.LefError, match="pin Q .* has direction 'outward'"):
        write(draw(tmp_path / "tiny_1.gds"), bad)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def run(*words):
    return subprocess.run([sys.executable, str(WRITER), *map(str, words)], capture_output=True, text=True)


def test_command_writes_both_files(tmp_path, table):
    gds = draw(tmp_path / "tiny_1.gds")
    result = run("--gds", gds, "--cell", "tiny_1", "--table", table,
                 "--out", tmp_path / "lef" / "tiny_1.lef", "--site", tmp_path / "lef" / "site.lef")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lef" / "tiny_1.lef").read_text() == lef_writer.cell_lef(gds, "tiny_1", table)
    assert (tmp_path / "lef" / "site.lef").read_text() == lef_writer.site_text()


def test_command_fails_without_output(tmp_path, table):
    out = tmp_path / "tiny_1.lef"
    result = run("--gds", draw(tmp_path / "tiny_1.gds", boundary=False), "--cell", "tiny_1",
                 "--table", table, "--out", out)
    assert result.returncode == 1
    assert "lef_writer: error: tiny_1 has no prBoundary" in result.stderr
    assert not out.exists()


def test_command_needs_all_cell_arguments(tmp_path):
    result = run("--gds", tmp_path / "tiny_1.gds")
    assert result.returncode == 2
    assert "go together" in result.stderr
