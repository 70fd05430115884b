# ------------------------------------------------------------------------
# stimulus.py  Sources, edges and netlist helpers of the characteriser
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from sim.runner import Corner

NS = 1e-9
PF = 1e-12

# Straight input ramps, so the 20 % to 80 % slew is 0.6 of the full ramp
SLEW_SHARE = 0.6


class CharError(Exception):
    pass


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Wave:
    """Source that starts at a level and ramps to each level in turn.

    Edge k starts at parameter NAME_tK and lasts NAME_rK, where NAME is
    timing or else the net, so one deck serves every step of a session
    and two nets that share timing switch together. A level is 0, 1 or
    the name of a parameter that holds a voltage.
    """
    net: str
    start: int
    levels: tuple = ()
    timing: str = ""

    @property
    def key(self) -> str:
        return self.timing or self.net

    def pwl(self, vdd: float) -> str:
        def volts(level):
            return f"{{{level}}}" if isinstance(level, str) else f"{level * vdd:g}"

        level = self.start
        points = [f"0 {volts(level)}"]
        for number, target in enumerate(self.levels):
            begin, length = f"{self.key}_t{number}", f"{self.key}_r{number}"
            points += [f"{{{begin}}} {volts(level)}", f"{{{begin}+{length}}} {volts(target)}"]
            level = target
        points.append(f"1 {volts(level)}")
        return " ".join(points)

    def defaults(self, vdd: float) -> dict:
        values = {}
        for number, level in enumerate(self.levels):
            values[f"{self.key}_t{number}"] = (1 + 10 * number) * NS
            values[f"{self.key}_r{number}"] = 1 * NS
            if isinstance(level, str):
                values[level] = vdd
        return values


def ramp(slew_ns: float) -> float:
    return slew_ns * NS / SLEW_SHARE


def edge(net: str, number: int, middle: float, slew_ns: float) -> dict:
    """Parameters of edge number of net with its 50 % point at middle."""
    length = ramp(slew_ns)
    return {f"{net}_t{number}": middle - length / 2, f"{net}_r{number}": length}


def pulse(opening: float, closing: float, slew_ns: float, vdd: float, net: str = "clock", level: str = "peak") -> dict:
    """Clock pulse with its 50 % points at opening and closing.

    A pulse narrower than the ramp is a triangle that peaks below VDD,
    with both sides at the slope of the slew.
    """
    length = ramp(slew_ns)
    width = closing - opening
    if width <= 0:
        raise CharError(f"pulse of width {width!r}")
    if width >= length:
        return {f"{net}_t0": opening - length / 2, f"{net}_r0": length, level: vdd,
                f"{net}_t1": closing - length / 2, f"{net}_r1": length}
    side = (length + width) / 2
    return {f"{net}_t0": opening - length / 2, f"{net}_r0": side, level: vdd * (0.5 + width / (2 * length)),
            f"{net}_t1": opening - length / 2 + side + 1e-15, f"{net}_r1": side}


# ------------------------------------------------------------------------
# Run folders and energy
# ------------------------------------------------------------------------

def folder(build: Path, cell: str, corner: Corner, name: str) -> Path:
    return build / cell / corner.name / name


def energy(bench, charge: float, leakage_pw: float, length: float, load_pf: float = 0.0) -> float:
    """Energy in pJ drawn from VDD beyond the cell's leakage and a charged load.

    charge is the integral of i(vvdd), which is negative while the supply
    delivers current. The leakage taken off is the cell's settled figure
    over the window, never a current read in the run, which near a write
    is still the settling current of PDH and NDH.
    """
    drawn = -bench.vdd * charge - leakage_pw * 1e-12 * length
    return (drawn - load_pf * PF * bench.vdd ** 2) / PF


# ------------------------------------------------------------------------
# Histories
# ------------------------------------------------------------------------
# PDH and NDH are written through one pass device and keep moving for
# microseconds after a write, and delays, constraints and energies move
# with them. Every table is taken at both ends of that history and keeps
# the slower delay and the larger constraint or energy:
#   fresh   the stored bit was written a few ns before the measured edge
#   rested  the stored bit sits at its DC point, where PDH and NDH have
#           stopped moving
HISTORIES = ("fresh", "rested")


