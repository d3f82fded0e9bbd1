import numpy as np
import pytest

from chathresh import trim

LSB = trim.STEP_V


def ideal(offset=0.0, scale=1.0):
    return offset + scale * LSB * (np.arange(16) - 8)


def curves(**changes):
    result = {code: ideal() for code in (184, 5, 1023)}
    result.update({int(key[1:]): value for key, value in changes.items()})
    return result


def test_crossing_rising_and_falling():
    sweep = np.linspace(-1e-3, 1e-3, 41)
    hit = np.where(sweep > 0.26e-3, 3.3, 0.0)
    rising = trim.crossing(sweep, hit, 1.65, rising=True)
    assert rising == pytest.approx(0.275e-3, abs=1e-9)
    falling = trim.crossing(sweep[::-1], hit[::-1], 1.65, rising=False)
    assert falling == pytest.approx(0.275e-3, abs=1e-9)
    # a falling edge is not taken for a rising one
    assert trim.crossing(sweep[::-1], hit[::-1], 1.65, rising=True) is None


def test_crossing_interpolates():
    sweep = np.array([0.0, 1e-3])
    assert trim.crossing(sweep, np.array([0.0, 3.3]), 0.825, rising=True) == pytest.approx(0.25e-3)


def test_crossing_absent_and_garbled():
    sweep = np.linspace(0, 1, 5)
    assert trim.crossing(sweep, np.zeros(5), 1.65, rising=True) is None
    with pytest.raises(trim.TrimError):
        trim.crossing(sweep, np.zeros(4), 1.65, rising=True)
    with pytest.raises(trim.TrimError):
        trim.crossing(sweep, np.array([0, np.nan, 0, 0, 0]), 1.65, rising=True)


def test_split_nested_sweep():
    inner = np.linspace(-1, 1, 5)
    scale = np.tile(inner, 3)
    values = np.arange(15.0)
    blocks = trim.split(scale, values, 3)
    assert len(blocks) == 3
    assert blocks[2][1].tolist() == [10, 11, 12, 13, 14]
    with pytest.raises(trim.TrimError):
        trim.split(scale, values, 4)
    scale[7] += 0.5
    with pytest.raises(trim.TrimError):
        trim.split(scale, values, 3)


def test_trip_curve_averages_and_needs_every_point():
    rise = ideal(0.1e-3)
    fall = ideal(-0.3e-3)
    assert trim.trip_curve(rise, fall) == pytest.approx(ideal(-0.1e-3))
    fall[3] = np.nan
    with pytest.raises(trim.TrimError):
        trim.trip_curve(rise, fall)
    with pytest.raises(trim.TrimError):
        trim.trip_curve(rise[:15], rise[:15])


def test_threshold_of_codes():
    assert trim.threshold(5) == pytest.approx(20.3125e-3)
    assert trim.threshold(184) == pytest.approx(0.3)
    assert trim.threshold(1023) == pytest.approx(1.6109375)


def test_step_error_takes_the_worse_code_in_either_order():
    assert trim.step_error(curves()) == pytest.approx(0, abs=1e-12)
    bent = ideal()
    bent[9:] += 0.3e-3  # step 8 to 9 is 0.3 mV long
    wide = ideal()
    wide[12:] += 0.5e-3
    assert trim.step_error(curves(c5=bent, c1023=wide)) == pytest.approx(0.5e-3)
    assert trim.step_error(curves(c5=wide, c1023=bent)) == pytest.approx(0.5e-3)
    # a swapped bit gives a negative step, far from one LSB
    swapped = ideal()
    swapped[8], swapped[7] = swapped[7], swapped[8]
    assert trim.step_error(curves(c5=swapped)) == pytest.approx(2 * LSB)


def test_span_error_keeps_sign_and_takes_the_larger():
    assert trim.span_error(curves(c5=ideal(scale=1.1), c1023=ideal(scale=0.95))) == pytest.approx(10)
    assert trim.span_error(curves(c5=ideal(scale=0.95), c1023=ideal(scale=1.1))) == pytest.approx(10)
    assert trim.span_error(curves(c5=ideal(scale=0.8), c1023=ideal(scale=1.1))) == pytest.approx(-20)
    # a doubled step size doubles the span
    assert trim.span_error(curves(c5=ideal(scale=2))) == pytest.approx(100)


