import math

import numpy as np
import pytest

from bilt.measure import MeasureError
from model import sampler as model
from model.spice import ModelError

VDD = 1.8


def linear_sampler(resistance=75.0, source=25.0, capacitance=1e-12, **changes):
    """A sampler with a constant switch resistance and hold capacitance."""
    conductance = np.zeros((4, 3))
    conductance[0, 0] = 1 / resistance
    parameters = dict(vdd=VDD, source_ohm=source, conductance=conductance, chold_f=capacitance,
                      chold_slope_f_per_v=0.0, track_start_s=3e-9, start_v=VDD, instant_s=0.6e-9,
                      instant_poly=np.zeros(1), pedestal_poly=np.zeros(1), feedthrough_gain=0.0,
                      feedthrough_phase_rad=0.0)
    parameters.update(changes)
    return model.Sampler(**parameters)


# FITS

def discharge(resistance, capacitance, level=0.5, start=VDD, length=1e-9, step=1e-12):
    time = np.arange(0, length, step)
    hold = level + (start - level) * np.exp(-time / (resistance * capacitance))
    current = (level - hold) / resistance
    return time, np.full_like(time, level), hold, current


def test_discharge_gives_its_r_and_c():
    time, pin, hold, current = discharge(120.0, 0.85e-12)
    hold_slope = np.gradient(hold, time)
    pin_f, chold_f, slope_f = model.fit_capacitance(current, np.zeros_like(time), hold_slope, hold, VDD)
    assert chold_f == pytest.approx(0.85e-12, rel=0.01)
    assert abs(slope_f) < 0.01e-12
    switch = chold_f * hold_slope
    conductance, *_ = model.fit_conductance(pin, pin - hold, switch, VDD, orders=(0, 0))
    assert 1 / conductance[0, 0] == pytest.approx(120.0, rel=0.01)


def test_conductance_fit_recovers_level_and_drop_terms():
    rng = np.random.default_rng(3)
    pin = VDD / 2 + rng.uniform(-0.4, 0.4, 2000)
    drop = rng.uniform(-0.4, 0.4, 2000)
    truth = np.zeros((4, 3))
    truth[0, 0], truth[1, 0], truth[0, 1], truth[2, 0] = 1 / 80, -4e-3, 2e-3, 1e-3
    current = sum(truth[i, j] * (pin - VDD / 2) ** i * drop ** (j + 1) for i in range(4) for j in range(3))
    conductance, _, rms = model.fit_conductance(pin, drop, current, VDD)
    assert np.allclose(conductance, truth, atol=1e-9)
    assert rms < 1e-9
    fitted = linear_sampler(conductance=conductance)
    assert fitted.ron_ohm(VDD / 2 + 0.2, 0.1) == pytest.approx(
        1 / (1 / 80 - 4e-3 * 0.2 + 2e-3 * 0.1 + 1e-3 * 0.04), rel=1e-6)


def test_conductance_fit_finds_the_turn_on():
    rng = np.random.default_rng(5)
    age = rng.uniform(0, 2e-9, 4000)
    pin = VDD / 2 + rng.uniform(-0.4, 0.4, age.size)
    drop = rng.uniform(-0.4, 0.4, age.size)
    current = model.turn_on(age, 0.3e-9, 150e-12, 0.5) * drop / 90
    conductance, (delay, tau, depth), _ = model.fit_conductance(
        pin, drop, current, VDD, age=age, delays=np.linspace(0, 0.6e-9, 7), taus=(50e-12, 150e-12, 400e-12),
        depths=(0.25, 0.5, 1.0))
    assert (delay, tau, depth) == (pytest.approx(0.3e-9), 150e-12, 0.5)
    assert 1 / conductance[0, 0] == pytest.approx(90, rel=1e-6)


def test_conductance_fit_needs_points():
    with pytest.raises(ModelError, match="at least"):
        model.fit_conductance(np.ones(10), np.zeros(10), np.zeros(10), VDD)
    with pytest.raises(ModelError, match="equal numbers"):
        model.fit_conductance(np.ones(10), np.zeros(9), np.zeros(10), VDD)


