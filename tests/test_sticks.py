# ------------------------------------------------------------------------
# test_sticks.py  Stick compiler and primitive PCells
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "pcells"))

import library  # noqa: E402
import sticks  # noqa: E402
from rules import rule  # noqa: E402

HEADER = """\
cell tiny
sites 5
cross 2
nets A Y VDD VSS
"""

INVERTER = HEADER + """\
stack n nmos lower 0.795 0.74 VSS A Y
stack p pmos lower 0.795 1.12 VDD A Y
poly A n.g1,1.2 n.g1,2.1
gcon A 1.05,1.66
pin A 0.90,1.51 1.20,1.81
m1 Y n.d1,0.8 n.d1,2.9
"""


def region(layout, cell, name):
    number, datatype = library.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def um2(area):
    return area / 1e6


# ------------------------------------------------------------------------
# Parser errors stop the build with their line number
# ------------------------------------------------------------------------
def failure(text):
    with pytest.raises(sticks.StickError) as caught:
        sticks.parse(text, "case.sticks")
    return str(caught.value)


def test_malformed_line_names_its_line():
    message = failure(HEADER + "stack n nmos lower 0.795 0.74 VSS A\n")
    assert message.startswith("case.sticks:5:")


def test_unknown_keyword_names_its_line():
    assert failure(HEADER + "wire A 0,0 1,1\n").startswith("case.sticks:5:")


def test_garbled_number_names_its_line():
    message = failure(HEADER + "stack n nmos lower 0.7x5 0.74 VSS A Y\n")
    assert message.startswith("case.sticks:5:") and "0.7x5" in message


def test_unknown_net_names_its_line():
    message = failure(HEADER + "stack n nmos lower 0.795 0.74 VSS B Y\n")
    assert message.startswith("case.sticks:5:") and "unknown net 'B'" in message


def test_unknown_net_in_metal():
    assert "unknown net 'Z'" in failure(HEADER + "m1 Z 1,1 1,2\n")


def test_reference_to_missing_stack():
    assert "unknown stack" in failure(HEADER + "poly A q.g1,1.2 q.g1,2.0\n")


def test_missing_cell_line():
    assert "no cell line" in failure("sites 4\n")


def test_empty_file():
    assert "no cell line" in failure("")


def test_missing_file(tmp_path):
    with pytest.raises(sticks.StickError):
        sticks.parse_file(tmp_path / "absent.sticks")


# ------------------------------------------------------------------------
# Poly over the taps
# ------------------------------------------------------------------------
def window(column):
    half = rule("Gat_a") / 2
    low = column * 0.48 + rule("Gat_d") + half
    high = (column + 1) * 0.48 - rule("Gat_d") - half
    return round(low, 3), round(high, 3)


def crossing_text(x):
    return HEADER + f"poly A {x:.3f},3.0 {x:.3f},4.5\n"


def test_poly_across_well_tap_outside_crossing_fails():
    message = failure(crossing_text(0.72))
    assert message.startswith("case.sticks:5:") and "crossing column" in message


def test_poly_at_both_window_edges_passes():
    low, high = window(2)
    sticks.parse(crossing_text(low))
    sticks.parse(crossing_text(high))


def test_poly_just_past_either_window_edge_fails():
    low, high = window(2)
    assert "crossing column" in failure(crossing_text(low - 0.005))
    assert "crossing column" in failure(crossing_text(high + 0.005))


def test_poly_into_substrate_tap_fails():
    assert "substrate tap" in failure(HEADER + "poly A 1.2,0.5 1.2,0.1\n")


def test_stack_over_well_tap_fails():
    message = failure(HEADER + "stack n nmos lower 0.6 0.74 VSS A Y y=3.2\n")
    assert message.startswith("case.sticks:5:") and "well tap" in message


def test_stack_just_clear_of_the_well_tap_passes():
    top = 3.78 - 0.15 - rule("Act_b")
    sticks.parse(HEADER + f"stack p pmos lower 0.795 0.50 VDD A Y y={top - 0.50:.3f}\n")
    assert "well tap" in failure(HEADER + f"stack p pmos lower 0.795 0.50 VDD A Y y={top - 0.495:.3f}\n")


