* c2c_fb bench: cml2cmos in the feedback use (s = 0.25) at 250, 300 and 370 MHz, 250 mV peak-to-peak a side
* (125 mV peak), common mode 0.8 and 1.0 V (the last div2_cml's range), output into the feedback div4's clock input
* (about 5 fF) plus a 50 um route (10 fF).
* The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the cml2cmos cell.
* Six converters side by side on one supply; window: 24 periods from 20 ns (bias settled). Prints per case
* duty_pct_min/max_* and missing_cycles_*, and overall duty_pct_min/max, vlow_max_v, vhigh_min_v, missing_cycles,
* i_vdd_ma (one converter: the 300 MHz, 0.8 V case has its own supply), stress figures as in the clkout bench, and
* cin_ff: input capacitance of in_p at 300 MHz = (quadrature part of the fundamental of the input current) / (w A),
* from the transient with the full input signal, the larger of the two 300 MHz cases.
.param amp=0.125
vdd vdd 0 {vdd}
ven en 0 {vdd}
vip0 inp0 0 sin(0.8 {amp} 2.5e+08 0 0 0)
vin0 inn0 0 sin(0.8 {amp} 2.5e+08 0 0 180)
x0 inp0 inn0 en out0 vdd 0 cml2cmos s=0.25
cl0 out0 0 15f
vip1 inp1 0 sin(1.0 {amp} 2.5e+08 0 0 0)
vin1 inn1 0 sin(1.0 {amp} 2.5e+08 0 0 180)
x1 inp1 inn1 en out1 vdd 0 cml2cmos s=0.25
cl1 out1 0 15f
vip2 inp2 0 sin(0.8 {amp} 3e+08 0 0 0)
vin2 inn2 0 sin(0.8 {amp} 3e+08 0 0 180)
x2 inp2 inn2 en out2 vdd2 0 cml2cmos s=0.25
cl2 out2 0 15f
vs2 vdd2 0 {vdd}
vip3 inp3 0 sin(1.0 {amp} 3e+08 0 0 0)
vin3 inn3 0 sin(1.0 {amp} 3e+08 0 0 180)
x3 inp3 inn3 en out3 vdd 0 cml2cmos s=0.25
cl3 out3 0 15f
vip4 inp4 0 sin(0.8 {amp} 3.7e+08 0 0 0)
vin4 inn4 0 sin(0.8 {amp} 3.7e+08 0 0 180)
x4 inp4 inn4 en out4 vdd 0 cml2cmos s=0.25
cl4 out4 0 15f
vip5 inp5 0 sin(1.0 {amp} 3.7e+08 0 0 0)
vin5 inn5 0 sin(1.0 {amp} 3.7e+08 0 0 180)
x5 inp5 inn5 en out5 vdd 0 cml2cmos s=0.25
cl5 out5 0 15f
.tran 5.4054e-11 1.1700e-07
.control
run
let vh = v(vdd)[0]/2
let dmin = 100
let dmax = 0
let vlmax = -1
let vhmin = 10
let missing_cycles = 0
* ---- 250_cm0p8: out0 at 0.25 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 4.000000e-09
let t0 = 2.000000e-08
let t1 = t0 + 24*per
let bh = v(out0) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let nmiss = abs(24 - nrise)
let missing_cycles = missing_cycles + nmiss
let tr0 = -1
meas tran tr0 when v(out0)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(out0)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(out0)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(out0) from=$&ta to=$&tr1
  meas tran vmx max v(out0) from=$&ta to=$&tf1
  if (ta lt 0) or (tf1 le ta) or (tr1 le tf1)
*   a cycle without both edges: a failed measurement is a failing figure, never a pass
    let fdmin = 0
    let fdmax = 100
    let fvlmax = vh*2
    let fvhmin = 0
    break
  end
  let d = 100*(tf1-ta)/(tr1-ta)
  if d lt fdmin
    let fdmin = d
  end
  if d gt fdmax
    let fdmax = d
  end
  if vmn gt fvlmax
    let fvlmax = vmn
  end
  if vmx lt fvhmin
    let fvhmin = vmx
  end
  let ta = tr1
end
echo duty_pct_min_250_cm0p8 = $&fdmin
echo duty_pct_max_250_cm0p8 = $&fdmax
echo missing_cycles_250_cm0p8 = $&nmiss
if fdmin lt dmin
  let dmin = fdmin
end
if fdmax gt dmax
  let dmax = fdmax
end
if fvlmax gt vlmax
  let vlmax = fvlmax
end
if fvhmin lt vhmin
  let vhmin = fvhmin
end
* ---- 250_cm1p0: out1 at 0.25 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 4.000000e-09
let t0 = 2.000000e-08
let t1 = t0 + 24*per
let bh = v(out1) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let nmiss = abs(24 - nrise)
let missing_cycles = missing_cycles + nmiss
let tr0 = -1
meas tran tr0 when v(out1)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(out1)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(out1)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(out1) from=$&ta to=$&tr1
  meas tran vmx max v(out1) from=$&ta to=$&tf1
  if (ta lt 0) or (tf1 le ta) or (tr1 le tf1)
*   a cycle without both edges: a failed measurement is a failing figure, never a pass
    let fdmin = 0
    let fdmax = 100
    let fvlmax = vh*2
    let fvhmin = 0
    break
  end
  let d = 100*(tf1-ta)/(tr1-ta)
  if d lt fdmin
    let fdmin = d
  end
  if d gt fdmax
    let fdmax = d
  end
  if vmn gt fvlmax
    let fvlmax = vmn
  end
  if vmx lt fvhmin
    let fvhmin = vmx
  end
  let ta = tr1
end
echo duty_pct_min_250_cm1p0 = $&fdmin
echo duty_pct_max_250_cm1p0 = $&fdmax
echo missing_cycles_250_cm1p0 = $&nmiss
if fdmin lt dmin
  let dmin = fdmin
end
if fdmax gt dmax
  let dmax = fdmax
end
if fvlmax gt vlmax
  let vlmax = fvlmax
end
if fvhmin lt vhmin
  let vhmin = fvhmin
end
* ---- 300_cm0p8: out2 at 0.3 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 3.333333e-09
let t0 = 2.000000e-08
let t1 = t0 + 24*per
let bh = v(out2) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let nmiss = abs(24 - nrise)
let missing_cycles = missing_cycles + nmiss
let tr0 = -1
meas tran tr0 when v(out2)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(out2)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(out2)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(out2) from=$&ta to=$&tr1
  meas tran vmx max v(out2) from=$&ta to=$&tf1
  if (ta lt 0) or (tf1 le ta) or (tr1 le tf1)
*   a cycle without both edges: a failed measurement is a failing figure, never a pass
    let fdmin = 0
    let fdmax = 100
    let fvlmax = vh*2
    let fvhmin = 0
    break
  end
  let d = 100*(tf1-ta)/(tr1-ta)
  if d lt fdmin
    let fdmin = d
  end
  if d gt fdmax
    let fdmax = d
  end
  if vmn gt fvlmax
    let fvlmax = vmn
  end
  if vmx lt fvhmin
    let fvhmin = vmx
  end
  let ta = tr1
end
echo duty_pct_min_300_cm0p8 = $&fdmin
echo duty_pct_max_300_cm0p8 = $&fdmax
echo missing_cycles_300_cm0p8 = $&nmiss
if fdmin lt dmin
  let dmin = fdmin
end
if fdmax gt dmax
  let dmax = fdmax
end
if fvlmax gt vlmax
  let vlmax = fvlmax
end
if fvhmin lt vhmin
  let vhmin = fvhmin
end
* ---- 300_cm1p0: out3 at 0.3 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 3.333333e-09
let t0 = 2.000000e-08
let t1 = t0 + 24*per
let bh = v(out3) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let nmiss = abs(24 - nrise)
let missing_cycles = missing_cycles + nmiss
let tr0 = -1
meas tran tr0 when v(out3)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(out3)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(out3)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(out3) from=$&ta to=$&tr1
  meas tran vmx max v(out3) from=$&ta to=$&tf1
  if (ta lt 0) or (tf1 le ta) or (tr1 le tf1)
*   a cycle without both edges: a failed measurement is a failing figure, never a pass
    let fdmin = 0
    let fdmax = 100
    let fvlmax = vh*2
    let fvhmin = 0
    break
  end
  let d = 100*(tf1-ta)/(tr1-ta)
  if d lt fdmin
    let fdmin = d
  end
  if d gt fdmax
    let fdmax = d
  end
  if vmn gt fvlmax
    let fvlmax = vmn
  end
  if vmx lt fvhmin
    let fvhmin = vmx
  end
  let ta = tr1
end
echo duty_pct_min_300_cm1p0 = $&fdmin
echo duty_pct_max_300_cm1p0 = $&fdmax
echo missing_cycles_300_cm1p0 = $&nmiss
if fdmin lt dmin
  let dmin = fdmin
end
if fdmax gt dmax
  let dmax = fdmax
end
if fvlmax gt vlmax
  let vlmax = fvlmax
end
if fvhmin lt vhmin
  let vhmin = fvhmin
end
* ---- 370_cm0p8: out4 at 0.37 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 2.702703e-09
let t0 = 2.000000e-08
let t1 = t0 + 24*per
let bh = v(out4) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let nmiss = abs(24 - nrise)
let missing_cycles = missing_cycles + nmiss
let tr0 = -1
meas tran tr0 when v(out4)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(out4)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(out4)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(out4) from=$&ta to=$&tr1
  meas tran vmx max v(out4) from=$&ta to=$&tf1
  if (ta lt 0) or (tf1 le ta) or (tr1 le tf1)
*   a cycle without both edges: a failed measurement is a failing figure, never a pass
    let fdmin = 0
    let fdmax = 100
    let fvlmax = vh*2
    let fvhmin = 0
    break
  end
  let d = 100*(tf1-ta)/(tr1-ta)
  if d lt fdmin
    let fdmin = d
  end
  if d gt fdmax
    let fdmax = d
  end
  if vmn gt fvlmax
    let fvlmax = vmn
  end
  if vmx lt fvhmin
    let fvhmin = vmx
  end
  let ta = tr1
end
echo duty_pct_min_370_cm0p8 = $&fdmin
echo duty_pct_max_370_cm0p8 = $&fdmax
echo missing_cycles_370_cm0p8 = $&nmiss
if fdmin lt dmin
  let dmin = fdmin
end
if fdmax gt dmax
  let dmax = fdmax
end
if fvlmax gt vlmax
  let vlmax = fvlmax
end
if fvhmin lt vhmin
  let vhmin = fvhmin
end
* ---- 370_cm1p0: out5 at 0.37 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 2.702703e-09
let t0 = 2.000000e-08
let t1 = t0 + 24*per
let bh = v(out5) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let nmiss = abs(24 - nrise)
let missing_cycles = missing_cycles + nmiss
let tr0 = -1
meas tran tr0 when v(out5)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(out5)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(out5)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(out5) from=$&ta to=$&tr1
  meas tran vmx max v(out5) from=$&ta to=$&tf1
  if (ta lt 0) or (tf1 le ta) or (tr1 le tf1)
*   a cycle without both edges: a failed measurement is a failing figure, never a pass
    let fdmin = 0
    let fdmax = 100
    let fvlmax = vh*2
    let fvhmin = 0
    break
  end
  let d = 100*(tf1-ta)/(tr1-ta)
  if d lt fdmin
    let fdmin = d
  end
  if d gt fdmax
    let fdmax = d
  end
  if vmn gt fvlmax
    let fvlmax = vmn
  end
  if vmx lt fvhmin
    let fvhmin = vmx
  end
  let ta = tr1
end
echo duty_pct_min_370_cm1p0 = $&fdmin
echo duty_pct_max_370_cm1p0 = $&fdmax
echo missing_cycles_370_cm1p0 = $&nmiss
if fdmin lt dmin
  let dmin = fdmin
end
if fdmax gt dmax
  let dmax = fdmax
end
if fvlmax gt vlmax
  let vlmax = fvlmax
end
if fvhmin lt vhmin
  let vhmin = fvhmin
end
let duty_pct_min = dmin
let duty_pct_max = dmax
let vlow_max_v = vlmax
let vhigh_min_v = vhmin
echo duty_pct_min = $&duty_pct_min
echo duty_pct_max = $&duty_pct_max
echo vlow_max_v = $&vlow_max_v
echo vhigh_min_v = $&vhigh_min_v
echo missing_cycles = $&missing_cycles
meas tran i1 avg i(vs2) from=2.0000e-08 to=1.0000e-07
let i_vdd_ma = -1000*i1
echo i_vdd_ma = $&i_vdd_ma
* ---- device stress from 2.000e-08 s on (sg13_lv 1.32 V any terminal pair, npn13G2 Vce 1.6 V)
let vsup = v(vdd)[0]
let mos_v = 0
let vce_max_v = 0
foreach nd x0.g2p x0.g2n x0.a2p x0.a2n x0.a3p x0.a3n x0.a4 out0
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(x0.g2p)-v(x0.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x0.g2n)-v(x0.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x0.a2p)-v(x0.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x0.a2n)-v(x0.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x0.a3p)-v(x0.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x0.a3n)-v(x0.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x0.a4)-v(out0)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(x0.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(x0.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd x1.g2p x1.g2n x1.a2p x1.a2n x1.a3p x1.a3n x1.a4 out1
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(x1.g2p)-v(x1.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x1.g2n)-v(x1.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x1.a2p)-v(x1.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x1.a2n)-v(x1.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x1.a3p)-v(x1.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x1.a3n)-v(x1.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x1.a4)-v(out1)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(x1.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(x1.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd x2.g2p x2.g2n x2.a2p x2.a2n x2.a3p x2.a3n x2.a4 out2
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(x2.g2p)-v(x2.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x2.g2n)-v(x2.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x2.a2p)-v(x2.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x2.a2n)-v(x2.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x2.a3p)-v(x2.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x2.a3n)-v(x2.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x2.a4)-v(out2)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(x2.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(x2.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd x3.g2p x3.g2n x3.a2p x3.a2n x3.a3p x3.a3n x3.a4 out3
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(x3.g2p)-v(x3.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x3.g2n)-v(x3.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x3.a2p)-v(x3.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x3.a2n)-v(x3.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x3.a3p)-v(x3.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x3.a3n)-v(x3.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x3.a4)-v(out3)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(x3.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(x3.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd x4.g2p x4.g2n x4.a2p x4.a2n x4.a3p x4.a3n x4.a4 out4
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(x4.g2p)-v(x4.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x4.g2n)-v(x4.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x4.a2p)-v(x4.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x4.a2n)-v(x4.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x4.a3p)-v(x4.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x4.a3n)-v(x4.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x4.a4)-v(out4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(x4.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(x4.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd x5.g2p x5.g2n x5.a2p x5.a2n x5.a3p x5.a3n x5.a4 out5
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(x5.g2p)-v(x5.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x5.g2n)-v(x5.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x5.a2p)-v(x5.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x5.a2n)-v(x5.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x5.a3p)-v(x5.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x5.a3n)-v(x5.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(x5.a4)-v(out5)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(x5.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(x5.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let m1 = 1.32 - mos_v
let m2 = 1.6 - vce_max_v
let stress_margin_v = (m1 lt m2) ? m1 : m2
let mos_stress_v = mos_v
echo mos_stress_v = $&mos_stress_v
echo vce_max_v = $&vce_max_v
echo stress_margin_v = $&stress_margin_v
linearize v(inp2) vip2#branch
let tl = time
let wl = (tl ge 2.0000e-08) and (tl lt 1.0000e-07)
let iq = -vip2#branch*cos(2*pi*3e8*tl)*wl
let c_2 = 2*mean(iq)/mean(wl)/(2*pi*3e8*0.125)*1e15
echo cin_ff_300_cm0p8 = $&c_2
setplot tran1
linearize v(inp3) vip3#branch
let tl = time
let wl = (tl ge 2.0000e-08) and (tl lt 1.0000e-07)
let iq = -vip3#branch*cos(2*pi*3e8*tl)*wl
let c_3 = 2*mean(iq)/mean(wl)/(2*pi*3e8*0.125)*1e15
echo cin_ff_300_cm1p0 = $&c_3
setplot tran1
let ca = tran2.c_2
let cb = tran3.c_3
let cin_ff = (ca gt cb) ? ca : cb
echo cin_ff = $&cin_ff
.endc
.end
