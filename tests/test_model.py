import math

import numpy as np
import pytest

from chathresh import model
from chathresh import linearity as lin

LSB = model.nominal_lsb(1.2)
CODES = np.arange(1024)


def bowed(peak_lsb):
    x = CODES / 1023
    return LSB * (CODES + 8) + peak_lsb * LSB * 4 * x * (1 - x)


def test_nominal_lsb_is_1_5625_mv():
    assert model.nominal_lsb(1.2) == pytest.approx(1.5625e-3, rel=1e-12)


def test_check_codes_avoid_parameter_codes():
    codes = model.check_codes()
    assert len(set(codes)) == 64
    assert not set(codes) & set(lin.operating_codes())
    assert min(codes) < 16 and max(codes) > 1000


def test_ideal_transfer_gives_zero_errors():
    params = model.parameters(LSB * (CODES[lin.operating_codes()] + 8), LSB)
    assert all(abs(value) < 1e-9 for value in params.values())


def test_short_segment_shows_as_its_error():
    volts = LSB * (CODES + 8.0)
    volts[16 * 21:] -= LSB            # segment t[20] one unit short
    params = model.parameters(volts[lin.operating_codes()], LSB)
    assert params["e20"] == pytest.approx(-1.0, abs=1e-9)
    assert params["e19"] == pytest.approx(0.0, abs=1e-9)
    assert params["e21"] == pytest.approx(0.0, abs=1e-9)


def test_equations_reproduce_the_composition():
    volts = bowed(0.7)
    volts[3::16] += 0.1 * LSB         # binary bits with their own errors
    points = volts[lin.operating_codes()]
    params = model.parameters(points, LSB)
    equations = np.array([model.threshold(code, params, LSB) for code in CODES])
    assert np.max(np.abs(equations - lin.compose(*lin.split_points(points)))) < 1e-9


def test_swapped_endpoints_fail():
    points = LSB * (CODES[lin.operating_codes()] + 8.0)
    points[0], points[63] = points[63], points[0]
    with pytest.raises(model.ModelError):
        model.parameters(points, LSB)


def test_short_point_list_fails():
    with pytest.raises(lin.LinearityError):
        model.parameters(LSB * np.arange(71.0), LSB)


def test_agreement_takes_the_worst_code_in_both_orders():
    volts = bowed(0.3)
    codes = model.check_codes()
    high, low = volts.copy(), volts.copy()
    high[codes[5]] += 0.20 * LSB
    high[codes[40]] -= 0.05 * LSB
    low[codes[5]] += 0.05 * LSB
    low[codes[40]] -= 0.20 * LSB
    assert model.agreement(high, volts, codes, LSB) == pytest.approx(0.20, abs=1e-9)
    assert model.agreement(low, volts, codes, LSB) == pytest.approx(0.20, abs=1e-9)
    assert model.agreement(volts, high, codes, LSB) == pytest.approx(0.20, abs=1e-9)


def test_agreement_ignores_codes_not_checked():
    volts = bowed(0.3)
    other = volts.copy()
    other[16] += 5 * LSB
    assert model.agreement(other, volts, model.check_codes(), LSB) == 0.0


def test_agreement_rejects_truncated_map():
    with pytest.raises(model.ModelError):
        model.agreement(bowed(0.1)[:1000], bowed(0.1), model.check_codes(), LSB)


def delayed_step(delay, tau, rising=True, start=20e-9, stop=400e-9):
    time = np.linspace(0, stop, 40001)
    share = np.where(time > start + delay, 1 - np.exp(-(time - start - delay) / tau), 0.0)
    low, high = 0.0125, 1.6109
    volts = low + (high - low) * share if rising else high - (high - low) * share
    return time, volts, start, (low, high) if rising else (high, low)


@pytest.mark.parametrize("rising", [True, False])
def test_fit_recovers_delay_and_time_constant(rising):
    time, volts, start, (initial, final) = delayed_step(3e-9, 9e-9, rising)
    band = 16 * LSB
    t50, t_band = model.step_points(time, volts, start, initial, final, band)
    delay, tau = model.fit_settling(t50, t_band, band / abs(final - initial))
    assert delay == pytest.approx(3e-9, rel=0.02)
    assert tau == pytest.approx(9e-9, rel=0.01)


def test_fit_tells_delay_from_time_constant():
    fast = model.fit_settling(*model.step_points(*delayed_step(6e-9, 4e-9)[:3], 0.0125, 1.6109, 0.025), 0.025 / 1.5984)
    slow = model.fit_settling(*model.step_points(*delayed_step(2e-9, 8e-9)[:3], 0.0125, 1.6109, 0.025), 0.025 / 1.5984)
    assert fast[0] > slow[0] and fast[1] < slow[1]


