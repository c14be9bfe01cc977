# Design failures

Each entry is a failure met while designing, with its cause and the fix that is now in the netlists.

## Clock generator

- **Gap built from gate delays.** The first cut made every phase edge from inverter chains. The TRK-to-BLK falling gap ran from 154 to 290 ps over the corners, PRE spread 2.2 times, and at ss_cold TRK lasted 1.68 ns and hold 4.97 ns. Every CMOS delay grows 2.1 to 2.5 times from ff_cold to ss_cold, which no 100 to 200 ps window survives. The gap, the precharge and the BLK lead are now RC delays of res_high_po and MIM.
- **Inverter reading an RC at ss_cold.** At 1.62 V and -40 C the inverter that reads a slow RC ramp added up to 0.9 ns after the node crossed VDD/2, so RC plus reader scaled 2.2 times. The TRK fall now goes through an identical reader on a shorter reference RC, so the readers' delays cancel and the gap follows the RC difference.
- **Skewed readers and stacked delay cells.** Trip-point-skewed readers and stacked cells were tried as compensation. Both scale with the gates, and they widened the spread or flipped the sign of the gap. They were dropped.
- **BLK stuck low at ss_cold.** A NOR3 with three series pfets drove the split's pass gate, and the keeper held the node at 0.46 V. Each split is now driven from a NAND3 with strong devices.
- **Gap too large at ss_cold only.** The BLK and TRK paths used different gate types and sizes. Both paths now use the same NAND3 with proportional sizes and equal loads on the two readers.
- **Hold below 5 ns at ss_cold.** The TRK fall path had more stages than the PREB fall path. PREB now falls from the same delayed clock with an equal stage count.
- **PRE driven straight from its NOR.** With the buffer's four divider resets on PRE and PREB, the NOR's own output was too weak, PREB rose late and TRK at ss_cold shrank to 2.10 ns. PRE now comes from the NOR through a taper and its own driver, and PREB from a driver on PRE sized for about 190 fF.
- **Kicks on every phase line.** With the real core as load, each line went 25 to 57 mV past a rail just before it switched, TRK worst (56 mV above VDD and 57 mV below VSS at ss_cold). The Miller charge of each driver's input edge lands on a line that carries little else. TRK and BLK now carry a MIM like the other lines, the TRK split has a weaker first stage and TRKB a larger MIM, which keeps the kicks to 15 to 35 mV.
- **M1 opening after BLK.** Read at GATE with the real core, M1 opened 24 ps after BLK fell at ss_cold and 1 ps before it at ff_cold, since the gate pull-down took 220 ps after TRK at ss_cold. The pull-down is now faster (see the sampler core) and the gap resistor is 9.4 um long. M1 now opens 61 to 119 ps before BLK over the corners and both ends of the input range.
- **Opening spread against temperature.** The RC gap is longest at ss_cold and the pull-down slowest at ss_hot, so those two corners sit about 45 ps apart inside the 100 ps window. Two inverters in the BLK fall path were tried to offset it, but they moved both corners alike and were dropped.
- **TRK below 2.2 ns at ss_cold.** The weaker TRK split and the slower PREB rise took 0.15 to 0.45 ns from TRK at ss_cold (1.81 ns with a 2 um PREB pull-up). The BLK lead resistor is shorter (4.6 um), the BLK drivers are larger, and the reference and gap resistors were lengthened together (XRCK 5.4 um), which moves the TRK fall later and takes the width from PRE, whose margin at ff_cold (0.85 ns) is the limit. TRK is now 2.23 ns at ss_cold.
- **M1 opening late on the drawn core.** The extracted GATE carries about 19 fF of wiring against the 4 fF estimate, so the gate pull-down took longer and M1 opened only 3 ps (ss_hot) to 44 ps (ff_cold) before BLK fell. A gap resistor of 11.8 um overshot to 170 ps at ss_cold. With 11.85 um and the clock delay resistor 1 um longer, M1 opens 68 to 117 ps before BLK at every corner on the extracted core.
- **TRK below 2.2 ns at ss_cold on the drawn core.** TRK rises after PREB and the BLK lead, so the longer clock delay and the heavier PREB left it at 2.17 ns. A stronger PREB driver (30 um nfet) narrowed it again, because its input loads PRE. A BLK lead resistor of 3.1 um gave 2.22 ns, but the clocks bench then loaded PRE and PREB with 9 and 4 um estimates of the buffer's divider resets, which are 10 um each. With the real reset sizes TRK fell to 2.19 ns at ss_cold. The BLK lead resistor is now 2.8 um, which gives 2.22 ns at ss_cold and still 0.43 ns of lead at ff_cold.
- **Switch opening moved by the passives.** At the crossings where resistors and capacitors sit at the other end of their spread from the transistors, M1 opened 31.6 ps ahead of BLK at ss_low_rc and 162.3 ps ahead at ff_high_rc. The whole TRK-to-BLK gap was an RC difference, which follows res_high_po and MIM, while the gate pull-down that opens M1 is a transistor delay. BLK now falls only once a half-size copy of the pull-down pair (8 um for XMPROT, 2 um for XMOFF) has discharged a 20 um gate load after GAP falls, and the gap resistor is 9 um long (11.85 um before). An OAI gate takes GAP and the replica's output, so that only the BLK fall waits for the replica, and the BLK rise and the TRK width are as before. M1 now opens 63.8 to 132.4 ps ahead of BLK over the four CI corners and the four crossings (extracted core and schematic clock generator, `signoff sim` of the clocks bench at each, commit 894eac7). The spread left is mostly between ss at 1.62 V and ff at 1.98 V, because the replica and its gates grow about 2.2 times from ff_cold to ss_cold and the pull-down 2.7 times. With the earlier opening gone, the core bench's largest forward bias at ff_high_rc falls from 312 mV to 251 mV (extracted core, one core bench run with each clock generator), and the whole-circuit stress bench gives 251 mV there and 270 mV at ss_low_rc (commit 894eac7).
- **PREB above VDD at the start of the clocks bench.** The bench reported a phase line 156 mV past a rail at ss_cold and ss_low_rc (extracted core, `signoff sim` of the clocks bench, commit 22fa57e). It was PREB at the first time step, which the operating point leaves at VDD and which then jumps to 1.77 V and settles over about a nanosecond. In scratch runs of the first 2 ps at ss_cold, tighter tolerances (reltol 1e-5, abstol 1e-15, vntol 1e-8) or a gmin of 1e-15 removed it, and so did leaving out one of the bench's two reset pfets on PREB, so it is a residue of the operating point and not a kick. The bench now reads the phase lines over the measured period only. There the worst line is 37 to 47 mV past a rail at every CI corner and crossing, PREB above VDD at ss_cold and ss_low_rc (47 mV), which loads only pfet gates.
- **TRK waiting for the slow PREB rise.** With the 60 um hvt precharge pfets on PREB, TRK fell to 2.183 ns at ss_cold (extracted core, clocks bench), because BLK waited for PREB at its load and TRK follows BLK through the lead. BLK now waits for PREL, a light copy of PREB from a small inverter on PRE, and TRK gained about 0.2 ns at ss_cold with a 1/2 um inverter. The wider hvt pair then kicked HP 50.3 mV above VDD as PREB rose at ff_cold (stress bench, -0.3 mV of headroom), so the PREB pull-up is now 5 um (6 um before), which gives a slower rise. A slower PREB rise shortens the precharge gap, since the gap is read at PREB and BLK no longer waits for it, so PREL's inverter is weak and long (0.42/0.7 um, L = 0.3 um, and 0.58 um since the pair went to 72 um). Its pfet trades the gap at ff_cold against TRK at ss_cold at about 2.7 ps for 1 ps: with the 5 um pull-up, pfets of 0.84, 0.7 and 0.6 um gave gaps of 95.4, 113.9 and 133.8 ps at ff_cold and TRK of 2.324, 2.273 and 2.220 ns at ss_cold (clocks bench, `signoff sim signoff/bilt.toml clocks --corner CORNER --samples 0`). A 4 um pull-up left 4.7 mV of stress headroom at ff_cold but only 41 ps of gap with the 0.84 um pfet.

### Switch opening attempts

The figure is the clocks bench's opening of M1 ahead of BLK falling, on the side farther from 100 ps (the specification's window is 50 to 150 ps), with the extracted core and the clock generator's schematic, one run per corner without mismatch. The worst CI corner is the one of tt, ss_cold, ss_hot and ff_cold farthest from 100 ps. Attempts 1, 2 and 17 and the starting point are `signoff sim` runs of the clocks bench. The others are runs of the same deck, as `signoff sim` writes it at each corner, with only the clock generator changed. The driver is the inverter from GAP into the replica, the pair is the replica's protection and switch nfets, and the load is the nfet gate on GAPD.

| attempt | change | ss_low_rc (ps) | ff_high_rc (ps) | worst CI corner (ps) | result |
|---|---|---|---|---|---|
| 0 | RC gap alone, XRGAP 11.85 um (starting point) | 31.6 | 162.3 | 68.2 (ss_hot) | missed at both crossings |
| 1 | 4/1 um pair, minimum driver, 2 um load, 4 um series pfets in the BLK gate, XRGAP 9.1 um | 203.6 | 128.4 | 227.7 (ss_cold) | missed, the weak driver and the series pfets read the replica about 200 ps late at ss_cold |
| 2 | as 1 with an 8/2 um pair and a 1 um load | 194.3 | 125.4 | 218.9 (ss_cold) | missed, the pair does not set the delay |
| 3 | 2/4 um driver, 6 um series pfets, 4/1 um pair, 6 um load | 116.2 | 106.6 | 151.9 (ss_cold) | missed at ss_cold and ss_hot |
| 4 | as 3 with a 2 um load | 76.1 | 83.9 | 52.1 (ff_cold) | met, 2 ps from the lower limit |
| 5 | as 3 with XRGAP 10 um | 146.1 | 143.9 | 200.6 (ss_cold) | missed |
| 6 | as 3 with a 3.75 um load and XRGAP 9.15 um | 88.0 | 91.4 | 141.1 (ss_cold) | met, 59.0 at ff_cold |
| 7 | as 6 with 12 um series pfets | 56.3 | 90.6 | 54.8 (ff_cold) | TRK 2.178 ns at ss_cold, because the wider pfets load GAP |
| 8 | as 6 with a 1/2 um driver and a 3 um load | 68.2 | 76.3 | 47.7 (ff_cold) | missed at ff_cold and ff_hot_high |
| 9 | as 6 with an 8/2 um pair and a 9 um load | 72.9 | 87.1 | 54.1 (ff_cold) | met, 4 ps from the lower limit |
| 10 | 1/2 um driver, 8/2 um pair, 12 um load | 70.1 | 82.5 | 53.1 (ff_cold) | met, 52.1 to 118.2 over all eight |
| 11 | as 10 with 4 um series pfets | 204.5 | 136.0 | 233.7 (ss_cold) | missed |
| 12 | as 10 with a 12/3 um pair and a 40 um load | 128.9 | 121.3 | 161.7 (ss_cold) | missed |
| 13 | as 10 with a 24 um load | 120.0 | 113.2 | 152.1 (ss_cold) | missed |
| 14 | as 10 with a 17 um load | 83.9 | 91.0 | 61.6 (ff_cold) | met, 132.2 at ss_cold |
| 15 | as 17 with a ratioed BLK gate (no GAPD pfet, so BLKIB rises once the replica falls near the nfet threshold), 4 um nfets, 10 um load | 165.5 | 155.8 | 195.5 (ss_cold) | missed, the contention is slowest at ss_cold |
| 16 | as 17 with 4 um nfets in the BLK gate | 159.0 | 129.7 | 193.4 (ss_cold) | missed, though TRK grew to 2.288 ns at ss_cold |
| 17 | as 10 with a 20 um load and XRGAP 9 um | 87.2 | 90.9 | 63.9 (ff_cold) | met, 63.8 to 132.4 over all eight, kept |

