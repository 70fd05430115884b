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


# ------------------------------------------------------------------------
# Flip-flop
# ------------------------------------------------------------------------
FLOP_TYP   = CASES / "sedff_t1_1_typ.lib"
FLOP_SLOW  = CASES / "sedff_t1_1_slow.lib"
FLOP_LEF   = CASES / "sedff_t1_1.lef"
FLOP_TABLE = (CASES / "sedff_t1_1_cells.toml").read_text()
KIT_CELLS  = ("sg13g2_dfrbp_1", "sg13g2_sdfrbp_1")
SCANHOLD   = ("1.278", "benches/scan_hold.py at ss on the schematic")


def flop_run(table, out, typ=FLOP_TYP, slow=FLOP_SLOW, kit_cells=KIT_CELLS, scanhold=SCANHOLD, cell="sedff_t1_1",
             lef=FLOP_LEF):
    command = [sys.executable, str(GENERATOR), "--cell", cell, "--table", str(table),
               "--lib", f"tt={typ}", "--lib", f"ss={slow}", "--lef", str(lef),
               "--kit-lib", f"tt={KIT_TYP}", "--kit-lib", f"ss={KIT_SLOW}", "--kit-lef", str(KIT_LEF),
               "--out", str(out)]
    for kit_cell in kit_cells:
        command += ["--kit-cell", kit_cell]
    for option, value in zip(("--scanhold-us", "--scanhold-run"), scanhold):
        if value is not None:
            command += [option, value]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.fixture
def flop_table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(FLOP_TABLE)
    return path


