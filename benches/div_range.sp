* div_range: divider chain range bench (design review DR-7): div2_hbt and three div2_cml, 4.0 and 5.9 GHz
* The sign-off tool supplies the models, .param vdd/vcc, .temp and the cells div2_hbt and div2_cml.
* Drive: ideal differential sine at the worst level from the oscillator followers, 200 mV peak per
* side on a 1.6 V common mode. Loads: pd fb gates 10 fF and cml2cmos 20 fF per side, routes as cw_*.
* Prints per input frequency: ratio (fin/f_fb, 16 when dividing), least single-ended peak-to-peak swing
* of the div2_hbt output and of fb (one window per output cycle), output common modes, supply
* currents, and device stress: largest npn13G2 Vce, largest HBT collector-to-substrate voltage and
* largest voltage across any MOS pair of terminals in the div2_cml cells (max node - min node).
* Fixed stop time 36 ns, step 1/(50 fin); measures from 16 ns on. Start from the operating point; a
* 20 uA, 50 ps kick on each stage's output at 0.5 ns stands for noise and breaks the exact p/n
* symmetry that a simulation otherwise keeps.
.param fin=4e9
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vip in_p 0 sin(1.6 0.2 {fin} 0 0 0)
vin in_n 0 sin(1.6 -0.2 {fin} 0 0 0)
xh in_p in_n d1p d1n vcc 0 div2_hbt
xc1 d1p d1n d2p d2n vdd 0 div2_cml s=1
xc2 d2p d2n d3p d3n vdd 0 div2_cml s=0.5
xc3 d3p d3n fb_p fb_n vdd 0 div2_cml s=0.4
cw_d2p d2p 0 4f    ; 20 um route to the second div2_cml
cw_d2n d2n 0 4f    ; 20 um
cw_d3p d3p 0 4f    ; 20 um route to the third div2_cml
cw_d3n d3n 0 4f    ; 20 um
cw_fbp fb_p 0 20f  ; 100 um route to the pd and cml2cmos
cw_fbn fb_n 0 20f  ; 100 um
cpd_p fb_p 0 10f   ; pd fb inputs: two MOS gates per side
cpd_n fb_n 0 10f
ccc_p fb_p 0 20f   ; cml2cmos input (AC-coupled) per side
ccc_n fb_n 0 20f
ik1 0 d1p pulse(0 20u 0.5n 10p 10p 50p 1)
ik2 0 d2p pulse(0 20u 0.5n 10p 10p 50p 1)
ik3 0 d3p pulse(0 20u 0.5n 10p 10p 50p 1)
ik4 0 fb_p pulse(0 20u 0.5n 10p 10p 50p 1)
.control
set num_threads=1
let vce_max = 0
let vcs_max = 0
let mos_hi = 0
let mos_lo = 0
let ivcc_max = 0
let ivdd_max = 0
tran 5p 36n
let fin = 4e+09
meas tran tfa_4g0 when v(fb_p)=v(fb_n) rise=1 td=16n
meas tran tfb_4g0 when v(fb_p)=v(fb_n) rise=5 td=16n
let ratio_4g0 = fin*(tfb_4g0-tfa_4g0)/4
echo ratio_4g0 = $&ratio_4g0
let sw = 10
let k = 0
repeat 8
  let ta = 26e-9 + k*2/fin
  let tb = ta + 2/fin
  meas tran hi_p max v(d1p) from=$&ta to=$&tb
  meas tran lo_p min v(d1p) from=$&ta to=$&tb
  if hi_p - lo_p < sw
    let sw = hi_p - lo_p
  end
  meas tran hi_n max v(d1n) from=$&ta to=$&tb
  meas tran lo_n min v(d1n) from=$&ta to=$&tb
  if hi_n - lo_n < sw
    let sw = hi_n - lo_n
  end
  let k = k + 1
end
let swing_hbt_mv_4g0 = 1000*sw
echo swing_hbt_mv_4g0 = $&swing_hbt_mv_4g0
let cmv = (v(d1p)+v(d1n))/2
meas tran cm_hbt_4g0 avg cmv from=16n to=36n
echo cm_hbt_v_4g0 = $&cm_hbt_4g0
let sw = 10
let k = 0
repeat 3
  let ta = 24e-9 + k*16/fin
  let tb = ta + 16/fin
  meas tran hi_p max v(fb_p) from=$&ta to=$&tb
  meas tran lo_p min v(fb_p) from=$&ta to=$&tb
  if hi_p - lo_p < sw
    let sw = hi_p - lo_p
  end
  meas tran hi_n max v(fb_n) from=$&ta to=$&tb
  meas tran lo_n min v(fb_n) from=$&ta to=$&tb
  if hi_n - lo_n < sw
    let sw = hi_n - lo_n
  end
  let k = k + 1
