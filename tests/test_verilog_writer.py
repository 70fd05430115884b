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
FLOP_TYP  = CASES / "sedff_t1_1_typ.lib"
FLOP_SLOW = CASES / "sedff_t1_1_slow.lib"

spec = importlib.util.spec_from_file_location("verilog_writer", WRITER)
verilog_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_writer)

TABLE = (CASES / "sehlat_1_cells.toml").read_text()
FLOP_TABLE = (CASES / "sedff_t1_1_cells.toml").read_text()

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


def run(tmp_path, table, *libs, out=None, cell="sehlat_1"):
    out = out or tmp_path / "out" / f"{cell}.v"
    command = [sys.executable, str(WRITER), "--cell", cell, "--table", str(table), "--out", str(out)]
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


def model(tmp_path, table, *libs, cell="sehlat_1"):
    result, out = run(tmp_path, table, *libs, cell=cell)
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


# ------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------
@pytest.mark.parametrize("function, verilog", [
    ("(SE & SCI_PDH) | (!SE & D)", "(SE & SCI_PDH) | (~SE & D)"),
    ("(SCE*SCD)+(!SCE*D)", "(SCE & SCD) | (~SCE & D)"),
    ("A B + C'", "(A & B) | ~C"),
    ("A ^ B & C", "(A ^ B) & C"),
    ("A & B ^ C", "A & (B ^ C)"),
    ("!(A | B) & 1", "~(A | B) & 1'b1"),
    ("(SE ^ SEB) & !(SCI_PDH ^ SCI_NDH)", "(SE ^ SEB) & ~(SCI_PDH ^ SCI_NDH)"),
])
def test_function_in_verilog(function, verilog):
    assert verilog_writer.verilog_of(verilog_writer.read_function(function, "test")) == verilog


