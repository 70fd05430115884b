# ------------------------------------------------------------------------
# test_datasheet.py  Datasheet page on made-up and kit Liberty
# ------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from damage import cut_short, drop_hold_fall

ROOT      = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "char" / "datasheet.py"
CASES     = ROOT / "tests" / "cases"
TYP       = CASES / "datasheet_typ.lib"
SLOW      = CASES / "datasheet_slow.lib"
LEF       = CASES / "datasheet.lef"

KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_TYP   = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SLOW  = KIT / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
KIT_LEF   = KIT / "lef" / "sg13g2_stdcell.lef"

spec = importlib.util.spec_from_file_location("datasheet", GENERATOR)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

TABLE = (CASES / "sehlat_1_cells.toml").read_text()

# Offset of each column from the bases of sehlat_1 at tt, in ns, as the
# case files give them
OFFSETS = {"sehlat_1 tt (ps)": 0.0, "sehlat_1 ss (ps)": 1.0, "kitlat_1 tt (ps)": 2.0, "kitlat_1 ss (ps)": 3.0}


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
@pytest.fixture
def table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(TABLE)
    return path


def run(table, out, typ=TYP, slow=SLOW, kit_typ=TYP, kit_slow=SLOW, lef=LEF, kit_lef=LEF,
        kit_cell="kitlat_1", cwd=None):
    command = [sys.executable, str(GENERATOR), "--cell", "sehlat_1", "--table", str(table),
               "--lib", f"tt={typ}", "--lib", f"ss={slow}", "--lef", str(lef),
               "--kit-cell", kit_cell, "--kit-lib", f"tt={kit_typ}", "--kit-lib", f"ss={kit_slow}",
               "--kit-lef", str(kit_lef), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=cwd or ROOT)


def page(tmp_path, table, **files):
    out = tmp_path / "out" / "sehlat_1.rst"
    result = run(table, out, **files)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def tables(text):
    """Each list-table of a page as a list of rows, the header first."""
    found = []
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            found.append([])
        elif line.startswith("   * -"):
            found[-1].append([line[6:].strip()])
        elif line.startswith("     -"):
            found[-1][-1].append(line[6:].strip())
    return found


def rows_of(text, first):
    """{leading cells: {header: cell}} of the table whose header starts with first."""
    for header, *rows in tables(text):
        if header[0] == first:
            times = sum(item.endswith("(ps)") for item in header)
            width = len(header) - times if times else 1
            return {tuple(row[:width]): dict(zip(header, row)) for row in rows}
    raise AssertionError(f"no table with header {first}")


def picoseconds(nanoseconds):
    return f"{nanoseconds * 1000:.1f}"


