BILT sampler core on its own: SNDR at the hold nodes, device stress, DC pedestal and precharge
.include ../../cells/bilt_core.spice

* CLK falls 1.45 ns before each multiple of the period, so TRK falls 0.4 to 1 ns before it
.param per={641/(64*0.95e9)} fin=0.95e9 td={per/2 - 1.5n}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* INPUT
* 50 ohm source and 50 ohm termination seen as 25 ohm per side around vdd/2
VLEVEL level 0 dc 0
VSIZE size 0 dc 0
VAMP amp 0 dc 0
VSTEP shape 0 pwl(0 -0.8 7.17n -0.8 7.5n 0.8
+ {2*per-1.333n} 0.8 {2*per-1n} -0.8
+ {3*per-1.333n} -0.8 {3*per-1n} 0.8
+ {3*per+7.17n} 0.8 {3*per+7.5n} -0.8)
BSP sp 0 v = {vdd/2} + (v(level) + v(size)*v(shape))/2 + v(amp)*sin(2*pi*{fin}*time)
BSN sn 0 v = {vdd/2} - (v(level) + v(size)*v(shape))/2 - v(amp)*sin(2*pi*{fin}*time)
RSP sp inp 25
RSN sn inn 25

* PHASES
VCK ck 0 pulse(0 {vdd} {td} 100p 100p {per/2-100p} {per})
RCK ck clk 50
XCLK clk trk trkb blk blkb bgnd pre preb vdd 0 bilt_clkgen

XCORE inp inn hp hn trk trkb blk blkb bgnd preb vdd 0 bilt_core

* BUFFER LOAD
* the A-port dividers on each hold node, and their reset devices on PRE and PREB
CBUFP hp 0 100f   $ estimate: the buffer's dividers and route
CBUFN hn 0 100f   $ estimate: the buffer's dividers and route
XRSTN1 rstn1 pre 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRSTN2 rstn2 pre 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRSTP1 rstp1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSTP2 rstp2 preb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CRSTN1 rstn1 0 50f
CRSTN2 rstn2 0 50f
CRSTP1 rstp1 0 50f
CRSTP2 rstp2 0 50f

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

.save v(clk) v(pre) v(bgnd) v(blk) v(blkb) v(hn) v(hp) v(inn) v(inp) v(preb) v(trk) v(trkb) v(vdd)
+ v(xcore.xhold.welln) v(xcore.xhold.wellp) v(xcore.xsn.bottom) v(xcore.xsn.delay) v(xcore.xsn.gate)
+ v(xcore.xsn.ground) v(xcore.xsn.guard) v(xcore.xsn.pgate) v(xcore.xsn.top) v(xcore.xsn.well)
+ v(xcore.xsp.bottom) v(xcore.xsp.delay) v(xcore.xsp.gate) v(xcore.xsp.ground) v(xcore.xsp.guard)
+ v(xcore.xsp.pgate) v(xcore.xsp.top) v(xcore.xsp.well)

.control
* TUB DIODE SERIES RESISTANCE
* The kit gives the p-well diodes rs = 9e-10 ohm per um2, which leaves the solver
* with a branch of about 3e10 S at the p-well's potential and stalls the transient.
* We raise it to 1 ohm um2, far below any real well resistance.
altermod xcore.xsp.xdwell:diodeint rs=1
altermod xcore.xsp.xdbot:diodeint rs=1
altermod xcore.xsp.xdguard:diodeint rs=1
altermod xcore.xsn.xdwell:diodeint rs=1
altermod xcore.xsn.xdbot:diodeint rs=1
altermod xcore.xsn.xdguard:diodeint rs=1
altermod xcore.xhold.xdwellp:diodeint rs=1
altermod xcore.xhold.xdwelln:diodeint rs=1

* DC LEVELS
* one sample each, read at the end of the first hold
set dcruns = ( )
foreach level -0.8 -0.4 0 0.4 0.8
  alter vlevel dc = $level
  tran 10p 14.5n 0 10p
  set dcruns = ( $dcruns $curplot )