end
let swing_fb_mv_4g0 = 1000*sw
echo swing_fb_mv_4g0 = $&swing_fb_mv_4g0
let cmv = (v(fb_p)+v(fb_n))/2
meas tran cm_fb_4g0 avg cmv from=16n to=36n
echo cm_fb_v_4g0 = $&cm_fb_4g0
meas tran ic_4g0 avg i(vvcc) from=16n to=36n
meas tran id_4g0 avg i(vvdd) from=16n to=36n
let i_vcc_ma_4g0 = -1000*ic_4g0
let i_vdd_ma_4g0 = -1000*id_4g0
echo i_vcc_ma_4g0 = $&i_vcc_ma_4g0
echo i_vdd_ma_4g0 = $&i_vdd_ma_4g0
if i_vcc_ma_4g0 > ivcc_max
  let ivcc_max = i_vcc_ma_4g0
end
if i_vdd_ma_4g0 > ivdd_max
  let ivdd_max = i_vdd_ma_4g0
end
let t = vecmax(v(xh.nbb)-v(xh.vbck))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.nrt)-v(xh.ert))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.nrs1)-v(xh.nrs2))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.nrs2)-0)
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mp)-v(xh.edm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mn)-v(xh.edm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mp)-v(xh.elm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mn)-v(xh.elm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.edm)-v(xh.etm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.elm)-v(xh.etm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.etm)-v(xh.etm_e))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sp)-v(xh.eds))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sn)-v(xh.eds))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sp)-v(xh.els))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sn)-v(xh.els))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.eds)-v(xh.ets))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.els)-v(xh.ets))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.ets)-v(xh.ets_e))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.vefc)-v(xh.efp))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.vefc)-v(xh.efn))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.vtop))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.vefc))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.mp))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.mn))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.sp))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.sn))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.nbb))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.nrt))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.nrs1))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.edm))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.elm))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.eds))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.els))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.etm))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.ets))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(d1p))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(d1n))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xc1.mp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.mp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.mn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.mn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.am))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.am))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.bm))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.bm))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.as))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.as))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.bs))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.bs))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.ckp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.ckp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.ckn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.ckn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.nb))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.nb))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d2p))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d2p))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d2n))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d2n))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(vdd))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(vdd))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.mp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.mp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.mn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.mn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.am))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.am))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.bm))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.bm))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.as))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.as))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.bs))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.bs))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.ckp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.ckp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.ckn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.ckn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.nb))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.nb))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d3p))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d3p))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d3n))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d3n))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(vdd))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(vdd))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.mp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.mp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.mn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.mn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.am))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.am))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.bm))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.bm))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.as))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.as))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.bs))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.bs))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.ckp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.ckp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.ckn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.ckn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.nb))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.nb))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(fb_p))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(fb_p))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(fb_n))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(fb_n))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(vdd))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(vdd))
if t < mos_lo
  let mos_lo = t
end
alterparam fin=5.9e9
reset
tran 3.39p 36n
let fin = 5.9e+09
meas tran tfa_5g9 when v(fb_p)=v(fb_n) rise=1 td=16n
meas tran tfb_5g9 when v(fb_p)=v(fb_n) rise=5 td=16n
let ratio_5g9 = fin*(tfb_5g9-tfa_5g9)/4
echo ratio_5g9 = $&ratio_5g9
let sw = 10
let k = 0
repeat 8
  let ta = 26e-9 + k*2/fin
  let tb = ta + 2/fin
  meas tran hi_p max v(d1p) from=$&ta to=$&tb
  meas tran lo_p min v(d1p) from=$&ta to=$&tb
  if hi_p - lo_p < sw
    let sw = hi_p - lo_p
  end
  meas tran hi_n max v(d1n) from=$&ta to=$&tb
  meas tran lo_n min v(d1n) from=$&ta to=$&tb
  if hi_n - lo_n < sw
    let sw = hi_n - lo_n
  end
  let k = k + 1
