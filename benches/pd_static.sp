grelock pd static currents, for the extractions' sink ratio

* hold the inputs still at their levels, icp at 1.2 V, and read +-I in the two states of the XOR
* The second state swaps fb about its common mode (0.9 V +- 0.24 V, as the .param).
.param fbcm=0.9 fbsw=0.24
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ven en 0 {vdd}
vrp ref_p 0 {vdd}
vrn ref_n 0 0
vfp fb_p 0 {fbcm-fbsw}
vfn fb_n 0 {fbcm+fbsw}
vicp icp 0 1.2
xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd
.control
set num_threads=1
op
let ia = i(vicp)
set ia = $&ia
alter vfp dc = 1.14
alter vfn dc = 0.66
op
let ia = $ia
let ib = i(vicp)
* icp out of pd = i(vicp): +I in one state, the sink's 2I less I in the other
let iup_ua = 1e6*(ia + ib + abs(ia - ib))/2
let idn_ua = -1e6*(ia + ib - abs(ia - ib))/2
let sink_ratio_pct = 100*((iup_ua + idn_ua)/(2*iup_ua) - 1)
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "sink_ratio_pct = $&sink_ratio_pct"
.endc
.end
