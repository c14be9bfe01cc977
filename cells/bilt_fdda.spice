.subckt bilt_fdda_cell IN DN DP VDD VSS
XMN DN IN SN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; 60 uA at VDD/2 (tt), L for output resistance
XRN SN VSS VSS sky130_fd_pr__res_high_po W=1 L=4 ; about 1.7 kOhm, linearises the nfet
XMP DP IN SP VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; wide for conduction at the low end (ss_cold), L=0.25 for drain insensitivity
XRP VDD SP VSS sky130_fd_pr__res_high_po W=1 L=4 ; matches XRN
.ends bilt_fdda_cell

.subckt bilt_fdda AP AN BP BN OUTP OUTN VCM NB PB VDD VSS

* INPUT CELLS
XCAP AP XP XP VDD VSS bilt_fdda_cell
XCBN BN XP XP VDD VSS bilt_fdda_cell
XCAN AN XN XN VDD VSS bilt_fdda_cell
XCBP BP XN XN VDD VSS bilt_fdda_cell

* COMMON-MODE REJECTION
* Copies of all four input cells feed mirrors that return half of their summed
* current to each side with the opposite sign. Each port then reaches XP and XN
* through its differential current alone, so the A port at VDD during the
* precharge no longer drags the output common mode along.
XCRAP AP SNP SPP VDD VSS bilt_fdda_cell
XCRAN AN SNP SPP VDD VSS bilt_fdda_cell
XCRBP BP SNP SPP VDD VSS bilt_fdda_cell
XCRBN BN SNP SPP VDD VSS bilt_fdda_cell

* COMMON-MODE FEEDBACK
* The sense is linear and sits on the B port, not the outputs, so that a break
* at the B port opens every loop. Two cells on CMS return through the mirrors
* against one cell on VCM at each side, which gives the common-mode loop the
* transconductance of the differential one.
XRAP BP CMS VSS sky130_fd_pr__res_high_po W=0.5 L=50 ; about 33 kOhm, light load on the outputs
XRAN BN CMS VSS sky130_fd_pr__res_high_po W=0.5 L=50 ; matches XRAP
XCSP BP CMS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; about 0.2 pF, so the cell gates on CMS leave only a small slow tail
XCSN BN CMS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; matches XCSP
XCCA CMS SNP SPP VDD VSS bilt_fdda_cell
XCCB CMS SNP SPP VDD VSS bilt_fdda_cell
XCVP VCM XP XP VDD VSS bilt_fdda_cell
XCVN VCM XN XN VDD VSS bilt_fdda_cell

* RETURN MIRRORS
* Each output side gets one unit against the two units of the summed side.
XMPD1 QD SNP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; short L for a fast mirror pole
XMPD2 QD SNP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 AD=6.96 AS=6.96 PD=48.58 PS=48.58
XMPCD1 SNP PC QD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.3 AD=17.4 AS=17.4 PD=120.6 PS=120.6 ; gives the summed side the drain voltage of the outputs
XMPCD2 SNP PC QD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.3 AD=17.4 AS=17.4 PD=120.6 PS=120.6
XMPMP QP SNP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 AD=6.96 AS=6.96 PD=48.58 PS=48.58
XMPMN QN SNP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 AD=6.96 AS=6.96 PD=48.58 PS=48.58
XMPCP XP PC QP VDD sky130_fd_pr__pfet_01v8 W=60 L=0.3 AD=17.4 AS=17.4 PD=120.6 PS=120.6 ; wide for the precharge currents, L for gain
XMPCN XN PC QN VDD sky130_fd_pr__pfet_01v8 W=60 L=0.3 AD=17.4 AS=17.4 PD=120.6 PS=120.6
XMND1 RD SPP VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58 ; sinks the pfet currents of the outputs at VSS, else they latch there
XMND2 RD SPP VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMNCD1 SPP NC RD VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 AD=3.48 AS=3.48 PD=24.58 PS=24.58 ; gives the summed side the drain voltage of the outputs
XMNCD2 SPP NC RD VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMNMP RP SPP VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMNMN RN SPP VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMNCP XP NC RP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 AD=3.48 AS=3.48 PD=24.58 PS=24.58 ; L for gain
XMNCN XN NC RN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 AD=3.48 AS=3.48 PD=24.58 PS=24.58

* CASCODE BIAS
XMPB PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; dense and long, so PC leaves the mirrors headroom
XMPBS PC NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 1:1 copy of the reference
XMNB NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 ; dense and long, so NC leaves the mirrors headroom
XMNBS NC PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; 1:1 copy of the reference
XCPC VDD PC sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCNC NC VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* OUTPUT STAGE
XM2P OUTP XP VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.2 AD=34.8 AS=34.8 PD=240.6 PS=240.6 ; about 4 mS for the second pole, L=0.2 for gain
XM2N OUTN XN VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.2 AD=34.8 AS=34.8 PD=240.6 PS=240.6 ; as XM2P
XMLP OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 AD=17.4 AS=17.4 PD=120.58 PS=120.58 ; 30 times the reference, about 0.63 mA (tt), for the slew out of the precharge
XMLN OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 AD=17.4 AS=17.4 PD=120.58 PS=120.58 ; as XMLP

* MILLER COMPENSATION
XCCP OUTP ZP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 ; about 0.25 pF
XRZP ZP XP VSS sky130_fd_pr__res_high_po W=1 L=5 ; about 2 kOhm, zero above the unity-gain frequency
XCCN OUTN ZN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 ; as XCCP
XRZN ZN XN VSS sky130_fd_pr__res_high_po W=1 L=5 ; as XRZP

* WIRING
CWXP XP VSS 10f ; wire estimate
CWXN XN VSS 10f ; wire estimate
CWOP OUTP VSS 20f ; wire estimate
CWON OUTN VSS 20f ; wire estimate

.ends bilt_fdda