def ramp_pair(instant, pedestal, slope=4e9, level=0.1, lag=80e-12):
    time = np.linspace(-0.3e-9, 0.3e-9, 601)
    rising = level + slope * (time - lag)
    falling = level - slope * (time - lag)
    held = (np.interp(instant, time, rising) + pedestal, np.interp(instant, time, falling) + pedestal)
    return time, rising, falling, held


def test_ramp_pair_gives_its_instant_and_pedestal():
    time, rising, falling, (up, down) = ramp_pair(35e-12, 2.5e-3)
    instant, pedestal = model.pair_instant(time, rising, falling, up, down)
    assert instant == pytest.approx(35e-12, abs=0.2e-12)
    assert pedestal == pytest.approx(2.5e-3, abs=1e-6)


def test_ramp_pair_with_swapped_slopes_fails():
    time, rising, falling, (up, down) = ramp_pair(35e-12, 2.5e-3)
    with pytest.raises(ModelError, match="swapped"):
        model.pair_instant(time, falling, rising, down, up)


def test_ramp_pair_outside_its_span_fails():
    time, rising, falling, (up, down) = ramp_pair(35e-12, 0.0)
    with pytest.raises(ModelError, match="outside"):
        model.pair_instant(time, rising, falling, up + 10, down)


def test_poly_fit_and_feedthrough_fit():
    level = np.linspace(-0.8, 0.8, 9)
    assert np.allclose(model.fit_poly(level, 2e-3 - 5e-3 * level, 1), [2e-3, -5e-3])
    time = np.arange(0, 10e-9, 2e-12)
    pins = 0.8 * np.sin(2 * math.pi * 1e9 * time)
    held = 1e-3 * 0.8 * np.sin(2 * math.pi * 1e9 * time + 0.3) + 0.2
    gain, phase = model.feedthrough_fit(time, pins, held)
    assert gain == pytest.approx(1e-3, rel=1e-6)
    assert phase == pytest.approx(0.3, abs=1e-6)


# EQUATIONS

def test_linear_rc_gives_textbook_gain_and_lag():
    sampler = linear_sampler(resistance=75.0, source=25.0, capacitance=1e-12)
    frequency, tau = 1e9, 100e-12
    omega = 2 * math.pi * frequency
    source = model.capture_source(0.8, frequency)
    stops = np.array([3.00e-9, 3.13e-9, 3.37e-9])
    time, positive, negative = sampler.track(source, np.zeros(3), stops)
    held = positive[:, -1] - negative[:, -1]
    gain = 1 / math.sqrt(1 + (omega * tau) ** 2)
    expected = 0.8 * gain * np.sin(omega * stops - math.atan(omega * tau))
    assert np.allclose(held, expected, atol=1e-4)


def test_pin_capacitance_gives_the_two_pole_response():
    sampler = linear_sampler(resistance=75.0, source=25.0, capacitance=1e-12, pin_f=0.2e-12)
    omega = 2 * math.pi * 1e9
    response = 1 / ((1 + 1j * omega * 75e-12) * (1 + 1j * omega * 5e-12) + 1j * omega * 25e-12)
    stops = np.array([3.00e-9, 3.21e-9])
    _, positive, negative = sampler.track(model.capture_source(0.8, 1e9), np.zeros(2), stops)
    expected = 0.8 * abs(response) * np.sin(omega * stops + np.angle(response))
    assert np.allclose(positive[:, -1] - negative[:, -1], expected, atol=2e-4)


def test_pin_gain_of_a_light_load_is_near_one():
    sampler = linear_sampler(capacitance=1e-18)
    assert sampler.pin_gain(1e9) == pytest.approx(1.0, abs=1e-4)
    loaded = linear_sampler(capacitance=1e-12)
    assert 0.9 < loaded.pin_gain(1e9) < 0.99


def test_pin_carries_the_source_drop():
    sampler = linear_sampler(resistance=75.0, source=25.0)
    current = sampler.switch_current(np.array([1.0]), np.array([1.2]))
    assert current[0] == pytest.approx(-0.2 / 100, rel=1e-9)


