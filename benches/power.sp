BILT mean supply power while capturing a full-scale 0.95 GHz sine
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)} td=0.5n

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT SOURCE
* 0.8 V per side at the source, about 1.6 Vpp at the pins
VSP sp 0 sin({vdd/2} 0.8 {fin} 0 0 0)
VSN sn 0 sin({vdd/2} -0.8 {fin} 0 0 0)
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

save v(vsup) i(vsup)
tran 10p 148.2n 0 10p

* ten periods after four settling ones
let supply = -v(vsup)*i(vsup)
meas tran supply_w avg supply from=42.671n to=148.099n
let power_mw = supply_w*1000
echo "power_mw = $&power_mw"
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