@pytest.mark.parametrize("function, message", [
    ("", "is empty"),
    ("(SE & D", "never closed"),
    ("SE &", "ends where a pin belongs"),
    ("SE $ D", "'$' where an operator or the end belongs"),
    ("SE & $", "'$' where a pin belongs"),
    ("SE D)", "')' where an operator or the end belongs"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(verilog_writer.WriterError, match=re.escape(message)):
        verilog_writer.read_function(function, "test")


@pytest.mark.parametrize("function, roles", [
    ("(SE & SCI_PDH) | (!SE & D)", {"select": "SE", "scan": "SCI_PDH", "data": "D"}),
    ("(!SE & D) | (SCI_PDH & SE)", {"select": "SE", "scan": "SCI_PDH", "data": "D"}),
    ("(SCE*SCD)+(!SCE*D)", {"select": "SCE", "scan": "SCD", "data": "D"}),
    ("D", {"data": "D"}),
    ("SE & D", None),
    ("(SE & SE) | (!SE & D)", None),
    ("(SE & SCI_PDH) | (SEB & D)", None),
])
def test_scan_multiplexer_roles(function, roles):
    assert verilog_writer.mux_roles(verilog_writer.read_function(function, "test")) == roles


# ------------------------------------------------------------------------
# Flip-flop
# ------------------------------------------------------------------------
@pytest.fixture
def flop_table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(FLOP_TABLE)
    return path


def flop_specify(path):
    """{path or check: its values} from the specify block of a flip-flop model."""
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if match := re.fullmatch(r"\((\w+ \w+) => \((\w+) : \w+\)\) = \((\S+), (\S+)\);", line):
            found[f"{match.group(1)} {match.group(2)}"] = (match.group(3), match.group(4))
        elif match := re.fullmatch(r"\$(\w+) \((.*)\);", line):
            args = match.group(2).split(", ")
            events = [arg for arg in args if arg.startswith(("posedge ", "negedge "))]
            values = tuple(arg for arg in args if arg not in events and arg != "0" and "notifier" not in arg)
            found[" ".join([match.group(1)] + events)] = values + (args[-1],)
    return found


def flop_model(tmp_path, table, *libs):
    return model(tmp_path, table, *libs, cell="sedff_t1_1")


def test_flipflop_delays_take_each_arc(tmp_path, flop_table):
    found = flop_specify(flop_model(tmp_path, flop_table, FLOP_TYP))
    # 0.1 ns and 0.02 pF are nearest row 1 and column 1, base + 0.12.
    assert found["posedge CK Q"] == ("0.48:0.48:0.48", "0.45:0.45:0.45")
    assert found["posedge CK SCO_PDH"] == ("0.42:0.42:0.42", "0.4:0.4:0.4")
    assert found["posedge CK SCO_NDH"] == ("0.43:0.43:0.43", "0.41:0.41:0.41")
    assert found["negedge CNF Q"] == ("0.32:0.32:0.32", "0.3:0.3:0.3")
    assert len([key for key in found if key.startswith(("posedge", "negedge"))]) == 4


def test_flipflop_checks_take_their_tables(tmp_path, flop_table):
    found = flop_specify(flop_model(tmp_path, flop_table, FLOP_TYP))
    assert found["setuphold posedge CK posedge D"] == ("0.12:0.12:0.12", "-0.09:-0.09:-0.09", "notifier")
    assert found["setuphold posedge CK negedge D"] == ("0.16:0.16:0.16", "-0.06:-0.06:-0.06", "notifier")
    assert found["setuphold posedge CK negedge SCI_NDH"] == ("0.13:0.13:0.13", "-0.05:-0.05:-0.05", "notifier")
    assert found["setuphold posedge CK posedge CNF"] == ("0.08:0.08:0.08", "0.02:0.02:0.02", "notifier_L")
    assert found["width posedge CK"] == ("0.12:0.12:0.12", "notifier")
    assert found["width negedge CK"] == ("0.15:0.15:0.15", "notifier")
    assert sum(key.startswith("setuphold") for key in found) == 12


def test_flipflop_least_first_and_greatest_over_libraries(tmp_path, flop_table):
    found = flop_specify(flop_model(tmp_path, flop_table, FLOP_TYP, FLOP_SLOW))
    assert found["posedge CK Q"] == ("0.48:0.48:0.68", "0.45:0.45:0.64")
    assert found["setuphold posedge CK posedge D"] == ("0.12:0.12:0.19", "-0.14:-0.09:-0.09", "notifier")
    assert found["setuphold posedge CK negedge D"] == ("0.16:0.16:0.25", "-0.06:-0.06:-0.04", "notifier")

    found = flop_specify(flop_model(tmp_path, flop_table, FLOP_SLOW, FLOP_TYP))
    assert found["posedge CK Q"] == ("0.48:0.68:0.68", "0.45:0.64:0.64")
    assert found["setuphold posedge CK posedge D"] == ("0.12:0.19:0.19", "-0.14:-0.14:-0.09", "notifier")
    assert found["setuphold posedge CK negedge D"] == ("0.16:0.25:0.25", "-0.06:-0.04:-0.04", "notifier")


def pin_block(text, pin):
    start = text.index(f"    pin ({pin}) {{")
    return start, text.index("\n    }\n", start) + 1


def drop_timing(text, pin, kind, table=None):
    """text without one timing group of a pin, or without one table of it."""
    start, end = pin_block(text, pin)
    arc = text.index(f"timing_type : {kind};", start, end)
    if table is None:
        first, last = text.rindex("      timing () {", start, arc), text.index("\n      }\n", arc) + 9
    else:
        first = text.index(f"        {table} (", arc)
        last = text.index("\n        }\n", first) + 11
    return text[:first] + text[last:]


def test_constraint_pins_beyond_the_next_state_are_optional(tmp_path, flop_table):
    text = FLOP_TYP.read_text()
    for kind in ("setup_rising", "hold_rising"):
        text = drop_timing(text, "CNF", kind)
    text = drop_timing(text, "SEB", "hold_rising")
    text = drop_timing(text, "SCI_NDH", "setup_rising", "fall_constraint")
    out = flop_model(tmp_path, flop_table, write(tmp_path, text))
    found = flop_specify(out)

    assert not any("CNF" in key for key in found if not key.endswith(" Q"))
    assert "notifier_L" not in out.read_text()
    assert found["setup posedge SEB posedge CK"] == ("0.19:0.19:0.19", "notifier")
    assert "setuphold posedge CK posedge SEB" not in found
    assert found["hold posedge CK negedge SCI_NDH"] == ("-0.05:-0.05:-0.05", "notifier")
    assert found["setuphold posedge CK posedge SCI_NDH"] == ("0.15:0.15:0.15", "-0.04:-0.04:-0.04", "notifier")


def test_legal_rule_from_the_cell_table(tmp_path):
    table = write(tmp_path, FLOP_TABLE.replace('kind      = "flipflop"\n',
                                               'kind      = "flipflop"\nlegal     = "SE ^ SEB"\n'), "cells.toml")
    assert "\tassign int_legal = SE ^ SEB;\n" in flop_model(tmp_path, table, FLOP_TYP).read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("timing_type : hold_rising;")], "the file ends early"),
    (lambda text: drop_timing(text, "D", "hold_rising", "fall_constraint"),
     "the hold_rising arc from CK to D of sedff_t1_1 has no fall_constraint table"),
    (lambda text: drop_timing(text, "SE", "setup_rising"), "sedff_t1_1 has no setup_rising arc from CK to SE"),
    (lambda text: drop_timing(text, "Q", "falling_edge"), "sedff_t1_1 has no falling_edge arc from CNF to Q"),
    (lambda text: drop_timing(text, "SCO_PDH", "rising_edge", "cell_fall"),
     "the rising_edge arc from CK to SCO_PDH of sedff_t1_1 has no cell_fall table"),
    (lambda text: text.replace("timing_type : falling_edge;", "timing_type : rising_edge;"),
     "an arc the writer does not know: rising_edge from CNF to Q"),
    (lambda text: text.replace("timing_type : falling_edge;", 'timing_type : falling_edge;\n        when : "SE";'),
     "an arc the writer does not know: falling_edge from CNF to Q, conditional"),
    (lambda text: text.replace('clocked_on : "CK";', 'clocked_on : "CK";\n      clear : "CNF";'),
     "the ff of sedff_t1_1 has clear, which the writer does not know"),
    (lambda text: text.replace('"(SE & SCI_PDH) | (!SE & D)"', '"(SE & SCI_PDH) | (!SE & DX)"'),
     "next_state of sedff_t1_1 names DX, which is not an input"),
    (lambda text: text.replace('"(SE & SCI_PDH) | (!SE & D)"', '"(SE & SCI_PDH | (!SE & D)"'),
     "never closed"),
    (lambda text: text.replace('enable : "!CNF";', 'enable : "CK & !CNF";'),
     "needs an input other than CK, or its complement"),
    (lambda text: text.replace('data_in : "IQ";', 'data_in : "D";'), "must take data_in 'IQ'"),
    (lambda text: text.replace('function : "IL";', 'function : "ILN";'), "output Q of sedff_t1_1 has function 'ILN'"),
])
def test_bad_flipflop_library_fails_and_writes_nothing(tmp_path, flop_table, edit, message):
    result, out = run(tmp_path, flop_table, write(tmp_path, edit(FLOP_TYP.read_text())), cell="sedff_t1_1")
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir())


