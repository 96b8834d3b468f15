# ngspice runs and their output

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

FAILURES = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such vector|"
    r"is not available|can't evaluate|unable to open|undefined parameter|too (few|many) parameters|unknown model|"
    r"could not find a valid modelname|transient op", re.I | re.M)
KLU_OPTION = re.compile(r"^\.option klu[ \t]*$", re.I | re.M)
OP_FAILURE = re.compile(r"transient op|gmin stepping failed|source stepping failed|timestep too small|singular matrix",
                        re.I)
WIRE = re.compile(r"^(Rw\d+\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.I)
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def check_log(text, what):
    """Raise on any sign of a failed or fallen-back simulation in an ngspice log."""
    if not text.strip():
        raise SimulationError(f"{what}: ngspice wrote nothing")
    found = FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"{what}: ngspice reported '{line.strip()[:160]}'")


def run(deck, log):
    """Run ngspice in batch mode on one deck and return its log, raising on any failure."""
    deck, log = Path(deck), Path(log)
    # Keep stderr apart and append it after the run, because ngspice's unbuffered notes can otherwise land
    # inside a buffered line of stdout and split a printed value.
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.PIPE, cwd=deck.parent)
    text = log.read_text(errors="replace")
    notes = done.stderr.decode(errors="replace")
    if notes:
        text += "\n" + notes
        log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    check_log(text, deck.name)
    return text


def run_klu_first(deck, log):
    """Run a deck that selects KLU, and run a copy with Sparse if KLU's operating point failed.

    KLU factors the extracted RC network several times faster, but its operating point has failed on some
    netlists where Sparse converges, so a failure there costs a second run rather than the bench."""
    deck, log = Path(deck), Path(log)
    text = deck.read_text()
    if not KLU_OPTION.search(text):
        raise SimulationError(f"{deck.name} does not select KLU")
    try:
        return run(deck, log)
    except SimulationError as error:
        if not OP_FAILURE.search(log.read_text(errors="replace")):
            raise
        print(f"{deck.name}: KLU failed ({error}); running it again with Sparse", file=sys.stderr)
    sparse = deck.with_name(f"{deck.stem}_sparse{deck.suffix}")
    sparse.write_text(KLU_OPTION.sub("* KLU's operating point failed in the first run, so this copy keeps Sparse", text))
    return run(sparse, log.with_name(f"{log.stem}_sparse{log.suffix}"))


def read_values(text):
    """{name: value} of the lines 'name = number' in a log; the last one wins."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def read_table(path, names, scale="time", rising=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name, after the scale
    (time, frequency or v-sweep), which must rise from row to row unless rising is False (a nested sweep)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    wanted = [scale, *(name.lower() for name in names)]
    if header != wanted:
        raise SimulationError(f"{path} has the columns {header}, not {wanted}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise SimulationError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if rising and not np.all(np.diff(data[:, 0]) > 0):
        raise SimulationError(f"{path}: {scale} does not rise from row to row")
    return {name: data[:, column] for column, name in enumerate(wanted)}


def need(values, name, what):
    """One finite value of a log, or a SimulationError that names it."""
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{what}: no value of {name} was printed")
    return value


def signoff_environment(names):
    """{name: value} of the SIGNOFF_ variables that a command bench needs, lower-cased, or a SimulationError."""
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError(f"the bench needs SIGNOFF_{', SIGNOFF_'.join(missing)} (run it through signoff)")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def scaled_wires(netlist, scale, folder):
    """A copy of an extracted netlist in folder with every wire resistance (Magic's Rw elements) times scale."""
    if not scale > 0:
        raise SimulationError(f"a wire scale of {scale} is not positive")
    source = Path(netlist)
    lines, count = [], 0
    for line in source.read_text(errors="replace").split("\n"):
        match = WIRE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise SimulationError(f"{source}: wire resistor '{line[:60]}' has no plain value") from None
            line = f"{match[1]}{value * scale:.6g}{match[3]}"
            count += 1
        lines.append(line)
    if count == 0:
        raise SimulationError(f"{source} holds no wire resistance to scale; extract it with parasitics = \"rc\"")
    target = Path(folder) / f"scaled_{source.name}"
    target.write_text("\n".join(lines))
    return target, count


def wire_scale(told):
    """Point told at a netlist with scaled wires when WIRE_SCALE asks for it (a crossing outside CI), and return the scale."""
    asked = os.environ.get("WIRE_SCALE")
    if not asked:
        return 1.0
    try:
        scale = float(asked)
    except ValueError:
        raise SimulationError(f"WIRE_SCALE={asked!r} is not a number") from None
    told["netlist"], _ = scaled_wires(told["netlist"], scale, told["dir"])
    return scale


def report(found):
    """Print every figure as name = value, with the CPU time of the bench's ngspice runs as cpu_s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
