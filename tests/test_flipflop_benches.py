# ------------------------------------------------------------------------
# test_flipflop_benches.py  Flip-flop benches, their judges and sedff_t1_1
# ------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT         = Path(__file__).resolve().parents[1]
NETLIST      = ROOT / "build" / "schematic" / "sedff_t1_1.spice"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
TABLE        = ROOT / "cells" / "common" / "cells.toml"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import capture  # noqa: E402
import flipflop  # noqa: E402
import release  # noqa: E402
import retention  # noqa: E402
import scan_hold  # noqa: E402
import scan_shift  # noqa: E402
from cells.table import read_entry  # noqa: E402
from sim import runner  # noqa: E402

TT = bench.load_corners()["tt"]


@pytest.fixture(scope="session")
def netlist():
    if not NETLIST.is_file():
        subprocess.run([str(HDL21_PYTHON), "cells/netlist.py", "build/schematic"], cwd=ROOT, check=True)
    assert NETLIST.is_file()
    return NETLIST


def fed_from_qi(netlist: Path, target: Path) -> Path:
    """Copy of sedff_t1_1 whose slave stacks take QI, an inverter on DH, in place of QS."""
    lines = netlist.read_text().splitlines()
    for device in ("xP2", "xN2"):
        index = lines.index(device) + 1
        assert " QS " in lines[index]
        lines[index] = lines[index].replace(" QS ", " QI ")
    end = lines.index(".ENDS")
    lines[end:end] = ["xP7 QI DH VDD VDD sg13_lv_pmos w=0.74u l=0.13u",
                      "xN7 QI DH VSS VSS sg13_lv_nmos w=0.50u l=0.13u"]
    target.write_text("\n".join(lines) + "\n")
    return target


# ------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------

def test_schematic_ports_match_the_table(netlist):
    ports = bench.subckt_ports(netlist, "sedff_t1_1")
    assert ports == read_entry(TABLE, "sedff_t1_1")["pins"]


def test_slave_stacks_fed_from_qs(netlist):
    lines = netlist.read_text().splitlines()
    assert lines[lines.index("xP2") + 1].split()[1:4] == ["n23", "NDH", "QS"]
    assert lines[lines.index("xN2") + 1].split()[1:4] == ["n32", "PDH", "QS"]
    assert lines[lines.index("xPS") + 1].split()[1:3] == ["QS", "DS"]
    assert "QI" not in netlist.read_text().split()


def test_storage_nodes_are_named(netlist):
    words = set(netlist.read_text().split())
    for node in flipflop.FLIPFLOPS["sedff_t1_1"].storage + flipflop.FLIPFLOPS["sedff_t1_1"].watched:
        assert node in words, node


# ------------------------------------------------------------------------
# Measurements that may fail
# ------------------------------------------------------------------------

FAILED_OUTPUT = """tcq = failed
 .meas tran tcq trig v(ck) val=0.6 rise=1 targ v(q) val=0.6 cross=1 failed!
level0              =  1.200000e+00
"""


def test_failed_optional_measurement_is_none():
    values = runner.parse_measurements(FAILED_OUTPUT, ["level0"], ("tcq",))
    assert values == {"level0": 1.2, "tcq": None}


def test_failed_required_measurement_fails():
    with pytest.raises(runner.SimError, match="tcq"):
        runner.parse_measurements(FAILED_OUTPUT, ["level0", "tcq"])


def test_missing_optional_measurement_fails():
    with pytest.raises(runner.SimError, match="tdelay"):
        runner.parse_measurements(FAILED_OUTPUT, ["level0"], ("tcq", "tdelay"))


def test_garbled_optional_measurement_fails():
    with pytest.raises(runner.SimError, match="tcq"):
        runner.parse_measurements("tcq = 1.2e-1O\n", [], ("tcq",))


DECK = """meas test
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.tran 10p 2n
.meas tran never when v(a)=2 cross=1
.meas tran half when v(a)=0.5 cross=1
.end
"""


def test_ngspice_tolerates_only_optional_failures(tmp_path):
    deck = runner.write_deck(tmp_path, DECK)
    text = runner.ngspice(tmp_path, deck, optional=("never",))
    values = runner.parse_measurements(text, ["half"], ("never",))
    assert values["never"] is None
    assert values["half"] == pytest.approx(0.5e-9, rel=1e-3)
    with pytest.raises(runner.SimError, match="never"):
        runner.ngspice(tmp_path, deck)


