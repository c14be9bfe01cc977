* GATES
.subckt bilt_clkgen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bilt_clkgen_inv

.subckt bilt_clkgen_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XMNA Y A S1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB S1 B S2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC S2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bilt_clkgen_nand3

.subckt bilt_clkgen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA S A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B S VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bilt_clkgen_nor2

* Y = NOT (A AND B OR C)
.subckt bilt_clkgen_aoi21 A B C Y VDD VSS wn=0.84 wp=1.68
XMNA Y A S1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB S1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA S2 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB S2 B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y C S2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bilt_clkgen_aoi21

* Y = NOT ((A OR B) AND C AND D)
.subckt bilt_clkgen_oai211 A B C D Y VDD VSS wn=2 wp=3
XMNA Y A S1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B S1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC S1 C S2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMND S2 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA S3 A VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XMPB Y B S3 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bilt_clkgen_oai211

* Always-on transmission gate, about one inverter delay
.subckt bilt_clkgen_pass A Y VDD VSS wn=0.42 wp=0.84
XMN A VDD Y VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A VSS Y VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bilt_clkgen_pass

* Y follows A and YB is its complement. The pass gate matches the inverter delay and the
* weak cross-coupled pair pulls the two inner edges together, so both outputs switch together.
.subckt bilt_clkgen_split A Y YB VDD VSS wn=1 wp=2 wnd=2 wpd=4
XINV A NB VDD VSS bilt_clkgen_inv wn={wn} wp={wp}
XPASS A NT VDD VSS bilt_clkgen_pass wn={wn} wp={wp}
XKEEPT NT NB VDD VSS bilt_clkgen_inv
XKEEPB NB NT VDD VSS bilt_clkgen_inv
XDRVT NT YB VDD VSS bilt_clkgen_inv wn={wnd} wp={wpd}
XDRVB NB Y VDD VSS bilt_clkgen_inv wn={wnd} wp={wpd}
.ends bilt_clkgen_split

.subckt bilt_clkgen CLK TRK TRKB BLK BLKB BGND PRE PREB VDD VSS

* CLOCK INPUT
XIN CLK CKB VDD VSS bilt_clkgen_inv wn=2 wp=4 ; drives three RC delays and the precharge gate

* SAMPLING CLOCK
* TRK and BLK fall through matched RC delays, each read by the same inverter, so the reader's
* slow-ramp delay cancels between the two paths. The TRK to BLK gap is the difference of the
* two RC products plus the delay of a replica of the core's gate pull-down. The RC part is kept
* short because it follows the passives, while the replica follows the transistors as the
* pull-down does.
XRCK CKB NCK VSS sky130_fd_pr__res_high_po w=0.35 l=6.4 ; about 6.3 kohm, trades PRE width for TRK width
XCCK NCK VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; same cap as the gap delay
XCKD NCK CKD VDD VSS bilt_clkgen_inv wn=1 wp=2 ; same reader as the gap delay
XCKDB CKD CKDB VDD VSS bilt_clkgen_inv wn=0.84 wp=1.68 ; same load as the BGND gate input on GAP

* TRK TO BLK FALLING GAP
XRGAP CKB NGAP VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; about 9 kohm, RC part of the gap
XCGAP NGAP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF
XGAP NGAP GAP VDD VSS bilt_clkgen_inv wn=1 wp=2 ; same reader as the sampling clock

* PULL-DOWN REPLICA
* GAPD falls through a half-size copy of the core's XMPROT and XMOFF pair, which discharges
* a gate load after GAP falls. BLK falls only once both GAP and GAPD are low, so the
* replica delays the BLK fall alone and leaves the BLK rise, and so the TRK width, as it was.
XREPI GAP REPX VDD VSS bilt_clkgen_inv wn=1 wp=2
XREPP GAPD REPX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPN GAPD VDD REPS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of XMPROT
XREPO REPS REPX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of XMOFF
XREPL VSS GAPD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; gate load, sets the replica delay

