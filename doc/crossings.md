# Crossings

CI runs four corners: tt, ss_cold, ss_hot and ff_cold. The specification's ranges also allow
fast silicon that is hot at either end of the supply, and passives that sit at the opposite end of
their spread from the transistors. We ran each block's shortest bench once at those crossings,
with `make -j4 crossings`, first on commit d152a22 and again on commit ff4011f, after the BLK lead
resistor went to 2.8 um. The figures below are from the second run. Only the clocks bench moved,
by a few per cent, and the core, loop and startup figures were the same. The corners are set in
`crossings/bilt.toml`, kept out of `signoff/` so that CI does not run them.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 110 C | low |
| ff_hot_high | ff | 1.98 V | 110 C | low |
| ss_low_rc | ss | 1.62 V | -40 C | low |
| ff_high_rc | ff | 1.98 V | -40 C | high |

The clocks and core benches simulate the extracted core. The loop and startup benches hold the
buffer and the reference alone, from their schematics. Each figure below is one run at one
crossing, without mismatch.

## Results

| bench | figure | limit | ff_hot_low | ff_hot_high | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| clocks | M1 opening ahead of BLK (ps) | 50 to 150 | 60.6 | 66.8 | **31.6** | **162.3** |
| clocks | BLK lead (ns) | at least 0.4 | 0.559 | 0.462 | 0.749 | 0.559 |
| clocks | TRK width (ns) | at least 2.2 | 3.60 | 3.74 | 2.96 | 3.22 |
| clocks | hold width (ns) | at least 5 | 5.13 | 5.17 | 5.16 | 5.21 |
| clocks | PRE width (ns) | at least 0.8 | 0.910 | 0.916 | 1.234 | 1.337 |
| clocks | precharge residue (mV) | at most 1 | 0.61 | 0.21 | 0.44 | 0.05 |
| clocks | phase line beyond a rail (mV) | none set | 37.2 | 37.0 | 155.6 | 43.6 |
| core | SNDR at the hold nodes (dB) | 34 | 44.4 | 47.3 | 40.0 | 48.7 |
| core | largest terminal pair less VDD (mV) | at most 50 | 41.4 | 47.3 | 44.0 | 36.7 |
| core | forward bias (mV) | at most 300 | 214 | 222 | 272 | **312** |
| core | pedestal (mV) | at most 6 | **8.19** | **9.76** | 5.27 | 3.30 |
| loop | differential phase margin (deg) | at least 55 | 65.9 | 66.9 | 64.1 | 76.2 |
| loop | common-mode phase margin (deg) | at least 55 | 59.5 | 62.3 | **35.8** | 69.0 |
| loop | loop gain, lowest of 0 and +-0.8 V (dB) | at least 50 | 51.2 | 56.9 | **49.5** | 64.0 |
| loop | loop gain at zero (dB) | 60 at ss_cold | 51.7 | 57.2 | 52.4 | 65.1 |
| startup | reference settling (us) | at most 5 | run stopped | run stopped | 1.86 | 1.59 |
| startup | buffer recovery from both rails (ns) | at most 1000 | **not within 1500** | **not within 1500** | 511 | 351 |

Bold marks a miss. The core bench's pedestal and stress figures come from its own short records
(five DC levels, three steps and a sine), not from the whole-circuit pedestal and stress benches,
which were not run at the crossings.

## What broke

- **Switch opening.** The TRK-to-BLK gap is an RC difference, and the gate pull-down is a
  transistor delay, so passives that move against the transistors move the opening by itself.
  With low passives at ss the gap is short and M1 opens only 32 ps ahead of BLK. With high passives
  at ff it opens 162 ps ahead.
- **Phase line kick at ss_low_rc.** One of the phase lines goes 156 mV past a rail. Which line it
  is was not read out, and the core's stress figure there stays within its limit.
- **Forward bias at ff_high_rc.** A well comes 312 mV forward against the 300 mV limit.
- **Pedestal at ff and 110 C.** The core bench reads 8.2 mV at 1.62 V and 9.8 mV at 1.98 V.
- **Common-mode loop at ss_low_rc.** The common-mode phase margin falls to 35.8 deg, and the
  differential loop gain at +-0.8 V to 49.5 dB.
- **Common-mode recovery at ff and 110 C.** The reference starts (ratio 1.00), but the output
  common mode is still more than 10 mV from VCM 1.5 us after the release from either rail. It looks
  like the trim wind-up that keeps ss_hot at 1460 ns, which was not checked.

None of these is mended yet. Each stands in `signoff/pending` under `crossings`, and none has been
turned into a row.
