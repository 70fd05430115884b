# ------------------------------------------------------------------------
# test_history.py  Liberty figures against the history of the stored bit
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import history  # noqa: E402
from sim.runner import run_pool  # noqa: E402

CASES   = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------
# Judge, tables and decks
# ------------------------------------------------------------------------

@pytest.mark.parametrize("table, passed", [(0.1049, True), (0.1051, False), (0.0951, True), (0.0949, False)])
def test_verdict_just_past_five_percent_on_either_side(table, passed):
    assert history.verdict({"figure": 0.1, "liberty": table, "unit": "ns"})["passed"] is passed


@pytest.mark.parametrize("table, passed", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_verdict_just_past_two_ps(table, passed):
    # 5 % of 20 ps is 1 ps, so the 2 ps floor sets the band
    assert history.verdict({"figure": 0.02, "liberty": table, "unit": "ns"})["passed"] is passed


@pytest.mark.parametrize("table, passed", [(0.0419, True), (0.0421, False)])
def test_energy_verdict_has_no_floor(table, passed):
    assert history.verdict({"figure": 0.04, "liberty": table, "unit": "pJ"})["passed"] is passed


def made_up_table(tmp_path, values: str):
    path = tmp_path / "made_up.lib"
    path.write_text('library (nokit) {\n  cell (c) {\n    pin (Q) {\n      timing () {\n        related_pin : "CK";\n'
                    '        timing_type : rising_edge;\n        cell_fall (t) {\n'
                    '          index_1 ("0.0186, 0.5");\n          index_2 ("0.001, 0.1");\n'
                    f'          values ({values});\n        }}\n      }}\n    }}\n  }}\n}}\n')
    _, cell = history.cell_group(path, "c")
    return history.child_table(history.timing(cell, "Q", "CK", "rising_edge"), "cell_fall")


def test_lookup_reads_each_axis_the_right_way_round(tmp_path):
    group = made_up_table(tmp_path, '"0.1, 0.2", "0.3, 0.4"')
    assert history.lookup(group, 0.0186, 0.1) == 0.2
    assert history.lookup(group, 0.5, 0.001) == 0.3


def test_lookup_off_the_grid_fails(tmp_path):
    with pytest.raises(history.HistoryError, match="not a point"):
        history.lookup(made_up_table(tmp_path, '"0.1, 0.2", "0.3, 0.4"'), 0.3, 0.1)


def test_missing_library_and_cell_fail(tmp_path):
    with pytest.raises(history.HistoryError, match="not found"):
        history.cell_group(tmp_path / "none.lib", "c")
    made_up_table(tmp_path, '"0.1, 0.2", "0.3, 0.4"')
    with pytest.raises(history.HistoryError, match="no cell"):
        history.cell_group(tmp_path / "made_up.lib", "other")


def test_garbled_library_fails():
    with pytest.raises(history.HistoryError):
        history.cell_group(CASES / "sehlat_1_garbled.lib", "sehlat_1")


def test_pwl_refuses_overlapping_edges():
    with pytest.raises(history.HistoryError, match="overlaps"):
        history.pwl(0, [(1.0, 1, 0.6), (1.5, 0, 0.6)], 1.2)


def test_bisect_needs_a_bracket_and_reaches_its_resolution():
    assert 0.4321 <= history.bisect(lambda value: value >= 0.4321, 0.0, 1.0) <= 0.4331
    with pytest.raises(history.HistoryError, match="no bracket"):
        history.bisect(lambda value: value >= 2.0, 0.0, 1.0)


@pytest.mark.parametrize("row", ["sedff_t1_1:history:ss/nokit fails by far", "sedff_t1_1:history:ss/ck_q_fall_held",
                                 "sedff_t1_1:history:ss/ck_q_fall_held too short"])
def test_pending_row_that_names_no_case_or_reason_fails(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(f"# rows\n{row}\n")
    with pytest.raises(history.HistoryError, match="names no history case"):
        history.listed_misses("history", history.CASES, pending)


def test_pending_rows_of_a_kind_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("sedff_t1_1:history:ss/ck_high_pulse one two three\nsedff_t1_1:retention:ss/x other kind\n")
    assert history.listed_misses("history", history.CASES, pending) == {"sedff_t1_1:ss/ck_high_pulse": "one two three"}
    with pytest.raises(history.HistoryError, match="not found"):
        history.listed_misses("history", history.CASES, tmp_path / "none")


@pytest.mark.parametrize("passed, listed, reason", [(False, True, "known"), (True, False, None), (False, False, None)])
def test_listed_reason(passed, listed, reason):
    misses = {"sedff_t1_1:ss/ck_high_pulse": "known"} if listed else {}
    result = {"case": "sedff_t1_1:ss/ck_high_pulse", "passed": passed}
    assert history.listed_reason(result, misses) == reason


def test_listed_case_that_passes_fails():
    with pytest.raises(history.HistoryError, match="pending row must be removed"):
        history.listed_reason({"case": "sedff_t1_1:ss/ck_high_pulse", "passed": True},
                              {"sedff_t1_1:ss/ck_high_pulse": "known"})


def clock_library(tmp_path, delays: dict):
    """Made-up Liberty whose CK arcs give each output one delay and one transition (ns) at every point."""
    pins = ""
    for pin, (delay, transition) in delays.items():
        tables = "".join(f'        {kind} (t) {{\n          index_1 ("0.0186, 0.5");\n          index_2 ("0.0234, 0.1");\n'
                         f'          values ("{value}, {value}", "{value}, {value}");\n        }}\n'
                         for kind, value in (("cell_rise", delay), ("cell_fall", delay),
                                             ("rise_transition", transition), ("fall_transition", transition)))
        pins += (f'    pin ({pin}) {{\n      timing () {{\n        related_pin : "CK";\n'
                 f'        timing_type : rising_edge;\n{tables}      }}\n    }}\n')
    path = tmp_path / "clock.lib"
    path.write_text(f"library (nokit) {{\n  cell (c) {{\n{pins}  }}\n}}\n")
    return history.cell_group(path, "c")[1]


@pytest.mark.parametrize("slow", ["Q", "SCO_NDH"])
def test_settle_is_four_delays_and_five_transitions_of_the_slowest_arc(tmp_path, slow):
    delays = {pin: (0.1, 0.05) for pin in ("Q", "SCO_PDH", "SCO_NDH")} | {slow: (0.6, 0.2)}
    assert history.settle_ns(clock_library(tmp_path, delays), 0.0186, 0.0234) == pytest.approx(4 * 0.6 + 5 * 0.2)
    fast = {pin: (0.1, 0.05) for pin in ("Q", "SCO_PDH", "SCO_NDH")}
    assert history.settle_ns(clock_library(tmp_path, fast), 0.0186, 0.0234) == 2.0


def test_settle_without_an_output_arc_fails(tmp_path):
    with pytest.raises(history.HistoryError, match="no pin SCO_NDH"):
        history.settle_ns(clock_library(tmp_path, {"Q": (0.1, 0.05), "SCO_PDH": (0.1, 0.05)}), 0.0186, 0.0234)


def test_release_refuses_a_turn_before_the_shift(tmp_path):
    cell = clock_library(tmp_path, {pin: (0.1, 0.05) for pin in ("Q", "SCO_PDH", "SCO_NDH")})
    corner = history.load_corners()["tt"]
    with pytest.raises(history.HistoryError, match="cannot turn"):
        history.release_late_data(corner, Path("unused.spice"), tmp_path, cell, 6.0)


@pytest.mark.parametrize("found, passed", [
    ({"q_a": 0.1099, "sco_pdh_b": 0.0}, True),
    ({"q_a": 0.1101, "sco_pdh_b": 0.0}, False),
    ({"q_a": None, "sco_pdh_b": 0.0}, False),
    ({"q_a": 0.1, "sco_pdh_b": 0.1199}, True),
    ({"q_a": 0.1, "sco_pdh_b": 0.1201}, False),
])
def test_two_copies_judged_against_delay_and_glitch(found, passed):
    # q_a switches with a 100 ps reference; sco_pdh_b stays, 10 % of 1.2 V
    corner = history.load_corners()["tt"]
    assert history.judged(found, {"q_a": 0.1}, corner) is passed


def test_unknown_case_fails():
    with pytest.raises(history.HistoryError, match="unknown case"):
        history.run_case("sehlat_1:tt/nokit")


# ------------------------------------------------------------------------
# Cases on the extracted netlists and the built Liberty
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Every case, run eight at a time."""
    for library in history.LIBRARIES.values():
        if not library.is_file():
            pytest.fail(f"{library} missing: run make first")
    build = tmp_path_factory.mktemp("history")
    found = run_pool(lambda name: history.run_case(name, build=build), list(history.CASES), 8)
    return dict(zip(history.CASES, found))


@pytest.mark.parametrize("name", list(history.CASES))
def test_case_against_the_liberty(name, results):
    result = results[name]
    print(history.line(result))
    reason = history.listed_reason(result, history.listed_misses("history", history.CASES))
    if reason:
        pytest.xfail(f"listed miss: {reason}")
    assert result["passed"], history.line(result)
