import numpy as np
import pytest

from lightshare.decimate import sinc2_average, sinc2_filter, sinc2_weights

PATTERN = np.array([1, 1, 1, -1])  # density 0.5, period divides 128


def test_weights_are_the_triangle():
    weights = sinc2_weights()
    assert weights.size == 255
    assert weights.sum() == 1.0
    assert weights[127] == 1 / 128
    assert weights[0] == weights[254] == 1 / 128**2
    assert weights[126] == weights[128] == 127 / 128**2
    np.testing.assert_array_equal(weights, weights[::-1])


def test_weights_match_two_cascaded_averages():
    box = np.ones(128) / 128
    np.testing.assert_allclose(sinc2_weights(), np.convolve(box, box), rtol=0, atol=1e-15)


def test_periodic_pattern_averages_exactly():
    bits = np.tile(PATTERN, 80)
    assert sinc2_average(bits) == 0.5
    assert sinc2_average(-bits) == -0.5


def test_zero_one_bits_are_converted():
    bits = np.tile(PATTERN, 80)
    assert sinc2_average((bits + 1) // 2) == 0.5
    assert sinc2_average(np.zeros(255)) == -1.0
    assert sinc2_average(np.ones(255)) == 1.0


@pytest.mark.parametrize("position, weight", [(127, 1 / 128), (0, 1 / 128**2), (254, 1 / 128**2)])
def test_single_bit_takes_its_weight(position, weight):
    bits = -np.ones(255)
    bits[position] = 1
    assert sinc2_average(bits) == pytest.approx(-1 + 2 * weight, abs=1e-15)


def test_only_the_last_255_bits_count():
    pattern = np.tile(PATTERN, 64)[:255]
    assert sinc2_average(np.concatenate([-np.ones(100), pattern])) == sinc2_average(pattern)
    assert sinc2_average(np.concatenate([pattern, -np.ones(255)])) == -1.0


@pytest.mark.parametrize(
    "values, message",
    [
        (np.ones(254), "255"),
        ([], "255"),
        (np.full(300, 0.5), "0.5"),
        (np.concatenate([np.ones(299), [2]]), "index 299"),
        (np.concatenate([np.zeros(150), -np.ones(150)]), "mix"),
        (np.ones((255, 2)), "1-D"),
        (np.concatenate([np.ones(299), [np.nan]]), "nan"),
    ],
)
def test_average_rejects_bad_input(values, message):
    with pytest.raises(ValueError, match=message):
        sinc2_average(values)


def test_filter_windows_and_alignment():
    rng = np.random.default_rng(1)
    bits = rng.choice([-1, 1], size=400)
    output = sinc2_filter(bits)
    assert output.size == 400 - 254
    for i in (0, 17, 145):
        assert output[i] == pytest.approx(sinc2_average(bits[i : i + 255]), abs=1e-12)


def test_filter_centre_of_a_step():
    # The triangle is symmetric, so the output crosses zero where the window centre meets the step
    bits = np.concatenate([-np.ones(300), np.ones(300)])
    output = sinc2_filter(bits)
    centre = np.arange(output.size) + 127
    assert output[centre == 299][0] == pytest.approx(-1 / 128, abs=1e-15)
    assert output[centre == 300][0] == pytest.approx(1 / 128, abs=1e-15)


def test_filter_rejects_short_input():
    with pytest.raises(ValueError, match="255"):
        sinc2_filter(np.ones(254))
