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
   | bilt_core: 2 x bilt_bootsw, bilt_hold  |---- HP, HN (about 0.85 pF each)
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

The figures come from the sign-off `signoff run signoff/bilt.toml` of commit 2e2758d (CI in a clean
clone) over the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 110 C) and
ff_cold (1.98 V, -40 C), with the pedestal, psrr and feedthrough rows also over ten fixed-seed
mismatch samples at tt. In every whole-circuit row the sampler core is the extracted layout and the
other blocks are schematics. The sign-off's own table labels these rows "schematic", because not
every block is drawn. Rows of the buffer and the reference alone (loop, startup) are schematic.
Noise is not in these figures, because ngspice's devices are silent in transient.

| figure | specification | result | where | netlist | status |
|---|---|---|---|---|---|
| SNDR, 0.95 GHz full-scale capture | at least 36 dB at tt | 43.8 dB | tt | extracted core | met |
| SNDR, same capture | at least 34 dB at every corner | 40.6 dB (ss_hot 41.8, ff_cold 48.3) | ss_cold | extracted core | met |
| switch stress, VDD + 50 mV less the largest terminal pair | at least 0 mV | 7.6 mV (ss_cold 8.8, ss_hot 8.8, tt 11.2) | ff_cold | extracted core | met |
| hold-mode feedthrough, 1 GHz | at most -40 dB | -59.1 dB, -60.1 dB over ten samples | ff_cold | extracted core | met |
| feedthrough of the core alone | at most -40 dB | -59.2 dB | ff_cold | extracted core | met |
| pedestal error, ten mismatch samples | at most 6 mV | 4.74 mV | tt | extracted core | met |
| pedestal error, corners | at most 6 mV | 4.63 mV | ss_hot | extracted core | met |
| PSRR at 10 MHz, ten mismatch samples | at least 40 dB | 38.8 dB at sample 4, the other nine 42.3 to 61.8 dB | tt | extracted core | open |
| PSRR at 10 MHz, corners | at least 40 dB | 80.0 dB | ss_cold | extracted core | met |
| buffer phase margin, differential loop | at least 55 deg | 66.7 deg | ff_cold | schematic | met |
| buffer phase margin, common-mode loop | at least 55 deg | 55.2 deg | ss_cold | schematic | met |
| reference start-up | at most 5 us | 2.41 us | ss_cold | schematic | met |
| power | at most 6.5 mW at tt | 5.02 mW | tt | extracted core | met |
| core DRC | no error | no error | | layout | met |
| core LVS | match | the project's extracted netlist matches; Magic's own extraction lacks the tub diodes | | layout | open (tool) |
| model against transistors | within 1.5 dB | no model yet | | | open |

The project's own rows add the pin level, the wells' forward bias (245 mV at most, against
300 mV), the precharge residue (0.92 mV at ss_hot, against 1 mV), the buffer's loop gain in hold
(55.7 dB at +-0.8 V at ss_hot, 62.7 dB at zero at ss_cold), the reference's running state, the
buffer's release from both rails, and the phase plan read on the real core. Two of them are
missed: the common-mode recovery at ss_hot (1460 ns against 1000 ns) and the divider reset
(2.8 to 4.0 mV against 1 mV). The core's feedthrough row comes from `signoff run
signoff/bilt_core.toml`, which also runs DRC and LVS on the drawn core (36 095 um2).

![capture at tt](doc/capture_tt.png)

The plot shows two periods of the tt capture of that sign-off (extracted core) and the spectrum of
its 64 output samples. It was made by `python3 -m bilt.plots` from the run folder. The whole-circuit
operating points converge through ngspice's gmin stepping, helped by `.nodeset` lines for the hold
state, and no run of that sign-off fell back to a transient operating point.

The open items and their reasons are listed in `signoff/pending`, and the design failures met on
the way in `doc/failures.md`. The crossings of the ranges that CI leaves out are in
`doc/crossings.md`, with the six cases that break there.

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

The tests: pytest of the measurement code, then `signoff run` on each configuration in `signoff/`
(`bilt.toml`, the whole circuit over every bench, corner and mismatch sample, and `bilt_core.toml`,
the drawn core's DRC, LVS and feedthrough):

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
| `benches/` | whole-circuit decks (capture, stress, feedthrough, pedestal, psrr, power), the buffer's decks (loop, ports, startup, buffer_psrr) and the drawn core's feedthrough deck |
| `benches/blocks/` | the core and the clock generator on their own |
| `bilt/` | SNDR, SFDR, ENOB, tone fit, raw-file reader and device stress, and the benches' post-processing |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of `signoff/` so that CI does not run it |
| `tests/` | pytest of `bilt/`, with its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures, crossings, CPU times and the plots |
