# ------------------------------------------------------------------------
# history.py  Liberty figures against the history of the stored bit
# ------------------------------------------------------------------------
# PDH and NDH are written through one pass device and keep moving for
# microseconds after a write, so a delay, constraint or energy depends on
# how long ago the stored bit was written. Each case here simulates the
# extracted netlist with its own decks, after a history that the
# characteriser does not set up in the same way, and compares the figure
# with the built Liberty:
#
#   sedff_t1_1:ss/ck_q_fall_held     CK to Q fall, slew 0.0186 ns, 1 fF on
#                                    every output, after Q held 1 for 10 us
#                                    with CK running at 100 MHz and D steady
#   sedff_t1_1:ss/ck_sco_pdh_rise_held
#                                    CK to SCO_PDH rise, slew 0.0186 ns,
#                                    23.4 fF on every output, after a 0 held
#                                    for 10 us in the same way
#   sehlat_1:tt/hold_d_rise_fresh    hold of a rising D (slew 0.0186 ns)
#                                    against GATE closing with slew
#                                    2.5074 ns, GATE having opened 5 ns
#                                    before the close to write 0 over 1
#   sedff_t1_1:ss/ck_q_rise_energy   CK to Q rise energy at CK slew
#                                    0.6408 ns and 108 fF on every output,
#                                    the larger of a write 4 ns before and
#                                    one held for 10 us with CK stopped,
#                                    less the Liberty leakage and the CV2
#                                    of the three rising outputs
#   sedff_t1_1:ss/ck_high_pulse      shortest CK high pulse (slew 0.0186 ns)
#                                    that writes 1 over 0 and 0 over 1 with
#                                    every output within 10 % of its long-
#                                    pulse delay, the larger of a write
#                                    4 ns before and one held for 2 us
#   sedff_t1_1:ss/cnf_q_rise_late_d  CNF to Q rise delay, slew 0.0186 ns,
#   sedff_t1_1:ss/cnf_q_rise_transition_late_d
#                                    and its transition, 23.4 fF, after a
#                                    shift, with D turned against S 0.5 ns
#                                    before the CNF ramp
#   sedff_t1_1:tt/setup_sci_fall_clocked
#                                    setup of SCI_PDH and SCI_NDH falling,
#                                    0.0186 ns on both and CK, with the 1
#                                    stored by a CK edge 6 ns before
#   sedff_t1_1:ss/setup_d_fall       setup of a falling D, 0.0186 ns, the
#                                    larger of the same clocked start and
#                                    the DC point of the stored 1
#   sehlat_1:ss/d_q_fall_energy      D to Q fall energy at 0.6408 ns and
#                                    108 fF, the larger of a D rise 4 ns
#                                    and 10 us before, less the leakage
#   sedff_t1_1:ss/cnf_setup_rise     setup of a rising CNF, 0.0186 ns,
#   sedff_t1_1:tt/cnf_hold_rise      and its hold, each the larger of a
#                                    bit written by CK 6 ns before and the
#                                    DC point
#   sedff_t1_1:ss/ck_low_pulse       shortest CK low pulse, 0.0186 ns,
#                                    that writes both bits, the larger of
#                                    the same two starts
#
# Every deck sets the charge tolerance of the characteriser and sign-off,
# 1e-16 C: with the default of 1e-14 C a latch held 10 us gave a D to Q
# fall energy of 15.2 fJ against 16.7 fJ. It leaves the truncation
# tolerance at its default for run time; with the characteriser's 0.15
# that energy was 16.9 fJ.
#
# A case passes when its figure lies within 5 % or 2 ps (5 % for an
# energy) of the Liberty, on either side. The
# command exits 0 when every case passes, 1 when one fails and 2 on an
# error.

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char.stimulus import CharError, inner_nets  # noqa: E402
from char.verilog import WriterError, read_liberty  # noqa: E402
from sim.runner import (SimError, instance_line, load_corners, models_path, ngspice,  # noqa: E402
                        parse_measurements, prepare_folder, run_pool, write_deck)

BUILD     = ROOT / "build" / "bench" / "history"
NETLISTS  = ROOT / "build" / "extracted"
LIBRARIES = {"tt": ROOT / "build" / "lib" / "sehcells_typ_1p20V_25C.lib",
             "ss": ROOT / "build" / "lib" / "sehcells_slow_1p08V_125C.lib"}

NS = 1e-9
SHARE = 0.6            # straight ramps: 20 % to 80 % is 0.6 of the ramp
TOLERANCE = 0.05
FLOOR_NS = 0.002
PUSHOUT = 0.10
GLITCH = 0.10
RESOLUTION_NS = 0.001
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1.2e-09"

FLIPFLOP_PORTS = ("CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF", "Q", "SCO_PDH", "SCO_NDH", "VDD", "VSS")
OUTPUTS = ("q", "sco_pdh", "sco_ndh")


class HistoryError(Exception):
    pass


# ------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------

def numbers(text: str) -> list:
    return [float(word) for word in text.replace('"', " ").replace(",", " ").split()]


def lookup(group, first: float, second: float | None = None) -> float:
    """A table's value at a grid point of its index, or HistoryError."""
    values = [numbers(row) for row in group.complex.get("values", [[]])[0]]
    index_1 = group.complex.get("index_1")
    if not values or not index_1:
        raise HistoryError(f"table {group.kind} has no values or no index_1")
    rows = numbers(index_1[0][0])
    if first not in rows:
        raise HistoryError(f"table {group.kind}: {first} is not a point of its index_1 {rows}")
    if second is None:
        return values[0][rows.index(first)]
    index_2 = group.complex.get("index_2")
    columns = numbers(index_2[0][0]) if index_2 else []
    if second not in columns:
        raise HistoryError(f"table {group.kind}: {second} is not a point of its index_2 {columns}")
    return values[rows.index(first)][columns.index(second)]


def cell_group(library: Path, cell: str):
    if not library.is_file():
        raise HistoryError(f"Liberty {library} not found")
    try:
        tree = read_liberty(library)
    except WriterError as error:
        raise HistoryError(str(error)) from None
    found = tree.child("cell", cell)
    if found is None:
        raise HistoryError(f"{library}: no cell {cell}")
    return tree, found


def timing(cell, pin: str, related: str, kind: str):
    group = cell.child("pin", pin)
    if group is None:
        raise HistoryError(f"no pin {pin}")
    found = [entry for entry in group.children("timing")
             if entry.simple.get("related_pin", "").strip('"') == related
             and entry.simple.get("timing_type", "combinational").strip('"') == kind]
    if len(found) != 1:
        raise HistoryError(f"pin {pin}: {len(found)} {kind} timing groups from {related}")
    return found[0]