end

* STEPS
* full-scale steps at 2.4 V/ns a side, in track and ending at the sampling instant
alter vlevel dc = 0
alter vsize dc = 1
tran 10p 45n 0 10p
set steprun = $curplot

* SINE
* 4 settling periods, then 64 coherent samples
alter vsize dc = 0
alter vamp dc = 0.4
tran 10p 721.1n 0 10p
set sinerun = $curplot

* PEDESTAL
* held difference at the end of the first hold against the pins at the sampling instant
set pedestal = 0
foreach run $dcruns
  setplot $run
  let per = 641/(64*0.95e9)
  let held = v(hp) - v(hn)
  let pins = v(inp) - v(inn)
  let tread = per + 3.821e-9
  let sample = held
  let at = tread
  let after = time gt at
  let stop = length(time) - mean(after)*length(time)
  let start = stop - 1
  if stop >= length(time) or start < 0
    echo "sampling instant outside the record"
    quit 1
  end
  let low = sample[start]
  let high = sample[stop]
  let value = low + (high - low)*(at - time[start])/(time[stop] - time[start])
  let error = value
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let edge = v(trk) - v(vdd)/2
  let sa = edge[0,n-2]
  let sb = edge[1,n-1]
  let hit = (sa gt 0) and (sb le 0) and (ta ge 1e-9)
  let at = vecmin((ta + (tb - ta)*sa/(sa - sb + 1 - hit))*hit + 1 - hit)
  if at > 0.5
    echo "no sampling instant in the record"
    quit 1
  end
  let sample = pins
  let after = time gt at
  let stop = length(time) - mean(after)*length(time)
  let start = stop - 1
  if stop >= length(time) or start < 0
    echo "sampling instant outside the record"
    quit 1
  end
  let low = sample[start]
  let high = sample[stop]
  let value = low + (high - low)*(at - time[start])/(time[stop] - time[start])
  let error = 1000*abs(error - value)
  if error > $pedestal
    set pedestal = "$&error"
  end
end

* SNDR
setplot $sinerun
let per = 641/(64*0.95e9)
let held = v(hp) - v(hn)
let samples = vector(64)
let index = 0
while index < 64
  let at = (index + 5)*per + 3.821e-9
  let sample = held
  let after = time gt at
  let stop = length(time) - mean(after)*length(time)
  let start = stop - 1
  if stop >= length(time) or start < 0
    echo "sampling instant outside the record"
    quit 1
  end
  let low = sample[start]
  let high = sample[stop]
  let value = low + (high - low)*(at - time[start])/(time[stop] - time[start])
  let samples[index] = value
  let index = index + 1
end
let bin = vector(64)
let cosine = mean(samples*cos(2*pi*bin/64))*64
let sine = mean(samples*sin(2*pi*bin/64))*64
let signal = 2*(cosine^2 + sine^2)/64
let spread = samples - mean(samples)
let rest = mean(spread*spread)*64 - signal
let sndr = 10*log10(signal/rest)

* PRECHARGE
* the hold nodes against VDD as PRE starts to fall at the end of each precharge after a
* sample, before PREB moves and kicks them through the pfets
let n = length(time)
let ta = time[0,n-2]
let edge = v(pre) - 0.9*v(vdd)
let sa = edge[0,n-2]
let sb = edge[1,n-1]
let hit = (sa gt 0) and (sb le 0) and (ta ge per)
let shortp = abs(v(vdd) - v(hp))
let shortn = abs(v(vdd) - v(hn))
let precharge = 1000*max(vecmax(shortp[1,n-1]*hit), vecmax(shortn[1,n-1]*hit))
if mean(hit) = 0
  echo "no precharge in the record"
  quit 1
end

