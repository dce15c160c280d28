grelock cml2cmos in the feedback: duty and missing cycles at 250-370 MHz

* power six converters (s = 0.25); the 300 MHz, 0.8 V one from its own source
vdd vdd 0 {vdd}
vs2 vdd2 0 {vdd}
ven en 0 {vdd}

* drive them at 250, 300 and 370 MHz, 125 mV peak a side about 0.8 and 1.0 V, through the last divider's
* 6.25 kOhm loads
.param amp=0.125 rsrc=6.25k
vp0 srcp0 0 sin(0.8 {amp} 250e6 0 0 0)
vn0 srcn0 0 sin(0.8 {amp} 250e6 0 0 180)
rp0 srcp0 inp0 {rsrc}
rn0 srcn0 inn0 {rsrc}
vp1 srcp1 0 sin(1.0 {amp} 250e6 0 0 0)
vn1 srcn1 0 sin(1.0 {amp} 250e6 0 0 180)
rp1 srcp1 inp1 {rsrc}
rn1 srcn1 inn1 {rsrc}
vp2 srcp2 0 sin(0.8 {amp} 300e6 0 0 0)
vn2 srcn2 0 sin(0.8 {amp} 300e6 0 0 180)
rp2 srcp2 inp2 {rsrc}
rn2 srcn2 inn2 {rsrc}
vp3 srcp3 0 sin(1.0 {amp} 300e6 0 0 0)
vn3 srcn3 0 sin(1.0 {amp} 300e6 0 0 180)
rp3 srcp3 inp3 {rsrc}
rn3 srcn3 inn3 {rsrc}
vp4 srcp4 0 sin(0.8 {amp} 370e6 0 0 0)
vn4 srcn4 0 sin(0.8 {amp} 370e6 0 0 180)
rp4 srcp4 inp4 {rsrc}
rn4 srcn4 inn4 {rsrc}
vp5 srcp5 0 sin(1.0 {amp} 370e6 0 0 0)
vn5 srcn5 0 sin(1.0 {amp} 370e6 0 0 180)
rp5 srcp5 inp5 {rsrc}
rn5 srcn5 inn5 {rsrc}
x0 inp0 inn0 en out0 vdd 0 cml2cmos s=0.25
x1 inp1 inn1 en out1 vdd 0 cml2cmos s=0.25
x2 inp2 inn2 en out2 vdd2 0 cml2cmos s=0.25
x3 inp3 inn3 en out3 vdd 0 cml2cmos s=0.25
x4 inp4 inn4 en out4 vdd 0 cml2cmos s=0.25
x5 inp5 inn5 en out5 vdd 0 cml2cmos s=0.25

* load each with the feedback div4's clock input and 50 um of route
cl0 out0 0 15f
cl1 out1 0 15f
cl2 out2 0 15f
cl3 out3 0 15f
cl4 out4 0 15f
cl5 out5 0 15f

* take both parts of the 300 MHz input currents
bq2 q2 0 v = -i(vp2)*cos(2*pi*300e6*time)
bq3 q3 0 v = -i(vp3)*cos(2*pi*300e6*time)
bi2 i2p 0 v = -i(vp2)*sin(2*pi*300e6*time)
bi3 i3p 0 v = -i(vp3)*sin(2*pi*300e6*time)

.tran 54p 117n
.control
run
let vh = v(vdd)[0]/2
let vs = v(vdd)[0]
compose fr values 250e6 250e6 300e6 300e6 370e6 370e6
let t0 = 20n
let dmin = 100
let dmax = 0
let vlmax = -1
let vhmin = 10
let missing_cycles = 0
foreach k 0 1 2 3 4 5
  let per = 1/fr[$k]
  echo "# converter $k"
  * count rising edges over 24 input periods
  let t1 = t0 + 24*per
  let bh = v(out$k) gt vh
  let npt = length(bh)
  let tt = time[1,npt-1]
  let up = ((bh[1,npt-1] - bh[0,npt-2]) gt 0.5) and (tt ge t0) and (tt lt t1)
  let missing_cycles = missing_cycles + abs(24 - floor(mean(up)*length(up) + 0.5))
  * measure duty and levels cycle by cycle
  let ta = -1
  meas tran ta when v(out$k)=$&vh rise=1 from=$&t0
  repeat 20
    let tf = -1
    let tr = -1
    meas tran tf when v(out$k)=$&vh fall=1 from=$&ta
    meas tran tr when v(out$k)=$&vh rise=1 from=$&tf
    if (ta lt 0) or (tf le ta) or (tr le tf)
      let dmin = 0
      let dmax = 100
      let vlmax = vs
      let vhmin = 0
      break
    end
    meas tran vmn min v(out$k) from=$&ta to=$&tr
    meas tran vmx max v(out$k) from=$&ta to=$&tf
    let d = 100*(tf - ta)/(tr - ta)
    let dmin = (d lt dmin) ? d : dmin
    let dmax = (d gt dmax) ? d : dmax
    let vlmax = (vmn gt vlmax) ? vmn : vlmax
    let vhmin = (vmx lt vhmin) ? vmx : vhmin
    let ta = tr
  end