def test_crossing_outside_cell_fails():
    assert "outside" in failure("cell tiny\nsites 3\ncross 3\n")


# ------------------------------------------------------------------------
# Stack geometry
# ------------------------------------------------------------------------
def test_contacted_pitch_follows_rules():
    shape = library.stack_geometry(0.74, 0.13, [True, True, True])
    pitch = shape["gates"][1] - shape["gates"][0]
    assert pitch == pytest.approx(2 * rule("Cnt_f") + rule("Cnt_a") + 0.13)


def test_uncontacted_region_takes_poly_space():
    shape = library.stack_geometry(0.50, 0.13, [True, False, True])
    pitch = shape["gates"][1] - shape["gates"][0]
    assert pitch == pytest.approx(rule("Gat_b") + 0.13)


def test_end_contact_keeps_gate_spacing():
    shape = library.stack_geometry(0.50, 0.13, [True, True])
    gate_edge = shape["gates"][0] - 0.065
    contact_edge = shape["centres"][0] + rule("Cnt_a") / 2
    assert gate_edge - contact_edge == pytest.approx(rule("Cnt_f"))


def test_contact_count_by_width():
    assert len(library.contact_offsets(0.50)) == 1
    assert len(library.contact_offsets(0.74)) == 2
    assert len(library.contact_offsets(1.12)) == 3


def test_stack_without_gate_fails():
    with pytest.raises(ValueError):
        library.stack_geometry(0.5, 0.13, [True])


# ------------------------------------------------------------------------
# Frame and built cell
# ------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inverter():
    spec = sticks.parse(INVERTER, "inverter.sticks")
    layout, top = sticks.build(spec)
    return layout, top


def test_boundary_is_whole_sites(inverter):
    layout, top = inverter
    boundary = region(layout, top, "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (2400, 7560)


def test_both_vss_rails_are_labelled(inverter):
    layout, top = inverter
    number, datatype = library.LAYERS["Metal1.text"]
    labels = [(shape.text.string, shape.text.trans.disp.y)
              for shape in top.shapes(layout.layer(number, datatype)).each() if shape.is_text()]
    assert ("VSS", 0) in labels and ("VSS", 7560) in labels and ("VDD", 3780) in labels


def test_crossing_column_cuts_the_ntap(inverter):
    layout, top = inverter
    activ = region(layout, top, "Activ")
    gap = db.Region(db.Box(960, 3630, 1440, 3930))
    left = db.Region(db.Box(0, 3630, 960, 3930))
    assert (activ & gap).is_empty()
    assert um2((activ & left).area()) == pytest.approx(0.96 * 0.30)


def test_ptap_strips_span_the_cell(inverter):
    layout, top = inverter
    activ = region(layout, top, "Activ")
    for y in (0, 7560):
        strip = db.Region(db.Box(0, y - 150, 2400, y + 150))
        assert (activ & strip).area() == strip.area()


def test_well_covers_both_pmos_rows(inverter):
    layout, top = inverter
    well = region(layout, top, "NWell").bbox()
    assert (well.bottom, well.top) == (1750, 5810)
    assert (well.left, well.right) == (-240, 2640)


def test_gate_contact_pad_sizes():
    size, poly, metal = library.gate_contact_sizes()
    assert poly == pytest.approx(rule("Cnt_a") + 2 * rule("Cnt_d"))
    assert metal * metal >= rule("M1_d") - 1e-9


def test_narrow_metal_pad_below_contact_fails():
    assert "smaller than the contact" in failure(HEADER + "gcon A 1.2,1.66 mw=0.10\n")


# ------------------------------------------------------------------------
# Entry script
# ------------------------------------------------------------------------
def test_entry_script_fails_on_a_bad_stick_file(tmp_path):
    cell = tmp_path / "cells" / "bad_1"
    cell.mkdir(parents=True)
    (cell / "bad_1.sticks").write_text(HEADER.replace("tiny", "bad_1") + "stack n nmos lower x 0.5 VSS A Y\n")
    result = subprocess.run([sys.executable, str(ROOT / "pcells" / "build_cell.py"), "bad_1",
                             str(tmp_path / "bad_1.gds")], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "bad_1.sticks:5:" in result.stderr
    assert not (tmp_path / "bad_1.gds").exists()
