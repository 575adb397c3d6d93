"""Oscillator measurements on a synthetic waveform whose figures are known."""
import numpy as np
import pytest

from deltatank import measure

F0, A0, TAU, T_EN = 21e9, 0.8, 1e-9, 0.2e-9


def wave():
    t = np.arange(0, 12e-9, 0.1e-12)
    env = A0 / (1 + 1e3 * np.exp(-np.clip(t - T_EN, 0, None) / TAU * 5))
    return t, env * np.sin(2 * np.pi * F0 * t)


def test_frequency_and_amplitude_in_steady_state():
    t, v = wave()
    s = measure.steady(t, v, 2e-9)
    assert s["freq"] == pytest.approx(F0, rel=1e-4)
    assert s["amp"] == pytest.approx(A0, rel=1e-3)


def test_startup_time_matches_the_envelope():
    t, v = wave()
    # envelope reaches 90 %: 1e3 exp(-5 x / tau) = 1/9  ->  x = tau/5 ln(9e3)
    expect = TAU / 5 * np.log(9e3)
    assert measure.startup_time(t, v, T_EN, A0) == pytest.approx(expect, abs=1 / F0)


def test_no_oscillation_is_reported_not_measured():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(measure.NoOscillation):
        measure.steady(t, 1e-6 * np.ones_like(t), 1e-9)
