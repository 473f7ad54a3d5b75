"""DC levels on the whole converter and the model's agreement."""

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
from measure.dc_levels import report
from measure.records import RecordError, conversions, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "adc_dc.sp"
LEVELS = 16
AGREEMENT_CORNER = "tt"
NGSPICE_FAILURES = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*fatal.*)$")

# Solver options over [spice] by corner, each passed by the A/B against the reference setting
# (Design failures, Solver settings of the whole-converter decks). None stands since the pair's
# well moved to avdd: reltol=1e-3 then stopped at tt and moved one code at ss_cold.
CORNER_OPTIONS = {}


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


def solver_options(corner, chosen=None):
    """The .option line that the transistor deck adds over [spice], or None for the reference."""
    if chosen == "reference" or (chosen is None and corner == AGREEMENT_CORNER):
        return None
    options = chosen or CORNER_OPTIONS.get(corner)
    return f".option {options}" if options else None


def convert_on_transistors(folder, header, netlist, options=None):
    """Input and code of each level, and the record, from one ngspice run of the adc_dc deck."""
    folder = Path(folder)
    body = expanded_deck(DECK, folder)
    title = f"* DC levels on transistors at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    head = [title, f'.include "{header}"', f'.include "{netlist}"']

    # Set the solver after the header, whose [spice] options a later line overrides
    if options:
        head.append(options)
    deck = folder / "transistors.sp"
    deck.write_text("\n".join(head + [body, ".end"]) + "\n")
    (folder / "codes.txt").unlink(missing_ok=True)

    # Run ngspice with its log in the folder
    log = folder / "transistors.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    failures = NGSPICE_FAILURES.findall(log.read_text(errors="replace"))
    if done.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"exit code {done.returncode}"
        raise RecordError(f"ngspice failed on the adc_dc deck: {reason}; see {log}")

    # Read the codes
    found = conversions(read_table(folder / "codes.txt"))
    if len(found) != LEVELS:
        raise RecordError(f"{len(found)} codes were presented, not {LEVELS}; see {log}")
    return found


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
    parser.add_argument("--solver", help="'reference' for [spice] alone, or options over it, in place of the corner's")
    parser.add_argument("--transistors-only", action="store_true", help="leave out the model at every corner")
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not (args.folder and header and netlist and corner):
            raise RecordError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set, "
                              "as signoff sets them")
        folder = Path(args.folder)
        options = solver_options(corner, args.solver)

        # Convert on transistors
        print(f"converting {LEVELS} levels on transistors at {corner} with "
              f"{options or 'the reference solver setting'}", flush=True)
        found = convert_on_transistors(folder, header, netlist, options)
        transistor_cpu = child_cpu_seconds()
        print(f"transistor run took {transistor_cpu:.0f} CPU-seconds", flush=True)
        report(found, LEVELS)
        if corner != AGREEMENT_CORNER or args.transistors_only:
            return 0

        # Convert on the model
        print("measuring the model's blocks and converting the same levels", flush=True)
        inputs = np.array([one.input_v for one in found])
        transistor_codes = np.array([one.code for one in found])
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        model_codes = convert_on_model(model_folder, inputs)
        print(f"model's block runs took {child_cpu_seconds() - transistor_cpu:.0f} CPU-seconds", flush=True)
        mean_lsb, max_lsb = code_difference(transistor_codes, model_codes)
    except (RecordError, blocks.BlockError, converter.ParameterError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1

    for number, (volts, code, model_code) in enumerate(zip(inputs, transistor_codes, model_codes)):
        print(f"level {number:2d}: input {volts * 1e3:9.3f} mV, transistors {code:4d}, model {int(model_code):4d}")
    print(f"agreement_mean_lsb = {mean_lsb:.4f}")
    print(f"agreement_max_lsb = {max_lsb}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