Every load, driver and gate that adds delay grows more at ss_cold than at ff_cold, so each step that raised the lowest corner (ff_cold or ff_hot_high) raised ss_cold about 1.6 times as much. Attempt 17 leaves 13.9 ps to the lower limit at ff_cold and 17.6 ps to the upper one at ss_cold.

## Buffer and reference

- **Tail-less cells and return mirrors replaced.** The first cut fed the hold nodes and the outputs to tail-less complementary cells, with mirrors returning half of each port's current. Each cell's pfet half carried the supply ripple at its own signal transconductance, the mirrors' mismatch turned that into a differential error, and the static offset was modulated by the supply-dependent port transconductance. Either path alone held PSRR near 20 dB over the mismatch samples. The FDDA now has complementary tailed, source-degenerated pairs behind dividers on both ports (capacitive on the hold nodes, resistive with matching capacitors on the outputs), a folded cascode and a Miller output stage, and the notes below from "Common-mode pair without headroom" on are about that design. The earlier notes describe the first cut.
- **Outputs latched at a rail.** The cascode current limit kept the common-mode cancellation mirrors from delivering their current with the outputs at a rail, so the crossed B-port cells held them there. Wider mirrors and cascodes and a lower cascode bias fixed it, and the startup bench now releases the buffer from both rails.
- **Output common mode 30 to 70 mV above the input common mode.** Channel-length modulation in short mirrors and in the L = 0.15 um cell pfet moved it. Cascoded mirror inputs, a cell pfet at L = 0.25 um and a slow trim loop to VCM fixed it.
- **Loop gain of 39 dB.** L = 0.15 um cascodes (gm/gds near 7) and the L = 0.15 um output pfet limited it. Cascodes at L = 0.3 um and the output pfet at L = 0.2 um give about 55 dB at zero input.
- **Common-mode phase margin of 48.7 degrees.** The slow nfet mirror pole of the cancellation path, which carries about 20 uA at mid-scale, set it. A smaller mirror gives 60.7 degrees.
- **Output common mode pulled by the precharge.** In the whole circuit the tail-less A-port cells passed the precharge's common mode, so the outputs followed the hold nodes to about 1.7 V each period. A slow trim loop to VCM integrated that over the whole period, saturated, and left the hold-phase common mode at 0.73 to 0.80 V against 0.90 V at the hold nodes, so the cells' nonlinearity no longer cancelled. The output carried a cubic error of up to 30 mV at the read and the capture gave 34.6 dB at tt. Copies of all four cells now return half of each port's summed current with the opposite sign, which rejects both ports' common mode, and a linear CMFB sensed at the B port replaced the trim loop. The capture gives 39.3 dB at tt.
- **Outputs latched at VSS at ff_cold.** Half-size cells in the common-mode loop latched the ports sweep at VSS (static error 11 %), because the 3 um nfet mirror could not sink the pfet currents of the B and sense cells against the crossed B cells. Full-size cells and a 5 um nfet mirror with 12 um cascodes fixed it and cut the low-rail recovery at ff_cold from 33 to 13 ns.
- **Resistor from the CMFB sense node to VCM.** It pulled the VCM filter up and the buffer latched with both outputs near 1.73 V. It was removed.
- **PSRR of 19 dB under mismatch.** Over mismatch samples at tt the hold nodes reject the 10 MHz ripple by 66 to 93 dB but the outputs by only 19 to 49 dB. Removing the mismatch of one device group at a time showed the path: the cells' pfet halves sit in weak inversion at mid-scale and carry about 116 uA/V of supply ripple each, and the L = 0.15 um nfet return mirror gives it back to XP and XN only to its matching. Once that mirror is enlarged, the pfet return mirror's offset current, modulated by the supply-dependent transconductance of the B port, takes over. A larger nfet mirror (W = 10 um, L = 0.5 um) gave 23 to 48 dB over ten samples, and longer cell pfets or return mirrors raised the static error at ss_cold to 0.3 to 2 % or cost common-mode phase margin. None of the variants was kept, and the row stays open.
- **Output slewing through the whole hold at ff_cold.** At 1.98 V and -40 C the outputs still reach VDD during the precharge, and the 0.37 mA output sink could not bring them back within the hold: OUTN ramped at about 0.3 V/ns for 4 ns and the capture gave 22.8 dB. A 60 um sink (about 0.63 mA at tt) gives 35.9 dB at ff_cold and 44.6 dB at tt, at 5.3 mW in all at tt. It costs about 1.1 dB at ss_cold (33.7 dB, from 34.8), where the hold nodes alone give 38.1 dB, so the every-corner SNDR row is still open there. A 48 um sink gave 32.7 dB at ff_cold and the same 33.7 dB at ss_cold.
- **Reference state for the start-up check.** An operating point with `.nodeset` at ss_cold settled in the near-zero-current state (1.3 uA), so it could not be the running value that the start-up is compared with. The running current now comes from a short transient that starts from a forced running state at a steady supply.
- **Common-mode pair without headroom.** A tailed nfet pair comparing the output common mode with VCM left its tail 57 mV at ss_cold, because VCM is only 0.81 V there, and the buffer latched. VCM and the sensed common mode now each drive a degenerated nfet to VSS, and the difference of their mirrored currents is the correction.
- **Folding currents that disagree over the corners.** The upper sources copy PB and the lower sinks copy NB, and their ratio moved by 10 to 20 % between corners, so the output common mode sat 50 to 200 mV off VCM. A quarter-scale copy of one folding side now sets the sinks, which brought the needed correction within a few microamperes at every corner.
- **Common-mode loop unstable with long mirrors.** L = 1 um copies of the sense current put a mirror pole near 40 MHz and the common mode oscillated. The fast path now uses L = 0.5 um mirrors at about one copy per unit of sense current, with enough degeneration for 56 to 59 degrees.
- **Common-mode offset from the mirrors.** Channel-length modulation in the sense and VCM paths left 10 to 90 mV between the output common mode and VCM, more than the 10 mV that the recovery check allows. A slow integrating path (node Q, zero near 2 MHz) now trims the lower folding nodes, and long devices in it leave 0 to 7 mV over the corners.
- **Latch at either rail.** With both outputs near VSS the nfet B pairs' gates fall to VDD/2 and their tails run out of room, so they draw less from the upper folding nodes and hold the outputs down; near VDD the pfet B pairs do the same the other way. The ss_cold release from VSS and the ff_cold release from VDD latched. A follower from the sense node to a mirror now pulls both Miller nodes down, or both outputs down, only within about a threshold of a rail.
- **Rail release wired between Miller node and sense node.** The first release devices connected XP to the sense node directly, conducted backwards in normal operation and pulled the sense node up, so every corner latched low. The detector is now a follower into a mirror.
- **Reset-switch leakage in the loop bench.** 10 Gohm copies of the A dividers were biased about 40 mV away from their levels by the off reset pfets' leakage. The benches use 100 Mohm copies.
- **PSRR of 38 dB from the degeneration resistors.** The pfet pairs' per-leg resistors were 0.35 x 1 um, where the poly heads dominate and match poorly, and they split the pfet tail's ripple unevenly between the sides. Resistors of 2 x 10 um raised the worst of ten samples of the buffer alone to 42 dB.
- **Cascode bias held to ground.** The current sink that sets the pfet cascode bias PC ran in triode, so PC stayed on ground and the upper folding nodes carried 47 % of the supply ripple into the upper sources. A wider diode keeps the sink in saturation and a 1.3 pF capacitor ties PC to VDD.
- **Common-mode loop lost through a filtered bias.** A low-pass on NB for the output sinks coupled the outputs into the filtered node through the sinks' gate-drain capacitance and made a slow loop of its own. The output sinks stay on NB, and only the first stage's sinks and tails take the filtered bias.
- **Divider nodes left above their reset levels.** The hold nodes still rise by about 0.4 V/ns late in the precharge, and 2 um and 4 um reset switches could not carry the current that the top capacitors couple in, so the nfet-pair nodes ended the precharge 55 to 70 mV above VDD at tt and ss_cold. The resets are now 10 um each. What remains follows the hold nodes' own residue at the end of the precharge.
- **High-rail release too weak at ss_hot.** The first release from VDD pulled both outputs down through 8 um nfets, which the output pfets, fully on, outran, so the outputs stayed near VDD for 300 ns at ss_hot. The release now pushes both Miller nodes up instead.
- **Start-up bench in the precharge state.** With the clock stopped in precharge the pfet-pair A nodes sit on VDD/3, where the A pfet pairs lose their tails, and the trim wound up to hold an output common mode 89 mV off VCM at ss_cold. The bench now stops the clock in hold and gives the A dividers their hold levels through 1 Mohm copies.
- **Slow common-mode recovery at ss_hot.** After a release from either rail the output common mode took 1.46 us at ss_hot to come within 10 mV of VCM, against 1 us (tt 0.70 us, ss_cold 0.64 us, ff_cold 0.53 us). A four times smaller trim capacitor cost the common-mode loop 4 degrees, to 52 degrees at ss_cold, and was dropped. Most of the time was the startup bench's own: it held NB and PB through the operating point at rough levels (0.82 V and VDD - 1.2 V), which started the fold replica's filtered bias RBF 130 mV high at ss_hot. RBF then took about 700 ns to settle, the outputs stayed at the high rail meanwhile and the trim wound down to 0.19 V. The bench now gives the reference only a nodeset, so it starts from its own running state, and the same circuit recovers in 757 ns at ss_hot (schematic, `signoff sim signoff/bilt.toml startup --corner ss_hot --samples 0`).
- **Trim out of range at fast and hot corners.** At ff with 110 C the trim nfets (1 x 1 um) needed more than the 34 uA that they pass with Q near VDD, so Q sat at 1.49 to 1.53 V and the output common mode stayed 109 to 167 mV below VCM (loop and startup decks at ff_hot_low, schematic). The startup bench never saw the outputs within 10 mV and stopped before it printed the reference settling. The trim needs 7 uA at ss_cold and 21 uA at tt, so no shift of the fold replica centres it. The trim nfets are now 2 x 1 um, and the trim capacitor grew from 14 x 14 um to 20 x 20 um to keep the trim path's zero where it was. Q now sits at 0.80 V (ss_cold) to 1.13 V (ff_hot_low), the output common mode settles within 6 mV of VCM, and the startup bench recovers within 0.78 us at every corner and crossing. The common-mode margin is 57.5 degrees at ss_cold (55.2 before).
- **Common-mode margin with low passives at ss.** With ss transistors at -40 C and low resistors and capacitors, the common-mode loop crossed at 53 MHz with 36 degrees (ss_low_rc, loop bench, schematic), against 34 MHz and 57 degrees at ss_cold with the same transistors. The passives that set its gain-bandwidth (the degeneration and the capacitors) move it up while the mirror poles stay where the slow transistors put them. Only smaller injection copies lower the crossover far enough (attempts below). The copies are now half size (pfets 15 um, nfets 9 um) with 8 x 8 um sense capacitors, which gives 60.4 degrees at ss_low_rc and 74.8 to 80.8 degrees at the CI corners (schematic, `signoff sim` of the loop bench at each). The price is supply rejection over mismatch, because the common-mode loop now rejects less of the ripple that its copies' mismatch turns into a differential error: the whole-circuit psrr bench gives 37.4 dB at sample 4 and 39.8 dB at sample 10 at tt (38.8 and 42.3 dB before). We keep the margin, since a 36 degree loop rings at a corner that the specification's ranges allow, and the psrr row was missed either way.
- **Supply rejection with a held level (open).** With +0.8 V held at the pins the outputs reject a 10 mV ripple at 10 MHz by 29.7 dB at tt and 23.4 dB at ss_hot, while the hold nodes reject it by 60.2 and 57.9 dB (extracted core, `signoff sim ets/bilt.toml psrr_level --corner CORNER --samples 0`). The specification's psrr row is judged at zero input, where the symmetry cancels this path. The psrr_level bench trims its source so that the pins carry 0.8 V at every corner, and takes half the difference between a run with the ripple and one with the ripple inverted. A single run's tone fit also takes in the outputs' settling from the held level, which on the buffer alone read 34 dB where the ripple's own part is 42 dB (tt). On the buffer alone the held level unbalances the pairs, and the pairs' level-dependent gate capacitance and tail conductance turn the share of the ripple at the A and B divider nodes into a differential error. The attempts in the held-level table below act on that path and move the buffer-alone figure by up to 21 dB, but the whole circuit by at most 4 dB, so the path that sets the whole-circuit figure is not yet found, and no row is added. A scratch copy of the deck at tt with the buffer and the reference on a clean supply, and the rest of the circuit on the rippled one, still gave 32.0 dB (extracted core, one run pair). Most of the ripple therefore enters through what the buffer takes from the sampler and the clock generator. The precharge level that the A dividers sample with the hold nodes at the end of PRE was a candidate, since each divider keeps (1 - k) of it and the pairs' gate capacitance makes k differ between the sides. A copy with every A-port capacitor doubled in area, which halves the gate's share, read 29.4 dB at tt, so that is not the path either.
- **Resistive split of the common-mode correction.** One correction node feeding both lower folding nodes through matched 5 kohm resistors removed the copies' mismatch, but the resistors loaded the folding nodes, the loop gain at ss_cold fell below 58 dB and some samples lost the trim (28 dB). It was dropped.

