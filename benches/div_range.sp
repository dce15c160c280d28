grelock divider chain at 4.0 and 5.9 GHz

* power the chain, reset off
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vrst rst 0 0

* drive it at the oscillator's weakest level, through its emitter followers (35 Ohm)
.param fin=4e9
vip src_p 0 sin(1.6 0.2 {fin})
vin src_n 0 sin(1.6 -0.2 {fin})
rip src_p in_p 35
rin src_n in_n 35

* chain the four stages
xh in_p in_n rst d1p d1n vcc 0 div2_hbt
xc1 d1p d1n rst d2p d2n vdd 0 div2_cml s=1
xc2 d2p d2n rst d3p d3n vdd 0 div2_cml s=0.5
xc3 d3p d3n rst fb_p fb_n vdd 0 div2_cml s=0.4

* load it as the core does
cw_d1p d1p 0 8f
cw_d1n d1n 0 8f
cw_d2p d2p 0 4f
cw_d2n d2n 0 4f
cw_d3p d3p 0 4f
cw_d3n d3n 0 4f
cfb_p fb_p 0 42f
cfb_n fb_n 0 42f

* break the latches' symmetry
ik1 0 d1p pulse(0 20u 0.5n 10p 10p 50p 1)
ik2 0 d2p pulse(0 20u 0.5n 10p 10p 50p 1)
ik3 0 d3p pulse(0 20u 0.5n 10p 10p 50p 1)
ik4 0 fb_p pulse(0 20u 0.5n 10p 10p 50p 1)

.control
set num_threads=1
let swing_max = 0
let vbc_max = 0
let vce_max = 0
let mos_vmax = 0
let vcs_max = 0
foreach f 4e9 5.9e9
  alterparam fin=$f
  reset
  let fin = $f
  let step = 1/(50*fin)
  tran $&step 36n
  set tag = "4g0"
  if fin > 5e9
    set tag = "5g9"
  end

  * count the division over four feedback cycles
  meas tran ta when v(fb_p)=v(fb_n) rise=1 td=16n
  meas tran tb when v(fb_p)=v(fb_n) rise=5 td=16n
  let ratio = fin*(tb-ta)/4
  echo ratio_$tag = $&ratio

  * find the least single-ended swing at d1 and fb, a window an output cycle
  let sw_h = 10
  let sw_f = 10
  let k = 0
  repeat 3
    let t0 = 24e-9 + k*16/fin
    let t1 = t0 + 16/fin
    meas tran fh max v(fb_p) from=$&t0 to=$&t1
    meas tran fl min v(fb_p) from=$&t0 to=$&t1
    meas tran hh max v(d1p) from=$&t0 to=$&t1
    meas tran hl min v(d1p) from=$&t0 to=$&t1
    let sw_f = min(sw_f, fh - fl)
    let sw_h = min(sw_h, hh - hl)
    let k = k + 1
  end
  let mv = 1000*sw_h
  echo swing_hbt_mv_$tag = $&mv
  let mv = 1000*sw_f
  echo swing_fb_mv_$tag = $&mv

  * read the HBT latch: swing and base-collector forward voltage
  meas tran mh max v(xh.mp) from=16n to=36n
  meas tran ml min v(xh.mp) from=16n to=36n
  meas tran sh max v(xh.sn) from=16n to=36n
  meas tran sl min v(xh.sn) from=16n to=36n
  let swing_max = max(swing_max, max(mh - ml, sh - sl))
  let vbc = max(max(v(xh.sn)-v(xh.mp), v(xh.sp)-v(xh.mn)), max(v(xh.mp)-v(xh.sp), v(xh.mn)-v(xh.sn)))
  let vbc = max(vbc, abs(v(xh.mp)-v(xh.mn)))
  let vbc = max(vbc, abs(v(xh.sp)-v(xh.sn)))
  let vbc_max = max(vbc_max, vecmax(vbc))

  * check the stress: HBT collector to emitter and to substrate, highest MOS node
  let vce = max(v(xh.mp)-v(xh.edm), v(xh.mn)-v(xh.elm))
  let vce = max(vce, max(v(xh.sp)-v(xh.eds), v(xh.sn)-v(xh.els)))
  let vce = max(vce, max(v(xh.edm)-v(xh.etm), v(xh.eds)-v(xh.ets)))
  let vce = max(vce, max(v(xh.vefc)-v(xh.efp), v(xh.vefc)-v(xh.efn)))
  let vce_max = max(vce_max, vecmax(vce))
  let vcs = max(max(v(xh.mp), v(xh.mn)), max(v(xh.sp), v(xh.sn)))
  let vcs_max = max(vcs_max, vecmax(vcs))
  let hi = max(max(max(v(d2p), v(d2n)), max(v(d3p), v(d3n))), max(v(fb_p), v(fb_n)))
  let hi = max(hi, max(v(xc1.mp), v(xc1.mn)))
  let hi = max(hi, max(v(xc2.mp), v(xc2.mn)))
  let hi = max(hi, max(v(xc3.mp), v(xc3.mn)))
  let mos_vmax = max(mos_vmax, vecmax(max(hi, v(vdd))))

  * read the supply currents
  meas tran ic avg i(vvcc) from=16n to=36n
  meas tran id avg i(vvdd) from=16n to=36n
  let ma = -1000*ic
  echo i_vcc_ma_$tag = $&ma
  let ma = -1000*id
  echo i_vdd_ma_$tag = $&ma
end
echo hbt_latch_swing_v = $&swing_max
echo hbt_vbc_max_v = $&vbc_max
echo hbt_vce_max_v = $&vce_max
echo hbt_vcs_max_v = $&vcs_max
echo mos_vmax_v = $&mos_vmax
.endc
.end