@pytest.fixture(scope="module")
def flop_page(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flipflop")
    table = folder / "cells.toml"
    table.write_text(FLOP_TABLE)
    out = folder / "out" / "sedff_t1_1.rst"
    result = flop_run(table, out)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def kit_table(path, cell, pin, related, kind, name):
    """Rows of one table of the kit's arc without a when condition, read from the text."""
    text = path.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (")]
    block = body[body.index(f"    pin ({pin})"):]
    block = block[:block.index("\n    }\n")]
    for timing in block.split("timing () {")[1:]:
        if f"{name} (" not in timing:
            continue
        head, table = timing.split(f"{name} (", 1)
        if f'related_pin : "{related}";' in head and f"timing_type : {kind};" in head and "when :" not in head:
            values = re.search(r"values \((.*?)\);", table, re.S).group(1)
            return [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    raise AssertionError(f"no {name} of {kind} from {related} to {pin} in {cell}")


def kit_columns(cell, pin, related, kind, name, pick):
    return {f"{cell} {corner} (ps)": picoseconds(pick(kit_table(path, cell, pin, related, kind, name)))
            for corner, path in (("tt", KIT_TYP), ("ss", KIT_SLOW))}


def largest(rows):
    return max(max(row) for row in rows)


@pytest.mark.parametrize("arc, edge, typical, slow", [
    ("CK to Q", "rise", 0.36, 0.56),
    ("CK to Q", "fall", 0.33, 0.52),
    ("CK to SCO_PDH", "fall", 0.28, 0.44),
    ("CNF to Q", "rise", 0.2, 0.31),
])
def test_flipflop_delays_land_in_their_cells(flop_page, arc, edge, typical, slow):
    rows = rows_of(flop_page, "Arc")
    # 0.0966 ns is row 1 and the two loads are columns 1 and 4, each
    # adding 0.02 and 0.1 a point.
    for load, column in (("23.4", 1), ("108.0", 4)):
        row = rows[(arc, edge, load)]
        assert row["sedff_t1_1 tt (ps)"] == picoseconds(typical + 0.02 + column * 0.1)
        assert row["sedff_t1_1 ss (ps)"] == picoseconds(slow + 0.02 + column * 0.1)
        for cell in KIT_CELLS:
            if arc == "CK to Q":
                expected = kit_columns(cell, "Q", "CLK", "rising_edge", f"cell_{edge}",
                                       lambda rows: rows[1][column])
            else:
                expected = {f"{cell} {corner} (ps)": "none" for corner in ("tt", "ss")}
            assert {header: row[header] for header in expected} == expected, (arc, edge, load, cell)


@pytest.mark.parametrize("constraint, edge, kind, table, typical, slow, largest_typical, largest_slow, kit_pins", [
    ("Setup of D", "D rise", "setup_rising", "rise_constraint", 0.12, 0.19, 0.42, 0.49, {"D": KIT_CELLS}),
    ("Hold of D", "D fall", "hold_rising", "fall_constraint", -0.06, -0.04, 0.04, 0.06, {"D": KIT_CELLS}),
    ("Setup of SE", "SE rise", "setup_rising", "rise_constraint", 0.21, 0.33, 0.51, 0.63,
     {"SCE": ("sg13g2_sdfrbp_1",)}),
    ("Hold of SCI_PDH", "SCI_PDH fall", "hold_rising", "fall_constraint", -0.04, -0.06, 0.06, 0.04,
     {"SCD": ("sg13g2_sdfrbp_1",)}),
    ("Hold of SEB", "SEB rise", "hold_rising", "rise_constraint", -0.06, -0.09, 0.04, 0.01, {}),
    ("Setup of CNF", "CNF fall", "setup_rising", "fall_constraint", 0.11, 0.17, 0.41, 0.47, {}),
])
def test_flipflop_constraints_land_in_their_cells(flop_page, constraint, edge, kind, table, typical, slow,
                                                  largest_typical, largest_slow, kit_pins):
    rows = rows_of(flop_page, "Constraint")
    point, most = rows[(constraint, edge, "at the grid point")], rows[(constraint, edge, "largest in the table")]
    assert (point["sedff_t1_1 tt (ps)"], point["sedff_t1_1 ss (ps)"]) == (picoseconds(typical), picoseconds(slow))
    assert (most["sedff_t1_1 tt (ps)"], most["sedff_t1_1 ss (ps)"]) == \
        (picoseconds(largest_typical), picoseconds(largest_slow))

    for cell in KIT_CELLS:
        pins = [pin for pin, cells in kit_pins.items() if cell in cells]
        for row, pick in ((point, lambda rows: rows[0][0]), (most, largest)):
            expected = kit_columns(cell, pins[0], "CLK", kind, table, pick) if pins else \
                {f"{cell} {corner} (ps)": "none" for corner in ("tt", "ss")}
            assert {header: row[header] for header in expected} == expected, (constraint, cell)


def test_flipflop_pulse_width_of_the_clock(flop_page):
    rows = rows_of(flop_page, "Constraint")
    high = rows[("Pulse width of CK", "CK high", "at the grid point")]
    low = rows[("Pulse width of CK", "CK low", "largest in the table")]
    assert (high["sedff_t1_1 tt (ps)"], high["sedff_t1_1 ss (ps)"]) == ("120.0", "190.0")
    assert (low["sedff_t1_1 tt (ps)"], low["sedff_t1_1 ss (ps)"]) == ("950.0", "1040.0")
    for cell in KIT_CELLS:
        expected = kit_columns(cell, "CLK", "CLK", "min_pulse_width", "rise_constraint", lambda rows: rows[0][0])
        assert {header: high[header] for header in expected} == expected


def test_flipflop_function_pins_and_kit_pins(flop_page):
    assert list(rows_of(flop_page, "Event").values()) == [
        {"Event": "CK rises, SE low", "S (SCO_PDH, SCO_NDH)": "D", "L (Q)": "takes S while CNF is low"},
        {"Event": "CK rises, SE high", "S (SCO_PDH, SCO_NDH)": "SCI_PDH", "L (Q)": "takes S while CNF is low"},
        {"Event": "CNF high", "S (SCO_PDH, SCO_NDH)": "shifts on each rising CK", "L (Q)": "holds for at most the scan-hold time of Section 7"},
        {"Event": "CNF falls", "S (SCO_PDH, SCO_NDH)": "unchanged", "L (Q)": "takes S without a clock edge"},
    ]
    assert 'The inputs are legal while "(SE ^ SEB) & !(SCI_PDH ^ SCI_NDH)" holds.' in flop_page
    assert "sg13g2_dfrbp_1 and sg13g2_sdfrbp_1, whose CLK, SCE and SCD take the rows of CK, SE and SCI_PDH." \
        in flop_page

    pins = rows_of(flop_page, "Pin")
    assert list(pins) == [(pin,) for pin in ("CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF", "Q", "SCO_PDH",
                                             "SCO_NDH", "VDD", "VSS")]
    assert pins[("SE",)] == {"Pin": "SE", "Direction": "input", "Description": datasheet.FLIPFLOP_PINS["SE"],
                             "Capacitance at tt (fF)": "3.42"}
    assert pins[("SCI_NDH",)]["Capacitance at tt (fF)"] == "1.13"
    assert pins[("SCO_NDH",)]["Capacitance at tt (fF)"] == ""


def test_flipflop_size_leakage_and_scan_hold(flop_page):
    sizes = rows_of(flop_page, "Cell")
    assert [sizes[(cell,)]["Area (um2)"] for cell in ("sedff_t1_1",) + KIT_CELLS] == ["97.98", "52.62", "68.95"]

    kit_leakage = []
    for path in (KIT_TYP, KIT_SLOW):
        text = path.read_text()
        kit_leakage.append([float(re.search(r"cell_leakage_power : ([\d.]+);", text[text.index(f"cell ({cell})"):])
                                  .group(1)) for cell in KIT_CELLS])
    leakage = [rows for rows in tables(flop_page) if rows[0] == ["Cell", "tt (pW)", "ss (pW)"]][0]
    assert leakage[1] == ["sedff_t1_1", "620.5", "3104.7"]
    assert leakage[2:] == [[cell, f"{kit_leakage[0][index]:.1f}", f"{kit_leakage[1][index]:.1f}"]
                           for index, cell in enumerate(KIT_CELLS)]

    scanhold = [rows for rows in tables(flop_page) if rows[0][1] == "Scan-hold time (us)"]
    assert scanhold == [[["Cell", "Scan-hold time (us)", "Run"], ["sedff_t1_1", "1.278", SCANHOLD[1]]]]


def test_flipflop_page_renders_without_warnings(flop_page):
    from docutils import nodes
    from docutils.core import publish_doctree

    tree = publish_doctree(flop_page, settings_overrides={"halt_level": 2, "report_level": 2})
    assert tree.next_node(nodes.title).astext() == "sedff_t1_1 datasheet"
    assert [section.next_node(nodes.title).astext() for section in tree.findall(nodes.section)] == \
        ["1 Function", "2 Pins", "3 Size", "4 Delays", "5 Timing constraints", "6 Leakage", "7 Scan hold",
         "8 Sources"]
    assert len(list(tree.findall(nodes.table))) == 7


def test_pin_descriptions_from_the_cell_table(tmp_path):
    described = FLOP_TABLE + "\n[sedff_t1_1.description]\n" + "".join(
        f'{pin} = "{pin} in words"\n' for pin in datasheet.FLIPFLOP_PINS)
    table = write(tmp_path, described, "cells.toml")
    out = tmp_path / "out" / "sedff_t1_1.rst"
    result = flop_run(table, out)
    assert result.returncode == 0, result.stderr
    assert rows_of(out.read_text(), "Pin")[("SEB",)]["Description"] == "SEB in words"

    table = write(tmp_path, described.replace('SEB = "SEB in words"\n', ""), "cells.toml")
    out = tmp_path / "again" / "sedff_t1_1.rst"
    check_failure(flop_run(table, out), out, "pin SEB of sedff_t1_1 has no description")


@pytest.mark.parametrize("scanhold, message", [
    ((None, SCANHOLD[1]), "needs --scanhold-us and --scanhold-run"),
    (("1.278", None), "needs --scanhold-us and --scanhold-run"),
    (("0", SCANHOLD[1]), "'0' is not a positive number of microseconds"),
    (("-0.5", SCANHOLD[1]), "'-0.5' is not a positive number of microseconds"),
    (("nan", SCANHOLD[1]), "'nan' is not a positive number of microseconds"),
    (("1.3us", SCANHOLD[1]), "'1.3us' is not a number of microseconds"),
])
def test_scan_hold_time_must_be_given_and_positive(tmp_path, flop_table, scanhold, message):
    out = tmp_path / "out" / "sedff_t1_1.rst"
    check_failure(flop_run(flop_table, out, scanhold=scanhold), out, message)


def test_smallest_scan_hold_time_is_shown(tmp_path, flop_table):
    out = tmp_path / "out" / "sedff_t1_1.rst"
    result = flop_run(flop_table, out, scanhold=("0.001", "a run"))
    assert result.returncode == 0, result.stderr
    assert ["sedff_t1_1", "0.001", "a run"] in [row for rows in tables(out.read_text()) for row in rows]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("timing_type : hold_rising;")], "the file ends early"),
    (lambda text: text.replace('"(SE & SCI_PDH) | (!SE & D)"', '"(SE & SCI_PDH) | (!SE & D & CNF)"'),
     "is neither one pin nor a two-way scan multiplexer"),
    (lambda text: text.replace("    cell_leakage_power : 620.45;\n", ""), "sedff_t1_1 has no cell_leakage_power"),
    (lambda text: text.replace("capacitance : 0.00187;", ""), "input SEB of sedff_t1_1 has no capacitance"),
    (lambda text: text.replace("latch (IL,ILN)", "latch (IM,IMN)"), "output Q of sedff_t1_1 has function 'IL'"),
    (move_load, "0.108 is not a point of the total_output_net_capacitance index"),
])
def test_bad_flipflop_library_fails_and_writes_nothing(tmp_path, flop_table, edit, message):
    out = tmp_path / "out" / "sedff_t1_1.rst"
    check_failure(flop_run(flop_table, out, typ=write(tmp_path, edit(FLOP_TYP.read_text()))), out, message)