### Supply rejection attempts

The psrr row is not met yet. Attempts 1 to 9 ran the buffer_psrr design bench (buffer and reference alone, ten seeds at tt, schematic); the last line is the whole-circuit psrr row.

| attempt | change | lowest of ten seeds |
|---|---|---|
| 1 | tailed pairs behind the port dividers, resets sized | 38 dB (up to 55 dB) |
| 2 | more decoupling on the cascode bias | no change |
| 3 | pfet-pair degeneration resistors of 2 x 10 um | 42 dB |
| 4 | low-pass on NB for the output sinks | common-mode margin 48 deg, reverted |
| 5 | cascoded common-mode injection copies | no change |
| 6 | larger injection copies | 43 dB, common-mode margin 52 deg, reverted |
| 7 | larger bias capacitors in the reference | common-mode margin 48 to 50 deg, reverted |
| 8 | resistive split of the common-mode correction | one seed at 28 dB, loop gain at ss_cold below 50 dB, reverted |
| 9 | separate bias for the upper sources | lower, reverted |
| whole circuit | design of attempt 3 with the drawn core | 38.8 dB at sample 4, the other nine 42.3 to 61.8 dB |
| whole circuit | injection copies halved for the common-mode margin at ss with low passives (see Common-mode margin attempts) | 37.4 dB at sample 4, 39.8 dB at sample 10 |
| whole circuit | the same buffer with the high-threshold precharge, the cancelling pfets and the 72 um pair (sign-off of commit dd5cf6b) | 35.2 dB at sample 10, 36.9 dB at sample 6, 39.96 dB at sample 7, the other seven 40.9 to 56.6 dB; the added devices change each sample's draws |

Removing the mismatch of one device group at a time points at the common-mode injection copies, which carry supply ripple into the folding nodes.

### Held-level supply rejection attempts

The buffer-alone figures are the buffer_psrr deck with the hold nodes at +-0.4 V (`--at level=0.8`) and half the difference of two runs with opposite ripple (schematic). They were taken on the common-mode trim before its range was doubled, where they read 41.7, 32.9, 55.5 and 40.0 dB at tt, ss_hot, ss_cold and ff_cold. The whole-circuit figures are the psrr_level bench (extracted core) on the doubled trim, where they read 29.7 dB at tt and 23.4 dB at ss_hot.

| attempt | change | buffer alone | whole circuit |
|---|---|---|---|
| 1 | nfet-pair A-divider bottom capacitors returned to VDD, so both ports carry about half of the ripple | tt 49.9, ss_hot 36.1, ss_cold 50.8, ff_cold 61.5 dB | tt 29.9 dB |
| 2 | as 1, with the nfet-pair B-divider capacitors returned to VSS and the B resistors 1.5 times longer (the best of 12 variants of an AC search over the four corners) | tt 63.2, ss_hot 42.0, ss_cold 44.5, ff_cold 46.8 dB, and tt 57.4, ss_hot 37.9 dB on a clocked copy that precharges, tracks and holds | tt 28.1, ss_hot 24.9 dB (pins at 0.86 V at ss_hot, before the source trim) |
| 3 | bottom capacitors sized so that each capacitive ratio equals its resistive one with the pair's gate (nfet bottoms 5.36 um, second pfet bottom 3.5 um, both ports), so the static gain is 1.00 in place of 0.91 | tt 39.7, ss_hot 32.4 dB | tt 33.9, ss_hot 23.9 dB |

None was kept. Attempt 3 changes the A port's load on each hold node by about -5 fF.

### Common-mode recovery attempts

The buffer_recovery row, met by the first cut, was missed at ss_hot until attempt 7. Each attempt is a run of the startup bench (schematic).

| attempt | change | result |
|---|---|---|
| 1 | start-up bench with the clock stopped in the precharge | the trim wound up and held the output common mode 89 mV off VCM at ss_cold |
| 2 | release pulling both outputs down through 8 um nfets | too weak against the output pfets, outputs near VDD for 300 ns at ss_hot |
| 3 | release on both Miller nodes | recovers at every corner, 1460 ns at ss_hot |
| 4 | trim capacitor four times smaller (10 x 10 um) | common-mode margin 45 to 50 deg |
| 5 | 14 x 14 um trim capacitor and more fast-path degeneration | margin above 55 deg again, still 1460 ns at ss_hot |
| 6 | startup bench starts the reference from its running state (nodeset in place of a forced level) | 757 ns at ss_hot, not recovered within 1500 ns at ff with 110 C (trim out of range) |
| 7 | trim nfets 2 x 1 um with a 20 x 20 um trim capacitor | 176 to 779 ns over the CI corners (ss_cold worst) and 185 to 458 ns at the four crossings, met |

### Common-mode margin attempts

The pm_cm row held at the CI corners and missed at the ss_low_rc crossing. These attempts aim at that crossing, each a run of the loop bench (schematic) with the trim of attempt 7 above. The supply rejection figures are the lowest of the buffer_psrr bench's ten seeds at tt (schematic), 38.2 dB for the kept design, and of the whole-circuit psrr bench (extracted core).

| attempt | change | pm_cm at ss_low_rc | other effect |
|---|---|---|---|
| 1 | sense and VCM degeneration 12 um in place of 7.5 um | 36.8 deg, crossover 41 MHz | ss_cold 64 deg |
| 2 | sense capacitors 9 x 9 um in place of 6 x 6 um | 39.5 deg | crossover up at every corner |
| 3 (kept) | injection copies halved (pfet 15 um, nfet 9 um), 8 x 8 um sense capacitors | 60.4 deg, 75 to 81 deg at the CI corners | lowest buffer_psrr seed 36.9 dB, whole-circuit psrr 37.4 dB at sample 4 and 39.8 dB at sample 10 (38.8 and 42.3 dB or more before) |
| 4 | copies at two thirds, 8 x 8 um sense capacitors, 24 x 24 um trim capacitor | 63.3 deg | lowest buffer_psrr seed 36.6 dB, not taken further |
| 5 | full copies, 8 x 8 um sense capacitors, 24 or 28 um trim capacitor | 42.8 and 45.1 deg | not taken further |

