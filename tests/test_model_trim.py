import numpy as np
import pytest

from model import trim
from model.sense import Condition, Sense

LSB = 1e-3


def condition(offsets=(-2e-3, 0.0, 2e-3, 4e-3), ratios=(0.32, 0.32, 0.32, 0.32), offset=0.0, cal_offset=0.0,
              code=0, lsb_up=LSB, lsb_down=LSB, temp=27.0, vdd=1.2):
    return Condition(temp=temp, vdd=vdd, ratio=0.32, offset_v=offset, cal_offset_v=cal_offset, lsb_up_v=lsb_up,
                     lsb_down_v=lsb_down, code=code, sample_offsets_v=tuple(offsets), sample_ratios=tuple(ratios))


def sense(found=None, other=None, noise=0.0):
    found = found or condition()
    other = other or condition(offsets=found.sample_offsets_v, temp=85.0, vdd=1.32)
    return Sense(found=found, other=other, threshold_v=2.5, threshold_per_vdd=0.0, noise_comparator_v=noise,
                 noise_tap_v=0.0, sample_seeds=(1,) * len(found.sample_offsets_v))


def noiseless(offsets, lsb_up=LSB, lsb_down=LSB):
    return trim.comparator(np.asarray(offsets, float), lsb_up, lsb_down, 0.0, np.random.default_rng(1))

# MAJORITY VOTE

def test_one_wrong_vote_in_three_keeps_the_majority():
    assert trim.majority([[True, True, False], [True, False, True], [False, True, True]]).all()
    assert not trim.majority([[False, False, True], [False, True, False], [True, False, False]]).any()


def test_an_even_vote_count_fails():
    with pytest.raises(ValueError):
        trim.majority([[True, False]])


def test_one_wrong_decision_a_bit_gives_the_noiseless_code():
    offsets = np.array([5.5e-3, -5.5e-3, 0.3e-3, -17.2e-3, 30.4e-3])
    clean = noiseless(offsets)

    def one_wrong(codes, vote):
        decisions = clean(codes, vote)
        return ~decisions if vote == 1 else decisions
    expected = trim.search(clean, len(offsets))
    np.testing.assert_array_equal(trim.search(one_wrong, len(offsets)), expected)


def test_two_wrong_decisions_a_bit_turn_the_sign():
    clean = noiseless([5.5e-3])
    assert trim.search(lambda codes, vote: clean(codes, vote) ^ (vote > 0), 1)[0] > 0

# SEARCH

def test_known_codes_and_their_signs():
    # A block that pumps with equal inputs sits above VREF and gets a negative code.
    codes = trim.search(noiseless([5.5e-3, -5.5e-3, 0.0, 40e-3, -40e-3]), 5)
    np.testing.assert_array_equal(codes, [-5, 5, 0, -31, 31])


def test_unequal_steps_up_and_down():
    codes = trim.search(noiseless([-5.5e-3, 5.5e-3], lsb_up=0.5e-3, lsb_down=2e-3), 2)
    np.testing.assert_array_equal(codes, [11, -2])


def test_noiseless_residual_is_within_one_step_with_the_offset_sign():
    offsets = np.linspace(-25e-3, 25e-3, 1001)
    codes = trim.search(noiseless(offsets), len(offsets))
    residual = offsets + codes * LSB
    assert np.all(np.abs(residual) <= LSB + 1e-12)
    assert np.all(residual[offsets > 0] > 0) and np.all(residual[offsets < 0] <= 0)


def test_zero_offset_zero_noise_gives_residuals_within_half_a_step():
    errors = trim.errors(sense(condition(offsets=(0.0, 0.0, 0.0, 0.0))), samples=200)
    assert np.all(np.abs(errors) <= 0.5 * LSB / 0.32)


def test_zero_noise_held_residual_is_within_one_step():
    cases = trim.scenarios(sense(), samples=500)
    assert np.all(np.abs(cases["held"]) <= LSB / 0.32 + 1e-12)
    assert np.std(cases["held"]) > 0.1 * LSB / 0.32


def test_noise_spreads_the_residual():
    quiet = trim.scenarios(sense(), samples=2000)["held"]
    loud = trim.scenarios(sense(noise=2 * LSB), samples=2000)["held"]
    assert np.std(loud) > 1.5 * np.std(quiet)


def test_negative_noise_or_step_fails():
    with pytest.raises(ValueError):
        trim.comparator([0.0], LSB, LSB, -1e-4, np.random.default_rng(1))
    with pytest.raises(ValueError):
        trim.comparator([0.0], 0.0, LSB, 0.0, np.random.default_rng(1))

# DRAWS

def test_doubled_sigma_doubles_the_untrimmed_spread():
    single = sense(condition(offsets=(-2e-3, 0.0, 2e-3, 4e-3)))
    double = sense(condition(offsets=(-5e-3, -1e-3, 3e-3, 7e-3)))
    assert double.offset_sigma_v == pytest.approx(2 * single.offset_sigma_v)
    here_single = trim.draw(single, 500)[0]
    here_double = trim.draw(double, 500)[0]
    assert np.std(here_double) == pytest.approx(2 * np.std(here_single))
    untrimmed = [s.found.threshold(here, 0.0, 0) for s, here in ((single, here_single), (double, here_double))]
    assert np.std(untrimmed[1]) == pytest.approx(2 * np.std(untrimmed[0]))


def test_fixed_seed_repeats():
    np.testing.assert_array_equal(trim.errors(sense(), samples=50), trim.errors(sense(), samples=50))


def test_divider_error_is_not_trimmed():
    ratios = (0.3184, 0.3216, 0.3184, 0.3216)
    flat = sense(condition(offsets=(0.0,) * 4, ratios=ratios))
    errors = trim.errors(flat, samples=500)
    assert np.std(errors) == pytest.approx(flat.divider_sigma * 2.5, rel=0.15)


def test_no_sample_fails():
    with pytest.raises(ValueError):
        trim.draw(sense(), samples=0)

# WORST

def test_worst_of_keeps_the_sign_in_both_orders():
    assert trim.worst_of([3e-3, -5e-3]) == -5e-3
    assert trim.worst_of([-5e-3, 3e-3]) == -5e-3
    assert trim.worst_of([5e-3, -3e-3]) == 5e-3
    assert trim.worst_of([-3e-3, 5e-3]) == 5e-3


def test_worst_per_sample_in_both_orders():
    first = {"a": [1e-3, -6e-3], "b": [-4e-3, 2e-3]}
    second = {"b": first["b"], "a": first["a"]}
    for cases in (first, second):
        np.testing.assert_array_equal(trim.worst_per_sample(cases), [-4e-3, -6e-3])


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        trim.worst_of([])
    with pytest.raises(ValueError):
        trim.worst_of([1e-3, float("nan")])
    with pytest.raises(ValueError):
        trim.worst_per_sample({"a": [1e-3, float("nan")]})


def test_drift_moves_the_held_code_error():
    found = condition()
    shifted = condition(offsets=found.sample_offsets_v, offset=3e-3, temp=85.0, vdd=1.32)
    cases = trim.scenarios(sense(found, shifted), samples=500)
    assert np.mean(cases["found_here_held_there"] - cases["held"]) == pytest.approx(3e-3 / 0.32, rel=0.05)
