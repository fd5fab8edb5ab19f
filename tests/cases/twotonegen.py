"""Synthetic two-tone runs for the model tests: a cubic stage's output, and wrdata files."""
import numpy as np

from tabwakelna import modelfit


def two_tone(c3=0.0, im_low=0.0, im_high=0.0, a=1.0, dt=2e-12, t1=modelfit.TWO_TONE_WINDOW[1], extra=()):
    """Uniform time grid and the output of y = x - c3 x^3 for two equal tones of A, plus
    extra products at 2f1 - f2 and 2f2 - f1 and EXTRA (frequency, amplitude) pairs."""
    t = np.arange(0, t1 + dt / 2, dt)
    f1, f2 = modelfit.TONES
    x = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = x - c3 * x ** 3
    y += im_low * np.cos(2 * np.pi * (2 * f1 - f2) * t) + im_high * np.cos(2 * np.pi * (2 * f2 - f1) * t)
    for f, amp in extra:
        y += amp * np.cos(2 * np.pi * f * t)
    return t, y


def write_wrdata(path, t, *columns, names=("v(rfout)",)):
    lines = [" ".join(f" {n:<15}" for n in ("time",) + tuple(names))]
    lines += [" ".join(f" {x: .8e}" for x in row) + " " for row in zip(t, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path