The loop's phase falls by about 30 degrees an octave above 20 MHz, so its crossover has to stay near 30 MHz at ss_low_rc, and the common-mode loop then rejects less of the ripple that the mismatch of its copies turns into a differential error.

### Divider reset attempts

| attempt | change | result (capture) |
|---|---|---|
| 1 | reset switches from 2 and 4 um to 10 um | 70 mV down to 29 mV, read at PREB's midpoint (first core) |
| 2 | residues read where PRE starts to fall, ahead of the turn-off kicks | 2.8 to 4.0 mV over the corners on the drawn core |
| 3 | precharge pfets of 48 um and a faster PREB fall | unchanged, 2.8 to 4.0 mV, while the hold nodes reach 0.57 to 0.92 mV |

The second is a correction of the measurement rather than of the circuit. What remains is on the pfet-pair nodes alone: they sit 2.5 to 4 mV below the VDD/3 tap in every period, which is about the channel charge that the 10 um reset nfets give up while PRE falls its first 10 % (3.8 mV by hand). Over the 64 samples of a capture that level moves by 0.4 mV at most, so the previous sample leaves less than 1 mV behind.

## Sampler core

- **Transient stalled on the p-well diodes.** The kit's pw2dn model carries rs = 9e-10 ohm scaled by area, about 3e10 S at a p-well near 1.3 V. Branch currents then carried microamperes of numerical noise and the time step collapsed (a 26 ns run died at 6 ns after 70 s, and no solver option helped). Every deck that holds the core sets rs = 1 ohm on the eight pw2dn models with `altermod`, still negligible against any real well resistance.
- **Bottom plate driven below VSS at track start.** The bottom-plate nfet was released with TRKB, before GATE had turned M_d on, so GATE drew its first charge from the capacitor and BOTTOM and PGATE fell to -0.3 V (2.06 V across the PGATE devices at tt). The bottom plate is now held by a strong nfet whose gate falls about 0.3 ns after TRK rises, through a two-stage local delay from TRKB.
- **A lift switch from IN to BOTTOM.** It raised TOP before GATE could follow, which put 1.93 to 2.0 V between TOP and GATE. It was removed.
- **Alpha of 0.77.** A 9 x 9 um bootstrap capacitor was too small against the load on GATE. An 11 x 11 um capacitor gives 0.80 to 0.84 at tt.
- **Weak precharge.** A 4 um precharge pfet lifted a hold node only from 0.49 to 1.13 V in the 1 ns precharge. The precharge pfets are 10 um.
- **TOP dipping below VDD at hold start.** The path from TOP through MT into the gate pull-down drained TOP while the bottom plate was grounded at once, and the n-well of the charging pfet went 0.39 V forward at tt. A wider charging pfet, a stronger PGATE pull-up and a slow rise of the bottom-plate switch's gate fixed it at tt.
- **P-well floating in the BLK-to-BGND gaps.** On the sine, IN forward-biased M1's p-well by 0.43 V, and the well dropped below VSS so that HP to WELL reached 1.89 V at tt. A weak long-channel keeper on BLKB now drains the well in both gaps.
- **Overshoot in a three-inverter delay chain.** Miller kicks on lightly loaded inner nodes overshot VDD by 0.07 to 0.19 V. The delay is now two stages with a MIM on each node, and a MIM on the bottom-plate switch's gate absorbs the kick from BOTTOM, which had driven that gate to 2.0 V and -0.14 V.
- **GATE lagging GUARD at hold start.** With the TRKB pull-down of GUARD at 3 to 4 um, GUARD fell faster than GATE could follow, giving 1.88 to 1.91 V across the protection nfet. A 2 um pull-down with an 8 um protection nfet gives 1.85 V at tt, and the case stays open at ss_cold (1.83 V against 1.67 V).
- **Protection nfet unable to follow GATE at hold start.** With alpha at 0.88, GATE started about 1.0 V above VDD, and the protection nfet (gate at VDD) conducts only once GUARD is 0.65 V below VDD, more than VDD + 50 mV below GATE (1.83 V at ss_cold). A slower GUARD could not help, since 8 um at 0.65 V of gate drive passes only about 4 uA at ss_cold. The bootstrap capacitor is now 7 x 7 um (alpha 0.70 at tt, 0.74 at ss_cold), and M1 and the dummies are 12 um in two fingers to win back the track bandwidth.
- **P-well trailing a fast input at ss_cold.** The well went 0.35 V forward in track because the body-affected BLK nfet and the small BLKB pfet could not follow IN. The BLK nfet now sits in M1's own p-well at 3 um and the pfet is 6 um, and a 1/0.3 um keeper stops the larger switch's capacitance from pulling the floating well to -0.07 V in the BGND-to-BLK gap.
- **A MIM from GATE to BOTTOM to lower alpha.** It slowed the hold start, cost 3.5 dB of SNDR at tt and put the charging pfet's drain junction 0.5 to 0.6 V forward. It was dropped in favour of the smaller bootstrap capacitor.
- **Phase drivers kicking above VDD.** In the whole circuit the clock generator's output drivers pushed BGND, BLKB and TRKB 40 to 70 mV above VDD through their Miller capacitance just before each fall, which the core bench's ideal phase sources never showed (the BGND switch saw 1.888 V at tt). A MIM on each of the three lines damps the kick to about 25 mV.
- **Sampling gap past 200 ps at ss_cold.** The larger bulk switches loaded BLK and BLKB more, and the TRK-to-BLK falling gap grew to 206 ps at ss_cold. A wider BLK driver made it worse (236 ps), because its input loads the split stage. The gap resistor is now 4.75 um long, which gives 193 ps at ss_cold and 110 ps at ff_cold.

- **Precharge far from VDD.** With the buffer's dividers remembering the hold node at the end of PRE, the 10 um precharge pfets left 184 mV at ss_cold and 103 mV at ff_cold. They are now 40 um in four fingers, which leaves less than 0.5 mV at every corner. 64 um settled as well but kicked the hold nodes 54 mV above VDD as PREB rose.
- **Precharge turn-off kick.** As PREB rises, the pfets' channel charge and overlap lift each hold node 20 to 50 mV above VDD, and the pair from the hold node to M1's p-well then broke the stress row. A slower PREB rise (6 um pull-up) halves the kick, and the p-well is now held firmly in the gaps.
- **P-well pulled below VSS in the BGND-to-BLK gap.** A full-scale step there pulled M1's p-well 57 mV below VSS through the 1/0.3 keeper, and the dummies' wells 25 mV through their 1 um switches. The keeper is now 6/0.15 and the dummies' always-on well switches 4 um.
- **GATE dragged below VSS at track start.** When a falling step met the release of the pull-down, GATE and GUARD floated and followed the input to -54 mV. A larger MIM on GUARD helped (6 x 6 um gave -0.4 mV of headroom at ss_cold) but slowed the pull-down, and 8 x 8 um drove BOTTOM below VSS. A 4 um GUARD pull-up was worse (0.54 V forward). A 2 x 2 um MIM from GUARD to TRK was kept: TRK's rise lifts GUARD and GATE as the pull-down lets go, and TRK's fall pulls GUARD down at hold start, which makes the pull-down fast and nearly independent of the level.
- **GUARD forward of GATE at track start.** With a 3 x 3 um coupling MIM and an 8 um protection nfet, GUARD rose 0.37 V above GATE before GATE could follow. The coupling MIM is now 2 x 2 um, XMPROT is 16 um in two fingers and XMOFF 4 um.
- **TOP drained below VDD at hold start.** The faster pull-down drained TOP through XMT before PGATE had turned it off, and XMC's n-well went 0.35 V forward at ff_cold. XMPU is now 3 um.
- **Bootstrap capacitor against the drawn loads.** The drawn core carries about 20 fF of wiring on GATE and on TOP against the 4 to 8 fF estimated, which lowers the boosted gate drive. Even with the shorter routing the extracted core gave 37.9 dB at ss_cold against 41.0 dB for the schematic (core bench). Scratch runs of the extracted netlist at ss_cold gave 38.8, 39.6 and 40.3 dB with 7.5, 8 and 8.5 um capacitors. XCB is now 8.5 x 8.5 um in the schematic and the layout. The schematic of a drawn cell can't carry wire-load estimates (the LVS check rejects ideal capacitors in it), so the schematic alone now over-boosts: the core bench gives 43.4 dB and a worst pair of 1.720 V at ss_cold on it (schematic, `signoff sim signoff/bilt.toml core --corner ss_cold --samples 0 --schematic`). The sampler's figures are those of the extracted core.

