# ------------------------------------------------------------------------
# test_verilog_writer.py  Verilog writer on small made-up Liberty
# ------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from damage import cut_short, drop_hold_fall

ROOT   = Path(__file__).resolve().parents[1]
WRITER = ROOT / "char" / "verilog.py"
CASES  = ROOT / "tests" / "cases"
TYP    = CASES / "sehlat_1_typ.lib"
SLOW   = CASES / "sehlat_1_slow.lib"

spec = importlib.util.spec_from_file_location("verilog_writer", WRITER)
verilog_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_writer)

TABLE = (CASES / "sehlat_1_cells.toml").read_text()

BENCH = """\
`timescale 1ns/1ps
module bench;
	reg D, GATE;
	wire Q;
	sehlat_1 latch (.D(D), .GATE(GATE), .Q(Q));
	initial begin
		GATE = 1; D = 0; #5 $write("%b", Q);
		D = 1;           #5 $write("%b", Q);
		GATE = 0;        #5 D = 0;
		                 #5 $write("%b", Q);
		GATE = 1'bx;     #5 $write("%b", Q);
		GATE = 1;        #5 GATE = 0;
		                 #5 $write("%b", Q);
		GATE = 1'bx;     #5 $write("%b", Q);
		D = 1;           #5 $write("%b", Q);
		$display;
	end
endmodule
"""


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
@pytest.fixture
def table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(TABLE)
    return path


def run(tmp_path, table, *libs, out=None):
    out = out or tmp_path / "out" / "sehlat_1.v"
    command = [sys.executable, str(WRITER), "--cell", "sehlat_1", "--table", str(table), "--out", str(out)]
    for lib in libs:
        command += ["--lib", str(lib)]
    return subprocess.run(command, capture_output=True, text=True), out


