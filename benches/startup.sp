* BILT reference start-up and buffer recovery from either rail

.param rampfrom=0 clampat=0 biason=0

* SUPPLY
* The ramp starts at rampfrom x vdd, so the recovery runs reuse the deck at a steady supply.
vsup vsrc 0 dc {vdd} pwl(0 {rampfrom*vdd} 1u {vdd})
rsup vsrc vdd 0.5
vref vdd vddref dc 0 ; senses the reference current

* BIAS AND BUFFER IN UNITY-GAIN DIFFERENCE FEEDBACK
xbias nb pb vddref 0 bilt_bias
xdut ap an outp outn outp outn vcm pre preb nb pb vdd 0 bilt_fdda

* HOLD STATE
* The clock is stopped in hold. Resistive copies of the A dividers in their ratio give the
* divider nodes their hold levels from the supply ramp on, and 1 Mohm settles them within
* 0.2 us.
vpre pre 0 0
rpreb vdd preb 1k
rnap1 ap xdut.nap 1meg
rnap2 xdut.nap vdd 1meg
rnan1 an xdut.nan 1meg
rnan2 xdut.nan vdd 1meg
rpap1 ap xdut.pap 1meg
rpap2 xdut.pap 0 500k
rpan1 an xdut.pan 1meg
rpan2 xdut.pan 0 500k

* STATIC INPUTS
vcms cms 0 {vdd/2}
rap cms ap 100
ran cms an 100
chp ap 0 0.75p ; hold capacitor estimate
chn an 0 0.75p ; hold capacitor estimate
rvcm cms vcm 100k
cvcm vcm 0 2.5p ; low-pass capacitor estimate

* LOADS
clp outp 0 0.5p
cln outn 0 0.5p

* RUNNING STATE AND OUTPUT CLAMP
* The ramp run takes uic, so every node starts at zero. Without uic the .ic holds
* the outputs at a rail through the operating point and frees them at zero time.
* The reference only gets a nodeset toward its running state: held at these
* rough levels, it would start the replica and the filtered biases up to 0.3 V
* off, and their microsecond settling would pass for the buffer's.
.nodeset v(nb)={biason*0.82} v(pb)={biason*(vdd-1.2)}
.ic v(outp)={clampat*vdd} v(outn)={clampat*vdd}

.control
set noaskquit
let failed = 0

* SUPPLY RAMP FROM ZERO
tran 2n 6u uic
let iref = i(vref)
let late = time gt 5.5u
let ifinal = mean(iref*late)/mean(late)
let outside = abs(iref-ifinal) gt (0.05*abs(ifinal))
let settle_us = vecmax(outside*time)/1u
set spl = $curplot

* INTENDED RUNNING CURRENT
* The zero-current state is also stable, so the ramp result is compared with
* the current reached from a forced running state at a steady supply.
alterparam rampfrom = 1
alterparam biason = 1
alterparam clampat = 0.5
reset
tran 1n 200n
let late = time gt 150n
let irun = mean(i(vref)*late)/mean(late)
let ref_ratio = {$spl}.ifinal/irun
if (ref_ratio < 0.9) | (ref_ratio > 1.1)
  let failed = 1
end
set rpl = $curplot

* RELEASE FROM BOTH OUTPUTS AT VDD
* Without uic the .ic holds the outputs during the operating point and frees them at zero time.
alterparam clampat = 1
reset
tran 20p 1500n
let cm = (v(outp)+v(outn))/2-v(vcm)
let off = abs(cm) gt 0.01
let recover_high_ns = vecmax(off*time)/1n
if off[length(off)-1] > 0
  let failed = 1
end
set hpl = $curplot

* RELEASE FROM BOTH OUTPUTS AT VSS
alterparam clampat = 0
reset
tran 20p 1500n
let cm = (v(outp)+v(outn))/2-v(vcm)
let off = abs(cm) gt 0.01
let recover_low_ns = vecmax(off*time)/1n
if off[length(off)-1] > 0
  let failed = 1
end

shell sh $ROOT/benches/cputime.sh cpu_s.txt
if failed = 0
  let ref_ratio = {$rpl}.ref_ratio
  let settle_us = {$spl}.settle_us
  let recover_ns = {$hpl}.recover_high_ns
  print ref_ratio
  print settle_us
  print recover_ns
  let recover_ns = recover_low_ns
  print recover_ns
else
  let ratio_seen = {$rpl}.ref_ratio
  let high_seen = {$hpl}.recover_high_ns
  echo "ERROR: reference off its running state or buffer not recovered (reference ratio $&ratio_seen, last excursion from VDD at $&high_seen ns, from VSS at $&recover_low_ns ns)"
  quit 1
end
.endc
.end
