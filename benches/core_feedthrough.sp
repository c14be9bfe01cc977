BILT drawn core alone: hold-mode feedthrough of a 1 GHz full-scale input
.include ../cells/bilt_core.spice

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT
* 50 ohm source and 50 ohm termination seen as 25 ohm a side around vdd/2; the tone
* starts in the hold after the one sample
VSP sp 0 sin({vdd/2} 0.4 1e9 11n 0 0)
VSN sn 0 sin({vdd/2} -0.4 1e9 11n 0 0)
RSP sp inp 25
RSN sn inn 25

* PHASES
* one period of the core bench's phase plan, then hold; TRK falls at 9.54 ns
VTRK trk_s 0 pwl(0 0 6.1n 0 6.2n {vdd} 9.54n {vdd} 9.64n 0)
VTRKB trkb_s 0 pwl(0 {vdd} 6.1n {vdd} 6.2n 0 9.54n 0 9.64n {vdd})
VBLK blk_s 0 pwl(0 0 5.6n 0 5.7n {vdd} 9.69n {vdd} 9.79n 0)
VBLKB blkb_s 0 pwl(0 {vdd} 5.6n {vdd} 5.7n 0 9.69n 0 9.79n {vdd})
VBGND bgnd_s 0 pwl(0 {vdd} 5.35n {vdd} 5.45n 0 9.94n 0 10.04n {vdd})
VPREB preb_s 0 pwl(0 {vdd} 4.2n {vdd} 4.3n 0 5.2n 0 5.3n {vdd})
RTRK trk_s trk 50
RTRKB trkb_s trkb 50
RBLK blk_s blk 50
RBLKB blkb_s blkb 50
RBGND bgnd_s bgnd 50
RPREB preb_s preb 50

XCORE inp inn hp hn trk trkb blk blkb bgnd preb vdd 0 bilt_core
CBUFP hp 0 0.1p   $ estimate: buffer input with its dividers
CBUFN hn 0 0.1p   $ estimate: buffer input with its dividers

.control
* TUB DIODE SERIES RESISTANCE
* 1 ohm um2 in place of the kit's 9e-10, which stalls the transient (see the core bench).
* Each path is written out, since the sign-off rewrites literal paths for the extracted core.
altermod xcore.xsp.xdwell:diodeint rs=1
altermod xcore.xsp.xdbot:diodeint rs=1
altermod xcore.xsp.xdguard:diodeint rs=1
altermod xcore.xsn.xdwell:diodeint rs=1
altermod xcore.xsn.xdbot:diodeint rs=1
altermod xcore.xsn.xdguard:diodeint rs=1
altermod xcore.xhold.xdwellp:diodeint rs=1
altermod xcore.xhold.xdwelln:diodeint rs=1

save v(inp) v(inn) v(hp) v(hn)
tran 5p 24n 0 5p
set filetype=binary
write core_feedthrough.raw
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
