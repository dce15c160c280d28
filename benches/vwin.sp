grelock vwin: thresholds, hysteresis, response, load and power

* power the comparators
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* ramp vctrl 0.3-2.2-0.3 V, 10 mV/us within 50 mV of each threshold (0.28 and 0.68 of vcc), then step 50 mV
* either side of each in 10 ns (the response counts from the step's middle), then disable
.param ts=300n l1={0.28*vcc-0.05} l2={0.28*vcc+0.05} h1={0.68*vcc-0.05} h2={0.68*vcc+0.05}
vvc vctrl 0 dc 0.3 ac 1 pwl(0 0.3 1u {l1} 11u {l2} 12u {h1} 22u {h2} 23u 2.2 24u {h2} 34u {h1} 35u {l2} 45u {l1}
+ 46u 0.3 {46u+ts} {l1} {46u+2*ts} {l1} {46u+2*ts+10n} {l2} {46u+3*ts} {l2} {46u+3*ts+10n} {l1} {46u+4*ts} {l1}
+ {46u+4*ts+100n} {h1} {46u+5*ts} {h1} {46u+5*ts+10n} {h2} {46u+6*ts} {h2} {46u+6*ts+10n} {h1} {46u+7*ts} {h1}
+ {46u+7*ts+100n} 0.3)
ven en 0 pwl(0 {vdd} {46u+8*ts} {vdd} {46u+8*ts+1n} 0)
xw vctrl en lo hi vdd vcc 0 vwin
clo lo 0 10f
chi hi 0 10f

* integrate with gear: trap rings over the comparators' regenerative edges
* The output inverters' kicks last about a nanosecond, and the 2 ns step limit alone misreads them (ld read
* 87 mV below gnd at fast, 31 mV at a 50 ps step). The tighter error tolerances cut the step over each edge.
.options method=gear trtol=1 reltol=1e-4
* start the operating point with both outputs low, as at vctrl 1.2 V
* Each comparator's hysteresis switches feed its output stage back to its reference, and Newton started from 0 V
* does not find that loop's one state at 1.2 V (source stepping failed at fast). Each comparator's nodes are set
* near it, as fractions of vcc, and Newton gets up to 1000 iterations. The 1.2 V operating points converge
* directly; the transient's own needs gmin stepping at typ and fast and the transient fallback at slow_cold.
.options itl1=1000
.nodeset v(lo)=0 v(hi)=0 v(xw.rail)={0.94*vcc}
.nodeset v(xw.la)={0.3*vcc} v(xw.lb)={0.81*vcc} v(xw.lc)=0 v(xw.lcb)={0.94*vcc}
.nodeset v(xw.ha)={0.58*vcc} v(xw.hb)={0.16*vcc} v(xw.hc)={0.93*vcc} v(xw.hcb)=0
.control
echo "# vctrl load at 1.2 V, 10 MHz"
alter vvc dc = 1.2
op
ac lin 1 10meg 10meg
let cin_ff = 1e15*abs(imag(i(vvc)))/(2*pi*10e6)
let idc_na = 1e9*abs(op1.i(vvc))
echo cin_ff = $&cin_ff
echo idc_na = $&idc_na
echo "# ramp and steps"
tran 1n 48.8u 0 2n
let vh = v(vdd)[0]/2
let vsup = v(vcc)[0]
let tr = 23u
let ts = 300n
meas tran t_lo_up when v(lo)=$&vh fall=1
meas tran t_hi_up when v(hi)=$&vh rise=1
meas tran t_hi_dn when v(hi)=$&vh fall=1
meas tran t_lo_dn when v(lo)=$&vh rise=1 from=$&tr
meas tran lo_up_v find v(vctrl) at=$&t_lo_up
meas tran hi_up_v find v(vctrl) at=$&t_hi_up
meas tran hi_dn_v find v(vctrl) at=$&t_hi_dn
meas tran lo_dn_v find v(vctrl) at=$&t_lo_dn
let lo_hyst_mv = 1000*(lo_up_v - lo_dn_v)
let hi_hyst_mv = 1000*(hi_up_v - hi_dn_v)
let lo_err_mv = 1000*((lo_up_v + lo_dn_v)/2 - 0.28*vsup)
let hi_err_mv = 1000*((hi_up_v + hi_dn_v)/2 - 0.68*vsup)
let lo_mid_v = (lo_up_v + lo_dn_v)/2
let hi_mid_v = (hi_up_v + hi_dn_v)/2
* count output edges over the ramp: one rise and one fall each
let ramp = time lt 46u
let bl = v(lo) gt vh
let bh = v(hi) gt vh
let npt = length(bl)
let el = abs(bl[1,npt-1] - bl[0,npt-2])*ramp[1,npt-1]
let eh = abs(bh[1,npt-1] - bh[0,npt-2])*ramp[1,npt-1]
let extra_edges = floor(mean(el)*length(el) + mean(eh)*length(eh) + 0.5) - 4
* response to 50 mV steps about each threshold's middle
let t1 = 46u + 2*ts + 5n
let t2 = 46u + 3*ts + 5n
let t3 = 46u + 5*ts + 5n
let t4 = 46u + 6*ts + 5n
meas tran r1 when v(lo)=$&vh fall=1 from=$&t1
meas tran r2 when v(lo)=$&vh rise=1 from=$&t2
meas tran r3 when v(hi)=$&vh rise=1 from=$&t3
meas tran r4 when v(hi)=$&vh fall=1 from=$&t4
let resp = r1 - t1
let d = r2 - t2
let resp = (d gt resp) ? d : resp
let d = r3 - t3
let resp = (d gt resp) ? d : resp
let d = r4 - t4
let resp = (d gt resp) ? d : resp
let response_ns = 1e9*resp
* power over the ramp, and after en falls
meas tran icc avg i(vcc) from=0 to=$&t1
meas tran idd avg i(vdd) from=0 to=$&t1
let power_mw = -1000*(icc*v(vcc)[0] + idd*v(vdd)[0])
let toff = 46u + 8*ts + 100n
meas tran icco avg i(vcc) from=$&toff to=48.8u
meas tran iddo avg i(vdd) from=$&toff to=48.8u
let power_off_uw = -1e6*(icco*v(vcc)[0] + iddo*v(vdd)[0])
meas tran lo_off_v max v(lo) from=$&toff to=48.8u
meas tran hi_off_v max v(hi) from=$&toff to=48.8u
* stress: each sg13_lv terminal pair against 1.32 V, hv nodes against 3.6 V
let vs = v(vdd)[0]
let lv = 0
foreach nd ld ldb hd hdb lob hib
  let a = maximum(abs(vs - v(xw.{$nd})))
  let lv = (a gt lv) ? a : lv
