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
PLAIN_CASE_NAMES = [f"{level}_{stored}_over_{previous}"
                    for level in ("hold", "transparent") for stored in (0, 1) for previous in (0, 1)]
RETENTION_CASE_NAMES = PLAIN_CASE_NAMES + [
    "hold_0_over_1_setup_0p3", "hold_1_over_0_setup_0p3",
    "hold_0_over_1_pulse_1n",  "hold_1_over_0_pulse_1n",
    "hold_0_after_powerup",    "hold_1_after_powerup",
    "hold_0_after_long_open",  "hold_1_after_long_open",
]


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
def test_retention(retention, corner, request):
    runs = [run for run in retention["runs"] if run["corner"] == corner]
    assert sorted(run["case"] for run in runs) == sorted(RETENTION_CASE_NAMES)
    rows = {key: reason for key, reason in bench.read_pending("sehlat_1", bench.load_corners()).items()
            if key[0] == corner}
    misses = bench.sort_misses(runs, rows, "sehlat_1")
    for line in misses["known"]:
        announce(request, line)
    assert not misses["problems"], "\n".join(misses["problems"])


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


def clock_edges(points: list, vdd: float) -> list:
    """(time, new level) of each step of a pwl source, at its ramp start."""
    edges = []
    for (when, value), (_, after) in zip(points, points[1:]):
        if round(value / vdd) != round(after / vdd):
            edges.append((when, round(after / vdd)))
    return edges


@pytest.fixture(scope="module")
def tt_decks(netlist):
    corner = bench.load_corners()["tt"]
    return {run.case: run for run in bench.retention_runs(netlist, "sehlat_1", [corner])}


def test_retention_case_names(tt_decks):
    assert list(tt_decks) == RETENTION_CASE_NAMES


def test_retention_cases_cover_both_previous_bits(tt_decks):
    corner = bench.load_corners()["tt"]
    closed_at_window = {"hold": True, "transparent": False}
    seen = set()
    for run in (tt_decks[name] for name in PLAIN_CASE_NAMES):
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


@pytest.mark.parametrize("stored", [0, 1])
def test_short_setup_changes_data_before_close(tt_decks, stored):
    run = tt_decks[f"hold_{stored}_over_{1 - stored}_setup_0p3"]
    vdd = run.corner.vdd
    clock = clock_edges(pwl_levels(run.deck, "vclock"), vdd)
    data = clock_edges(pwl_levels(run.deck, "vdata"), vdd)
    opening, close = clock[2][0], clock[3][0]
    assert clock[3][1] == 0
    assert level_at(pwl_levels(run.deck, "vdata"), opening, vdd) == 1 - stored
    written = [when for when, level in data if level == stored and opening < when < close]
    assert written == [pytest.approx(close - 0.3e-9)]
    assert data[-1][1] == 1 - stored and data[-1][0] > close


@pytest.mark.parametrize("stored", [0, 1])
def test_short_pulse_opens_for_one_nanosecond(tt_decks, stored):
    run = tt_decks[f"hold_{stored}_over_{1 - stored}_pulse_1n"]
    vdd = run.corner.vdd
    clock = clock_edges(pwl_levels(run.deck, "vclock"), vdd)
    data = clock_edges(pwl_levels(run.deck, "vdata"), vdd)
    (opening, opened), (close, closed) = clock[2], clock[3]
    assert (opened, closed) == (1, 0)
    assert close - opening == pytest.approx(1e-9)
    change = data[0]
    assert change[1] == stored
    assert opening - 0.2e-9 < change[0] + bench.RAMP < opening


