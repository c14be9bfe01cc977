import math

import numpy as np
import pytest

from bilt import post
from test_measure import write_raw

TD = 0.5e-9


def capture_record(tmp_path, spur=0.01):
    """A capture raw file whose held outputs are known: 0.8 V tone, a third harmonic of spur."""
    period = post.PERIOD
    time = np.arange(0, TD + 68.3 * period, 5e-12)
    clock = np.where(((time - TD) % period < period / 2) & (time >= TD), 1.8, 0.0)

    read = np.floor((time - TD) / period + 0.5)
    phase = 2 * np.pi * post.CYCLES * read / post.SAMPLES + 0.4
    held = 0.4 * np.sin(phase) + 0.4 * spur * np.sin(3 * phase)
    pins = 0.4 * np.sin(2 * np.pi * post.INPUT_HZ * time)
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcmt)", "v(x1.hp)", "v(x1.hn)"]
    columns = [time, clock, 0.9 + pins, 0.9 - pins, 0.9 + held, 0.9 - held, np.full_like(time, 0.9),
               0.9 + held, 0.9 - held]
    return write_raw(tmp_path / "capture.raw", names, columns)


def test_capture_of_known_record(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path)), 1.8, tmp_path)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_hold_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["pin_vpp"] == pytest.approx(1.6, rel=1e-3)
    assert figures["vcmt_mean_v"] == pytest.approx(0.9, abs=1e-9)


def test_capture_sees_a_doubled_spur(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path, spur=0.02)), 1.8, tmp_path)
    assert figures["sndr_db"] == pytest.approx(40.0 - 20 * math.log10(2), abs=0.01)


def test_main_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["capture"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_main_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "psrr.raw").write_bytes(b"Title: x\nNo. Points: many\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["psrr"]) == 1
    assert "garbled" in capsys.readouterr().err


def test_main_needs_a_known_bench():
    assert post.main(["nobench"]) == 2


def test_psrr_of_known_record(tmp_path):
    period = post.PERIOD
    time = np.arange(0, TD + 30.3 * period, 20e-12)
    clock = np.where(((time - TD) % period < period / 2) & (time >= TD), 1.8, 0.0)
    ripple = np.sin(2 * np.pi * post.RIPPLE_HZ * time)
    names = ["time", "v(clk)", "v(vdd)", "v(outp)", "v(outn)", "v(x1.hp)", "v(x1.hn)"]
    columns = [time, clock, 1.8 + 0.01 * ripple, 0.9 + 5e-6 * ripple, 0.9 - 5e-6 * ripple,
               0.9 + 5e-4 * ripple, 0.9 - 5e-4 * ripple]
    vectors = post.measure.read_raw(write_raw(tmp_path / "psrr.raw", names, columns))
    figures = post.psrr(vectors, 1.8, tmp_path)
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["psrr_hold_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)


def test_feedthrough_of_known_record(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    tone = np.sin(2 * np.pi * post.FEEDTHROUGH_HZ * time)
    names = ["time", "v(inp)", "v(inn)", "v(x1.hp)", "v(x1.hn)", "v(outp)", "v(outn)"]
    columns = [time, 0.9 + 0.4 * tone, 0.9 - 0.4 * tone, 1.2 + 0.004 * tone, 0.6 - 0.004 * tone,
               1.2 - 0.0004 * tone, 0.6 + 0.0004 * tone]
    vectors = post.measure.read_raw(write_raw(tmp_path / "feedthrough.raw", names, columns))
    figures = post.feedthrough(vectors, 1.8, tmp_path)
    assert figures["ft_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["ft_out_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["ft_pin_vpp"] == pytest.approx(1.6, rel=1e-4)


def test_core_feedthrough_of_known_record(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    tone = np.sin(2 * np.pi * post.FEEDTHROUGH_HZ * time)
    names = ["time", "v(inp)", "v(inn)", "v(hp)", "v(hn)"]
    columns = [time, 0.9 + 0.4 * tone, 0.9 - 0.4 * tone, 1.2 + 0.0004 * tone, 0.6 + 0.0012 * tone]
    vectors = post.measure.read_raw(write_raw(tmp_path / "core_feedthrough.raw", names, columns))
    figures = post.core_feedthrough(vectors, 1.8, tmp_path)
    assert figures["ft_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["ft_pin_vpp"] == pytest.approx(1.6, rel=1e-4)
