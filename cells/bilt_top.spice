.subckt bilt_top INP INN CLK OUTP OUTN VCMT VDD VSS

* INPUT TERMINATIONS
* four 200 ohm legs per side: the head resistance alone of one wide leg is 59 ohm
XRTP1 INP VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTP2 INP VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTP3 INP VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTP4 INP VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN1 INN VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN2 INN VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN3 INN VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN4 INN VCMT VSS sky130_fd_pr__res_high_po w=5.73 l=2.24

* CENTRE TAP
* 3.8 pF settles the 1.6 pC precharge kick through 25 ohm within 1 ns
XCT1 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCT2 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCT3 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* BUFFER COMMON MODE
* 100 kohm and 2.5 pF put the corner near 640 kHz, far below the 10 MHz ripple
XRCM VCMT VCM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XCCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* SAMPLER
XCORE INP INN HP HN TRK TRKB BLK BLKB BGND PREB VDD VSS bilt_core
XCLK CLK TRK TRKB BLK BLKB BGND PRE PREB VDD VSS bilt_clkgen

* BUFFER
* unity-gain difference feedback: the B port is the outputs
XBIAS NB PB VDD VSS bilt_bias
XBUF HP HN OUTP OUTN OUTP OUTN VCM PRE PREB NB PB VDD VSS bilt_fdda
CWHP HP VSS 8f    $ estimate: hold node to buffer input
CWHN HN VSS 8f    $ estimate: hold node to buffer input
CWOP OUTP VSS 10f $ estimate: output route
CWON OUTN VSS 10f $ estimate: output route

.ends bilt_top
