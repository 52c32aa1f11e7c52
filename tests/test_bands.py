import pytest

from bench.lib import bands


def test_bound_runs_from_band_zero_to_band_thirty_one():
    for range_code, (low, high) in enumerate(bands.CEILING_HZ):
        assert bands.fastest(0, range_code) == pytest.approx(low)
        assert bands.fastest(31, range_code) == pytest.approx(high)
        assert bands.fastest(15.5, range_code) == pytest.approx((low + high) / 2)


def test_bound_rises_with_code_and_range():
    for range_code in range(4):
        values = [bands.fastest(code, range_code) for code in range(32)]
        assert values == sorted(values)
    assert [bands.fastest(16, code) for code in range(4)] == sorted(bands.fastest(16, code) for code in range(4))


def test_range_two_is_the_default():
    assert bands.fastest(7) == bands.fastest(7, 2)