def write(tmp_path, text, name="edited.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def specify(path):
    """{path or check: its values} from the specify block of a model."""
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if match := re.fullmatch(r"\((.+)\) = \((\S+), (\S+)\);", line):
            found[match.group(1)] = (match.group(2), match.group(3))
        elif match := re.fullmatch(r"\$setuphold \(negedge GATE, (\w+) D, (\S+), (\S+), notifier\);", line):
            found[f"setuphold {match.group(1)} D"] = (match.group(2), match.group(3))
        elif match := re.fullmatch(r"\$width \((\w+) GATE, (\S+), 0, notifier\);", line):
            found[f"width {match.group(1)} GATE"] = (match.group(2),)
    return found


def model(tmp_path, table, *libs):
    result, out = run(tmp_path, table, *libs)
    assert result.returncode == 0, result.stderr
    return out


# ------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------
def test_delays_take_rise_and_fall_of_each_arc(tmp_path, table):
    found = specify(model(tmp_path, table, TYP))
    assert found["D => Q"] == ("0.123:0.123:0.123", "0.223:0.223:0.223")
    assert found["posedge GATE => (Q : D)"] == ("0.323:0.323:0.323", "0.423:0.423:0.423")


def test_setup_hold_and_width_take_their_tables(tmp_path, table):
    found = specify(model(tmp_path, table, TYP))
    assert found["setuphold posedge D"] == ("0.521:0.521:0.521", "-0.721:-0.721:-0.721")
    assert found["setuphold negedge D"] == ("0.621:0.621:0.621", "0.821:0.821:0.821")
    assert found["width posedge GATE"] == ("0.92:0.92:0.92",)
    assert "width negedge GATE" not in found


def test_low_pulse_width_adds_a_negedge_check(tmp_path, table):
    text = TYP.read_text().replace('values ("0.91, 0.92, 0.93");\n        }',
                                   'values ("0.91, 0.92, 0.93");\n        }\n'
                                   '        fall_constraint (width_3) {\n'
                                   '          values ("0.94, 0.95, 0.96");\n        }')
    found = specify(model(tmp_path, table, write(tmp_path, text)))
    assert found["width posedge GATE"] == ("0.92:0.92:0.92",)
    assert found["width negedge GATE"] == ("0.95:0.95:0.95",)


@pytest.mark.parametrize("points, index", [
    ([0.02, 0.09, 0.5], 1),
    ([0.02, 0.12, 0.5], 1),
    ([0.5, 0.12, 0.02], 1),
    ([0.08, 0.3], 0),
    ([0.3, 0.08], 1),
    ([0.0, 0.2], 0),
])
def test_nearest_grid_point(points, index):
    assert verilog_writer.nearest(points, 0.1) == index


def test_grid_point_follows_the_template_variables(tmp_path, table):
    text = TYP.read_text().replace(
        "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    found = specify(model(tmp_path, table, write(tmp_path, text)))
    assert found["D => Q"] == ("0.113:0.113:0.113", "0.213:0.213:0.213")


def test_least_first_and_greatest_over_libraries(tmp_path, table):
    found = specify(model(tmp_path, table, TYP, SLOW))
    assert found["D => Q"] == ("0.123:0.123:1.123", "0.223:0.223:1.223")
    assert found["setuphold posedge D"] == ("0.521:0.521:1.521", "-1.721:-0.721:-0.721")
    assert found["width posedge GATE"] == ("0.92:0.92:1.92",)

    found = specify(model(tmp_path, table, SLOW, TYP))
    assert found["D => Q"] == ("0.123:1.123:1.123", "0.223:1.223:1.223")
    assert found["setuphold posedge D"] == ("0.521:1.521:1.521", "-1.721:-1.721:-0.721")
    assert found["width posedge GATE"] == ("0.92:1.92:1.92",)


# ------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------
@pytest.mark.parametrize("edit, message", [
    (cut_short, "the file ends early"),
    (drop_hold_fall, "hold_falling arc from GATE to D of sehlat_1 has no fall_constraint table"),
    (lambda text: text.replace("cell (sehlat_1)", "cell (sehlatn_1)"), "cell sehlat_1 is not in the library"),
    (lambda text: text.replace("rising_edge", "falling_edge"), "an arc the writer does not know"),
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit is '1ps'"),
])
def test_bad_library_fails_and_writes_nothing(tmp_path, table, edit, message):
    result, out = run(tmp_path, table, write(tmp_path, edit(TYP.read_text())))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir())


def test_garbled_file_fails_at_its_line(tmp_path, table):
    result, out = run(tmp_path, table, CASES / "sehlat_1_garbled.lib")
    assert result.returncode != 0
    assert "sehlat_1_garbled.lib:10: expected ':' or '(' after timing_type" in result.stderr
    assert not out.exists()


def test_failure_keeps_the_previous_model(tmp_path, table):
    out = tmp_path / "sehlat_1.v"
    out.write_text("previous\n")
    result, _ = run(tmp_path, table, TYP, CASES / "sehlat_1_garbled.lib", out=out)
    assert result.returncode != 0
    assert out.read_text() == "previous\n"
    assert [path.name for path in tmp_path.iterdir() if path.suffix != ".toml"] == ["sehlat_1.v"]


def test_missing_table_entry_fails(tmp_path):
    other = write(tmp_path, TABLE.replace("[sehlat_1]", "[sehlatn_1]"), "cells.toml")
    result, _ = run(tmp_path, other, TYP)
    assert result.returncode != 0
    assert "has no entry [sehlat_1]" in result.stderr


# ------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------
def test_header_names_writer_and_libraries(tmp_path, table):
    lines = model(tmp_path, table, TYP, SLOW).read_text().splitlines()
    assert lines[0] == f"// Generated by char/verilog.py from {TYP} and {SLOW}."
    assert "Do not edit" in lines[1]


def test_ports_follow_the_table_without_supplies(tmp_path):
    reordered = write(tmp_path, TABLE.replace('["D", "GATE", "Q", "VDD", "VSS"]', '["VDD", "Q", "D", "VSS", "GATE"]'),
                      "cells.toml")
    text = model(tmp_path, reordered, TYP).read_text()
    assert "module sehlat_1 (Q, D, GATE);" in text
    assert "\tinput D, GATE;\n\toutput Q;\n" in text


def test_model_compiles_and_latches(tmp_path, table):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    out = model(tmp_path, table, TYP, SLOW)
    bench = write(tmp_path, BENCH, "bench.v")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(out), str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    simulated = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stderr
    assert simulated.stdout.split()[0] == "011x00x"
