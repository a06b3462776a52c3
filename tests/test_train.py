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


def test_fail_bits_sampler_by_sampler():
    assert train.decode_fail_bits(0x204) == [0, 0, 1, 0, 0, 0, 0, 0, 0, 1]
    assert train.decode_fail_bits(0x001) == [1] + [0] * 9


class Signal:
    value = None


class Bench:
    def __init__(self):
        self.offsets_uv, self.offsets_b_uv = Signal(), Signal()


def unpack(packed):
    values = [(packed >> (32 * k)) & 0xFFFFFFFF for k in range(10)]
    return [v - (1 << 32) if v >> 31 else v for v in values]


def test_lane_b_offsets_default_to_lane_a():
    bench = Bench()
    offsets = [3.0, -5.0, 7.5, 0.4, -12.0, 20.0, -30.0, 1.0, 2.2, -1.3]
    train.set_offsets(bench, offsets)
    assert unpack(bench.offsets_uv.value) == [3000, -5000, 7500, 400, -12000, 20000, -30000, 1000, 2200, -1300]
    assert bench.offsets_b_uv.value == bench.offsets_uv.value
    other = offsets[::-1]
    train.set_offsets(bench, offsets, other)
    assert unpack(bench.offsets_b_uv.value) == unpack(bench.offsets_uv.value)[::-1]


def test_lane_b_offsets_are_checked(tmp_path):
    table = np.full((16, 512), 500.0)
    with pytest.raises(ValueError):
        train.train(table, np.zeros(10), 2.5, tmp_path, offsets_b_mv=np.zeros(9))
    with pytest.raises(ValueError):
        train.train(table, np.zeros(10), 2.5, tmp_path, offsets_b_mv=[np.nan] + [0.0] * 9)
