import numpy as np
import pytest

from scribetune import loop


@pytest.mark.parametrize("delay, expected", [(0.5, (2.0, 1.0, 0.875)), (0.6, (2.1, 1.0, 1.08))])
def test_coefficients_match_the_known_pairs(delay, expected):
    assert loop.coefficients(delay) == pytest.approx(expected)


def test_designed_delay_gives_the_target_ntf():
    a, b, c = loop.coefficients(0.46)
    z = np.exp(1j * np.array([0.1, 1.0, 2.5, np.pi]))
    ntf = 1 / (1 + loop.loop_filter(z, a, b, c, 0.46))
    assert ntf == pytest.approx((1 - 1 / z) ** 2)
    gain, stable = loop.peak_ntf_gain(a, b, c, 0.46)
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert stable


def test_too_short_a_delay_is_the_steep_side():
    a, b, c = loop.coefficients(0.5)
    longer, _ = loop.peak_ntf_gain(a, b, c, 0.575)
    shorter, _ = loop.peak_ntf_gain(a, b, c, 0.425)
    assert shorter > 4.0 > longer


def test_delay_outside_a_period_fails():
    with pytest.raises(ValueError):
        loop.coefficients(1.2)


def test_weights_follow_k1_and_k2():
    assert loop.summer_weights(0.5) == pytest.approx((2.0, 4.0, 0.875))
    assert loop.summer_weights(0.5, k1=0.5) == pytest.approx((4.0, 8.0, 0.875))
    with pytest.raises(ValueError):
        loop.summer_weights(0.5, k1=0.0)


def test_k1_loss_scales_with_the_clock():
    fast = loop.k1_loss("fast", 250e6)
    assert fast == pytest.approx(0.1019, abs=1e-4)
    assert loop.k1_loss("slow", 250e6) == pytest.approx(fast / 4)
    with pytest.raises(ValueError):
        loop.k1_loss("fast", -1.0)


def test_ideal_loop_keeps_the_known_stable_amplitudes():
    weights = loop.summer_weights(0.46)
    assert loop.stable_amplitude("fast", weights, 0.58) == pytest.approx(0.72)
    assert loop.stable_amplitude("fast", weights, 0.68) == pytest.approx(0.48)


def test_vector_run_equals_single_runs():
    weights = loop.summer_weights(0.5)
    _, peak1, _, overload, _ = loop.simulate([0.3, 0.6], 256, "fast", weights, 0.6, k1=0.9, r2_delay=0.25)
    for k, amplitude in enumerate((0.3, 0.6)):
        _, one1, _, one_over, _ = loop.simulate(amplitude, 256, "fast", weights, 0.6, k1=0.9, r2_delay=0.25)
        assert peak1[k] == pytest.approx(one1[0])
        assert overload[k] == pytest.approx(one_over[0])


def test_r2_delay_reaches_int2_late():
    weights = loop.summer_weights(0.5)
    _, _, prompt, _, _ = loop.simulate(0.0, 1, "fast", weights, 0.5, dc=0.5, steps=8)
    _, _, late, _, _ = loop.simulate(0.0, 1, "fast", weights, 0.5, dc=0.5, steps=8, r2_delay=0.5)
    assert 0 < late[0] < prompt[0]


def test_design_takes_the_worse_end():
    candidates = (0.46, 0.56)
    delay, stable, _ = loop.design_for_range("fast", 0.52, 0.68, candidates=candidates, cycles=1024)
    assert delay == pytest.approx(0.56)
    assert stable >= 0.65
    with pytest.raises(ValueError):
        loop.design_for_range("fast", 0.68, 0.52, candidates=candidates)
