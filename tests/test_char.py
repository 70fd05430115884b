# ------------------------------------------------------------------------
# test_char.py  Characteriser searches, runner, Liberty and budget
# ------------------------------------------------------------------------

import copy
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from char import characterise, liberty, search  # noqa: E402
from sim import runner  # noqa: E402
from sim.session import Session  # noqa: E402

spec = importlib.util.spec_from_file_location("verilog_writer", ROOT / "char" / "verilog.py")
verilog_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_writer)

NETLIST   = ROOT / "build" / "extracted" / "sehlat_1.spice"
TYPICAL   = ROOT / "build" / "lib" / "sehcells_typ_1p20V_25C.lib"
RESULTS   = ROOT / "build" / "char" / "sehlat_1.tt.json"
VDD       = 1.2
NS        = 1e-9


def threshold(value):
    """Fake simulator: margins at or above value pass."""
    calls = []

    def passes(margin):
        calls.append(margin)
        return margin >= value
    return passes, calls


# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

def test_search_finds_threshold_within_resolution():
    passes, _ = threshold(0.137)
    found = search.Search(passes, steps=6, resolution=0.002).run(0.1, 0.02)
    assert 0.137 <= found <= 0.137 + 0.002


@pytest.mark.parametrize("guess", [-0.3, 0.5])
def test_search_from_either_side(guess):
    passes, _ = threshold(0.05)
    found = search.Search(passes, steps=6, resolution=0.01).run(guess, 0.1)
    assert 0.05 <= found <= 0.06


def test_search_reports_passing_end_when_steps_run_out():
    passes, calls = threshold(0.0123)
    run = search.Search(passes, steps=2, resolution=1e-6)
    found = run.run(0.0, 0.1)
    assert len(calls) == 4
    assert found >= 0.0123 and passes(found)


def test_search_within_its_trials():
    # guess 0, width 0.1: trials at -0.1 and 0.1, then 0.3 and 0.7 bracket 0.65
    passes, calls = threshold(0.65)
    search.Search(passes, steps=2, resolution=1.0).run(0.0, 0.1)
    assert len(calls) == 4


def test_search_just_past_its_step_count_fails():
    # one more outward step than steps + 2 trials allow
    passes, calls = threshold(0.75)
    with pytest.raises(search.SearchError, match="no bracket after 4 trials"):
        search.Search(passes, steps=2, resolution=1.0).run(0.0, 0.1)
    assert len(calls) == 4


def test_search_refuses_a_pass_below_a_fail():
    with pytest.raises(search.SearchError, match="passes below"):
        search.Search(lambda margin: margin < 0, steps=6, resolution=0.01).run(0.0, 0.1)


@pytest.mark.parametrize("width", [0.0, -0.1, math.nan])
def test_search_refuses_a_bad_start(width):
    with pytest.raises(search.SearchError):
        search.Search(lambda margin: True, steps=6, resolution=0.01).run(0.0, width)


def test_serpentine_steps_to_neighbours():
    order = search.serpentine(3, 3)
    assert sorted(order) == [(row, column) for row in range(3) for column in range(3)]
    for (row, column), (next_row, next_column) in zip(order, order[1:]):
        assert abs(row - next_row) + abs(column - next_column) == 1


# ------------------------------------------------------------------------
# Reducers and lookup
# ------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.31, 0.12], [0.12, 0.31]])
def test_largest_and_smallest_in_both_orders(values):
    assert search.largest(values) == 0.31
    assert search.smallest(values) == 0.12


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [None, 0.2], [0.1, math.inf]])
def test_reducers_refuse_bad_input(values):
    with pytest.raises(search.SearchError):
        search.largest(values)
    with pytest.raises(search.SearchError):
        search.smallest(values)
    with pytest.raises(search.SearchError):
        search.mean(values)


def test_interpolation_is_exact_on_a_plane():
    rows, columns = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
    values = [[2 * row + 3 * column + 1 for column in columns] for row in rows]
    assert search.interpolate(rows, columns, values, 2.0, 3.5) == pytest.approx(2 * 2.0 + 3 * 3.5 + 1)