end
let duty_pct_min = dmin
let duty_pct_max = dmax
let vlow_pct = 100*vlmax/vs
let vhigh_pct = 100*vhmin/vs
echo duty_pct_min = $&duty_pct_min
echo duty_pct_max = $&duty_pct_max
echo vlow_pct = $&vlow_pct
echo vhigh_pct = $&vhigh_pct
echo missing_cycles = $&missing_cycles
* check each sg13_lv terminal pair of every converter, and each npn's Vce
let win = time ge t0
let mos_stress_v = 0
foreach k 0 1 2 3 4 5
  let sv = maximum(abs(v(out{$k}))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(vs - v(out{$k}))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  foreach nd ns enb g2p g2n a2p a2n a3p a3n a4
    let sv = maximum(abs(v(x{$k}.{$nd}))*win)
    let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  end
  foreach nd ns enb g2p g2n a3n a4
    let sv = maximum(abs(vs - v(x{$k}.{$nd}))*win)
    let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  end
  * stages 2 and 3 run from the converter's filtered rail vi
  foreach nd g2p g2n a2p a2n a3p a3n
    let sv = maximum(abs(v(x{$k}.vi) - v(x{$k}.{$nd}))*win)
    let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  end
  let sv = maximum(abs(v(x{$k}.ns) - v(x{$k}.enb))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.g2p) - v(x{$k}.a2p))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.g2n) - v(x{$k}.a2n))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.g2p) - v(en))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.g2n) - v(x{$k}.enb))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.enb) - v(en))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.a3p) - v(x{$k}.a2p))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.a3n) - v(x{$k}.a2n))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.a3n) - v(x{$k}.a3p))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(x{$k}.a4) - v(x{$k}.a3n))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(out{$k}) - v(x{$k}.a4))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
end
let vce_max_v = 0
foreach nd x0.c1p x1.c1p x2.c1p x3.c1p x4.c1p x5.c1p x0.c1n x1.c1n x2.c1n x3.c1n x4.c1n x5.c1n x0.nr x1.nr x2.nr x3.nr x4.nr x5.nr
  let a = maximum(v($nd)*win)
  let vce_max_v = (a gt vce_max_v) ? a : vce_max_v
end
let m1 = 1.32 - mos_stress_v
let m2 = 1.6 - vce_max_v
let stress_margin_v = (m1 lt m2) ? m1 : m2
echo mos_stress_v = $&mos_stress_v
echo vce_max_v = $&vce_max_v
echo stress_margin_v = $&stress_margin_v
* supply current of one converter, and the input capacitance at 300 MHz
let t1 = t0 + 24/300e6
meas tran i2 avg i(vs2) from=$&t0 to=$&t1
let i_vdd_ma = -1000*i2
meas tran q2a avg v(q2) from=$&t0 to=$&t1
meas tran q3a avg v(q3) from=$&t0 to=$&t1
meas tran p2a avg v(i2p) from=$&t0 to=$&t1
meas tran p3a avg v(i3p) from=$&t0 to=$&t1
* the source's resistance is real, so the input's capacitance is (G^2 + B^2)/(w B) of the source's admittance
let b2 = 2*q2a/0.125
let g2 = 2*p2a/0.125
let b3 = 2*q3a/0.125
let g3 = 2*p3a/0.125
let c2 = (g2*g2 + b2*b2)/(2*pi*300e6*b2)
let c3 = (g3*g3 + b3*b3)/(2*pi*300e6*b3)
let cin_ff = 1e15*((c2 gt c3) ? c2 : c3)
echo i_vdd_ma = $&i_vdd_ma
echo cin_ff = $&cin_ff
.endc
.end
