grelock cml2cmos as clk_out: duty, levels and missing cycles into 50 fF, from the oscillator's buffer

* power four converters, each from its own source
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ven en 0 {vdd}
vs0 vdd0 0 {vdd}
vs1 vdd1 0 {vdd}
vs2 vdd2 0 {vdd}
vs3 vdd3 0 {vdd}

* bias the buffers' sinks from a copy of the oscillator's reference diode
xrref vcc vbt 0 rppd w=0.5u l=16.5u       ; 8.6 kOhm from vcc: vbt as the oscillator's at slow, 10 to 25 mV low elsewhere
xqref vbt vbt eref 0 npn13G2v Nx=1
xreref eref 0 0 rppd w=0.5u l=1.8u
xcref vbt 0 cap_cmim w=20u l=20u

* drive each buffer as the tank does, a side: fundamental and second harmonic (share h, phase p) about the centre
* tap, through the tank's own resistance. The buffer's inputs then carry the least swing of the four corners in the
* osc bench (slow; at 5.6 GHz fast, the only corner that gets there); the sources sit 2% lower, because the buffer's
* input adds that much.
.param tcm=1.71 rtank=200
.param a0=0.281 h0=0.082 p0=167
.param a1=0.312 h1=0.087 p1=167
.param a2=0.412 h2=0.095 p2=285
vp0 sp0 0 sin({tcm} {a0} 4.8e9 0 0 0)
vq0 hp0 sp0 sin(0 {a0*h0} 9.6e9 0 0 {p0})
rp0 hp0 tp0 {rtank}
vn0 sn0 0 sin({tcm} {a0} 4.8e9 0 0 180)
vm0 hn0 sn0 sin(0 {a0*h0} 9.6e9 0 0 {p0})
rn0 hn0 tn0 {rtank}
vp1 sp1 0 sin({tcm} {a1} 5.0e9 0 0 0)
vq1 hp1 sp1 sin(0 {a1*h1} 10e9 0 0 {p1})
rp1 hp1 tp1 {rtank}
vn1 sn1 0 sin({tcm} {a1} 5.0e9 0 0 180)
vm1 hn1 sn1 sin(0 {a1*h1} 10e9 0 0 {p1})
rn1 hn1 tn1 {rtank}
vp2 sp2 0 sin({tcm} {a2} 5.6e9 0 0 0)
vq2 hp2 sp2 sin(0 {a2*h2} 11.2e9 0 0 {p2})
rp2 hp2 tp2 {rtank}
vn2 sn2 0 sin({tcm} {a2} 5.6e9 0 0 180)
vm2 hn2 sn2 sin(0 {a2*h2} 11.2e9 0 0 {p2})
rn2 hn2 tn2 {rtank}

* buffer and convert; 40 fF on each follower output stands for the first divider, as in the osc bench
xb0 tp0 tn0 vbt op0 on0 inp0 inn0 vcc 0 vco_buf
xb1 tp1 tn1 vbt op1 on1 inp1 inn1 vcc 0 vco_buf
xb2 tp2 tn2 vbt op2 on2 inp2 inn2 vcc 0 vco_buf
cop0 op0 0 40f
con0 on0 0 40f
cop1 op1 0 40f
con1 on1 0 40f
cop2 op2 0 40f
con2 on2 0 40f
x0 inp0 inn0 en out0 vdd0 0 cml2cmos s=1
x1 inp1 inn1 en out1 vdd1 0 cml2cmos s=1
x2 inp2 inn2 en out2 vdd2 0 cml2cmos s=1
cl0 out0 0 50f
cl1 out1 0 50f
cl2 out2 0 50f

* a fourth at 5.0 GHz from a 0.55 V tank, above its largest swing at any corner (0.46 V), for the stress check only
vp3 sp3 0 sin({tcm} 0.55 5.0e9 0 0 0)
vq3 hp3 sp3 sin(0 {0.55*h1} 10e9 0 0 {p1})
rp3 hp3 tp3 {rtank}
vn3 sn3 0 sin({tcm} 0.55 5.0e9 0 0 180)
vm3 hn3 sn3 sin(0 {0.55*h1} 10e9 0 0 {p1})
rn3 hn3 tn3 {rtank}
xb3 tp3 tn3 vbt op3 on3 inp3 inn3 vcc 0 vco_buf
cop3 op3 0 40f
con3 on3 0 40f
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
