* cml2cmos quiet with en low (design review DR-7)
.param amp=0.15 cm=1.1
vdd vdd 0 {vdd}
* hold en low from power-up; inputs through the oscillator's buffer taps (400 Ohm), en from the logic (1 kOhm)
vsa vdda 0 {vdd}
vena ena_src 0 0
rena ena_src ena 1k
vcma srca 0 {cm}
vcna srcna 0 {cm}
rcpa srca inpa 400
rcna srcna inna 400
xa inpa inna ena outa vdda 0 cml2cmos s=1
cla outa 0 50f
* disable while running
venb enb_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
renb enb_src enb 1k
vipb srcb 0 sin({cm} {amp} 5e9 0 0 0)
vinb srcnb 0 sin({cm} {amp} 5e9 0 0 180)
rcpb srcb inpb 400
rcnb srcnb innb 400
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