- **Precharge short at ss_hot on the drawn core.** On the extracted core the hold nodes ended PRE up to 1.78 mV below VDD at ss_hot, the lowest previous sample leaving the most. PREB now falls through a 20 um nfet (6 um before) and the precharge pfets are 48 um in four fingers (40 um before), which gives 0.92 mV at ss_hot.
- **Residues read through the turn-off kick.** The first precharge and divider figures were read where PREB crosses VDD/2 on its way up. By then the precharge pfets' turn-off kick had lifted every hold node by about 14 mV (ss_cold) and the resets' kick had moved the divider nodes, the same in every period. The capture now reads both where PRE starts to fall (90 % of VDD), while everything is still on.
- **P-well dragged past the held node at ff with high passives.** At ff, 1.98 V and -40 C with high resistors and capacitors the core bench read 312 mV of forward bias against 300 mV (extracted, `signoff sim crossings/bilt.toml core --corner ff_high_rc --samples 0`). The pair is M1's p-well against its hold-side drain on the sine. M1 opens about 150 ps before BLK falls there, and until BLK falls the bulk switches keep pulling the well after the input while H holds. In the worst sample the input rose from 0.78 to 1.28 V in that time and took the well to 1.09 V against 0.78 V on H. Halving both bulk switches cut it to 0.24 V, but then the well lagged a falling input by 0.28 V at ss_cold and HP to WELL reached 1.671 V, because the low levels are carried by the nfet. The upper levels are carried by the pfet, and XMBP alone at 2 um (6 um before) gave 0.282 V at ff_high_rc. That change cost 1.1 dB of capture SNDR at ss_hot, and it was not kept, because the replica gap in the clock generator (see Clock generator) removes the cause: M1 now opens 91 ps ahead of BLK at ff_high_rc, and the core bench gives 251 mV there with the 6 um pfet. The attempts, all run with the earlier clock generator, are listed below.
- **Precharge pfets missing from the stress figure.** The measurement code picks the core's MOSFETs by model name and knew only the standard nfet and pfet, so with the hvt precharge pfets the stress bench judged 48 devices in place of 56 and the precharge pair dropped out of the row unnoticed. The high-threshold pfet is now in the list, and the four CI corners' stress figures, read again from the same runs, are unchanged with all 56 devices.
- **Pedestal at ff and 110 C.** The whole-circuit pedestal bench gave 10.28 mV at ff, 1.98 V and 110 C against 6 mV (extracted core, `signoff sim crossings/bilt.toml pedestal --corner ff_hot_high --samples 0`). With the 2 um bulk pfet tried above it gave 10.25 mV there and 8.67 mV at 1.62 V. The error is a gain error of about -1.2 %. About 4 mV of it is the charge that M1's gate and p-well put on H as the switch opens, which grows with the level as at the other corners. The other 5.6 mV at +-0.8 V builds up at about 1.2 mV/ns through the hold. A scratch transient of the schematic core at that corner showed 1.5 uA of subthreshold current in a 48 um precharge pfet into a hold node at 0.57 V, and much less into the node at 1.37 V. Drain-induced barrier lowering sets the difference: at L = 0.15 um a 1 um pfet with its gate at VDD leaks 9.6 nA with 0.6 V across it and 46 nA with 1.4 V (ff, 110 C, 1.98 V), against 0.86 and 2.4 nA at L = 0.18 um. The lower node therefore rises faster and the held difference shrinks. A longer precharge channel removes the droop, but the precharge must keep its strength for the 1 mV residue at ss_hot (0.92 mV now), and every femtofarad of gate on PREB delays the TRK rise at ss_cold, where TRK is 2.22 ns against 2.2 ns. None of the three sizes tried met all three rows, so the precharge stays at 48/0.15 um. A fourth run, on a scratch copy that also had a stronger PREB driver in the clock generator, met those three but not the stress row, because a faster PREB rise kicks the hold nodes above VDD as the pfets turn off. A longer precharge channel therefore needs a TRK rise that does not wait for the slow PREB rise, or another way to soften the turn-off kick.

  The precharge pfets are now high-threshold (sky130_fd_pr__pfet_01v8_hvt), first 60/0.15 um in four fingers and now 72 um (see Precharge residue at ff, 110 C and 1.62 V), with the hvtp layer drawn by the kit's generator. In a scratch operating-point deck on the kit's models at ff, 110 C and 1.98 V, a 48/0.15 um pfet with its gate at VDD leaks 1.52 uA into a node at 0.57 V, while the hvt pfet of the same size leaks 1.0 nA. With its gate at VSS and 20 mV across, the hvt pfet carries 197 uA at ss_hot against 232 uA (191 against 231 uA at ss_cold), so the pair is 25 % wider to keep the precharge's strength. The wider gate on PREB and the higher threshold, which lets more of the PREB swing through the overlap once the channel is off, cost TRK width at ss_cold and stress headroom at ff_cold. The clock generator wins both back (see Clock generator). The pedestal bench now gives 4.33 mV at ff_hot_high and 4.73 mV at ff_hot_low (extracted core, `signoff sim crossings/bilt.toml pedestal --corner CROSSING --samples 0`, commit 1b9f87f). The core bench's own pedestal figure there falls from 9.76 to 3.86 mV at ff_hot_high and from 8.19 to 4.26 mV at ff_hot_low (`signoff sim crossings/bilt.toml core --corner CROSSING --samples 0`). The attempts are listed below.

- **Precharge turn-off kick with the hvt pair.** With the 60 um hvt precharge pair, HP rose 52 mV above VDD as PREB rose at ff, 1.98 V and 110 C and met the dummy's gate at VSS (stress bench, -2.1 mV of headroom), and a slower PREB rise would cost the precharge gap at ff_cold. Each hold node now carries a cancelling hvt pfet (XCANP, XCANN, 20/0.15 um in two fingers, a third of the pair's gate area) with its source and drain on the node. Its gate is CANCEL, PREB inverted by a small inverter beside the pair, so it falls late in the PREB rise, and the cancelling channel then draws its charge from the node once the pair is nearly off. HP now peaks 18 mV above VDD during the rise and ends within 2 mV of VDD (extracted core, stress bench at ff_hot_high). With a 1 um pull-down in that inverter, the cancelling channels coupled CANCEL 152 mV below VSS as the hold nodes fell at track start, which put 2.13 V between CANCEL and the cancelling pfet's well. The 3 um pull-down holds CANCEL within 37 mV of VSS.
- **Precharge residue at ff, 110 C and 1.62 V.** The last crossing run found the capture's precharge residue at 1.77 mV against 1 mV at ff_hot_low (extracted core, `signoff sim crossings/bilt.toml capture --corner ff_hot_low --samples 0`, commit 5ed6e38). The high-threshold precharge pfets have the least drive at low supply and high temperature. A wider pair loads PREB, which slows its rise and narrows the precharge gap at ff_cold, and a weaker PREL gives that gap back at the cost of TRK width at ss_cold. The pair is now 72 um and XPREL 0.58 um, which leaves 0.87 mV at ff_hot_low and 0.67 mV at ss_hot (0.99 mV before), with the precharge gap at ff_cold at 103.0 ps and TRK at ss_cold at 2.209 ns. Both of those are close to their limits. The attempts are in the table below.

### Precharge residue attempts at ff, 110 C and 1.62 V

Each attempt is a `signoff sim` run on the extracted core: the capture at ff_hot_low (crossings configuration) and the clocks bench at ff_cold and ss_cold. Attempt 0 is commit 5ed6e38.

| attempt | XPREP, XPREN / XPREL | residue at ff_hot_low | precharge gap at ff_cold | TRK at ss_cold | kept |
|---|---|---|---|---|---|
| 0 | 60 um / 0.7 um | 1.77 mV | 105.2 ps | 2.273 ns | |
| 1 | 68 um / 0.7 um | 1.05 mV | 87.1 ps | 2.274 ns | no |
| 2 | 68 um / 0.6 um | 1.05 mV (PREL does not move it) | 107.1 ps | 2.221 ns | no, residue |
| 3 | 72 um / 0.6 um | 0.87 mV | 98.0 ps | 2.221 ns | no, gap |
| 4 | 72 um / 0.58 um | 0.87 mV (as 3) | 103.0 ps | 2.209 ns | yes |

With attempt 4 the whole-circuit stress bench leaves 17.9 mV at ff_cold, 6.2 mV at ss_cold and 15.2 mV at ff_hot_high, the capture at ss_hot gives 41.2 dB with a residue of 0.67 mV, and the bilt_core configuration's DRC and pex pass.

### Stress attempts

Attempts 1 to 3 are runs of the core bench, and attempts 4 on are runs of the whole-circuit stress bench (schematic) at the corners named. Where only one corner is named, the variant was not taken further.

