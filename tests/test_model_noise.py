import math

import numpy as np
import pytest

from model import noise
from model.noise import Noise
from model.spice import ModelError


def test_rc_density_integrates_to_kt_over_c():
    resistance, capacitance, temperature = 1e3, 1e-12, 27.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(2, 13, 4000)
    density = np.sqrt(4 * noise.BOLTZMANN * (temperature + 273.15) * resistance / (1 + (frequency / corner) ** 2))
    assert noise.integrate_noise(frequency, density) == pytest.approx(
        noise.thermal_rms(capacitance, temperature), rel=0.01)


def test_thermal_rms_of_one_picofarad():
    assert noise.thermal_rms(1e-12, 27.0) == pytest.approx(64.4e-6, rel=0.01)


def test_garbled_spectrum_fails():
    with pytest.raises(ModelError, match="rise"):
        noise.integrate_noise([1e3, 1e2, 1e4], [1e-9, 1e-9, 1e-9])
    with pytest.raises(ModelError, match="non-finite"):
        noise.integrate_noise([1e2, 1e3, 1e4], [1e-9, np.inf, 1e-9])
    with pytest.raises(ModelError, match="equal in number"):
        noise.integrate_noise([1e2, 1e3], [1e-9])
    with pytest.raises(ModelError, match="onoise_spectrum"):
        noise._spectrum({"frequency": np.array([1.0, 2.0])})


def test_draws_are_seeded_and_of_the_right_rms():
    estimate = Noise(ktc=100e-6, divider=300e-6, buffer=400e-6, gain=1.1)
    first = estimate.draw(np.random.default_rng(7), 200000)
    second = estimate.draw(np.random.default_rng(7), 200000)
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(estimate.total(), rel=0.01)
    assert estimate.total() == pytest.approx(math.sqrt(110e-6 ** 2 + 300e-6 ** 2 + 400e-6 ** 2), rel=1e-12)


def test_gain_applies_to_the_sampled_hold_noise_only():
    draws = Noise(ktc=100e-6, divider=0.0, buffer=0.0, gain=2.0).draw(np.random.default_rng(1), 100000)
    assert np.std(draws) == pytest.approx(200e-6, rel=0.01)
    draws = Noise(ktc=0.0, divider=0.0, buffer=100e-6, gain=2.0).draw(np.random.default_rng(1), 100000)
    assert np.std(draws) == pytest.approx(100e-6, rel=0.01)


def test_negative_count_fails():
    with pytest.raises(ModelError, match="count"):
        Noise(1e-6, 1e-6, 1e-6, 1.0).draw(np.random.default_rng(0), -1)
