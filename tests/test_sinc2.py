"""The sinc2 weighting of the bitstream: known answers, edges, bad input."""
import numpy as np
import pytest

from model import sinc2


def test_weights_are_a_triangle_summing_to_n_squared():
    assert list(sinc2.weights(3)) == [1, 2, 3, 2, 1, 0]
    assert sinc2.weights(128).sum() == 16384


def test_constant_density_is_exact():
    n = 128
    assert sinc2.code(np.ones(2 * n, int), n) == 16384
    assert sinc2.code(np.zeros(2 * n, int), n) == 0
    alt = np.tile([1, 0], n)                 # 1,0,1,0...: density 0.5
    assert sinc2.density(alt, n) == pytest.approx(0.5, abs=1 / n)


def test_weighting_favours_the_middle_not_the_ends():
    n = 4
    mid = np.zeros(2 * n, int); mid[n - 1] = 1          # weight N at the peak
    first = np.zeros(2 * n, int); first[0] = 1          # oldest bit, weight 1
    last = np.zeros(2 * n, int); last[-1] = 1           # newest bit, weight 0
    assert sinc2.code(mid, n) == n
    assert sinc2.code(first, n) == 1
    assert sinc2.code(last, n) == 0


def test_uses_the_last_2n_bits():
    n = 2
    bits = [1, 1, 1, 1, 0, 0, 0, 0]
    assert sinc2.code(bits, n) == 0


@pytest.mark.parametrize("bad", [[0, 1, 2, 0], [0, 1], np.full(4, 0.5)])
def test_bad_bits_fail(bad):
    with pytest.raises(ValueError):
        sinc2.code(bad, 2)


def test_bad_length_fails():
    with pytest.raises(ValueError):
        sinc2.weights(0)