def write(tmp_path, text, name="edited.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
@pytest.mark.parametrize("arc, edge, base", [
    ("D to Q", "rise", 0.1),
    ("D to Q", "fall", 0.2),
    ("GATE to Q", "rise", 0.3),
    ("GATE to Q", "fall", 0.4),
])
def test_delays_land_in_their_cells(tmp_path, table, arc, edge, base):
    rows = rows_of(page(tmp_path, table), "Arc")
    # 0.0966 ns is row 1 of the index and the two loads are columns 1 and 4.
    for load, column in (("23.4", 1), ("108.0", 4)):
        row = rows[(arc, edge, load)]
        for header, offset in OFFSETS.items():
            assert row[header] == picoseconds(base + offset + 0.01 + column * 0.001), (arc, edge, load, header)


@pytest.mark.parametrize("constraint, edge, base", [
    ("Setup of D", "D rise", 0.5),
    ("Setup of D", "D fall", 0.6),
    ("Hold of D", "D rise", -0.75),
    ("Hold of D", "D fall", 0.8),
])
def test_constraints_land_in_their_cells(tmp_path, table, constraint, edge, base):
    rows = rows_of(page(tmp_path, table), "Constraint")
    # 0.0186 ns is the first point of both indexes, and the largest value
    # lies at the last, 2 in the 3 by 3 of sehlat_1 and 3 in the 4 by 4 of
    # kitlat_1.
    for header, offset in OFFSETS.items():
        last = 2 if header.startswith("sehlat_1") else 3
        assert rows[(constraint, edge, "at the grid point")][header] == picoseconds(base + offset), header
        assert rows[(constraint, edge, "largest in the table")][header] == \
            picoseconds(base + offset + last * 0.011), header


def test_pulse_width_of_gate(tmp_path, table):
    rows = rows_of(page(tmp_path, table), "Constraint")
    for header, offset in OFFSETS.items():
        last = 2 if header.startswith("sehlat_1") else 3
        assert rows[("Pulse width of GATE", "GATE high", "at the grid point")][header] == picoseconds(0.9 + offset)
        assert rows[("Pulse width of GATE", "GATE high", "largest in the table")][header] == \
            picoseconds(0.9 + offset + last * 0.01)
    assert not any(key[1] == "GATE low" for key in rows)


def test_pulse_width_missing_from_one_cell(tmp_path, table):
    text = TYP.read_text()
    start = text.index("timing_type : min_pulse_width;")
    edited = text[:start] + text[start:].replace("rise_constraint (width_3)", "fall_constraint (width_3)", 1)
    rows = rows_of(page(tmp_path, table, typ=write(tmp_path, edited)), "Constraint")
    assert rows[("Pulse width of GATE", "GATE high", "at the grid point")]["sehlat_1 tt (ps)"] == "none"
    assert rows[("Pulse width of GATE", "GATE high", "at the grid point")]["sehlat_1 ss (ps)"] == "1900.0"
    assert rows[("Pulse width of GATE", "GATE low", "at the grid point")]["sehlat_1 tt (ps)"] == "900.0"
    assert rows[("Pulse width of GATE", "GATE low", "at the grid point")]["kitlat_1 tt (ps)"] == "none"


def test_pins_take_capacitance_at_tt(tmp_path, table):
    rows = rows_of(page(tmp_path, table), "Pin")
    assert rows[("D",)] == {"Pin": "D", "Direction": "input", "Description": "Data input",
                            "Capacitance at tt (fF)": "3.12"}
    assert rows[("GATE",)]["Capacitance at tt (fF)"] == "2.87"
    assert rows[("Q",)] == {"Pin": "Q", "Direction": "output", "Description": "Data output",
                            "Capacitance at tt (fF)": ""}
    assert [rows[(pin,)]["Description"] for pin in ("VDD", "VSS")] == ["Power supply", "Ground"]
    assert list(rows) == [("D",), ("GATE",), ("Q",), ("VDD",), ("VSS",)]


def test_size_and_leakage(tmp_path, table):
    text = page(tmp_path, table)
    sizes = rows_of(text, "Cell")
    assert sizes[("sehlat_1",)] == {"Cell": "sehlat_1", "Width (um)": "5.280", "Height (um)": "7.560",
                                    "Area (um2)": "39.92"}
    assert sizes[("kitlat_1",)]["Area (um2)"] == "30.84"

    # The slow library gives its leakage in nW
    leakage = [rows for rows in tables(text) if rows[0] == ["Cell", "tt (pW)", "ss (pW)"]]
    assert leakage == [[["Cell", "tt (pW)", "ss (pW)"], ["sehlat_1", "512.3", "2048.7"],
                        ["kitlat_1", "368.1", "1700.5"]]]


def test_page_names_its_sources(tmp_path, table):
    text = page(tmp_path, table)
    assert text.startswith(".. Generated by char/datasheet.py. Do not edit this page")
    assert ("Liberty file tests/cases/datasheet_typ.lib (tt) and tests/cases/datasheet_slow.lib (ss), "
            "written by char/characterise.py on the netlist of signoff extract") in text
    assert "the kit's Liberty datasheet_typ and datasheet_slow and its LEF datasheet.lef" in text
    assert "its size from tests/cases/datasheet.lef" in text
    assert str(ROOT) not in text and str(tmp_path) not in text


def test_page_is_the_same_from_anywhere(tmp_path, table):
    first = page(tmp_path, table)
    out = tmp_path / "again" / "sehlat_1.rst"
    relative = {name: os.path.relpath(path, tmp_path) for name, path in
                (("typ", TYP), ("slow", SLOW), ("kit_typ", TYP), ("kit_slow", SLOW), ("lef", LEF), ("kit_lef", LEF))}
    result = run(table, out, cwd=tmp_path, **relative)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == first.encode()


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------
CONSTRAINT_AXES = [("constrained_pin_transition", [0.0186, 0.5]), ("related_pin_transition", [0.0186, 0.5, 1.2])]


@pytest.mark.parametrize("values, largest", [
    ([[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]], 0.6),
    ([[0.6, 0.5, 0.4], [0.3, 0.2, 0.1]], 0.6),
    ([[-0.9, -0.5, -0.3], [-0.8, -0.2, -0.7]], -0.2),
    ([[-0.7, -0.2, -0.8], [-0.3, -0.5, -0.9]], -0.2),
])
def test_largest_over_the_table(values, largest):
    table = datasheet.Table(CONSTRAINT_AXES, values, "test")
    assert table.largest() == largest


def read_test_table(tmp_path, variables, values):
    text = f"""library (axes) {{
  lu_table_template (swapped) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("0.0186, 0.5");
    index_2 ("0.0186, 0.5, 1.2");
  }}
  cell (any) {{
    pin (D) {{
      timing () {{
        rise_constraint (swapped) {{
          values ({values});
        }}
      }}
    }}
  }}
}}
"""
    path = write(tmp_path, text, "axes.lib")
    library = datasheet.read_liberty(path)
    timing = library.children("cell")[0].children("pin")[0].children("timing")[0]
    return datasheet.read_lookup(library, timing, "rise_constraint", "the test arc", path)


def test_point_follows_the_template_variables(tmp_path):
    values = '"0.1, 0.2, 0.3", "0.4, 0.5, 0.6"'
    point = {"constrained_pin_transition": 0.5, "related_pin_transition": 1.2}
    plain = read_test_table(tmp_path, ("constrained_pin_transition", "related_pin_transition"), values)
    swapped = read_test_table(tmp_path, ("related_pin_transition", "constrained_pin_transition"), values)
    assert plain.at(point) == 0.6
    with pytest.raises(datasheet.DatasheetError, match="1.2 is not a point of the related_pin_transition"):
        swapped.at(point)
    assert swapped.at({"constrained_pin_transition": 0.5, "related_pin_transition": 0.0186}) == 0.2


def test_point_between_grid_points_is_an_error():
    table = datasheet.Table(CONSTRAINT_AXES, [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]], "test")
    with pytest.raises(datasheet.DatasheetError, match="0.3 is not a point of the constrained_pin_transition"):
        table.at({"constrained_pin_transition": 0.3, "related_pin_transition": 0.5})


