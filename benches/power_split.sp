BILT supply power of each block while capturing a full-scale 0.95 GHz sine
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)} td=0.5n

* SUPPLIES
* The blocks of bilt_top, wired as there, each from its own ammeter on the common supply.
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VCORE vdd vdd_core 0
VCLOCK vdd vdd_clock 0
VBUFFER vdd vdd_buffer 0

* INPUT SOURCE
VSP sp 0 sin({vdd/2} 0.8 {fin} 0 0 0)
VSN sn 0 sin({vdd/2} -0.8 {fin} 0 0 0)
RSP sp inp 50
RSN sn inn 50

* CLOCK
VCK ck 0 pulse(0 {vdd} {td} 100p 100p {per/2-100p} {per})
RCK ck clk 50

* BLOCKS
XRTP1 inp vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4
XRTN1 inn vcmt 0 sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4
XCT1 vcmt 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=3
XRCM vcmt vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.4
XCCM1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
XCORE inp inn hp hn trk trkb blk blkb bgnd preb vdd_core 0 bilt_core
XCLK clk trk trkb blk blkb bgnd pre preb vdd_clock 0 bilt_clkgen
XBIAS nb pb vdd_buffer 0 bilt_bias
XBUF hp hn outp outn outp outn vcm pre preb nb pb vdd_buffer 0 bilt_fdda
CWHP hp 0 8f    $ estimate: hold node to buffer input
CWHN hn 0 8f    $ estimate: hold node to buffer input
CWOP outp 0 10f $ estimate: output route
CWON outn 0 10f $ estimate: output route
COP outp 0 0.5p
CON outn 0 0.5p

.control
* TUB DIODES
* The kit's p-well diodes carry rs = 9e-10 ohm, a branch the solver can't resolve, so each gets
* 1 ohm. The paths are those of the extracted core, as in the whole-circuit benches.
altermod xcore.xsp_xdwell:diodeint rs=1
altermod xcore.xsp_xdbot:diodeint rs=1
altermod xcore.xsp_xdguard:diodeint rs=1
altermod xcore.xsn_xdwell:diodeint rs=1
altermod xcore.xsn_xdbot:diodeint rs=1
altermod xcore.xsn_xdguard:diodeint rs=1
altermod xcore.xhold_xdwellp:diodeint rs=1
altermod xcore.xhold_xdwelln:diodeint rs=1

save v(vdd) i(vsup) i(vcore) i(vclock) i(vbuffer) i(vsp) i(vsn)
tran 10p 148.2n 0 10p

* ten periods after four settling ones
let total = -v(vdd)*i(vsup)
let core = v(vdd)*i(vcore)
let clock = v(vdd)*i(vclock)
let buffer = v(vdd)*i(vbuffer)
meas tran total_w avg total from=42.671n to=148.099n
meas tran core_w avg core from=42.671n to=148.099n
meas tran clock_w avg clock from=42.671n to=148.099n
meas tran buffer_w avg buffer from=42.671n to=148.099n

* the precharged hold nodes return their charge to the driver at each track start
let returned = i(vsp) + i(vsn)
meas tran driver_a avg returned from=42.671n to=148.099n
let power_mw = total_w*1000
let core_mw = core_w*1000
let clock_mw = clock_w*1000
let buffer_mw = buffer_w*1000
echo "power_mw = $&power_mw"
echo "core_mw = $&core_mw"
echo "clock_mw = $&clock_mw"
echo "buffer_mw = $&buffer_mw"
let driver_ma = driver_a*1000
let kick_pc = driver_a*10.5428e3
echo "driver_ma = $&driver_ma"
echo "kick_pc = $&kick_pc"
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
