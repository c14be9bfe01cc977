"""Noise of the clocked circuit at the reads, each part an estimate from .noise runs."""

import math
from dataclasses import dataclass

import numpy as np

from model.buffer import BUFFER, DIVIDER_COPIES, OPERATING_POINT, STATIC_HOLD
from model.spice import CORE_STATE, ModelError, simulate, tub_diode_fixes

BOLTZMANN = 1.380649e-23
NOISE_BAND = (1e3, 1e11)
BUFFER_BAND = (1.5e6, 1e10)                  # from the 64-sample record's bin width up
INJECTION_HZ = 10e6
CHECK_CAPACITANCE = 1e-12


# SPECTRA

def integrate_noise(frequency, density):
    """rms of a noise density in V/sqrt(Hz) over its frequency grid: sqrt(integral of S^2 df)."""
    frequency = np.asarray(frequency, dtype=float).real
    density = np.abs(np.asarray(density))
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("noise spectrum: frequency and density must be equal in number, at least 2")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("noise spectrum: frequencies must rise")
    if not np.all(np.isfinite(density)):
        raise ModelError("noise spectrum holds non-finite values")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def thermal_rms(capacitance, temperature_c):
    """sqrt(kT/C)."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


@dataclass
class Noise:
    """Noise at the reads, in volts rms differential. Every part is an estimate from .noise:
    ngspice has no periodic noise analysis and its devices are silent in transient."""
    ktc: float                     # hold nodes, sampled when the switch opens
    divider: float                 # A dividers' reset, at the outputs
    buffer: float                  # the buffer's own, at the outputs
    gain: float                    # held level to output at the read

    def total(self):
        return math.sqrt((self.gain * self.ktc) ** 2 + self.divider ** 2 + self.buffer ** 2)

    def draw(self, rng, count):
        """count seeded draws of g ktc n1 + divider n2 + buffer n3, with n1, n2, n3 unit normals."""
        if count < 0:
            raise ModelError("noise draw: count must not be negative")
        parts = rng.standard_normal((3, count))
        return self.gain * self.ktc * parts[0] + self.divider * parts[1] + self.buffer * parts[2]

    def figures(self):
        return {"ktc_uv": 1e6 * self.ktc, "divider_noise_uv": 1e6 * self.divider,
                "buffer_noise_uv": 1e6 * self.buffer, "noise_total_uv": 1e6 * self.total()}


# DECKS

def _spectrum(vectors):
    try:
        return np.real(vectors["frequency"]), vectors["onoise_spectrum"]
    except KeyError:
        raise ModelError("noise deck wrote no onoise_spectrum") from None


def resistor_check(setup):
    """res_high_po on a capacitor must give sqrt(kT/C) in .noise, or every estimate below is short."""
    vectors = simulate(setup, "noise_check", f"""
vin in 0 dc 0 ac 1
rin in node 1e12 noisy=0
xr node 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
cn node 0 {CHECK_CAPACITANCE}
""", f"""
noise v(node) vin dec 20 1e3 1e11
setplot noise1
write noise_check.raw onoise_spectrum
""", top=False)
    rms = integrate_noise(*_spectrum(vectors))
    expected = thermal_rms(CHECK_CAPACITANCE, setup.temp)
    if not 0.8 < rms / expected < 1.2:
        raise ModelError(f"res_high_po gives {rms * 1e6:.1f} uV on 1 pF in .noise, against {expected * 1e6:.1f} uV")
    return rms


def hold_ktc(setup):
    """Switch noise on the hold nodes in track, integrated: the kT/C that is sampled when it opens.

    A copy of M1 on each side is held on from the terminated input, its p-well on its source as
    in track, and drives the real hold node: the extracted core in hold with the buffer's A port.
    The 50 ohm source resistors are left noisy, as a real driver's are.
    The integral does not depend on the copy's on-resistance, so its gate is simply held at
    VDD above the input.
    """
    circuit = BUFFER.replace("chp hp 0 0.75p\nchn hn 0 0.75p\n", "") + STATIC_HOLD.split("vlev")[0] + """
vsrc src 0 dc {vdd/2} ac 1
rsp src inp 50
rsn src inn 50
vtap vcmt 0 {vdd/2}
xtp1 inp vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtp2 inp vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtp3 inp vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtp4 inp vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn1 inn vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn2 inn vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn3 inn vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn4 inn vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
vgate gate 0 {vdd*1.5}
xswp hp gate inp inp sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xswn hn gate inn inn sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
vtrk trk 0 0
vtrkb trkb 0 {vdd}
vblk blk 0 0
vblkb blkb 0 {vdd}
vbgnd bgnd 0 {vdd}
xcore inp inn hp hn trk trkb blk blkb bgnd preb vdd 0 bilt_core
""" + DIVIDER_COPIES + CORE_STATE.replace("x1.", "").replace("v(hp)={vdd} v(hn)={vdd}", "")
    vectors = simulate(setup, "noise_ktc", circuit, f"""
{OPERATING_POINT}
{tub_diode_fixes("xcore")}
noise v(hp,hn) vsrc dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}
setplot noise1
write noise_ktc.raw onoise_spectrum
""", top=False)
    return integrate_noise(*_spectrum(vectors))


def divider_reset(setup):
    """Reset noise of the A dividers at the outputs: each pair's nodes in precharge, integrated,
    times the output per volt on those nodes in hold (at INJECTION_HZ)."""
    precharge = BUFFER + """
vpre pre 0 {vdd}
vpreb preb 0 0
vhp hps 0 {vdd}
vhn hns 0 {vdd}
rhp hps hp 100 noisy=0
rhn hns hn 100 noisy=0
"""
    total = 0.0
    for kind in ("n", "p"):
        name = f"noise_divider_{kind}"
        vectors = simulate(setup, name, precharge, f"""
{OPERATING_POINT}
noise v(xdut.{kind}ap,xdut.{kind}an) vsup dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}
setplot noise1
write {name}.raw onoise_spectrum
""", top=False)
        sampled = integrate_noise(*_spectrum(vectors))

        injection = STATIC_HOLD + f"""
iinp 0 xdut.{kind}ap dc 0 ac 1e-6
iinn 0 xdut.{kind}an dc 0 ac -1e-6
"""
        name = f"divider_gain_{kind}"
        vectors = simulate(setup, name, BUFFER + injection, f"""
{OPERATING_POINT}
ac lin 1 {INJECTION_HZ} {INJECTION_HZ}
let transfer = (v(outp)-v(outn))/(v(xdut.{kind}ap)-v(xdut.{kind}an))
write {name}.raw transfer
""", top=False)
        try:
            transfer = abs(complex(vectors["transfer"][0]))
        except (KeyError, IndexError):
            raise ModelError(f"{name}: no transfer written") from None
        total += (transfer * sampled) ** 2
    return math.sqrt(total)


def buffer_noise(setup):
    """The buffer's own noise at the outputs in hold, over BUFFER_BAND, its closed-loop band."""
    vectors = simulate(setup, "noise_buffer", BUFFER + STATIC_HOLD, f"""
{OPERATING_POINT}
noise v(outp,outn) vlev dec 20 {BUFFER_BAND[0]} {BUFFER_BAND[1]}
setplot noise1
write noise_buffer.raw onoise_spectrum
""", top=False)
    return integrate_noise(*_spectrum(vectors))


def characterise(setup, gain=1.0):
    """Every noise deck at the setup's corner, and the Noise that they give."""
    resistor_check(setup)
    return Noise(hold_ktc(setup), divider_reset(setup), buffer_noise(setup), gain)