def energy_table(cell, pin: str, related: str):
    group = cell.child("pin", pin)
    found = [entry for entry in (group.children("internal_power") if group else [])
             if entry.simple.get("related_pin", "").strip('"') == related]
    if len(found) != 1:
        raise HistoryError(f"pin {pin}: {len(found)} internal_power groups from {related}")
    return found[0]


def child_table(group, kind: str):
    found = group.children(kind)
    if len(found) != 1:
        raise HistoryError(f"{len(found)} {kind} tables")
    return found[0]


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def ramp(slew_ns: float) -> float:
    return slew_ns / SHARE


def pwl(start: int, edges: list, vdd: float) -> str:
    """PWL text from (50 % time in ns, level, slew in ns) edges."""
    points, level = [(0.0, start * vdd)], start
    for middle, new, slew in edges:
        half = ramp(slew) / 2
        if middle - half <= points[-1][0]:
            raise HistoryError(f"edge at {middle} ns overlaps the one before")
        points += [(middle - half, level * vdd), (middle + half, new * vdd)]
        level = new
    return " ".join(f"{time:.6f}n {volts:.6g}" for time, volts in points)


@dataclass
class Deck:
    name: str
    cell: str
    corner: object
    netlist: Path
    body: list
    measures: list
    names: list

    def text(self) -> str:
        corner = self.corner
        return "\n".join([f"* history {self.name} of {self.cell} at {corner.name}",
                          f".lib {models_path()} {corner.section}", f".include {self.netlist.resolve()}",
                          f".temp {corner.temp:g}", OPTIONS, f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
                          *self.body, *self.measures, ".end"]) + "\n"


def simulate(deck: Deck, build: Path) -> dict:
    folder = prepare_folder(build / deck.cell / deck.corner.name / deck.name)
    return parse_measurements(ngspice(folder, write_deck(folder, deck.text())), deck.names)


def flipflop_line(netlist: Path, suffix: str = "", own: tuple = ()) -> str:
    nets = {pin: pin.lower() + (suffix if pin.lower() in own or pin.lower() in OUTPUTS else "")
            for pin in FLIPFLOP_PORTS}
    nets |= {"SCI_PDH": "sci" + (suffix if "sci" in own else ""), "SCI_NDH": "sci" + (suffix if "sci" in own else ""),
             "VDD": "vdd", "VSS": "vss"}
    return instance_line(netlist, "sedff_t1_1", nets, f"xdut{suffix}")


def loads(suffix: str, farads: float) -> list:
    return [f"c{net}{suffix} {net}{suffix} 0 {farads:.6g}" for net in OUTPUTS]


def bisect(passes, low: float, high: float, resolution: float = RESOLUTION_NS) -> float:
    """Least passing value between a failing low and a passing high, to resolution."""
    if passes(low) or not passes(high):
        raise HistoryError(f"no bracket between {low} and {high}")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def cell_leakage(cell, library) -> float:
    """The cell's Liberty leakage in pW; a library in another unit is an error."""
    if library.simple.get("leakage_power_unit", "").strip('"') != "1pW":
        raise HistoryError("the Liberty's leakage_power_unit is not 1pW")
    return float(cell.simple["cell_leakage_power"])


def larger_of(figures: dict, table: float) -> dict:
    """Result of a case in ns whose figure is the larger of its starts, each named in the detail."""
    return {"figure": max(figures.values()), "liberty": table, "unit": "ns",
            "detail": ", ".join(f"{name} {value * 1e3:.1f} ps" for name, value in figures.items())}


# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

def clocked_hold(corner, netlist: Path, build: Path, cell, output: str, held: int, load_pf: float) -> dict:
    """CK to output delay after the bit held was held for 10 us with CK running at 100 MHz and D steady."""
    vdd, slew = corner.vdd, 0.0186
    edges = []
    for cycle in range(1001):
        edges += [(5.0 + 10 * cycle, 1, slew), (10.0 + 10 * cycle, 0, slew)]
    measured_edge = 5.0 + 10 * 1001
    edges.append((measured_edge, 1, slew))
    way = "fall" if held else "rise"
    name = f"ck_{output}_{way}_held"
    body = [f"vck ck 0 pwl({pwl(0, edges, vdd)})",
            f"vd d 0 pwl({pwl(held, [(measured_edge - 5.0, 1 - held, slew)], vdd)})",
            "vse se 0 0", f"vseb seb 0 {vdd:g}",
            f"vsci sci 0 pwl({pwl(1 - held, [(measured_edge - 5.0, held, slew)], vdd)})",
            "vcnf cnf 0 0", flipflop_line(netlist), *loads("", load_pf * 1e-12),
            f".tran 10p {measured_edge + 3:.6f}n 0 50p"]
    start = measured_edge - 0.2
    measures = [f".meas tran delay trig v(ck) val={vdd / 2:g} td={start:.6f}n rise=1 "
                f"targ v({output}) val={vdd / 2:g} td={start:.6f}n {way}=1",
                f".meas tran before find v({output}) at={measured_edge - 0.5:.6f}n"]
    values = simulate(Deck(name, "sedff_t1_1", corner, netlist, body, measures, ["delay", "before"]), build)
    if abs(values["before"] - held * vdd) > 0.1 * vdd:
        raise HistoryError(f"{output} does not hold {held} before the measured edge: {values['before']:.3f} V")
    table = lookup(child_table(timing(cell, output.upper(), "CK", "rising_edge"), f"cell_{way}"), slew, load_pf)
    return {"figure": values["delay"] / NS, "liberty": table, "unit": "ns"}


def ck_q_fall_held(corner, netlist: Path, build: Path, cell) -> dict:
    """CK to Q fall at 1 fF after Q held 1 for 10 us."""
    return clocked_hold(corner, netlist, build, cell, "q", 1, 0.001)


def ck_sco_pdh_rise_held(corner, netlist: Path, build: Path, cell) -> dict:
    """CK to SCO_PDH rise at 23.4 fF after SCO_PDH held 0 for 10 us."""
    return clocked_hold(corner, netlist, build, cell, "sco_pdh", 0, 0.0234)


