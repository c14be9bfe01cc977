BILT supply rejection with a held full-scale input: 10 mV at 10 MHz on VDD, +0.8 V at the pins
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)} td=0.5n
.param ripple=10m

* SUPPLY
VSUP vsup 0 sin({vdd} {ripple} 10meg 0 0 0)
RSUP vsup vdd 0.5

* INPUT SOURCE
* 1.6 V across the source gives about 0.8 V across the pins, the top of the input range.
* The control section trims it to 0.8 V, since the terminations follow the corner.
VSP sp 0 {vdd/2+0.8}
VSN sn 0 {vdd/2-0.8}
RSP sp inp 50
RSN sn inn 50

* CLOCK
VCK ck 0 pulse(0 {vdd} {td} 100p 100p {per/2-100p} {per})
RCK ck clk 50

X1 inp inn clk outp outn vcmt vdd 0 bilt_top
COP outp 0 0.5p
CON outn 0 0.5p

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

* SOURCE TRIM
op
let half = 0.8*0.8/(v(inp)-v(inn))
let high = (v(sp)+v(sn))/2 + half
let low = (v(sp)+v(sn))/2 - half
set high = "$&high"
set low = "$&low"
alter vsp dc = $high
alter vsn dc = $low

save v(clk) v(inp) v(inn) v(outp) v(outn) v(x1.hp) v(x1.hn) v(vdd)
set filetype=binary

* RIPPLE AND INVERTED RIPPLE
* The held level leaves the outputs still settling at the start of the record. Half the
* difference of two runs with opposite ripple keeps only what the ripple causes.
tran 10p 296n 0 10p
write psrr_level.raw
alterparam ripple=-10m
reset
* The reset undoes every alter, altermod and the save list, so all are given again.
alter vsp dc = $high
alter vsn dc = $low
save v(clk) v(inp) v(inn) v(outp) v(outn) v(x1.hp) v(x1.hn) v(vdd)
altermod x1.xcore.xsp_xdwell:diodeint rs=1
altermod x1.xcore.xsp_xdbot:diodeint rs=1
altermod x1.xcore.xsp_xdguard:diodeint rs=1
altermod x1.xcore.xsn_xdwell:diodeint rs=1
altermod x1.xcore.xsn_xdbot:diodeint rs=1
altermod x1.xcore.xsn_xdguard:diodeint rs=1
altermod x1.xcore.xhold_xdwellp:diodeint rs=1
altermod x1.xcore.xhold_xdwelln:diodeint rs=1
tran 10p 296n 0 10p
write psrr_level_inverted.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
