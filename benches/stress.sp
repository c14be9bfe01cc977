BILT stress of the sampler core: sine, DC levels across the range and full-scale steps
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

* 81/8 input cycles a period, so eight samples step the sine by 45 degrees each
.param fin=0.95e9 per={81/(8*fin)} td=0.5n

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT PLAN
* level is the differential level meant at the pins; gain maps it to the source
* sine for periods 0 to 8, then DC every 0.1 V for periods 9 to 25, then steps in track
VLEV level 0 pwl(0 0
+ {td+9*per-0.25*per} 0 {td+9*per-0.25*per+50p} -0.8
+ {td+10*per-0.25*per} -0.8 {td+10*per-0.25*per+50p} -0.7
+ {td+11*per-0.25*per} -0.7 {td+11*per-0.25*per+50p} -0.6
+ {td+12*per-0.25*per} -0.6 {td+12*per-0.25*per+50p} -0.5
+ {td+13*per-0.25*per} -0.5 {td+13*per-0.25*per+50p} -0.4
+ {td+14*per-0.25*per} -0.4 {td+14*per-0.25*per+50p} -0.3
+ {td+15*per-0.25*per} -0.3 {td+15*per-0.25*per+50p} -0.2
+ {td+16*per-0.25*per} -0.2 {td+16*per-0.25*per+50p} -0.1
+ {td+17*per-0.25*per} -0.1 {td+17*per-0.25*per+50p} 0.0
+ {td+18*per-0.25*per} 0.0 {td+18*per-0.25*per+50p} 0.1
+ {td+19*per-0.25*per} 0.1 {td+19*per-0.25*per+50p} 0.2
+ {td+20*per-0.25*per} 0.2 {td+20*per-0.25*per+50p} 0.3
+ {td+21*per-0.25*per} 0.3 {td+21*per-0.25*per+50p} 0.4
+ {td+22*per-0.25*per} 0.4 {td+22*per-0.25*per+50p} 0.5
+ {td+23*per-0.25*per} 0.5 {td+23*per-0.25*per+50p} 0.6
+ {td+24*per-0.25*per} 0.6 {td+24*per-0.25*per+50p} 0.7
+ {td+25*per-0.25*per} 0.7 {td+25*per-0.25*per+50p} 0.8
+ {td+26*per-0.25*per} 0.8 {td+26*per-0.25*per+333p} -0.8
+ {td+26*per+1.6n} -0.8 {td+26*per+1.6n+333p} 0.8
+ {td+27*per+2.3n} 0.8 {td+27*per+2.3n+333p} -0.8
+ {td+28*per+3.8n} -0.8 {td+28*per+3.8n+333p} 0.8
+ {td+29*per+5.1n} 0.8 {td+29*per+5.1n+333p} -0.8)
VGATE sine_on 0 pwl(0 1 {td+8.75*per} 1 {td+8.75*per+1n} 0)

* INPUT SOURCE
* 50 ohm per side around vdd/2; gain, offset and amplitude are trimmed below
VGAIN gain 0 dc 2
VOFFSET offset 0 dc 0
VAMP amp 0 dc 0.8
BSP sp 0 v = {vdd/2} + v(gain)*(v(level)+v(offset))/2 + v(amp)*sin(2*pi*{fin}*time)*v(sine_on)
BSN sn 0 v = {vdd/2} - v(gain)*(v(level)+v(offset))/2 - v(amp)*sin(2*pi*{fin}*time)*v(sine_on)
RSP sp inp 50
RSN sn inn 50

* CLOCK
VCK ck 0 pulse(0 {vdd} {td} 100p 100p {per/2-100p} {per})
RCK ck clk 50

X1 inp inn clk outp outn vcmt vdd 0 bilt_top
COP outp 0 0.5p
CON outn 0 0.5p

