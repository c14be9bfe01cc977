# BILT datasheet

BILT is a differential subsampling track-and-hold for on-chip waveform monitoring on SKY130. It
samples a 1.6 Vpp differential input near 95 MS/s and holds each sample for about 5 ns, so that a
periodic waveform (supply droop, a clock edge, resonance ringing) can be rebuilt in equivalent time.
With the input at 0.95 GHz and the clock at 0.95 GHz x 64/641 (94.85 MS/s), 64 coherent samples step
16.4 ps through the input period; at 0.95 GHz x 256/2561 (94.96 MS/s), 256 samples step 4.11 ps.

Each side samples through an NMOS switch in its own deep n-well. Its gate is bootstrapped above the
input, its p-well is switched to the input during track and to VSS during hold, and the hold
capacitor is precharged to VDD before each track, so no terminal pair of the switch sees much more
than VDD. Crossed always-off dummies cancel the hold-mode feedthrough. A transistor-level
non-overlapping clock generator makes every phase from one bench clock, and a two-stage Miller
FDDA in unity-gain difference feedback drives 0.5 pF per output. The technique follows "A 6-b UWB
Subsampling Track & Hold with 5.5-GHz ERBW in 40 nm CMOS" (Strackx et al.), sections II and III.

## Block diagram

```
 INP --+--[50 ohm]--+ VCMT +--[50 ohm]--+-- INN       VCMT: decoupled centre tap (3.8 pF)
       |                                |
   +---v--------------------------------v---+
   | bilt_core: 2 x bilt_bootsw, bilt_hold  |---- HP, HN (1.2 pF each with the buffer, model at tt)
   +---^------------------------------------+       |
       | TRK TRKB BLK BLKB BGND PREB                 v
   +---+-----------+    PRE, PREB     +------------------------+
CLK| bilt_clkgen   |----------------->| bilt_fdda, bilt_bias   |--> OUTP, OUTN
-->|               |        VCMT --RC-> VCM    B port = outputs  |    (0.5 pF each)
   +---------------+                  +------------------------+
```

## Pins

| pin | kind | function |
|---|---|---|
| INP, INN | analog input | differential input, DC-coupled, 50 ohm nominal on chip from each pin to VCMT, res_high_po with its process and temperature spread |
| CLK | digital input | sampling clock, 50 % duty cycle, CMOS levels; the rising edge ends the hold and starts the precharge, the falling edge ends the track |
| OUTP, OUTN | analog output | differential held sample, read at the end of the hold (the next rising CLK edge), as under Output |
| VCMT | analog | centre tap of the input terminations, decoupled on chip; it carries the input common mode and feeds the buffer's VCM through a 640 kHz low-pass, and needs no connection |
| VDD, VSS | supply | one supply for every block |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 110 | C |
| differential input, full scale | | 1.6 | | Vpp |
| input common mode, set by the driver | | VDD/2 | | V |
| driver source resistance, each side | | 50 | | ohm |
| input slew rate, each side | | | 2.4 | V/ns |
| clock period (94.85 MS/s capture) | | 10.543 | | ns |
| clock edges, 10 to 90 % | | 100 | | ps |
| load on each output | | 0.5 | | pF |

The phases need a track of at least 2.2 ns and a hold of at least 5 ns, and at the slow corner the
track is only just 2.2 ns at the 10.543 ns period. Other clock periods, and an input common mode
away from VDD/2, are not characterised.

## Timing

Each clock period runs the hold, then the precharge (PRE), then the bulk switch to the input
(BLK), then the boosted gate (TRK). The rising CLK edge ends the hold, and the output is read there.
PRE then precharges both hold nodes to VDD and resets the buffer's capacitive dividers, and the
falling CLK edge ends the track. Each switch opens 50 to 150 ps before its p-well is released. The
figures below come from the `clocks` bench (the clock generator with the extracted core as its
load) in the sign-off listed under Performance.

