BILT clock generator driving the sampler core
.include ../../cells/bilt_core.spice

.param period=10.543n
.param start={1n + 3*period}
.csparam vhalf={vdd/2}
.csparam tstart={start}
.csparam tperiod={period}

* SUPPLY AND CLOCK
VSUP vsup 0 {vdd}
RSUP vsup vddc 0.5
VCLK clksrc 0 pulse(0 {vdd} 1n 100p 100p {period/2 - 100p} {period})
RCLK clksrc clk 50

XCLK clk trk trkb blk blkb bgnd pre preb vddc 0 bilt_clkgen

* LOAD
* The sampler core holds a full-scale DC level behind the 25 ohm of source and termination,
* so the precharge starts from the lowest hold level and each switch opens at one end of the range.
VINP sp 0 {vdd/2 + 0.4}
VINN sn 0 {vdd/2 - 0.4}
RINP sp inp 25
RINN sn inn 25
XCORE inp inn hp hn trk trkb blk blkb bgnd preb vddc 0 bilt_core
CBUFP hp 0 100f   $ estimate: the buffer's A-port dividers and route
CBUFN hn 0 100f   $ estimate: the buffer's A-port dividers and route

* BUFFER LOAD
* the A-port divider resets, two 10 um nfets on PRE and two 10 um pfets on PREB
XRSTN1 rstn1 pre 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSTN2 rstn2 pre 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSTP1 rstp1 preb vddc vddc sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSTP2 rstp2 preb vddc vddc sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
CRSTN1 rstn1 0 50f
CRSTN2 rstn2 0 50f
CRSTP1 rstp1 0 50f
CRSTP2 rstp2 0 50f

* THRESHOLD OF M1
* M1's p-well follows its input until BLK falls, so the switch opens at its zero-bias
* threshold. A replica with source and bulk together reads it at this corner.
VVTG vtg 0 {vdd/2 + 0.5}
VVTS vts 0 {vdd/2}
VVTD vtd 0 {vdd/2 + 0.05}
XVT vtd vtg vts vts sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* HOLD STATE AT TIME ZERO
* CLK starts low, so the clock generator's loops and the switches are set in hold and
* the operating point converges without ngspice's transient fallback.
.nodeset v(xclk.ckb)={vdd} v(xclk.nck)={vdd} v(xclk.ckdb)={vdd} v(xclk.ngap)={vdd}
.nodeset v(xclk.npre)={vdd} v(xclk.prex)={vdd} v(preb)={vdd} v(xclk.bgndi)={vdd}
.nodeset v(bgnd)={vdd} v(xclk.blkib)={vdd} v(blkb)={vdd} v(xclk.nlead)={vdd}
.nodeset v(xclk.trkib)={vdd} v(trkb)={vdd} v(xclk.xblko.nt)={vdd} v(xclk.xtrko.nt)={vdd}
.nodeset v(xclk.blkd1)={vdd}
.nodeset v(xclk.ckd)=0 v(xclk.gap)=0 v(xclk.dp)=0 v(xclk.prei)=0
.nodeset v(pre)=0 v(xclk.bgnds)=0 v(xclk.bgndl)=0 v(blk)=0
.nodeset v(xclk.lead)=0 v(trk)=0 v(xclk.xblko.nb)=0 v(xclk.xtrko.nb)=0
.nodeset v(xclk.blkd)=0
.nodeset v(xcore.xsp.top)={vdd} v(xcore.xsp.pgate)={vdd} v(xcore.xsp.ground)={vdd} v(xcore.xsn.top)={vdd}
.nodeset v(xcore.xsn.pgate)={vdd} v(xcore.xsn.ground)={vdd} v(hp)={vdd} v(hn)={vdd}
.nodeset v(xcore.xsp.gate)=0 v(xcore.xsp.guard)=0 v(xcore.xsp.bottom)=0 v(xcore.xsp.well)=0
.nodeset v(xcore.xsp.delay)=0 v(xcore.xsn.gate)=0 v(xcore.xsn.guard)=0 v(xcore.xsn.bottom)=0
.nodeset v(xcore.xsn.well)=0 v(xcore.xsn.delay)=0