@pytest.mark.parametrize("stored", [0, 1])
def test_powerup_write_starts_from_zero(tt_decks, stored):
    run = tt_decks[f"hold_{stored}_after_powerup"]
    vdd = run.corner.vdd
    supply = pwl_levels(run.deck, "vvdd")
    clock = pwl_levels(run.deck, "vclock")
    data = pwl_levels(run.deck, "vdata")
    assert supply == [(0.0, 0.0), (pytest.approx(10e-9), pytest.approx(vdd))]
    assert clock[:2] == [(0.0, 0.0), (pytest.approx(10e-9), pytest.approx(vdd))]
    assert data[:2] == [(0.0, 0.0), (pytest.approx(10e-9), pytest.approx(vdd * stored))]
    close = [edge for edge in clock_edges(clock, vdd) if edge[0] >= 10e-9]
    assert len(close) == 1 and close[0][1] == 0 and close[0][0] > 10e-9
    tran = next(line for line in run.deck.splitlines() if line.startswith(".tran"))
    assert tran.split()[-1] == "uic"
    assert "prior_q" not in run.measures


def test_plain_write_keeps_operating_point(tt_decks):
    tran = next(line for line in tt_decks["hold_1_over_0"].deck.splitlines() if line.startswith(".tran"))
    assert "uic" not in tran
    assert "vvdd vdd 0 1.2" in tt_decks["hold_1_over_0"].deck


def fine_times(deck: str) -> list:
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("vfine "))
    words = []
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line.lstrip("+").replace(")", " ").split()
    return [float(word) for word in words[0::2]]


def test_fine_steps_reach_past_window_start(tt_decks):
    for run in tt_decks.values():
        start = float(next(line for line in run.deck.splitlines()
                           if line.startswith(".meas tran start_pdh")).split("at=")[1].rstrip("n")) * 1e-9
        times = fine_times(run.deck)
        assert times[0] == 0.0, run.case
        assert times[-1] == pytest.approx(start + 10e-9), run.case
        assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(10e-12), run.case


def test_fine_steps_empty_fails():
    with pytest.raises(bench.BenchError, match="breakpoints"):
        bench.fine_steps(0.0)


def test_retention_level_unknown_fails():
    with pytest.raises(bench.BenchError, match="level"):
        bench.retention_stimulus(bench.RetentionCase("stopped", 1, 0), 1)


def test_retention_write_unknown_fails():
    with pytest.raises(bench.BenchError, match="write"):
        bench.retention_stimulus(bench.RetentionCase("hold", 1, 0, "slow"), 1)
    with pytest.raises(bench.BenchError, match="write"):
        bench.RetentionCase("hold", 1, 0, "slow").name
    with pytest.raises(bench.BenchError, match="hold case only"):
        bench.retention_stimulus(bench.RetentionCase("transparent", 1, 0, "setup"), 1)


def test_retention_previous_bit_missing_fails():
    with pytest.raises(bench.BenchError, match="previous"):
        bench.retention_stimulus(bench.RetentionCase("hold", 1, None, "setup"), 1)


def retention_measured(vdd: float, stored: int, prior_q: float = None) -> dict:
    measured = {} if prior_q is None else {"prior_q": prior_q}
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


@pytest.mark.parametrize("stored", [0, 1])
def test_long_open_write_starts_open(tt_decks, stored):
    run = tt_decks[f"hold_{stored}_after_long_open"]
    vdd = run.corner.vdd
    clock = pwl_levels(run.deck, "vclock")
    data = pwl_levels(run.deck, "vdata")
    assert clock[0] == (0.0, pytest.approx(vdd))
    assert data[0] == (0.0, pytest.approx(vdd * stored))
    edges = clock_edges(clock, vdd)
    assert len(edges) == 1 and edges[0][1] == 0 and edges[0][0] == pytest.approx(bench.LONG_CLOSE)
    tran = next(line for line in run.deck.splitlines() if line.startswith(".tran"))
    assert tran.split()[-1] != "uic"
    assert "prior_q" not in run.measures


def test_powerup_judged_without_previous_write():
    run = retention_run(1, None)
    assert bench.judge_retention(run, retention_measured(run.corner.vdd, 1))["passed"]
    measured = retention_measured(run.corner.vdd, 1)
    measured["low_q"] = run.corner.vdd / 2 - 1e-3
    assert not bench.judge_retention(run, measured)["passed"]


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
# Known misses
# ------------------------------------------------------------------------

CORNERS = ("tt", "ss")
SETUP_KEY = "sehlat_1:retention:ss/hold_1_over_0_setup_0p3"