| figure | tt | ss_cold | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| CLK fall to TRK fall | 747 | 1111 | 1080 | 520 | ps |
| precharge (PRE) | 1.26 | 1.91 | 1.50 | 1.01 | ns |
| track (TRK) | 3.32 | 2.21 | 2.80 | 3.79 | ns |
| hold | 5.17 | 5.17 | 5.08 | 5.21 | ns |
| BLK rising ahead of TRK rising | 0.61 | 0.93 | 0.84 | 0.44 | ns |
| switch opening ahead of BLK falling, worse side | 87 | 132 | 130 | 64 | ps |

## Input interface

- The input is DC-coupled. The driver sets the common mode at VDD/2 behind 50 ohm per side, and
  every level is given at the pins. The terminations follow res_high_po's spread (+-14 %, worked
  by hand from the kit's model cards in the design review, not simulated), so the driver's level
  is to be set at the pins, not from its EMF into a nominal 50 ohm. An AC-coupled driver is not
  supported, because the precharge would pump its coupling capacitors.
- Each track start returns the charge of the precharged hold nodes to the driver. At tt the
  driver sinks 0.129 mA on average, 1.37 pC each period, mostly within the first nanosecond
  of the track (`power_split` bench, as under Power). The driver must take this current at the
  common-mode level without moving it by more than 50 mV.
- The input must slew at most 2.4 V/ns per side, the fastest edge that the stress bench applies.
- The sampling instant lies about 4.56 ns before the read at the 94.96 MS/s clock at tt (the
  model's latency, and the delay calibrated on the transistors' edge record, both from `make ets`
  on commit d229e13), which sets the equivalent-time origin.

## Output

The outputs follow the held sample during the hold and are read at its end, the rising CLK edge.
During track and precharge they move with the hold nodes, so a downstream sampler must take them
at the rising edge. The buffer drives 0.5 pF per side.

The pedestal rows under Performance are taken at the hold nodes (HP - HN). The outputs add the
buffer's gain from the hold nodes and an offset. The buffer's settled DC gain is 0.90 to 0.94 over
the four corners, and its gain above the doublet of its resistive output dividers (18 to 34 MHz)
is 1.17 to 1.20 (`signoff sim signoff/bilt.toml model` at each corner on commit 1f307aa, whose
netlists are those of the sign-off under Performance; schematic buffer). A read comes before that
doublet settles, so its gain lies between the two. Mismatch spreads the offset and no row bounds
it, so absolute levels read at the outputs, a supply droop among them, need a calibration against
known levels at the pins.

Each read also keeps a few percent of the sample before it, through the buffer's slow settling,
which the model carries from period to period. A coherent record at 64/641 or 256/2561 of the input
frequency hides this, because consecutive reads lie 16.4 or 4.11 ps apart in equivalent time. The
first few reads after the clock starts or pauses are to be discarded, and a capture that reads out
of order carries the error.

Note that a supply ripple couples into the output once a sample is held away from zero. With
+0.8 V held at the pins the whole circuit rejects a 10 MHz ripple by only 29.7 dB at tt and
23.4 dB at ss_hot at the outputs, against 60.2 and 57.9 dB at the hold nodes (`signoff sim
ets/bilt.toml psrr_level`, two runs with opposite ripple, on commit 252af8b, extracted core, before
the later changes to the common-mode copies and the precharge). The path is not yet found. Changes
to the buffer's dividers moved the buffer alone by up to 21 dB and the whole circuit by at most
4 dB, and with the buffer and reference on a clean supply the whole circuit still gave 32 dB. The
specification's PSRR row is judged at zero input, where the symmetry hides this, and the gap is
listed in `signoff/pending`.

## Performance

The figures come from the sign-off `signoff run signoff/bilt.toml` of commit dd5cf6b, run by CI in
a clean clone, over the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 110 C)
and ff_cold (1.98 V, -40 C), with ten fixed-seed mismatch samples at tt where a row says so. In
every whole-circuit row the sampler core is the extracted layout and the other blocks are
schematics; the sign-off's own table calls these rows "schematic" because not every block is
drawn. Rows of the buffer and reference alone are schematic, and the model's rows come from the
model fitted on those same netlists. The transient figures carry no device noise.

