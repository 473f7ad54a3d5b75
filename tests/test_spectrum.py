"""SNDR, SFDR and ENOB of sine records."""

import numpy as np
import pytest

from cases.sine_records import quantise, tone_record
from conftest import run_module
from measure import spectrum
from measure.code_records import write_codes
from measure.records import RecordError

IDEAL_SNDR_DB = 6.02 * 10 + 1.76 - 0.5


def test_ideal_quantiser_reads_its_sndr():
    stimulus, codes = tone_record()
    figures = spectrum.sine_figures(codes, stimulus)
    print(f"ideal 10-bit quantiser: {figures}")
    assert figures.fundamental_bin == 2007
    assert figures.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert figures.enob == pytest.approx((IDEAL_SNDR_DB - 1.76) / 6.02, abs=0.05)
    assert figures.sfdr_db > 75


def test_fewer_bits_read_lower():
    stimulus, codes = tone_record()
    figures = spectrum.sine_figures(codes // 4, stimulus, bits=8)
    assert figures.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)


@pytest.mark.parametrize("spurs, larger", [({601: -70, 1333: -76}, 601), ({601: -76, 1333: -70}, 1333)])
def test_sfdr_takes_the_larger_spur(spurs, larger):
    stimulus, codes = tone_record(spurs=spurs)
    figures = spectrum.sine_figures(codes, stimulus)
    print(f"spurs {spurs}: sfdr {figures.sfdr_db:.2f} dB on bin {figures.spur_bin}")
    assert figures.spur_bin == larger
    assert figures.sfdr_db == pytest.approx(70, abs=0.5)
    expected = -10 * np.log10(10 ** (-IDEAL_SNDR_DB / 10) + 10**-7 + 10**-7.6)
    assert figures.sndr_db == pytest.approx(expected, abs=0.3)


def test_swapped_input_sign_is_caught():
    stimulus, _ = tone_record()
    with pytest.raises(RecordError, match="sign is swapped"):
        spectrum.sine_figures(quantise(-stimulus), stimulus)


def test_record_without_whole_cycles_is_caught():
    samples = 4096
    stimulus = 0.85 * np.sin(2 * np.pi * 2007.5 * np.arange(samples) / samples)
    with pytest.raises(RecordError, match="no whole number of cycles"):
        spectrum.sine_figures(quantise(stimulus), stimulus)


def test_even_cycles_are_caught():
    stimulus, codes = tone_record(cycles=2006)
    with pytest.raises(RecordError, match="not an odd number"):
        spectrum.sine_figures(codes, stimulus)


def test_codes_that_do_not_follow_the_input_are_caught():
    stimulus, _ = tone_record()
    noise = np.random.default_rng(seed=1241).integers(0, 1024, stimulus.size)
    with pytest.raises(RecordError, match="largest line"):
        spectrum.sine_figures(noise, stimulus)


@pytest.mark.parametrize("garble, message", [
    (lambda codes: np.where(np.arange(codes.size) == 9, 1024, codes), "outside 0 to 1023"),
    (lambda codes: codes + 0.5, "not whole numbers"),
    (lambda codes: np.where(np.arange(codes.size) == 9, np.nan, codes), "not numbers"),
])
def test_garbled_codes_are_caught(garble, message):
    stimulus, codes = tone_record()
    with pytest.raises(RecordError, match=message):
        spectrum.sine_figures(garble(codes), stimulus)


def test_truncated_record_is_caught():
    stimulus, codes = tone_record()
    with pytest.raises(RecordError, match="not a power of two"):
        spectrum.sine_figures(codes[:4000], stimulus[:4000])
    with pytest.raises(RecordError, match="2048 input values"):
        spectrum.sine_figures(codes, stimulus[:2048])


def test_empty_record_is_caught():
    with pytest.raises(RecordError, match="no codes"):
        spectrum.sine_figures([], [])


def test_command_prints_the_figures(tmp_path, capsys):
    stimulus, codes = tone_record()
    path = write_codes(tmp_path / "sine.txt", codes, stimulus)
    assert spectrum.main([str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert float(printed.split("sndr_db = ")[1].split()[0]) == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert "sfdr_db = " in printed and "enob = " in printed


@pytest.mark.parametrize("cut", ["drop lines", "empty", "no header", "codes alone"])
def test_command_fails_on_a_bad_file(cut, tmp_path):
    stimulus, codes = tone_record()
    path = write_codes(tmp_path / "sine.txt", codes, stimulus)
    lines = path.read_text().splitlines()
    cuts = {
        "drop lines": lines[:3000],
        "empty": [],
        "no header": lines[1:],
        "codes alone": [lines[0]] + [line.split()[0] for line in lines[1:]],
    }
    path.write_text("".join(line + "\n" for line in cuts[cut]))
    run = run_module("measure.spectrum", path)
    print(f"{cut}: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode != 0
    assert run.stderr.startswith("spectrum: ")
    assert "sndr_db" not in run.stdout
