"""Code error of DC levels against the least-squares line."""

import argparse
import sys

import numpy as np

from measure.records import RecordError, conversions, read_table

LSB = 1.8 / 1024
MID_CODE = 511.5
GAIN_LIMIT = 0.05
OFFSET_LIMIT_LSB = 16


def level_means(inputs, codes, per_level=2):
    """Mean input and mean code of each level; conversions come in groups of per_level."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(codes) < 2 * per_level or len(codes) % per_level:
        raise RecordError(f"{len(codes)} conversions do not make whole levels of {per_level}")
    return inputs.reshape(-1, per_level).mean(axis=1), codes.reshape(-1, per_level).mean(axis=1)


def gain_error(inputs, codes, per_level=2):
    """Least-squares gain against the ideal 1/LSB, as a signed fraction."""
    level_inputs, level_codes = level_means(inputs, codes, per_level)
    slope, _ = np.polyfit(level_inputs, level_codes, 1)
    return float(slope * LSB - 1)


def code_error(inputs, codes, per_level=2):
    """Largest |mean code - line| over the levels, and whether the fitted line was used.

    The line is fitted by least squares; a line whose gain is off by more than 5% or
    whose offset is off by more than 16 LSB counts as no fit, and the ideal transfer is
    used in its place.
    """
    level_inputs, level_codes = level_means(inputs, codes, per_level)
    slope, intercept = np.polyfit(level_inputs, level_codes, 1)
    gain_error = abs(slope * LSB - 1)
    offset_error = abs(intercept - MID_CODE)
    fitted = gain_error <= GAIN_LIMIT and offset_error <= OFFSET_LIMIT_LSB
    if not fitted:
        slope, intercept = 1 / LSB, MID_CODE
    error = np.abs(level_codes - (slope * level_inputs + intercept))
    return float(np.max(error)), fitted


def report(found, conversions_expected=16):
    """Print each code against its ideal, then code_error_lsb and gain_error_pct."""
    if len(found) != conversions_expected:
        raise RecordError(f"{len(found)} codes were presented, not {conversions_expected}")
    for number, one in enumerate(found):
        ideal = int(np.floor(one.input_v / LSB)) + 512
        print(f"conversion {number}: input {one.input_v * 1e3:9.3f} mV, code {one.code:4d}, ideal {ideal:4d}")
    volts = [one.input_v for one in found]
    codes = [one.code for one in found]
    error, fitted = code_error(volts, codes)
    gain = gain_error(volts, codes)
    print("error taken against the " + ("least-squares line" if fitted else "ideal transfer, as the line is off"))
    print(f"code_error_lsb = {error:.4f}")
    print(f"least-squares gain {100 * gain:+.3f}% against ideal")
    print(f"gain_error_pct = {100 * abs(gain):.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the adc_dc bench")
    parser.add_argument("--conversions", type=int, default=16)
    args = parser.parse_args(argv)
    try:
        report(conversions(read_table(args.record)), args.conversions)
    except RecordError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
