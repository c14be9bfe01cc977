# BILT

BILT is a differential subsampling track-and-hold for on-chip waveform monitoring on SKY130. It
samples a 1.6 Vpp differential input near 95 MS/s, so that a periodic waveform (supply droop, a
clock edge, resonance ringing) is rebuilt in equivalent time at a 16.4 ps step. The supply is 1.62
to 1.98 V and the temperature range -40 to 110 C.

Each sampling switch is an NMOS in its own deep n-well, with its gate bootstrapped to about
VIN + 0.7 VDD. Its p-well is switched to the input during track and to VSS during hold, on
non-overlapping phases, and the hold capacitor is precharged to VDD before each track, so no
terminal pair of the switch has to see much more than VDD. The technique follows "A 6-b UWB
Subsampling Track & Hold with 5.5-GHz ERBW in 40 nm CMOS" (Strackx et al.), sections II and III.
Crossed always-off dummies cancel the hold-mode feedthrough, and a two-stage Miller FDDA in
unity-gain difference feedback drives 0.5 pF per output.

```
 INP --+--[50 ohm]--+ VCMT +--[50 ohm]--+-- INN       VCMT: decoupled centre tap (3.8 pF)
       |                                |            the driver sets the input common mode
   +---v--------------------------------v---+
   | bilt_core: 2 x bilt_bootsw, bilt_hold  |---- HP, HN (0.85 pF each)
   +---^------------------------------------+       |
       | TRK TRKB BLK BLKB BGND PREB                 v
   +---+-----------+                  +------------------------+
CLK| bilt_clkgen   |                  | bilt_fdda, bilt_bias   |--> OUTP, OUTN
-->|               |        VCMT --RC-> VCM    B port = outputs  |    (0.5 pF each)
   +---------------+                  +------------------------+
```

## Results

All figures come from the schematic netlists (no layout is drawn yet), in the sign-off
`signoff run signoff/bilt.toml` of commit 922646b, over the corners tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 110 C) and ff_cold (1.98 V, -40 C). Noise is not in these
figures: ngspice's devices are silent in transient.

| figure | specification | result | where | status |
|---|---|---|---|---|
| SNDR, 0.95 GHz full-scale capture | at least 36 dB at tt | 44.8 dB (SFDR 44.9 dB, ENOB 7.15) | tt | met |
| SNDR, same capture | at least 34 dB at every corner | 33.3 dB | ss_cold (ss_hot 40.5, ff_cold 35.8) | open |
| switch stress, VDD + 50 mV less the largest terminal pair | at least 0 mV | -17.3 mV | ss_hot (ss_cold -5.5, tt +0.08, ff_cold +7.5) | open |
| hold-mode feedthrough, 1 GHz | at most -40 dB | -83.9 dB | ss_hot, no mismatch | met |
| pedestal error, ten mismatch samples | at most 6 mV | 4.57 mV | tt | met |
| pedestal error, corners | at most 6 mV | 4.30 mV | ss_hot | met |
| PSRR at 10 MHz, ten mismatch samples | at least 40 dB | 20.9 dB | tt | open |
| PSRR at 10 MHz, corners | at least 40 dB | 231 dB | ss_cold, no mismatch | met |
| buffer phase margin, differential loop | at least 55 deg | 82.0 deg | ff_cold | met |
| buffer phase margin, common-mode loop | at least 55 deg | 74.2 deg | ff_cold | met |
| reference start-up | at most 5 us | 0.97 us | ss_cold | met |
| power | at most 6.5 mW at tt | 5.30 mW | tt | met |
| model against transistors | within 1.5 dB | no model yet | | open |

![capture at tt](doc/capture_tt.png)

The plot shows two periods of the tt capture of that sign-off, schematic, and the spectrum of its
64 output samples. It was made by `python3 -m bilt.plots` from the run folder.

The open items and their reasons are listed in `signoff/pending`, and the design failures met on
the way in `doc/failures.md`.

## Use

A capture of the 0.95 GHz full-scale sine at the typical corner, which prints SNDR, SFDR and ENOB
(with the pin level and the centre-tap voltage):

```
make capture
```

The tests: pytest of the measurement code, then `signoff run signoff/bilt.toml` over every bench,
corner and mismatch sample:

```
make check
```

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Python 3 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `bilt_bootsw`, `bilt_hold`, `bilt_core`, `bilt_clkgen`, `bilt_bias`, `bilt_fdda`, `bilt_top` |
| `benches/` | whole-circuit decks (capture, stress, feedthrough, pedestal, psrr, power) and the buffer's decks (loop, ports, startup) |
| `benches/blocks/` | the core and the clock generator on their own |
| `bilt/` | SNDR, SFDR, ENOB, tone fit, raw-file reader and device stress, and the benches' post-processing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, CPU times and the capture plot |
