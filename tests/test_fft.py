# Tone amplitude tests

import numpy as np
import pytest

from arofe.fft import WindowError, common_base, tone_amplitudes, whole_window
from conftest import uneven_time

TONES = [(100e6, 0.8, 0.4), (300e6, 0.05, -2.0), (700e6, 0.003, 1.0)]


def signal(time):
    total = 0.25 + np.zeros_like(time)
    for freq, amplitude, phase in TONES:
        total += amplitude * np.cos(2 * np.pi * freq * time + phase)
    return total


def test_amplitude_and_phase():
    time = uneven_time(150e-9, 20e-12)
    start, stop = 20e-9, 120e-9
    freqs = [0.0] + [freq for freq, _, _ in TONES] + [500e6]
    result = tone_amplitudes(time, signal(time), freqs, start, stop)
    assert result[0] == pytest.approx(0.25, abs=1e-6)
    for value, (freq, amplitude, phase) in zip(result[1:], TONES):
        expected = amplitude * np.exp(1j * (phase + 2 * np.pi * freq * start))
        assert abs(value - expected) < 1e-5 * 0.8
    assert abs(result[-1]) < 1e-5


def test_uniform_input_is_exact():
    time = np.linspace(0, 100e-9, 10001)
    result = tone_amplitudes(time, signal(time), [100e6, 300e6], 0, 100e-9)
    assert abs(result[0]) == pytest.approx(0.8, rel=1e-9)
    assert abs(result[1]) == pytest.approx(0.05, rel=1e-7)


def test_refuses_partial_periods():
    time = uneven_time(150e-9, 20e-12)
    with pytest.raises(WindowError, match="whole"):
        tone_amplitudes(time, signal(time), [100e6], 20e-9, 125e-9)
    with pytest.raises(WindowError, match="whole"):
        tone_amplitudes(time, signal(time), [100e6, 125e6], 20e-9, 120e-9)


def test_refuses_short_or_misplaced_windows():
    time = uneven_time(150e-9, 20e-12)
    values = signal(time)
    with pytest.raises(WindowError, match="shorter"):
        tone_amplitudes(time, values, [0.0, 1e6], 0, 1e-9)
    with pytest.raises(WindowError, match="outside"):
        tone_amplitudes(time, values, [100e6], 100e-9, 200e-9)
    with pytest.raises(WindowError, match="empty"):
        tone_amplitudes(time, values, [100e6], 50e-9, 50e-9)
    with pytest.raises(WindowError, match="no whole period"):
        whole_window(0, 9e-9, 100e6)


def test_refuses_coarse_or_bad_time():
    coarse = np.linspace(0, 100e-9, 201)
    with pytest.raises(WindowError, match="too few"):
        tone_amplitudes(coarse, signal(coarse), [700e6], 0, 100e-9)
    time = uneven_time(150e-9, 20e-12)
    backwards = time.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(WindowError, match="increasing"):
        tone_amplitudes(backwards, signal(time), [100e6], 0, 100e-9)


def test_common_base_and_window():
    assert common_base([960e6, 980e6]) == pytest.approx(20e6)
    assert common_base([980e6, 960e6, 940e6, 1000e6]) == pytest.approx(20e6)
    assert common_base([950e6]) == pytest.approx(950e6)
    assert whole_window(10e-9, 175e-9, 20e6) == pytest.approx(160e-9)
    assert whole_window(0, 150e-9, 100e6) == pytest.approx(150e-9)
    assert whole_window(0, 150e-9, 30e6) == pytest.approx(4 / 30e6)
