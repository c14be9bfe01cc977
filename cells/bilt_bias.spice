.subckt bilt_bias NB PB VDD VSS

* CONSTANT-GM CORE
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; unit device, about 18 uA (tt)
XMN2 PB NB SRC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; four times XMN1
XRS SRC VSS VSS sky130_fd_pr__res_high_po W=1 L=16 ; sets the current, about 5.5 kOhm
XMP1 NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; about 0.2 V overdrive
XMP2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; matches XMP1

* START-UP
* The core also rests at zero current. A weak pfet lifts KICK while NB is low,
* so XMS1 pulls PB down until the core conducts and XMS3 takes KICK back to VSS.
XMS2 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; about 1 uA
XMS3 KICK NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; overpowers XMS2 once NB is up
XMS1 PB KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; modest, so it cannot hold PB down

* DECOUPLING
XCN NB VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; NB carries the output-stage loads
XCP VDD PB sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends bilt_bias