def hold_d_rise_fresh(corner, netlist: Path, build: Path, cell) -> dict:
    """Hold of a rising D against a slow closing GATE, 5 ns after GATE opened to write 0 over 1."""
    vdd, data_slew, gate_slew = corner.vdd, 0.0186, 2.5074
    close = 12.0

    def passes(margin: float) -> bool:
        name = f"hold_d_rise_fresh_{margin * 1e3:+.3f}ps"
        body = [f"vgate gate 0 pwl({pwl(1, [(1.0, 0, 0.0186), (close - 5.0, 1, gate_slew), (close, 0, gate_slew)], vdd)})",
                f"vd d 0 pwl({pwl(1, [(3.0, 0, 0.0186), (close + margin, 1, data_slew)], vdd)})",
                "xdut d gate q vdd vss sehlat_1", "cq q 0 1f",
                f".tran 10p {close + max(margin, 0) + 4:.6f}n 0 20p"]
        stop = close + max(margin, 0) + 4
        measures = [f".meas tran written find v(q) at={close + min(margin, 0) - 0.1:.6f}n",
                    f".meas tran highest max v(q) from={close - ramp(gate_slew) / 2:.6f}n to={stop:.6f}n",
                    f".meas tran last find v(q) at={stop - 0.01:.6f}n"]
        values = simulate(Deck(name, "sehlat_1", corner, netlist, body, measures, ["written", "highest", "last"]),
                          build)
        if values["written"] > 0.1 * vdd:
            raise HistoryError(f"the open latch did not take 0 before the close: Q {values['written']:.3f} V")
        return values["highest"] <= GLITCH * vdd and values["last"] < 0.5 * vdd

    figure = bisect(passes, -0.5, 1.5)
    table = lookup(child_table(timing(cell, "D", "GATE", "hold_falling"), "rise_constraint"), data_slew, gate_slew)
    return {"figure": figure, "liberty": table, "unit": "ns"}


def ck_q_rise_energy(corner, netlist: Path, build: Path, cell, library) -> dict:
    """CK to Q rise energy over the characteriser's window, less the Liberty leakage and three CV2."""
    vdd, slew, load = corner.vdd, 0.6408, 0.108
    window = ramp(slew) + 1.5 + 40.0 * load
    leakage_pw = cell_leakage(cell, library)
    figures = {}
    for name, hold in (("fresh", 4.0), ("held", 10000.0)):
        # CK writes 1 at 2 ns and 0 at 6 ns; D rises, and CK rises again hold ns after the write of 0
        measured_edge = 6.0 + hold
        body = [f"vck ck 0 pwl({pwl(0, [(2.0, 1, 0.0186), (3.0, 0, 0.0186), (6.0, 1, 0.0186), (7.0, 0, 0.0186), (measured_edge, 1, slew)], vdd)})",
                f"vd d 0 pwl({pwl(1, [(2.5, 0, 0.0186), (7.5, 1, 0.0186)], vdd)})",
                "vse se 0 0", f"vseb seb 0 {vdd:g}", f"vsci sci 0 pwl({pwl(0, [(2.5, 1, 0.0186), (7.5, 0, 0.0186)], vdd)})",
                "vcnf cnf 0 0", flipflop_line(netlist), *loads("", load * 1e-12),
                f".tran 10p {measured_edge + window + 1:.6f}n 0 {'50p' if hold < 100 else '200p'}"]
        begin = measured_edge - ramp(slew) / 2
        measures = [f".meas tran charge integ i(vvdd) from={begin:.6f}n to={begin + window:.6f}n",
                    *(f".meas tran end_{net} find v({net}) at={begin + window:.6f}n" for net in OUTPUTS),
                    f".meas tran before find v(q) at={begin - 0.2:.6f}n"]
        values = simulate(Deck(f"ck_q_rise_energy_{name}", "sedff_t1_1", corner, netlist, body, measures,
                               ["charge", "before"] + [f"end_{net}" for net in OUTPUTS]), build)
        if values["before"] > 0.1 * vdd or any(values[f"end_{net}"] < 0.9 * vdd for net in OUTPUTS):
            raise HistoryError(f"{name}: the outputs did not go from 0 to 1 at the measured edge")
        drawn = -vdd * values["charge"] - leakage_pw * 1e-12 * window * NS - 3 * load * 1e-12 * vdd ** 2
        figures[name] = drawn / 1e-12
    table = lookup(child_table(energy_table(cell, "Q", "CK"), "rise_power"), slew, load)
    return {"figure": max(figures.values()), "liberty": table, "unit": "pJ",
            "detail": ", ".join(f"{name} {value * 1e3:.2f} fJ" for name, value in figures.items())}


def ck_high_pulse(corner, netlist: Path, build: Path, cell) -> dict:
    """Shortest CK high pulse that writes both bits, from a fresh and from a held bit."""
    vdd, slew = corner.vdd, 0.0186
    figures = {}
    for name, hold in (("fresh", 4.0), ("held", 2000.0)):
        # Copy a holds 0 and copy b holds 1, written by CK at 2 ns; D turns round, and the pulse opens hold ns later
        opening = 3.0 + hold

        def run(width: float, label: str) -> dict:
            body = [f"vck ck 0 pwl({pwl(0, [(2.0, 1, slew), (3.0, 0, slew), (opening, 1, slew), (opening + width, 0, slew)], vdd)})",
                    "vse se 0 0", f"vseb seb 0 {vdd:g}", "vcnf cnf 0 0"]
            for suffix, first in (("_a", 0), ("_b", 1)):
                body += [f"vd{suffix} d{suffix} 0 pwl({pwl(first, [(3.5, 1 - first, 0.0186)], vdd)})",
                         f"vsci{suffix} sci{suffix} 0 pwl({pwl(1 - first, [(3.5, first, 0.0186)], vdd)})",
                         flipflop_line(netlist, suffix, ("d", "sci")), *loads(suffix, 1e-15)]
            stop = opening + width + 4.0
            body.append(f".tran 10p {stop:.6f}n 0 {'20p' if hold < 100 else '1n'}")
            measures, names = [], []
            for suffix, stored in (("_a", 1), ("_b", 0)):
                for net in OUTPUTS:
                    way = "rise" if stored else "fall"
                    measures += [f".meas tran delay_{net}{suffix} trig v(ck) val={vdd / 2:g} td={opening - 0.2:.6f}n rise=1 "
                                 f"targ v({net}{suffix}) val={vdd / 2:g} td={opening - 0.2:.6f}n {way}=1",
                                 f".meas tran end_{net}{suffix} find v({net}{suffix}) at={stop - 0.01:.6f}n",
                                 f".meas tran start_{net}{suffix} find v({net}{suffix}) at={opening - 0.3:.6f}n"]
                    names += [f"delay_{net}{suffix}", f"end_{net}{suffix}", f"start_{net}{suffix}"]
            deck = Deck(f"ck_high_pulse_{name}_{label}", "sedff_t1_1", corner, netlist, body, measures, names)
            folder = prepare_folder(build / deck.cell / deck.corner.name / deck.name)
            return parse_measurements(ngspice(folder, write_deck(folder, deck.text()), optional=tuple(names)), names,
                                      optional=tuple(name for name in names if name.startswith("delay_")))

        long = run(2.0, "long")
        for suffix, stored in (("_a", 1), ("_b", 0)):
            for net in OUTPUTS:
                if abs(long[f"start_{net}{suffix}"] - (1 - stored) * vdd) > 0.5 * vdd \
                        or abs(long[f"end_{net}{suffix}"] - stored * vdd) > 0.1 * vdd or long[f"delay_{net}{suffix}"] is None:
                    raise HistoryError(f"{name}: the long pulse does not write {stored} to {net}{suffix}")

        def passes(width: float) -> bool:
            values = run(width, f"{width * 1e3:.3f}ps")
            for suffix, stored in (("_a", 1), ("_b", 0)):
                for net in OUTPUTS:
                    delay = values[f"delay_{net}{suffix}"]
                    if abs(values[f"end_{net}{suffix}"] - stored * vdd) > 0.1 * vdd or delay is None \
                            or delay > (1 + PUSHOUT) * long[f"delay_{net}{suffix}"]:
                        return False
            return True

        figures[name] = bisect(passes, 0.2, 2.0)
    table = lookup(child_table(timing(cell, "CK", "CK", "min_pulse_width"), "rise_constraint"), slew)
    return larger_of(figures, table)


