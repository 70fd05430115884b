# ------------------------------------------------------------------------
# test_probe_restore_gate.py  Restore pair gate probe
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import probe_restore_gate as probe  # noqa: E402

TT   = bench.load_corners()["tt"]
HALF = TT.vdd / 2


def device_lines(deck: str) -> dict:
    """(drain, gate, source, width) of every x device in a deck, by upper-case name."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and len(words) >= 7:
            found[words[0][1:].upper()] = (words[1], words[2], words[3], words[6])
    return found


def held_values(stored: int, vdd: float = TT.vdd) -> dict:
    dh, q = (1 - stored) * vdd, stored * vdd
    return {"start_dh": dh, "start_q": q, "end_dh": dh, "end_q": q}


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

@pytest.mark.parametrize("variant, gate", [("qs_gated", "qs"), ("qr_gated", "qr")])
def test_pair_gates_follow_variant(variant, gate):
    runs = probe.gate_runs(TT, (variant,))
    assert [run.case for run in runs] == ["stored1_ndh_100fc", "stored0_pdh_100fc"]
    for run in runs:
        devices = device_lines(run.deck)
        assert devices["P10"] == ("n1011", "ndh", "vdd", "w=0.15u")
        assert devices["P11"] == ("ds", gate, "n1011", "w=0.15u")
        assert devices["N11"] == ("ds", gate, "n1110", "w=0.15u")
        assert devices["N10"] == ("n1110", "pdh", "vss", "w=0.15u")
        if variant == "qr_gated":
            assert devices["PR"] == ("qr", "ds", "vdd", "w=0.74u")
            assert devices["NR"] == ("qr", "ds", "vss", "w=0.50u")
        else:
            assert "PR" not in devices and "NR" not in devices
            assert " qr " not in run.deck and "v(qr)" not in run.deck


def test_slave_held_with_split_closed():
    deck = probe.gate_runs(TT, ("qr_gated",))[0].deck
    for source, level in (("vck", "0"), ("vckb", "1.2"), ("vcnf", "0"), ("vcnfb", "1.2"), ("vd", "0")):
        assert next(line for line in deck.splitlines() if line.startswith(source + " ")).split()[-1] == level
    devices = device_lines(deck)
    assert devices["P2"][:3] == ("n23", "ndh", "qs") and devices["N2"][:3] == ("n32", "pdh", "qs")
    assert devices["PS"][:2] == ("qs", "ds") and devices["NS"][:2] == ("qs", "ds")
    assert ".ic v(ds)=0 v(dh)=0" in deck


def test_strike_direction_and_charge():
    ndh, pdh = probe.gate_runs(TT, ("qs_gated",))
    assert "istrike ndh 0 exp(" in ndh.deck
    assert "istrike 0 pdh exp(" in pdh.deck
    for run in (ndh, pdh):
        peak = float(run.deck.split("exp(0 ")[1].split()[0])
        assert peak * (probe.COLLECTION - probe.TRACK) == pytest.approx(100e-15)


def test_unknown_variant_fails():
    with pytest.raises(bench.BenchError, match="variant"):
        probe.gate_runs(TT, ("dh_gated",))


# ------------------------------------------------------------------------
# Upset judgement
# ------------------------------------------------------------------------

@pytest.mark.parametrize("stored", [0, 1])
def test_upset_just_past_half_supply(stored):
    toward_upset = 1 if stored else -1
    assert probe.outcome(stored, held_values(stored), TT.vdd) == "held"
    for node, sign in (("end_dh", toward_upset), ("end_q", -toward_upset)):
        measured = held_values(stored)
        measured[node] = HALF - sign * 1e-3
        assert probe.outcome(stored, measured, TT.vdd) == "held", node
        measured[node] = HALF + sign * 1e-3
        assert probe.outcome(stored, measured, TT.vdd) == "upset", node


@pytest.mark.parametrize("stored", [0, 1])
def test_wrong_state_at_strike_is_unsettled(stored):
    measured = held_values(stored)
    measured["start_q"] = (1 - stored) * TT.vdd
    assert probe.outcome(stored, measured, TT.vdd) == "unsettled"


# ------------------------------------------------------------------------
# Garbled and missing measurements
# ------------------------------------------------------------------------

def ngspice_text(values: dict) -> str:
    return "\n".join(f"{name:<20}=  {value}" for name, value in values.items()) + "\n"


def test_garbled_or_missing_measurement_fails():
    run = probe.gate_runs(TT, ("qr_gated",))[0]
    values = {name: "1.2e-01" for name in run.measures}
    assert set(bench.parse_measurements(ngspice_text(values), run.measures)) == set(run.measures)

    garbled = values | {"end_dh": "1.2e-9.3"}
    with pytest.raises(bench.BenchError, match="end_dh"):
        bench.parse_measurements(ngspice_text(garbled), run.measures)
    missing = {name: value for name, value in values.items() if name != "low_qr"}
    with pytest.raises(bench.BenchError, match="low_qr"):
        bench.parse_measurements(ngspice_text(missing), run.measures)
    with pytest.raises(bench.BenchError):
        probe.outcome(1, held_values(1) | {"end_q": float("nan")}, TT.vdd)


def test_probe_exits_nonzero_on_garbled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "ngspice", lambda folder, deck, *rest: "end_dh = 1.2e-9.3\n")
    assert probe.main(["--corner", "tt", "--build", str(tmp_path)]) != 0
    assert "end_dh" in capsys.readouterr().err
    assert not (tmp_path / "probe_restore_gate" / "summary_tt.txt").exists()


def test_summary_marks_missing_qr():
    runs = probe.gate_runs(TT, ("qs_gated",), (("NDH", 1),))
    measured = held_values(1) | {f"{kind}_{node}": 0.5 for node in probe.watched("qs_gated")
                                 for kind in ("low", "high")}
    lines = probe.summary(runs, [measured], TT)
    assert lines[1].split()[:4] == ["qs_gated", "1", "NDH", "100"]
    assert lines[1].split()[-3:] == ["-", "-", "held"]


# ------------------------------------------------------------------------
# Decisive case on ngspice
# ------------------------------------------------------------------------
# A case that misses its expected outcome stays in, listed on
# signoff/pending as probe_restore_gate:CORNER/VARIANT_CASE. A listed case
# must still miss, so that its row is removed once it passes.
PENDING = ROOT / "signoff" / "pending"


def pending_reason(key: str, path: Path = PENDING) -> str | None:
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) == 2 else ""
    return None


def test_pending_reason_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nprobe_restore_gate:tt/qr_gated_stored1_ndh_100fc  upsets at 80 to 85 fC\n")
    assert pending_reason("probe_restore_gate:tt/qr_gated_stored1_ndh_100fc", path) == "upsets at 80 to 85 fC"
    assert pending_reason("probe_restore_gate:ss/qr_gated_stored1_ndh_100fc", path) is None


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("variant, expected", [("qs_gated", "upset"), ("qr_gated", "held")])
def test_ndh_strike(corner, variant, expected, tmp_path):
    settings = bench.load_corners()[corner]
    runs = probe.gate_runs(settings, (variant,), (("NDH", 1),))
    measured = bench.execute(runs[0], tmp_path)
    result = probe.outcome(1, measured, settings.vdd)
    report = "\n".join(probe.table(runs, [measured], settings.vdd))

    key = f"probe_restore_gate:{corner}/{variant}_{runs[0].case}"
    reason = pending_reason(key)
    if reason is not None:
        assert result != expected, f"{key} now gives {expected}, and its pending row must be removed"
        pytest.xfail(f"{key} known miss: {reason}\n{report}")
    assert result == expected, report
