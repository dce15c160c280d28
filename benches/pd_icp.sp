* pd current-stage compliance (design review DR-3)
.param fbcm=1.0 fbsw=0.125
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
* drive the inputs as the top does: refrx's output inverters (500 Ohm), the last divider's 6.25 kOhm loads,
* en from the logic (1 kOhm); at DC only the levels matter
vrp srp 0 {vdd}
vrn srn 0 0
vfp sfp 0 {fbcm-fbsw}
vfn sfn 0 {fbcm+fbsw}
ven sen 0 {vdd}
rrp srp ref_p 500
rrn srn ref_n 500
rfp sfp fb_p 6.25k
rfn sfn fb_n 6.25k
ren sen en 1k
vicp icp 0 1.2
xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd
.control
set num_threads=1
* measure supplies, XOR high
op
let ivcc_h = -i(vcc)
let ivdd_h = -i(vdd)
dc vicp 0.3 2.2 0.1
let up = i(vicp)*1e6
let icpv = v(icp)
let st_qs = vecmax(v(icp)-v(xpd.es))
let st_qr = vecmax(v(xpd.vq)-v(xpd.er))
let st_qh = vecmax(v(vcc)-v(xpd.vbr))
let st_lv = vecmax(v(xpd.es2))
let st_vb = vecmax(v(xpd.vbr))
* hold the XOR low
alter vfp dc = 1.125
alter vfn dc = 0.875
op
let ivcc_l = -i(vcc)
let ivdd_l = -i(vdd)
dc vicp 0.3 2.2 0.1
let dn = -i(vicp)*1e6
let st_qs2 = vecmax(v(icp)-v(xpd.es))
let st_qh2 = vecmax(v(vcc)-v(xpd.vbr))
let st_lv2 = vecmax(v(xpd.es2))
let st_vb2 = vecmax(v(xpd.vbr))
* disable the stage
alter ven dc = 0
dc vicp 0.3 2.2 0.1
let off = abs(i(vicp))*1e6
let st_qs3 = vecmax(v(icp)-v(xpd.es))
let st_qh3 = vecmax(v(vcc)-v(xpd.vbr))
let st_qr3 = vecmax(v(xpd.vq)-v(xpd.er))
* collect figures at 0.4, 1.2, 2.0 V
let upv = dc1.up
let dnv = dc2.dn
let iup_ua_0v4 = upv[1]
let iup_ua_1v2 = upv[9]
let iup_ua_2v0 = upv[17]
let idn_ua_0v4 = dnv[1]
let idn_ua_1v2 = dnv[9]
let idn_ua_2v0 = dnv[17]
let w = vector(17)
let upw = upv[1,17]
let dnw = dnv[1,17]
let iup_err_pct = 100*vecmax(abs(upw-500))/500
let idn_err_pct = 100*vecmax(abs(dnw-500))/500
let iup_flat_pct = 100*vecmax(abs(upw-upv[9]))/upv[9]
let idn_flat_pct = 100*vecmax(abs(dnw-dnv[9]))/dnv[9]
let ioff_ua = vecmax(dc3.off)
let i_vcc_ma = 1e3*(op1.ivcc_h+op2.ivcc_l)/2
let i_vdd_ma = 1e3*(op1.ivdd_h+op2.ivdd_l)/2
let vddv = v(vdd)[0]
let vccv = v(vcc)[0]
let power_mw = i_vcc_ma*vccv + i_vdd_ma*vddv
let mn = vector(8)
let mn[0] = 2.2-dc1.st_qs
let mn[1] = 2.2-dc2.st_qs2
let mn[2] = 2.2-st_qs3
let mn[3] = 2.2-dc1.st_qr
let mn[4] = 2.2-st_qr3
let mn[5] = 2.2-dc1.st_qh
let mn[6] = 2.2-dc2.st_qh2
let mn[7] = 2.2-st_qh3
let m_npn = vecmin(mn)
let ml = vector(5)
let ml[0] = 1.32-vddv
let ml[1] = 1.32-dc1.st_lv
let ml[2] = 1.32-dc2.st_lv2
let ml[3] = 1.32-dc1.st_vb
let ml[4] = 1.32-dc2.st_vb2
let m_lv = vecmin(ml)
let m_hv = 3.6-vccv
let sm = vector(3)
let sm[0] = m_npn
let sm[1] = m_lv
let sm[2] = m_hv
let stress_margin_v = vecmin(sm)
let junction_margin_v = 2.625-vccv
echo "iup_ua_0v4 = $&iup_ua_0v4"
echo "iup_ua_1v2 = $&iup_ua_1v2"
echo "iup_ua_2v0 = $&iup_ua_2v0"
echo "idn_ua_0v4 = $&idn_ua_0v4"
echo "idn_ua_1v2 = $&idn_ua_1v2"
echo "idn_ua_2v0 = $&idn_ua_2v0"
echo "iup_err_pct = $&iup_err_pct"
echo "idn_err_pct = $&idn_err_pct"
echo "iup_flat_pct = $&iup_flat_pct"
echo "idn_flat_pct = $&idn_flat_pct"
echo "ioff_ua = $&ioff_ua"
echo "i_vcc_ma = $&i_vcc_ma"
echo "i_vdd_ma = $&i_vdd_ma"
echo "power_mw = $&power_mw"
echo "npn_vce_margin_v = $&m_npn"
echo "lv_margin_v = $&m_lv"
echo "stress_margin_v = $&stress_margin_v"
echo "junction_margin_v = $&junction_margin_v"
echo "# table: icp_v  +I_ua  -I_ua"
let k = 0
while k < 20
  let vv = dc1.icpv[k]
  let a = upv[k]
  let b = dnv[k]
  echo "# $&vv $&a $&b"
  let k = k + 1
end
.endc
.end