def test_step_that_never_crosses_half_fails():
    time, volts, start, (initial, final) = delayed_step(3e-9, 9e-9)
    with pytest.raises(model.ModelError):
        model.step_points(time, np.full_like(volts, initial), start, initial, final, 16 * LSB)


def test_fit_rejects_times_out_of_order():
    with pytest.raises(model.ModelError):
        model.fit_settling(40e-9, 9e-9, 0.01)


def test_model_card_holds_every_parameter():
    params = model.parameters(LSB * (CODES[lin.operating_codes()] + 8.0), LSB)
    card = model.model_card("chathresh_dac", params, 2.5e-9, 0.3e-12)
    assert card.startswith(".model chathresh_dac chathresh")
    assert card.count("\n+ ") == len(params) + 2
    assert "+ delay=2.5e-09" in card and "+ c_out=3e-13" in card


def test_card_holds_the_tails_of_both_steps():
    card = model.model_card("chathresh_dac", {}, 2.5e-9, 0.3e-12, {"up": (0.01, 8e-9, 0.25), "down": (-0.02, 16e-9, 0.75)})
    assert "+ tail_up=0.01" in card and "+ tail_period_up=8e-09" in card and "+ tail_q_up=0.25" in card
    assert "+ tail_down=-0.02" in card and "+ tail_period_down=1.6e-08" in card and "+ tail_q_down=0.75" in card


def test_step_response_without_tail_is_the_delayed_pole():
    time = np.linspace(0, 200e-9, 2001)
    response = model.step_response(time, 0.0, 10e-9)
    assert response[100] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("share, period, q", [(4.0 / 1023, 10e-9, 0.3), (-6.0 / 1023, 15e-9, 1.2)])
def test_fit_recovers_the_tail(share, period, q):
    time = np.linspace(0, 250e-9, 2501)
    error = 1023 * (model.step_response(time, 3e-9, 9e-9, share, period, q) - 1.0)
    fitted = model.fit_tail(time, error, 1023, 3e-9, 9e-9)
    assert fitted[0] == pytest.approx(share, rel=0.05)
    assert fitted[1] == pytest.approx(period, rel=0.05)
    assert fitted[2] == pytest.approx(q, rel=0.05)


def test_fit_tail_rejects_a_record_that_never_settles():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(model.ModelError):
        model.fit_tail(time, np.full(101, 5.0), 1023, 3e-9, 9e-9)


def test_fit_tail_rejects_non_finite_records():
    time = np.linspace(0, 100e-9, 101)
    error = np.zeros(101)
    error[50] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_tail(time, error, 1023, 3e-9, 9e-9)


def test_settle_error_takes_the_worse_step_in_both_orders():
    transistors = {"up": 100e-9, "down": 120e-9}
    assert model.settle_error_pct({"up": 105e-9, "down": 96e-9}, transistors) == pytest.approx(20.0)
    assert model.settle_error_pct({"up": 80e-9, "down": 126e-9}, transistors) == pytest.approx(20.0)


def test_settle_error_needs_both_steps():
    with pytest.raises(model.ModelError):
        model.settle_error_pct({"up": 100e-9}, {"up": 100e-9, "down": 120e-9})


def test_ln_band_constant():
    # 16 LSB of a 1023 LSB step
    assert math.log(0.5 / (16 / 1023)) == pytest.approx(3.465, abs=1e-3)


def test_fine_agreement_reads_the_largest_gap_from_fine_8():
    fines = np.arange(16.0)
    transistors = 1.5625e-3 * (fines - 8) + 0.3e-3
    shifted = transistors + 5e-3
    assert model.fine_agreement(fines, shifted, transistors) == pytest.approx(0.0, abs=1e-12)
    bent = shifted.copy()
    bent[0] += 0.2e-3
    bent[15] -= 0.1e-3
    assert model.fine_agreement(fines, bent, transistors) == pytest.approx(0.2e-3)
    assert model.fine_agreement(fines, transistors, bent) == pytest.approx(0.2e-3)


def test_fine_agreement_catches_a_reversed_code():
    fines = np.arange(16.0)
    transistors = 1.5625e-3 * (fines - 8)
    assert model.fine_agreement(fines, transistors[::-1], transistors) > 20e-3


def test_fine_agreement_refuses_bad_sweeps():
    fines = np.arange(16.0)
    shift = 1.5625e-3 * (fines - 8)
    with pytest.raises(model.ModelError):
        model.fine_agreement(fines[:-1], shift[:-1], shift[:-1])
    with pytest.raises(model.ModelError):
        model.fine_agreement(fines[::-1], shift, shift)
    bad = shift.copy()
    bad[3] = np.nan
    with pytest.raises(model.ModelError):
        model.fine_agreement(fines, bad, shift)