def d_q_fall_energy(corner, netlist: Path, build: Path, cell, library) -> dict:
    """D to Q fall energy of the open latch after D rose 4 ns before and 10 us before, less the leakage."""
    vdd, slew, load = corner.vdd, 0.6408, 0.108
    window = ramp(slew) + 1.5 + 12.0 * load
    leakage_pw = cell_leakage(cell, library)
    figures = {}
    for name, hold in (("fresh", 4.0), ("held", 10000.0)):
        # GATE stays high; D rises at 1 ns and falls hold ns after its rise ends
        measured_edge = 1.0 + ramp(0.0186) / 2 + hold + ramp(slew) / 2
        body = [f"vd d 0 pwl({pwl(0, [(1.0, 1, 0.0186), (measured_edge, 0, slew)], vdd)})",
                f"vgate gate 0 {vdd:g}", "xdut d gate q vdd vss sehlat_1", f"cq q 0 {load * 1e-12:.6g}",
                f".tran 10p {measured_edge + window + 1:.6f}n 0 {'50p' if hold < 100 else '1n'}"]
        begin = measured_edge - ramp(slew) / 2
        measures = [f".meas tran charge integ i(vvdd) from={begin:.6f}n to={begin + window:.6f}n",
                    f".meas tran before find v(q) at={begin - 0.1:.6f}n",
                    f".meas tran after find v(q) at={begin + window:.6f}n"]
        values = simulate(Deck(f"d_q_fall_energy_{name}", "sehlat_1", corner, netlist, body, measures,
                               ["charge", "before", "after"]), build)
        if values["before"] < 0.9 * vdd or values["after"] > 0.1 * vdd:
            raise HistoryError(f"{name}: Q did not go from 1 to 0 at the measured edge")
        figures[name] = (-vdd * values["charge"] - leakage_pw * 1e-12 * window * NS) / 1e-12
    table = lookup(child_table(energy_table(cell, "Q", "D"), "fall_power"), slew, load)
    return {"figure": max(figures.values()), "liberty": table, "unit": "pJ",
            "detail": ", ".join(f"{name} {value * 1e3:.2f} fJ" for name, value in figures.items())}


# ------------------------------------------------------------------------
# Release, scan and data cases of the flip-flop
# ------------------------------------------------------------------------

def settle_ns(cell, slew: float, load_pf: float) -> float:
    """Four delays and five transitions of the slowest CK arc at slew and load, at least 2 ns.

    This is the settle time that README Section 7 gives for the release
    tables, read from the Liberty under test.
    """
    slowest = 2.0
    for output in OUTPUTS:
        group = timing(cell, output.upper(), "CK", "rising_edge")
        for way in ("rise", "fall"):
            slowest = max(slowest, 4 * lookup(child_table(group, f"cell_{way}"), slew, load_pf)
                          + 5 * lookup(child_table(group, f"{way}_transition"), slew, load_pf))
    return slowest


def release_late_data(corner, netlist: Path, build: Path, cell, before: float, rising: bool = True,
                      slew: float = 0.0186, load_pf: float = 0.0234) -> dict:
    """CNF to Q delay and transition in ns after a shift, with D turned against S before the release.

    CK writes L with CNF low, CNF rises, CK shifts the other bit into S
    with a pulse one settle time long, and CNF falls one settle time after
    CK fell. D, and the scan inputs against it, turn against S with their
    50 % point before ns ahead of the start of the CNF ramp. SE is low.
    """
    vdd, quick = corner.vdd, 0.0186
    held = 0 if rising else 1
    settle = settle_ns(cell, quick, load_pf)
    shift = 6.0
    release = shift + 2 * settle
    turn = release - ramp(slew) / 2 - before
    if turn <= 4.5 + ramp(quick):
        raise HistoryError(f"D cannot turn {before} ns before a release at {release:.3f} ns")
    stop = release + 4.0
    way = "rise" if rising else "fall"
    body = [f"vck ck 0 pwl({pwl(0, [(1.0, 1, quick), (3.0, 0, quick), (shift, 1, quick), (shift + settle, 0, quick)], vdd)})",
            f"vd d 0 pwl({pwl(held, [(4.5, 1 - held, quick), (turn, held, quick)], vdd)})",
            f"vsci sci 0 pwl({pwl(1 - held, [(4.5, held, quick), (turn, 1 - held, quick)], vdd)})",
            f"vcnf cnf 0 pwl({pwl(0, [(3.5, 1, quick), (release, 0, slew)], vdd)})",
            "vse se 0 0", f"vseb seb 0 {vdd:g}", flipflop_line(netlist), *loads("", load_pf * 1e-12),
            f".tran 10p {stop:.6f}n 0 20p"]
    start = release - ramp(slew) / 2
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    measures = [f".meas tran delay trig v(cnf) val={vdd / 2:g} td={start:.6f}n fall=1 "
                f"targ v(q) val={vdd / 2:g} td={start:.6f}n {way}=1",
                f".meas tran transition trig v(q) val={low:g} td={start:.6f}n {way}=1 "
                f"targ v(q) val={high:g} td={start:.6f}n {way}=1",
                f".meas tran before_q find v(q) at={start:.6f}n",
                f".meas tran before_s find v(sco_pdh) at={start:.6f}n",
                f".meas tran end_q find v(q) at={stop - 0.01:.6f}n"]
    name = f"release_{way}_{before * 1e3:.0f}ps_{slew * 1e4:.0f}_{load_pf * 1e4:.0f}"
    values = simulate(Deck(name, "sedff_t1_1", corner, netlist, body, measures,
                           ["delay", "transition", "before_q", "before_s", "end_q"]), build)
    if abs(values["before_q"] - held * vdd) > 0.1 * vdd or abs(values["before_s"] - (1 - held) * vdd) > 0.1 * vdd \
            or abs(values["end_q"] - (1 - held) * vdd) > 0.1 * vdd:
        raise HistoryError(f"{name}: Q does not hold {held} with S at {1 - held} before the release and take "
                           f"{1 - held} after it")
    return {"delay": values["delay"] / NS, "transition": values["transition"] / NS}


