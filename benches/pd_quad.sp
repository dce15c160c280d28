grelock pd at quadrature, loaded as in the loop

* measure +-I with icp held, then run at quadrature into the filter
.param fref=312.5e6 tref={1/fref} fbcm=0.9 fbsw=0.24 tfb=400p vicp=1.2 tcal=12n
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ven en 0 {vdd}
* flip fb once with ref_p low, then run both at fref, fb_p rising a quarter period after ref_p
vrp ref_p 0 pulse(0 {vdd} {tcal} 40p 40p {tref/2-40p} {tref})
vrn ref_n 0 pulse({vdd} 0 {tcal} 40p 40p {tref/2-40p} {tref})
vfp fb_p 0 pwl(0 {fbcm+fbsw} {tcal/2} {fbcm+fbsw} {tcal/2+tfb} {fbcm-fbsw} {tcal+tref/4-tfb/2} {fbcm-fbsw}
+ {tcal+tref/4+tfb/2} {fbcm+fbsw} {tcal+3*tref/4-tfb/2} {fbcm+fbsw} {tcal+3*tref/4+tfb/2} {fbcm-fbsw} {tcal+5*tref/4-tfb/2} {fbcm-fbsw}) r={tcal+tref/4-tfb/2}
bfn fb_n 0 v={2*fbcm} - v(fb_p)
xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd
* load icp with the filter's elements at typ (C2 with the route, C3 with the varactors and the route)
vicp icp icpl 0
r1 icpl c1t 3.6k
c1 c1t 0 23.8p
c2 icpl 0 0.51p
r3 icpl vctrl 2k
c3 vctrl 0 0.6p
* hold icp at 1.2 V until tcal
vcal cal 0 {vicp}
vctl ctl 0 pwl(0 1 {tcal} 1 {tcal+10p} 0)
scal icpl cal ctl 0 swcal
.model swcal sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
.options method=trap
.control
set num_threads=1
tran 5p 94n 0 5p
* uniform 5 ps grid (all vectors) so that plain means are time averages
linearize
meas tran i1_a avg i(vicp) from=3n to=6n
meas tran i2_a avg i(vicp) from=9n to=12n
meas tran imean_a avg i(vicp) from=28n to=92n  $ twenty reference periods
meas tran ivcc_a avg i(vcc) from=28n to=92n
meas tran ivdd_a avg i(vdd) from=28n to=92n
meas tran vicp_min min v(icpl) from=28n to=92n
meas tran vicp_max max v(icpl) from=28n to=92n
* icp out of pd = i(vicp): +I in one state, -I in the other
let iup_ua = 1e6*(i1_a + i2_a + abs(i1_a - i2_a))/2
let idn_ua = -1e6*(i1_a + i2_a - abs(i1_a - i2_a))/2
let imean_ua = imean_a*1e6
let imean_pct = 100*imean_ua/((iup_ua + idn_ua)/2)
let i_vcc_ma = -ivcc_a*1e3
let i_vdd_ma = -ivdd_a*1e3
let power_mw = i_vcc_ma*v(vcc)[0] + i_vdd_ma*v(vdd)[0]
* static phase offset at the reference: imean / Kpd, Kpd = 2I/pi per radian
let offset_ps = 1e12*(imean_ua/(2*iup_ua/pi))/(2*pi*312.5e6)
echo "imean_ua = $&imean_ua"
echo "imean_pct = $&imean_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "offset_ps = $&offset_ps"
echo "vicp_min_v = $&vicp_min"
echo "vicp_max_v = $&vicp_max"
echo "i_vcc_ma = $&i_vcc_ma"
echo "i_vdd_ma = $&i_vdd_ma"
echo "power_mw = $&power_mw"
.endc
.end