.tran 1p {start + period + 1.5n} 0 5p

.control
* TUB DIODES
* The kit's p-well diodes carry rs = 9e-10 ohm, a branch the solver can't resolve,
* so each gets 1 ohm, far below any real well resistance. Each path is written out,
* because the sign-off maps only literal paths onto the extracted core.
altermod xcore.xsp.xdwell:diodeint rs=1
altermod xcore.xsp.xdbot:diodeint rs=1
altermod xcore.xsp.xdguard:diodeint rs=1
altermod xcore.xsn.xdwell:diodeint rs=1
altermod xcore.xsn.xdbot:diodeint rs=1
altermod xcore.xsn.xdguard:diodeint rs=1
altermod xcore.xhold.xdwellp:diodeint rs=1
altermod xcore.xhold.xdwelln:diodeint rs=1

save v(clk) v(trk) v(trkb) v(blk) v(blkb) v(bgnd) v(pre) v(preb) v(vsup) v(vddc)
save v(inp) v(inn) v(hp) v(hn) v(xcore.xsp.gate) v(xcore.xsn.gate) @m.xvt.msky130_fd_pr__nfet_01v8[vth]
run

* EDGES IN THE LAST WHOLE PERIOD
* The last precharge is looked for after half a period, so it belongs to the next period.
set nets = ( preb preb blk trk clk trk blk bgnd bgnd trkb trkb blkb blkb preb )
compose rising values 0 1 1 1 0 0 0 0 1 0 1 0 1 0
let after = vector(14)*0 + $&tstart
let after[13] = $&tstart + $&tperiod/2
let cross = vector(14)
let vth = $&vhalf
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let k = 0
foreach net $nets
  let s = v($net)
  let sa = s[0,n-2]
  let sb = s[1,n-1]
  let up = (sa lt vth) and (sb ge vth)
  let down = (sa gt vth) and (sb le vth)
  let hit = (up*rising[k] + down*(1 - rising[k])) and (ta ge after[k])
  * The 1 - hit term keeps the interpolation finite away from the edge.
  let at = ta + (tb - ta)*(vth - sa)/(sb - sa + 1 - hit)
  let cross[k] = vecmin(at*hit + 1 - hit)
  if cross[k] > 0.5
    echo "Error: an edge of $net is missing from the measured period"
  end
  let k = k + 1
end

let preb_fall = cross[0]
let preb_rise = cross[1]
let blk_rise = cross[2]
let trk_rise = cross[3]
let clk_fall = cross[4]
let trk_fall = cross[5]
let blk_fall = cross[6]
let bgnd_fall = cross[7]
let bgnd_rise = cross[8]
let trkb_fall = cross[9]
let trkb_rise = cross[10]
let blkb_fall = cross[11]
let blkb_rise = cross[12]
let preb_next = cross[13]

* FIGURES
let blk_lead_ns = (trk_rise - blk_rise)*1e9
let trk_blk_fall_ps = (blk_fall - trk_fall)*1e12
let blk_bgnd_gap_ps = min(blk_rise - bgnd_fall, bgnd_rise - blk_fall)*1e12
let pre_gap_ps = min(min(blk_rise, trk_rise) - preb_rise, preb_next - max(blk_fall, trk_fall))*1e12
let pre_ns = (preb_rise - preb_fall)*1e9
let trk_ns = (trk_fall - trk_rise)*1e9
let hold_ns = (preb_next - trk_fall)*1e9
let clk_to_trk_fall_ps = (trk_fall - clk_fall)*1e12
let skew_trk = max(abs(trkb_rise - trk_fall), abs(trkb_fall - trk_rise))
let skew_blk = max(abs(blkb_rise - blk_fall), abs(blkb_fall - blk_rise))
let trk_skew_ps = max(skew_trk, skew_blk)*1e12

