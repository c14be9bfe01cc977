BILT supply rejection: 10 mV at 10 MHz on VDD, zero input, 24 samples
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)} td=0.5n

* SUPPLY
VSUP vsup 0 sin({vdd} 10m 10meg 0 0 0)
RSUP vsup vdd 0.5

* INPUT SOURCE
VSP sp 0 {vdd/2}
VSN sn 0 {vdd/2}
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

save v(clk) v(outp) v(outn) v(x1.hp) v(x1.hn) v(vdd)
tran 10p 296n 0 10p
set filetype=binary
write psrr.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
