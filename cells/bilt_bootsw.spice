.subckt bilt_bootsw IN H TRK TRKB BLK BLKB BGND VDD VSS

* SAMPLING SWITCH
* two 3.5 um fingers share the hold-side drain, so H carries the smaller junction
XM1 H GATE IN WELL sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XDWELL WELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=22    $ estimate: p-well 5 x 6 um
XDTUB1 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=66 perim=33     $ estimate: tub 7.6 x 8.6 um

* BULK SWITCHES
* the pfet's n-well sits at IN, so it conducts without body effect at the top of the range
XMBN IN BLK WELL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP IN BLKB WELL IN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBG WELL BGND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOTSTRAP CAPACITOR
* 11 x 11 um against the load on GATE and TOP gives alpha of 0.80 to 0.84 at tt
XCB TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMC VDD GATE TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB BOTTOM TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE DRIVE
XMT GATE PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPU PGATE TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD PGATE TRK BOTTOM VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BOTTOM-PLATE TUB
* M_d and the PGATE follower share a p-well tied to BOTTOM, away from M1's switched well
XMD IN GATE BOTTOM BOTTOM sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPF PGATE GATE BOTTOM BOTTOM sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBOT BOTTOM VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20   $ estimate: p-well 5 x 5 um
XDTUB2 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=58 perim=30     $ estimate: tub 7.6 x 7.6 um

* GATE PULL-DOWN
* the protection nfet's p-well is tied to GUARD, which the pfet holds at VDD in track
XMPROT GATE VDD GUARD GUARD sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOFF GUARD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHOLD GUARD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDGUARD GUARD VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18  $ estimate: p-well 4 x 5 um
XDTUB3 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=50 perim=28     $ estimate: tub 6.6 x 7.6 um

* WIRE LOADS
CWG GATE VSS 4f     $ estimate
CWT TOP VSS 8f      $ estimate: route and the n-wells of XMC and XMT
CWB BOTTOM VSS 4f   $ estimate: route and the capacitor's bottom plate
CWW WELL VSS 3f     $ estimate
CWI IN VSS 10f      $ estimate: input route and the n-well of XMBP

.ends bilt_bootsw