def test_flipflop_corners_with_another_function_fail(tmp_path, flop_table):
    out = tmp_path / "out" / "sedff_t1_1.rst"
    slow = write(tmp_path, FLOP_SLOW.read_text().replace("(SE & SCI_PDH)", "(SE & SCI_NDH)"))
    check_failure(flop_run(flop_table, out, slow=slow), out, "sedff_t1_1 differs in function from")


@pytest.mark.parametrize("kit_cells, message", [
    (("sg13g2_dlhq_1",), "sg13g2_dlhq_1 has 0 ff groups"),
    (("sg13g2_dfrbp_1", "sg13g2_dfrbp_1"), "--kit-cell names a cell twice"),
])
def test_bad_kit_cells_fail(tmp_path, flop_table, kit_cells, message):
    out = tmp_path / "out" / "sedff_t1_1.rst"
    check_failure(flop_run(flop_table, out, kit_cells=kit_cells), out, message)


@pytest.mark.parametrize("kit_cells, scanhold, message", [
    (("kitlat_1", "kitlat_1"), (None, None), "its page stands beside one kit cell, not 2"),
    (("kitlat_1",), SCANHOLD, "the scan-hold time belongs to flip-flops"),
])
def test_latch_refuses_flipflop_options(tmp_path, table, kit_cells, scanhold, message):
    out = tmp_path / "out" / "sehlat_1.rst"
    command = [sys.executable, str(GENERATOR), "--cell", "sehlat_1", "--table", str(table),
               "--lib", f"tt={TYP}", "--lib", f"ss={SLOW}", "--lef", str(LEF),
               "--kit-lib", f"tt={TYP}", "--kit-lib", f"ss={SLOW}", "--kit-lef", str(LEF), "--out", str(out)]
    for cell in kit_cells:
        command += ["--kit-cell", cell]
    for option, value in zip(("--scanhold-us", "--scanhold-run"), scanhold):
        if value is not None:
            command += [option, value]
    check_failure(subprocess.run(command, capture_output=True, text=True), out, message)


