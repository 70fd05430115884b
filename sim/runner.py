# ------------------------------------------------------------------------
# runner.py  Run folders, batch ngspice runs and measurements
# ------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from string import Template

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sehcells.limits.toml"
KIT    = "ihp-sg13g2"


class SimError(Exception):
    pass


# ------------------------------------------------------------------------
# Corners and kit files
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


def load_corners(path: Path = LIMITS) -> dict:
    if not path.is_file():
        raise SimError(f"corner table {path} not found")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for row in table.get("corner", []):
        corners[row["name"]] = Corner(row["name"], f"mos_{row['process']}", float(row["vdd"]), float(row["temp"]))
    if not corners:
        raise SimError(f"{path}: no [[corner]] rows")
    return corners


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def models_path() -> Path:
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def kit_environment() -> dict:
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))


def executable(program: str) -> str:
    found = shutil.which(program)
    if found is None:
        raise SimError(f"{program} not found on PATH")
    return found


# ------------------------------------------------------------------------
# Decks and run folders
# ------------------------------------------------------------------------

def render(template: Path, values: dict) -> str:
    text = Path(template).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as missing:
        raise SimError(f"{Path(template).name}: no value for {missing}") from None


def prepare_folder(folder: Path) -> Path:
    """Run folder with the kit's .spiceinit, held to one thread.

    OMP_NUM_THREADS alone still leaves ngspice two threads, so every
    folder gets its own num_threads setting.
    """
    spiceinit = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimError(f"kit .spiceinit {spiceinit} not found")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    return folder


def write_deck(folder: Path, text: str, name: str = "deck.sp") -> Path:
    prepare_folder(folder)
    deck = folder / name
    deck.write_text(text)
    return deck


# ------------------------------------------------------------------------
# Netlist under test
# ------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: str) -> list:
    """Ports of .SUBCKT cell in netlist, continuation lines joined."""
    if not netlist.is_file():
        raise SimError(f"netlist {netlist} not found")
    logical = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise SimError(f"{netlist}: .SUBCKT {cell} has no ports")
            return ports
    raise SimError(f"{netlist}: no .SUBCKT {cell}")


def instance_line(netlist: Path, cell: str, nets: dict, instance: str = "xdut") -> str:
    ports = subckt_ports(netlist, cell)
    by_name = {name.upper(): net for name, net in nets.items()}
    unknown = [port for port in ports if port.upper() not in by_name]
    if unknown:
        raise SimError(f"{netlist}: port {', '.join(unknown)} of {cell} is not driven by the bench")
    missing = sorted(set(by_name) - {port.upper() for port in ports})
    if missing:
        raise SimError(f"{netlist}: {cell} lacks port {', '.join(missing)}")
    return f"{instance} " + " ".join(by_name[port.upper()] for port in ports) + f" {cell}"


# ------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*(error|fatal)|\berror\b", re.IGNORECASE)


def error_lines(text: str) -> list:
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def failed_measurements(text: str, names) -> set:
    """Those of the named .meas results that ngspice reports as failed."""
    wanted = {name.lower() for name in names}
    failed = set()
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) >= 4 and words[0] in (".meas", ".measure") and words[2] in wanted and words[-1] == "failed!":
            failed.add(words[2])
    return failed


def ngspice(folder: Path, deck: Path, program: str = "ngspice", optional=()) -> str:
    """Batch run of deck in folder; stdout, or SimError on any error line.

    A failed measurement among the optional names is not an error, so
    that a delay can be measured on a run that may never switch. ngspice
    reports such failures on stderr, which then follows stdout in the
    returned text.
    """
    result = subprocess.run([executable(program), "-b", deck.name], cwd=folder, env=kit_environment(),
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"{folder}: ngspice exited with {result.returncode}")
    failed = failed_measurements(result.stdout + result.stderr, optional)
    errors = [line for line in error_lines(result.stdout + result.stderr)
              if not any(line.lower().split()[:3] == ["error:", "measure", name] for name in failed)]
    if errors:
        raise SimError(f"{folder}: ngspice reported: {errors[0]}")
    return result.stdout + result.stderr if optional else result.stdout


# ------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------

MEASURE_LINE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*(\S+)(.*)$", re.IGNORECASE)


def read_number(name: str, word: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise SimError(f"measurement {name}: cannot read {word!r}") from None
    if not math.isfinite(value):
        raise SimError(f"measurement {name}: value {word!r}")
    return value


def parse_measurements(text: str, names: list, optional=()) -> dict:
    """Values of the named .meas results in ngspice output.

    An optional measurement that ngspice reports as failed comes back as
    None. Any other name without a value is an error.
    """
    failed = failed_measurements(text, optional)
    wanted = set(names) | set(optional)
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in wanted or name in failed:
            continue
        value = read_number(name, match.group(2))
        if name in found and found[name] != value:
            raise SimError(f"measurement {name}: given twice")
        found[name] = value
    found |= {name: None for name in failed}
    missing = [name for name in list(names) + list(optional) if name not in found]
    if missing:
        raise SimError(f"measurement {', '.join(missing)} missing from ngspice output")
    return found


LOGIC_LOW  = 0.1
LOGIC_HIGH = 0.9


def logic_level(value: float, vdd: float):
    """1 above 90 % of VDD, 0 below 10 %, None in between."""
    if value >= LOGIC_HIGH * vdd:
        return 1
    if value <= LOGIC_LOW * vdd:
        return 0
    return None


# ------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------

def pool_size() -> int:
    return max(1, os.cpu_count() or 1)


def run_pool(work, items: list, jobs: int | None = None) -> list:
    """work(item) for every item, jobs at a time, results in item order."""
    if not items:
        return []
    jobs = max(1, min(jobs or pool_size(), len(items)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, items))


def run_when_ready(work, items: list, ready, finish, jobs: int | None = None) -> None:
    """work(item) for every item, jobs at a time, each started as soon as ready(item) holds.

    finish(item, result) takes each result in this thread as it comes in,
    and ready is asked again after it, so an item may wait for others. An
    item that can never start, or a failed work, is an error once the
    runs already started have ended.
    """
    waiting = list(items)
    running = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs or pool_size())) as pool:
        while waiting or running:
            for item in [item for item in waiting if ready(item)]:
                waiting.remove(item)
                running[pool.submit(work, item)] = item
            if not running:
                raise SimError(f"{len(waiting)} runs wait for results that no run makes")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                finish(running.pop(future), future.result())