* PRECHARGE PULSE
XRPRE CKB NPRE VSS sky130_fd_pr__res_high_po w=0.35 l=18.4 ; about 19 kohm, PRE of 0.84 ns at ff_cold
XCPRE NPRE VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; about 75 fF
XDPRE NPRE DP VDD VSS bilt_clkgen_inv wn=1 wp=2 ; reader
XPRE CKDB DP PREI VDD VSS bilt_clkgen_nor2 wn=0.84 wp=3.36
XPREA PREI PREX VDD VSS bilt_clkgen_inv wn=1.5 wp=3 ; taper
XPREO PREX PRE VDD VSS bilt_clkgen_inv wn=2.5 wp=8 ; 60 fF of divider resets and the PREB driver
XPREBO PRE PREB VDD VSS bilt_clkgen_inv wn=20 wp=5 ; 210 fF of gates; fast fall for the precharge at ss_hot, slow rise to soften the turn-off kick
XPREL PRE PREL VDD VSS bilt_clkgen_inv wp=0.58 l=0.3 ; light copy of PREB for the BLK gate; weak and long, for the precharge gap at ff_cold

* BLK AND BGND NON-OVERLAP
* BGND falls as the precharge ends and rises once BLK has fallen. BLK waits for BGND low at
* its load and for PREL, a light copy of PREB. PREB's own rise is kept slow against the
* precharge turn-off kick, and TRK follows BLK, so waiting for PREB at its load would take
* the slow rise out of the track at ss_cold.
XBGNDI DP GAP BLKD BGNDI VDD VSS bilt_clkgen_aoi21
XBGNDS BGNDI BGNDS VDD VSS bilt_clkgen_inv wn=1 wp=2 ; taper
XBGNDO BGNDS BGND VDD VSS bilt_clkgen_inv wn=3 wp=6 ; 40 fF of bulk switch gates
XBLKD1 BLK BLKD1 VDD VSS bilt_clkgen_inv l=0.3 ; long channel, keeps 100 ps after BLK falls
XBLKD2 BLKD1 BLKD VDD VSS bilt_clkgen_inv l=0.3
XBGNDL BGND BGNDL VDD VSS bilt_clkgen_inv

XBLKI GAP GAPD BGNDL PREL BLKIB VDD VSS bilt_clkgen_oai211 wn=2 wp=3 ; 6 um series pfets, a narrower pair reads the GAPD ramp late at ss
XBLKO BLKIB BLKB BLK VDD VSS bilt_clkgen_split wn=1 wp=2 wnd=4 wpd=8 ; 40 fF on each output

* TRK
XRLEAD BLKB NLEAD VSS sky130_fd_pr__res_high_po w=0.35 l=2.8 ; about 2.8 kohm
XCLEAD NLEAD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF, BLK leads TRK by 0.43 ns at ff_cold
XLEAD NLEAD LEAD VDD VSS bilt_clkgen_inv wn=1 wp=2 ; reader
XTRKI CKD LEAD PREB TRKIB VDD VSS bilt_clkgen_nand3 wn=3 wp=3 ; PREB input keeps TRK off through the precharge
XTRKO TRKIB TRKB TRK VDD VSS bilt_clkgen_split wn=0.75 wp=1.5 wnd=4 wpd=8 ; 60 fF on each output

* EDGE DAMPING
* The drivers' input edges kick each phase line 40 to 70 mV past its rail through their
* Miller capacitance just before it switches, which overstresses the bulk and pull-down
* switches. Every line but PRE and PREB carries a MIM, and the TRK split has a weaker first
* stage, which keeps the kicks to 15 to 35 mV.
XCDBGND BGND VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF
XCDBLKB BLKB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDTRKB TRKB VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCDTRK TRK VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCDBLK BLK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* WIRE LOADS
CWTRK TRK VSS 10f     $ estimate: route to both switches
CWTRKB TRKB VSS 10f   $ estimate: route to both switches
CWBLK BLK VSS 10f     $ estimate: route to both switches
CWBLKB BLKB VSS 10f   $ estimate: route to both switches
CWBGND BGND VSS 10f   $ estimate: route to both switches
CWPRE PRE VSS 10f     $ estimate: route to the buffer
CWPREB PREB VSS 10f   $ estimate: route to the precharge pair and the buffer

.ends bilt_clkgen
