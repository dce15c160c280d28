* div4 bench: feedback div4 at 370 MHz, reference div4 at 312.5 MHz, start from every latch state
* The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the div4 cell.
* Prints: ratio_fb, ratio_ref (q0 period / input period, 4 expected), quad_fb_deg, quad_ref_deg
* (q1 behind q0, 90 expected), duty_q0_pct, startup_fail (copies of 16 that do not divide),
* i_vdd_ua (feedback div4 at 370 MHz), stress_v (largest node-to-node spread, <= 1.32).
vdd vdd 0 {vdd}
* inputs: CMOS squares with 60 ps edges
vfb infb 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/370e6-60p} {1/370e6})
vrf inrf 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/312.5e6-60p} {1/312.5e6})
* feedback and reference div4 (current of the feedback one through its own supply)
vdfb vddfb 0 {vdd}
xfb infb q0fb q1fb vddfb 0 div4
xrf inrf q0rf q1rf vdd 0 div4
cl0fb q0fb 0 10f
cl1fb q1fb 0 10f
cl0rf q0rf 0 10f
cl1rf q1rf 0 10f
* 16 copies at 370 MHz, each started from one state of the four latches (m0 s0 m1 s1)
xs0 infb q0s0 q1s0 vdd 0 div4
cls0a q0s0 0 10f
cls0b q1s0 0 10f
xs1 infb q0s1 q1s1 vdd 0 div4
cls1a q0s1 0 10f
cls1b q1s1 0 10f
xs2 infb q0s2 q1s2 vdd 0 div4
cls2a q0s2 0 10f
cls2b q1s2 0 10f
xs3 infb q0s3 q1s3 vdd 0 div4
cls3a q0s3 0 10f
cls3b q1s3 0 10f
xs4 infb q0s4 q1s4 vdd 0 div4
cls4a q0s4 0 10f
cls4b q1s4 0 10f
xs5 infb q0s5 q1s5 vdd 0 div4
cls5a q0s5 0 10f
cls5b q1s5 0 10f
xs6 infb q0s6 q1s6 vdd 0 div4
cls6a q0s6 0 10f
cls6b q1s6 0 10f
xs7 infb q0s7 q1s7 vdd 0 div4
cls7a q0s7 0 10f
cls7b q1s7 0 10f
xs8 infb q0s8 q1s8 vdd 0 div4
cls8a q0s8 0 10f
cls8b q1s8 0 10f
xs9 infb q0s9 q1s9 vdd 0 div4
cls9a q0s9 0 10f
cls9b q1s9 0 10f
xs10 infb q0s10 q1s10 vdd 0 div4
cls10a q0s10 0 10f
cls10b q1s10 0 10f
xs11 infb q0s11 q1s11 vdd 0 div4
cls11a q0s11 0 10f
cls11b q1s11 0 10f
xs12 infb q0s12 q1s12 vdd 0 div4
cls12a q0s12 0 10f
cls12b q1s12 0 10f
xs13 infb q0s13 q1s13 vdd 0 div4
cls13a q0s13 0 10f
cls13b q1s13 0 10f
xs14 infb q0s14 q1s14 vdd 0 div4
cls14a q0s14 0 10f
cls14b q1s14 0 10f
xs15 infb q0s15 q1s15 vdd 0 div4
cls15a q0s15 0 10f
cls15b q1s15 0 10f
.ic v(xs0.xff0.m)=0 v(xs0.xff0.s)=0 v(xs0.xff1.m)=0 v(xs0.xff1.s)=0
.ic v(xs1.xff0.m)=1.1 v(xs1.xff0.s)=0 v(xs1.xff1.m)=0 v(xs1.xff1.s)=0
.ic v(xs2.xff0.m)=0 v(xs2.xff0.s)=1.1 v(xs2.xff1.m)=0 v(xs2.xff1.s)=0
.ic v(xs3.xff0.m)=1.1 v(xs3.xff0.s)=1.1 v(xs3.xff1.m)=0 v(xs3.xff1.s)=0
.ic v(xs4.xff0.m)=0 v(xs4.xff0.s)=0 v(xs4.xff1.m)=1.1 v(xs4.xff1.s)=0
.ic v(xs5.xff0.m)=1.1 v(xs5.xff0.s)=0 v(xs5.xff1.m)=1.1 v(xs5.xff1.s)=0
.ic v(xs6.xff0.m)=0 v(xs6.xff0.s)=1.1 v(xs6.xff1.m)=1.1 v(xs6.xff1.s)=0
.ic v(xs7.xff0.m)=1.1 v(xs7.xff0.s)=1.1 v(xs7.xff1.m)=1.1 v(xs7.xff1.s)=0
.ic v(xs8.xff0.m)=0 v(xs8.xff0.s)=0 v(xs8.xff1.m)=0 v(xs8.xff1.s)=1.1
.ic v(xs9.xff0.m)=1.1 v(xs9.xff0.s)=0 v(xs9.xff1.m)=0 v(xs9.xff1.s)=1.1
.ic v(xs10.xff0.m)=0 v(xs10.xff0.s)=1.1 v(xs10.xff1.m)=0 v(xs10.xff1.s)=1.1
.ic v(xs11.xff0.m)=1.1 v(xs11.xff0.s)=1.1 v(xs11.xff1.m)=0 v(xs11.xff1.s)=1.1
.ic v(xs12.xff0.m)=0 v(xs12.xff0.s)=0 v(xs12.xff1.m)=1.1 v(xs12.xff1.s)=1.1
.ic v(xs13.xff0.m)=1.1 v(xs13.xff0.s)=0 v(xs13.xff1.m)=1.1 v(xs13.xff1.s)=1.1
.ic v(xs14.xff0.m)=0 v(xs14.xff0.s)=1.1 v(xs14.xff1.m)=1.1 v(xs14.xff1.s)=1.1
.ic v(xs15.xff0.m)=1.1 v(xs15.xff0.s)=1.1 v(xs15.xff1.m)=1.1 v(xs15.xff1.s)=1.1
.tran 54p 48n
.control
run
let vh = v(vdd)[0]/2
let tin = 1/370e6
let tinr = 1/312.5e6
* ratio: mean q0 period over 8 output periods after 10 ns, in input periods
meas tran ta when v(q0fb)=$&vh rise=2
meas tran tb when v(q0fb)=$&vh rise=4
let ratio_fb = (tb-ta)/2/tin
meas tran tc when v(q1fb)=$&vh rise=1 from=$&ta
let quad_fb_deg = 360*(tc-ta)/((tb-ta)/2)
meas tran tf when v(q0fb)=$&vh fall=1 from=$&ta
let duty_q0_pct = 100*(tf-ta)/((tb-ta)/2)
meas tran tra when v(q0rf)=$&vh rise=2
meas tran trb when v(q0rf)=$&vh rise=3
let ratio_ref = (trb-tra)/1/tinr
meas tran trc when v(q1rf)=$&vh rise=1 from=$&tra
let quad_ref_deg = 360*(trc-tra)/((trb-tra)/1)
meas tran iav avg i(vdfb) from=$&ta to=$&tb
let i_vdd_ua = -1e6*iav
* start-up: each copy must show a q0 period of 4 input periods and q1 90 degrees behind,
* measured from its second rising edge (within 3 output periods of the start)
let startup_fail = 0
let k = 0
repeat 16
  let n = k
  meas tran s1 when v(q0s$&n)=$&vh rise=2
  meas tran s2 when v(q0s$&n)=$&vh rise=3
  meas tran s3 when v(q1s$&n)=$&vh rise=1 from=$&s1
  let per = (s2-s1)/tin
  let lag = (s3-s1)/tin
  if (s1 gt 13*tin) or (abs(per-4) gt 0.05) or (abs(lag-1) gt 0.05)
    let startup_fail = startup_fail + 1
  end
  let s1 = 1
  let k = k + 1
end
* stress: every MOS has a terminal on a rail or on a watched node; the worst drain-source or
* gate-bulk voltage is a node's excursion above gnd (NMOS) or below vdd (PMOS)
let vsup = v(vdd)[0]
let stress_v = 0
foreach nd q0fb q1fb xfb.ck xfb.ckb xfb.s0 xfb.sb0 xfb.s1 xfb.sb1 xfb.xff0.m xfb.xff0.mb xfb.xff0.mf xfb.xff0.sf xfb.xff1.m xfb.xff1.mb xfb.xff1.mf xfb.xff1.sf
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  if hi gt stress_v
    let stress_v = hi
  end
  if lo gt stress_v
    let stress_v = lo
  end
end
echo ratio_fb = $&ratio_fb
echo ratio_ref = $&ratio_ref
echo quad_fb_deg = $&quad_fb_deg
echo quad_ref_deg = $&quad_ref_deg
echo duty_q0_pct = $&duty_q0_pct
echo startup_fail = $&startup_fail
echo i_vdd_ua = $&i_vdd_ua
echo stress_v = $&stress_v
.endc
.end
