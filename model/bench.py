"""Converter model bench."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import blocks, converter, front_end
from measure.code_records import write_codes
from measure.linearity import code_density
from measure.records import RecordError
from measure.spectrum import sine_figures

# Seed of the noise draws when the bench runs outside signoff, which sets SIGNOFF_SEED
STANDALONE_SEED = 17

FULL_SCALE = 0.9
SINE_LEVEL_DB = -0.5
SINE_SAMPLES = 4096
SINE_CYCLES = 2007
HISTOGRAM_SAMPLES = 2**20
HISTOGRAM_CYCLES = 10487
HISTOGRAM_OVERDRIVE = 1.01
EDGE_SEARCH_STEPS = 40

UNITS = {"V": (1e3, "mV"), "V rms": (1e6, "uV rms"), "s": (1e9, "ns"), "F": (1e15, "fF"),
         "V/s": (1e-3, "mV/us"), "K": (1, "K")}


def shown(parameter):
    scale, unit = UNITS.get(parameter.unit, (1, parameter.unit))
    values = np.atleast_1d(np.asarray(parameter.value, dtype=float)) * scale
    text = np.array2string(values if values.size > 1 else values[0], precision=4, max_line_width=10**6,
                           separator=" ", floatmode="maxprec", suppress_small=False)
    return text, unit


def print_parameters(parameters):
    for name, parameter in parameters.items():
        text, unit = shown(parameter)
        if "\n" in text:
            text = " ".join(text.split())
        print(f"parameter {name} in {unit} from {parameter.source}: {text}")


def transition(parameters, low, high, below_code):
    """Input where the noiseless code first exceeds below_code, by bisection."""
    for _ in range(EDGE_SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if converter.convert([middle], parameters)[0] > below_code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def histogram_sine(parameters, samples=HISTOGRAM_SAMPLES, cycles=HISTOGRAM_CYCLES):
    """Coherent sine 1% over the converter's own full scale, centred on its end transitions."""
    top = 2**converter.BITS - 1
    first = transition(parameters, -2 * FULL_SCALE, 2 * FULL_SCALE, 0)
    last = transition(parameters, -2 * FULL_SCALE, 2 * FULL_SCALE, top - 1)
    if not last > first:
        raise RecordError(f"the noiseless transfer has its last transition at {last:.4f} V, below its first")
    span = (last - first) * (top + 1) / (top - 1)
    print(f"transitions 0 to 1 at {1e3 * first:.3f} mV and {top - 1} to {top} at {1e3 * last:.3f} mV, "
          f"full scale {1e3 * span:.2f} mV peak to peak")
    return converter.Sine(HISTOGRAM_OVERDRIVE * span / 2, cycles, samples, offset=(first + last) / 2)


def write_linearity(path, density):
    """DNL and INL of each interior code, a line each, for the datasheet's plots."""
    lines = ["code dnl_lsb inl_lsb"]
    lines += [f"{code} {dnl:.5f} {inl:.5f}" for code, dnl, inl in zip(density.codes, density.dnl, density.inl)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder of the block decks (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: no run folder, give --folder or run through signoff", file=sys.stderr)
        return 1
    seed = int(os.environ.get("SIGNOFF_SEED") or STANDALONE_SEED)
    started = time.process_time()

    try:
        # parameters from the block runs
        parameters = blocks.measure(Path(folder))
        print_parameters(parameters)
        steps = {name: parameters[name].value for name in ("step_p_dn", "step_n_dn", "step_p_up", "step_n_up")}
        errors = front_end.bit_step_errors(steps)
        for direction, error in errors.items():
            print(f"bit step errors {direction}, bit 0 to 8, in LSB: " + " ".join(f"{value:+.4f}" for value in error))
        step_error = front_end.step_error_lsb(steps)
        rng = np.random.default_rng(seed)
        print(f"noise seed {seed}")

        # near-Nyquist sine for SNDR, SFDR and ENOB
        sine = converter.Sine(FULL_SCALE * 10 ** (SINE_LEVEL_DB / 20), SINE_CYCLES, SINE_SAMPLES)
        codes = converter.convert(sine, parameters, rng)
        figures = sine_figures(codes, sine.volts())
        write_codes(Path(folder) / "sine_codes.txt", codes, sine.volts())
        print(f"sine of {sine.frequency / 1e3:.3f} kHz at {SINE_LEVEL_DB} dBFS, {SINE_SAMPLES} samples, "
              f"largest spur on bin {figures.spur_bin}")

        # code histogram of a sine over the full scale for DNL and INL
        sine = histogram_sine(parameters)
        density = code_density(converter.convert(sine, parameters, rng))
        write_linearity(Path(folder) / "linearity.txt", density)
        print(f"histogram of {HISTOGRAM_SAMPLES} samples at {sine.frequency / 1e3:.3f} kHz: "
              f"largest |DNL| at code {density.worst_dnl_code}, largest |INL| at code {density.worst_inl_code}")
    except (blocks.BlockError, converter.ParameterError, RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"step_error_lsb = {step_error:.4f}")
    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"dnl_lsb = {density.dnl_lsb:.4f}")
    print(f"inl_lsb = {density.inl_lsb:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