def cnf_q_rise_late_d(corner, netlist: Path, build: Path, cell) -> dict:
    """CNF to Q rise at 0.0186 ns and 23.4 fF with D turned 0.5 ns before the CNF ramp."""
    figure = release_late_data(corner, netlist, build, cell, 0.5)["delay"]
    table = lookup(child_table(timing(cell, "Q", "CNF", "falling_edge"), "cell_rise"), 0.0186, 0.0234)
    return {"figure": figure, "liberty": table, "unit": "ns"}


def cnf_q_rise_transition_late_d(corner, netlist: Path, build: Path, cell) -> dict:
    """Q rise transition of the same release."""
    figure = release_late_data(corner, netlist, build, cell, 0.5)["transition"]
    table = lookup(child_table(timing(cell, "Q", "CNF", "falling_edge"), "rise_transition"), 0.0186, 0.0234)
    return {"figure": figure, "liberty": table, "unit": "ns"}


def capture(corner, netlist: Path, build: Path, name: str, body: list, measured_edge: float, stored: int,
            was: int) -> dict:
    """Delays of every output from the measured CK edge, which must store stored over was.

    Each output must hold was before the edge and end at stored; a
    delay is None where the output never crosses half VDD.
    """
    vdd = corner.vdd
    stop = measured_edge + 3.0
    way = "rise" if stored else "fall"
    measures, names = [], []
    for net in OUTPUTS:
        measures += [f".meas tran delay_{net} trig v(ck) val={vdd / 2:g} td={measured_edge - 0.2:.6f}n rise=1 "
                     f"targ v({net}) val={vdd / 2:g} td={measured_edge - 0.2:.6f}n {way}=1",
                     f".meas tran start_{net} find v({net}) at={measured_edge - 0.2:.6f}n",
                     f".meas tran end_{net} find v({net}) at={stop - 0.01:.6f}n"]
        names += [f"delay_{net}", f"start_{net}", f"end_{net}"]
    deck = Deck(name, "sedff_t1_1", corner, netlist, body + [f".tran 10p {stop:.6f}n 0 20p"], measures, names)
    folder = prepare_folder(build / deck.cell / deck.corner.name / deck.name)
    delays = tuple(f"delay_{net}" for net in OUTPUTS)
    values = parse_measurements(ngspice(folder, write_deck(folder, deck.text()), optional=delays), names,
                                optional=delays)
    for net in OUTPUTS:
        if abs(values[f"start_{net}"] - was * vdd) > 0.5 * vdd:
            raise HistoryError(f"{name}: {net} does not hold {was} before the measured edge")
    return {net: values[f"delay_{net}"] if abs(values[f"end_{net}"] - stored * vdd) <= 0.1 * vdd else None
            for net in OUTPUTS}


def setup_search(run, name: str, low: float, high: float) -> float:
    """Least setup margin in ns at which every output switches within 10 % of its delay at a 3 ns margin."""
    reference = run(3.0, f"{name}_reference")
    if any(delay is None for delay in reference.values()):
        raise HistoryError(f"{name}: the outputs do not switch at a 3 ns margin")

    def passes(margin: float) -> bool:
        delays = run(margin, f"{name}_{margin * 1e3:+.3f}ps")
        return all(delays[net] is not None and delays[net] <= (1 + PUSHOUT) * reference[net] for net in OUTPUTS)

    return bisect(passes, low, high)


def clocked_setup(corner, netlist: Path, build: Path, scan: bool, name: str) -> float:
    """Setup of a falling D, or of SCI_PDH and SCI_NDH falling, with 1 stored by a CK edge 6 ns before.

    CK writes 0 at 1 ns, the selected input rises, CK writes 1 at 7 ns
    with a 3 ns high time, and the measured CK edge at 13 ns stores the 0
    that the input falls to, margin ns before it. The other input stays
    at 0. Slews are 0.0186 ns and every output carries 1 fF.
    """
    vdd, quick, measured_edge = corner.vdd, 0.0186, 13.0
    moving, still = ("sci", "d") if scan else ("d", "sci")

    def run(margin: float, label: str) -> dict:
        body = [f"vck ck 0 pwl({pwl(0, [(1.0, 1, quick), (3.0, 0, quick), (7.0, 1, quick), (10.0, 0, quick), (measured_edge, 1, quick)], vdd)})",
                f"v{moving} {moving} 0 pwl({pwl(0, [(4.0, 1, quick), (measured_edge - margin, 0, quick)], vdd)})",
                f"v{still} {still} 0 0", f"vse se 0 {vdd if scan else 0:g}", f"vseb seb 0 {0 if scan else vdd:g}",
                "vcnf cnf 0 0", flipflop_line(netlist), *loads("", 1e-15)]
        return capture(corner, netlist, build, label, body, measured_edge, 0, 1)

    return setup_search(run, name, -0.2, 1.0)


