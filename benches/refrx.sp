grelock refrx: skew, duty, ref_e's lead and ref_ok

* power the receiver apart from the div4
vdd vdd 0 {vdd}
vdr vddr 0 {vdd}

* run, stop high, run, stop low, run (312.5 MHz, 100 ps edges)
.param fref=312.5e6 tp={1/fref} tedge=100p t0=0.5n
.param tsh={t0+8*tp} tfh={t0+20*tp+tp/2} tsl={t0+32*tp+tp/2} tfl={t0+45*tp}
vck ck 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tp/2-tedge} {tp})
vgh gh 0 pwl(0 0 {tsh+tp/4} 0 {tsh+tp/4+10p} 1 {tfh-tp/4} 1 {tfh-tp/4+10p} 0)
vgr gr 0 pwl(0 1 {tsl+tp/4} 1 {tsl+tp/4+10p} 0 {tfl-tp/4} 0 {tfl-tp/4+10p} 1)
bin ref_src 0 v = max(v(ck)*v(gr), {vdd}*v(gh))

* CMOS driver, 200 Ohm, 100 ps edges
rdrv ref_src ref_in 200

* load as in grelock_core: pd inputs, routes, the reference div4, the retime clock and the logic
xrx ref_in ref_p ref_n ref_e ref_ok vddr 0 refrx
cpdp ref_p 0 6f
cpdn ref_n 0 6f
crtp ref_p 0 16f
crtn ref_n 0 12f
crte ref_e 0 12f
crtk ref_e 0 4f
xdv ref_p q0 q1 vdd 0 div4
cq0 q0 0 10f
cq1 q1 0 10f
cok ref_ok 0 10f

* set the div4's dynamic nodes for the operating point
.ic v(xdv.a)=0 v(xdv.b)=0

.tran 5p {tfl+20*tp}
.control
run
let vh = v(vdd)[0]/2
let tp = 1/312.5e6
echo "# skew and duty over cycles 4 to 8"
let skew = 0
let k = 0
repeat 4
  let n = k + 4
  meas tran tpr when v(ref_p)=$&vh rise=$&n
  meas tran tnf when v(ref_n)=$&vh fall=$&n
  meas tran tpf when v(ref_p)=$&vh fall=$&n
  meas tran tnr when v(ref_n)=$&vh rise=$&n
  let d1 = abs(tpr-tnf)
  let d2 = abs(tpf-tnr)
  if d1 gt skew
    let skew = d1
  end
  if d2 gt skew
    let skew = d2
  end
  let k = k + 1
end
let skew_ps = 1e12*skew
meas tran ta when v(ref_p)=$&vh rise=4
meas tran tb when v(ref_p)=$&vh fall=1 from=$&ta
meas tran tc when v(ref_p)=$&vh rise=8
let duty_pct = 100*(tb-ta)/((tc-ta)/4)
meas tran na when v(ref_n)=$&vh fall=4
meas tran nb when v(ref_n)=$&vh rise=1 from=$&na
meas tran nc when v(ref_n)=$&vh fall=8
let duty_n_pct = 100*(nb-na)/((nc-na)/4)
echo "# ref_e's lead on ref_p at the rise that clocks the retime flop"
meas tran ter when v(ref_e)=$&vh rise=6
meas tran tpr6 when v(ref_p)=$&vh rise=6
let lead_ps = 1e12*(tpr6 - ter)
meas tran iav avg i(vdr) from=$&ta to=$&tc
let i_vdd_ma = -1000*iav

echo "# ref_ok after the reference stops and returns"
let tsh = 0.5e-9 + 8*tp + 50e-12
let tfh = 0.5e-9 + 20.5*tp + 50e-12
let tsl = 0.5e-9 + 32.5*tp + 50e-12
let tfl = 0.5e-9 + 45*tp + 50e-12
meas tran okf1 when v(ref_ok)=$&vh fall=1 from=$&tsh
meas tran okr1 when v(ref_ok)=$&vh rise=1 from=$&tfh
meas tran okf2 when v(ref_ok)=$&vh fall=1 from=$&tsl
meas tran okr2 when v(ref_ok)=$&vh rise=1 from=$&tfl
let refok_fall_high_ns = 1e9*(okf1 - tsh)
let refok_rise_high_ns = 1e9*(okr1 - tfh)
let refok_fall_low_ns = 1e9*(okf2 - tsl)
let refok_rise_low_ns = 1e9*(okr2 - tfl)
let refok_fall_ns = (refok_fall_high_ns gt refok_fall_low_ns) ? refok_fall_high_ns : refok_fall_low_ns
let refok_rise_ns = (refok_rise_high_ns gt refok_rise_low_ns) ? refok_rise_high_ns : refok_rise_low_ns
* count falls of ref_ok after start-up: two stops, two falls
let bh = v(ref_ok) gt vh
let npt = length(bh)
let bhi = bh[1,npt-1]
let blo = bh[0,npt-2]
let tt = time[1,npt-1]
let dn = ((blo - bhi) gt 0.5) and (tt gt 2n)
let refok_falls = floor(mean(dn)*length(dn) + 0.5)
* highest ramp while the reference runs (share of vdd)
let run1 = (time gt 5n) and (time lt tsh)
let rpa = maximum(v(xrx.ra)*run1)
let rpb = maximum(v(xrx.rb)*run1)
let ramp_run_pct = 100*((rpa gt rpb) ? rpa : rpb)/v(vdd)[0]

echo "# stress: every refrx MOS has its terminals on rails or these nodes"
let vsup = v(vdd)[0]
let stress_v = 0
foreach nd ref_p ref_n ref_e ref_ok xrx.x xrx.y xrx.z xrx.ya xrx.yb xrx.za xrx.zb xrx.ed xrx.ra xrx.rb xrx.ok_b xrx.ok_c xrx.k1
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  if hi gt stress_v
    let stress_v = hi
  end
  if lo gt stress_v
    let stress_v = lo
  end
end
echo skew_ps = $&skew_ps
echo duty_pct = $&duty_pct
echo duty_n_pct = $&duty_n_pct
echo lead_ps = $&lead_ps
echo i_vdd_ma = $&i_vdd_ma
echo refok_fall_high_ns = $&refok_fall_high_ns
echo refok_fall_low_ns = $&refok_fall_low_ns
echo refok_rise_high_ns = $&refok_rise_high_ns
echo refok_rise_low_ns = $&refok_rise_low_ns
echo refok_fall_ns = $&refok_fall_ns
echo refok_rise_ns = $&refok_rise_ns
echo refok_falls = $&refok_falls
echo ramp_run_pct = $&ramp_run_pct
echo stress_v = $&stress_v
.endc
.end
