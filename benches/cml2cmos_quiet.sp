* cml2cmos quiet with en low (design review DR-7)
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias the buffers' sinks from a copy of the oscillator's reference diode, as the clkout bench does
xrref vcc vbt 0 rppd w=0.5u l=16.5u
xqref vbt vbt eref 0 npn13G2v Nx=1
xreref eref 0 0 rppd w=0.5u l=1.8u
xcref vbt 0 cap_cmim w=20u l=20u

* case A: en low from power-up, the tank still at its centre tap, through the oscillator's buffer
.param tcm=1.71 rtank=200 a1=0.312
vsa vdda 0 {vdd}
vena ena_src 0 0
rena ena_src ena 1k
vta sta 0 {tcm}
rtpa sta tpa {rtank}
rtna sta tna {rtank}
xba tpa tna vbt opa ona inpa inna vcc 0 vco_buf
copa opa 0 40f
cona ona 0 40f
xa inpa inna ena outa vdda 0 cml2cmos s=1
cla outa 0 50f

* case B: disabled while the tank runs at 5 GHz with the least swing of the corners (clkout bench)
venb enb_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
renb enb_src enb 1k
vtpb spb 0 sin({tcm} {a1} 5e9 0 0 0)
vtnb snb 0 sin({tcm} {a1} 5e9 0 0 180)
rtpb spb tpb {rtank}
rtnb snb tnb {rtank}
xbb tpb tnb vbt opb onb inpb innb vcc 0 vco_buf
copb opb 0 40f
conb onb 0 40f
xb inpb innb enb outb vdd 0 cml2cmos s=1
clb outb 0 50f
.tran 4p 20n
.control
run
let vh = v(vdd)[0]/2
let npt = length(time)
let tt = time[1,npt-1]
* count case A crossings
let ba = v(outa) gt vh
let ca = abs(ba[1,npt-1] - ba[0,npt-2])
let quiet_edges = mean(ca)*length(ca)
let quiet_vmax_v = maximum(v(outa))
meas tran ia avg i(vsa) from=10n to=20n
let i_off_ua = -1e6*ia
* count case B crossings
let bb = v(outb) gt vh
let cb = abs(bb[1,npt-1] - bb[0,npt-2])
let won = (tt ge 5n) and (tt lt 10n)
let woff = tt ge 12n
let con = cb and won
let coff = cb and woff
let on_edges = mean(con)*length(con)
let off_edges = mean(coff)*length(coff)
meas tran off_vmax_v max v(outb) from=12n to=20n
echo quiet_edges = $&quiet_edges
echo quiet_vmax_v = $&quiet_vmax_v
echo i_off_ua = $&i_off_ua
echo on_edges = $&on_edges
echo off_edges = $&off_edges
echo off_vmax_v = $&off_vmax_v
.endc
.end
