# Crossings

CI runs four corners: tt, ss_cold, ss_hot and ff_cold. The specification's ranges also allow
fast silicon that is hot at either end of the supply, and passives that sit at the opposite end of
their spread from the transistors. We run each block's shortest bench once at those crossings with
`make -j4 crossings`. The corners are set in `crossings/bilt.toml`, kept out of `signoff/` so that
CI does not run them.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 110 C | low |
| ff_hot_high | ff | 1.98 V | 110 C | low |
| ss_low_rc | ss | 1.62 V | -40 C | low |
| ff_high_rc | ff | 1.98 V | -40 C | high |

The figures below are from the netlists of commit f16bf2b. The clocks, core, stress, pedestal and
capture benches were run on it with `signoff sim crossings/bilt.toml BENCH --corner CROSSING
--samples 0`, one run folder each, except the stress bench at ff_hot_high, which was run on the
same netlists before their commit. The loop and startup benches were run on commit 93a9bca, whose
buffer and reference are the same. The clocks, core, stress, pedestal and capture benches simulate
the extracted core with the other blocks from their schematics. The loop and startup benches hold
the buffer and the reference alone, from their schematics. Each figure is one run at one crossing,
without mismatch.

## Results

| bench | figure | limit | ff_hot_low | ff_hot_high | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| clocks | M1 opening ahead of BLK (ps) | 50 to 150 | 75.8 | 63.7 | 87.2 | 90.9 |
| clocks | BLK lead (ns) | at least 0.4 | 0.560 | 0.463 | 0.749 | 0.559 |
| clocks | TRK width (ns) | at least 2.2 | 3.64 | 3.78 | 2.95 | 3.24 |
| clocks | hold width (ns) | at least 5 | 5.13 | 5.17 | 5.17 | 5.21 |
| clocks | PRE width (ns) | at least 0.8 | 1.001 | 0.990 | 1.374 | 1.420 |
| clocks | precharge gap (ps) | at least 100 | 214 | 131 | 305 | 112 |
| clocks | precharge residue (mV) | none set | 0.53 | 0.23 | 0.29 | 0.09 |
| clocks | phase line beyond a rail (mV) | none set | 36.7 | 37.0 | 44.6 | 38.8 |
| core | SNDR at the hold nodes (dB) | 34 | 43.0 | 46.0 | 40.1 | 48.6 |
| core | largest terminal pair less VDD (mV) | at most 50 | 29.6 | 29.4 | 44.1 | 29.1 |
| core | forward bias (mV) | at most 300 | 226 | 230 | 271 | 252 |
| core | pedestal (mV) | at most 6 | 3.59 | 3.17 | 4.65 | 2.70 |
| stress | headroom (mV) | at least 0 | 22.0 | 15.2 | 6.9 | 19.5 |
| stress | forward bias (mV) | at most 300 | 229 | 233 | 269 | 252 |
| pedestal | pedestal error (mV) | at most 6 | 4.03 | 3.61 | not run | not run |
| capture | SNDR (dB) | 34 | 42.0 | not run | not run | not run |
| capture | precharge residue (mV) | at most 1 | 0.87 | not run | not run | not run |
| loop | differential phase margin (deg) | at least 55 | 65.2 | 65.8 | 63.0 | 75.2 |
| loop | common-mode phase margin (deg) | at least 55 | 79.6 | 89.1 | 60.4 | 82.0 |
| loop | loop gain, lowest of 0 and +-0.8 V (dB) | at least 50 | 50.9 | 57.2 | 50.2 | 64.5 |
| loop | loop gain at zero (dB) | 60 at ss_cold | 51.4 | 57.5 | 53.0 | 65.6 |
| startup | reference ratio | 0.9 to 1.1 | 1.001 | 1.000 | 1.000 | 1.003 |
| startup | reference settling (us) | at most 5 | 1.25 | 1.11 | 1.75 | 1.60 |
| startup | buffer recovery from both rails (ns) | at most 1000 | 438 | 273 | 472 | 404 |

Every figure with a limit is met. The core bench's pedestal and stress figures come from its own
short records (five DC levels, three steps and a sine). The capture was run at ff_hot_low only,
where the precharge is weakest.

## What broke and how it was mended

The first run of the crossings found six breaks, and a later run a seventh. Each is mended, and
doc/failures.md holds the notes and the attempts.

- **Switch opening.** The TRK-to-BLK gap was an RC difference while the gate pull-down is a
  transistor delay, so M1 opened 32 ps ahead of BLK at ss_low_rc and 162 ps at ff_high_rc. BLK now
  also waits for a half-size replica of the pull-down, behind a shorter RC gap.
- **Forward bias at ff_high_rc.** A well came 312 mV forward, because the early opening left the
  bulk switches pulling the p-well after the input while the hold node held. The replica gap
  mended it (251 mV).
- **Pedestal at ff and 110 C.** The 48/0.15 um precharge pfets leaked into the hold nodes through
  the hold, more into the lower node, and the pedestal bench read 8.7 and 10.3 mV. The precharge
  pfets are now high-threshold devices, and BLK waits for a light copy of PREB so that TRK keeps its
  width at ss_cold. A cancelling pfet on each hold node takes back the wider pair's turn-off charge,
  which had cost 2.1 mV of stress headroom at ff_hot_high.
- **Common-mode loop at ss_low_rc.** The common-mode phase margin was 35.8 deg and the loop gain
  49.5 dB. The injection copies are now half size with larger sense capacitors (60.4 deg), at a
  cost of about 1.4 dB of supply rejection over mismatch. The loop gain there is 50.2 dB after the
  trim change below.
- **Common-mode recovery at ff and 110 C.** The trim ran out of range, and the output common mode
  stayed 109 to 167 mV below VCM. The trim devices are twice as wide with a larger capacitor.
- **Phase line at ss_low_rc.** The 156 mV line was PREB at the first time step, a residue of the
  operating point rather than a kick, and the clocks bench now reads the lines over the measured
  period only.
- **Precharge residue at ff_hot_low.** With the high-threshold precharge the capture read 1.77 mV
  against 1 mV, because those pfets are weakest at low supply and high temperature. The pair is
  now 72 um, and a weaker PREL gives the precharge gap at ff_cold back (0.87 mV at ff_hot_low).
  The precharge gap at ff_cold (103 ps against 100 ps) and TRK at ss_cold (2.209 ns against
  2.2 ns) are now close to their limits.