def test_hold_adds_pedestal_instant_and_feedthrough():
    sampler = linear_sampler(pedestal_poly=np.array([1e-3, 0.01]))
    reads = model.capture_reads(samples=4, settling=0)
    level = 0.5
    held = sampler.hold(lambda t: np.full_like(np.asarray(t, dtype=float), level), reads, model.PERIOD)
    assert np.allclose(held, level + 1e-3 + 0.01 * level, atol=1e-6)

    ramp = lambda t: 1e9 * (np.asarray(t) - reads[0])
    late = linear_sampler(instant_poly=np.array([20e-12]))
    early = linear_sampler(instant_poly=np.array([0.0]))
    shift = late.hold(ramp, reads[:1], model.PERIOD) - early.hold(ramp, reads[:1], model.PERIOD)
    assert shift[0] == pytest.approx(20e-12 * 1e9, rel=1e-3)

    leaky = linear_sampler(feedthrough_gain=0.01, feedthrough_phase_rad=math.pi / 2)
    advanced = leaky.feedthrough(ramp, reads[:1]) / 0.01
    assert advanced[0] == pytest.approx(0.25, rel=1e-6)


def test_turn_on_delays_the_discharge():
    instant = linear_sampler(resistance=100.0, source=0.0, capacitance=1e-12)
    slow = linear_sampler(resistance=100.0, source=0.0, capacitance=1e-12, turn_on_s=0.2e-9,
                          turn_on_tau_s=50e-12)
    level = lambda t: np.zeros_like(np.asarray(t, dtype=float))
    _, fast_hold, _ = instant.track(level, np.zeros(1), np.array([0.3e-9]))
    _, slow_hold, _ = slow.track(level, np.zeros(1), np.array([0.3e-9]))
    assert fast_hold[0, -1] - VDD / 2 == pytest.approx((VDD / 2) * math.exp(-3), rel=0.01)
    # switch open until 0.2 ns, then 100 ps of a conductance rising with a 50 ps constant
    exponent = (0.1e-9 - 50e-12 * (1 - math.exp(-2))) / 100e-12
    assert slow_hold[0, -1] - VDD / 2 == pytest.approx((VDD / 2) * math.exp(-exponent), rel=0.01)


def test_hold_rejects_a_bad_source():
    sampler = linear_sampler()
    with pytest.raises(ModelError, match="finite"):
        sampler.hold(lambda t: np.full(3, np.nan), model.capture_reads(samples=4), model.PERIOD)


# DECK OUTPUT

def deck_vectors(drop=None, ratio=0.5):
    time = np.arange(0, 3 * model.PERIOD, 5e-12)
    phase = (time - 0.5e-9) % model.PERIOD
    clock = np.where((phase < model.PERIOD / 2) & (time > 0.5e-9), VDD, 0.0)
    trk = np.where((phase > 3e-9) & (phase < model.PERIOD / 2 + 0.6e-9) & (time > 0.5e-9), VDD, 0.0)
    source = 0.8 * np.ones_like(time)
    vectors = {"time": time, "v(clk)": clock, "v(x1.trk)": trk,
               "v(sp)": VDD / 2 + source, "v(sn)": VDD / 2 - source,
               "v(inp)": VDD / 2 + ratio * source, "v(inn)": VDD / 2 - ratio * source,
               "v(vcmt)": np.full_like(time, VDD / 2),
               "v(x1.hp)": VDD / 2 + source / 2, "v(x1.hn)": VDD / 2 - source / 2}
    if drop:
        del vectors[drop]
    return vectors


def test_record_reads_termination_and_edges():
    record = model.read_record(deck_vectors(), VDD)
    assert record.ratio == pytest.approx(0.5, rel=1e-6)
    assert record.source_ohm == pytest.approx(25.0, rel=1e-6)
    assert record.reads.size == 3
    rise, fall, start = model.timing(record)
    assert rise == pytest.approx(3e-9, abs=10e-12)
    assert fall == pytest.approx(0.6e-9, abs=10e-12)
    age, ends = model.track_windows(record)
    assert age.max() == pytest.approx(model.PERIOD / 2 + 0.6e-9 - 3e-9 - 0.1e-9, abs=10e-12)
    assert np.all(ends[age >= 0] > 0)


