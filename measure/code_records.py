"""Code records of the converter model."""

import math
from pathlib import Path

import numpy as np

from measure.records import RecordError


def write_codes(path, codes, stimulus=None):
    """A record whose first line is "samples N", then a code, or a code and its input in volts, a line."""
    codes = [int(code) for code in codes]
    lines = [f"samples {len(codes)}"]
    if stimulus is None:
        lines += [str(code) for code in codes]
    else:
        if len(stimulus) != len(codes):
            raise RecordError(f"{len(stimulus)} input values for {len(codes)} codes")
        lines += [f"{code} {float(volts):.12e}" for code, volts in zip(codes, stimulus)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_codes(path, with_stimulus=False):
    """Codes, and the input of each when with_stimulus is set, from a record of write_codes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")

    # Check the header
    header = lines[0].split()
    if len(header) != 2 or header[0] != "samples" or not header[1].isdigit():
        raise RecordError(f"{path} does not start with 'samples N'")
    count = int(header[1])
    body = [line for line in lines[1:] if line.strip()]
    if len(body) != count:
        raise RecordError(f"{path} holds {len(body)} samples, but its header says {count}")
    if count == 0:
        raise RecordError(f"{path} holds no samples")

    # Read each line
    columns = 2 if with_stimulus else None
    codes, stimulus = [], []
    for number, line in enumerate(body, start=1):
        words = line.split()
        if columns is None:
            columns = len(words)
        if len(words) != columns or columns not in (1, 2):
            raise RecordError(f"{path}: sample {number} is {line!r}, not {'a code and its input' if with_stimulus else 'a code'}")
        try:
            codes.append(int(words[0]))
            volts = float(words[1]) if columns == 2 else 0.0
        except ValueError:
            raise RecordError(f"{path}: sample {number} is unreadable: {line!r}") from None
        if not math.isfinite(volts):
            raise RecordError(f"{path}: the input of sample {number} is {volts}")
        stimulus.append(volts)

    if with_stimulus:
        return np.array(codes), np.array(stimulus)
    return np.array(codes)


def checked_codes(codes, bits):
    """Codes as integers, after checking the record's length and range."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise RecordError("the record holds no codes")
    if values.size < 16:
        raise RecordError(f"the record holds {values.size} codes, too few for a figure")
    if values.size & (values.size - 1):
        raise RecordError(f"the record holds {values.size} codes, not a power of two, so it is cut short or not coherent")
    if not np.issubdtype(values.dtype, np.number) or not np.all(np.isfinite(values)):
        raise RecordError("the record holds codes that are not numbers")
    if np.any(values != np.round(values)):
        raise RecordError("the record holds codes that are not whole numbers")
    top = 2**bits - 1
    if values.min() < 0 or values.max() > top:
        raise RecordError(f"the record holds codes from {values.min():g} to {values.max():g}, outside 0 to {top}")
    return values.astype(np.int64)