def rested_setup_d(corner, netlist: Path, build: Path) -> float:
    """Setup of a falling D from the DC point of a stored 1, with CK low and no edge before the measured one.

    The nodes start from .nodeset at the levels that the clocked run
    leaves 1 ns before its measured edge, and the operating point then
    moves them to the DC solution; no node is pinned.
    """
    vdd, quick, measured_edge = corner.vdd, 0.0186, 4.0
    nets = inner_nets(netlist, "sedff_t1_1")
    probe_body = [f"vck ck 0 pwl({pwl(0, [(1.0, 1, quick), (3.0, 0, quick), (7.0, 1, quick), (10.0, 0, quick)], vdd)})",
                  f"vd d 0 pwl({pwl(0, [(4.0, 1, quick)], vdd)})", "vsci sci 0 0", "vse se 0 0", f"vseb seb 0 {vdd:g}",
                  "vcnf cnf 0 0", flipflop_line(netlist), *loads("", 1e-15), ".tran 10p 12.2n 0 20p"]
    measures = [f".meas tran node{number} find v(xdut.{net}) at=12n" for number, net in enumerate(nets)]
    levels = simulate(Deck("rested_levels", "sedff_t1_1", corner, netlist, probe_body, measures,
                           [f"node{number}" for number in range(len(nets))]), build)
    nodeset = ".nodeset " + " ".join(f"v(xdut.{net})={levels[f'node{number}']:.6g}" for number, net in enumerate(nets))
    nodeset += "".join(f" v({net})={vdd:g}" for net in OUTPUTS)

    def run(margin: float, label: str) -> dict:
        body = [f"vck ck 0 pwl({pwl(0, [(measured_edge, 1, quick)], vdd)})",
                f"vd d 0 pwl({pwl(1, [(measured_edge - margin, 0, quick)], vdd)})",
                "vsci sci 0 0", "vse se 0 0", f"vseb seb 0 {vdd:g}", "vcnf cnf 0 0", flipflop_line(netlist),
                *loads("", 1e-15), nodeset]
        return capture(corner, netlist, build, label, body, measured_edge, 0, 1)

    return setup_search(run, "setup_d_fall_rested", -0.2, 1.0)


# ------------------------------------------------------------------------
# Two copies, 0 and 1, from a clocked and from a rested start
# ------------------------------------------------------------------------

COPIES = ("_a", "_b")


def copies_run(corner, netlist: Path, build: Path, name: str, body: list, measured_edge: float, before: dict,
               after: dict) -> dict:
    """Each output of copies _a and _b around the measured CK edge.

    before and after map a copy to the level of its outputs before the
    edge and the level that each output must end at. An output that
    switches gives its delay from the rising CK, None where it never
    crosses half VDD or ends elsewhere; one that stays gives how far it
    moved towards the other rail, in volts.
    """
    vdd, stop = corner.vdd, measured_edge + 3.0
    measures, names, optional = [], [], []
    for suffix in COPIES:
        for output in OUTPUTS:
            net, was, wants = f"{output}{suffix}", before[suffix][output], after[suffix][output]
            measures += [f".meas tran start_{net} find v({net}) at={measured_edge - 0.2:.6f}n",
                         f".meas tran end_{net} find v({net}) at={stop - 0.01:.6f}n"]
            names += [f"start_{net}", f"end_{net}"]
            if was != wants:
                measures.append(f".meas tran delay_{net} trig v(ck) val={vdd / 2:g} td={measured_edge - 0.2:.6f}n "
                                f"rise=1 targ v({net}) val={vdd / 2:g} td={measured_edge - 0.2:.6f}n "
                                f"{'rise' if wants else 'fall'}=1")
                names.append(f"delay_{net}")
                optional.append(f"delay_{net}")
            else:
                measures.append(f".meas tran far_{net} {'max' if was == 0 else 'min'} v({net}) "
                                f"from={measured_edge - 0.2:.6f}n to={stop:.6f}n")
                names.append(f"far_{net}")
    deck = Deck(name, "sedff_t1_1", corner, netlist, body + [f".tran 10p {stop:.6f}n 0 20p"], measures, names)
    folder = prepare_folder(build / deck.cell / deck.corner.name / deck.name)
    values = parse_measurements(ngspice(folder, write_deck(folder, deck.text()), optional=tuple(optional)), names,
                                optional=tuple(optional))
    found = {}
    for suffix in COPIES:
        for output in OUTPUTS:
            net, was, wants = f"{output}{suffix}", before[suffix][output], after[suffix][output]
            if abs(values[f"start_{net}"] - was * vdd) > 0.5 * vdd:
                raise HistoryError(f"{name}: {net} does not hold {was} before the measured edge")
            ends = abs(values[f"end_{net}"] - wants * vdd) <= 0.1 * vdd
            if was != wants:
                found[net] = values[f"delay_{net}"] if ends else None
            else:
                found[net] = abs(values[f"far_{net}"] - was * vdd) if ends else vdd
    return found


def judged(found: dict, reference: dict, corner) -> bool:
    """Every switching output within 10 % of its reference delay, every other one within 10 % of VDD."""
    for net, value in found.items():
        if net in reference:
            if value is None or value > (1 + PUSHOUT) * reference[net]:
                return False
        elif value > GLITCH * corner.vdd:
            return False
    return True


def rested_nodeset(corner, netlist: Path, build: Path, name: str, body: list, at: float, outputs: dict) -> str:
    """.nodeset of both copies at the node levels of a run of body at time at, and of their outputs.

    The operating point of a deck with this line moves from those levels
    to the DC solution; no node is pinned.
    """
    nets = inner_nets(netlist, "sedff_t1_1")
    measures, names = [], []
    for suffix in COPIES:
        for number, net in enumerate(nets):
            measures.append(f".meas tran node{suffix}_{number} find v(xdut{suffix}.{net}) at={at:.6f}n")
            names.append(f"node{suffix}_{number}")
    levels = simulate(Deck(name, "sedff_t1_1", corner, netlist, body + [f".tran 10p {at + 0.2:.6f}n 0 20p"],
                           measures, names), build)
    words = [f"v(xdut{suffix}.{net})={levels[f'node{suffix}_{number}']:.6g}"
             for suffix in COPIES for number, net in enumerate(nets)]
    words += [f"v({output}{suffix})={outputs[suffix][output] * corner.vdd:g}" for suffix in COPIES for output in OUTPUTS]
    return ".nodeset " + " ".join(words)


def two_starts(corner, netlist: Path, build: Path, name: str, deck, before: dict, after: dict, low: float,
               high: float) -> dict:
    """Least passing margin (ns) from a clocked and from a rested start.

    deck(start, margin) gives the body and the measured edge of a run;
    each start is judged against its own run at a 3 ns margin, whose CK
    edge comes at the same time.
    """
    figures = {}
    for start in ("clocked", "rested"):
        body, measured_edge = deck(start, 3.0)
        reference = copies_run(corner, netlist, build, f"{name}_{start}_reference", body, measured_edge, before, after)
        if any(value is None for value in reference.values()):
            raise HistoryError(f"{name}: the outputs do not take their bits at a 3 ns margin from a {start} start")
        switching = {net: value for net, value in reference.items()
                     if before[net[-2:]][net[:-2]] != after[net[-2:]][net[:-2]]}

        def passes(margin: float, start=start, switching=switching) -> bool:
            body, measured_edge = deck(start, margin)
            found = copies_run(corner, netlist, build, f"{name}_{start}_{margin * 1e3:+.3f}ps", body, measured_edge,
                               before, after)
            return judged(found, switching, corner)

        figures[start] = bisect(passes, low, high)
    return figures


