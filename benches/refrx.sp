* refrx bench: skew of ref_p and ref_n edges, duty, current (312.5 MHz, 50% input, 100 ps edges)
* The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the refrx and div4 cells.
* Loads as in grelock_core: the pd's ref inputs (6 fF each side), the routes (80 um to the pd and
* the reference div4 on ref_p, 16 fF; 60 um to the pd on ref_n, 12 fF) and the reference div4 on ref_p.
* Prints: skew_ps (largest |ref_p - ref_n| crossing time difference over both edges, 4 cycles),
* duty_pct (ref_p), duty_n_pct (ref_n, its low time share), i_vdd_ma (refrx only),
* stress_v (worst node excursion from the opposite rail, <= 1.32).
.param fref=312.5e6 tedge=100p
vdd vdd 0 {vdd}
vdr vddr 0 {vdd}
vin ref_in 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
xrx ref_in ref_p ref_n vddr 0 refrx
cpdp ref_p 0 6f
cpdn ref_n 0 6f
crtp ref_p 0 16f
crtn ref_n 0 12f
xdv ref_p q0 q1 vdd 0 div4
cq0 q0 0 10f
cq1 q1 0 10f
.tran 5p 25n
.control
run
let vh = v(vdd)[0]/2
let tp = 1/312.5e6
let skew = 0
let k = 0
repeat 4
  let n = k + 4
  meas tran tpr when v(ref_p)=$&vh rise=$&n
  meas tran tnf when v(ref_n)=$&vh fall=$&n
  meas tran tpf when v(ref_p)=$&vh fall=$&n
  meas tran tnr when v(ref_n)=$&vh rise=$&n
  let d1 = abs(tpr-tnf)
  let d2 = abs(tpf-tnr)
  if d1 gt skew
    let skew = d1
  end
  if d2 gt skew
    let skew = d2
  end
  let k = k + 1
end
let skew_ps = 1e12*skew
meas tran ta when v(ref_p)=$&vh rise=4
meas tran tb when v(ref_p)=$&vh fall=1 from=$&ta
meas tran tc when v(ref_p)=$&vh rise=8
let duty_pct = 100*(tb-ta)/((tc-ta)/4)
meas tran na when v(ref_n)=$&vh fall=4
meas tran nb when v(ref_n)=$&vh rise=1 from=$&na
meas tran nc when v(ref_n)=$&vh fall=8
let duty_n_pct = 100*(nb-na)/((nc-na)/4)
meas tran iav avg i(vdr) from=$&ta to=$&tc
let i_vdd_ma = -1000*iav
* stress: every refrx MOS has its terminals on rails or these nodes
let vsup = v(vdd)[0]
let stress_v = 0
foreach nd ref_p ref_n xrx.x xrx.y xrx.z
  let hi = maximum(v($nd))
  let lo = vsup - minimum(v($nd))
  if hi gt stress_v
    let stress_v = hi
  end
  if lo gt stress_v
    let stress_v = lo
  end
end
echo skew_ps = $&skew_ps
echo duty_pct = $&duty_pct
echo duty_n_pct = $&duty_n_pct
echo i_vdd_ma = $&i_vdd_ma
echo stress_v = $&stress_v
.endc
.end
