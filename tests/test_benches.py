# ------------------------------------------------------------------------
# test_benches.py  Schematic benches of sehlat_1 and their helpers
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases"
NETLIST      = ROOT / "build" / "schematic" / "sehlat_1.spice"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
MARGIN_FILE  = ROOT / "build" / "bench" / "retention_margin.txt"

sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import probe_qi_strike  # noqa: E402

STORAGE = bench.LATCHES["sehlat_1"].storage
WATCHED = bench.LATCHES["sehlat_1"].watched
RETENTION_NAMES = [f"{kind}_{node.lower()}" for node in STORAGE + WATCHED + ("Q",)
                   for kind in ("start", "low", "high")]
RETENTION_CASE_NAMES = [f"{level}_{stored}_over_{previous}"
                        for level in ("hold", "transparent") for stored in (0, 1) for previous in (0, 1)]


def announce(request, text: str):
    # Printed output is captured unless pytest runs with -s, so the line
    # also goes straight to the terminal reporter.
    print(text)
    reporter = request.config.pluginmanager.get_plugin("terminalreporter")
    if reporter is not None and request.config.getoption("capture") != "no":
        reporter.write_line(text)


def dummy_run(corner: str = "tt", **context) -> bench.Run:
    return bench.Run("unit", "sehlat_1", bench.load_corners()[corner], "case", "", [], context)


# ------------------------------------------------------------------------
# Benches on the schematic
# ------------------------------------------------------------------------

@pytest.fixture(scope="session")
def netlist():
    if not NETLIST.is_file():
        subprocess.run([str(HDL21_PYTHON), "cells/netlist.py", "build/schematic"], cwd=ROOT, check=True)
    assert NETLIST.is_file()
    return NETLIST


@pytest.fixture(scope="module")
def retention(netlist, request):
    report = bench.run_bench("retention", netlist, "sehlat_1", ["tt", "ss"])
    lines = [f"retention sehlat_1 {corner}  margin {margin * 1e3:8.2f} mV  worst at {label}"
             for corner, (label, margin) in report["margins"].items()]
    MARGIN_FILE.parent.mkdir(parents=True, exist_ok=True)
    MARGIN_FILE.write_text("\n".join(lines) + "\n")
    for line in lines:
        announce(request, line)
    return report


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_capture(netlist, corner):
    report = bench.run_bench("capture", netlist, "sehlat_1", [corner])
    assert len(report["runs"]) == 1
    assert report["passed"], "\n".join(report["runs"][0]["lines"])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_retention(retention, corner):
    runs = [run for run in retention["runs"] if run["corner"] == corner]
    assert sorted(run["case"] for run in runs) == sorted(RETENTION_CASE_NAMES)
    failing = [f"{run['case']}\n" + "\n".join(run["lines"]) for run in runs if not run["passed"]]
    assert not failing, "\n".join(failing)


