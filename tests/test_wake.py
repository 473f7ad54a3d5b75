"""Wake-up time from the wake bench's record."""

import pytest

from cases.records import CLOCK, LSB, ideal_code, write_record
from measure import wake
from measure.records import RecordError

LEVEL = 170.5 * LSB


def test_first_code_settled():
    times = wake.wake_times([1e-6], [], [(2e-6, 600), (3e-6, 600), (4e-6, 600)])
    assert times == pytest.approx([1e-6])


def test_first_code_off_takes_the_next():
    times = wake.wake_times([1e-6], [], [(2e-6, 590), (3e-6, 601), (4e-6, 600)])
    assert times == pytest.approx([2e-6])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_release_is_reported(order, tmp_path, capsys):
    delays = [1.05e-6, 1.0e-6]
    first, second = order
    starts = [4, 18, 32, 62, 76, 90]
    releases = [4 * CLOCK + 13 * CLOCK - delays[first], 62 * CLOCK + 13 * CLOCK - delays[second]]
    sleeps = [47.5 * CLOCK]
    code = ideal_code(LEVEL)
    path = write_record(tmp_path / "codes.txt", [LEVEL] * 6, [code] * 6, releases, sleeps, starts)
    assert wake.main([str(path)]) == 0
    assert "wake_us = 1.0500" in capsys.readouterr().out


def test_too_few_codes_fail():
    with pytest.raises(RecordError):
        wake.wake_times([1e-6], [], [(2e-6, 600)])


def test_missing_record_fails(tmp_path):
    assert wake.main([str(tmp_path / "absent.txt")]) == 1