# ------------------------------------------------------------------------
# Conditional arcs and kit pins
# ------------------------------------------------------------------------
def arcs_library(tmp_path, first, second):
    text = f"""library (arcs) {{
  cell (any) {{
    pin (Q) {{
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;{first}
        cell_rise (scalar) {{ values ("0.1"); }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;{second}
        cell_rise (scalar) {{ values ("0.2"); }}
      }}
    }}
  }}
}}
"""
    return datasheet.read_liberty(write(tmp_path, text, "arcs.lib")).children("cell")[0]


@pytest.mark.parametrize("first, second, value", [
    ('\n        when : "SCE";', "", "0.2"),
    ("", '\n        when : "SCE";', "0.1"),
])
def test_conditional_arc_is_passed_over_in_either_order(tmp_path, first, second, value):
    cell = arcs_library(tmp_path, first, second)
    timing = datasheet.plain_timing(cell, "Q", "CLK", "rising_edge", "any", "arcs.lib")
    assert timing.children("cell_rise")[0].complex["values"] == [[value]]


def test_two_unconditional_arcs_fail(tmp_path):
    cell = arcs_library(tmp_path, "", "")
    with pytest.raises(datasheet.DatasheetError, match="rising_edge arc from CLK to Q 2 times without a condition"):
        datasheet.plain_timing(cell, "Q", "CLK", "rising_edge", "any", "arcs.lib")


def test_kit_pins_stand_in_by_role():
    ours = datasheet.Clocked({"clock": "CK", "data": "D", "select": "SE", "scan": "SCI_PDH", "output": "Q"}, "")
    plain = datasheet.Clocked({"clock": "CLK", "data": "D", "output": "Q"}, "")
    scan = datasheet.Clocked({"clock": "CLK", "data": "D", "select": "SCE", "scan": "SCD", "output": "Q"}, "")
    assert datasheet.kit_key(("delay", "Q", "CK", "cell_rise", 0.0234), ours, plain) == \
        ("delay", "Q", "CLK", "cell_rise", 0.0234)
    assert datasheet.kit_key(("delay", "SCO_PDH", "CK", "cell_rise", 0.0234), ours, plain) is None
    assert datasheet.kit_key(("delay", "Q", "CNF", "cell_rise", 0.0234), ours, plain) is None
    assert datasheet.kit_key(("setup_rising", "SE", "rise_constraint", "point"), ours, plain) is None
    assert datasheet.kit_key(("setup_rising", "SE", "rise_constraint", "point"), ours, scan) == \
        ("setup_rising", "SCE", "rise_constraint", "point")
    assert datasheet.kit_key(("hold_rising", "SEB", "rise_constraint", "point"), ours, scan) is None
