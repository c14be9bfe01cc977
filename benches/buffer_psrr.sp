BILT buffer supply rejection in hold: buffer and bias alone, 10 mV at 10 MHz on VDD

.param level=0

* SUPPLY
vsup vsrc 0 sin({vdd} 10m 10meg 0 0 0)
rsup vsrc vdd 0.5

* BIAS AND BUFFER IN UNITY-GAIN DIFFERENCE FEEDBACK
xbias nb pb vdd 0 bilt_bias
xdut hp hn outp outn outp outn vcm pre preb nb pb vdd 0 bilt_fdda

* PHASES
* One precharge, one track and then a hold that lasts to the end of the run.
vpre prei 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vpreb prebi 0 pwl(0 0 2n 0 2.1n {vdd})
rpre prei pre 50
rpreb prebi preb 50
vtrk trk 0 pwl(0 1 4n 1 4.1n 0)

* HOLD NODES
* Each hold node is precharged to VDD, then tracks its level behind the switch resistance,
* and is left on its hold capacitor.
vhp hps 0 pwl(0 {vdd} 2.2n {vdd} 2.3n {vdd/2+level/2})
vhn hns 0 pwl(0 {vdd} 2.2n {vdd} 2.3n {vdd/2-level/2})
shp hps hp trk 0 hold
shn hns hn trk 0 hold
.model hold sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
chp hp 0 0.75p ; hold capacitor
chn hn 0 0.75p ; hold capacitor

* VCM FROM THE CENTRE TAP
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 100k
cvcm vcm 0 2.5p

* LOADS
clp outp 0 0.5p
cln outn 0 0.5p

.control
set noaskquit
save v(vdd) v(outp) v(outn) v(hp) v(hn)
tran 50p 330n 0 50p

* TONE FIT
* Three ripple periods after 30 ns of hold, on an even grid. A line is taken out first,
* because the divider nodes drift slowly through their reset switches' leakage.
linearize v(vdd) v(outp) v(outn)
let t = time
let keep = (t ge 30n) & (t lt 330n)
let share = mean(keep)
let tmean = mean(t*keep)/share
let w = 2*pi*10e6

let y = v(vdd)
let ymean = mean(y*keep)/share
let slope = mean((t-tmean)*(y-ymean)*keep)/mean((t-tmean)^2*keep)
let r = (y - ymean - slope*(t-tmean))*keep
let ca = 2*mean(r*cos(w*t))/share
let sa = 2*mean(r*sin(w*t))/share
let ripple = sqrt(ca^2+sa^2)

let y = v(outp)-v(outn)
let ymean = mean(y*keep)/share
let slope = mean((t-tmean)*(y-ymean)*keep)/mean((t-tmean)^2*keep)
let r = (y - ymean - slope*(t-tmean))*keep
let ca = 2*mean(r*cos(w*t))/share
let sa = 2*mean(r*sin(w*t))/share
let output = sqrt(ca^2+sa^2)

let psrr_db = 20*log10(ripple/output)
let ripple_mv = 1000*ripple
let drift_mv_us = 1000*slope/1e6
print psrr_db
print ripple_mv
print drift_mv_us
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
