"""Pulse shapes for the model tests"""

import numpy as np

UI = 100e-12


def nyquist_pulse(cursors):
    """Pulse through the given cursors, each a raised-cosine (roll-off 1) Nyquist pulse."""
    t = np.arange(-250, 4101) * 1e-12
    pulse = np.zeros_like(t)
    for index, value in cursors.items():
        x = (t - index * UI) / UI
        denominator = 1 - 4 * x * x
        singular = np.abs(denominator) < 1e-9
        shape = np.sinc(x) * np.cos(np.pi * x) / np.where(singular, 1.0, denominator)
        pulse += value * np.where(singular, np.pi / 4 * np.sinc(0.5), shape)
    return t, pulse
