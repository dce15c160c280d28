* clkout bench: cml2cmos in the clk_out use (s = 1) at 4.8, 5.0 and 5.9 GHz, 150 mV peak a side, 50 fF
* The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the cml2cmos cell.
* Three converters side by side, each on its own supply source; inputs are sines at 1.1 V common mode (the
* oscillator buffer's; the input is AC-coupled). The input bias settles in about 3 ns (26 kOhm x ~110 fF), so the
* window is 24 input periods from 8 ns. Prints per frequency duty_pct_min/max_*, missing_cycles_*, and overall:
* duty_pct_min/max (each output cycle, vdd/2 crossings), vlow_max_v (highest low level of any cycle), vhigh_min_v
* (lowest high level), missing_cycles (input periods less output rising edges, summed), i_vdd_ma (5.0 GHz
* converter, window average), i_vdd_5p9_ma, mos_stress_v (worst sg13_lv terminal-pair voltage: each inverter node
* against both rails and each gate against its drain), vce_max_v (npn Vce, emitters at gnd) and
* stress_margin_v = min(1.32 - mos_stress_v, 1.6 - vce_max_v).
.param amp=0.15 cm=1.1
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsa vdda 0 {vdd}
vipa inpa 0 sin({cm} {amp} 4.8e+09 0 0 0)
vina inna 0 sin({cm} {amp} 4.8e+09 0 0 180)
xa inpa inna en outa vdda 0 cml2cmos s=1
cla outa 0 50f
vsb vddb 0 {vdd}
vipb inpb 0 sin({cm} {amp} 5e+09 0 0 0)
vinb innb 0 sin({cm} {amp} 5e+09 0 0 180)
xb inpb innb en outb vddb 0 cml2cmos s=1
clb outb 0 50f
vsc vddc 0 {vdd}
vipc inpc 0 sin({cm} {amp} 5.9e+09 0 0 0)
vinc innc 0 sin({cm} {amp} 5.9e+09 0 0 180)
xc inpc innc en outc vddc 0 cml2cmos s=1
clc outc 0 50f
.tran 3.3898e-12 1.3300e-08
.control
run
let vh = v(vdd)[0]/2
let dmin = 100
let dmax = 0
let vlmax = -1
let vhmin = 10
let missing_cycles = 0
* ---- 4p8: outa at 4.8 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 2.083333e-10
let t0 = 8.000000e-09
let t1 = t0 + 24*per
let bh = v(outa) gt vh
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
meas tran tr0 when v(outa)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(outa)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(outa)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(outa) from=$&ta to=$&tr1
  meas tran vmx max v(outa) from=$&ta to=$&tf1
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
echo duty_pct_min_4p8 = $&fdmin
echo duty_pct_max_4p8 = $&fdmax
echo missing_cycles_4p8 = $&nmiss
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
* ---- 5p0: outb at 5 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 2.000000e-10
let t0 = 8.000000e-09
let t1 = t0 + 24*per
let bh = v(outb) gt vh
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
meas tran tr0 when v(outb)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(outb)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(outb)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(outb) from=$&ta to=$&tr1
  meas tran vmx max v(outb) from=$&ta to=$&tf1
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
echo duty_pct_min_5p0 = $&fdmin
echo duty_pct_max_5p0 = $&fdmax
echo missing_cycles_5p0 = $&nmiss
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
* ---- 5p9: outc at 5.9 GHz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 1.694915e-10
let t0 = 8.000000e-09
let t1 = t0 + 24*per
let bh = v(outc) gt vh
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
meas tran tr0 when v(outc)=$&vh rise=1 from=$&t0
let ta = tr0
repeat 20
  let tf1 = -1
  let tr1 = -1
  meas tran tf1 when v(outc)=$&vh fall=1 from=$&ta
  meas tran tr1 when v(outc)=$&vh rise=1 from=$&tf1
  meas tran vmn min v(outc) from=$&ta to=$&tr1
  meas tran vmx max v(outc) from=$&ta to=$&tf1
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
echo duty_pct_min_5p9 = $&fdmin
echo duty_pct_max_5p9 = $&fdmax
echo missing_cycles_5p9 = $&nmiss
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
meas tran ib avg i(vsb) from=8.0000e-09 to=1.3300e-08
meas tran ic avg i(vsc) from=8.0000e-09 to=1.3300e-08
let i_vdd_ma = -1000*ib
let i_vdd_5p9_ma = -1000*ic
echo i_vdd_ma = $&i_vdd_ma
echo i_vdd_5p9_ma = $&i_vdd_5p9_ma
* ---- device stress from 8.000e-09 s on (sg13_lv 1.32 V any terminal pair, npn13G2 Vce 1.6 V)
let vsup = v(vdd)[0]
let mos_v = 0
let vce_max_v = 0
foreach nd xa.g2p xa.g2n xa.a2p xa.a2n xa.a3p xa.a3n xa.a4 outa
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(xa.g2p)-v(xa.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xa.g2n)-v(xa.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xa.a2p)-v(xa.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xa.a2n)-v(xa.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xa.a3p)-v(xa.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xa.a3n)-v(xa.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xa.a4)-v(outa)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(xa.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(xa.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd xb.g2p xb.g2n xb.a2p xb.a2n xb.a3p xb.a3n xb.a4 outb
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(xb.g2p)-v(xb.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xb.g2n)-v(xb.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xb.a2p)-v(xb.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xb.a2n)-v(xb.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xb.a3p)-v(xb.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xb.a3n)-v(xb.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xb.a4)-v(outb)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(xb.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(xb.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
foreach nd xc.g2p xc.g2n xc.a2p xc.a2n xc.a3p xc.a3n xc.a4 outc
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  let mos_v = (hi gt mos_v) ? hi : mos_v
  let mos_v = (lo gt mos_v) ? lo : mos_v
end
let dif = maximum(abs(v(xc.g2p)-v(xc.a2p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xc.g2n)-v(xc.a2n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xc.a2p)-v(xc.a3p)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xc.a2n)-v(xc.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xc.a3p)-v(xc.a3n)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xc.a3n)-v(xc.a4)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(abs(v(xc.a4)-v(outc)))
let mos_v = (dif gt mos_v) ? dif : mos_v
let dif = maximum(v(xc.c1p))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let dif = maximum(v(xc.c1n))
let vce_max_v = (dif gt vce_max_v) ? dif : vce_max_v
let m1 = 1.32 - mos_v
let m2 = 1.6 - vce_max_v
let stress_margin_v = (m1 lt m2) ? m1 : m2
let mos_stress_v = mos_v
echo mos_stress_v = $&mos_stress_v
echo vce_max_v = $&vce_max_v
echo stress_margin_v = $&stress_margin_v
.endc
.end