def cnf_rise(corner, netlist: Path, build: Path, kind: str) -> dict:
    """Setup or hold of a rising CNF against CK, 0.0186 ns on both, 1 fF, two copies storing 0 and 1.

    Copy _a holds 1 and stores 0 at the measured edge, copy _b the
    reverse. From the clocked start CK writes the complement at 1 ns and
    the held bit over it at 5 ns with CNF low, D turns to the bit to
    store at 7.5 ns, and the measured edge comes at 11 ns. The rested
    start is the DC point of the state at 10.8 ns, with the edge at 4 ns.
    setup: CNF rises margin before the edge, and Q must keep the held
    bit. hold: it rises margin after, and Q must take the new one.
    """
    vdd, quick = corner.vdd, 0.0186
    held = {"_a": 1, "_b": 0}
    before = {suffix: {output: bit for output in OUTPUTS} for suffix, bit in held.items()}
    after = {suffix: {"q": bit if kind == "setup" else 1 - bit, "sco_pdh": 1 - bit, "sco_ndh": 1 - bit}
             for suffix, bit in held.items()}

    def copies(start: str) -> list:
        lines = []
        for suffix, bit in held.items():
            edges = [] if start == "rested" else [(3.5, bit, quick), (7.5, 1 - bit, quick)]
            first = 1 - bit if start == "rested" else 1 - bit
            lines += [f"vd{suffix} d{suffix} 0 pwl({pwl(first, edges, vdd)})",
                      f"vsci{suffix} sci{suffix} 0 pwl({pwl(1 - first, [(time, 1 - level, slew) for time, level, slew in edges], vdd)})",
                      flipflop_line(netlist, suffix, ("d", "sci")), *loads(suffix, 1e-15)]
        return lines

    clocked_clock = [(1.0, 1, quick), (3.0, 0, quick), (5.0, 1, quick), (7.0, 0, quick)]
    nodeset = rested_nodeset(corner, netlist, build, f"cnf_{kind}_levels",
                             [f"vck ck 0 pwl({pwl(0, clocked_clock, vdd)})", "vcnf cnf 0 0", "vse se 0 0",
                              f"vseb seb 0 {vdd:g}", *copies("clocked")], 10.8, before)

    def deck(start: str, margin: float) -> tuple:
        measured_edge = 11.0 if start == "clocked" else 4.0
        clock = (clocked_clock if start == "clocked" else []) + [(measured_edge, 1, quick)]
        rise = measured_edge - margin if kind == "setup" else measured_edge + margin
        body = [f"vck ck 0 pwl({pwl(0, clock, vdd)})", f"vcnf cnf 0 pwl({pwl(0, [(rise, 1, quick)], vdd)})",
                "vse se 0 0", f"vseb seb 0 {vdd:g}", *copies(start)]
        return body + ([nodeset] if start == "rested" else []), measured_edge

    low, high = (-1.0, 1.0) if kind == "setup" else (-0.2, 1.5)
    return two_starts(corner, netlist, build, f"cnf_{kind}", deck, before, after, low, high)


def cnf_setup_rise(corner, netlist: Path, build: Path, cell) -> dict:
    """Setup of a rising CNF at 0.0186/0.0186 ns, the larger of a clocked and a rested start."""
    figures = cnf_rise(corner, netlist, build, "setup")
    table = lookup(child_table(timing(cell, "CNF", "CK", "setup_rising"), "rise_constraint"), 0.0186, 0.0186)
    return larger_of(figures, table)


def cnf_hold_rise(corner, netlist: Path, build: Path, cell) -> dict:
    """Hold of a rising CNF at 0.0186/0.0186 ns, the larger of a clocked and a rested start."""
    figures = cnf_rise(corner, netlist, build, "hold")
    table = lookup(child_table(timing(cell, "CNF", "CK", "hold_rising"), "rise_constraint"), 0.0186, 0.0186)
    return larger_of(figures, table)


def ck_low_pulse(corner, netlist: Path, build: Path, cell) -> dict:
    """Shortest CK low pulse at 0.0186 ns that writes 1 over 0 and 0 over 1, from a clocked and a rested start.

    From the clocked start CK writes the complement at 1 ns and the held
    bit over it at 5 ns and stays high, D turns at 7.5 ns, and the low
    pulse ends at 11 ns. The rested start is the DC point of that state
    at 10.5 ns, with the pulse ending at 4 ns. Every output must take the
    new bit within 10 % of its delay after a 3 ns low pulse.
    """
    vdd, quick = corner.vdd, 0.0186
    held = {"_a": 0, "_b": 1}
    before = {suffix: {output: bit for output in OUTPUTS} for suffix, bit in held.items()}
    after = {suffix: {output: 1 - bit for output in OUTPUTS} for suffix, bit in held.items()}

    def copies(start: str) -> list:
        lines = []
        for suffix, bit in held.items():
            edges = [] if start == "rested" else [(3.5, bit, quick), (7.5, 1 - bit, quick)]
            lines += [f"vd{suffix} d{suffix} 0 pwl({pwl(1 - bit, edges, vdd)})",
                      f"vsci{suffix} sci{suffix} 0 pwl({pwl(bit, [(time, 1 - level, slew) for time, level, slew in edges], vdd)})",
                      flipflop_line(netlist, suffix, ("d", "sci")), *loads(suffix, 1e-15)]
        return lines

    clocked_clock = [(1.0, 1, quick), (3.0, 0, quick), (5.0, 1, quick)]
    nodeset = rested_nodeset(corner, netlist, build, "ck_low_pulse_levels",
                             [f"vck ck 0 pwl({pwl(0, clocked_clock, vdd)})", "vcnf cnf 0 0", "vse se 0 0",
                              f"vseb seb 0 {vdd:g}", *copies("clocked")], 10.5, before)

    def deck(start: str, width: float) -> tuple:
        measured_edge = 11.0 if start == "clocked" else 4.0
        pulse_edges = [(measured_edge - width, 0, quick), (measured_edge, 1, quick)]
        clock = (clocked_clock if start == "clocked" else []) + pulse_edges
        body = [f"vck ck 0 pwl({pwl(0 if start == 'clocked' else 1, clock, vdd)})", "vcnf cnf 0 0", "vse se 0 0",
                f"vseb seb 0 {vdd:g}", *copies(start)]
        return body + ([nodeset] if start == "rested" else []), measured_edge

    figures = two_starts(corner, netlist, build, "ck_low_pulse", deck, before, after, 0.2, 2.0)
    table = lookup(child_table(timing(cell, "CK", "CK", "min_pulse_width"), "fall_constraint"), quick)
    return larger_of(figures, table)


