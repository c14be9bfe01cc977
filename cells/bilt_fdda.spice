.subckt bilt_fdda AP AN BP BN OUTP OUTN VCM PRE PREB NB PB VDD VSS

* A PORT DIVIDERS
* Unit MIM dividers on the hold nodes. The nfet-pair nodes are reset to VDD and the pfet-pair
* nodes to VDD/3 while the hold nodes are precharged, so they hold (V_H + VDD)/2 and V_H/3.
* Each bottom capacitor is a little smaller than its top one to make room for the pair's gate.
XCANP AP NAP sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMNP NAP VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XCANN AN NAN sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMNN NAN VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XCAPP AP PAP sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMPP1 PAP VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMPP2 PAP VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XCAPN AN PAN sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMPN1 PAN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMPN2 PAN VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6

* DIVIDER RESETS
XMRNP NAP PREB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMRNN NAN PREB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMRPP PAP PRE TAP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58 ; 0.25 V of drive at ss_cold
XMRPN PAN PRE TAP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* VDD/3 TAP
XRT1 VDD RT1 VSS sky130_fd_pr__res_high_po W=0.35 L=50
XRT2 RT1 TAP VSS sky130_fd_pr__res_high_po W=0.35 L=50
XRT3 TAP VSS VSS sky130_fd_pr__res_high_po W=0.35 L=50
XCT1 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCT2 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* B PORT DIVIDERS
* The same capacitors as the A port, with resistors in the capacitors' ratio across them,
* so the outputs see the A port's divider at every frequency and need no reset.
XRBNP1 BP RBNP VSS sky130_fd_pr__res_high_po W=1 L=140
XRBNP2 RBNP NBP VSS sky130_fd_pr__res_high_po W=1 L=140
XRBNP3 NBP RVNP VSS sky130_fd_pr__res_high_po W=1 L=140
XRBNP4 RVNP VDD VSS sky130_fd_pr__res_high_po W=1 L=140
XCBNP BP NBP sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCVNP NBP VDD sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XRBNN1 BN RBNN VSS sky130_fd_pr__res_high_po W=1 L=140
XRBNN2 RBNN NBN VSS sky130_fd_pr__res_high_po W=1 L=140
XRBNN3 NBN RVNN VSS sky130_fd_pr__res_high_po W=1 L=140
XRBNN4 RVNN VDD VSS sky130_fd_pr__res_high_po W=1 L=140
XCBNN BN NBN sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCVNN NBN VDD sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XRBPP1 BP RBPP VSS sky130_fd_pr__res_high_po W=1 L=140
XRBPP2 RBPP PBP VSS sky130_fd_pr__res_high_po W=1 L=140
XRBPP3 PBP VSS VSS sky130_fd_pr__res_high_po W=1 L=140
XCBPP BP PBP sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCSPP1 PBP VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCSPP2 PBP VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XRBPN1 BN RBPN VSS sky130_fd_pr__res_high_po W=1 L=140
XRBPN2 RBPN PBN VSS sky130_fd_pr__res_high_po W=1 L=140
XRBPN3 PBN VSS VSS sky130_fd_pr__res_high_po W=1 L=140
XCBPN BN PBN sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCSPN1 PBN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCSPN2 PBN VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6

