# BILT

BILT is a differential subsampling track-and-hold for on-chip waveform monitoring on SKY130. It
samples a 1.6 Vpp differential input near 95 MS/s, so that a periodic waveform (supply droop, a
clock edge, resonance ringing) is rebuilt in equivalent time at a 16.4 ps step. The supply is 1.62
to 1.98 V and the temperature range -40 to 110 C.

Each sampling switch is an NMOS in its own deep n-well, with its gate bootstrapped above the input.
Its p-well is switched to the input during track and to VSS during hold, on non-overlapping
phases, and the hold capacitor is precharged to VDD before each track, so no terminal pair of the
switch has to see much more than VDD. The technique follows "A 6-b UWB Subsampling Track & Hold
with 5.5-GHz ERBW in 40 nm CMOS" (Strackx et al.), sections II and III. Crossed always-off dummies
cancel the hold-mode feedthrough. A two-stage Miller FDDA in unity-gain difference feedback drives
0.5 pF per output. Its complementary tailed pairs see the hold nodes through capacitive dividers
that are reset during the precharge, and the outputs through resistive dividers, so that each kind
of pair keeps room for its tail at 1.62 V and -40 C.

```
 INP --+--[50 ohm]--+ VCMT +--[50 ohm]--+-- INN       VCMT: decoupled centre tap (3.8 pF)
       |                                |            the driver sets the input common mode
   +---v--------------------------------v---+
   | bilt_core: 2 x bilt_bootsw, bilt_hold  |---- HP, HN (1.2 pF each with the buffer, model at tt)
   +---^------------------------------------+       |
       | TRK TRKB BLK BLKB BGND PREB                 v
   +---+-----------+    PRE, PREB     +------------------------+
CLK| bilt_clkgen   |----------------->| bilt_fdda, bilt_bias   |--> OUTP, OUTN
-->|               |        VCMT --RC-> VCM    B port = outputs  |    (0.5 pF each)
   +---------------+                  +------------------------+
```