def test_corners_with_another_function_fail(tmp_path, flop_table):
    slow = write(tmp_path, FLOP_SLOW.read_text().replace("(SE & SCI_PDH)", "(SE & SCI_NDH)"))
    result, _ = run(tmp_path, flop_table, FLOP_TYP, slow, cell="sedff_t1_1")
    assert result.returncode != 0
    assert "sedff_t1_1 differs in pins or function from" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"flipflop"', '"latch"'), "has kind 'latch', but its Liberty describes a flipflop"),
    (lambda text: text.replace('kind      = "flipflop"\n', 'kind      = "flipflop"\nlegal     = "SE ^ SX"\n'),
     "legal names SX, which is not an input of sedff_t1_1"),
    (lambda text: text.replace('kind      = "flipflop"\n', 'kind      = "flipflop"\nlegal     = "SE ^"\n'),
     "ends where a pin belongs"),
])
def test_bad_flipflop_table_fails(tmp_path, edit, message):
    table = write(tmp_path, edit(FLOP_TABLE), "cells.toml")
    result, _ = run(tmp_path, table, FLOP_TYP, cell="sedff_t1_1")
    assert result.returncode != 0
    assert message in result.stderr


# Q rises 0.48 ns after CK and 0.32 ns after CNF at the typical corner,
# and the scan outputs 0.42 ns after CK. Each sample prints Q, SCO_PDH
# and SCO_NDH.
FLOP_BENCH = """\
`timescale 1ns/1ps
module bench;
	reg CK, D, SE, SEB, SCI_PDH, SCI_NDH, CNF;
	wire Q, SCO_PDH, SCO_NDH;
	sedff_t1_1 flop (.CK(CK), .D(D), .SE(SE), .SEB(SEB), .SCI_PDH(SCI_PDH), .SCI_NDH(SCI_NDH), .CNF(CNF),
	                 .Q(Q), .SCO_PDH(SCO_PDH), .SCO_NDH(SCO_NDH));

	task show;
		$write("%b%b%b ", Q, SCO_PDH, SCO_NDH);
	endtask

	task scan(input value);
		begin SCI_PDH = value; SCI_NDH = value; end
	endtask

	initial begin
		CK = 0; CNF = 0; SE = 0; SEB = 1; scan(0); D = 1;

		// capture
		#5 CK = 1; #5 show; CK = 0;
		D = 0;
		#5 CK = 1; #5 show; CK = 0;

		// scan capture, around the CK-to-Q delay
		SE = 1; SEB = 0; scan(1);
		#5 CK = 1; #0.45 show; #0.1 show; #4.45 CK = 0;

		// CNF hold
		CNF = 1; scan(0);
		#5 CK = 1; #5 show; CK = 0;
		scan(1);
		#5 CK = 1; #5 show; CK = 0;
		scan(0);
		#5 CK = 1; #5 show;

		// release with CK high
		CNF = 0; #5 show;

		// release with CK low, around the CNF-to-Q delay
		CNF = 1; CK = 0; scan(1);
		#5 CK = 1; #5 CK = 0; #5 show;
		CNF = 0; #0.3 show; #0.04 show;
		$display;

		// SE against SEB
		#5 SEB = 1; #5 show;
		SEB = 0; #5 show;
		SE = 0; #5 show;
		SEB = 1; #5 show;
		SE = 1; SEB = 0;

		// SCI_PDH against SCI_NDH, through a rising CK with CNF high
		CNF = 1; SCI_NDH = 0; #5 show;
		CK = 1; #5 CK = 0; SCI_NDH = 1; #5 show;
		CNF = 0; #5 show;
		#5 CK = 1; #5 show;
		$display;
	end
endmodule
"""


def test_flipflop_model_captures_holds_and_releases(tmp_path, flop_table):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    out = flop_model(tmp_path, flop_table, FLOP_TYP, FLOP_SLOW)
    bench = write(tmp_path, FLOP_BENCH, "bench.v")
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(out),
                               str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    simulated = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stderr
    walk, illegal = simulated.stdout.splitlines()[:2]
    assert walk.split() == ["111", "000", "011", "111", "100", "111", "100", "000", "011", "011", "111"]
    assert illegal.split() == ["xxx", "111", "xxx", "111", "xxx", "1xx", "xxx", "111"]


def test_missing_flipflop_library_fails(tmp_path, flop_table):
    result, out = run(tmp_path, flop_table, FLOP_TYP, tmp_path / "absent.lib", cell="sedff_t1_1")
    assert result.returncode != 0
    assert f"Liberty file {tmp_path / 'absent.lib'} does not exist" in result.stderr
    assert not out.exists()
