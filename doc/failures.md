# Design failures

Each entry is a failure met while designing, with its cause and the fix that is now in the netlists.

## Clock generator

- **Gap built from gate delays.** The first cut made every phase edge from inverter chains. The TRK-to-BLK falling gap ran from 154 to 290 ps over the corners, PRE spread 2.2 times, and at ss_cold TRK lasted 1.68 ns and hold 4.97 ns. Every CMOS delay grows 2.1 to 2.5 times from ff_cold to ss_cold, which no 100 to 200 ps window survives. The gap, the precharge and the BLK lead are now RC delays of res_high_po and MIM.
- **Inverter reading an RC at ss_cold.** At 1.62 V and -40 C the inverter that reads a slow RC ramp added up to 0.9 ns after the node crossed VDD/2, so RC plus reader scaled 2.2 times. The TRK fall now goes through an identical reader on a shorter reference RC, so the readers' delays cancel and the gap follows the RC difference.
- **Skewed readers and stacked delay cells.** Trip-point-skewed readers and stacked cells were tried as compensation. Both scale with the gates, and they widened the spread or flipped the sign of the gap. They were dropped.
- **BLK stuck low at ss_cold.** A NOR3 with three series pfets drove the split's pass gate, and the keeper held the node at 0.46 V. Each split is now driven from a NAND3 with strong devices.
- **Gap too large at ss_cold only.** The BLK and TRK paths used different gate types and sizes. Both paths now use the same NAND3 with proportional sizes and equal loads on the two readers.
- **Hold below 5 ns at ss_cold.** The TRK fall path had more stages than the PREB fall path. PREB now falls from the same delayed clock with an equal stage count.

## Buffer and reference

- **Outputs latched at a rail.** The cascode current limit kept the common-mode cancellation mirrors from delivering their current with the outputs at a rail, so the crossed B-port cells held them there. Wider mirrors and cascodes and a lower cascode bias fixed it, and the startup bench now releases the buffer from both rails.
- **Output common mode 30 to 70 mV above the input common mode.** Channel-length modulation in short mirrors and in the L = 0.15 um cell pfet moved it. Cascoded mirror inputs, a cell pfet at L = 0.25 um and a slow trim loop to VCM fixed it.
- **Loop gain of 39 dB.** L = 0.15 um cascodes (gm/gds near 7) and the L = 0.15 um output pfet limited it. Cascodes at L = 0.3 um and the output pfet at L = 0.2 um give about 55 dB at zero input.
- **Common-mode phase margin of 48.7 degrees.** The slow nfet mirror pole of the cancellation path, which carries about 20 uA at mid-scale, set it. A smaller mirror gives 60.7 degrees.
- **Reference state for the start-up check.** An operating point with `.nodeset` at ss_cold settled in the near-zero-current state (1.3 uA), so it could not be the running value that the start-up is compared with. The running current now comes from a short transient that starts from a forced running state at a steady supply.