# ------------------------------------------------------------------------
# Stimulus and polarity
# ------------------------------------------------------------------------

def test_waves_reject_bad_steps():
    waves = flipflop.Waves(ck=0, d=1)
    waves.at(1e-9, ck=1)
    with pytest.raises(bench.BenchError, match="not after"):
        waves.at(1e-9, ck=0)
    with pytest.raises(bench.BenchError, match="no source"):
        waves.at(2e-9, cnf=1)
    with pytest.raises(bench.BenchError, match="level"):
        waves.at(2e-9, d=2)


def test_waves_level_and_clock():
    waves = flipflop.Waves(ck=0)
    waves.clock(0, 1, stop_high=True)
    assert waves.level("ck", flipflop.edge(0) - 1e-12) == 0
    assert waves.level("ck", flipflop.edge(0)) == 1
    assert waves.level("ck", flipflop.edge(1) - 1e-12) == 0
    assert waves.level("ck", 1.0) == 1


def test_master_nodes_strike_like_their_latch_twins():
    assert flipflop.strike_direction("M_PDH", 1) == "in"
    assert flipflop.strike_direction("M_NDH", 0) == "out"
    assert flipflop.strike_direction("M_DH", 1) == "in"
    assert flipflop.strike_direction("DS", 1) == "in"
    assert flipflop.strike_direction("DS", 0) == "out"
    assert flipflop.strike_direction("QS", 0) == "in"


def test_unknown_strike_node_fails():
    with pytest.raises(bench.BenchError, match="M_Q"):
        flipflop.strike_direction("M_Q", 0)


# ------------------------------------------------------------------------
# Judging levels, windows and delays
# ------------------------------------------------------------------------

def one_check_plan() -> flipflop.Plan:
    plan = flipflop.Plan()
    plan.levels.append(flipflop.Level("Q", "q", 1e-9, 1))
    plan.steady.append(flipflop.Steady("SCO", "sco_pdh", 1e-9, 2e-9, 0))
    plan.delays.append(("CK to Q", "trig"))
    return plan


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_level_just_past_logic_threshold(vdd):
    plan = one_check_plan()
    good = {"level0": 0.9 * vdd + 1e-4, "low0": 0.0, "high0": vdd / 2 - 1e-4, "delay0": 1e-10}
    assert flipflop.judge_plan(plan, good, vdd)["passed"]
    assert not flipflop.judge_plan(plan, good | {"level0": 0.9 * vdd - 1e-4}, vdd)["passed"]
    assert not flipflop.judge_plan(plan, good | {"high0": vdd / 2 + 1e-4}, vdd)["passed"]


def test_delay_that_never_switched_is_reported():
    plan = one_check_plan()
    verdict = flipflop.judge_plan(plan, {"level0": 1.2, "low0": 0.0, "high0": 0.0, "delay0": None}, 1.2)
    assert verdict["delays"] == {"CK to Q": None}
    assert any("no crossing" in line for line in verdict["lines"])


def test_slowest_either_order():
    delays = [("rise 1", 256e-12), ("fall 2", 260e-12)]
    assert flipflop.slowest(delays) == ("fall 2", 260e-12)
    assert flipflop.slowest(reversed(delays)) == ("fall 2", 260e-12)


def test_slowest_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError):
        flipflop.slowest([])
    with pytest.raises(bench.BenchError, match="rise 1"):
        flipflop.slowest([("rise 1", None), ("fall 2", 2e-10)])
    with pytest.raises(bench.BenchError):
        flipflop.slowest([("rise 1", float("nan"))])


# ------------------------------------------------------------------------
# Bench plans
# ------------------------------------------------------------------------

@pytest.mark.parametrize("case", capture.CASES)
def test_capture_selects_one_input_against_the_other(case):
    waves, plan, _stop = capture.capture_plan(case, ("Q",), 1.2)
    selected, other = ("sci", "d") if case == "scan" else ("d", "sci")
    for check in plan.levels:
        edge_time = check.time - (capture.HIGH_CHECK if check.label.startswith("high") else capture.LOW_CHECK)
        before = edge_time - 1e-12
        assert waves.level(selected, before) == check.expected, check.label
        assert waves.level(other, before) == 1 - check.expected, check.label
        assert waves.level(selected, check.time) == 1 - check.expected, check.label
    assert waves.level("se", 0) == (case == "scan")


def test_capture_case_unknown_fails():
    with pytest.raises(ValueError):
        capture.capture_plan("both", ("Q",), 1.2)


