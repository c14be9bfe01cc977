* BILT buffer static transfer and port transconductance over +-0.8 V

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* BIAS AND BUFFER IN UNITY-GAIN DIFFERENCE FEEDBACK
xbias nb pb vdd 0 bilt_bias
xdut ap an outp outn outp outn vcm nb pb vdd 0 bilt_fdda

* DIFFERENTIAL INPUT AROUND VDD/2
vcms cms 0 {vdd/2}
vap aps cms dc 0
ean ans cms aps cms -1
rap aps ap 100
ran ans an 100

* VCM FROM THE CENTRE TAP
rvcm cms vcm 20k
cvcm vcm 0 10p ; low-pass capacitor estimate

* LOADS
clp outp 0 0.5p
cln outn 0 0.5p

.save v(ap) v(an) v(outp) v(outn)
.save @m.xdut.xcap.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcap.xmp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcan.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcan.xmp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcbp.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcbp.xmp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcbn.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcbn.xmp.msky130_fd_pr__pfet_01v8[id]

.control
set noaskquit
dc vap -0.4 0.4 0.01

* STATIC ERROR
let vin = v(ap)-v(an)
let vout = v(outp)-v(outn)
let static_error_pct = 100*vecmax(abs(vout-vin))/1.6

* PORT TRANSCONDUCTANCE
* Each cell draws its nfet current less its pfet current from its side.
let ga = @m.xdut.xcap.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcap.xmp.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xcan.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcan.xmp.msky130_fd_pr__pfet_01v8[id]
let gb = @m.xdut.xcbp.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcbp.xmp.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xcbn.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcbn.xmp.msky130_fd_pr__pfet_01v8[id]
let gma = deriv(ga)/deriv(vin)
let gmb = deriv(gb)/deriv(vout)
let mid = length(vin)/2 - 0.5
let floora = vecmin(gma)/gma[mid]
let floorb = vecmin(gmb)/gmb[mid]
let gm_floor = floora
if floorb < floora
  let gm_floor = floorb
end

if (gma[mid] > 0) & (gmb[mid] > 0)
  print static_error_pct
  print gm_floor
else
  echo "ERROR: port transconductance not positive at zero"
  quit 1
end
shell sh $ROOT/benches/cputime.sh cpu_s.txt
.endc
.end
