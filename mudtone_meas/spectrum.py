"""Coherent bins of a record that spans a whole number of tone periods."""

import numpy as np


def tone_bins(samples):
    """Complex peak amplitudes of every bin of a real, coherently sampled record."""
    samples = np.asarray(samples, dtype=float)
    bins = np.fft.rfft(samples) / samples.size
    bins[1:] *= 2
    return bins


def harmonics(samples, periods, orders):
    """Complex peak amplitudes at the given multiples of the tone, for a record of whole tone periods."""
    bins = tone_bins(samples)
    return {order: bins[order * periods] for order in orders}
