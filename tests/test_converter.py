"""Conversion of the converter model."""

import numpy as np
import pytest

from model import bench, blocks, converter
from measure.linearity import code_density

LSB = 1.8 / 1024
SEED = 7


def ideal_codes(volts):
    return np.clip(np.floor(np.asarray(volts) / LSB) + 512, 0, 1023).astype(int)


def noisy_parameters():
    parameters = converter.ideal_parameters()
    parameters.update(noise_lp=400e-6, noise_ln=180e-6)
    return parameters


def test_ideal_parameters_give_the_ideal_quantiser():
    volts = (np.arange(-530, 530) + 0.5) * LSB
    print(f"converting {volts.size} levels, one in the middle of each code and a few beyond the range")
    codes = converter.convert(volts, converter.ideal_parameters())
    assert np.array_equal(codes, ideal_codes(volts))


def test_ideal_parameters_hold_a_sine_to_its_quantiser():
    sine = converter.Sine(0.85, 2007, 4096, phase=0.1)
    print(f"converting a {sine.frequency / 1e3:.1f} kHz sine of {sine.samples} samples")
    codes = converter.convert(sine, converter.ideal_parameters())
    assert np.array_equal(codes, ideal_codes(sine.volts()))


def test_planted_bit_step_moves_dnl_at_its_codes():
    # Bit 5 moves 1% too far when D4 is high, so each code 64 + 128 k gains 0.32 LSB and
    # each code 127 + 128 k loses as much, because D4 itself is decided before the move
    parameters = converter.ideal_parameters()
    for name in ("step_p_dn", "step_n_dn"):
        parameters[name] = parameters[name].copy()
        parameters[name][5] *= 1.01
    print("reading DNL from a coherent histogram of 2^18 samples with bit 5 planted 1% long")
    sine = bench.histogram_sine(parameters, samples=2**18, cycles=2621)
    density = code_density(converter.convert(sine, parameters))
    dnl = dict(zip(density.codes, density.dnl))
    wide = [64 + 128 * k for k in range(8)]
    narrow = [127 + 128 * k for k in range(7)]
    for code in wide:
        assert dnl[code] == pytest.approx(0.32, abs=0.02)
    for code in narrow:
        assert dnl[code] == pytest.approx(-0.32, abs=0.02)
    others = [dnl[code] for code in density.codes if code not in wide + narrow]
    assert max(abs(value) for value in others) < 0.02


def test_noise_off_repeats_exactly():
    sine = converter.Sine(0.85, 2007, 4096)
    print("converting one record twice without noise, and twice with the same seed")
    first = converter.convert(sine, noisy_parameters())
    assert np.array_equal(first, converter.convert(sine, noisy_parameters()))
    assert np.array_equal(first, converter.convert(sine, converter.ideal_parameters()))
    drawn = converter.convert(sine, noisy_parameters(), np.random.default_rng(SEED))
    assert np.array_equal(drawn, converter.convert(sine, noisy_parameters(), np.random.default_rng(SEED)))
    assert not np.array_equal(drawn, first)


def test_missing_parameter_fails():
    parameters = converter.ideal_parameters()
    del parameters["threshold_after_high"]
    print("converting without the LP threshold after a +450 mV decision")
    with pytest.raises(converter.ParameterError, match="threshold_after_high"):
        converter.convert([0.1], parameters)


def test_short_step_table_fails():
    parameters = converter.ideal_parameters()
    parameters["step_n_up"] = parameters["step_n_up"][:8]
    with pytest.raises(converter.ParameterError, match="step_n_up"):
        converter.convert([0.1], parameters)


def test_deck_without_a_threshold_fails(tmp_path):
    log = tmp_path / "cmp_offset.log"
    log.write_text("offset_mv = -0.22\noffset_lp_mv = -0.25\nshift_mv = 0.03\n")
    print("reading the comparator figures from a log that holds no after-decision threshold")
    with pytest.raises(blocks.BlockError, match="after_minus_mv"):
        blocks.printed(blocks.DeckRun("cmp_offset", 0.0, log), blocks.OFFSET_FIGURES)
