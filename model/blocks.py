"""Block runs of the converter model."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import front_end
from measure.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "sar_adc.spice"
FRONT_END_DECK = ROOT / "benches" / "model_front_end.sp"
NOISE_DECK = ROOT / "benches" / "cmp_noise.sp"
OFFSET_DECK = ROOT / "benches" / "cmp_offset.sp"
CORNER_TEMPERATURE = "SIGNOFF_TEMP"
NGSPICE_FAILURE = re.compile(r"(?m)^(Error.*|.*(?i:timestep too small).*|.*simulation\(s\) aborted.*)$")

# Figures read from the comparator decks, as parameter: (printed name, scale to SI, unit)
NOISE_FIGURES = {
    "noise_lp": ("lp_uv", 1e-6, "V rms"),
    "noise_ln": ("ln_uv", 1e-6, "V rms"),
}
OFFSET_FIGURES = {
    "offset_lp": ("offset_lp_mv", 1e-3, "V"),
    "offset_ln": ("offset_mv", 1e-3, "V"),
    "threshold_after_low": ("after_minus_mv", 1e-3, "V"),
    "threshold_after_high": ("after_plus_mv", 1e-3, "V"),
}


class BlockError(Exception):
    """A block run failed or printed no figure that the model needs."""


@dataclass
class Parameter:
    value: object
    unit: str
    source: str


class Parameters(dict):
    """Parameters by name, with the deck runs that gave them."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.runs = []


@dataclass
class DeckRun:
    name: str
    cpu_seconds: float
    log: Path


def environment_file(name):
    """Path named by a variable that signoff sets for a command bench."""
    text = os.environ.get(name)
    if not text:
        raise BlockError(f"{name} is not set, so the block decks have no models or cells (run through signoff)")
    path = Path(text)
    if not path.is_file():
        raise BlockError(f"{name} names {path}, which does not exist")
    return path


def compose(deck, folder, extra=()):
    """A copy of a deck in the run folder that includes the run's models and cells."""
    lines = deck.read_text().splitlines()
    title, body = lines[0], lines[1:]
    head = [title,
            f".include {environment_file('SIGNOFF_HEADER')}",
            f".include {environment_file('SIGNOFF_NETLIST')}"]
    head += [f".include {path}" for path in extra]
    target = folder / deck.name
    target.write_text("\n".join(head + body) + "\n")
    return target


def run_deck(name, deck, folder):
    """Run one deck in ngspice, one thread, and return its CPU time and log."""
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    if finished.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {finished.returncode}, see {log}")
    print(f"deck {name}: {cpu:.1f} CPU-s", flush=True)
    failure = NGSPICE_FAILURE.search(text)
    if failure:
        raise BlockError(f"{name}: ngspice reported a failure ({failure[0].strip()}), see {log}")
    return DeckRun(name, cpu, log)


def printed(run, figures):
    """Parameters from 'name = number' lines of a deck's log, each needed exactly once."""
    text = run.log.read_text(errors="replace")
    found, missing = {}, []
    for parameter, (name, scale, unit) in figures.items():
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            missing.append(name if not values else f"{name} ({len(values)} times)")
            continue
        try:
            number = float(values[0])
        except ValueError:
            raise BlockError(f"{run.name} printed {name} as {values[0]!r}, not a number") from None
        if not np.isfinite(number):
            raise BlockError(f"{run.name} printed {name} as {number}")
        found[parameter] = Parameter(number * scale, unit, run.name)
    if missing:
        raise BlockError(f"{run.name} printed no single value of {', '.join(missing)}, see {run.log}")
    return found


def measure(folder):
    """Run the block decks in folder at the run's corner and sample and return the parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Parameters()
    runs = parameters.runs
    temperature = os.environ.get(CORNER_TEMPERATURE)
    if temperature is None:
        raise BlockError(f"{CORNER_TEMPERATURE} is not set, so the corner's temperature is unknown")
    parameters["temperature"] = Parameter(float(temperature) + 273.15, "K", "corner")

    # front end: steps, held values, tracking and droop
    plan = front_end.schedule()
    (folder / "stimulus.inc").write_text(plan.stimulus())
    run = run_deck("model_front_end", compose(FRONT_END_DECK, folder, [TOP]), folder)
    runs.append(run)
    try:
        found = front_end.analyse(folder / "front_end.txt", plan)
    except RecordError as error:
        raise BlockError(f"model_front_end: {error}") from None
    parameters.update({name: Parameter(value, unit, run.name) for name, (value, unit) in found.items()})

    # comparator noise in each mode
    run = run_deck("cmp_noise", compose(NOISE_DECK, folder), folder)
    runs.append(run)
    parameters.update(printed(run, NOISE_FIGURES))

    # comparator offsets and LP thresholds after a full-scale decision
    run = run_deck("cmp_offset", compose(OFFSET_DECK, folder), folder)
    runs.append(run)
    parameters.update(printed(run, OFFSET_FIGURES))
    return parameters
