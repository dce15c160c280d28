grelock oscillator gain from settled sections

* power the oscillator in band 8
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

* step vctrl from 1.0 to 1.25 V, 14 ns a section
vct vctrl 0 pwl(0 1.0 14n 1.0 14.2n 1.25 28n 1.25)
xvco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd 0 vco
cl_op out_p 0 40f
cl_on out_n 0 40f
cl_bp buf_p 0 30f
cl_bn buf_n 0 30f
bdiff diff 0 v=v(out_p)-v(out_n)

* start the tank
ikick 0 out_p pwl(0 0 20p 1m 80p 1m 100p 0)
.options method=trap rshunt=1e12
.tran 2p 28n 0 2p

* measure ten cycles before each section's end
.meas tran t10_a trig v(diff) val=0 rise=1 td=11.5n targ v(diff) val=0 rise=11 td=11.5n
.meas tran t10_b trig v(diff) val=0 rise=1 td=25.5n targ v(diff) val=0 rise=11 td=25.5n
.meas tran f_a_ghz param='10/t10_a*1e-9'
.meas tran f_b_ghz param='10/t10_b*1e-9'
.meas tran kvco_mhz_per_v param='(f_b_ghz-f_a_ghz)/0.25*1e3'
.end
