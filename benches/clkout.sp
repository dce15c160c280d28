* clkout bench: cml2cmos in the clk_out use at 4.8, 5.0 and 5.9 GHz, 150 mV peak per side, 50 fF
* The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the cml2cmos cell.
* Three converters run side by side, each from its own supply; inputs are sines at a 0.9 V common
* mode. Window: 24 input periods from 3 ns. Prints duty_pct_min/max (each output cycle), vlow_max_v
* (highest low level of any cycle), vhigh_min_v (lowest high level), missing_cycles (input periods
* less output rising edges in the window, summed over the three), i_vdd_ma (at 5.0 GHz),
* i_vdd_5p9_ma, stress_v (worst inverter node excursion from the opposite rail, <= 1.32).
.param amp=0.15 cm=0.9
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsa vdda 0 {vdd}
vipa inpa 0 sin({cm} {amp} 4.8e9 0 0 0)
vina inna 0 sin({cm} {amp} 4.8e9 0 0 180)
xa inpa inna en outa vdda 0 cml2cmos s=1
cla outa 0 50f
vsb vddb 0 {vdd}
vipb inpb 0 sin({cm} {amp} 5.0e9 0 0 0)
vinb innb 0 sin({cm} {amp} 5.0e9 0 0 180)
xb inpb innb en outb vddb 0 cml2cmos s=1
clb outb 0 50f
vsc vddc 0 {vdd}
vipc inpc 0 sin({cm} {amp} 5.9e9 0 0 0)
vinc innc 0 sin({cm} {amp} 5.9e9 0 0 180)
xc inpc innc en outc vddc 0 cml2cmos s=1
clc outc 0 50f
.tran {1/5.9e9/50} 8.2n
.control
run
let vh = v(vdd)[0]/2
let dmin = 100
let dmax = 0
let vlmax = -1
let vhmin = 10
let missing_cycles = 0
let t0 = 3e-9
let ncyc = 24
* 4.8e9 Hz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 1/4.8e9
let t1 = t0 + ncyc*per
let bh = v(outa) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let missing_cycles = missing_cycles + abs(ncyc - nrise)
let tr0 = -1
meas tran tr0 when v(outa)=$&vh rise=1 from=$&t0
let ta = tr0
let tr0 = -1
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
let nmiss = abs(ncyc - nrise)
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
* 5.0e9 Hz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 1/5.0e9
let t1 = t0 + ncyc*per
let bh = v(outb) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let missing_cycles = missing_cycles + abs(ncyc - nrise)
let tr0 = -1
meas tran tr0 when v(outb)=$&vh rise=1 from=$&t0
let ta = tr0
let tr0 = -1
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
let nmiss = abs(ncyc - nrise)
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
* 5.9e9 Hz
let fdmin = 100
let fdmax = 0
let fvlmax = -1
let fvhmin = 10
let per = 1/5.9e9
let t1 = t0 + ncyc*per
let bh = v(outc) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let win = (tt ge t0) and (tt lt t1)
let up = ((bhi - blo) gt 0.5) and win
let nrise = mean(up)*length(up)
let missing_cycles = missing_cycles + abs(ncyc - nrise)
let tr0 = -1
meas tran tr0 when v(outc)=$&vh rise=1 from=$&t0
let ta = tr0
let tr0 = -1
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
let nmiss = abs(ncyc - nrise)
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
meas tran ib avg i(vsb) from=3n to=8n
meas tran ic avg i(vsc) from=3n to=8n
let i_vdd_ma = -1000*ib
let i_vdd_5p9_ma = -1000*ic
let duty_pct_min = dmin
let duty_pct_max = dmax
let vlow_max_v = vlmax
let vhigh_min_v = vhmin
* stress: inverter nodes against the opposite rail (npn Vce <= vdd, far below 1.6 V)
let vsup = v(vdd)[0]
let stress_v = 0
foreach nd outa outb outc xc.o3p xc.o3n xc.o4p xc.o4n xc.o5p xc.o5n xc.g3p xc.g3n xb.o5n xb.o4n
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  if hi gt stress_v
    let stress_v = hi
  end
  if lo gt stress_v
    let stress_v = lo
  end
end
let vce_max_v = maximum(v(xc.c1p))
echo duty_pct_min = $&duty_pct_min
echo duty_pct_max = $&duty_pct_max
echo vlow_max_v = $&vlow_max_v
echo vhigh_min_v = $&vhigh_min_v
echo missing_cycles = $&missing_cycles
echo i_vdd_ma = $&i_vdd_ma
echo i_vdd_5p9_ma = $&i_vdd_5p9_ma
echo stress_v = $&stress_v
echo vce_max_v = $&vce_max_v
.endc
.end