def test_missing_deck_vector_fails_clearly():
    with pytest.raises(MeasureError, match="x1.trk"):
        model.read_record(deck_vectors(drop="v(x1.trk)"), VDD)


def test_garbled_termination_fails_clearly():
    with pytest.raises(ModelError, match="termination ratio"):
        model.read_record(deck_vectors(ratio=0.05), VDD)


def test_deck_runner_falls_back_and_fails_clearly(monkeypatch):
    calls = []

    def fake(setup, name, circuit, commands, top=True):
        calls.append((name, circuit.splitlines()[-1]))
        if name.endswith("_start") and "gminsteps=0" not in circuit:
            raise ModelError(f"{name}: Warning: Dynamic gmin stepping failed")
        return {"time": np.zeros(2)}

    monkeypatch.setattr(model, "simulate", fake)
    model.run_deck(None, "deck", "X1 a b c bilt_top\n", "save v(a)", 1e-9)
    assert calls == [("deck_start", "X1 a b c bilt_top"), ("deck_start", ".options gminsteps=0"),
                     ("deck", ".options gminsteps=0")]

    monkeypatch.setattr(model, "simulate", lambda *args, **kwargs: (_ for _ in ()).throw(
        ModelError("deck_start: Warning: source stepping failed")))
    with pytest.raises(ModelError, match="no operating point"):
        model.run_deck(None, "deck", "X1 a b c bilt_top\n", "save v(a)", 1e-9)


def test_curvature_of_a_sine_and_its_correction():
    sampler = linear_sampler(curvature_poly=np.array([400e-24, 0.0, 0.0]))
    omega = 2 * math.pi * 1e9
    instants = np.array([0.1e-9, 0.37e-9])
    source = model.capture_source(0.8, 1e9)
    curvature = sampler.curvature(source, instants)
    step = model.CURVATURE_STEP
    difference = 4 * math.sin(omega * step / 2) ** 2 / step ** 2
    assert np.allclose(curvature, -difference * source(instants), rtol=1e-6)
    assert 0.7 * omega ** 2 < difference < omega ** 2
    # (20 ps)^2 of second-order lag takes 1.6 % off a 1 GHz tone
    assert sampler.tracking_correction(0.5, -omega ** 2 * 0.5) == pytest.approx(-0.5 * 0.0158, rel=0.01)


def test_curvature_fit_separates_the_still_pedestal():
    sampler = linear_sampler(pedestal_poly=np.array([0.0, -6e-3]))
    levels = np.linspace(-0.7, 0.7, 7)
    curvatures = -(2 * math.pi * 0.95e9) ** 2 * levels
    pedestals = -6e-3 * levels + (900e-24 - 300e-24 * levels ** 2) * curvatures
    model.fit_curvature(sampler, levels, pedestals, curvatures)
    assert sampler.curvature_poly[0] == pytest.approx(900e-24, rel=1e-6)
    assert sampler.curvature_poly[2] == pytest.approx(-300e-24, rel=1e-6)
    assert sampler.fit_rms["pairs_mv"] < 1e-6


def test_static_pedestal_from_still_levels():
    period = model.PERIOD
    levels = np.array([-0.8, -0.3, 0.2, 0.7])
    reads = 0.55e-9 + period * np.arange(len(levels) + 2)
    time = np.arange(0, reads[-1] + 1e-9, 2e-12)
    index = np.clip(np.searchsorted(reads, time - 0.5e-9) - 2, 0, len(levels) - 1)
    level = levels[index]
    held = level + 2e-3 - 5e-3 * level
    half = np.full_like(time, VDD / 2)
    record = model.Record(time, (half + level / 2, half - level / 2), (half, half),
                          (half + held / 2, half - held / 2), (half, half), reads, np.array([]),
                          np.array([]), 0.5, 25.0)
    sampler = linear_sampler()
    model.fit_static_pedestal(sampler, record, len(levels))
    assert sampler.pedestal(0.0) == pytest.approx(2e-3, abs=0.05e-3)
    assert sampler.pedestal(0.8) - sampler.pedestal(-0.8) == pytest.approx(-8e-3, abs=0.1e-3)
