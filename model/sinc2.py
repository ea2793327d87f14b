"""Sinc2 weighting of the bitstream (the decimator's arithmetic, N = OSR).

A sinc2 filter of length 2N is the convolution of two length-N boxcars: its weights
are the triangle 1, 2, ..., N, N-1, ..., 1 (and a trailing 0), summing to N^2. The code
of a span of 2N bits is sum(w_k * b_k), 0..N^2 (16384 for N = 128), and the density
is code / N^2.
"""
import numpy as np


def weights(n):
    """Triangular weights of one sinc2 output over 2N bits, oldest bit first."""
    if int(n) != n or n < 1:
        raise ValueError(f"sinc2 length must be a positive whole number, got {n}")
    n = int(n)
    up = np.arange(1, n + 1)
    down = np.arange(n - 1, -1, -1)
    return np.concatenate([up, down])          # 2N weights, sum N^2


def code(bits, n):
    """Sinc2 code of the last 2N bits (each 0 or 1)."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 2 * n:
        raise ValueError(f"sinc2 needs at least 2N = {2 * n} bits, got {b.size}")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 or 1")
    return int(np.dot(weights(n), b[-2 * n:]))


def density(bits, n):
    """Sinc2-weighted density of ones, code / N^2."""
    return code(bits, n) / float(n * n)
