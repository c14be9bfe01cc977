* BILT buffer static transfer and port transconductance over +-0.8 V, in hold

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* BIAS AND BUFFER IN UNITY-GAIN DIFFERENCE FEEDBACK
xbias nb pb vdd 0 bilt_bias
xdut ap an outp outn outp outn vcm pre preb nb pb vdd 0 bilt_fdda
vpre pre 0 0
vpreb preb 0 {vdd}

* DIFFERENTIAL INPUT AROUND VDD/2
vcms cms 0 {vdd/2}
vap aps cms dc 0
ean ans cms aps cms -1
rap aps ap 100
ran ans an 100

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
rvcm cms vcm 100k
cvcm vcm 0 2.5p

* LOADS
clp outp 0 0.5p
cln outn 0 0.5p

.save v(ap) v(an) v(outp) v(outn)
.save @m.xdut.xmnap.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmnan.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmpap.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpan.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmnbp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmnbn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmpbp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpbn.msky130_fd_pr__pfet_01v8[id]

.control
set noaskquit
dc vap -0.4 0.4 0.01

* STATIC ERROR
* The gain is taken out first: a ratio error of the dividers is linear and costs no SNDR.
let vin = v(ap)-v(an)
let vout = v(outp)-v(outn)
let last = length(vin) - 1
let mid = length(vin)/2 - 0.5
let gain = (vout[last]-vout[0])/(vin[last]-vin[0])
let static_error_pct = 100*vecmax(abs(vout-vout[mid]-gain*vin))/1.6
let gain_error_pct = 100*(gain-1)

* PORT TRANSCONDUCTANCE
* Each pair's current that pulls its side's Miller node down, less the same for the other side.
let ga = @m.xdut.xmnap.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmnan.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmpap.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpan.msky130_fd_pr__pfet_01v8[id]
let gb = @m.xdut.xmnbp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmnbn.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmpbp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpbn.msky130_fd_pr__pfet_01v8[id]
let gma = deriv(ga)/deriv(vin)
let gmb = deriv(gb)/deriv(vout)
let floora = vecmin(gma)/gma[mid]
let floorb = vecmin(gmb)/gmb[mid]
let gm_floor = floora
if floorb < floora
  let gm_floor = floorb
end

if (gma[mid] > 0) & (gmb[mid] > 0)
  print static_error_pct
  print gain_error_pct
  print gm_floor
else
  echo "ERROR: port transconductance not positive at zero"
  quit 1
end
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
