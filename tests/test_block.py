# ------------------------------------------------------------------------
# test_block.py  The routed block uses every library cell; its report
# ------------------------------------------------------------------------

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures" / "block"
CONFIG   = ROOT / "signoff" / "sehcells.toml"
BLOCK    = ROOT / "block" / "sehblock.v"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


census = load("census")
report = load("report")


def module_with(counts):
    """A structural module with `counts[cell]` instances of each cell."""
    lines = ["module t (input wire a, output wire y);", "    wire n;"]
    for cell, count in counts.items():
        lines += [f"    {cell} {cell}_{i} (.D(a), .GATE(a), .Q(n));" for i in range(count)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# The block itself
# ------------------------------------------------------------------------
def test_every_library_cell_in_block():
    cells = census.library_cells(CONFIG)
    counts = census.count_instances(BLOCK.read_text(), str(BLOCK))
    assert census.short_cells(cells, counts) == {}


def test_command_passes_on_block():
    assert census.main(["--config", str(CONFIG), "--verilog", str(BLOCK)]) == 0


# ------------------------------------------------------------------------
# Census limits and failures
# ------------------------------------------------------------------------
def test_seven_instances_short_eight_enough():
    limit = census.MIN_INSTANCES
    counts = census.count_instances(module_with({"cell_a": limit - 1, "cell_b": limit}))
    assert census.short_cells(["cell_a", "cell_b"], counts) == {"cell_a": limit - 1}
    counts = census.count_instances(module_with({"cell_b": limit - 1, "cell_a": limit}))
    assert census.short_cells(["cell_a", "cell_b"], counts) == {"cell_b": limit - 1}


def test_missing_cell_is_short():
    counts = census.count_instances(module_with({"sehlat_1": 16}))
    assert census.short_cells(["sehlat_1", "sedff_t1_1"], counts) == {"sedff_t1_1": 0}


def test_new_library_cell_fails_command(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\ncells = ["sehlat_1", "sedff_t1_1", "sedff_p2_1"]\n')
    assert census.main(["--config", str(config), "--verilog", str(BLOCK)]) == 1


def test_comments_are_not_counted():
    text = module_with({"sehlat_1": 8}).replace(
        "endmodule", "    // sehlat_1 extra (.D(a), .GATE(a), .Q(n));\nendmodule")
    assert census.count_instances(text)["sehlat_1"] == 8


@pytest.mark.parametrize("case", ["block_two_modules.v", "block_generate.v"])
def test_unreadable_verilog_fails(case):
    path = CASES / case
    with pytest.raises(census.CensusError):
        census.count_instances(path.read_text(), str(path))


def test_empty_module_fails():
    with pytest.raises(census.CensusError):
        census.count_instances("module e (input wire a);\n    wire b;\nendmodule\n")


def test_missing_files_fail(tmp_path):
    assert census.main(["--config", str(tmp_path / "none.toml"), "--verilog", str(BLOCK)]) == 1
    assert census.main(["--config", str(CONFIG), "--verilog", str(tmp_path / "none.v")]) == 1


def test_config_without_cells_fails(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\nlayout = "x"\n')
    with pytest.raises(census.CensusError):
        census.library_cells(config)


# ------------------------------------------------------------------------
# Report of the flow's figures
# ------------------------------------------------------------------------
def work_folder(tmp_path, wall="103 4"):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "sehblock" / "base"
    logs.mkdir(parents=True)
    for name in ("6_report.json", "5_2_route.json"):
        shutil.copy(FIXTURES / name, logs / name)
    (tmp_path / "wall_seconds").write_text(wall + "\n")
    return tmp_path, logs


def test_report_reads_fixture(tmp_path):
    work, _ = work_folder(tmp_path)
    table = dict(report.rows(work, "sehblock", "ihp-sg13g2"))
    assert table["sequential cells"] == "16"
    assert table["routed wirelength, um"] == "725"
    assert table["flow wall time on 4 cores, s"] == "103"


def test_utilisation_against_hand_calculation(tmp_path):
    # Utilisation is the cell area over the core area, as a percentage.
    work, logs = work_folder(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    hand = 100.0 * (metrics["finish__design__instance__area"]
                    / metrics["finish__design__core__area"])
    table = dict(report.rows(work, "sehblock", "ihp-sg13g2"))
    assert float(table["utilisation, %"]) == pytest.approx(hand, abs=0.05)


@pytest.mark.parametrize("damage", ["missing_key", "not_number", "garbled", "missing_file"])
def test_report_damaged_metrics_fail(tmp_path, damage):
    work, logs = work_folder(tmp_path)
    path = logs / "6_report.json"
    metrics = json.loads(path.read_text())
    if damage == "missing_key":
        del metrics["finish__design__core__area"]
        path.write_text(json.dumps(metrics))
    elif damage == "not_number":
        metrics["finish__design__core__area"] = "N/A"
        path.write_text(json.dumps(metrics))
    elif damage == "garbled":
        path.write_text(path.read_text()[:100])
    else:
        path.unlink()
    with pytest.raises(report.ReportError):
        report.rows(work, "sehblock", "ihp-sg13g2")


@pytest.mark.parametrize("wall", ["", "103", "1m43s 4", "103 4 extra"])
def test_report_garbled_wall_time_fails(tmp_path, wall):
    work, _ = work_folder(tmp_path, wall)
    with pytest.raises(report.ReportError):
        report.rows(work, "sehblock", "ihp-sg13g2")
