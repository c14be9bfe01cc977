.subckt bilt_hold HP HN INP INN PREB VDD VSS

* PRECHARGE
* The buffer's dividers keep the hold node's level at the end of PRE, so each node must reach
* VDD within 1 mV from the lowest sample. Four fingers share two drains to keep HP and HN light.
* High threshold, because a standard pfet at ff and 110 C leaks about 1.5 uA into a low hold
* node through the hold. The hvt pfet leaks about 1 nA there but is weakest at ff, 110 C and
* 1.62 V, which sets its width.
XPREP HP PREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
XPREN HN PREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74

* KICK CANCELLATION
* As PREB rises, the precharge pair's channel charge and overlap lift each hold node above VDD
* until the next track. A third of their gate area, shorted across each hold node, takes that
* charge back as CANCEL falls. CANCEL is PREB inverted by a small local inverter, so it falls
* late in the PREB rise, once the pair carries little, and rises only once the pair is on.
XCANP HP CANCEL HP VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XCANN HN CANCEL HN VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XCANDP CANCEL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCANDN CANCEL PREB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds CANCEL low as the hold nodes jump at track start

* FEEDTHROUGH DUMMIES
* copies of M1 from the opposite input, each p-well held at VSS by an always-on copy of the
* bulk switch and keeper together, so a step on the input can't pull it below VSS
XM2P HP VSS INN WELLP sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMAP WELLP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDWELLP WELLP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=26.8 perim=23.42    $ drawn p-well
XDTUBP VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=60.17 perim=32.9     $ drawn tub
XM2N HN VSS INP WELLN sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMAN WELLN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
