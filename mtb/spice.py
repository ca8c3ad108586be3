# ------------------------------------------------------------------------------
# spice.py    ngspice runs, logs and figures
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class SignoffError(RuntimeError):
    pass


ERROR_START = re.compile(r"^(error|fatal)\b", re.IGNORECASE)
ERROR_PHRASES = ("timestep too small", "simulation(s) aborted", "unable to open")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


# ------------------------------------------------------------------------------
# running a deck
# ------------------------------------------------------------------------------

def run_deck(deck, folder, name="bench", init_dir=None, tolerated=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    environment = dict(os.environ)
    if init_dir is not None:
        environment["SPICE_USERINIT_DIR"] = str(init_dir)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace")
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    log_path.write_text(result.stdout)

    check_log(result.stdout, log_path, tolerated)
    if result.returncode != 0:
        raise SimulationError(f"{log_path}: ngspice exit code {result.returncode}")
    return result.stdout


def check_log(text, source="log", tolerated=None):
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lowered = stripped.lower()
        if ERROR_START.match(stripped) or any(phrase in lowered for phrase in ERROR_PHRASES):
            if tolerated is None or not tolerated(stripped):
                raise SimulationError(f"{source}, line {number}: {stripped}")


REVERSAL = re.compile(rf"^Error: time reversal \(({NUMBER})->({NUMBER})\) in Icarus Shim VPI!$")


def small_reversal(limit):
    """A rule for check_log. ngspice reports a time reversal when it rejects a
    step after Icarus has already advanced, and carries on with the logic that
    much ahead. A reversal shorter than the limit (seconds) is let through."""

    def rule(line):
        match = REVERSAL.match(line)
        return bool(match) and 0 <= float(match[1]) - float(match[2]) < limit

    return rule


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

OP_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


def operating_point(path):
    """Node voltages from ngspice's 'print all' of an operating point. Branch
    currents and the models' internal nodes (names with #) are left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no operating point written")
    voltages = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = OP_LINE.match(line)
        if not match:
            raise SimulationError(f"{path}, line {number}: unreadable operating point line {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"{path}, line {number}: {name} is {value}")
        if "#" in name or name.endswith("branch"):
            continue
        voltages[name] = value
    if not voltages:
        raise SimulationError(f"{path}: no node voltages")
    return voltages


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def print_figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# signoff command benches
# ------------------------------------------------------------------------------

@dataclass
class Signoff:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    seed: int = None  # empty outside a mismatch sample
    process: str = ""


def signoff_environment(environment=None):
    environment = os.environ if environment is None else environment
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP")
    missing = [f"SIGNOFF_{name}" for name in names + ("SEED",) if f"SIGNOFF_{name}" not in environment]
    missing += [f"SIGNOFF_{name}" for name in names if f"SIGNOFF_{name}" not in missing and not environment[f"SIGNOFF_{name}"]]
    if missing:
        raise SignoffError(f"not set: {' '.join(missing)} (run under signoff)")
    value = {name: environment[f"SIGNOFF_{name}"] for name in names + ("SEED",)}
    try:
        return Signoff(header=Path(value["HEADER"]), netlist=Path(value["NETLIST"]),
                       folder=Path(value["DIR"]), corner=value["CORNER"],
                       vdd=float(value["VDD"]), temp=float(value["TEMP"]),
                       seed=int(value["SEED"]) if value["SEED"] else None, process=value["PROCESS"])
    except ValueError as error:
        raise SignoffError(f"unreadable signoff setting: {error}") from None


def signoff_deck(title, signoff, body, includes=()):
    if "\n" in title or not title.strip():
        raise ValueError("the title must be one non-empty line")
    lines = [title, f".include {signoff.header}", f".include {signoff.netlist}"]
    lines += [f".include {Path(include).resolve()}" for include in includes]
    lines.append(body.rstrip("\n"))
    if not body.rstrip().lower().endswith(".end"):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def cpu_minutes():
    """CPU time of this process and of the runs that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60
