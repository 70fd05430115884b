# ------------------------------------------------------------------------
# test_cold.py  Slow Liberty against slow devices at 25 C
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import cold  # noqa: E402
import history  # noqa: E402


def test_cold_corner_is_the_slow_one_at_25_c():
    corner = cold.cold_corner()
    slow = cold.load_corners()["ss"]
    assert (corner.section, corner.vdd, corner.temp) == (slow.section, slow.vdd, 25.0)
    assert slow.temp == 125


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(history.HistoryError, match="not found"):
        cold.run_cases(netlists=tmp_path)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if not cold.LIBRARIES["ss"].is_file():
        pytest.fail(f"{cold.LIBRARIES['ss']} missing: run make first")
    found = cold.run_cases(build=tmp_path_factory.mktemp("cold"))
    return {result["case"]: result for result in found}


@pytest.mark.parametrize("name", list(cold.CASES))
def test_case_against_the_slow_liberty(name, results):
    result = results[name]
    print(history.line(result))
    reason = history.listed_reason(result, history.listed_misses("cold", cold.CASES))
    if reason:
        pytest.xfail(f"listed miss: {reason}")
    assert result["passed"], history.line(result)