end
foreach nd ld hd lob hib lx hx
  let a = maximum(abs(v(xw.{$nd})))
  let lv = (a gt lv) ? a : lv
end
foreach nd lo hi
  let a = maximum(abs(v($nd)))
  let lv = (a gt lv) ? a : lv
  let a = maximum(abs(vs - v($nd)))
  let lv = (a gt lv) ? a : lv
end
let a = maximum(abs(v(xw.ld) - v(xw.ldb)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.lob) - v(xw.ld)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.lob) - v(en)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.lob) - v(xw.lx)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(en) - v(xw.lx)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.lx) - v(xw.ld)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.hd) - v(xw.hdb)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.hib) - v(xw.hd)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.hib) - v(en)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.hib) - v(xw.hx)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(en) - v(xw.hx)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(xw.hx) - v(xw.hd)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(lo) - v(xw.lob)))
let lv = (a gt lv) ? a : lv
let a = maximum(abs(v(hi) - v(xw.hib)))
let lv = (a gt lv) ? a : lv
let hv = maximum(v(vctrl))
let hv = (vsup gt hv) ? vsup : hv
* stress: every drain, source and well against the substrate, 2.625 V
let sub = 0
foreach nd rail pb nb tl la lb lc lcb t1 t2 t3 t4 rl rh th ha hb hc hcb ld ldb hd hdb lob lx hib hx
  let a = maximum(v(xw.{$nd}))
  let sub = (a gt sub) ? a : sub
end
foreach nd lo hi vdd
  let a = maximum(v($nd))
  let sub = (a gt sub) ? a : sub
end
let lv_margin_v = 1.32 - lv
let hv_margin_v = 3.6 - hv
let substrate_margin_v = 2.625 - sub
let stress_margin_v = (lv_margin_v lt hv_margin_v) ? lv_margin_v : hv_margin_v
let stress_margin_v = (substrate_margin_v lt stress_margin_v) ? substrate_margin_v : stress_margin_v
echo lo_up_v = $&lo_up_v
echo lo_dn_v = $&lo_dn_v
echo hi_up_v = $&hi_up_v
echo hi_dn_v = $&hi_dn_v
echo lo_mid_v = $&lo_mid_v
echo hi_mid_v = $&hi_mid_v
echo lo_hyst_mv = $&lo_hyst_mv
echo hi_hyst_mv = $&hi_hyst_mv
echo lo_err_mv = $&lo_err_mv
echo hi_err_mv = $&hi_err_mv
echo extra_edges = $&extra_edges
echo response_ns = $&response_ns
echo power_mw = $&power_mw
echo power_off_uw = $&power_off_uw
echo lo_off_v = $&lo_off_v
echo hi_off_v = $&hi_off_v
echo lv_margin_v = $&lv_margin_v
echo hv_margin_v = $&hv_margin_v
echo substrate_margin_v = $&substrate_margin_v
echo stress_margin_v = $&stress_margin_v
.endc
.end
