import math

import numpy as np
import pytest

from model import loop, supply
from model.pump import ModelError, Pump, Stage

PERIOD = 50e-9
THRESHOLD = 2.5056
PICO = 1e-12


def constant(charge):
    return Stage((1.0, 1.4), (2.0, 3.0), ((charge, charge), (charge, charge)))


def make_pump(charge=6 * PICO, c_out=200 * PICO, landed=(1.0, 1.0, 1.0), burst=None, gain_stage=None):
    first = gain_stage or constant(charge)
    return Pump(period=PERIOD, vdd=1.2, output_capacitance=c_out, first=first,
                burst=burst or first, landed=landed[0], landed_mean=landed[1], landed_mean_next=landed[2],
                rest_conductance=0.0, rest_current=0.0, skip_charge=0.0, overhead_first=0.0, overhead_burst=0.0,
                bottom_plate=0.0, top_plate_v1=0.0, top_plate_va=0.0)


# DUTY RATIO AND RIPPLE

@pytest.mark.parametrize("charge, duty", [(6 * PICO, 1 / 3), (5 * PICO, 0.4), (2.5 * PICO, 0.8)])
def test_duty_ratio_is_load_charge_over_pulse_charge(charge, duty):
    record = loop.simulate(make_pump(charge), THRESHOLD, 40e-6, cycles=3000, vout_start=THRESHOLD + 1e-3)
    first, stop = loop.whole_cycles(record.pulses, 500)
    assert np.mean(record.pulses[first:stop]) == pytest.approx(duty, abs=2e-3)


def test_ripple_at_comparisons_is_step_less_one_droop():
    pump = make_pump(6 * PICO, 200 * PICO)
    record = loop.simulate(pump, THRESHOLD, 40e-6, cycles=600, vout_start=THRESHOLD + 1e-3)
    span, longest = loop.ripple(record, 100)
    step, droop = 6 * PICO / (200 * PICO), 40e-6 * PERIOD / (200 * PICO)
    assert span == pytest.approx(step - droop, rel=1e-6)
    assert longest == 1


def test_cycle_mean_of_a_pulse_landing_at_the_comparison():
    pump = make_pump(6 * PICO, 200 * PICO)
    record = loop.simulate(pump, THRESHOLD, 40e-6, cycles=50, vout_start=THRESHOLD + 1e-3)
    step, droop = 0.03, 40e-6 * PERIOD / (200 * PICO)
    assert np.allclose(record.mean, record.vout + record.pulses * step - droop / 2, atol=1e-12)


def test_doubling_the_output_capacitance_halves_the_step():
    steps = []
    for c_out in (200 * PICO, 400 * PICO):
        record = loop.simulate(make_pump(6 * PICO, c_out), THRESHOLD, 0.0, cycles=3, vout_start=THRESHOLD - 1e-3)
        steps.append(record.vout[1] - record.vout[0])
    assert steps[0] == pytest.approx(0.03, rel=1e-9)
    assert steps[1] == pytest.approx(steps[0] / 2, rel=1e-9)


def test_late_charge_lands_after_the_next_comparison():
    # Charge landing evenly over two cycles: half by the next comparison, means of a quarter and three quarters.
    pump = make_pump(6 * PICO, 200 * PICO, landed=(0.5, 0.25, 0.75))
    record = loop.simulate(pump, THRESHOLD, 0.0, cycles=4, vout_start=THRESHOLD - 1e-3)
    assert list(record.pulses[:3]) == [True, False, False]
    assert record.vout[1] - record.vout[0] == pytest.approx(0.015, rel=1e-9)
    assert record.vout[2] - record.vout[1] == pytest.approx(0.015, rel=1e-9)
    assert record.mean[0] - record.vout[0] == pytest.approx(0.0075, rel=1e-9)
    assert record.mean[1] - record.vout[0] == pytest.approx(0.0225, rel=1e-9)


def test_a_second_pulse_in_a_burst_takes_the_burst_stage():
    pump = make_pump(6 * PICO, 200 * PICO, burst=constant(2 * PICO))
    record = loop.simulate(pump, THRESHOLD, 0.0, cycles=3, vout_start=THRESHOLD - 0.05)
    assert list(record.pulses) == [True, True, True]
    assert record.vout[1] - record.vout[0] == pytest.approx(0.03, abs=1e-9)
    assert record.vout[2] - record.vout[1] == pytest.approx(0.01, abs=1e-9)