* NFET PAIRS
* Each pair keeps its degeneration between two tail halves, so the tails lose no headroom
* to the resistor's DC drop.
XMNAP TP NAP SNA1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMNAN TN NAN SNA2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XRNA SNA1 SNA2 VSS sky130_fd_pr__res_high_po W=0.35 L=6
XMTNA1 SNA1 NBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMTNA2 SNA2 NBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNBP TN NBP SNB1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMNBN TP NBN SNB2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XRNB SNB1 SNB2 VSS sky130_fd_pr__res_high_po W=0.35 L=6
XMTNB1 SNB1 NBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMTNB2 SNB2 NBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* PFET PAIRS
* One long tail each, n-wells on the tail node. The tail carries the supply into the pair
* only through its output conductance, and the pair splits that evenly at zero input.
XMPAP FP PAP SPA1 SPA sky130_fd_pr__pfet_01v8 W=60 L=0.15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XMPAN FN PAN SPA2 SPA sky130_fd_pr__pfet_01v8 W=60 L=0.15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XRPA1 SPA SPA1 VSS sky130_fd_pr__res_high_po W=2 L=10
XRPA2 SPA SPA2 VSS sky130_fd_pr__res_high_po W=2 L=10
XMTPA SPA PT VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=1 AD=34.8 AS=34.8 PD=240.58 PS=240.58
XMPBP FN PBP SPB1 SPB sky130_fd_pr__pfet_01v8 W=60 L=0.15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XMPBN FP PBN SPB2 SPB sky130_fd_pr__pfet_01v8 W=60 L=0.15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XRPB1 SPB SPB1 VSS sky130_fd_pr__res_high_po W=2 L=10
XRPB2 SPB SPB2 VSS sky130_fd_pr__res_high_po W=2 L=10
XMTPB SPB PT VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=1 AD=34.8 AS=34.8 PD=240.58 PS=240.58

* FOLDED CASCODE
XMTP TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=0.5 AD=46.4 AS=46.4 PD=320.58 PS=320.58
XMTN TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=0.5 AD=46.4 AS=46.4 PD=320.58 PS=320.58
XMCTP XP PC TP VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 AD=23.2 AS=23.2 PD=160.58 PS=160.58
XMCTN XN PC TN VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 AD=23.2 AS=23.2 PD=160.58 PS=160.58
XMCBP XP NC FP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XMCBN XN NC FN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XMBP FP RBF VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XMBN FN RBF VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 AD=8.7 AS=8.7 PD=60.58 PS=60.58