| figure | limit | result | worst at | netlist | status |
|---|---|---|---|---|---|
| SNDR, 0.95 GHz full-scale capture | at least 36 dB at tt | 43.4 dB | tt | extracted core | met |
| SNDR, same capture | at least 34 dB | 40.3 dB (ss_hot 41.2, ff_cold 47.3) | ss_cold | extracted core | met |
| switch stress, VDD + 50 mV less the largest terminal pair | at least 0 mV | 6.2 mV | ss_cold | extracted core | met |
| hold-mode feedthrough, 1 GHz | at most -40 dB | -59.4 dB, -60.3 dB over ten samples | ff_cold | extracted core | met |
| pedestal error at the hold nodes, ten mismatch samples | at most 6 mV | 4.03 mV | tt | extracted core | met |
| pedestal error at the hold nodes, corners | at most 6 mV | 3.98 mV | ss_hot | extracted core | met |
| PSRR at 10 MHz, ten mismatch samples | at least 40 dB | 35.2 dB at sample 10, 36.9 dB at sample 6 and 39.96 dB at sample 7, the other seven 40.9 to 56.6 dB | tt | extracted core | missed |
| PSRR at 10 MHz, corners | at least 40 dB | 76.0 dB | ss_cold | extracted core | met |
| buffer phase margin, differential loop | at least 55 deg | 65.6 deg | ff_cold | schematic | met |
| buffer phase margin, common-mode loop | at least 55 deg | 74.8 deg | ss_cold | schematic | met |
| reference start-up | at most 5 us | 2.21 us | ss_cold | schematic | met |
| power | at most 6.5 mW at tt | 5.06 mW | tt | extracted core | met |
| model SNDR less transistor SNDR | at most 1.5 dB at tt | 0.12 dB | tt | model and extracted core | met |
| ERBW from the model (stretch) | at least 1.5 GHz at ss_cold and ss_hot | 0.46 GHz (ss_cold 1.02) | ss_hot | model | missed |
| ETS fidelity of the 300 ps Gaussian edge (stretch) | at least 0.98 | 0.9997 | ss_hot | model | met |
| core DRC | no error | no error | | layout | met |
| core LVS | match | the extracted netlist with its tub diodes matches; Magic's own extraction lacks the diodes | | layout | open (tool) |

The project's own rows add the pin level, the wells' forward bias (247 mV at most, against 300 mV),
the feedthrough against the dummies' -50 dB target, the precharge residue (0.67 mV at ss_hot,
against 1 mV), the buffer's loop gain in hold (56.4 dB at +-0.8 V, 62.9 dB at zero), the
reference's running state, the buffer's release from both rails (882 ns at ss_cold, against
1000 ns), the phase plan on the real core and the model's track settling (0.39 mV at ss_cold,
against 1 mV). One of them is missed: the divider reset (2.8 to 3.9 mV against 1 mV). The open items and their reasons are listed in `signoff/pending`.

## Power

| block | power at tt (mW) |
|---|---|
| sampler core (precharge, bootstrap, wells) | 0.53 |
| clock generator | 0.47 |
| buffer and reference | 4.04 |
| total | 5.04 |

The split comes from the `power_split` bench at tt (`signoff sim`, commit 5ed6e38, extracted core
and schematic blocks), which wires the blocks of bilt_top to their own ammeters. The sign-off runs
it only on request, because no row reads it. The sampler core's
share is mostly the precharge of the hold nodes.

## Model

The Python model in `model/` takes every parameter from short block decks run at the corner on
the same netlists as the sign-off: the track as a nonlinear RC with R_on against the pin level and
the drop, the sampling instant against the level, the pedestal, hold-mode feedthrough, the
buffer's static transfer, poles, settling and the part of the previous sample that its dividers
keep, supply coupling, and noise. The noise of this clocked circuit is an estimate from `.noise`
runs (kT/C of the hold nodes, the dividers' reset noise and the buffer's own noise), added to the
model's samples as seeded random draws. The transistors' transient carries no device noise, so
the model is compared with them without its noise draws.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model SNDR with noise draws (dB) | 41.1 | 42.5 | 38.7 | 44.5 |
| model SNDR without noise draws (dB) | 43.5 | 43.8 | 41.3 | 45.6 |
| transistor SNDR, same run (dB) | 43.4 | | | |
| ERBW (GHz) | 0.57 | 1.02 | 0.46 | 0.73 |
| switch R_on at mid-scale (ohm) | 81.2 | 77.0 | 125.1 | 47.6 |
| hold-node capacitance with the buffer's A port (fF) | 1239 | 1270 | 1381 | 1104 |
| kT/C at the hold nodes, differential (uV rms, estimate) | 77 | 64 | 84 | 58 |
| dividers' reset noise at the outputs (uV rms, estimate) | 373 | 374 | 469 | 311 |
| buffer noise at the outputs (uV rms, estimate) | 2031 | 1639 | 2104 | 1933 |