* STRESS
* every terminal pair of every MOSFET in the core, and every junction to its well
set vworst = 0
set fworst = -10
foreach run $dcruns $steprun $sinerun
  setplot $run
  let vmax = 0
  let vfwd = -10
  foreach pair v(hp)-v(xcore.xsp.gate) v(hp)-v(inp) v(hp)-v(xcore.xsp.well) v(xcore.xsp.gate)-v(inp) v(xcore.xsp.gate)-v(xcore.xsp.well) v(inp)-v(xcore.xsp.well) v(inp)-v(blk) 0-v(inp)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(blk)-v(xcore.xsp.well) 0-v(blk) 0-v(xcore.xsp.well) v(inp)-v(blkb) v(blkb)-v(xcore.xsp.well) v(xcore.xsp.well)-v(bgnd) 0-v(bgnd) 0-v(blkb)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(vdd)-v(xcore.xsp.gate) v(vdd)-v(xcore.xsp.top) v(xcore.xsp.gate)-v(xcore.xsp.top) v(xcore.xsp.bottom)-v(xcore.xsp.ground) 0-v(xcore.xsp.bottom) 0-v(xcore.xsp.ground) v(xcore.xsp.delay)-v(trkb) 0-v(xcore.xsp.delay)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair 0-v(trkb) v(xcore.xsp.delay)-v(vdd) v(trkb)-v(vdd) v(xcore.xsp.ground)-v(xcore.xsp.delay) v(xcore.xsp.ground)-v(vdd) v(xcore.xsp.gate)-v(xcore.xsp.pgate) v(xcore.xsp.pgate)-v(xcore.xsp.top) v(xcore.xsp.pgate)-v(trk)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(xcore.xsp.pgate)-v(vdd) v(trk)-v(vdd) v(xcore.xsp.pgate)-v(xcore.xsp.bottom) 0-v(xcore.xsp.pgate) v(trk)-v(xcore.xsp.bottom) 0-v(trk) v(inp)-v(xcore.xsp.bottom) v(xcore.xsp.gate)-v(xcore.xsp.bottom)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(xcore.xsp.gate)-v(xcore.xsp.guard) v(vdd)-v(xcore.xsp.guard) v(xcore.xsp.guard)-v(trkb) 0-v(xcore.xsp.guard) v(hn)-v(xcore.xsn.gate) v(hn)-v(inn) v(hn)-v(xcore.xsn.well) v(xcore.xsn.gate)-v(inn)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(xcore.xsn.gate)-v(xcore.xsn.well) v(inn)-v(xcore.xsn.well) v(inn)-v(blk) 0-v(inn) v(blk)-v(xcore.xsn.well) 0-v(xcore.xsn.well) v(inn)-v(blkb) v(blkb)-v(xcore.xsn.well)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(xcore.xsn.well)-v(bgnd) v(vdd)-v(xcore.xsn.gate) v(vdd)-v(xcore.xsn.top) v(xcore.xsn.gate)-v(xcore.xsn.top) v(xcore.xsn.bottom)-v(xcore.xsn.ground) 0-v(xcore.xsn.bottom) 0-v(xcore.xsn.ground) v(xcore.xsn.delay)-v(trkb)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair 0-v(xcore.xsn.delay) v(xcore.xsn.delay)-v(vdd) v(xcore.xsn.ground)-v(xcore.xsn.delay) v(xcore.xsn.ground)-v(vdd) v(xcore.xsn.gate)-v(xcore.xsn.pgate) v(xcore.xsn.pgate)-v(xcore.xsn.top) v(xcore.xsn.pgate)-v(trk) v(xcore.xsn.pgate)-v(vdd)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(xcore.xsn.pgate)-v(xcore.xsn.bottom) 0-v(xcore.xsn.pgate) v(trk)-v(xcore.xsn.bottom) v(inn)-v(xcore.xsn.bottom) v(xcore.xsn.gate)-v(xcore.xsn.bottom) v(xcore.xsn.gate)-v(xcore.xsn.guard) v(vdd)-v(xcore.xsn.guard) v(xcore.xsn.guard)-v(trkb)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair 0-v(xcore.xsn.guard) v(hp)-v(preb) v(hp)-v(vdd) v(preb)-v(vdd) v(hn)-v(preb) v(hn)-v(vdd) 0-v(hp) v(hp)-v(inn)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(hp)-v(xcore.xhold.wellp) 0-v(xcore.xhold.wellp) v(inn)-v(xcore.xhold.wellp) v(xcore.xhold.wellp)-v(vdd) 0-v(vdd) 0-v(hn) v(hn)-v(inp) v(hn)-v(xcore.xhold.welln)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair 0-v(xcore.xhold.welln) v(inp)-v(xcore.xhold.welln) v(xcore.xhold.welln)-v(vdd)
    let peak = vecmax(abs($pair))
    if peak > vmax
      let vmax = peak
    end
  end
  foreach pair v(xcore.xsp.well)-v(hp) v(xcore.xsp.well)-v(inp) 0-v(inp) 0-v(xcore.xsp.well) v(vdd)-v(xcore.xsp.top) 0-v(xcore.xsp.bottom) 0-v(xcore.xsp.delay) v(xcore.xsp.delay)-v(vdd)
    let peak = vecmax($pair)
    if peak > vfwd
      let vfwd = peak
    end
  end
  foreach pair 0-v(xcore.xsp.ground) v(xcore.xsp.ground)-v(vdd) v(xcore.xsp.gate)-v(xcore.xsp.top) v(xcore.xsp.pgate)-v(vdd) 0-v(xcore.xsp.pgate) v(xcore.xsp.bottom)-v(inp) v(xcore.xsp.bottom)-v(xcore.xsp.pgate) v(xcore.xsp.guard)-v(xcore.xsp.gate)
    let peak = vecmax($pair)
    if peak > vfwd
      let vfwd = peak
    end
  end
  foreach pair 0-v(xcore.xsp.guard) v(xcore.xsp.guard)-v(vdd) v(xcore.xsn.well)-v(hn) v(xcore.xsn.well)-v(inn) 0-v(inn) 0-v(xcore.xsn.well) v(vdd)-v(xcore.xsn.top) 0-v(xcore.xsn.bottom)
    let peak = vecmax($pair)
    if peak > vfwd
      let vfwd = peak
    end
  end
  foreach pair 0-v(xcore.xsn.delay) v(xcore.xsn.delay)-v(vdd) 0-v(xcore.xsn.ground) v(xcore.xsn.ground)-v(vdd) v(xcore.xsn.gate)-v(xcore.xsn.top) v(xcore.xsn.pgate)-v(vdd) 0-v(xcore.xsn.pgate) v(xcore.xsn.bottom)-v(inn)
    let peak = vecmax($pair)
    if peak > vfwd
      let vfwd = peak
    end
  end
  foreach pair v(xcore.xsn.bottom)-v(xcore.xsn.pgate) v(xcore.xsn.guard)-v(xcore.xsn.gate) 0-v(xcore.xsn.guard) v(xcore.xsn.guard)-v(vdd) v(hp)-v(vdd) v(hn)-v(vdd) v(xcore.xhold.wellp)-v(hp) v(xcore.xhold.wellp)-v(inn)
    let peak = vecmax($pair)
    if peak > vfwd
      let vfwd = peak
    end
  end
  foreach pair 0-v(xcore.xhold.wellp) v(xcore.xhold.welln)-v(hn) v(xcore.xhold.welln)-v(inp) 0-v(xcore.xhold.welln)
    let peak = vecmax($pair)
    if peak > vfwd
      let vfwd = peak
    end
  end
  if vmax > $vworst
    set vworst = "$&vmax"
  end
  if vfwd > $fworst
    set fworst = "$&vfwd"
  end
end

echo "core_sndr_db = $&sndr"
echo "core_vmax_v = $vworst"
echo "core_fwd_v = $fworst"
echo "core_ped_mv = $pedestal"
echo "precharge_mv = $&precharge"
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc

.end
