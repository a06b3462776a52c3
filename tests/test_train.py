import numpy as np
import pytest

from rx.bench import train


def test_trims_unpack_sampler_by_sampler():
    codes = [5, 60, 17, 0, 63, 31, 32, 9, 44, 2]
    packed = sum(code << (6 * k) for k, code in enumerate(codes))
    assert train.decode_trims(packed & 0x3FFFFFFF, packed >> 30) == codes
    assert train.decode_trims(packed >> 30, packed & 0x3FFFFFFF) != codes


def test_status_fields():
    status = train.decode_status((0x201 << 16) | (3 << 8) | (1 << 4) | 5)
    assert status == dict(state=5, locked=1, lost_lock=0, cause=3, cal_fail=0x201)
    status = train.decode_status((1 << 5) | 4)
    assert status == dict(state=4, locked=0, lost_lock=1, cause=0, cal_fail=0)


def test_inputs_are_checked():
    table = np.full((16, 512), 500.0)
    train.check_inputs(table, np.zeros(10), 2.5)
    with pytest.raises(ValueError):
        train.check_inputs(table[:, :256], np.zeros(10), 2.5)
    with pytest.raises(ValueError):
        train.check_inputs(table, np.zeros(9), 2.5)
    with pytest.raises(ValueError):
        train.check_inputs(table, np.zeros(10), -2.5)
    bad = table.copy()
    bad[3, 7] = np.nan
    with pytest.raises(ValueError):
        train.check_inputs(bad, np.zeros(10), 2.5)
