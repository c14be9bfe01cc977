"""Block simulations for the model: decks written around the sign-off's header and netlist."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bilt.measure import MeasureError, read_raw

ROOT = Path(__file__).resolve().parent.parent

# The kit's models need HSPICE compatibility, and every run keeps to one thread.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# TUB DIODES
# The kit's p-well diodes carry rs = 9e-10 ohm, which the solver can't resolve, so each gets 1 ohm.
TUB_DIODES = ("xsp_xdwell", "xsp_xdbot", "xsp_xdguard", "xsn_xdwell", "xsn_xdbot", "xsn_xdguard",
              "xhold_xdwellp", "xhold_xdwelln")


# A gmin or source stepping that fails is followed by the next method, so only these end a run.
FAILURES = ("fatal", "timestep too small", "aborted")


class ModelError(Exception):
    """A block simulation or a fit of the model failed."""


@dataclass
class Setup:
    """One corner's simulation context, as the sign-off sets it for a command bench."""
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: int = 0

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(key)]
        if missing:
            raise ModelError("not run by the sign-off: " + ", ".join(missing) + " unset")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temp = float(environment["SIGNOFF_TEMP"])
            seed = int(environment.get("SIGNOFF_SEED") or 0)
        except ValueError as error:
            raise ModelError(f"garbled corner setting: {error}") from None
        setup = cls(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                    Path(environment["SIGNOFF_NETLIST"]), environment["SIGNOFF_CORNER"], vdd, temp, seed)
        for path in (setup.header, setup.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        return setup


def tub_diode_fixes(instance):
    """altermod lines for the core's tub diodes under the given instance path (x1.xcore)."""
    return "\n".join(f"altermod {instance}.{name}:diodeint rs=1" for name in TUB_DIODES)


def simulate(setup, name, circuit, commands, top=True):
    """Run one deck in the corner's folder and return the vectors of the raw file it writes.

    circuit is the deck's netlist part and commands its control lines, which must end by writing
    NAME.raw. With top, the deck also reads bilt_top, whose blocks come from the sign-off's netlist.
    """
    text = (f"BILT model block deck {name}\n" + "\n".join(_includes(setup, top)) + "\n"
            + circuit.strip() + "\n\n.control\nset filetype=binary\n"
            + commands.strip() + "\n.endc\n.end\n")
    return _run(setup, name, text, f"{name}.raw")


def simulate_bench(setup, name, deck, raw, changes=()):
    """Run one of the project's bench decks with the sign-off's header and netlist in place of its includes.

    changes are (old, new) text replacements, each of which must match. The deck's own control
    lines must write the raw file named raw.
    """
    deck = ROOT / deck
    if not deck.is_file():
        raise ModelError(f"{deck}: no such bench deck")
    text = deck.read_text()
    for old, new in changes:
        if old not in text:
            raise ModelError(f"{deck}: no '{old}' to change")
        text = text.replace(old, new)
    lines = text.splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
            if not line.lower().startswith(".include")]
    text = "\n".join([f"{lines[0]} (model run)"] + _includes(setup, True) + body) + "\n"
    return _run(setup, name, text, raw)


def _includes(setup, top):
    includes = [f".include {setup.header}", f".include {setup.netlist}"]
    if top:
        includes.append(f".include {ROOT / 'cells' / 'bilt_top.spice'}")
    return includes


def _run(setup, name, text, raw_name):
    folder = Path(setup.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    raw = folder / raw_name
    log = folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text(text)

    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(phrase in lowered for phrase in FAILURES):
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    try:
        return read_raw(raw)
    except MeasureError as error:
        raise ModelError(f"{name}: {error}") from None


# HOLD STATE AT TIME ZERO
# CLK starts low, so the clock generator's loops and the switches start in hold and the
# operating point converges without ngspice's transient fallback.
CLOCK_STATE = """
.nodeset v(x1.xclk.ckb)={vdd} v(x1.xclk.nck)={vdd} v(x1.xclk.ckdb)={vdd} v(x1.xclk.ngap)={vdd}
.nodeset v(x1.xclk.npre)={vdd} v(x1.xclk.prex)={vdd} v(x1.preb)={vdd} v(x1.xclk.bgndi)={vdd}
.nodeset v(x1.bgnd)={vdd} v(x1.xclk.blkib)={vdd} v(x1.blkb)={vdd} v(x1.xclk.nlead)={vdd}
.nodeset v(x1.xclk.trkib)={vdd} v(x1.trkb)={vdd} v(x1.xclk.xblko.nt)={vdd} v(x1.xclk.xtrko.nt)={vdd}
.nodeset v(x1.xclk.blkd1)={vdd}
.nodeset v(x1.xclk.ckd)=0 v(x1.xclk.gap)=0 v(x1.xclk.dp)=0 v(x1.xclk.prei)=0
.nodeset v(x1.pre)=0 v(x1.xclk.bgnds)=0 v(x1.xclk.bgndl)=0 v(x1.blk)=0
.nodeset v(x1.xclk.lead)=0 v(x1.trk)=0 v(x1.xclk.xblko.nb)=0 v(x1.xclk.xtrko.nb)=0
.nodeset v(x1.xclk.blkd)=0
"""

CORE_STATE = """
.nodeset v(x1.xcore.xsp_top)={vdd} v(x1.xcore.xsp_pgate)={vdd} v(x1.xcore.xsp_ground)={vdd} v(x1.xcore.xsn_top)={vdd}
.nodeset v(x1.xcore.xsn_pgate)={vdd} v(x1.xcore.xsn_ground)={vdd} v(x1.hp)={vdd} v(x1.hn)={vdd}
.nodeset v(x1.xcore.xsp_gate)=0 v(x1.xcore.xsp_guard)=0 v(x1.xcore.xsp_bottom)=0 v(x1.xcore.xsp_well)=0
.nodeset v(x1.xcore.xsp_delay)=0 v(x1.xcore.xsn_gate)=0 v(x1.xcore.xsn_guard)=0 v(x1.xcore.xsn_bottom)=0
.nodeset v(x1.xcore.xsn_well)=0 v(x1.xcore.xsn_delay)=0
"""
