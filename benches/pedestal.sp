BILT pedestal error at five DC levels across the range, three samples each
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)} td=0.5n

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT PLAN
* differential level meant at the pins, changed in the middle of a hold;
* period 0 settles at the first level, then three samples a level
VLEV level 0 pwl(0 -0.8
+ {td+4*per-0.25*per} -0.8 {td+4*per-0.25*per+100p} -0.4
+ {td+7*per-0.25*per} -0.4 {td+7*per-0.25*per+100p} 0
+ {td+10*per-0.25*per} 0 {td+10*per-0.25*per+100p} 0.4
+ {td+13*per-0.25*per} 0.4 {td+13*per-0.25*per+100p} 0.8)

* INPUT SOURCE
VGAIN gain 0 dc 2
VOFFSET offset 0 dc 0
BSP sp 0 v = {vdd/2} + v(gain)*(v(level)+v(offset))/2
BSN sn 0 v = {vdd/2} - v(gain)*(v(level)+v(offset))/2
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
* with offset 1.6 the plan's first level becomes +0.8 V
alter voffset dc = 1.6
op
let gain_trim = 2*0.8/(v(inp)-v(inn))
alter voffset dc = 0
alter vgain dc = $&gain_trim

save v(clk) v(inp) v(inn) v(outp) v(outn) v(x1.hp) v(x1.hn) v(x1.trk)
tran 10p 169.484n 0 10p
set filetype=binary
write pedestal.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