* HOLD STATE AT TIME ZERO
* CLK starts low, so the clock generator's loops and the switches are set in hold and
* the operating point converges without ngspice's transient fallback.
.nodeset v(x1.xclk.ckb)={vdd} v(x1.xclk.nck)={vdd} v(x1.xclk.ckdb)={vdd} v(x1.xclk.ngap)={vdd}
.nodeset v(x1.xclk.npre)={vdd} v(x1.xclk.prex)={vdd} v(x1.preb)={vdd} v(x1.xclk.bgndi)={vdd}
.nodeset v(x1.bgnd)={vdd} v(x1.xclk.blkib)={vdd} v(x1.blkb)={vdd} v(x1.xclk.nlead)={vdd}
.nodeset v(x1.xclk.trkib)={vdd} v(x1.trkb)={vdd} v(x1.xclk.xblko.nt)={vdd} v(x1.xclk.xtrko.nt)={vdd}
.nodeset v(x1.xclk.blkd1)={vdd}
.nodeset v(x1.xclk.ckd)=0 v(x1.xclk.gap)=0 v(x1.xclk.dp)=0 v(x1.xclk.prei)=0
.nodeset v(x1.pre)=0 v(x1.xclk.bgnds)=0 v(x1.xclk.bgndl)=0 v(x1.blk)=0
.nodeset v(x1.xclk.lead)=0 v(x1.trk)=0 v(x1.xclk.xblko.nb)=0 v(x1.xclk.xtrko.nb)=0
.nodeset v(x1.xclk.blkd)=0
* the core's inner nodes under their extracted names, like the tub diodes below
.nodeset v(x1.xcore.xsp_top)={vdd} v(x1.xcore.xsp_pgate)={vdd} v(x1.xcore.xsp_ground)={vdd} v(x1.xcore.xsn_top)={vdd}
.nodeset v(x1.xcore.xsn_pgate)={vdd} v(x1.xcore.xsn_ground)={vdd} v(x1.hp)={vdd} v(x1.hn)={vdd}
.nodeset v(x1.xcore.xsp_gate)=0 v(x1.xcore.xsp_guard)=0 v(x1.xcore.xsp_bottom)=0 v(x1.xcore.xsp_well)=0
.nodeset v(x1.xcore.xsp_delay)=0 v(x1.xcore.xsn_gate)=0 v(x1.xcore.xsn_guard)=0 v(x1.xcore.xsn_bottom)=0
.nodeset v(x1.xcore.xsn_well)=0 v(x1.xcore.xsn_delay)=0

.control
* TUB DIODES
* The kit's p-well diodes carry rs = 9e-10 ohm, a branch the solver can't resolve,
* so each gets 1 ohm, far below any real well resistance. The paths are those of the
* extracted core, whose diodes carry their flattened schematic names, because the sign-off
* does not map paths that pass through bilt_top.
altermod x1.xcore.xsp_xdwell:diodeint rs=1
altermod x1.xcore.xsp_xdbot:diodeint rs=1
altermod x1.xcore.xsp_xdguard:diodeint rs=1
altermod x1.xcore.xsn_xdwell:diodeint rs=1
altermod x1.xcore.xsn_xdbot:diodeint rs=1
altermod x1.xcore.xsn_xdguard:diodeint rs=1
altermod x1.xcore.xhold_xdwellp:diodeint rs=1
altermod x1.xcore.xhold_xdwelln:diodeint rs=1

* DC GAIN TO THE PINS
alter voffset dc = 0.8
op
let gain_trim = 2*0.8/(v(inp)-v(inn))
alter voffset dc = 0
alter vgain dc = $&gain_trim

* SINE TRIM
* the pin tone over exactly 20 input cycles
save v(inp) v(inn)
tran 10p 33n 0 10p
let pin_cos = (v(inp)-v(inn))*cos(2*pi*0.95e9*time)
let pin_sin = (v(inp)-v(inn))*sin(2*pi*0.95e9*time)
meas tran fit_cos integ pin_cos from=11.1579n to=32.2105n
meas tran fit_sin integ pin_sin from=11.1579n to=32.2105n
let pin_trial = 2*2*sqrt(fit_cos^2+fit_sin^2)/21.0526e-9
let amp_trim = 0.8*1.6/pin_trial
alter vamp dc = $&amp_trim

* STRESS RUN
delete all
save all
tran 10p 320.5n 0 10p
set filetype=binary
write stress.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