def setup_sci_fall_clocked(corner, netlist: Path, build: Path, cell) -> dict:
    """Setup of SCI_PDH and SCI_NDH falling together at 0.0186/0.0186 ns, 1 stored by a CK edge 6 ns before."""
    figure = clocked_setup(corner, netlist, build, True, "setup_sci_fall_clocked")
    table = lookup(child_table(timing(cell, "SCI_PDH", "CK", "setup_rising"), "fall_constraint"), 0.0186, 0.0186)
    return {"figure": figure, "liberty": table, "unit": "ns"}


def setup_d_fall(corner, netlist: Path, build: Path, cell) -> dict:
    """Setup of a falling D at 0.0186/0.0186 ns, the larger of a 1 stored 6 ns before and a rested 1."""
    figures = {"clocked": clocked_setup(corner, netlist, build, False, "setup_d_fall_clocked"),
               "rested": rested_setup_d(corner, netlist, build)}
    table = lookup(child_table(timing(cell, "D", "CK", "setup_rising"), "fall_constraint"), 0.0186, 0.0186)
    return larger_of(figures, table)


CASES = {
    "sedff_t1_1:ss/ck_q_fall_held":   ck_q_fall_held,
    "sedff_t1_1:ss/ck_sco_pdh_rise_held": ck_sco_pdh_rise_held,
    "sehlat_1:tt/hold_d_rise_fresh":  hold_d_rise_fresh,
    "sedff_t1_1:ss/ck_q_rise_energy": ck_q_rise_energy,
    "sedff_t1_1:ss/ck_high_pulse":    ck_high_pulse,
    "sedff_t1_1:ss/cnf_q_rise_late_d": cnf_q_rise_late_d,
    "sedff_t1_1:ss/cnf_q_rise_transition_late_d": cnf_q_rise_transition_late_d,
    "sedff_t1_1:tt/setup_sci_fall_clocked": setup_sci_fall_clocked,
    "sedff_t1_1:ss/setup_d_fall":     setup_d_fall,
    "sehlat_1:ss/d_q_fall_energy":    d_q_fall_energy,
    "sedff_t1_1:ss/cnf_setup_rise":   cnf_setup_rise,
    "sedff_t1_1:tt/cnf_hold_rise":    cnf_hold_rise,
    "sedff_t1_1:ss/ck_low_pulse":     ck_low_pulse,
}


def listed_misses(kind: str, cases, path: Path = ROOT / "signoff" / "pending") -> dict:
    """Reason of every pending row keyed CELL:KIND:CORNER/CASE; a row that names no case is an error."""
    if not path.is_file():
        raise HistoryError(f"pending list {path} not found")
    rows = {}
    for line_text in path.read_text().splitlines():
        words = line_text.split(None, 1)
        if words and f":{kind}:" in words[0]:
            cell, _, rest = words[0].partition(f":{kind}:")
            name = f"{cell}:{rest}"
            if name not in cases or len(words) < 2 or len(words[1].split()) < 3:
                raise HistoryError(f"pending row {line_text.strip()!r} names no {kind} case or gives no reason")
            rows[name] = words[1].strip()
    return rows


def listed_reason(result: dict, misses: dict):
    """The pending reason of a listed case that fails, or None for a case that is not listed.

    A listed case that passes is an error, because its row must go.
    """
    if result["case"] not in misses:
        return None
    if result["passed"]:
        raise HistoryError(f"{result['case']} passes, and its pending row must be removed")
    return misses[result["case"]]


def verdict(result: dict) -> dict:
    """Whether the figure lies within 5 % or 2 ps of the Liberty, on either side."""
    figure, table = result["figure"], result["liberty"]
    if result["unit"] == "ns":
        allowed = max(TOLERANCE * abs(figure), FLOOR_NS)
    else:
        allowed = TOLERANCE * abs(figure)
    error = table - figure
    return result | {"error": error, "allowed": allowed, "passed": abs(error) <= allowed}


def run_case(name: str, netlists: Path = NETLISTS, libraries: dict | None = None, build: Path = BUILD) -> dict:
    if name not in CASES:
        raise HistoryError(f"unknown case {name}")
    cell_name, rest = name.split(":")
    corner_name = rest.split("/")[0]
    corners = load_corners()
    if corner_name not in corners:
        raise HistoryError(f"unknown corner {corner_name}")
    netlist = netlists / f"{cell_name}.spice"
    if not netlist.is_file():
        raise HistoryError(f"netlist {netlist} not found")
    library, cell = cell_group((libraries or LIBRARIES)[corner_name], cell_name)
    function = CASES[name]
    if function in (ck_q_rise_energy, d_q_fall_energy):
        result = function(corners[corner_name], netlist, build, cell, library)
    else:
        result = function(corners[corner_name], netlist, build, cell)
    return verdict(result | {"case": name})


def line(result: dict) -> str:
    scale, unit = (1e3, "ps") if result["unit"] == "ns" else (1e3, "fJ")
    detail = f" ({result['detail']})" if "detail" in result else ""
    return (f"history {result['case']}: {result['figure'] * scale:.1f} {unit}{detail}, Liberty "
            f"{result['liberty'] * scale:.1f} {unit}, {result['error'] * scale:+.1f} {unit} against "
            f"{result['allowed'] * scale:.1f} allowed: {'PASS' if result['passed'] else 'FAIL'}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Liberty figures against the history of the stored bit.")
    parser.add_argument("cases", nargs="*", help=f"cases, default all: {', '.join(CASES)}")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--lib", action="append", default=[], metavar="CORNER=PATH")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    libraries = dict(LIBRARIES)
    for item in args.lib:
        corner, _, path = item.partition("=")
        if not path:
            print(f"history: --lib {item!r} is not CORNER=PATH", file=sys.stderr)
            return 2
        libraries[corner] = Path(path)
    names = args.cases or list(CASES)
    try:
        results = run_pool(lambda name: run_case(name, args.netlists, libraries, args.build), names, args.jobs)
    except (HistoryError, SimError, CharError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(line(result))
    return 0 if all(result["passed"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