def test_values_must_fill_the_index(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values of rise_constraint are not 2 by 3"):
        read_test_table(tmp_path, ("constrained_pin_transition", "related_pin_transition"), '"0.1, 0.2, 0.3"')


# ------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------
def move_load(text):
    return text.replace('index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");',
                        'index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.11, 0.18, 0.3");')


def move_constraint_slew(text):
    return text.replace('index_1 ("0.0186, 0.51636, 2.5074");', 'index_1 ("0.02, 0.51636, 2.5074");')


def check_failure(result, out, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
    assert not out.parent.exists() or not any(out.parent.iterdir())


@pytest.mark.parametrize("edit, message", [
    (cut_short, "the file ends early"),
    (lambda text: text.replace("cell (sehlat_1)", "cell (sehlatn_1)"), "cell sehlat_1 is not in the library"),
    (drop_hold_fall, "the hold_falling arc from GATE to D of sehlat_1 has no fall_constraint table"),
    (move_load, "0.108 is not a point of the total_output_net_capacitance index"),
    (move_constraint_slew, "0.0186 is not a point of the constrained_pin_transition index"),
    (lambda text: text.replace("    cell_leakage_power : 512.34;\n", ""), "sehlat_1 has no cell_leakage_power"),
])
def test_bad_library_fails_and_writes_nothing(tmp_path, table, edit, message):
    out = tmp_path / "out" / "sehlat_1.rst"
    result = run(table, out, typ=write(tmp_path, edit(TYP.read_text())))
    check_failure(result, out, message)


def test_garbled_file_fails_at_its_line(tmp_path, table):
    out = tmp_path / "out" / "sehlat_1.rst"
    check_failure(run(table, out, slow=CASES / "sehlat_1_garbled.lib"), out,
                  "sehlat_1_garbled.lib:10: expected ':' or '(' after timing_type")


def test_index_of_other_grid_points_fails(tmp_path, table):
    out = tmp_path / "out" / "sehlat_1.rst"
    check_failure(run(table, out, typ=CASES / "sehlat_1_typ.lib"), out,
                  "0.0966 is not a point of the input_net_transition index (0.02, 0.09, 0.5)")


def test_missing_kit_cell_fails(tmp_path, table):
    out = tmp_path / "out" / "sehlat_1.rst"
    check_failure(run(table, out, kit_cell="nolat_1"), out, "cell nolat_1 is not in the library")


def test_missing_macro_fails(tmp_path, table):
    out = tmp_path / "out" / "sehlat_1.rst"
    lef = write(tmp_path, LEF.read_text().replace("MACRO kitlat_1", "MACRO nolat_1"), "edited.lef")
    check_failure(run(table, out, kit_lef=lef), out, "macro kitlat_1 is not in the LEF")


def test_kit_corners_must_match(tmp_path, table):
    out = tmp_path / "out" / "sehlat_1.rst"
    command = [sys.executable, str(GENERATOR), "--cell", "sehlat_1", "--table", str(table),
               "--lib", f"tt={TYP}", "--lib", f"ss={SLOW}", "--lef", str(LEF), "--kit-cell", "kitlat_1",
               "--kit-lib", f"tt={TYP}", "--kit-lef", str(LEF), "--out", str(out)]
    check_failure(subprocess.run(command, capture_output=True, text=True), out,
                  "the kit's corners (tt) are not those of the cell (tt, ss)")


def test_failure_keeps_the_previous_page(tmp_path, table):
    out = tmp_path / "sehlat_1.rst"
    out.write_text("previous\n")
    result = run(table, out, kit_cell="nolat_1")
    assert result.returncode != 0
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells.toml", "sehlat_1.rst"]


# ------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------
def kit_delay(path):
    """cell_rise from D to Q of sg13g2_dlhq_1 at the second slew and second load, in ns."""
    text = path.read_text()
    cell = text[text.index("cell (sg13g2_dlhq_1)"):]
    cell = cell[:cell.index("\n  cell (")]
    arc = cell[cell.index('related_pin : "D";'):]
    table = re.search(r"cell_rise \(\w+\) \{(.*?)\}", arc, re.S).group(1)
    slews = re.search(r'index_1 \("([^"]*)"\)', table).group(1).split(",")
    loads = re.search(r'index_2 \("([^"]*)"\)', table).group(1).split(",")
    rows = re.findall(r'"([^"]*)"', re.search(r"values \((.*?)\);", table, re.S).group(1))
    assert (float(slews[1]), float(loads[1])) == (0.0966, 0.0234)
    return float(rows[1].split(",")[1])


def test_kit_figures_from_the_kit_files(tmp_path, table):
    for path in (KIT_TYP, KIT_SLOW, KIT_LEF):
        assert path.is_file(), f"{path} is missing"
    text = page(tmp_path, table, kit_typ=KIT_TYP, kit_slow=KIT_SLOW, kit_lef=KIT_LEF, kit_cell="sg13g2_dlhq_1")

    row = rows_of(text, "Arc")[("D to Q", "rise", "23.4")]
    assert row["sg13g2_dlhq_1 tt (ps)"] == picoseconds(kit_delay(KIT_TYP))
    assert row["sg13g2_dlhq_1 ss (ps)"] == picoseconds(kit_delay(KIT_SLOW))
    assert row["sehlat_1 tt (ps)"] == "111.0"
    assert rows_of(text, "Cell")[("sg13g2_dlhq_1",)]["Area (um2)"] == "30.84"
    assert ("the kit's Liberty sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C "
            "and its LEF sg13g2_stdcell.lef") in text
    assert str(KIT) not in text


# ------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------
def test_page_renders_without_warnings(tmp_path, table):
    from docutils import nodes
    from docutils.core import publish_doctree

    tree = publish_doctree(page(tmp_path, table), settings_overrides={"halt_level": 2, "report_level": 2})
    assert tree.next_node(nodes.title).astext() == "sehlat_1 datasheet"
    assert [section.next_node(nodes.title).astext() for section in tree.findall(nodes.section)] == \
        ["1 Pins", "2 Size", "3 Delays", "4 Timing constraints", "5 Leakage", "6 Sources"]
    assert len(list(tree.findall(nodes.table))) == 5