def report_run(corner: str, case: str, margin: float) -> dict:
    return {"corner": corner, "case": case, "passed": margin >= 0,
            "margins": {"PDH": margin, "NDH": 0.1, "DH": 0.2}, "lines": [f"  run margin {margin * 1e3:.2f} mV"]}


def pending_text(*rows: str) -> str:
    return (CASES / "pending_misses").read_text() + "".join(row + "\n" for row in rows)


def test_listed_failing_case_is_known_miss():
    rows = bench.pending_misses(pending_text(), "sehlat_1", CORNERS)
    runs = [report_run("ss", "hold_1_over_0_setup_0p3", -0.044), report_run("ss", "hold_0_over_1", 0.15)]
    misses = bench.sort_misses(runs, rows, "sehlat_1")
    assert misses["problems"] == []
    assert len(misses["known"]) == 1
    assert misses["known"][0].startswith(SETUP_KEY + " known miss, margin -44.00 mV at PDH")


def test_unlisted_failing_case_fails():
    rows = bench.pending_misses(pending_text(), "sehlat_1", CORNERS)
    runs = [report_run("ss", "hold_1_over_0_setup_0p3", -0.044), report_run("tt", "hold_1_over_0_setup_0p3", -0.001)]
    misses = bench.sort_misses(runs, rows, "sehlat_1")
    assert len(misses["known"]) == 1
    assert len(misses["problems"]) == 1
    assert "tt/hold_1_over_0_setup_0p3 fails and has no pending row" in misses["problems"][0]


def test_listed_passing_case_fails():
    rows = bench.pending_misses(pending_text(), "sehlat_1", CORNERS)
    misses = bench.sort_misses([report_run("ss", "hold_1_over_0_setup_0p3", 0.0)], rows, "sehlat_1")
    assert misses["known"] == []
    assert misses["problems"] == [f"{SETUP_KEY} passes, and its pending row must be removed"]


def test_listed_case_not_run_fails():
    rows = bench.pending_misses(pending_text("sehlat_1:retention:tt/hold_1_over_0_setup_0p2  PDH moves too far"),
                                "sehlat_1", CORNERS)
    runs = [report_run("ss", "hold_1_over_0_setup_0p3", -0.044)]
    misses = bench.sort_misses(runs, rows, "sehlat_1")
    assert misses["problems"] == ["sehlat_1:retention:tt/hold_1_over_0_setup_0p2 is pending but no such case was run"]


def test_other_pending_rows_ignored():
    rows = bench.pending_misses(pending_text(), "sehlat_1", CORNERS)
    assert rows == {("ss", "hold_1_over_0_setup_0p3"): "PDH recovers from charge sharing with n23"}


@pytest.mark.parametrize("row", [
    "sehlat_1:retention:ss/hold_1_over_0_setup_0p3",
    "sehlat_1:retention:ss/hold_1_over_0_setup_0p3  PDH recovers",
    "sehlat_1:retention:ss-hold_1_over_0_setup_0p3  PDH recovers after sharing",
    "sehlat_1:retention:*  PDH recovers after sharing",
    "sehlat_1:retention:hot/hold_1_over_0_setup_0p3  PDH recovers after sharing",
    "sehlat_1:retention  PDH recovers after sharing",
])
def test_garbled_pending_row_fails(row):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.pending_misses(pending_text(row), "sehlat_1", CORNERS)


def test_duplicate_pending_row_fails():
    with pytest.raises(bench.BenchError, match="listed twice"):
        bench.pending_misses(pending_text(SETUP_KEY + "  PDH recovers after sharing"), "sehlat_1", CORNERS)


def test_pending_reason_of_three_words_read():
    rows = bench.pending_misses("sehlat_1:retention:tt/hold_0_after_powerup  PDH moves up\n", "sehlat_1", CORNERS)
    assert rows == {("tt", "hold_0_after_powerup"): "PDH moves up"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not found"):
        bench.read_pending("sehlat_1", CORNERS, tmp_path / "pending")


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
