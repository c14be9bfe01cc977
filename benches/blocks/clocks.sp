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
* the sampler core, its inputs at vdd/2 behind the 25 ohm of source and termination
VCMS cms 0 {vdd/2}
RINP cms inp 25
RINN cms inn 25
XCORE inp inn hp hn trk trkb blk blkb bgnd preb vddc 0 bilt_core
CBUFP hp 0 40f   $ estimate: buffer input and route
CBUFN hn 0 40f   $ estimate: buffer input and route

.tran 1p {start + period + 1.5n} 0 5p

.control
* TUB DIODES
* The kit's p-well diodes carry rs = 9e-10 ohm, a branch the solver can't resolve,
* so each gets 1 ohm, far below any real well resistance.
foreach tub xsp.xdwell xsp.xdbot xsp.xdguard xsn.xdwell xsn.xdbot xsn.xdguard xhold.xdwellp xhold.xdwelln
  altermod xcore.$tub:diodeint rs=1
end

save v(clk) v(trk) v(trkb) v(blk) v(blkb) v(bgnd) v(preb) v(vsup) v(vddc)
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
echo "clk_to_trk_fall_ps = $&clk_to_trk_fall_ps"
echo "trk_skew_ps = $&trk_skew_ps"
echo "supply_mw = $&supply_mw"
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc

.end
