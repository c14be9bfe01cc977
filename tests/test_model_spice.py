import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import spice


def corner(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    environment.update(changes)
    return environment


def test_setup_reads_the_corner(tmp_path):
    setup = spice.Setup.from_environment(corner(tmp_path, SIGNOFF_VDD="1.62", SIGNOFF_SEED="3"))
    assert setup.vdd == 1.62 and setup.temp == 27 and setup.seed == 3 and setup.corner == "tt"


def test_setup_names_what_is_missing(tmp_path):
    environment = corner(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    with pytest.raises(spice.ModelError, match="SIGNOFF_NETLIST"):
        spice.Setup.from_environment(environment)


def test_setup_rejects_a_garbled_supply(tmp_path):
    with pytest.raises(spice.ModelError, match="garbled"):
        spice.Setup.from_environment(corner(tmp_path, SIGNOFF_VDD="1.8V"))


def test_setup_rejects_a_missing_netlist(tmp_path):
    with pytest.raises(spice.ModelError, match="no such file"):
        spice.Setup.from_environment(corner(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_simulate_returns_the_vectors(tmp_path):
    setup = spice.Setup.from_environment(corner(tmp_path))
    vectors = spice.simulate(setup, "divider", "V1 a 0 3\nR1 a b 2k\nR2 b 0 1k",
                             "op\nwrite divider.raw v(b)", top=False)
    assert vectors["v(b)"][0] == pytest.approx(1.0, rel=1e-9)


def test_simulate_fails_on_a_deck_error(tmp_path):
    setup = spice.Setup.from_environment(corner(tmp_path))
    with pytest.raises(spice.ModelError, match="divider"):
        spice.simulate(setup, "divider", "V1 a 0 3\nR1 a b 2k\nX2 b 0 nosuchcell",
                       "op\nwrite divider.raw v(b)", top=False)


def test_simulate_fails_without_its_raw_file(tmp_path):
    setup = spice.Setup.from_environment(corner(tmp_path))
    with pytest.raises(spice.ModelError, match="no such raw file"):
        spice.simulate(setup, "divider", "V1 a 0 3\nR1 a b 2k\nR2 b 0 1k", "op", top=False)


def test_a_missing_bench_deck_fails(tmp_path):
    setup = spice.Setup.from_environment(corner(tmp_path))
    with pytest.raises(spice.ModelError, match="no such bench deck"):
        spice.simulate_bench(setup, "none", "benches/none.sp", "none.raw")


def test_tub_diode_fixes_name_every_tub():
    lines = spice.tub_diode_fixes("x1.xcore").splitlines()
    assert len(lines) == 8
    assert lines[0] == "altermod x1.xcore.xsp_xdwell:diodeint rs=1"


def test_the_model_bench_fails_outside_the_sign_off():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent, env=environment)
    assert result.returncode == 1
    assert "not run by the sign-off" in result.stderr