def test_scan_shift_expects_the_bit_from_the_cell_before():
    states = scan_shift.expected_states()
    assert [state["a"] for state in states] == list(scan_shift.SHIFTED)
    assert [state["b"] for state in states] == [scan_shift.HELD["a"]] + list(scan_shift.SHIFTED[:-1])


def test_scan_shift_checks_both_phases_against_l():
    waves, plan, _stop = scan_shift.shift_plan()
    phases = {check.label.split()[0][:3] for check in plan.levels if "SCO" in check.label}
    assert phases == {"hig", "low"}
    differing = [check for check in plan.levels if "SCO" in check.label and check.label.split()[0].startswith("low")
                 and check.expected != scan_shift.HELD[check.label.split()[1]]]
    assert {check.label.split()[1] for check in differing} == {"a", "b"}
    assert all(waves.level("cnf", check.time) == 1 for check in plan.levels if "SCO" in check.label)


@pytest.mark.parametrize("level", release.LEVELS)
def test_release_at_the_named_clock_level(level):
    waves, plan, _stop = release.release_plan(level, 0, 1, 1.2)
    falls = [time for time, value in waves.steps["cnf"] if value == 0]
    assert len(falls) == 1
    assert waves.level("ck", falls[0]) == (level == "ck_high")
    assert waves.level("ck", _stop) == (level == "ck_high")


def test_release_bits_garbled_fail():
    with pytest.raises(ValueError):
        release.release_plan("ck_high", 2, 0, 1.2)
    with pytest.raises(ValueError):
        release.release_plan("ck_mid", 0, 1, 1.2)


# ------------------------------------------------------------------------
# Retention judge
# ------------------------------------------------------------------------

def retention_measured(vdd: float, stored: int) -> dict:
    cell = flipflop.FLIPFLOPS["sedff_t1_1"]
    measured = {"prior_q": vdd * (1 - stored)}
    for node in cell.storage + cell.watched + cell.outputs:
        level = 0.5 * vdd
        if node in cell.outputs:
            level = vdd * stored
        measured |= {f"start_{node.lower()}": level, f"low_{node.lower()}": level, f"high_{node.lower()}": level}
    return measured


def retention_run(stored: int) -> bench.Run:
    return bench.Run("retention", "sedff_t1_1", TT, "case", "", [],
                     {"stored": stored, "previous": 1 - stored, "flipflop": flipflop.FLIPFLOPS["sedff_t1_1"]})


@pytest.mark.parametrize("node", ["M_NDH", "DS"])
def test_retention_movement_just_past_limit_fails(node):
    run = retention_run(1)
    limit = bench.RETENTION_LIMIT * TT.vdd
    measured = retention_measured(TT.vdd, 1)
    start = measured[f"start_{node.lower()}"]
    assert retention.judge_retention(run, measured | {f"low_{node.lower()}": start - limit + 1e-4})["passed"]
    verdict = retention.judge_retention(run, measured | {f"low_{node.lower()}": start - limit - 1e-4})
    assert not verdict["passed"]
    assert min(verdict["margins"], key=verdict["margins"].get) == node


@pytest.mark.parametrize("output", ["Q", "SCO_NDH"])
def test_retention_output_crossing_half_supply_fails(output):
    run = retention_run(1)
    measured = retention_measured(TT.vdd, 1)
    assert not retention.judge_retention(run, measured | {f"low_{output.lower()}": TT.vdd / 2 - 1e-3})["passed"]


def test_retention_wrong_previous_bit_fails():
    run = retention_run(1)
    assert not retention.judge_retention(run, retention_measured(TT.vdd, 1) | {"prior_q": TT.vdd})["passed"]


def test_retention_summary_takes_the_smallest_margin():
    entries = [{"case": "ck_low_1_over_1", "margins": {"M_NDH": 0.004, "PDH": 0.1}},
               {"case": "ck_high_1_over_1", "margins": {"NDH": 0.05}}]
    assert "ck_low_1_over_1 M_NDH" in retention.summarise("sedff_t1_1", "ss", entries)[0]
    assert "ck_low_1_over_1 M_NDH" in retention.summarise("sedff_t1_1", "ss", entries[::-1])[0]


# ------------------------------------------------------------------------
# Scan-hold time
# ------------------------------------------------------------------------