def test_search_finds_the_code_nearest_vth():
    # offset 3 mV: fine 6 puts the trip point at -0.125 mV
    assert trim.search(ideal(3e-3)) == 6
    assert trim.search(ideal(-3e-3)) == 10
    assert trim.search(ideal(0.78125e-3)) == 7  # a tie goes to the lower code
    with pytest.raises(trim.TrimError):
        trim.search(ideal()[:12])


def test_residual_ratio():
    curve = ideal(3e-3)
    # 0.125 mV left, over half of 1.5625 mV plus 0.05 mV
    assert trim.residual_ratio(curve) == pytest.approx(0.125 / (0.78125 + 0.05))
    # one long step counts: fine 7 sits 0.8625 mV below vth, fine 8 1.7 mV above
    long = ideal(0.7e-3)
    long[8:] += 1e-3
    assert trim.residual_ratio(long) == pytest.approx(0.8625 / (1.28125 + 0.05))
    # an offset beyond the span cannot be trimmed
    assert trim.residual_ratio(ideal(20e-3)) > 1
    with pytest.raises(trim.TrimError):
        trim.residual_ratio(ideal()[::-1])


def test_tracking_uses_fine_0_and_15_and_either_code():
    grown = ideal(scale=1.05)
    # fine 0 moves by 8 steps times 5 %
    expected = 8 * LSB * 0.05
    assert trim.tracking(curves(c1023=grown), trim=8) == pytest.approx(expected)
    assert trim.tracking(curves(c5=grown), trim=8) == pytest.approx(expected)
    # an offset common to every fine code does not move a trim's shift
    assert trim.tracking(curves(c5=ideal(2e-3)), trim=8) == pytest.approx(0, abs=1e-12)
    # the trim found counts as well
    kinked = ideal()
    kinked[11] += 0.6e-3
    assert trim.tracking(curves(c5=kinked), trim=11) == pytest.approx(0.6e-3)
    assert trim.tracking(curves(c5=kinked), trim=8) == pytest.approx(0, abs=1e-12)


def test_figures_and_missing_code():
    result = trim.figures(curves(c184=ideal(1e-3), c1023=ideal(scale=1.04)))
    assert result["trim_code"] == 7
    assert result["offset_mv"] == pytest.approx(1.0)
    assert result["residual_mv"] == pytest.approx(0.5625)
    assert result["fine_span_pct"] == pytest.approx(4)
    assert result["trim_tracking_mv"] == pytest.approx(0.5)
    assert result["span_1023_mv"] == pytest.approx(15 * 1.5625 * 1.04)
    partial = curves()
    del partial[5]
    with pytest.raises(trim.TrimError):
        trim.figures(partial)


def test_spread_of_trimmed_channels_over_the_largest_step():
    base = trim.STEP_V * (np.arange(trim.FINE_CODES) - trim.MID)
    curves = [base + 0.3e-3, base - 0.5e-3, base + 2.0e-3, base]
    trims, trimmed, largest, ratio = trim.spread(curves)
    assert trims == [8, 8, 7, 8]
    assert trimmed[2] == pytest.approx(2.0e-3 - trim.STEP_V)
    assert largest == pytest.approx(trim.STEP_V)
    # largest trimmed point +0.44 mV (channel 2), smallest -0.5 mV (channel 1)
    assert ratio == pytest.approx((2.0e-3 - trim.STEP_V + 0.5e-3) / (trim.STEP_V + 0.1e-3))


def test_spread_takes_the_largest_step_of_any_channel_in_either_order():
    even = trim.STEP_V * (np.arange(trim.FINE_CODES) - trim.MID)
    uneven = even.copy()
    uneven[12:] += 0.4e-3
    for curves in ([even, uneven], [uneven, even]):
        assert trim.spread(curves)[2] == pytest.approx(trim.STEP_V + 0.4e-3)


def test_spread_needs_two_channels_and_rising_curves():
    base = trim.STEP_V * (np.arange(trim.FINE_CODES) - trim.MID)
    with pytest.raises(trim.TrimError):
        trim.spread([base])
    with pytest.raises(trim.TrimError):
        trim.spread([-base, -base])
    with pytest.raises(trim.TrimError):
        trim.spread([base, base[:-1]])
