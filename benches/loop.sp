* BILT buffer loop gain by double injection, DM and CM, in hold at three input levels

.param dap=0 vzd=0 vzc=0 izd=0 izc=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* BIAS AND BUFFER IN HOLD
xbias nb pb vdd 0 bilt_bias
xdut ap an bp bn outp outn vcm pre preb nb pb vdd 0 bilt_fdda
vpre pre 0 0
vpreb preb 0 {vdd}

* HOLD NODES
* Each hold node is a DC level behind the sampling switch, with its hold capacitor.
vap aps 0 {vdd/2+dap/2}
van ans 0 {vdd/2-dap/2}
rap aps ap 100
ran ans an 100
chp ap 0 0.75p ; hold capacitor estimate
chn an 0 0.75p ; hold capacitor estimate

* HOLD-PHASE LEVEL OF THE A DIVIDERS
* The capacitive dividers have no DC path in hold, so resistive copies in the same ratio set
* their operating point. 100 Mohm keeps the off reset switches' leakage below 1 mV.
rnap1 ap xdut.nap 100meg
rnap2 xdut.nap vdd 100meg
rnan1 an xdut.nan 100meg
rnan2 xdut.nan vdd 100meg
rpap1 ap xdut.pap 100meg
rpap2 xdut.pap 0 50meg
rpan1 an xdut.pan 100meg
rpan2 xdut.pan 0 50meg

* VCM FROM THE CENTRE TAP
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 100k
cvcm vcm 0 2.5p ; low-pass capacitor estimate

* LOADS
clp outp 0 0.5p
cln outn 0 0.5p

* LOOP BREAK
* Series voltage sources and shunt current sources at the B port, each
* driven in turn, in DM (opposite signs) or CM (same sign).
vzp bp outp dc 0 ac {vzd+vzc}
vzn bn outn dc 0 ac {vzc-vzd}
izp 0 bp dc 0 ac {izd+izc}
izn 0 bn dc 0 ac {izc-izd}

.control
set noaskquit
let failed = 0
set lowest = 1000
set atzero = 0
foreach level 0 0.8 -0.8
  alterparam dap = $level

  * DM voltage injection
  * The crossing is taken as the first fall through 0 dB, interpolated
  * between points, because the loop gain falls monotonically here.
  alterparam vzd = 0.5
  alterparam vzc = 0
  alterparam izd = 0
  alterparam izc = 0
  reset
  ac dec 20 10 1e10
  let tv = -(v(outp)-v(outn))/(v(bp)-v(bn))
  set pv = $curplot

  * DM current injection
  alterparam vzd = 0
  alterparam izd = 0.5
  reset
  ac dec 20 10 1e10
  let io = -i(vzp)+i(vzn)
  let ti = -io/(io+1)
  let tv = {$pv}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let above = floor(mean(tdb gt 0)*length(tdb)+0.5)
  let last = length(tdb) - 1
  let ugb = -1
  let ph = 0
  if (above > 0) & (above < last)
    let k = above
    let w = tdb[k-1]/(tdb[k-1]-tdb[k])
    let ugb = real(frequency[k-1]) + w*(real(frequency[k])-real(frequency[k-1]))
    let ph = tph[k-1] + w*(tph[k]-tph[k-1])
  else
    let failed = 1
  end
  let pm_dm_deg = 180+ph
  let ugb_mhz = ugb/1e6
  let dc_db = tdb[0]
  set dm = $curplot

  * CM voltage injection
  alterparam izd = 0
  alterparam vzc = 0.5
  reset
  ac dec 20 10 1e10
  let tv = -(v(outp)+v(outn))/(v(bp)+v(bn))
  set pv = $curplot

  * CM current injection
  alterparam vzc = 0
  alterparam izc = 0.5
  reset
  ac dec 20 10 1e10
  let io = -i(vzp)-i(vzn)
  let ti = -io/(io+1)
  let tv = {$pv}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let above = floor(mean(tdb gt 0)*length(tdb)+0.5)
  let last = length(tdb) - 1
  let ugb = -1
  let ph = 0
  if (above > 0) & (above < last)
    let k = above
    let w = tdb[k-1]/(tdb[k-1]-tdb[k])
    let ugb = real(frequency[k-1]) + w*(real(frequency[k])-real(frequency[k-1]))
    let ph = tph[k-1] + w*(tph[k]-tph[k-1])
  else
    let failed = 1
  end
  let pm_cm_deg = 180+ph
  alterparam izc = 0

  if failed = 0
    let pm_dm_deg = {$dm}.pm_dm_deg
    let ugb_mhz = {$dm}.ugb_mhz
    let level_gain_db = {$dm}.dc_db
    print pm_dm_deg
    print pm_cm_deg
    print ugb_mhz
    if level_gain_db < $lowest
      set lowest = "$&level_gain_db"
    end
    if $level = 0
      set atzero = "$&level_gain_db"
    end
  end
end
if failed = 1
  echo "ERROR: loop gain never crossed 0 dB"
  quit 1
end
echo "gain_db = $lowest"
echo "gain_zero_db = $atzero"
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