def slower(rows: list, keys: tuple) -> dict:
    """One row from rows of the same point in each history: the largest value of each key."""
    if not rows:
        raise CharError("no history to reduce")
    found = dict(rows[0])
    for key in keys:
        values = [row[key] for row in rows]
        if any(value is None or value != value for value in values):
            raise CharError(f"{key}: {values!r} in a history")
        found[key] = max(values)
    return found


def edge_pair(bench, net: str, slew: float, lead: float) -> tuple:
    """Parameters, window, edge starts, stop and supply and pin measures of an edge pair on net.

    The second edge comes one window after the first, and the run stops
    one window after the second.
    """
    window = bench.window(slew, 0.0)
    first = lead + ramp(slew) / 2
    second = first + window
    stop = second + window
    starts = (first - ramp(slew) / 2, second - ramp(slew) / 2)
    parameters = edge(net, 0, first, slew) | edge(net, 1, second, slew)
    measures = [
        f"meas tran supply_first integ i(vvdd) from={starts[0]:.6g} to={starts[1]:.6g}",
        f"meas tran supply_second integ i(vvdd) from={starts[1]:.6g} to={stop:.6g}",
        f"meas tran pin_first integ i(v{net}) from={starts[0]:.6g} to={starts[1]:.6g}",
        f"meas tran pin_second integ i(v{net}) from={starts[1]:.6g} to={stop:.6g}",
    ]
    return parameters, window, starts, stop, measures


def edge_pair_row(bench, values: dict, leakage_pw: float, starts: tuple, stop: float, rising_first: bool) -> dict:
    """Energy and pin charge over swing of each edge of a pair that leaves the outputs.

    values holds supply_first, supply_second, pin_first and pin_second,
    integrated from starts[0] to starts[1] and from starts[1] to stop.
    """
    first_energy = energy(bench, values["supply_first"], leakage_pw, starts[1] - starts[0])
    second_energy = energy(bench, values["supply_second"], leakage_pw, stop - starts[1])
    first_charge = values["pin_first"] / bench.vdd / PF
    second_charge = values["pin_second"] / bench.vdd / PF
    return {
        "rise_power": first_energy if rising_first else second_energy,
        "fall_power": second_energy if rising_first else first_energy,
        "rise_capacitance": -(first_charge if rising_first else second_charge),
        "fall_capacitance": second_charge if rising_first else first_charge,
    }


def merged_histories(found: dict) -> list:
    """Edge-pair rows of every history merged point by point.

    Each row keeps the larger energy of the histories and the pin
    capacitance of each, as a list.
    """
    rows = []
    for points in zip(*(found[history] for history in HISTORIES)):
        row = slower(list(points), ("rise_power", "fall_power"))
        row["rise_capacitance"] = [point["rise_capacitance"] for point in points]
        row["fall_capacitance"] = [point["fall_capacitance"] for point in points]
        rows.append(row)
    return rows


# ------------------------------------------------------------------------
# Netlist of the cell
# ------------------------------------------------------------------------

def logical_lines(text: str) -> list:
    """Lines of a SPICE text with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def held_copy(netlist: Path, cell: str, nodes, name: str = "") -> str:
    """The cell's subcircuit with nodes (one name or several) brought out as more ports."""
    nodes = (nodes,) if isinstance(nodes, str) else tuple(nodes)
    lines = netlist.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            lines[number] = line.replace(words[1], name or f"{cell}_held", 1)
            end = number
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            lines[end] += "".join(f" {node}" for node in nodes)
            return "\n".join(lines) + "\n"
    raise CharError(f"{netlist}: no .SUBCKT {cell}")


def inner_nets(netlist: Path, cell: str) -> list:
    """Nets inside the cell's subcircuit that are not ports, in lower case.

    Devices are read as subcircuit calls (X, nodes, model, parameters),
    MOSFETs (M, four nodes), and two-terminal R and C elements.
    """
    lines = logical_lines(netlist.read_text())
    ports, nets, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = {word.lower() for word in words[2:] if "=" not in word}
            inside = True
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            break
        positional = [word for word in words[1:] if "=" not in word]
        if head[0] == "x":
            found = positional[:-1]
        elif head[0] == "m":
            found = positional[:4]
        elif head[0] in "rc":
            found = positional[:2]
        else:
            continue
        nets += [net.lower() for net in found if net.lower() not in ports and net.lower() not in nets]
    if ports is None:
        raise CharError(f"{netlist}: no .SUBCKT {cell}")
    return nets
