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
