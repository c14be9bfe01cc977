BILT capture of a 0.95 GHz full-scale sine, 64 coherent samples at 94.85 MS/s
.include ../cells/bilt_core.spice
.include ../cells/bilt_top.spice

.param fin=0.95e9 per={641/(64*fin)}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT SOURCE
* 50 ohm per side, common mode at vdd/2; the amplitude is trimmed below so that the pins carry 1.6 Vpp
VAMP amp 0 dc 0.8
BSP sp 0 v = {vdd/2} + v(amp)*sin(2*pi*{fin}*time)
BSN sn 0 v = {vdd/2} - v(amp)*sin(2*pi*{fin}*time)
RSP sp inp 50
RSN sn inn 50

* CLOCK
VCK ck 0 pulse(0 {vdd} 0.5n 100p 100p {per/2-100p} {per})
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

save v(clk) v(inp) v(inn) v(outp) v(outn) v(vcmt) v(x1.hp) v(x1.hn) v(vdd) v(x1.pre) v(x1.preb)
save v(x1.xbuf.nap) v(x1.xbuf.nan) v(x1.xbuf.pap) v(x1.xbuf.pan) v(x1.xbuf.tap)

* SOURCE TRIM
* two periods fit the pin tone over exactly 20 input cycles, track and hold alike
tran 10p 32.2n 0 10p
let pin_cos = (v(inp)-v(inn))*cos(2*pi*0.95e9*time)
let pin_sin = (v(inp)-v(inn))*sin(2*pi*0.95e9*time)
meas tran fit_cos integ pin_cos from=11.0428n to=32.0954n
meas tran fit_sin integ pin_sin from=11.0428n to=32.0954n
let pin_trial = 2*2*sqrt(fit_cos^2+fit_sin^2)/21.0526e-9
let amp_trim = 0.8*1.6/pin_trial
alter vamp dc = $&amp_trim

* CAPTURE
* four settling periods, then 64 samples read at the end of each hold
tran 10p 717.7n 0 10p
set filetype=binary
write capture.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
