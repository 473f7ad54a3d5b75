"""SAR conversion of the converter model."""

from dataclasses import dataclass

import numpy as np

from model import front_end

BOLTZMANN = 1.380649e-23
CLOCK = 1 / 14e6
SLICE = CLOCK / 2
SLICES = 21
COMMON_MODE = 0.45
BITS = 10
LP_DECISIONS = 6
CHUNK = 2**14

REQUIRED = {
    "temperature": "K",
    "plate_capacitance_p": "F", "plate_capacitance_n": "F",
    "held_levels_p": "V", "held_error_p": "V", "held_levels_n": "V", "held_error_n": "V",
    "track_levels": "V", "track_tau_p": "s", "track_tau_n": "s",
    "droop_inputs_p": "V", "droop_plates_p": "V", "droop_rate_p": "V/s",
    "droop_inputs_n": "V", "droop_plates_n": "V", "droop_rate_n": "V/s",
    "step_p_dn": "V", "step_n_dn": "V", "step_p_up": "V", "step_n_up": "V",
    "noise_lp": "V rms", "noise_ln": "V rms",
    "offset_lp": "V", "offset_ln": "V",
    "threshold_after_low": "V", "threshold_after_high": "V",
}


class ParameterError(Exception):
    """A parameter that the conversion needs is missing or malformed."""


class Sine:
    """Differential sine sampled at rate, as a function of the time after each sampling edge."""

    def __init__(self, amplitude, cycles, samples, rate=1e6, offset=0.0, phase=0.0):
        self.amplitude, self.cycles, self.samples = amplitude, cycles, samples
        self.rate, self.offset, self.phase = rate, offset, phase
        self.frequency = cycles * rate / samples
        angle = 2 * np.pi * self.frequency * np.arange(samples) / rate + phase
        self.sine, self.cosine = np.sin(angle), np.cos(angle)

    def part(self, start, stop):
        piece = object.__new__(Sine)
        piece.__dict__.update(self.__dict__)
        piece.sine, piece.cosine = self.sine[start:stop], self.cosine[start:stop]
        return piece

    def volts(self, delay=0.0):
        turn = 2 * np.pi * self.frequency * delay
        return self.offset + self.amplitude * (self.sine * np.cos(turn) + self.cosine * np.sin(turn))

    def slope(self, delay=0.0):
        turn = 2 * np.pi * self.frequency * delay
        return 2 * np.pi * self.frequency * self.amplitude * (self.cosine * np.cos(turn) - self.sine * np.sin(turn))


@dataclass(frozen=True)
class Held:
    """Differential levels, each held through its whole conversion."""

    levels: np.ndarray

    def part(self, start, stop):
        return Held(self.levels[start:stop])

    def volts(self, delay=0.0):
        return self.levels

    def slope(self, delay=0.0):
        return np.zeros_like(self.levels)


def strobe_slice(decision):
    """Half-clock slice at whose end a decision's strobe falls; the sampling edge starts slice 0."""
    return 2 * decision - 2 if decision <= LP_DECISIONS else 2 * decision


def move_slice(decision):
    return 2 * decision - 1 if decision <= LP_DECISIONS else 2 * decision + 1


def value(parameters, name):
    if name not in parameters:
        raise ParameterError(f"the conversion needs {name} ({REQUIRED.get(name, '?')}), which no block run gave")
    found = parameters[name]
    found = getattr(found, "value", found)
    found = np.asarray(found, dtype=float)
    if not np.all(np.isfinite(found)):
        raise ParameterError(f"{name} holds a value that is not a number")
    return found


def checked(parameters):
    """Every parameter as an array, with the shapes that the conversion relies on."""
    got = {name: value(parameters, name) for name in REQUIRED}
    for name in ("step_p_dn", "step_n_dn", "step_p_up", "step_n_up"):
        if got[name].shape != (BITS - 1,):
            raise ParameterError(f"{name} holds {got[name].size} bit steps, not {BITS - 1}")
    for side in "pn":
        if got[f"held_levels_{side}"].shape != got[f"held_error_{side}"].shape:
            raise ParameterError(f"held_levels_{side} and held_error_{side} differ in length")
        if got["track_levels"].shape != got[f"track_tau_{side}"].shape:
            raise ParameterError(f"track_levels and track_tau_{side} differ in length")
        table = got[f"droop_rate_{side}"]
        if table.shape != (got[f"droop_plates_{side}"].size, got[f"droop_inputs_{side}"].size):
            raise ParameterError(f"droop_rate_{side} does not match its plate and input levels")
        if got[f"plate_capacitance_{side}"] <= 0:
            raise ParameterError(f"plate_capacitance_{side} is not positive")
    return got