def test_interpolation_outside_the_index_fails():
    with pytest.raises(search.SearchError, match="outside"):
        search.interpolate([0.0, 1.0], [0.0, 1.0], [[0, 0], [0, 0]], 1.5, 0.5)


# ------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------

DECK = """\
* rc step
.param resistance=1k
v1 a 0 pwl(0 0 1n 0 1.01n 1)
r1 a b {resistance}
c1 b 0 1p
.option noinit
.end
"""


def test_session_steps_with_new_parameters(tmp_path):
    with Session(tmp_path / "rc", DECK) as session:
        first = session.step({"resistance": 1e3}, "tran 10p 6n", ["meas tran delay when v(b)=0.5 rise=1"])
        second = session.step({"resistance": 2e3}, "tran 10p 6n", ["meas tran delay when v(b)=0.5 rise=1"])
    # 0.69 RC after the step at 1 ns
    assert first["delay"] - 1e-9 == pytest.approx(0.693e-9, rel=0.03)
    assert second["delay"] - 1e-9 == pytest.approx(1.386e-9, rel=0.03)
    assert session.steps == 2
    assert (tmp_path / "rc" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_session_missing_measurement_fails(tmp_path):
    with Session(tmp_path / "rc", DECK) as session:
        with pytest.raises(runner.SimError, match="out of interval"):
            session.step({}, "tran 10p 6n", ["meas tran never when v(b)=5 rise=1"])


def test_session_optional_measurement_comes_back_empty(tmp_path):
    with Session(tmp_path / "rc", DECK) as session:
        values = session.step({}, "tran 10p 6n", ["meas tran never when v(b)=5 rise=1",
                                                  "meas tran late find v(b) at=5n"], optional=("never",))
    assert values["never"] is None
    assert values["late"] == pytest.approx(1.0, abs=0.05)


def test_session_garbled_measurement_fails(tmp_path):
    with Session(tmp_path / "rc", DECK, program=str(CASES / "garbled_ngspice.py")) as session:
        with pytest.raises(runner.SimError, match="cannot read"):
            session.step({}, "tran 10p 6n", ["meas tran delay when v(b)=0.5 rise=1"])


def test_session_deck_error_fails(tmp_path):
    with pytest.raises(runner.SimError):
        Session(tmp_path / "bad", DECK.replace("r1 a b", "x1 a b nokit_resistor"))


def test_session_without_ngspice_fails(tmp_path):
    with pytest.raises(runner.SimError, match="not found"):
        Session(tmp_path / "rc", DECK, program="ngspice-not-installed")


# ------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------

def test_planned_runs_within_budget():
    settings = characterise.load_settings()
    assert settings["budget"]["steps_per_cell_corner"] == 9000 // (8 * 2)
    assert characterise.check_budget(settings) <= settings["budget"]["steps_per_cell_corner"]


def test_budget_just_past_its_line_fails():
    settings = characterise.load_settings()
    planned = characterise.check_budget(settings)
    settings = copy.deepcopy(settings)
    settings["budget"]["steps_per_cell_corner"] = planned - 1
    with pytest.raises(characterise.CharError, match="over the budget"):
        characterise.check_budget(settings)


# ------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------

def test_ramp_gives_the_slew_between_20_and_80_percent():
    assert 0.6 * characterise.ramp(0.5) == pytest.approx(0.5e-9)


@pytest.mark.parametrize("width", [0.05, 2.0])
def test_pulse_crosses_half_supply_at_its_edges(width):
    slew = 0.51636
    opening, closing = 5e-9, 5e-9 + width * NS
    points = characterise.pulse(opening, closing, slew, VDD)
    peak = points["peak"]
    rise_start, rise = points["clock_t0"], points["clock_r0"]
    fall_start, fall = points["clock_t1"], points["clock_r1"]
    assert rise_start + rise <= fall_start
    assert rise_start + rise * (0.5 * VDD / peak) == pytest.approx(opening, abs=1e-14)
    assert fall_start + fall * (1 - 0.5 * VDD / peak) == pytest.approx(closing, abs=1e-14)
    assert peak / rise == pytest.approx(VDD / characterise.ramp(slew))


def test_held_copy_brings_out_the_node(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y\n+ VDD VSS\nm1 Y A VSS VSS n\n.ends cell\n")
    copy_text = characterise.held_copy(netlist, "cell", "dh")
    assert copy_text.splitlines()[:2] == [".subckt cell_held A Y", "+ VDD VSS dh"]
    with pytest.raises(characterise.CharError):
        characterise.held_copy(netlist, "other", "dh")


def test_unknown_cell_kind_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[nokit_cell]\nkind = "flop"\npins = ["D"]\ndirection = { D = "input" }\n')
    with pytest.raises(characterise.CharError, match="no plan"):
        characterise.load_cell("nokit_cell", table)
    with pytest.raises(characterise.CharError, match=r"no entry \[missing\]"):
        characterise.load_cell("missing", table)


# ------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------

def made_up_report():
    """A small results file with unequal figures in every slot."""
    slews, loads, constraint = [0.02, 0.5], [0.001, 0.1], [0.02, 2.0]
    def grid(base):
        return [[base + 0.01 * row + 0.001 * column for column in range(len(loads))] for row in range(len(slews))]
    def square(base):
        return [[base + 0.01 * row + 0.001 * column for column in range(2)] for row in range(2)]
    caps = {"capacitance": 0.004, "rise_capacitance": 0.0041, "fall_capacitance": 0.0039,
            "rise_capacitance_range": [0.003, 0.005], "fall_capacitance_range": [0.0031, 0.0049]}
    return {
        "cell": "sehlat_1",
        "corner": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
        "index": {"slew": slews, "load": loads, "constraint_slew": constraint},
        "leakage": [{"gate": gate, "data": data, "q": data if gate else 1 - data, "power": 100 + 10 * gate + data}
                    for gate in (0, 1) for data in (0, 1)],
        "cell_leakage_power": 105.0,
        "pins": {"D": caps, "GATE": caps},
        "arcs": {pin: {"cell_rise": grid(base), "cell_fall": grid(base + 0.1), "rise_transition": grid(base + 0.2),
                       "fall_transition": grid(base + 0.3), "rise_power": grid(base + 0.4), "fall_power": grid(base + 0.5)}
                 for pin, base in (("D", 1.0), ("GATE", 2.0))},
        "setup": {"rise_constraint": square(0.1), "fall_constraint": square(0.2)},
        "hold": {"rise_constraint": square(-0.1), "fall_constraint": square(-0.2)},
        "pulse": [0.3, 0.4],
        "hidden_power": {pin: {"rise_power": [0.01, 0.02], "fall_power": [0.03, 0.04]} for pin in ("D", "GATE")},
    }


def write_made_up(tmp_path, report):
    results = tmp_path / "results"
    results.mkdir()
    (results / "sehlat_1.tt.json").write_text(json.dumps(report))
    return liberty.write_library(["sehlat_1"], "tt", results, ROOT / "lef", ROOT / "cells" / "common" / "cells.toml")


def test_liberty_places_every_figure(tmp_path):
    name, text = write_made_up(tmp_path, made_up_report())
    assert name == "sehcells_typ_1p20V_25C"
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    library = verilog_writer.read_liberty(path)
    cell = library.child("cell", "sehlat_1")
    output = cell.child("pin", "Q")
    arcs = {timing.simple["related_pin"].strip('"'): timing for timing in output.children("timing")}
    assert arcs["D"].child("cell_rise", "delay_7x7").complex["values"][0][1] == "1.01, 1.011"
    assert arcs["D"].child("cell_fall", "delay_7x7").complex["values"][0][0] == "1.1, 1.101"
    assert arcs["GATE"].child("fall_transition", "delay_7x7").complex["values"][0][0] == "2.3, 2.301"
    checks = {timing.simple["timing_type"]: timing for timing in cell.child("pin", "D").children("timing")}
    assert checks["setup_falling"].child("rise_constraint", "constraint_3x3").complex["values"][0][0] == "0.1, 0.101"
    assert checks["hold_falling"].child("fall_constraint", "constraint_3x3").complex["values"][0][1] == "-0.19, -0.189"
    assert float(cell.simple["area"]) == pytest.approx(5.28 * 7.56, rel=1e-4)


def test_liberty_refuses_a_short_row(tmp_path):
    report = made_up_report()
    report["arcs"]["D"]["cell_rise"][1].pop()
    with pytest.raises(liberty.LibertyError, match="row of 1"):
        write_made_up(tmp_path, report)


def test_liberty_refuses_a_missing_figure(tmp_path):
    report = made_up_report()
    report["arcs"]["GATE"]["cell_fall"][0][0] = None
    with pytest.raises(liberty.LibertyError, match="cannot go into Liberty"):
        write_made_up(tmp_path, report)


def test_liberty_refuses_garbled_results(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    (results / "sehlat_1.tt.json").write_text('{"cell": "sehlat_1", "corner": ')
    with pytest.raises(liberty.LibertyError):
        liberty.write_library(["sehlat_1"], "tt", results, ROOT / "lef", ROOT / "cells" / "common" / "cells.toml")
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.write_library(["sehlat_1"], "ss", results, ROOT / "lef", ROOT / "cells" / "common" / "cells.toml")


def test_liberty_command_fails_without_results(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "char" / "liberty.py"), "sehlat_1", "--corner", "tt",
                             "--results", str(tmp_path), "--out", str(tmp_path / "lib")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "lib").exists()


# ------------------------------------------------------------------------
# Figures against a second simulation
# ------------------------------------------------------------------------

def built_liberty():
    if not TYPICAL.is_file() or not NETLIST.is_file():
        pytest.fail(f"{TYPICAL} or {NETLIST} missing: run make first")
    return verilog_writer.read_liberty(TYPICAL).child("cell", "sehlat_1")


def table(group, point):
    rows = [[float(word) for word in row.split(",")] for row in group.complex["values"][0]]
    return rows[point[0]][point[1]] if len(rows) > 1 else rows[0][point[-1]]


def batch(tmp_path, body: str, names: list) -> dict:
    corner = runner.load_corners()["tt"]
    deck = "\n".join([f"* second simulation", f".lib {runner.models_path()} {corner.section}",
                      f".include {NETLIST}", ".temp 25", "vvdd vdd 0 1.2", "vvss vss 0 0",
                      "xdut d gate q vdd vss sehlat_1", body, ".end"]) + "\n"
    path = runner.write_deck(tmp_path, deck)
    return runner.parse_measurements(runner.ngspice(tmp_path, path), names)


def test_data_to_q_delay_against_a_plain_deck(tmp_path):
    # Slew 0.0966 ns is a ramp of 0.161 ns; load 0.0234 pF; D rises at 1 ns and falls at 4 ns
    cell = built_liberty()
    arc = [timing for timing in cell.child("pin", "Q").children("timing") if timing.simple["related_pin"].strip('"') == "D"][0]
    values = batch(tmp_path, "\n".join([
        "vg gate 0 1.2",
        "vd d 0 pwl(0 0 1n 0 1.161n 1.2 4n 1.2 4.161n 0)",
        "cl q 0 23.4f",
        ".tran 1p 8n",
        ".meas tran rise trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1",
        ".meas tran fall trig v(d) val=0.6 fall=1 targ v(q) val=0.6 fall=1"]), ["rise", "fall"])
    rise = table(arc.child("cell_rise", "delay_7x7"), (1, 1))
    fall = table(arc.child("cell_fall", "delay_7x7"), (1, 1))
    assert rise == pytest.approx(values["rise"] / NS, rel=0.02)
    assert fall == pytest.approx(values["fall"] / NS, rel=0.02)
    assert abs(rise - fall) > 0.04 * rise


def test_hold_capacitance_of_d_against_an_ac_run(tmp_path):
    # Small-signal current into D in hold, read as a capacitance at 100 MHz
    cell = built_liberty()
    values = batch(tmp_path, "\n".join([
        "vg gate 0 0",
        "vd d 0 dc 0 ac 1",
        ".nodeset v(xdut.dh)=1.2 v(q)=0",
        ".control", "ac lin 1 100meg 100meg", "let current = imag(i(vd))", "print current", ".endc"]), ["current"])
    measured = abs(values["current"]) / (2 * math.pi * 100e6) / 1e-12
    words = ",".join(cell.child("pin", "D").complex["rise_capacitance_range"][0]).split(",")
    low, _ = [float(word) for word in words]
    assert low == pytest.approx(measured, rel=0.25)


def test_setup_of_rising_d_against_a_plain_deck(tmp_path):
    # At the table's setup the latch takes a rising D within 10 % of its
    # settled delay; 5 ps short of it, beyond the search's resolution, the
    # delay is longer or the bit is lost.
    cell = built_liberty()
    setup = [timing for timing in cell.child("pin", "D").children("timing")
             if timing.simple["timing_type"] == "setup_falling"][0]
    value = table(setup.child("rise_constraint", "constraint_3x3"), (0, 0))
    ramp = 0.0186 / 0.6

    def run(margin, name, limit=None):
        middle = 2.0 + margin
        folder = tmp_path / name
        lines = [f"vg gate 0 pwl(0 1.2 {middle - ramp / 2:.6f}n 1.2 {middle + ramp / 2:.6f}n 0)",
                 f"vd d 0 pwl(0 0 {2.0 - ramp / 2:.6f}n 0 {2.0 + ramp / 2:.6f}n 1.2)",
                 "cl q 0 1f", ".tran 1p 8n", ".meas tran qend find v(q) at=7.9n"]
        names = ["qend"]
        if limit is None:
            lines.append(".meas tran delay trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1")
            names.append("delay")
        else:
            lines.append(f".meas tran qlimit find v(q) at={2.0 + limit / NS:.6f}n")
            names.append("qlimit")
        return batch(folder, "\n".join(lines), names)

    settled = run(3.0, "settled")["delay"]
    at_table = run(value, "table", 1.1 * settled)
    short = run(value - 0.005, "short", 1.1 * settled)
    assert at_table["qend"] > 0.9 * VDD and at_table["qlimit"] >= 0.5 * VDD
    assert short["qend"] < 0.9 * VDD or short["qlimit"] < 0.5 * VDD


def test_mid_point_check_is_reported():
    if not RESULTS.is_file():
        pytest.fail(f"{RESULTS} missing: run make first")
    report = json.loads(RESULTS.read_text())
    for pin in ("D", "GATE"):
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            check = report["midpoint"][pin][key]
            assert check["table"] > 0 and check["simulated"] > 0
            assert abs(check["error_pct"]) < 10


@pytest.mark.parametrize("latch, message", [
    ("", "needs latch"),
    ('latch = { data = "D", enable = "GATE" }\n', "needs latch"),
    ('latch = { data = "D", enable = "GATE_N", output = "Q" }\n', "GATE_N, which is not in its pins"),
])
def test_latch_pins_come_from_the_table(tmp_path, latch, message):
    table = tmp_path / "cells.toml"
    table.write_text('[nokit_latch]\nkind = "latch"\npins = ["D", "GATE", "Q"]\n'
                     'direction = { D = "input", GATE = "input", Q = "output" }\n' + latch)
    entry = characterise.load_cell("nokit_latch", table)
    with pytest.raises(characterise.TableError, match=message):
        characterise.latch_pins(entry, table, "nokit_latch")