def test_loss_just_past_limit():
    times = [0.0, 1.0, 2.0]
    assert scan_hold.loss_time(times, [1.0, 0.95, 0.8 + 1e-4], 1, 0.2) is None
    assert scan_hold.loss_time(times, [1.0, 0.95, 0.8 - 1e-4], 1, 0.2) == pytest.approx(2.0, abs=1e-2)
    assert scan_hold.loss_time(times, [0.0, 0.05, 0.2 + 1e-4], 0, 0.2) == pytest.approx(2.0, abs=1e-2)


def test_loss_interpolates_between_samples():
    assert scan_hold.loss_time([0.0, 1.0, 2.0], [0.0, 0.1, 0.3], 0, 0.2) == pytest.approx(1.5)


def test_loss_ignores_movement_toward_own_level():
    assert scan_hold.loss_time([0.0, 1.0, 2.0], [0.7, 1.0, 1.08], 1, 0.2) is None
    assert scan_hold.loss_time([0.0, 1.0, 2.0], [0.3, 0.0, -0.1], 0, 0.2) is None


def test_loss_garbled_fails():
    with pytest.raises(bench.BenchError):
        scan_hold.loss_time([0.0, 1.0], [1.0], 1, 0.2)
    with pytest.raises(bench.BenchError):
        scan_hold.loss_time([0.0, 1.0], [1.0, math.nan], 1, 0.2)
    with pytest.raises(bench.BenchError):
        scan_hold.loss_time([0.0, 0.0], [1.0, 0.5], 1, 0.2)
    with pytest.raises(bench.BenchError):
        scan_hold.loss_time([0.0, 1.0], [1.0, 0.5], 2, 0.2)
    with pytest.raises(bench.BenchError):
        scan_hold.loss_time([0.0, 1.0], [1.0, 0.5], 1, 0.0)


def test_shortest_either_order_and_censored():
    entries = [("ck_low DH", 1.9e-6), ("ck_high DH", 1.3e-6), ("ck_high Q", None)]
    assert scan_hold.shortest(entries) == ("ck_high DH", 1.3e-6)
    assert scan_hold.shortest(entries[::-1]) == ("ck_high DH", 1.3e-6)
    assert scan_hold.shortest([("PDH", None), ("NDH", None)]) == (None, None)


def test_shortest_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError):
        scan_hold.shortest([])
    with pytest.raises(bench.BenchError):
        scan_hold.shortest([("DH", -1e-6)])
    with pytest.raises(bench.BenchError):
        scan_hold.shortest([("DH", math.nan)])


def test_sample_times_increase_to_the_window():
    times = scan_hold.sample_times(11e-9)
    assert times[0] == 11e-9
    assert times[-1] == pytest.approx(11e-9 + scan_hold.WINDOW)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    with pytest.raises(bench.BenchError):
        scan_hold.sample_times(0.0, window=1e-9, first=1e-9)


def test_scan_hold_expected_levels():
    assert scan_hold.expected_level("scan", False, 1) == 0
    assert scan_hold.expected_level("held", True, 1) == 0
    assert scan_hold.expected_level("held", False, 1) == 1


# ------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------

def test_command_missing_netlist_fails(tmp_path, capsys):
    assert scan_shift.main([str(tmp_path / "sedff_t1_1.spice"), "--build", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_command_unknown_cell_or_corner_fails(netlist, tmp_path, capsys):
    assert release.main([str(netlist), "--cell", "sedff_xx_1", "--build", str(tmp_path)]) == 2
    assert release.main([str(netlist), "--corner", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------
# Every bench on the schematic at tt and ss
# ------------------------------------------------------------------------
# Retention passes a failing case that signoff/pending lists, and fails a
# listed case that passes. The scan-hold time is reported only.
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("module", [capture, scan_shift, release, retention], ids=lambda module: module.__name__)
def test_bench_passes(netlist, tmp_path, module, corner):
    assert module.main([str(netlist), "--corner", corner, "--build", str(tmp_path)]) == 0


def test_scan_hold_reported_at_ss(netlist, tmp_path, capsys):
    assert scan_hold.main([str(netlist), "--corner", "ss", "--build", str(tmp_path)]) == 0
    assert "scan-hold time" in capsys.readouterr().out


def test_scan_shift_catches_stacks_fed_from_qi(netlist, tmp_path):
    faulty = fed_from_qi(netlist, tmp_path / "sedff_t1_1.spice")
    assert scan_shift.main([str(faulty), "--corner", "tt", "--build", str(tmp_path / "runs")]) == 1