The figures come from the `model` bench of the same sign-off. The transistor capture for the
agreement row runs in the same bench at tt. At the other corners the model, without noise, differs
from the capture rows above by +3.4 dB at ss_cold, +0.1 dB at ss_hot and -1.7 dB at ff_cold. At
ss_cold the fitted hold-node capacitance falls with the level (-193 fF/V) where it rises at the
other corners (67 to 87 fF/V), so that fit is the first suspect; it was not looked into, because
agreement is asked at tt only. The buffer's noise, mostly from the folded cascode's current
sources, is the largest noise term, and the noise draws take 2.4 dB from the model's 64-sample
record at tt.

The model was also set against transistor captures at two other input frequencies at tt
(`make frequencies` on commit d229e13, extracted core). It follows them at 0.48 GHz and reads
2.5 dB low at 1.9 GHz, where the sampling instant and the tracking term, fitted on 0.95 GHz
stimuli, no longer hold. The plot's line is the model without noise draws.

| input frequency (GHz) | transistors (dB) | model without noise (dB) |
|---|---|---|
| 0.476 | 50.6 | 50.8 |
| 0.950 | 43.8 | 43.9 |
| 1.898 | 40.2 | 37.8 |

![SNDR against input frequency](sndr_frequency.png)

The model's effective resolution bandwidth falls short of the 1.5 GHz stretch goal at every
corner. Its low-frequency SNDR is set by the buffer's noise (about 46 dB at tt), and the track's
third harmonic grows with frequency, so SNDR is 3 dB down between 0.5 and 0.75 GHz. The model reads
low above 1 GHz, so these figures are pessimistic. The runs made here do not settle whether the
transistors, with the buffer's noise added, reach 1.5 GHz at the slow corners.

## Equivalent-time reconstruction

`make ets` samples a bench-made periodic Gaussian edge (0.95 GHz, 300 ps from 10 to 90 %, full
scale) at 0.95 GHz x 256/2561, orders the 256 samples into one input period at a 4.11 ps step and
scores the rebuilt waveform against the input by its correlation coefficient. At this input
frequency the 300 ps edges fill the period, so the edge is close to a sine.

| record | fidelity |
|---|---|
| model, 256 samples, its own latency (4560 ps) | 0.9978 |
| model, 256 samples, delay calibrated on its own sine record | 0.9998 |
| transistors, 32 samples over one period, delay calibrated (4562 ps) | 0.9999 |
| model against transistors on the same 32 reads | 0.99999 |

The figures come from `make ets` at tt on commit d229e13 (extracted core). The `model` bench of
the sign-off prints the calibrated fidelity at every corner (0.9997 at worst).

![ETS reconstruction of the Gaussian edge](ets_edge.png)

## Curves

![capture at tt](capture_tt.png)

The capture at tt (extracted core): two periods of the hold nodes and outputs, and the spectrum of
the 64 output samples. It was made by `python3 -m bilt.plots` from the capture run of the
sign-off of commit 2e2758d, whose circuits are those of this release.

![buffer loop gain](loop_tt.png)

The buffer's differential loop gain in hold at zero input, tt (schematic), from `make loop-plot`
on commit d079a8c, which runs the loop bench and keeps its AC vectors.

## Layout

![core layout](layout.png)

The sampler core is drawn by `layout/bilt_core.tcl` from the kit's device generators. Its area is
37 722 um2, from `signoff run signoff/bilt_core.toml` of commit dd5cf6b.
Each switch and dummy sits in its own deep n-well tub, the hold capacitors form a 4 x 7
common-centroid checkerboard of unit MIM cells with a dummy ring, and HP and HN are routed as a
mirrored pair. The plot is made by `make layout-png`.