* FOLD REPLICA
* A quarter-scale copy of one side of the folded cascode at zero input sets the lower sinks,
* so they carry the upper source less the nfet pairs plus the pfet pairs at every corner and
* the common-mode loop only corrects what the copy misses.
XMRT RT PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 AD=11.6 AS=11.6 PD=80.58 PS=80.58
XMRN RT NBF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMRCT RB PC RT VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XMRP RB PT VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=1 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XMRCB RB NC RF VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 ; carries the pfet pairs' share too
XMRB RF RB VSS VSS sky130_fd_pr__nfet_01v8 W=8.4 L=0.5 AD=2.436 AS=2.436 PD=17.38 PS=17.38
XRRBF RB RBF VSS sky130_fd_pr__res_high_po W=0.35 L=200
XCRBF RBF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* COMMON-MODE FEEDBACK
* No tailed pair has room at VCM at ss_cold, so the output common mode and VCM each drive a
* degenerated nfet to VSS. Copies of the sense current are pushed into both lower folding
* nodes and copies of the VCM current pulled from them, so the loop settles with the sense
* current equal to the VCM current and takes up the spread between the mirrors.
XRSP BP CMS VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRSN BN CMS VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCSP BP CMS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCSN BN CMS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMCMS CMG CMS SCMS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XRCMS SCMS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=7.5
XMCMD CMG CMG VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XMCIP CIP CMG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=0.5 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XMCIPC FP PC CIP VDD sky130_fd_pr__pfet_01v8 W=15 L=0.3 AD=4.35 AS=4.35 PD=30.58 PS=30.58 ; holds the copy's drain on VDD
XMCIN CIN CMG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=0.5 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XMCINC FN PC CIN VDD sky130_fd_pr__pfet_01v8 W=15 L=0.3 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XMCMV CVG VCM SCMV VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XRCMV SCMV VSS VSS sky130_fd_pr__res_high_po W=0.35 L=7.5
XMCVD CVG CVG VDD VDD sky130_fd_pr__pfet_01v8 W=90 L=1 AD=26.1 AS=26.1 PD=180.58 PS=180.58
XMCVM CVN CVG VDD VDD sky130_fd_pr__pfet_01v8 W=90 L=1 AD=26.1 AS=26.1 PD=180.58 PS=180.58
XMCVN CVN CVN VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1 AD=5.22 AS=5.22 PD=36.58 PS=36.58
XMCOP FP CVN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 AD=2.61 AS=2.61 PD=18.58 PS=18.58
XMCON FN CVN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 AD=2.61 AS=2.61 PD=18.58 PS=18.58
XCCVN CVN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* COMMON-MODE TRIM
* A slow integrating path in parallel with the one above. Q integrates the difference
* between a second VCM current and a second sense current, and its nfets pull the
* needed share from the lower folding nodes, so the output common mode settles on VCM
* whatever the mirrors' spread. Its zero sits near 2 MHz, well below the common-mode
* crossover.
XMQR CVQ VCM SQR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XRQR SQR VSS VSS sky130_fd_pr__res_high_po W=0.35 L=37.5
XMQD CVQ CVQ VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMQV Q CVQ VDD VDD sky130_fd_pr__pfet_01v8 W=4.12 L=2 AD=1.1948 AS=1.1948 PD=8.82 PS=8.82
XMQS Q CMS SQS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XRQS SQS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=37.5
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMQP FP Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMQN FN Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* RAIL RELEASE
* With both outputs near a rail one kind of B pair loses its tail, and the first stage would
* hold them there. A follower from the common-mode sense node conducts only within about a
* threshold of either rail, and mirrors of its current drive both Miller nodes toward
* the opposite rail.
XMDL DLG NB CMS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMDLD DLG DLG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMDLM DLN DLG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMDLE DLN DLN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMDLP XP DLN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMDLN XN DLN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMDH DHG PB CMS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMDHD DHG DHG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMDHM DHP DHG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMDHE DHP DHP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMDHP XP DHP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMDHN XN DHP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* BIASES
* The supply reaches NB through the reference, so every ground-side source takes it
* through a low-pass whose corner sits near 1 MHz.
XRNBF NB NBF VSS sky130_fd_pr__res_high_po W=0.35 L=200
XCNBF NBF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMPTS PT NBF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMPTD PT PT VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=1 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XCPT VDD PT sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMPB PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; dense and long, so PC leaves the sources headroom
XMPBS PC NBF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMNB NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 ; dense and long, so NC leaves the sinks headroom
XMNBS NC PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XCPC VDD PC sky130_fd_pr__cap_mim_m3_1 W=25 L=25 ; holds the cascodes on VDD at 10 MHz against their gate capacitance to ground
XCNC NC VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* OUTPUT STAGE
XM2P OUTP XP VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.25 AD=34.8 AS=34.8 PD=240.58 PS=240.58
XM2N OUTN XN VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.25 AD=34.8 AS=34.8 PD=240.58 PS=240.58
XMLP OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=1 AD=20.3 AS=20.3 PD=140.58 PS=140.58
XMLN OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=1 AD=20.3 AS=20.3 PD=140.58 PS=140.58

* MILLER COMPENSATION
XCCP OUTP ZP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRZP ZP XP VSS sky130_fd_pr__res_high_po W=1 L=4
XCCN OUTN ZN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XRZN ZN XN VSS sky130_fd_pr__res_high_po W=1 L=4

* WIRING
CWXP XP VSS 10f $ estimate
CWXN XN VSS 10f $ estimate
CWOP OUTP VSS 20f $ estimate
CWON OUTN VSS 20f $ estimate
CWNAP NAP VSS 3f $ estimate
CWNAN NAN VSS 3f $ estimate
CWPAP PAP VSS 3f $ estimate
CWPAN PAN VSS 3f $ estimate
CWNBP NBP VSS 3f $ estimate
CWNBN NBN VSS 3f $ estimate
CWPBP PBP VSS 3f $ estimate
CWPBN PBN VSS 3f $ estimate

.ends bilt_fdda