* SWITCH OPENING
* M1 opens as GATE falls through min(V(IN), V(H)) + V_T, in the measured period.
let vt = @m.xvt.msky130_fd_pr__nfet_01v8[vth]
let vt_v = vt[n - 1]
let open = vector(2)
let k = 0
foreach side 1 2
  if $side = 1
    let vin = v(inp)
    let vh = v(hp)
    let gate = v(xcore.xsp.gate)
  else
    let vin = v(inn)
    let vh = v(hn)
    let gate = v(xcore.xsn.gate)
  end
  let low = vin*(vin le vh) + vh*(vin gt vh)
  let s = gate - low - vt_v
  let sa = s[0,n-2]
  let sb = s[1,n-1]
  let hit = (sa gt 0) and (sb le 0) and (ta ge trk_rise)
  let at = ta + (tb - ta)*sa/(sa - sb + 1 - hit)
  let open[k] = vecmin(at*hit + 1 - hit)
  if open[k] > 0.5
    echo "Error: M1 does not open in the measured period"
  end
  let k = k + 1
end
let lead_p = (blk_fall - open[0])*1e12
let lead_n = (blk_fall - open[1])*1e12
* the worse side is the one farther from the middle of the 50 to 150 ps window
let open_lead_ps = lead_p
if abs(lead_n - 100) > abs(lead_p - 100)
  let open_lead_ps = lead_n
end
let trk_open_ps = (max(open[0], open[1]) - trk_fall)*1e12

* PRECHARGE
* the hold nodes against VDD as PRE starts to fall at the end of the precharge, before
* PREB moves and kicks them through the pfets
let s = v(pre) - 0.9*v(vddc)
let sa = s[0,n-2]
let sb = s[1,n-1]
let hit = (sa gt 0) and (sb le 0) and (ta ge preb_fall)
let shortp = abs(v(vddc) - v(hp))
let shortn = abs(v(vddc) - v(hn))
let precharge_mv = max(vecmax(shortp[1,n-1]*hit), vecmax(shortn[1,n-1]*hit))*1e3
if mean(hit) = 0
  echo "Error: the precharge does not end in the measured period"
end

* PHASE LINES BEYOND THE RAILS
* Read in the measured period only. The operating point leaves PREB to settle from up to
* 156 mV above VDD over the first nanosecond at ss and -40 C, a solver residue that tighter
* tolerances remove and no phase edge causes.
let kick = 0
let inside = time ge $&tstart
foreach net trk trkb blk blkb bgnd preb pre
  let above = vecmax((v($net) - v(vddc))*inside)
  let below = vecmax(-v($net)*inside)
  let kick = max(kick, max(above, below))
end
let kick_mv = kick*1e3

* Supply current of the clock generator and the core, from the drop across the 0.5 ohm feed.
let power = v(vddc)*(v(vsup) - v(vddc))/0.5
let window = (time ge $&tstart) and (time lt $&tstart + $&tperiod)
let energy = integ(power*window)
let supply_mw = energy[n - 1]/$&tperiod*1e3

echo "blk_lead_ns = $&blk_lead_ns"
echo "trk_blk_fall_ps = $&trk_blk_fall_ps"
echo "blk_bgnd_gap_ps = $&blk_bgnd_gap_ps"
echo "pre_gap_ps = $&pre_gap_ps"
echo "pre_ns = $&pre_ns"
echo "trk_ns = $&trk_ns"
echo "hold_ns = $&hold_ns"
echo "open_lead_ps = $&open_lead_ps"
echo "open_lead_p_ps = $&lead_p"
echo "open_lead_n_ps = $&lead_n"
echo "trk_open_ps = $&trk_open_ps"
echo "vt_v = $&vt_v"
echo "precharge_mv = $&precharge_mv"
echo "kick_mv = $&kick_mv"
echo "clk_to_trk_fall_ps = $&clk_to_trk_fall_ps"
echo "trk_skew_ps = $&trk_skew_ps"
echo "supply_mw = $&supply_mw"
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc

.end
