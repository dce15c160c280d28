grelock pd at quadrature on its real drive

* pick the corner's hardest reference: typ 306.25, slow 312.5, fast 300 MHz
.param fref = {vcc < 2.45 ? 312.5e6 : (vcc > 2.55 ? 300e6 : 306.25e6)}
.param tref = {1/fref}
.param tdel = 0
.param ts = {1n+tdel}
* icp let go after 7 periods, the mean over 10 from the twelfth (the divider's coupling settles over about ten),
* then fb and ref held still at tc for +-I
.param tw = {ts+12*tref}
.param tc = {ts+24*tref}
.param vicp = 1.2

* the blocks that drive pd in the core
.include ../blocks/refrx.spice
.include ../blocks/div4.spice
.include ../blocks/div2_cml.spice
.include ../blocks/cml2cmos.spice

* converge the receiver's operating point at slow
.options gmin=1e-11

* power the blocks
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* drive ref_in from a CMOS buffer: the reference until tc, then low, then high from tc + 6 ns
vrd rd rd0 pulse({vdd} 0 {tref/2-80p} 80p 80p {tref/2-80p} {tref} {floor(tc/tref)})
vflip rd0 0 pwl(0 0 {tc+6n} 0 {tc+6n+80p} {-vdd})
xbp ref_in rd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbn ref_in rd 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
cw_in ref_in 0 20f

* drive the last divider's input at the previous stage's level through its 5 kOhm loads
* The source starts at ts, and the divider's reset is released with it, so tdel moves fb alone; both stop at tc.
* Its swing, 0.45 V a side from vdd, lies inside the chain's 0.32 to 0.64 V (div_range bench).
vsp sp 0 pulse({vdd} {vdd-0.45} {ts} 60p 60p {tref/4-60p} {tref/2} {2*floor((tc-ts)/tref)})
vsn sn 0 pulse({vdd-0.45} {vdd} {ts} 60p 60p {tref/4-60p} {tref/2} {2*floor((tc-ts)/tref)})
rsp sp d3_p 5k
rsn sn d3_n 5k
c3p d3_p 0 13f        ; the previous stage's own drains, about 9 fF at s = 0.5, and its 20 um of wire
c3n d3_n 0 13f
vrr rr 0 pwl(0 0 {ts-tref/8} 0 {ts-tref/8+80p} {vdd} {tc} {vdd} {tc+80p} 0)
xrp fb_rst rr vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn fb_rst rr 0 0 sg13_lv_nmos w=0.5u l=0.13u
cw_rst fb_rst 0 30f

* the core around pd: receiver, reference div4, last divider, feedback converter
xrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx
xdref ref_p clk_ref ref_q1 vdd 0 div4
xd4 d3_p d3_n fb_rst fb_n fb_p vdd 0 div2_cml s=0.4
xcfb fb_p fb_n en fbc vdd 0 cml2cmos s=0.25
cw_ref_p ref_p 0 20f
cw_ref_n ref_n 0 12f
cw_ref_e ref_e 0 12f
cw_fb_p fb_p 0 12f
cw_fb_n fb_n 0 12f
cw_fbc fbc 0 4f
cw_q clk_ref 0 10f
cw_q1 ref_q1 0 10f
cw_ok ref_ok 0 20f

* pd on a vdd of its own, so its supply currents read apart
vpd vddp 0 {vdd}
xpd ref_p ref_n fb_p fb_n en icp vddp vcc 0 pd

* load icp with the filter's elements at typ (C2 with the route, C3 with the varactors and the route)
vicp icp icpl 0
r1 icpl c1t 3.24k
c1 c1t 0 27.3p
c2 icpl 0 0.36p
r3 icpl vctrl 2k
c3 vctrl 0 0.43p

* hold icp at vicp until five periods before the mean, and again from tc
vcal cal 0 {vicp}
vctl ctl 0 pwl(0 1 {tw-5*tref} 1 {tw-5*tref+10p} 0 {tc} 0 {tc+10p} 1)
scal icpl cal ctl 0 swcal
.model swcal sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* set the reference div4's dynamic nodes for the operating point
* The receiver's nodesets of the release bench stopped this deck's operating point at slow_cold and fast.
.ic v(xdref.a)=0 v(xdref.b)=0

.options method=trap
.control
set num_threads=1

* find fb's phase from ref_p in a short run, then move the divider's drive to put fb_p's rise a quarter period after ref_p's
* A second short run corrects the move: the detector's own kick on fb changes with the phase.
* Values pass between the runs as variables, since each run starts a plot of its own.
tran 5p 46n 0 10p
meas tran vdd_v avg v(vdd)
let vh = vdd_v/2
meas tran t_r when v(ref_p)=$&vh rise=13
meas tran t_f when v(fb_p)=v(fb_n) rise=1 td=$&t_r
meas tran t_r2 when v(ref_p)=$&vh rise=14
let tp = t_r2 - t_r
let lag = t_f - t_r
let shift = tp/4 - lag
let shift = shift - tp*floor(shift/tp)
set vh = $&vh
set tp = $&tp
set shift = $&shift
echo "# fb_p rises $&lag s after ref_p; the divider's drive moves $&shift s"
alterparam tdel=$&shift
reset
tran 5p 46n 0 10p
meas tran t_r when v(ref_p)=$vh rise=13
meas tran t_f when v(fb_p)=v(fb_n) rise=1 td=$&t_r
let tp = $tp
let lag = t_f - t_r
let shift = $shift + tp/4 - lag
let shift = shift - tp*floor(shift/tp)
let tw = 1n + shift + 12*tp
let te = tw + 10*tp
let tc = 1n + shift + 24*tp
let tend = tc + 10.5n
set tw = $&tw
set te = $&te
set tc = $&tc
set tend = $&tend
echo "# fb_p rises $&lag s after ref_p; the divider's drive moves $&shift s"
alterparam tdel=$&shift
reset

* run at quadrature into the filter, then measure +-I with icp held and fb and ref still
tran 5p $tend 0 10p
* uniform 5 ps grid (all vectors) so that plain means are time averages
linearize
* the divider's reset takes about 2.5 ns to hold fb
let c1 = $tc + 4n
let c2 = $tc + 6n
let c3 = $tc + 8.5n
meas tran i1_a avg i(vicp) from=$&c1 to=$&c2
meas tran i2_a avg i(vicp) from=$&c3 to=$tend
meas tran imean_a avg i(vicp) from=$tw to=$te
meas tran ivcc_a avg i(vvcc) from=$tw to=$te
meas tran ivdd_a avg i(vpd) from=$tw to=$te
meas tran vicp_min min v(icpl) from=$tw to=$te
meas tran vicp_max max v(icpl) from=$tw to=$te
meas tran q_r when v(ref_p)=$vh rise=1 td=$tw
meas tran q_f when v(fb_p)=v(fb_n) rise=1 td=$&q_r
let tp = $tp
let quad_error_deg = 360*(q_f - q_r)/tp - 90
* icp out of pd = i(vicp): +I in one state, -I in the other
let iup_ua = 1e6*(i1_a + i2_a + abs(i1_a - i2_a))/2
let idn_ua = -1e6*(i1_a + i2_a - abs(i1_a - i2_a))/2
let imean_ua = imean_a*1e6
let imean_pct = 100*imean_ua/((iup_ua + idn_ua)/2)
let i_vcc_ma = -ivcc_a*1e3
let i_vdd_ma = -ivdd_a*1e3
let power_mw = i_vcc_ma*v(vcc)[0] + i_vdd_ma*v(vddp)[0]
let fref_mhz = 1e-6/tp
* static phase offset at the reference: imean / Kpd, Kpd = 2I/pi per radian
let offset_ps = 1e12*(imean_ua/(2*iup_ua/pi))*tp/(2*pi)
echo "fref_mhz = $&fref_mhz"
echo "quad_error_deg = $&quad_error_deg"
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
