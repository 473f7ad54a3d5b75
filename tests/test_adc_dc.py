"""Whole-converter DC bench and its agreement with the model."""

import numpy as np
import pytest

from cases.records import LSB, CLOCK, converter_table, ideal_code, strobe_record, write_record
from conftest import ROOT, run_module
from model import adc_dc
from measure import solver_ab
from measure.records import RecordError, read_table, strobe_plates


def test_equal_codes_agree():
    assert adc_dc.code_difference([12, 500, 1000], [12, 500, 1000]) == (0, 0)


@pytest.mark.parametrize("model_codes", [[101, 200, 303, 400], [103, 200, 301, 400]])
def test_mean_and_largest_difference(model_codes):
    mean_lsb, max_lsb = adc_dc.code_difference([100, 200, 300, 400], model_codes)
    print(f"model {model_codes}: mean {mean_lsb} LSB, max {max_lsb} LSB")
    assert mean_lsb == pytest.approx(1.0)
    assert max_lsb == 3


def test_difference_has_no_sign():
    assert adc_dc.code_difference([100, 200], [98, 202]) == (2, 2)


@pytest.mark.parametrize("transistor_codes, model_codes, message", [
    ([], [], "no codes"),
    ([1, 2, 3], [1, 2], "3 transistor codes against 2 model codes"),
    ([1, 2, 3], [1, 2.5, 3], "not whole numbers"),
])
def test_bad_codes_fail(transistor_codes, model_codes, message):
    with pytest.raises(RecordError, match=message):
        adc_dc.code_difference(transistor_codes, model_codes)


def test_deck_is_read_whole(tmp_path):
    text = adc_dc.expanded_deck(adc_dc.DECK, tmp_path)
    assert "$ROOT" not in text
    assert not [line for line in text.splitlines() if line.lower().startswith(".include") and str(ROOT) not in line]
    assert f".include {ROOT}/cells/sar_adc.spice" in text
    assert text.count(".param d") == 16 and "Vinp vinp_src" in text and "wrdata codes.txt" in text
    assert "plates" in text and "v(cmp_en)" in text
    assert 'sim_args=["./cosim_sar_ctrl.vvp"]' in text
    assert (tmp_path / "cosim_sar_ctrl.vvp").resolve() == ROOT / "build" / "rtl" / "sar_ctrl.vvp"
    assert ".end\n" not in text
    assert ".option" not in text.lower()


@pytest.mark.parametrize("corner, chosen, expected", [
    ("tt", None, None),
    ("tt", "reference", None),
    ("tt", "reltol=1e-3", ".option reltol=1e-3"),
    ("nokit_corner", None, None),
    ("ss_cold", None, None),
    ("ss_cold", "reference", None),
])
def test_solver_options(corner, chosen, expected):
    assert adc_dc.solver_options(corner, chosen) == expected


def test_agreement_corner_keeps_the_reference():
    assert adc_dc.AGREEMENT_CORNER not in adc_dc.CORNER_OPTIONS


def test_command_fails_outside_signoff(tmp_path):
    run = run_module("model.adc_dc", "--folder", tmp_path)
    print(run.stderr)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr
    assert "code_error_lsb" not in run.stdout and "agreement_mean_lsb" not in run.stdout


def test_plates_are_read_before_each_strobe(tmp_path):
    levels = [0.1 * number - 0.4 for number in range(10)]
    strobes, plates = strobe_plates(read_table(strobe_record(tmp_path / "codes.txt", levels)))
    assert len(strobes) == 10
    assert strobes[0] == pytest.approx(2.5 * CLOCK, abs=0.5e-9)
    assert plates == pytest.approx(levels)


def test_record_without_plates_fails(tmp_path):
    path = write_record(tmp_path / "codes.txt", [10 * LSB], [ideal_code(10 * LSB)])
    with pytest.raises(RecordError, match="no column"):
        strobe_plates(read_table(path))



CODES = [100, 400, 700, 1000]


def test_equal_records_are_within(tmp_path):
    table = converter_table(tmp_path / "codes.txt", CODES)
    result = solver_ab.compare(table, table)
    assert (result.conversions, result.code_lsb, result.strobes) == (4, 0, 40)
    assert result.within()


@pytest.mark.parametrize("codes, shift_lsb, within", [
    (CODES, 0.01, True),
    (CODES, 0.1, False),
    ([100, 401, 700, 1000], 0.0, False),
])
def test_moved_code_or_plate_is_outside(tmp_path, codes, shift_lsb, within):
    reference = converter_table(tmp_path / "reference.txt", CODES)
    candidate = converter_table(tmp_path / "candidate.txt", codes, shift_lsb * LSB)
    result = solver_ab.compare(reference, candidate)
    print(f"code {result.code_lsb} LSB, plates {result.plates_lsb:.4f} LSB")
    assert result.within() == within


def test_records_of_other_lengths_fail(tmp_path):
    reference = converter_table(tmp_path / "reference.txt", CODES)
    candidate = converter_table(tmp_path / "candidate.txt", CODES[:3])
    with pytest.raises(RecordError, match="4 reference codes against 3"):
        solver_ab.compare(reference, candidate)


def test_unreadable_record_fails_the_command(tmp_path):
    path = write_record(tmp_path / "codes.txt", [10 * LSB], [ideal_code(10 * LSB)])
    assert solver_ab.main([str(path), str(tmp_path / "absent.txt")]) == 2