end
let swing_hbt_mv_5g9 = 1000*sw
echo swing_hbt_mv_5g9 = $&swing_hbt_mv_5g9
let cmv = (v(d1p)+v(d1n))/2
meas tran cm_hbt_5g9 avg cmv from=16n to=36n
echo cm_hbt_v_5g9 = $&cm_hbt_5g9
let sw = 10
let k = 0
repeat 3
  let ta = 24e-9 + k*16/fin
  let tb = ta + 16/fin
  meas tran hi_p max v(fb_p) from=$&ta to=$&tb
  meas tran lo_p min v(fb_p) from=$&ta to=$&tb
  if hi_p - lo_p < sw
    let sw = hi_p - lo_p
  end
  meas tran hi_n max v(fb_n) from=$&ta to=$&tb
  meas tran lo_n min v(fb_n) from=$&ta to=$&tb
  if hi_n - lo_n < sw
    let sw = hi_n - lo_n
  end
  let k = k + 1
end
let swing_fb_mv_5g9 = 1000*sw
echo swing_fb_mv_5g9 = $&swing_fb_mv_5g9
let cmv = (v(fb_p)+v(fb_n))/2
meas tran cm_fb_5g9 avg cmv from=16n to=36n
echo cm_fb_v_5g9 = $&cm_fb_5g9
meas tran ic_5g9 avg i(vvcc) from=16n to=36n
meas tran id_5g9 avg i(vvdd) from=16n to=36n
let i_vcc_ma_5g9 = -1000*ic_5g9
let i_vdd_ma_5g9 = -1000*id_5g9
echo i_vcc_ma_5g9 = $&i_vcc_ma_5g9
echo i_vdd_ma_5g9 = $&i_vdd_ma_5g9
if i_vcc_ma_5g9 > ivcc_max
  let ivcc_max = i_vcc_ma_5g9
end
if i_vdd_ma_5g9 > ivdd_max
  let ivdd_max = i_vdd_ma_5g9
end
let t = vecmax(v(xh.nbb)-v(xh.vbck))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.nrt)-v(xh.ert))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.nrs1)-v(xh.nrs2))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.nrs2)-0)
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mp)-v(xh.edm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mn)-v(xh.edm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mp)-v(xh.elm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.mn)-v(xh.elm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.edm)-v(xh.etm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.elm)-v(xh.etm))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.etm)-v(xh.etm_e))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sp)-v(xh.eds))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sn)-v(xh.eds))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sp)-v(xh.els))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.sn)-v(xh.els))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.eds)-v(xh.ets))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.els)-v(xh.ets))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.ets)-v(xh.ets_e))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.vefc)-v(xh.efp))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.vefc)-v(xh.efn))
if t > vce_max
  let vce_max = t
end
let t = vecmax(v(xh.vtop))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.vefc))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.mp))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.mn))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.sp))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.sn))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.nbb))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.nrt))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.nrs1))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.edm))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.elm))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.eds))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.els))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.etm))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xh.ets))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(d1p))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(d1n))
if t > vcs_max
  let vcs_max = t
end
let t = vecmax(v(xc1.mp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.mp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.mn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.mn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.am))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.am))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.bm))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.bm))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.as))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.as))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.bs))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.bs))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.ckp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.ckp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.ckn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.ckn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc1.nb))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc1.nb))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d2p))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d2p))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d2n))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d2n))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(vdd))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(vdd))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.mp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.mp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.mn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.mn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.am))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.am))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.bm))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.bm))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.as))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.as))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.bs))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.bs))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.ckp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.ckp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.ckn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.ckn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc2.nb))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc2.nb))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d3p))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d3p))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(d3n))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(d3n))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(vdd))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(vdd))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.mp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.mp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.mn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.mn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.am))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.am))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.bm))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.bm))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.as))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.as))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.bs))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.bs))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.ckp))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.ckp))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.ckn))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.ckn))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(xc3.nb))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(xc3.nb))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(fb_p))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(fb_p))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(fb_n))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(fb_n))
if t < mos_lo
  let mos_lo = t
end
let t = vecmax(v(vdd))
if t > mos_hi
  let mos_hi = t
end
let t = vecmin(v(vdd))
if t < mos_lo
  let mos_lo = t
end
let i_vcc_ma = ivcc_max
let i_vdd_ma = ivdd_max
echo i_vcc_ma = $&i_vcc_ma
echo i_vdd_ma = $&i_vdd_ma
let hbt_vce_max_v = vce_max
let hbt_vcs_max_v = vcs_max
let mos_vmax_v = mos_hi - mos_lo
echo hbt_vce_max_v = $&hbt_vce_max_v
echo hbt_vcs_max_v = $&hbt_vcs_max_v
echo mos_vmax_v = $&mos_vmax_v
.endc
.end
