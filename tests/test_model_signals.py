import math
import re

import numpy as np
import pytest

from bilt.measure import crossings
from model.signals import GaussianEdge, Sine, normal_cdf
from model.spice import ModelError


def rise_time(wave, start, stop):
    """10-90 % time of the first rising edge in [start, stop], between the wave's extremes."""
    time = np.linspace(start, stop, 100001)
    values = wave(time)
    low, high = values.min(), values.max()
    ten = crossings(time, values, low + 0.1 * (high - low), rising=True)[0]
    ninety = crossings(time, values, low + 0.9 * (high - low), rising=True)[0]
    return ninety - ten


def pwl_points(text):
    body = re.fullmatch(r"pwl\((.*)\) r=0", text).group(1)
    numbers = np.array([float(field) for field in body.split()])
    return numbers[0::2], numbers[1::2]


# SINE

def test_sine_values():
    sine = Sine(0.8, 1e9)
    assert sine(np.array([0.0, 0.25e-9, 0.75e-9])) == pytest.approx([0.0, 0.8, -0.8], abs=1e-12)
    assert Sine(0.8, 1e9, phase=math.pi / 2)(0.0) == pytest.approx(0.8)
    assert sine.period == pytest.approx(1e-9)


def test_sine_rejects_a_bad_frequency():
    with pytest.raises(ModelError, match="frequency"):
        Sine(0.8, -1e9)
    with pytest.raises(ModelError, match="frequency"):
        Sine(0.8, "fast")


# GAUSSIAN EDGE

def test_normal_cdf():
    assert normal_cdf([0.0, 1.2815515655446004, -1.2815515655446004]) == pytest.approx([0.5, 0.9, 0.1])


def test_edge_rise_time_is_300_ps():
    edge = GaussianEdge()
    assert rise_time(edge, -0.25 * edge.period, 0.25 * edge.period) == pytest.approx(300e-12, abs=0.1e-12)


def test_isolated_edge_is_a_gaussian_step():
    # At 50 MHz the edges are 27 sigma apart, so sigma is the isolated edge's 300 ps / 2.5631.
    edge = GaussianEdge(frequency=50e6)
    assert edge.sigma == pytest.approx(300e-12 / 2.5631031, rel=1e-5)
    assert edge(edge.sigma) == pytest.approx(0.8 * (2 * 0.8413447 - 1), abs=1e-6)


def test_edge_spans_full_scale_and_has_the_input_period():
    edge = GaussianEdge()
    time = np.linspace(0, edge.period, 4001)
    values = edge(time)
    assert values.max() == pytest.approx(0.8, abs=1e-6)
    assert values.min() == pytest.approx(-0.8, abs=1e-6)
    assert edge.period == pytest.approx(1 / 0.95e9)
    assert edge(time + 3 * edge.period) == pytest.approx(values, abs=1e-9)


def test_edge_rises_at_its_delay_and_falls_half_a_period_later():
    edge = GaussianEdge(delay=0.2e-9)
    assert edge(0.2e-9) == pytest.approx(0.0, abs=1e-9)
    assert edge(0.2e-9 + 0.05e-9) > 0.1
    assert edge(0.2e-9 + 0.5 * edge.period + 0.05e-9) < -0.1
    assert edge(0.2e-9 + 0.25 * edge.period) == pytest.approx(0.8, abs=1e-6)


def test_edge_rejects_bad_settings():
    with pytest.raises(ModelError, match="does not fit"):
        GaussianEdge(rise=600e-12)
    with pytest.raises(ModelError, match="no Gaussian filter"):
        GaussianEdge(rise=320e-12)
    with pytest.raises(ModelError, match="duty"):
        GaussianEdge(duty=1.2)
    with pytest.raises(ModelError, match="rise"):
        GaussianEdge(rise=0)


# PWL TEXT

def test_pwl_holds_one_period_of_the_wave():
    edge = GaussianEdge(delay=0.1e-9)
    instants, values = pwl_points(edge.pwl(points=64))
    assert instants[0] == 0 and instants[-1] == pytest.approx(edge.period, rel=1e-6)
    assert np.diff(instants) == pytest.approx(np.full(64, edge.period / 64), rel=1e-5)
    assert values[:-1] == pytest.approx(edge(instants[:-1]), abs=1e-6)
    assert values[-1] == values[0]


def test_pwl_negative_side_is_inverted():
    sine = Sine(0.8, 0.95e9)
    _, positive = pwl_points(sine.pwl(1.0, points=16))
    _, negative = pwl_points(sine.pwl(-1.0, points=16))
    assert negative == pytest.approx(-positive, abs=1e-9)
    assert positive[4] == pytest.approx(0.8, abs=1e-6)


def test_pwl_rejects_too_few_points():
    with pytest.raises(ModelError, match="8 points"):
        Sine().pwl(points=4)


def test_piecewise_wave_follows_the_pwl_corners():
    edge = GaussianEdge()
    bench = edge.piecewise(points=32)
    instants, values = edge.corners(32)
    assert bench(instants + 2 * edge.period) == pytest.approx(values, abs=1e-12)
    middle = 0.5 * (instants[:-1] + instants[1:])
    assert bench(middle) == pytest.approx(0.5 * (values[:-1] + values[1:]), abs=1e-12)
    # Lines 32.9 ps long stay within h^2 / 8 max|v''| of the wave (3.9 mV for a 0.8 V sine).
    assert 2e-3 < np.max(np.abs(bench(middle) - edge(middle))) < 4e-3
    assert np.max(np.abs(edge.piecewise()(middle) - edge(middle))) < 0.3e-3


def test_pwl_expression_folds_time_into_one_period():
    sine = Sine(0.8, 0.95e9)
    text = sine.pwl_expression(-1.0, points=8)
    folded = re.fullmatch(r"v = pwl\(time - (\S+) \* floor\(time / (\S+)\), (.*)\)", text)
    assert float(folded.group(1)) == pytest.approx(sine.period, rel=1e-12)
    numbers = np.array([float(field) for field in folded.group(3).split(",")])
    assert numbers[0::2] == pytest.approx(sine.period * np.arange(9) / 8, rel=1e-9)
    assert numbers[1::2][2] == pytest.approx(-0.8, abs=1e-6)