def without_device(netlist: Path, device: str, target: Path) -> Path:
    """Copy of a netlist with one device instance removed."""
    lines = netlist.read_text().splitlines()
    start = lines.index(f"x{device}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    target.write_text("\n".join(lines[:start] + lines[end:]) + "\n")
    return target


@pytest.mark.parametrize("device", ["P3", "N3"])
def test_retention_catches_cut_restoring_path(netlist, tmp_path, device):
    cut = without_device(netlist, device, tmp_path / "sehlat_1.spice")
    report = bench.run_bench("retention", cut, "sehlat_1", ["tt"], build=tmp_path / "runs", echo=lambda _: None)
    assert not report["passed"]
    _label, margin = report["margins"]["tt"]
    assert margin < -0.2


# ------------------------------------------------------------------------
# Retention cases and stimulus
# ------------------------------------------------------------------------

def pwl_levels(deck: str, source: str) -> list:
    """(time, volts) points of a pwl source in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return [(time, level) for time, level in zip(values[0::2], values[1::2])]


def level_at(points: list, time: float, vdd: float) -> int:
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return round(level / vdd)


def test_retention_cases_cover_both_previous_bits(netlist):
    corner = bench.load_corners()["tt"]
    runs = bench.retention_runs(netlist, "sehlat_1", [corner])
    assert [run.case for run in runs] == RETENTION_CASE_NAMES

    closed_at_window = {"hold": True, "transparent": False}
    seen = set()
    for run in runs:
        level = run.case.split("_")[0]
        stored, previous = run.context["stored"], run.context["previous"]
        seen.add((level, stored, previous))
        clock = pwl_levels(run.deck, "vclock")
        data = pwl_levels(run.deck, "vdata")
        prior_open = [time for time, value in clock if value > 0 and time < bench.PRIOR_CHECK]
        assert prior_open, run.case
        assert level_at(data, prior_open[-1], corner.vdd) == previous, run.case
        assert level_at(clock, bench.PRIOR_CHECK, corner.vdd) == 0, run.case
        window = bench.PRIOR_SHIFT + bench.WINDOW_START
        assert level_at(clock, window, corner.vdd) == (0 if closed_at_window[level] else 1), run.case
        final_data = stored if level == "transparent" else 1 - stored
        assert level_at(data, window, corner.vdd) == final_data, run.case
    assert seen == {(level, stored, previous) for level in ("hold", "transparent")
                    for stored in (0, 1) for previous in (0, 1)}


def test_retention_level_unknown_fails():
    with pytest.raises(bench.BenchError, match="level"):
        bench.retention_stimulus("stopped", 1, 1)


def retention_measured(vdd: float, stored: int, prior_q: float) -> dict:
    measured = {"prior_q": prior_q}
    for node in STORAGE + WATCHED:
        level = vdd * bench.node_value(node, stored)
        measured |= {f"start_{node.lower()}": level, f"low_{node.lower()}": level, f"high_{node.lower()}": level}
    level = vdd * stored
    measured |= {"start_q": level, "low_q": level, "high_q": level}
    return measured


def retention_run(stored: int, previous: int) -> bench.Run:
    return dummy_run(stored=stored, previous=previous, nodes=STORAGE, watched=WATCHED)


@pytest.mark.parametrize("previous", [0, 1])
def test_previous_write_just_past_logic_level(previous):
    run = retention_run(1 - previous, previous)
    vdd = run.corner.vdd
    good = bench.LOGIC_HIGH * vdd + 1e-4 if previous else bench.LOGIC_LOW * vdd - 1e-4
    bad = bench.LOGIC_HIGH * vdd - 1e-4 if previous else bench.LOGIC_LOW * vdd + 1e-4
    assert bench.judge_retention(run, retention_measured(vdd, 1 - previous, good))["passed"]
    assert not bench.judge_retention(run, retention_measured(vdd, 1 - previous, bad))["passed"]


def test_previous_write_missing_or_garbled_fails():
    run = retention_run(1, 0)
    assert not bench.judge_retention(run, retention_measured(run.corner.vdd, 1, float("nan")))["passed"]
    text = (CASES / "ngspice_retention.out").read_text()
    with pytest.raises(bench.BenchError, match="prior_q"):
        bench.parse_measurements(text, RETENTION_NAMES + ["prior_q"])


# ------------------------------------------------------------------------
# Retention limit and reducer
# ------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.20, 1.08])
def test_movement_just_past_limit_fails(vdd):
    limit = 0.2 * vdd
    assert not bench.retention_verdict({"PDH": 0.01, "n32": limit + 1e-4}, vdd)["passed"]
    assert bench.retention_verdict({"PDH": 0.01, "n32": limit - 1e-4}, vdd)["passed"]


def test_movement_takes_larger_excursion():
    assert bench.movement(0.5, 0.4, 0.55) == pytest.approx(0.1)
    assert bench.movement(0.5, 0.45, 0.6) == pytest.approx(0.1)


def test_movement_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.retention_verdict({"PDH": float("nan")}, 1.2)
    with pytest.raises(bench.BenchError):
        bench.retention_verdict({}, 1.2)


def test_worst_margin_either_order():
    entries = [("hold_1_over_0 n32", 0.016), ("hold_0_over_1 n23", 0.051)]
    assert bench.worst_margin(entries) == ("hold_1_over_0 n32", 0.016)
    assert bench.worst_margin(reversed(entries)) == ("hold_1_over_0 n32", 0.016)


def test_worst_margin_negative_wins():
    entries = [("a", 0.0), ("b", -0.001)]
    assert bench.worst_margin(entries)[0] == "b"
    assert bench.worst_margin(reversed(entries))[0] == "b"


def test_worst_margin_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_margin([])
    with pytest.raises(bench.BenchError):
        bench.worst_margin([("a", 0.1), ("b", float("nan"))])


def test_q_unchanged_at_half_supply():
    vdd = 1.08
    assert bench.q_unchanged(vdd, vdd / 2 + 1e-3, vdd, 1, vdd)
    assert not bench.q_unchanged(vdd, vdd / 2 - 1e-3, vdd, 1, vdd)
    assert bench.q_unchanged(0.0, 0.0, vdd / 2 - 1e-3, 0, vdd)
    assert not bench.q_unchanged(0.0, 0.0, vdd / 2 + 1e-3, 0, vdd)
    assert not bench.q_unchanged(vdd, vdd, vdd, 0, vdd)


def test_logic_level_thresholds():
    vdd = 1.2
    assert bench.logic_level(0.9 * vdd + 1e-4, vdd) == 1
    assert bench.logic_level(0.9 * vdd - 1e-4, vdd) is None
    assert bench.logic_level(0.1 * vdd - 1e-4, vdd) == 0
    assert bench.logic_level(0.1 * vdd + 1e-4, vdd) is None


# ------------------------------------------------------------------------
# Strike polarity
# ------------------------------------------------------------------------

def test_polarity_pdh_holding_one_still_takes_current_in():
    assert bench.strike_direction("PDH", 1) == "in"
    assert bench.strike_direction("n23", 1) == "in"
    assert bench.strike_direction("NDH", 0) == "out"
    assert bench.strike_direction("n32", 0) == "out"


def test_polarity_by_value():
    assert bench.strike_direction("DH", 0) == "out"
    assert bench.strike_direction("DH", 1) == "in"
    assert bench.strike_direction("QI", 0) == "in"
    assert bench.strike_direction("QI", 1) == "out"


def test_polarity_unknown_node_fails():
    with pytest.raises(bench.BenchError):
        bench.strike_direction("Q", 0)


# ------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------

def test_measurements_read():
    values = bench.parse_measurements((CASES / "ngspice_retention.out").read_text(), RETENTION_NAMES)
    assert values["high_n23"] == pytest.approx(0.3351774)
    assert values["start_pdh"] == pytest.approx(0.4008248)


def test_garbled_output_fails():
    with pytest.raises(bench.BenchError, match="high_n23"):
        bench.parse_measurements((CASES / "ngspice_garbled.out").read_text(), RETENTION_NAMES)


def test_missing_measurement_fails():
    with pytest.raises(bench.BenchError, match="high_n23"):
        bench.parse_measurements((CASES / "ngspice_missing.out").read_text(), RETENTION_NAMES)


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_measurements("", RETENTION_NAMES)


def test_ngspice_error_fails(tmp_path):
    run = bench.Run("unit", "sehlat_1", bench.load_corners()["tt"], "unknown_cell",
                    (CASES / "unknown_cell.sp").read_text(), ["level"])
    with pytest.raises(bench.BenchError):
        bench.execute(run, tmp_path)
    spiceinit = (tmp_path / "unit" / "sehlat_1" / "tt" / "unknown_cell" / ".spiceinit").read_text()
    assert spiceinit.rstrip().endswith("set num_threads=1")


def test_missing_ngspice_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "unknown_cell.sp").read_text())
    with pytest.raises(bench.BenchError, match="not found"):
        bench.ngspice(tmp_path, deck, program="ngspice-not-installed")


# ------------------------------------------------------------------------
# Netlist under test
# ------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not found"):
        bench.run_bench("capture", tmp_path / "sehlat_1.spice", "sehlat_1", ["tt"], build=tmp_path)


def test_unknown_corner_fails(netlist, tmp_path):
    with pytest.raises(bench.BenchError, match="corner"):
        bench.run_bench("capture", netlist, "sehlat_1", ["nokit"], build=tmp_path)


def test_ports_follow_subckt_line():
    line = bench.instance_line(CASES / "ports_swapped.spice", "sehlat_1", bench.LATCHES["sehlat_1"].nets())
    assert line == "xdut clock data q vdd vss sehlat_1"


def test_undriven_port_fails():
    with pytest.raises(bench.BenchError, match="VBB"):
        bench.instance_line(CASES / "extra_port.spice", "sehlat_1", bench.LATCHES["sehlat_1"].nets())


def test_absent_subckt_fails():
    with pytest.raises(bench.BenchError, match="no .SUBCKT"):
        bench.subckt_ports(CASES / "ports_swapped.spice", "sehlatn_1")


# ------------------------------------------------------------------------
# Strike probe
# ------------------------------------------------------------------------

def test_smallest_upset_either_order():
    outcomes = [(50, False), (100, True), (80, True)]
    assert probe_qi_strike.smallest_upset(outcomes) == 80
    assert probe_qi_strike.smallest_upset(list(reversed(outcomes))) == 80
    assert probe_qi_strike.smallest_upset([(1000, False)]) is None


def test_upset_at_half_supply():
    run = dummy_run(stored=0)
    half = run.corner.vdd / 2
    assert probe_qi_strike.upset(run, {"low_q": 0.0, "high_q": half + 1e-3})
    assert not probe_qi_strike.upset(run, {"low_q": 0.0, "high_q": half - 1e-3})
    run = dummy_run(stored=1)
    assert probe_qi_strike.upset(run, {"low_q": half - 1e-3, "high_q": 1.2})
    assert not probe_qi_strike.upset(run, {"low_q": half + 1e-3, "high_q": 1.2})


def test_strike_source_carries_the_charge(netlist):
    corner = bench.load_corners()["tt"]
    runs = probe_qi_strike.strike_runs(netlist, "sehlat_1", corner, cases=(("QI", 0),), charges=(30,))
    peak = float(runs[0].deck.split("exp(0 ")[1].split()[0])
    assert peak * (probe_qi_strike.COLLECTION - probe_qi_strike.TRACK) == pytest.approx(30e-15)
    assert "istrike 0 xdut.qi" in runs[0].deck


# ------------------------------------------------------------------------
# Written schematic
# ------------------------------------------------------------------------

def test_schematic_ports_and_banner(netlist):
    assert bench.subckt_ports(netlist, "sehlat_1") == ["D", "GATE", "Q", "VDD", "VSS"]
    assert "Generated by cells/netlist.py from the Hdl21 module" in netlist.read_text().splitlines()[1]


def test_schematic_devices(netlist):
    text = netlist.read_text()
    assert text.count("sg13_lv_nmos") == 10
    assert text.count("sg13_lv_pmos") == 10
    assert text.count("l='0.13u'") == 20
