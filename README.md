# BILT

BILT is a differential subsampling track-and-hold for on-chip waveform monitoring on SKY130. It
samples a 1.6 Vpp differential input near 95 MS/s, so that a periodic waveform (supply droop, a
clock edge, resonance ringing) is rebuilt in equivalent time at a 16.4 ps step. The supply is 1.62
to 1.98 V and the temperature range -40 to 110 C.

Each sampling switch is an NMOS in its own deep n-well, with its gate bootstrapped to about
VIN + 0.85 VDD. Its p-well is switched to the input during track and to VSS during hold, on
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

RESULTS_TABLE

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
| `doc/` | design review, design failures and CPU times |