def test_bursts_where_a_pulse_brings_less_than_a_cycle_of_load():
    # 2 pC a pulse at the threshold against 2.5 pC of load a cycle: VOUT settles below it in bursts.
    stage = Stage((1.0, 1.4), (2.4, 2.6), ((4 * PICO, 0.0), (4 * PICO, 0.0)))
    record = loop.simulate(make_pump(gain_stage=stage), THRESHOLD + 0.0056, 50e-6, cycles=2000)
    _, longest = loop.ripple(record)
    first, stop = loop.whole_cycles(record.pulses, 500)
    assert longest >= 2
    assert np.mean(record.pulses[first:stop]) > 0.5
    assert np.mean(record.mean[first:stop]) < THRESHOLD


def test_divider_draw_adds_to_the_load():
    pump = make_pump(6 * PICO)
    drawn = Pump(**{**pump.__dict__, "rest_conductance": 1 / 2.5e6})
    assert drawn.load(2.5, 40e-6) == pytest.approx(41e-6)
    plain = loop.mean_output(pump, THRESHOLD, 41e-6)
    assert loop.mean_output(drawn, THRESHOLD, 40e-6) == pytest.approx(plain, abs=2e-4)


def test_a_supply_offset_moves_the_threshold_with_its_sign():
    pump = make_pump(6 * PICO)
    # Both start 1 mV above their own threshold, so the limit cycles match but for the shift.
    clean = loop.simulate(pump, THRESHOLD, 40e-6, cycles=3000, vout_start=THRESHOLD + 1e-3, threshold_per_vdd=0.2)
    raised = loop.simulate(pump, THRESHOLD, 40e-6, vdd_wave=lambda time: 1.25, cycles=3000,
                           vout_start=THRESHOLD + 0.011, threshold_per_vdd=0.2)
    shift = np.mean(raised.mean[500:]) - np.mean(clean.mean[500:])
    assert shift == pytest.approx(0.010, abs=1e-6)


def test_per_cycle_supply_levels_are_taken_as_given():
    levels = np.linspace(1.15, 1.25, 10)
    at, inside = loop.supply_levels(levels, 1.2, 10, PERIOD)
    assert np.array_equal(at, levels) and np.array_equal(inside, levels)


# FAILURES

def test_no_pulse_after_the_warm_up_raises():
    with pytest.raises(ModelError):
        loop.mean_output(make_pump(), THRESHOLD - 0.5, 0.0)


def test_short_or_garbled_supply_records_raise():
    with pytest.raises(ModelError):
        loop.simulate(make_pump(), THRESHOLD, 40e-6, vdd_wave=np.full(5, 1.2), cycles=10)
    with pytest.raises(ModelError):
        loop.simulate(make_pump(), THRESHOLD, 40e-6, vdd_wave=lambda time: math.nan, cycles=10)
    with pytest.raises(ModelError):
        loop.simulate(make_pump(), math.nan, 40e-6, cycles=10)


def test_landed_shares_out_of_order_raise():
    with pytest.raises(ModelError):
        make_pump(landed=(0.5, 0.75, 0.25))


# SUPPLY RECORDS

def test_worst_shift_picks_the_largest_magnitude_in_both_orders(monkeypatch):
    for found in ({"a": 0.001, "b": -0.003, "c": 0.002}, {"c": 0.002, "b": -0.003, "a": 0.001}):
        monkeypatch.setattr(supply, "shifts", lambda *args, found=found: found)
        assert supply.worst_shift(make_pump(), THRESHOLD, 0.0, 40e-6) == (pytest.approx(0.003), "b")


def test_records_span_whole_periods_and_the_swing():
    for name, wave, cycles in supply.records(1.2, PERIOD):
        if callable(wave):
            frequency = float(name.split()[1]) * (1e3 if "kHz" in name else 1e6)
            periods = cycles * PERIOD * frequency
            assert periods == pytest.approx(round(periods), abs=1e-9) and round(periods) >= 2
            values = [wave(moment) for moment in np.arange(cycles) * PERIOD / 3]
        else:
            values = wave
            assert len(wave) >= supply.WARM_UP + cycles
        assert max(values) - min(values) <= supply.SWING + 1e-12
        assert max(values) - min(values) > 0.9 * supply.SWING


def test_random_records_repeat_for_a_seed():
    assert np.array_equal(supply.random_levels(1.2, 20, 500), supply.random_levels(1.2, 20, 500))
    assert not np.array_equal(supply.random_levels(1.2, 20, 500), supply.random_levels(1.2, 21, 500))


def test_a_supply_independent_pump_shifts_little():
    shift, name = supply.worst_shift(make_pump(), THRESHOLD, 0.0, 40e-6)
    assert shift < 1e-3
    assert name