The sampler core is drawn (`layout/bilt_core.tcl`, Magic with the kit's device generators), and
every whole-circuit bench simulates its extracted netlist. The clock generator, the buffer and the
reference are simulated from their schematics.

![core layout](doc/layout.png)

## Results

The datasheet (`doc/datasheet.md`) holds the pins, the operating conditions, the interface, the
timing, the whole results table with the netlist and run behind each figure, the power split, the
model and its curves. In short, from the sign-off `signoff run signoff/bilt.toml` of commit dd5cf6b
(CI in a clean clone, extracted core, other blocks schematic, no device noise in the transients):

| figure | specification | result | status |
|---|---|---|---|
| SNDR, 0.95 GHz full-scale capture | 36 dB at tt, 34 dB at every corner | 43.4 dB at tt, 40.3 dB at ss_cold | met |
| switch stress margin | at least 0 mV | 6.2 mV (ss_cold) | met |
| hold-mode feedthrough, 1 GHz | at most -40 dB | -59.4 dB | met |
| pedestal error at the hold nodes, corners and ten mismatch samples | at most 6 mV | 4.03 mV | met |
| PSRR at 10 MHz, ten mismatch samples | at least 40 dB | 35.2 dB, three samples below 40 dB | missed |
| buffer phase margin, both loops | at least 55 deg | 65.6 deg (differential, ff_cold) | met |
| power at tt | at most 6.5 mW | 5.06 mW | met |
| model SNDR against the transistors at tt | within 1.5 dB | 0.12 dB | met |
| core DRC and LVS | clean | DRC clean; LVS open on a tool limit | open |

The stretch goals are printed and gate nothing: the model's ERBW is 0.46 GHz at ss_hot against
1.5 GHz, and its ETS fidelity of the 300 ps Gaussian edge is 0.9997 against 0.98. The rows still
missed, with their reasons and recorded attempts, are in `signoff/pending` and
`doc/failures.md`. The crossings of the ranges that CI leaves out are in `doc/crossings.md`.

![capture at tt](doc/capture_tt.png)

The plot shows two periods of the tt capture of the sign-off of commit dd5cf6b (extracted core)
and the spectrum of its 64 output samples. It was made
by `python3 -m bilt.plots` from the run folder. The whole-circuit operating points converge through
ngspice's gmin stepping, helped by `.nodeset` lines for the hold state.

## Model

The Python model in `model/` fits every parameter to short block decks at the corner, run on the
same netlists as the sign-off through its header and netlist, and rebuilds the capture from
equations: the track as a nonlinear RC, the sampling instant and pedestal against the level, hold
feedthrough, the buffer's transfer, settling and memory of the previous sample, supply coupling,
and noise estimated from `.noise`. It is the sign-off's `model` bench, which also runs the capture
deck on transistors at tt for the agreement row, and its short `track` bench, which fits the
sampler alone for the track-settling row.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project before it reruns the row
named. The results are those of the sign-off of commit dd5cf6b (extracted core).

| fault | slip | row that must fail | result |
|---|---|---|---|
| own_side_dummies (F1) | each dummy wired to its own side's input, schematic and layout | feedthrough | not caught (-42.7 dB against -40 dB), a listed miss |
| own_side_dummies_target (F1) | the same patch | feedthrough_target (-50 dB) | caught |
| dummy_gates_on (F1) | each dummy's gate on VDD in place of VSS, schematic and layout | feedthrough | caught |
| small_boot_capacitor (F2) | bootstrap capacitor drawn as one 5 x 5 um hold unit | track_settling (model) | caught |
| F3 (bilt_core) | metal3 buses at a 0.6 um pitch, 0.2 um apart against 0.3 um | DRC | caught |
| no_sampling_gap (F4) | BLK and its pull-down replica gated from the sampling clock, no RC part in the TRK-to-BLK gap | switch_opening | caught |

## Use

A capture of the 0.95 GHz full-scale sine at the typical corner, which prints SNDR, SFDR and ENOB
(with the pin level and the centre-tap voltage):

```
make layout
make capture
```

`make layout` draws the core into `build/layout`, extracts it with Magic and adds the tub diodes
(`layout/tub_diodes.py`), and every bench then simulates that netlist. `make layout-png` redraws
`doc/layout.png` with KLayout. `make ports` sweeps the buffer's static transfer, and
`make -j4 crossings` runs each block's shortest bench at the crossings of the ranges.

The model's capture, ERBW and fidelity at one corner, with the transistor capture at tt:

```
signoff sim signoff/bilt.toml model --corner tt
```

The datasheet's runs are kept in `ets/bilt.toml`, out of `signoff/`, and each copies its plot into
`doc/`: `make ets` (the equivalent-time reconstruction of the Gaussian edge by the model and by
the transistors), `make frequencies` (SNDR against input frequency) and `make loop-plot` (the
buffer's loop gain).

The tests: pytest of the measurement and model code, then `signoff run` on each configuration in
`signoff/` (`bilt.toml`, the whole circuit and the model over every bench, corner and mismatch
sample, and `bilt_core.toml`, the drawn core's DRC, LVS and feedthrough):

```
make check
```

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Magic, Netgen, KLayout with its Python module, Python 3 with NumPy and pytest (and
matplotlib for the plots), and the sky130A kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `bilt_bootsw`, `bilt_hold`, `bilt_core`, `bilt_clkgen`, `bilt_bias`, `bilt_fdda`, `bilt_top` |
| `layout/` | the core's Magic Tcl script, its extraction script, the tub-diode script and the layout plot |
| `benches/` | whole-circuit decks (capture, stress, feedthrough, pedestal, psrr, power, power_split), the buffer's decks (loop, ports, startup, buffer_psrr) and the drawn core's feedthrough deck |
| `benches/blocks/` | the core and the clock generator on their own |
| `bilt/` | SNDR, SFDR, ENOB, tone fit, raw-file reader and device stress, and the benches' post-processing |
| `model/` | the model: block decks and fits for the sampler, the buffer and the noise, the model bench, equivalent-time reconstruction, SNDR against frequency and the datasheet plots |
| `ets/` | the configuration of the datasheet runs, kept out of `signoff/` so that CI does not run it |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of `signoff/` so that CI does not run it |
| `tests/` | pytest of `bilt/` and `model/`, with its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, crossings, CPU times and the plots |
