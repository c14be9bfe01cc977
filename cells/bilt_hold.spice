.subckt bilt_hold HP HN INP INN PREB VDD VSS

* PRECHARGE
* PRE lasts 0.8 ns at the least, and each hold node must end it well above the next input
XPREP HP PREB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPREN HN PREB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FEEDTHROUGH DUMMIES
* copies of M1 from the opposite input, each p-well held at VSS by a copy of the bulk switch
XM2P HP VSS INN WELLP sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMAP WELLP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDWELLP WELLP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=26.8 perim=23.42    $ drawn p-well
XDTUBP VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=60.17 perim=32.9     $ drawn tub
XM2N HN VSS INP WELLN sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMAN WELLN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDWELLN WELLN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=26.8 perim=23.42    $ drawn p-well
XDTUBN VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=60.17 perim=32.9     $ drawn tub

* HOLD CAPACITORS
* 14 units of 5 x 5 um a side, each its own instance so that each draws its own mismatch
XCHP1 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP2 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP3 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP4 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP5 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP6 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP7 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP8 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP9 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP10 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP11 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP12 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP13 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHP14 HP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN1 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN2 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN3 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN4 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN5 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN6 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN7 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN8 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN9 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN10 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN11 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN12 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN13 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCHN14 HN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends bilt_hold