def convert(inputs_volts, parameters, rng=None):
    """Codes of a record, each converted as the logic does; every noise draw is off when rng is None.

    inputs_volts is a sequence of differential levels, each held through its conversion,
    or a Sine.
    """
    if not hasattr(inputs_volts, "volts"):
        inputs_volts = Held(np.atleast_1d(np.asarray(inputs_volts, dtype=float)))
    got = checked(parameters)
    count = inputs_volts.volts(0.0).size

    # Convert in pieces that stay in the cache, which is several times faster for long records
    codes = [convert_piece(inputs_volts.part(start, start + CHUNK), got, rng) for start in range(0, count, CHUNK)]
    return np.concatenate(codes)


def convert_piece(inputs_volts, got, rng):
    count = inputs_volts.volts(0.0).size
    signs = {"p": 1.0, "n": -1.0}

    # sample each side: input, static error, tracking error and kT/C noise
    plate, droop, tables, placed = {}, {}, {}, {}
    for side, sign in signs.items():
        level = COMMON_MODE + sign * inputs_volts.volts(0.0) / 2
        slope = sign * inputs_volts.slope(0.0) / 2
        plate[side] = (level
                       + np.interp(level, got[f"held_levels_{side}"], got[f"held_error_{side}"])
                       - np.interp(level, got["track_levels"], got[f"track_tau_{side}"]) * slope)
        if rng is not None:
            sigma = np.sqrt(BOLTZMANN * got["temperature"] / got[f"plate_capacitance_{side}"])
            plate[side] = plate[side] + rng.normal(0.0, sigma, count)
        droop[side] = np.zeros(count)
        tables[side] = front_end.DroopTable(got[f"droop_inputs_{side}"], got[f"droop_plates_{side}"],
                                            got[f"droop_rate_{side}"])
        placed[side] = tables[side].place(plate[side])

    decisions = np.zeros((BITS, count), dtype=bool)
    for slice_index in range(SLICES):

        # carry each plate's droop across the slice, the input side taken at its middle
        middle = inputs_volts.volts((slice_index + 0.5) * SLICE)
        for side, sign in signs.items():
            droop[side] += tables[side].rate(COMMON_MODE + sign * middle / 2, placed[side]) * SLICE

        # decide at a strobe
        for decision in range(1, BITS + 1):
            if strobe_slice(decision) != slice_index:
                continue
            # LP decisions after the first carry the memory of the one before
            if decision == 1:
                threshold = got["offset_lp"]
            elif decision <= LP_DECISIONS:
                threshold = np.where(decisions[decision - 2], got["threshold_after_high"], got["threshold_after_low"])
            else:
                threshold = got["offset_ln"]
            difference = plate["p"] + droop["p"] - plate["n"] - droop["n"]
            if rng is not None:
                sigma = got["noise_lp"] if decision <= LP_DECISIONS else got["noise_ln"]
                difference = difference + rng.normal(0.0, sigma, count)
            decisions[decision - 1] = difference > threshold

        # move the array by the decision just taken
        for decision in range(1, BITS):
            if move_slice(decision) != slice_index:
                continue
            bit = BITS - 1 - decision
            high = decisions[decision - 1]
            for side in signs:
                plate[side] = plate[side] + np.where(high, got[f"step_{side}_dn"][bit], got[f"step_{side}_up"][bit])
                placed[side] = tables[side].place(plate[side])

    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (weights[:, None] * decisions).sum(axis=0).astype(int)


def ideal_parameters(reference=0.9, capacitance=4.3e-12, temperature=300.0):
    """Parameters of a converter without error or noise, for tests and for reference."""
    units = reference * 2.0 ** np.arange(BITS - 1) / 2**BITS
    levels = np.array([0.0, reference])
    return {
        "temperature": temperature,
        "plate_capacitance_p": capacitance, "plate_capacitance_n": capacitance,
        "held_levels_p": levels, "held_error_p": np.zeros(2),
        "held_levels_n": levels, "held_error_n": np.zeros(2),
        "track_levels": levels, "track_tau_p": np.zeros(2), "track_tau_n": np.zeros(2),
        "droop_inputs_p": levels, "droop_plates_p": levels, "droop_rate_p": np.zeros((2, 2)),
        "droop_inputs_n": levels, "droop_plates_n": levels, "droop_rate_n": np.zeros((2, 2)),
        "step_p_dn": -units, "step_n_dn": units.copy(), "step_p_up": units.copy(), "step_n_up": -units,
        "noise_lp": 0.0, "noise_ln": 0.0,
        "offset_lp": 0.0, "offset_ln": 0.0,
        "threshold_after_low": 0.0, "threshold_after_high": 0.0,
    }
