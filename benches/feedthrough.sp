BILT hold-mode feedthrough of a 1 GHz full-scale input
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)} td=0.5n
* 0.8 V per side at the source puts about 1.6 Vpp on the pins in hold; the figure is
* referred to the pin tone that the run measures
.param aft=0.8

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT SOURCE
* the tone starts in the hold after the one sample
VSP sp 0 sin({vdd/2} {aft} 1e9 12n 0 0)
VSN sn 0 sin({vdd/2} {-aft} 1e9 12n 0 0)
RSP sp inp 50
RSN sn inn 50

* CLOCK
* one period, then CLK stays low and the core holds
VCK ck 0 pulse(0 {vdd} {td} 100p 100p {per/2-100p} 1)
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

save v(inp) v(inn) v(outp) v(outn) v(x1.hp) v(x1.hn)
tran 5p 32n 0 5p
set filetype=binary
write feedthrough.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
