"""Agreement of the converter model with the transistors."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, converter
from model.bench import print_parameters
from measure.records import RecordError, conversions, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agreement.sp"
LEVELS = 16
NGSPICE_FAILURES = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*fatal.*)$")


def code_difference(transistor_codes, model_codes):
    """Mean and largest |code difference| in LSB between two conversions of the same levels."""
    transistor_codes = np.asarray(transistor_codes)
    model_codes = np.asarray(model_codes)
    if transistor_codes.size == 0:
        raise RecordError("there are no codes to compare")
    if transistor_codes.shape != model_codes.shape:
        raise RecordError(f"{transistor_codes.size} transistor codes against {model_codes.size} model codes")
    for name, codes in (("transistor", transistor_codes), ("model", model_codes)):
        if not np.issubdtype(codes.dtype, np.number) or np.any(codes != np.round(codes)):
            raise RecordError(f"the {name} codes are not whole numbers: {codes.tolist()}")
    difference = np.abs(transistor_codes.astype(np.int64) - model_codes.astype(np.int64))
    return float(np.mean(difference)), int(np.max(difference))


def expanded_deck(path, folder):
    """Deck text with $ROOT filled in and the project's relative includes read in.

    A co-simulated image is linked into the run folder and named from there, because
    ngspice lowers the case of the path in sim_args.
    """
    path = Path(path)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())

    # Link the co-simulation images
    def link(match):
        image = Path(match[2])
        place = Path(folder) / f"cosim_{image.name}"
        place.unlink(missing_ok=True)
        place.symlink_to(image)
        return f"{match[1]}./{place.name}"

    text = re.sub(r'(sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)

    # Read in the relative includes
    lines = []
    for line in text.splitlines():
        include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if include and not Path(include[1]).is_absolute():
            lines.append(expanded_deck(path.parent / include[1], folder))
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def convert_on_transistors(folder, header, netlist):
    """Input and code of each level from one ngspice run of the agreement deck."""
    folder = Path(folder)
    body = expanded_deck(DECK, folder)
    title = f"* Model agreement on transistors at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    deck = folder / "transistors.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, ".end"]) + "\n")
    (folder / "codes.txt").unlink(missing_ok=True)

    # Run ngspice with its log in the folder
    log = folder / "transistors.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    failures = NGSPICE_FAILURES.findall(log.read_text(errors="replace"))
    if done.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"exit code {done.returncode}"
        raise RecordError(f"ngspice failed on the agreement deck: {reason}; see {log}")

    # Read the codes
    found = conversions(read_table(folder / "codes.txt"))
    if len(found) != LEVELS:
        raise RecordError(f"{len(found)} codes were presented, not {LEVELS}; see {log}")
    return np.array([one.input_v for one in found]), np.array([one.code for one in found])


def convert_on_model(folder, inputs):
    """Codes of the model for the same inputs, from the parameters of its own block runs, without noise."""
    parameters = blocks.measure(folder)
    print_parameters(parameters)
    return np.asarray(converter.convert(np.asarray(inputs), parameters, rng=None))


def child_cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (args.folder and header and netlist):
            raise RecordError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, as signoff sets them")
        folder = Path(args.folder)

        # Convert on transistors
        print(f"converting {LEVELS} levels on transistors", flush=True)
        inputs, transistor_codes = convert_on_transistors(folder, header, netlist)
        transistor_cpu = child_cpu_seconds()
        print(f"transistor run took {transistor_cpu:.0f} CPU-seconds", flush=True)
        for number, (volts, code) in enumerate(zip(inputs, transistor_codes)):
            print(f"level {number:2d}: input {volts * 1e3:9.3f} mV, transistors {code:4d}", flush=True)

        # Convert on the model
        print("measuring the model's blocks and converting the same levels", flush=True)
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        model_codes = convert_on_model(model_folder, inputs)
        print(f"model's block runs took {child_cpu_seconds() - transistor_cpu:.0f} CPU-seconds", flush=True)
        mean_lsb, max_lsb = code_difference(transistor_codes, model_codes)
    except (RecordError, blocks.BlockError, converter.ParameterError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for number, (volts, code, model_code) in enumerate(zip(inputs, transistor_codes, model_codes)):
        print(f"level {number:2d}: input {volts * 1e3:9.3f} mV, transistors {code:4d}, model {int(model_code):4d}")
    print(f"mean_lsb = {mean_lsb:.4f}")
    print(f"max_lsb = {max_lsb}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
