"""Code difference between the transistors and the model."""

import pytest

from conftest import ROOT, run_module
from model import agreement
from measure.records import RecordError


def test_equal_codes_agree():
    assert agreement.code_difference([12, 500, 1000], [12, 500, 1000]) == (0, 0)


@pytest.mark.parametrize("model_codes", [[101, 200, 303, 400], [103, 200, 301, 400]])
def test_mean_and_largest_difference(model_codes):
    mean_lsb, max_lsb = agreement.code_difference([100, 200, 300, 400], model_codes)
    print(f"model {model_codes}: mean {mean_lsb} LSB, max {max_lsb} LSB")
    assert mean_lsb == pytest.approx(1.0)
    assert max_lsb == 3


def test_difference_has_no_sign():
    assert agreement.code_difference([100, 200], [98, 202]) == (2, 2)


@pytest.mark.parametrize("transistor_codes, model_codes, message", [
    ([], [], "no codes"),
    ([1, 2, 3], [1, 2], "3 transistor codes against 2 model codes"),
    ([1, 2, 3], [1, 2.5, 3], "not whole numbers"),
])
def test_bad_codes_fail(transistor_codes, model_codes, message):
    with pytest.raises(RecordError, match=message):
        agreement.code_difference(transistor_codes, model_codes)


def test_deck_is_read_whole(tmp_path):
    text = agreement.expanded_deck(agreement.DECK, tmp_path)
    assert "$ROOT" not in text
    assert not [line for line in text.splitlines() if line.lower().startswith(".include") and str(ROOT) not in line]
    assert f".include {ROOT}/cells/sar_adc.spice" in text
    assert text.count(".param d") == 16 and "Vinp vinp_src" in text and "wrdata codes.txt" in text
    assert 'sim_args=["./cosim_sar_ctrl.vvp"]' in text
    assert (tmp_path / "cosim_sar_ctrl.vvp").resolve() == ROOT / "build" / "rtl" / "sar_ctrl.vvp"
    assert ".end\n" not in text


def test_command_fails_outside_signoff(tmp_path):
    run = run_module("model.agreement", "--folder", tmp_path)
    print(run.stderr)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr
    assert "mean_lsb" not in run.stdout