| attempt | change | worst terminal pair against VDD + 50 mV | worst forward bias |
|---|---|---|---|
| 1 | first cut | tt 2.063 V (1.85), ss_cold 1.928 V (1.67), ff_cold 2.226 V (2.03) | 0.49 V at ff_cold |
| 2 | delayed bottom-plate release, p-well keeper, resized pull-down | tt 1.852 V, ss_cold 1.834 V, ss_hot 1.773 V (1.67), ff_cold 2.029 V | 0.355 V at ss_cold |
| 3 | 7 x 7 um bootstrap capacitor, 12 um M1 and dummies, larger bulk switches, damped phase lines | core bench: tt 1.848 V, ss_cold 1.671 V, ss_hot 1.673 V, ff_cold 2.022 V; whole-circuit stress bench with the phase lines' wire loads: tt 1.850 V, ss_cold 1.676 V, ss_hot 1.687 V, ff_cold 2.023 V | 0.29 V at ss_hot |
| 4 | PRE drivers, 14-unit C_H, 40 um precharge, MIMs on TRK and BLK, weaker TRK split, gap retuned | ss_hot 1.703 V (-32.7 mV), ss_cold 1.688 V (-18.0 mV) | 0.28 V at ss_cold |
| 5 | 4/0.15 keeper, 4 um dummy well switches, slower PREB rise | ss_hot -10.9 mV, ss_cold -21.2 mV | 0.28 V at ss_cold |
| 6 | GUARD MIM 4 x 4 um | ss_cold -11.3 mV | 0.25 V |
| 7 | GUARD MIM 6 x 6 um, XMOFF 3 um | ss_cold -0.4 mV | 0.25 V |
| 8 | as 7 with 30 um precharge and a 2 um PREB pull-up | ss_cold +7.2 mV, but TRK 1.81 ns at ss_cold and 1.5 mV of precharge residue at ss_hot | 0.24 V |
| 9 | MIM from GUARD to TRK (3 x 3 um) in place of the larger GUARD MIM | ss_cold +1.4 mV (TRK kicks) | 0.28 V |
| 10 | as 9 with TRK MIM 7 x 7 um, faster PREB and BLK drivers | ss_cold +12.0 mV | 0.37 V at ss_cold (GUARD against GATE) |
| 11 | XMPROT 12 um | ss_cold +6.2 mV | 0.31 V |
| 12 | XMPROT 16 um, XMOFF 4 um, coupling MIM 2 x 2 um | ss_hot +9.3, ss_cold +9.7, tt +13.3, ff_cold +9.5 mV | 0.35 V at ff_cold (XMC) |
| 13 | XMPU 3 um | ss_hot +9.3, ss_cold +9.7, tt +13.3, ff_cold +9.5 mV | 0.28 V at ff_cold |
| 14 | 6/0.15 keeper, 6 um PREB pull-up, TRKB MIM 6 x 6 um, gap retuned | ss_hot +12.7, ss_cold +12.8, tt +14.7, ff_cold +11.4 mV | 0.26 V at ss_cold |
| 15 | 8.5 x 8.5 um bootstrap capacitor, run on the extracted core with the reworked routing | ss_hot +9.6, ss_cold +9.3, tt +15.2, ff_cold +14.9 mV | 0.27 V at ss_hot |
| 16 | divider-fed buffer, longer sampling gap, 48 um precharge pfets, faster PREB fall, extracted core (sign-off run of the whole circuit) | ss_hot +8.7, ss_cold +8.5, tt +11.2, ff_cold +7.5 mV | 0.25 V at ss_cold |
| 17 | 60 um hvt precharge pfets, 5 um PREB pull-up, extracted core (`signoff sim` at each corner) | ss_hot +6.9, ss_cold +6.0, tt +8.1, ff_cold +1.8 mV | 0.25 V at ss_cold |
| 18 | cancelling hvt pfets of 30/0.15 um on HP and HN, gates on a 2/1 um inverter of PREB, added by hand to a scratch copy of the extracted core | ff_hot_high -100.1, ff_cold -91.6 mV (CANCEL 152 mV below VSS at track start, against the cancelling pfet's well) | 0.23 V at ff_hot_high |
| 19 | as 18 with a 4 um inverter nfet, scratch copy | ff_hot_high +11.3 mV (HP ends about 20 mV below VDD) | 0.23 V at ff_hot_high |
| 20 | cancelling pfets of 20/0.15 um and a 2/3 um inverter, scratch copy | ff_hot_high +15.1, ff_cold +17.2 mV | 0.23 V at ff_hot_high |
| 21 | 20 drawn (XCANP, XCANN, XCANDP, XCANDN), extracted core (`signoff sim` at each corner) | ff_hot_high +15.0, ff_cold +17.7, tt +15.8, ss_cold +6.5, ss_hot +15.8 mV | 0.25 V at ss_cold |

After the third attempt the worst pairs are at the edges of the phases: the BLKB pfet of the bulk switch (BLKB against a p-well coupled about 30 mV below VSS by a full-scale step) and the PGATE pull-up at track start. The whole-circuit figure is the one that counts, since it carries the real phase edges.

After the fourteenth attempt the stress row is met on the schematic with 11.4 mV or more to spare at every corner. The worst pairs are M1's drain to its p-well against the precharge kick (ss_hot), the pull-down's gate pair against the TRKB kick (ss_cold) and the dummies' drain pairs (ff_cold).

The row holds at every corner on the extracted core after the sixteenth attempt, with 7.5 mV to spare at ff_cold, short of the 10 mV that we aim at. The high-threshold precharge pfets of the seventeenth leave only 1.8 mV there, where HP rises 48 mV above VDD as PREB rises and meets the dummy's gate at VSS.

Attempts 18 to 21 cancel the precharge pair's turn-off charge (see Precharge turn-off kick with the hvt pair). Attempts 18 to 20 are sizings run with the whole-circuit stress bench on a scratch copy of the extracted core and of the hold schematic, each with the devices added by hand. Attempt 21 is kept. The worst pair is now a cancelling pfet's (HP or HN against CANCEL or its well) at ff_cold, ff_hot_high and ss_cold, and the cancelling inverter's nfet at tt and ss_hot, where PREB starts the run 34 mV above VDD (tt) against its source at VSS. That is the operating-point residue on PREB described under the clock generator, which the pfet gates that PREB drove before did not see against VSS.

The figures of attempt 21 at the CI corners and at ff_hot_high are below (extracted core, schematic clock generator and buffer, one `signoff sim signoff/bilt.toml BENCH --corner CORNER --samples 0` run each, or `crossings/bilt.toml` for ff_hot_high, commit 5ed6e38). The figures in parentheses are those of the design before, from the pedestal attempts' table.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_high |
|---|---|---|---|---|---|
| stress headroom (mV) | 15.8 (8.1) | 6.5 (6.0) | 15.8 (6.9) | 17.7 (1.8) | 15.0 (-2.1) |
| forward bias (mV) | 221 | 245 | 226 | 230 | 232 |
| pedestal, no mismatch (mV) | 3.94 (4.57) | 3.89 (4.44) | 4.04 (4.58) | 3.41 (4.18) | 3.65 (4.33) |
| precharge residue, capture (mV) | 0.68 (0.68) | 0.56 (0.58) | 0.99 (0.91) | 0.64 (0.65) | not run |
| capture SNDR (dB) | 43.64 (44.07) | 40.00 (40.15) | 41.11 (41.51) | 47.51 (48.00) | not run |
| TRK width (ns) | 3.349 | 2.273 (2.273) | 2.824 | 3.813 | not run |
| precharge gap (ps) | 189.2 (199.8) | 303.2 (318.8) | 329.8 (342.7) | 105.2 (113.9) | not run |
| M1 opening ahead of BLK (ps) | 86.5 | 132.4 | 129.8 | 63.9 | not run |
| core feedthrough (dB) | -60.3 | -61.0 | -61.1 | -59.4 | not run |

The core feedthrough comes from `signoff sim signoff/bilt_core.toml core_feedthrough --samples 0`, and the drawn core is DRC-clean with its extracted netlist matching the schematic (`signoff run signoff/bilt_core.toml --only drc,pex`). The cancellation costs two margins. The inverter's 5 um of gate loads PREB a little more, which slows its rise and takes 8.7 ps from the precharge gap at ff_cold (105.2 ps against 100 ps). The cancelling pfets are off during the precharge, but their junctions and overlap still add to the load that the pair must settle, and the precharge residue at ss_hot rises from 0.91 to 0.99 mV against 1 mV, which leaves almost no margin there. The extra capacitance also costs 0.15 to 0.5 dB of capture SNDR and lowers the pedestal by 0.6 to 0.8 mV at every corner.

At the other crossings the same stress bench gives 21.7 mV of headroom at ff_hot_low, 5.8 mV at ss_low_rc and 16.2 mV at ff_high_rc, with 228, 273 and 252 mV of forward bias (`signoff sim crossings/bilt.toml stress --corner CROSSING --samples 0`, commit 5ed6e38). The model's track settling at ss_cold is 0.33 mV (`signoff sim signoff/bilt.toml track --corner ss_cold --samples 0`, 0.27 mV in the datasheet), and the model's capture at tt is within 0.04 dB of the transistors' 43.64 dB (`signoff sim signoff/bilt.toml model --corner tt --samples 0`).

### Forward bias attempts at ff with high passives

Attempt 0 is the design before the change. Attempts 1 to 4 are scratch runs of the core bench's deck on the extracted netlist with the bulk switch sizes edited in it, at the crossing and at the CI corners where the well had the least room, all with the clock generator of commit 22fa57e. Attempt 4 was then drawn, extracted and run through the sign-off's core bench on a branch, and dropped once the replica gap had mended the opening.

| attempt | XMBN / XMBP | ff_high_rc, WELL to H | ss_cold, worst junction and worst pair | ss_hot, WELL to IN |
|---|---|---|---|---|
| 0 | 3 / 6 um | 0.315 V | 0.221 V (WELL to IN, step), HP to WELL 1.662 V | 0.237 V |
| 1 | 1.5 / 3 um | 0.242 V | 0.280 V, HP to WELL 1.671 V (over 1.67 V) | 0.254 V |
| 2 | 2 / 4 um | 0.273 V | not run | not run |
| 3 | 3 / 3 um | 0.291 V | 0.240 V, 1.662 V | not run |
| 4 | 3 / 2 um | 0.285 V (core bench 0.282 V) | 0.248 V, 1.662 V (core bench 0.250 V, 1.662 V) | core bench 0.223 V |

With attempt 4 drawn, on that branch, the whole-circuit stress bench left 11.3 mV of headroom at tt, 9.6 mV at ss_cold, 10.4 mV at ss_hot and 7.7 mV at ff_cold, and its forward figure was 219, 267, 241 and 231 mV (extracted core, `signoff sim signoff/bilt.toml stress --corner CORNER --samples 0`). At ff_high_rc the same bench gave 272 mV and 13.9 mV of headroom (`signoff sim crossings/bilt.toml stress --corner ff_high_rc --samples 0`), against 317 mV with the 6 um pfet. The weaker pfet lets the well lag the upper levels a little more in track, which cost some SNDR at the hot corners: the capture gave 40.7 dB at ss_hot against 41.8 dB before, 43.5 dB at tt (43.8), 40.9 dB at ss_cold (40.6) and 48.0 dB at ff_cold (48.3).

### Pedestal attempts at ff and 110 C

Each attempt changed the precharge pfets in the schematic and the layout, and was run on the extracted core. The pedestal is the whole-circuit bench at ff_hot_high, TRK width the clocks bench at ss_cold (2.220 ns before), and the precharge residue the clocks bench at ss_hot (0.33 mV before) or the capture where named.

| attempt | XPREP, XPREN | pedestal at ff_hot_high | TRK at ss_cold | precharge residue at ss_hot |
|---|---|---|---|---|
| 0 | 48 / 0.15 um | 10.28 mV | 2.220 ns | 0.33 mV, capture 0.92 mV |
| 1 | 56 / 0.18 um | 4.39 mV | 2.155 ns | 0.52 mV, capture 1.131 mV |
| 2 | 40 / 0.18 um, the same gate area | not run | 2.233 ns | 4.25 mV |
| 3 | 51.2 / 0.16 um | 5.61 mV | 2.197 ns | 0.36 mV |
| 4 | 64 / 0.18 um, scratch copy with the PREB driver at wn = 28, wp = 9 um (20 and 6 um in the design) | 4.35 mV | 2.239 ns | 0.28 mV, capture 0.79 mV |
| 5 | 60 / 0.15 um hvt | 4.33 mV | 2.183 ns | 0.35 mV |
| 6 | as 5, with BLK waiting for PREL, a light copy of PREB (0.42/0.84 um inverter at L = 0.3 um on PRE) | not run | 2.322 ns | capture 0.92 mV |
| 7 | as 6, with a 0.7 um PREL pfet and a 5 um PREB pull-up (6 um before) | 4.33 mV, ff_hot_low 4.73 mV | 2.273 ns | 0.35 mV, capture 0.91 mV |

Attempt 4 left the stress bench at -7.1 mV of headroom at ff_cold (HP against the dummy's gate and well at 2.037 V) and 0.2 mV at ss_hot. Attempts 1 to 4 were reverted, since each misses a row that the CI corners meet.

Attempts 5 to 7 are the high-threshold pfets with the clock generator's changes (see TRK waiting for the slow PREB rise). Attempt 5 missed TRK width at ss_cold. Attempt 6 left the stress bench at -0.3 mV at ff_cold, HP 50.3 mV above VDD against the dummy's gate. Attempt 7 is kept. Its figures at the CI corners are in the table below (extracted core, schematic clock generator and buffer, one `signoff sim signoff/bilt.toml BENCH --corner CORNER --samples 0` run each, commit 1b9f87f). The stress headroom was 8.7, 8.5 and 7.5 mV at ss_hot, ss_cold and ff_cold before.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pedestal, no mismatch (mV) | 4.57 | 4.44 | 4.58 | 4.18 |
| precharge residue, capture (mV) | 0.68 | 0.58 | 0.91 | 0.65 |
| capture SNDR (dB) | 44.07 | 40.15 | 41.51 | 48.00 |
| TRK width (ns) | 3.349 | 2.273 | 2.824 | 3.813 |
| precharge width (ns) | 1.221 | 1.854 | 1.454 | 0.973 |
| hold width (ns) | 5.165 | 5.169 | 5.078 | 5.209 |
| precharge gap (ps) | 199.8 | 318.8 | 342.7 | 113.9 |
| M1 opening ahead of BLK (ps) | 86.5 | 132.4 | 129.8 | 63.9 |
| stress headroom (mV) | 8.1 | 6.0 | 6.9 | 1.8 |
| core feedthrough (dB) | -60.1 | -61.0 | -61.0 | -59.3 |

The core feedthrough comes from `signoff sim signoff/bilt_core.toml core_feedthrough`, and the drawn core stays DRC-clean with its extracted netlist matching the schematic (`signoff run signoff/bilt_core.toml --only drc,pex`). At the crossings the clocks bench gives 63.8 to 90.9 ps of opening lead, at least 3.01 ns of TRK and at least 123.6 ps of precharge gap. Over the ten mismatch samples at tt the pedestal is 4.38 to 4.78 mV (the sign-off's sample decks, seeds 1 to 10, run two at a time with ngspice outside the sign-off, 4.4 to 4.76 mV before).

The kept design pays for the pedestal with stress headroom at ff_cold (1.8 mV against 7.5 mV) and about 0.45 dB of capture SNDR at ss_cold and ss_hot, where the same capture on the design before the change gave 40.59 and 41.99 dB. The precharge gap at ff_cold (113.9 ps against 100 ps) is the other narrow margin.

The whole-circuit stress bench at ff_hot_high, which CI does not run, gives -2.1 mV of headroom with attempt 7 against +3.5 mV before, HP again 52 mV above VDD against the dummy's gate (`signoff sim crossings/bilt.toml stress --corner ff_hot_high --samples 0`, both designs). A split PREB pull-up was tried for it on a scratch copy: a 4 um nfet follower on a copy of PREB's input lifts PREB quickly and a 3 um pfet completes the rise. The precharge gap at ff_cold grew to 181 ps, but the fast lift through the pfets' turn-off raised the kick, giving -3.2 mV at ff_cold and -1.4 mV at ff_hot_high, so it was not kept.

## Layout

- **Tub filled with n-well.** The kit's guard-ring procedure paints its substrate type over the whole area inside the ring, so each tub's n-well ring turned the p-well between the devices into n-well (nwell.1 errors in KLayout and Magic). The isolated p-well is now painted after the ring.
- **Unused top gate contact below metal1's minimum area.** With both poly contacts drawn, the generator's metal1 pad on the contact that takes no via is 0.067 um2 against 0.083 um2 (m1.6). Each such pad is extended away from the drain and source columns.
- **Feedthrough of -41.9 dB from the routing.** In the first routing the IN and H trunks ran down the outer ends 0.4 um apart on metal4, and HP shared neighbouring tracks with INP in the hold row's channel. The extraction gave 12.8 fF from HP to INP against 3.3 fF to INN, which the dummies cannot cancel, and the extracted core gave -41.9 dB at tt (the schematic gives -85 dB). Moving the trunks 4 um apart and putting well, VSS and VDD tracks between the hold nodes and the inputs gave 6.0 fF against 3.0 fF and -50.5 to -52.2 dB. The rest came from the HP and INP tracks running side by side for about 115 um where the tracks between them were empty, and from M1's hold-side stub being 1 um longer than its dummy's. The VDD and VSS tracks of the hold row now run its full width as shields, and both rows' channels start at the same height. HP to INP is 4.4 fF against 3.2 fF to INN, and the extracted core gives -59.2 to -60.8 dB over the corners (core_feedthrough).
- **Phase-derived nodes kicked above VDD by their neighbours.** With every trunk at the outer end, the GROUND and DELAY buses ran the whole row beside each other and beside GATE and PGATE. GROUND carried 58 fF of wiring, 14.6 fF of it to DELAY, and the core bench on the extracted core saw GROUND at 1.854 V at tt. Moving GROUND beside VDD alone then put DELAY beside PGATE, and DELAY reached 1.856 V. The DELAY and GROUND trunks now stand at the inner end beside their devices, with VDD between them and the rest in both channels. The two nets carry about 25 fF each, and neither passes 1.846 V at tt.
- **GATE wiring.** With the bulk switches between M1's tub and M_d's, and the charging pfets beyond the guard devices, GATE ran about 75 um in both channels and carried 35 fF of wiring against the 4 fF estimate. The core bench on the extracted core gave 36.2 dB at ss_cold against 43.8 dB on the schematic, and the same netlist without GATE's wiring gave 40.7 dB. The bulk switches now stand at the outer end, the three tubs, the charging pfets and the bootstrap capacitor follow in that order, and the GATE and PGATE trunks cross the row beside the third tub. GATE carries 24 fF.
- **GUARD kicked above VDD.** That order left GUARD's bus beside PGATE's for about 40 um, and GUARD reached 1.858 V at tt. GUARD now runs between VDD and DELAY in the top channel, and its largest coupling is to VDD.
- **P-well junction counted twice.** Magic adds the p-well's overlap with its deep n-well as a capacitance to VDD (0.12 fF/um2), and the added pw2dn diode carries the same junction. The diode script takes the overlap out again, 3 to 6 fF a tub.
- **Tub diodes out of reach of the decks.** The sign-off flattens the schematic's paths for the extracted core (xcore.xsp.xdwell becomes xcore.xsp_xdwell) only where a deck writes them out literally. A deck that built the altermod paths in a loop left them unchanged, so the p-well diodes of the extracted core kept the kit's series resistance, and a deck written with the flat names failed on the schematic and stalled. The added diodes carry the flat names (xsp_xdwell), and the core feedthrough deck writes every altermod path out in the schematic's form. The whole-circuit decks still build theirs in a loop.
- **SNDR of the extracted core at ss_cold.** After the changes above the core bench gives 36.7 dB at ss_cold on the extracted core against 43.8 dB on the schematic. Removing the wiring of GATE, TOP, BOTTOM and PGATE from the netlist gave 41.7 dB, and removing that of HP and HN gave 38.9 dB, so most of the loss is the bootstrap's own wiring (24 to 31 fF a node against 4 to 8 fF estimated), which lowers the boosted gate drive. The layout and the bootstrap capacitor were then reworked for these loads (see the bootstrap wiring below).
- **LVS of the tub diodes.** Magic extracts no pw2dn or ps2dn, so the check of Magic's own netlist against the schematic reports the eight p-well diodes and the tub diodes as missing, while the project's extracted netlist with the diodes added matches the schematic uniquely. No schematic satisfies both, and the item stays open.
- **Resized sampler in the drawn core.** The schematic was resized after the core was drawn. The layout now follows it: XMPROT is two 8 um fingers with GATE on the shared drain, XMOFF 4 um, XMPU 3 um, XMBK 6/0.15 um, XMAP and XMAN 4 um, and the precharge pfets four 10 um fingers with HP or HN on the two shared drains. The new 2 x 2 um XCTRK stands beside XCGUARD. The row builder now draws any even number of fingers and joins the fingers contacted at the top to the others by a poly bar under the channel. The GUARD tub grew to 33.0 um2 of p-well, and the schematic's diode areas follow it. The first extraction of this layout gave 37.6 dB at ss_cold (extracted, core bench, `signoff sim signoff/bilt.toml core --corner ss_cold --samples 0`).
- **GROUND kicked by TRK.** XCTRK needs TRK in the top channel. Its first track ran beside GROUND's, and its trunk stood 1.4 um from GROUND's, so the rising TRK lifted GROUND to 1.713 V at ss_cold (extracted, scratch copy of the core bench deck at ss_cold with each pair printed), 93 mV above VDD. TRK now reaches the top channel through a single strap at the centre of the core and its track is away from GROUND's, which left GROUND at 1.671 V through its 4.5 fF to DELAY. The DELAY and GROUND trunks now stand two pitches apart with a supply track between their tracks in both channels, GROUND to DELAY is 1.7 fF, and the worst pair at ss_cold is 1.662 V (extracted, core bench).
- **Bootstrap wiring.** Two scratch runs of the core bench at ss_cold on the extracted netlist showed which wiring costs the SNDR. With the wiring capacitance of GATE and TOP removed the core gave 40.9 dB against 37.5 dB, while with that of BOTTOM and PGATE removed it gave 35.3 dB, because BOTTOM's coupling to TOP works as part of the bootstrap capacitor. H, WELL and IN end before the bootstrap devices, so GATE, BOTTOM and TOP now share the three nearest tracks with them, and PGATE takes the fourth, with TRK beyond it where PGATE ends. XMT stands before XMC and XMPU before XCP, and PGATE is GATE's neighbour in the bottom channel. GATE fell from 24.3 to 18.6 fF (11.8 fF of it to nets that do not follow the input), TOP from 25.2 to 22.0 fF, BOTTOM from 30.7 to 29.1 fF and PGATE from 25.2 to 19.9 fF. This alone gave 37.9 dB at ss_cold (extracted, core bench). The rest came from an 8.5 x 8.5 um bootstrap capacitor (see the sampler core), with which the extracted core gives 40.4 dB at ss_cold against 41.0 dB for the schematic.
- **Whole-circuit decks on the extracted core.** The stress, feedthrough and pedestal decks set the core's inner nodes with `.nodeset` under the schematic's paths (x1.xcore.xsp.top). The sign-off does not map paths that pass through bilt_top, so ngspice stopped on a nodeset syntax error before any run. The decks now write those nodes under their extracted names (x1.xcore.xsp_top), like the tub diodes' altermod lines.

With the reworked routing and the 8.5 x 8.5 um bootstrap capacitor, the core bench on the extracted core (`signoff sim signoff/bilt.toml core --corner CORNER --samples 0`) gives the figures below. The worst pair is against VDD + 50 mV (1.67 V at the slow corners, 1.85 V at tt and 2.03 V at ff_cold).

| corner | SNDR (dB) | worst pair (V) | forward bias (V) |
|---|---|---|---|
| tt | 44.2 | 1.837 | 0.219 |
| ss_cold | 40.4 | 1.662 | 0.246 |
| ss_hot | 42.0 | 1.661 | 0.270 |
| ff_cold | 49.5 | 2.021 | 0.231 |

The whole-circuit stress bench on the extracted core leaves 9.3 to 15.2 mV of headroom (attempt 15 in the stress table), and core_feedthrough gives -59.2 to -60.9 dB over the corners (extracted, `signoff run signoff/bilt_core.toml`).

## Model

- **Transistor ETS record slow with an independent PWL source.** The Gaussian edge was first driven by a `pwl(...) r=0` voltage source with 128 corners per 1.05 ns input period. ngspice puts a timestep breakpoint on every corner, so 36 clock periods of bilt_top (tt, extracted core) took 201 090 time points and 6.7 min. With 32 corners the same deck took 131 s. The deck now drives each side from a behavioural source, `v = pwl(time - T floor(time / T), ...)`, which sets no breakpoints: 37 479 points and 70 s with 64 corners, about 110 s for the whole bench with 128. The transistors' edge fidelity was 0.99984 both ways.
- **Latency taken at the switch's opening.** A trial of the ETS bench at tt (extracted core) with the fitted sampler, an ideal buffer and the latency read as half the clock period less the sampling instant after the clock's fall (4462 ps) gave an edge fidelity of 0.863 and a sine fidelity of 0.863. The track RC delays what the hold node holds, so the effective instant lies about 90 ps before the switch opens (4551 ps calibrated on the model's own 0.95 GHz sine record, 4562 ps on the transistors' edge record). With the calibrated delay the same model gives 0.99987, and its outputs at the transistor record's reads correlate with the transistors' to 0.99976. The latency must therefore include the track RC's delay at the input frequency, and it must be taken at the ETS clock period, because the opening follows the clock's falling edge and half the period differs by 6 ps between the capture and the ETS plan.
- **Gmin stepping reported as failed.** At ss_cold and ff_cold ngspice's dynamic gmin stepping fails on the buffer before true gmin stepping finds the operating point, and the model's deck runner rejects any run whose log reports a failure. The buffer's block decks now take a 5 us transient operating point (`optran`), which lands within 1 mV of the gmin result with the common-mode trim settled, and the whole-circuit level deck tries source stepping first and gmin stepping second.
- **Precharge still on when the settled deck moved the hold nodes.** At ss_cold PRE ends about 3.5 ns after the CLK rise, so hold nodes moved at 2.2 ns were reset into the A dividers and the settled gain came out at 0.047. The hold nodes now move 6 ns after the CLK rise.
- **Static transfer from a DC sweep.** A DC sweep with resistive copies of the A dividers, as in the ports bench, gave an HD3 near -90 dBc at tt, because at DC both ports divide resistively and the pair gates' capacitance does not enter. The static transfer now comes from a clocked deck whose A dividers are reset by the clock generator's PRE and PREB and read after a 34 ns hold.
- **Buffer distortion at the reads.** Fed with the held samples of the capture records of the sign-off of commit 2e2758d (extracted core), the model, with its parameters from its own block decks at each corner and only the settled transfer and linear settling, gave 44.55 dB at tt against 43.81 dB on transistors (ss_cold 40.19 against 40.56, ss_hot 41.89 against 41.76, ff_cold 49.58 against 48.33). The transistors' buffer adds a cubic of about +0.005 /V^2 at the reads (-0.005 at ss_cold) during its large-signal settling. Attempts that did not close it: the settled cubic on both the fast and the slow path (tt 44.68 dB), a tanh slew limit on the fast path (tt 44.69 dB), the same with the output's lag fed to the doublet (tt 46.16 dB), and a cubic fitted to the whole-circuit level record through the dynamics, whose coefficients changed sign with the basis. A deck that drives the hold nodes as the sampler does (precharge, a 0.966 GHz sine through track, the held value through hold) shows the same cubic, and the model now takes it from there as an output-referred term at the read. The model then gives 43.85 dB at tt, 40.45 at ss_cold, 42.04 at ss_hot and 48.45 at ff_cold.
- **Slew limit as a delayed start.** Applying the 1.6 V step's slew rate (0.36 V/ns at ss_hot) as a delay of the linear settling cut the model's SNDR on the sampled-sine deck at ss_hot to 43 dB, where the transistors give 63 dB. The slew rate now only bounds how far the output can move within the hold.
- **Supply coupling with a held level (not fixed).** At the nominal circuit the differential output per volt of VDD at 10 MHz is zero at zero input by symmetry, but at +-0.4 V held it is 0.031 at tt and 0.28 at ss_hot (-30 dB and -11 dB), from the schematic buffer's hold bench. The B dividers return to VDD and the A dividers do not, so the ripple is a common mode on one port only, which a held level converts to a differential output. The psrr row is run at zero input and does not see it. On the whole circuit (the psrr deck with a full-scale DC input, one run each with `signoff sim`, extracted core) the outputs reject the ripple by 29.8 dB at tt and 22.4 dB at ss_hot, against 60.1 and 57.4 dB at the hold nodes, so the buffer is the path.
- **Buffer noise (estimate, not fixed).** The .noise estimate of the buffer's own output noise in hold, from 1.5 MHz up, is 2.06 mV rms at tt (1.65 to 2.10 mV over the corners), mostly from the folded cascode's lower sinks and upper sources (XMBP, XMBN, XMTP, XMTN). With the 0.45 V rms capture tone it alone limits the SNR near 47 dB at tt.
- **Short ramps pushed the RC error into the pedestal.** The first sampler fit took the instant and the pedestal from linear ramps of at most 0.35 ns either side of the instant, at the slopes of the full-scale sine. The hold node was still in its transient when the switch opened, where the RC model is least accurate, and the pair fit turned that error into a pedestal slope of -53 mV/V and an instant curving by 24 ps at ss_hot. The model gave 31.9 dB there against 41.6 dB on the extracted core. Each pair is now a stretch of the full-scale 0.95 GHz sine from the precharge to just past the instant, so the hold node tracks as it does in the capture.
- **Switch taken as on from TRK rising.** At ss_hot M1 conducts only about 0.8 ns after TRK rises (0.5 ns at tt, 1.0 ns at ss_cold), while the bootstrap charges GATE, so the first fit spread the turn-on over the conductance. The conductance now carries a delay and a rising exponential, searched on a fixed grid against the discharge from the precharge level.
- **Operating point of the block decks.** The whole circuit needs one of ngspice's fallbacks for its operating point, and which one converges changes with the corner and the stimulus (dynamic gmin failed at ss_cold, source stepping at ss_hot). The deck runner takes a failed fallback's warning as an error. Each deck now starts with a 10 ps run under each of three settings in turn and keeps the first that starts cleanly.
- **Source level of the capture.** A tone fit to the pins over the clock-low half of each period takes in the end of the track, where the switch loads the pins, and gave 0.809 V for the capture's Thevenin tone at tt. Fitted where only the hold-mode load is present (0.3 to 1.8 ns after each read) it is 0.820 V, and the model then matches the held fundamental within 0.1 %. The model trims its own source for 1.6 Vpp at the pins from the linearised pin load, which lands within 0.1 % of the capture's level at tt and ss_hot.
- **Pedestal fitted at one frequency.** With the pedestal taken from the pairs alone, its slope came out at -19 mV/V at tt and -64 mV/V at ss_cold, against -7 mV/V from the step deck's still inputs, so the model's held values for DC inputs were off by up to 10 mV at tt and 48 mV at ss_cold. The pairs had moved the RC model's own gain error at 0.95 GHz (1 to 8 %) into the pedestal. The pedestal now comes from the still inputs, and the pairs' excess is carried by a tracking term against the input's second derivative, which is zero for a still input.
- **Turn-on refined against the tracks (not kept).** Fitting the turn-on delay and time constant to the simulated discharge, rather than to the current, followed the transistors' tracks more closely at tt and ss_hot but moved the capture's SNDR by +4.9 dB at ss_cold and -3.7 dB at ff_cold, because the turn-on of the sine stimulus differs from that of the still levels. The current fit with a finer delay search stayed.
- **Fast corner over-distorted (open).** At ff_cold the model gives 47.0 dB for the capture against 49.35 dB on the extracted core, with the third harmonic 2.2 dB high and 13 degrees off. The model follows the pairs there within 0.1 mV rms, so the capture and the pairs differ on the transistors in a way that the model does not carry. The hold-phase input, which the pairs keep still and the capture does not, and the sample history are the remaining differences, and neither was tested.
- **Frequencies away from 0.95 GHz (open).** The instant, the pedestal and the tracking term are fitted on pairs at 0.95 GHz only. We ran the capture once outside the sign-off at 1.5013 GHz (1013 input cycles over the 64 samples, extracted core): it gave 37.8 dB at the hold nodes at ss_cold and 42.0 dB at ss_hot, where the model gives 28.2 dB and 38.4 dB. Without the tracking term the model reads 43.6 dB and 38.8 dB, so the bare RC misses the distortion there as well. A second set of pairs near 1.9 GHz would let the instant's dependence on the slope and the tracking term be told apart, at about 70 s of CPU a corner. Until then the model's ERBW is not to be trusted at the slow corners.
- **Noise draws against a silent transient.** With its noise draws the model gave 41.4 dB at tt against the transistors' 43.8 dB, because the buffer's estimated 2.1 mV rms is in the model and not in ngspice's transient. The agreement row now sets the model's record without noise draws (43.9 dB, 0.14 dB from the transistors) against the transistors, and the model's SNDR with noise is printed beside it.
- **Latency without the track's lag.** Taken at the switch opening alone, the model's latency gave an ETS fidelity of 0.86. It now adds the track's time constant (R_s + R_on) C_H at mid-scale, 4560 ps at tt against 4562 ps calibrated on the transistors' edge record, and the fidelity is 0.998 uncalibrated.
- **ERBW below the stretch goal (not fixed).** The model's ERBW is 0.52 to 0.73 GHz over the corners against the 1.5 GHz stretch goal. Its low-frequency SNDR is set by the buffer's noise near 46 dB, and the track's third harmonic takes SNDR 3 dB below that before 1 GHz. The model reads 2.5 dB low at 1.9 GHz at tt, so the figure is pessimistic, but no run made here shows the transistors with the buffer's noise reaching 1.5 GHz.
- **A fault on the whole model bench.** F2 first failed a row of the `model` bench, so the sign-off reran the buffer and noise decks and, at tt, the transistor capture for every corner of the fault, and the faults took 1240 s of a CI run. The track-settling row now reads a `track` bench that fits the sampler alone.
- **Clock period rounded in the frequencies run.** The first `make frequencies` wrote the capture deck's period with seven digits, so the 64 reads drifted off coherence and the 0.95 GHz transistor point read 43.74 dB against the capture bench's 43.81 dB. The run now writes the period and frequency with eleven digits and gives 43.81 dB.
