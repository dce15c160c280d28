grelock ref_e against clk_ref, and retime's setup from the logic's pins

.param fref = 312.5e6
.param tref = {1/fref}
.param treq = 20n

vvdd vdd 0 {vdd}

* drive the reference through the SoC driver's 200 Ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 0 100p 100p {tref/2-100p} {tref})
rref ref_src ref_in 200

* request the release at treq from the logic's outputs (1 kOhm, 100 ps edges)
vpd pd_en_src 0 pwl(0 0 {treq-50p} 0 {treq+50p} {vdd})
vho hold_src 0 pwl(0 {vdd} {treq-50p} {vdd} {treq+50p} 0)
vrs fb_rst_src 0 pwl(0 {vdd} {treq-50p} {vdd} {treq+50p} 0)
rpd pd_en_src pd_en_req 1k
rho hold_src hold_req 1k
rrs fb_rst_src fb_rst_req 1k

* receive the reference, divide it for the logic, retime on ref_e
xrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx
xdref ref_p clk_ref ref_q1 vdd 0 div4
xrt ref_e pd_en_req hold_req fb_rst_req pd_en hold fb_rst vdd 0 retime

* load as grelock_core does
cw_ref_p ref_p 0 20f
cw_ref_n ref_n 0 12f
cw_ref_e ref_e 0 12f
cpd_p ref_p 0 6f
cpd_n ref_n 0 6f
cw_ok ref_ok 0 20f
cck clk_ref 0 5f
cw_pd_en_req pd_en_req 0 20f
cw_hold_req hold_req 0 20f
cw_fb_rst_req fb_rst_req 0 20f
cpd_en pd_en 0 6f
cw_hold hold 0 8f
cw_rst fb_rst 0 30f
.ic v(xdref.a)=0 v(xdref.b)=0

.control
set num_threads=1
tran 2p 40n
meas tran vdd_v avg v(vdd)
let vh = vdd_v/2

* find ref_e's lead on clk_ref from the last ref_e rise before clk_ref's second rise
meas tran tck when v(clk_ref)=$&vh rise=2
meas tran te1 when v(ref_e)=$&vh rise=1
let tref = 1/312.5e6
let k = floor((tck - te1)/tref)
let ke = k + 1
meas tran tel when v(ref_e)=$&vh rise=$&ke
let d_ps = 1e12*(tck - tel)
echo ref_e_lead_on_clk_ref_ps = $&d_ps
meas tran tpr when v(ref_p)=$&vh rise=$&ke
let dp_ps = 1e12*(tpr - tel)
echo ref_e_lead_on_ref_p_ps = $&dp_ps

* move the requests towards the first ref_e rise after 20.5 ns and read when each output leaves
meas tran te0 when v(ref_e)=$&vh rise=1 from=20.5n
set sweep = ( 600 300 250 200 160 120 )
set vhs = "$&vh"
set te0s = "$&te0"
foreach off $sweep
  let tq = $te0s - ($off)*1e-12
  set tqs = "$&tq"
  alterparam treq=$tqs
  reset
  tran 2p 28n
  meas tran tqp when v(pd_en_req)=$vhs rise=1
  meas tran tqh when v(hold_req)=$vhs fall=1
  meas tran tqr when v(fb_rst_req)=$vhs fall=1
  meas tran top when v(pd_en)=$vhs rise=1
  meas tran toh when v(hold)=$vhs fall=1
  meas tran tor when v(fb_rst)=$vhs fall=1
  let sp = 1e12*($te0s - tqp)
  let sh = 1e12*($te0s - tqh)
  let sr = 1e12*($te0s - tqr)
  let np = 1e12*(top - $te0s)
  let nh = 1e12*(toh - $te0s)
  let nr = 1e12*(tor - $te0s)
  echo "# request aimed $off ps ahead: pd_en, hold, fb_rst at the pins $&sp $&sh $&sr ps ahead of ref_e, out $&np $&nh $&nr ps after it"
end
.endc
.end
