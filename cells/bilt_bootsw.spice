.subckt bilt_bootsw IN H TRK TRKB BLK BLKB BGND VDD VSS

* SAMPLING SWITCH
* two 6 um fingers share the hold-side drain, so H carries the smaller junction
* 12 um restores the track bandwidth lost to the lower bootstrap voltage
XM1 H GATE IN WELL sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XDWELL WELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=50.85 perim=29.02    $ drawn p-well, XM1 and XMBN
XDTUB1 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=90.86 perim=38.5    $ drawn tub

* BULK SWITCHES
* Both devices run without body effect: the nfet sits in M1's own p-well and the pfet's
* n-well is tied to IN. At ss_cold the smaller pair let the well trail a fast input in
* track until the junctions to IN came 0.35 V forward.
XMBN IN BLK WELL WELL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBP IN BLKB WELL IN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBG WELL BGND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P-WELL KEEPER
* The p-well is left to this pull-down on BLKB in the BLK-to-BGND gaps. A 2.4 V/ns step there
* couples about 24 uA through M1's source junction, and a 1/0.3 keeper let the well fall 57 mV
* below VSS while the precharge had just kicked the hold node above VDD.
XMBK WELL BLKB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BOOTSTRAP CAPACITOR
* Sized for the drawn core, where GATE and TOP carry about 20 fF of wiring each. At 7 x 7 um
* the lower gate drive left the extracted core at 37.9 dB at ss_cold against 40.4 dB now.
* Against lighter loads a larger capacitor leaves GATE so far above VDD at hold start that
* the pull-down cannot conduct until GUARD is more than VDD + 50 mV below GATE.
XCB TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XMC VDD GATE TOP TOP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ refills TOP as BOTTOM falls, so TOP stays within 0.3 V of VDD
XMB BOTTOM GROUND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds BOTTOM near VSS while GATE draws its first charge

* BOTTOM-PLATE RELEASE
* BOTTOM is released about 0.3 ns after TRK rises (tt), once GATE has turned M_d on. Released
* with TRKB, BOTTOM and PGATE fell to -0.3 V as GATE drew its charge from the capacitor.
* GROUND rises slowly at hold start, so M_c can refill TOP while BOTTOM falls.
XDN DELAY TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP DELAY TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD DELAY VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XGN GROUND DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP GROUND DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCG GROUND VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ absorbs BOTTOM's kick through the gate of XMB

* GATE DRIVE
XMT GATE PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPU PGATE TRK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ turns XMT off before the fast pull-down can drain TOP
XMPD PGATE TRK BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow PGATE fall eases GATE's charge draw
XCP PGATE VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ damps the TRK kick on PGATE

* BOTTOM-PLATE TUB
* M_d and the PGATE follower share a p-well tied to BOTTOM, away from M1's switched well
XMD IN GATE BOTTOM BOTTOM sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPF PGATE GATE BOTTOM BOTTOM sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PGATE must follow BOTTOM up at track start
XDBOT BOTTOM VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=46.39 perim=27.98   $ drawn p-well
XDTUB2 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=85.16 perim=37.46     $ drawn tub

* GATE PULL-DOWN
* The protection nfet's p-well is tied to GUARD, which the pfet holds at VDD in track.
* XMPROT is four times XMOFF, so GATE follows GUARD down within VDD at hold start.
* XCTRK lets the TRK fall pull GUARD down at once, so M1 opens within about 35 to 90 ps of TRK
* and nearly independently of the level. At track start the same coupling lifts GUARD, which
* keeps a falling input from dragging the released GATE below VSS.
XMPROT GATE VDD GUARD GUARD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMOFF GUARD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHOLD GUARD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ keeps GUARD at VDD against GATE's steps
XCGUARD GUARD VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ damps the TRKB kicks on GUARD and GATE
XCTRK GUARD TRK sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ larger lifts GUARD 0.3 V forward of GATE at track start
XDGUARD GUARD VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=33.04 perim=27.42  $ drawn p-well
XDTUB3 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=71.15 perim=36.9      $ drawn tub

.ends bilt_bootsw
