grelock cml2cmos as clk_out: duty, levels and missing cycles into 50 fF

* power four converters, each from its own source
vdd vdd 0 {vdd}
ven en 0 {vdd}
vs0 vdd0 0 {vdd}
vs1 vdd1 0 {vdd}
vs2 vdd2 0 {vdd}
vs3 vdd3 0 {vdd}

* drive them at 4.8, 5.0 and 5.6 GHz, 150 mV peak a side about 1.1 V, through the oscillator's buffer taps
* (400 Ohm: the 360 Ohm level shift and the follower)
.param amp=0.15 cm=1.1 rsrc=400
vp0 srcp0 0 sin({cm} {amp} 4.8e9 0 0 0)
rp0 srcp0 inp0 {rsrc}
vn0 srcn0 0 sin({cm} {amp} 4.8e9 0 0 180)
rn0 srcn0 inn0 {rsrc}
vp1 srcp1 0 sin({cm} {amp} 5.0e9 0 0 0)
rp1 srcp1 inp1 {rsrc}
vn1 srcn1 0 sin({cm} {amp} 5.0e9 0 0 180)
rn1 srcn1 inn1 {rsrc}
vp2 srcp2 0 sin({cm} {amp} 5.6e9 0 0 0)
rp2 srcp2 inp2 {rsrc}
vn2 srcn2 0 sin({cm} {amp} 5.6e9 0 0 180)
rn2 srcn2 inn2 {rsrc}
x0 inp0 inn0 en out0 vdd0 0 cml2cmos s=1
x1 inp1 inn1 en out1 vdd1 0 cml2cmos s=1
x2 inp2 inn2 en out2 vdd2 0 cml2cmos s=1
cl0 out0 0 50f
cl1 out1 0 50f
cl2 out2 0 50f

* a fourth at 5.0 GHz with 350 mV a side, above the buffer's largest swing, for the stress check only
vp3 srcp3 0 sin({cm} 0.35 5.0e9 0 0 0)
rp3 srcp3 inp3 {rsrc}
vn3 srcn3 0 sin({cm} 0.35 5.0e9 0 0 180)
rn3 srcn3 inn3 {rsrc}
x3 inp3 inn3 en out3 vdd3 0 cml2cmos s=1
cl3 out3 0 50f

.tran 3.4p 13.3n
.control
run
let vh = v(vdd)[0]/2
let vs = v(vdd)[0]
compose fr values 4.8e9 5.0e9 5.6e9
let t0 = 8n
let vce_max_v = 0
foreach k 0 1 2
  let per = 1/fr[$k]
  let fm = fr[$k]/1e6
  echo "# converter $k at $&fm MHz"
  * count rising edges over 24 input periods
  let t1 = t0 + 24*per
  let bh = v(out$k) gt vh
  let npt = length(bh)
  let tt = time[1,npt-1]
  let up = ((bh[1,npt-1] - bh[0,npt-2]) gt 0.5) and (tt ge t0) and (tt lt t1)
  let missing = abs(24 - floor(mean(up)*length(up) + 0.5))
  * measure duty and levels cycle by cycle
  let dmin = 100
  let dmax = 0
  let vlmax = -1
  let vhmin = 10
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
  let vlow_pct = 100*vlmax/vs
  let vhigh_pct = 100*vhmin/vs
  echo duty_min_pct_$&fm = $&dmin
  echo duty_max_pct_$&fm = $&dmax
  echo vlow_pct_$&fm = $&vlow_pct
  echo vhigh_pct_$&fm = $&vhigh_pct
  echo missing_cycles_$&fm = $&missing
end
* check each sg13_lv terminal pair and each npn's Vce; stages 2 and 3 run from the filtered rail vi
let win = time ge t0
let mos_stress_v = 0
foreach k 0 1 2 3
  let sv = maximum(abs(v(out{$k}))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  let sv = maximum(abs(v(vdd{$k}) - v(out{$k}))*win)
  let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  foreach nd ns enb g2p g2n a2p a2n a3p a3n a4
    let sv = maximum(abs(v(x{$k}.{$nd}))*win)
    let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  end
  foreach nd ns enb g2p g2n a3n a4
    let sv = maximum(abs(v(vdd{$k}) - v(x{$k}.{$nd}))*win)
    let mos_stress_v = (sv gt mos_stress_v) ? sv : mos_stress_v
  end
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
  let sv = maximum(abs(v(x{$k}.g2n) - v(x{$k}.enb))*win)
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
  foreach nd c1p c1n nr
    let a = maximum(v(x{$k}.{$nd})*win)
    let vce_max_v = (a gt vce_max_v) ? a : vce_max_v
  end
end
meas tran ib avg i(vs1) from=8n to=13.3n
let i_vdd_ma = -1000*ib
let m1 = 1.32 - mos_stress_v
let m2 = 1.6 - vce_max_v
let stress_margin_v = (m1 lt m2) ? m1 : m2
echo i_vdd_ma = $&i_vdd_ma
echo mos_stress_v = $&mos_stress_v
echo vce_max_v = $&vce_max_v
echo stress_margin_v = $&stress_margin_v
.endc
.end
