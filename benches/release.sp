grelock release at a fixed phase

* pick the corner's hardest reference: typ 306.25, slow 312.5, fast 300 MHz
.param fref = {vcc < 2.45 ? 312.5e6 : (vcc > 2.55 ? 300e6 : 306.25e6)}
.param tref = {1/fref}
.param ph = 0

* converge the HBTs' operating point at slow
.options gmin=1e-11

* power the blocks
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* drive the reference through the SoC driver's 200 Ohm with 100 ps edges
* A stop run holds the reference from tcut on, low after the third fall or high after the third rise, and asks the
* stop at treq, 2 ns after the third fall.
.param stop = 0
.param tcut = {stop == 1 ? 2.5*tref+100p : (stop == 2 ? 2*tref+100p : 1)}
.param level_held = {stop == 2 ? vdd : 0}
.param treq = {stop == 0 ? 1 : 2.5*tref+2n}
.func level(t, v) {t >= tcut ? level_held : v}
vref ref_src 0 pwl(0 0 100p {level(100p, vdd)} {tref/2} {level(tref/2, vdd)} {tref/2+100p} {level(tref/2+100p, 0)}
+ {tref} {level(tref, 0)} {tref+100p} {level(tref+100p, vdd)} {1.5*tref} {level(1.5*tref, vdd)}
+ {1.5*tref+100p} {level(1.5*tref+100p, 0)} {2*tref} {level(2*tref, 0)} {2*tref+100p} {level(2*tref+100p, vdd)}
+ {2.5*tref} {level(2.5*tref, vdd)} {2.5*tref+100p} {level(2.5*tref+100p, 0)} {3*tref} {level(3*tref, 0)}
+ {3*tref+100p} {level(3*tref+100p, vdd)} {3.5*tref} {level(3.5*tref, vdd)} {3.5*tref+100p} {level(3.5*tref+100p, 0)}
+ {4*tref} {level(4*tref, 0)} {4*tref+100p} {level(4*tref+100p, vdd)} {4.5*tref} {level(4.5*tref, vdd)}
+ {4.5*tref+100p} {level(4.5*tref+100p, 0)} {5*tref} {level(5*tref, 0)})
rref ref_src ref_in 200

* drive the chain at 16 fref through the oscillator's emitter followers (35 Ohm)
vip src_p 0 sin(1.6 0.25 {16*fref} 0 0 {ph})
vin src_n 0 sin(1.6 -0.25 {16*fref} 0 0 {ph})
rip src_p in_p 35
rin src_n in_n 35

* request the release half a reference cycle before the third ref_p rise, and a stop run's stop, from the logic's
* outputs (1 kOhm)
vpd pd_en_src 0 pwl(0 0 {1.5*tref} 0 {1.5*tref+100p} {vdd} {treq} {vdd} {treq+100p} 0)
vho hold_src 0 pwl(0 {vdd} {1.5*tref} {vdd} {1.5*tref+100p} 0 {treq} 0 {treq+100p} {vdd})
vrs fb_rst_src 0 pwl(0 {vdd} {1.5*tref} {vdd} {1.5*tref+100p} 0 {treq} 0 {treq+100p} {vdd})
rpd pd_en_src pd_en_req 1k
rho hold_src hold_req 1k
rrs fb_rst_src fb_rst_req 1k

* receive the reference, retime on ref_e; filter and divider chain as in the core
xrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx
xdref ref_p clk_ref ref_q1 vdd 0 div4
xrt ref_e pd_en_req hold_req fb_rst_req pd_en hold fb_rst vdd 0 retime
xlpf icp vctrl hold vcc 0 lpf
xd1 in_p in_n fb_rst d1p d1n vcc 0 div2_hbt
xd2 d1p d1n fb_rst d2p d2n vdd 0 div2_cml s=1
xd3 d2p d2n fb_rst d3p d3n vdd 0 div2_cml s=0.5
xd4 d3p d3n fb_rst fb_n fb_p vdd 0 div2_cml s=0.4

* load the nets as the core does, with the detector's reference switches
cw_ref_p ref_p 0 20f
cw_ref_n ref_n 0 12f
cw_ref_e ref_e 0 12f
cpd_p ref_p 0 6f
cpd_n ref_n 0 6f
cw_ok ref_ok 0 20f
cpd_en pd_en 0 6f
cw_hold hold 0 8f
cw_rst fb_rst 0 30f
cw_d1p d1p 0 8f
cw_d1n d1n 0 8f
cw_d2p d2p 0 4f
cw_d2n d2n 0 4f
cw_d3p d3p 0 4f
cw_d3n d3n 0 4f
cfb_p fb_p 0 42f
cfb_n fb_n 0 42f
cicp icp 0 0.3p
ricp icp vb 1e9
vb vb 0 1.2

* set the reference div4's dynamic nodes for the operating point
.ic v(xdref.a)=0 v(xdref.b)=0

* start the operating point from slow_cold's, each node scaled to its supply
* From 0 V, Newton's first steps can take div2_hbt's bias HBT (xd1.xqbb) into a NaN through its self-heating node,
* and every stepping that follows fails with it; at typ the start found retime's flops reset against their set
* requests. The lines are benches/release_nodesets.py's output for a 'print all' of this deck's operating point
* at slow_cold; rerun it whenever a block's nodes change.
.nodeset v(clk_ref)={vdd} v(d1n)={0.939*vdd} v(d1p)={0.665*vdd} v(d2n)={vdd} v(d2p)={0.539*vdd}
.nodeset v(d3n)={vdd} v(d3p)={0.578*vdd} v(fb_n)={0.597*vdd} v(fb_p)={vdd} v(fb_rst)={vdd}
.nodeset v(hold)={vdd} v(icp)={0.481*vcc} v(pd_en)=0 v(ref_e)=0 v(ref_n)={vdd}
.nodeset v(ref_ok)=0 v(ref_p)=0 v(ref_q1)={vdd} v(vctrl)={0.481*vcc} v(xd1.ckn)={0.591*vcc}
.nodeset v(xd1.ckp)={0.591*vcc} v(xd1.edm)={0.593*vcc} v(xd1.eds)={0.526*vcc} v(xd1.efn)={0.595*vcc} v(xd1.efp)={0.462*vcc}
.nodeset v(xd1.elm)={0.526*vcc} v(xd1.els)={0.592*vcc} v(xd1.ert)={0.022*vcc} v(xd1.etm)={0.220*vcc} v(xd1.etm_e)={0.022*vcc}
.nodeset v(xd1.ets)={0.220*vcc} v(xd1.ets_e)={0.022*vcc} v(xd1.fl)={0.046*vcc} v(xd1.fm)={0.169*vcc} v(xd1.mn)={0.897*vcc}
.nodeset v(xd1.mp)={0.727*vcc} v(xd1.nbb)={0.944*vcc} v(xd1.nrs1)={0.705*vcc} v(xd1.nrs2)={0.353*vcc} v(xd1.nrt)={0.393*vcc}
.nodeset v(xd1.sn)={0.831*vcc} v(xd1.sp)={0.964*vcc} v(xd1.vbck)={0.593*vcc} v(xd1.vcb)={0.500*vcc} v(xd1.vefc)={0.979*vcc}
.nodeset v(xd1.vtop)={0.964*vcc} v(xd1.xq_rs1.t)=0.351 v(xd1.xq_rs2.t)=0.347 v(xd1.xq_rt.t)=2.223 v(xd1.xqbb.t)=0.276
.nodeset v(xd1.xqc_md.t)=2.214 v(xd1.xqc_ml.t)=1.799 v(xd1.xqc_sd.t)=1.801 v(xd1.xqc_sl.t)=2.213 v(xd1.xqd_mn.t)=1.805
.nodeset v(xd1.xqd_mp.t)=0 v(xd1.xqd_sn.t)=1.791 v(xd1.xqd_sp.t)=0 v(xd1.xqf_n.t)=1.902 v(xd1.xqf_p.t)=2.537
.nodeset v(xd1.xql_mn.t)=0 v(xd1.xql_mp.t)=1.183 v(xd1.xql_sn.t)=1.414 v(xd1.xql_sp.t)=0 v(xd1.xqs_n.t)=0.525
.nodeset v(xd1.xqs_p.t)=0.369 v(xd1.xqt_m.t)=1.254 v(xd1.xqt_s.t)=1.254 v(xd2.am)={0.542*vdd} v(xd2.as)={0.325*vdd}
.nodeset v(xd2.bm)={0.319*vdd} v(xd2.bs)={0.516*vdd} v(xd2.ckn)={0.674*vdd} v(xd2.ckp)={0.386*vdd} v(xd2.mn)={0.391*vdd}
.nodeset v(xd2.mp)={0.993*vdd} v(xd2.nb)={0.566*vdd} v(xd2.ncd)={0.013*vdd} v(xd2.ncu)={0.989*vdd} v(xd2.rb)=0
.nodeset v(xd3.am)={0.536*vdd} v(xd3.as)={0.322*vdd} v(xd3.bm)={0.319*vdd} v(xd3.bs)={0.519*vdd} v(xd3.ckn)={0.677*vdd}
.nodeset v(xd3.ckp)={0.389*vdd} v(xd3.mn)={0.398*vdd} v(xd3.mp)={0.995*vdd} v(xd3.nb)={0.569*vdd} v(xd3.ncd)={0.013*vdd}
.nodeset v(xd3.ncu)={0.990*vdd} v(xd3.rb)=0 v(xd4.am)={0.536*vdd} v(xd4.as)={0.324*vdd} v(xd4.bm)={0.319*vdd}
.nodeset v(xd4.bs)={0.521*vdd} v(xd4.ckn)={0.675*vdd} v(xd4.ckp)={0.387*vdd} v(xd4.mn)={0.398*vdd} v(xd4.mp)={vdd}
.nodeset v(xd4.nb)={0.567*vdd} v(xd4.ncd)={0.012*vdd} v(xd4.ncu)={0.990*vdd} v(xd4.rb)=0 v(xdref.a)=0
.nodeset v(xdref.b)=0 v(xdref.xff0.n1)=0 v(xdref.xff0.n2)={vdd} v(xdref.xff0.n3)=0 v(xdref.xff0.x)=0
.nodeset v(xdref.xff0.y)={vdd} v(xdref.xff1.n1)={vdd} v(xdref.xff1.n2)={vdd} v(xdref.xff1.n3)=0 v(xdref.xff1.x)={vdd}
.nodeset v(xdref.xff1.y)={vdd} v(xlpf.c1t)={0.481*vcc} v(xlpf.dv)={vcc} v(xlpf.hb)={0.107*vcc} v(xlpf.hd)=0
.nodeset v(xlpf.hh)={vcc} v(xlpf.vmid)={0.481*vcc} v(xrt.a1)={vdd} v(xrt.a2b)=0 v(xrt.a3b)=0
.nodeset v(xrt.ck)=0 v(xrt.ck1)={vdd} v(xrt.ckb)={vdd} v(xrt.ckb1)={vdd} v(xrt.o1)=0
.nodeset v(xrt.o1b)={vdd} v(xrt.o2)=0 v(xrt.o3)=0 v(xrt.q1)={vdd} v(xrt.q2)={vdd}
.nodeset v(xrt.q3)={vdd} v(xrt.xf1.ma)=0 v(xrt.xf1.mab)={vdd} v(xrt.xf2.ma)=0 v(xrt.xf2.mab)={vdd}
.nodeset v(xrt.xf3.ma)=0 v(xrt.xf3.mab)={vdd} v(xrx.ed)={vdd} v(xrx.k1)={vdd} v(xrx.ok_b)=0
.nodeset v(xrx.ok_c)={vdd} v(xrx.ra)={0.016*vdd} v(xrx.rb)={vdd} v(xrx.x)={vdd} v(xrx.y)={vdd}
.nodeset v(xrx.ya)=0 v(xrx.yb)={vdd} v(xrx.z)=0 v(xrx.za)={vdd} v(xrx.zb)=0

.control
set num_threads=1
let err_max = 0
let ph_min = 360
let ph_max = 0
let spread_max = 0
let open_max = 0
let stress_peak = 0
let stop_low = 0
let stop_high = 0
foreach p 0 45 90 135 180 225 270 315 stop_low stop_high
  * pick the run: a release at an oscillator phase, or a stop with the reference held low or high
  set stop_run = 0
  strcmp is_low $p stop_low
  strcmp is_high $p stop_high
  if $is_low = 0
    set stop_run = 1
  end
  if $is_high = 0
    set stop_run = 2
  end
  if $stop_run = 0
    alterparam ph=$p
  else
    alterparam ph=0
  end
  alterparam stop=$stop_run
  reset
  if $stop_run = 0
    tran 4p 12n
  else
    tran 4p 13n
  end
  meas tran vdd_v avg v(vdd)
  let vh = vdd_v/2
  let v_hi = 0.9*vdd_v
  let v_lo = 0.1*vdd_v

  if $stop_run > 0
    * time each retime output from the request at the logic pin's source to its last crossing of 0.9 vdd (0.1 vdd
    * for pd_en); an output that ends on the wrong side, or last crosses before the request, reads 99 ns
    meas tran treq when v(hold_src)=$&vh rise=1
    let t_last = 0
    foreach n xrt.q1 xrt.q2 xrt.q3 hold fb_rst pd_en
      let t_n = 0
      let end_v = v($n)[length(v($n))-1]
      strcmp is_pd_en $n pd_en
      if $is_pd_en = 0
        if end_v lt v_lo
          meas tran t_n when v($n)=$&v_lo fall=LAST
        end
      else
        if end_v gt v_hi
          meas tran t_n when v($n)=$&v_hi rise=LAST
        end
      end
      let delay = t_n - treq
      if delay lt 0
        let delay = 99e-9
      end
      let v = 1e9*delay
      echo "# $p: $n settled $&v ns after the request"
      let t_last = max(t_last, delay)
    end
    let $p = 1e9*t_last
  else

  * find the releasing ref_p rise at the detector and the first feedback rise after it
  meas tran tr2 when v(ref_p)=$&vh rise=2
  meas tran t0 when v(ref_p)=$&vh rise=3
  let tref = t0 - tr2
  meas tran tfb when v(fb_p)=v(fb_n) rise=1 td=$&t0
  let phase = 360*(tfb - t0)/tref
  let phase = phase - 360*floor(phase/360)
  echo "# oscillator phase $p: first feedback rise at $&phase deg"
  let ph_min = min(ph_min, phase)
  let ph_max = max(ph_max, phase)
  let err_max = max(err_max, abs(phase - 90))

  * read the retime outputs and the hold switches' gate
  meas tran tpd when v(pd_en)=$&vh rise=1
  meas tran tho when v(hold)=$&vh fall=1
  meas tran trs when v(fb_rst)=$&vh fall=1
  meas tran tsw when v(xlpf.hh)=v(vctrl) fall=1
  let spread = max(max(tpd, tho), trs) - min(min(tpd, tho), trs)
  let spread_max = max(spread_max, spread)
  let open_max = max(open_max, tsw - tho)
  end

  * check the retime devices
  * Each word is one pair of terminals of a retime device (gate to drain, source and body, drain to source), as
  * spicelib's stress_checks lists them for blocks/retime.spice. Every pair is judged against the sg13_lv limit.
  * The foreach lines are generated by benches/retime_pairs.py; rerun it whenever retime's nodes change.
  foreach e abs(v(fb_rst)) abs(v(fb_rst)-v(vdd)) abs(v(fb_rst)-v(xrt.o3)) abs(v(fb_rst_req)) abs(v(fb_rst_req)-v(vdd))
+ abs(v(fb_rst_req)-v(xrt.a3b)) abs(v(fb_rst_req)-v(xrt.xf3.ma)) abs(v(hold)) abs(v(hold)-v(vdd))
+ abs(v(hold)-v(xrt.o2)) abs(v(hold_req)) abs(v(hold_req)-v(vdd)) abs(v(hold_req)-v(xrt.a2b))
+ abs(v(hold_req)-v(xrt.xf2.ma)) abs(v(pd_en)) abs(v(pd_en)-v(vdd)) abs(v(pd_en)-v(xrt.o1b)) abs(v(pd_en_req))
+ abs(v(pd_en_req)-v(vdd)) abs(v(pd_en_req)-v(xrt.a1)) abs(v(pd_en_req)-v(xrt.ck)) abs(v(pd_en_req)-v(xrt.ckb))
+ abs(v(pd_en_req)-v(xrt.q1)) abs(v(pd_en_req)-v(xrt.xf1.ma)) abs(v(pd_en_req)-v(xrt.xf1.qk)) abs(v(ref_e))
+ abs(v(ref_e)-v(vdd)) abs(v(ref_e)-v(xrt.ck1)) abs(v(ref_e)-v(xrt.ckb1)) abs(v(vdd)) abs(v(vdd)-v(xrt.a1))
+ abs(v(vdd)-v(xrt.a2b)) abs(v(vdd)-v(xrt.a3b)) abs(v(vdd)-v(xrt.ck)) abs(v(vdd)-v(xrt.ck1)) abs(v(vdd)-v(xrt.ckb))
+ abs(v(vdd)-v(xrt.ckb1)) abs(v(vdd)-v(xrt.o1)) abs(v(vdd)-v(xrt.o1b)) abs(v(vdd)-v(xrt.o2)) abs(v(vdd)-v(xrt.o3))
+ abs(v(vdd)-v(xrt.q1)) abs(v(vdd)-v(xrt.q2)) abs(v(vdd)-v(xrt.q3)) abs(v(vdd)-v(xrt.xf1.ma))
+ abs(v(vdd)-v(xrt.xf1.mab)) abs(v(vdd)-v(xrt.xf1.qk)) abs(v(vdd)-v(xrt.xf2.ma)) abs(v(vdd)-v(xrt.xf2.mab))
+ abs(v(vdd)-v(xrt.xf2.qk)) abs(v(vdd)-v(xrt.xf3.ma)) abs(v(vdd)-v(xrt.xf3.mab)) abs(v(vdd)-v(xrt.xf3.qk))
+ abs(v(xrt.a1)) abs(v(xrt.a1)-v(xrt.xf1.ma)) abs(v(xrt.a2b)) abs(v(xrt.a2b)-v(xrt.ck)) abs(v(xrt.a2b)-v(xrt.ckb))
+ abs(v(xrt.a2b)-v(xrt.q2)) abs(v(xrt.a2b)-v(xrt.xf2.ma)) abs(v(xrt.a2b)-v(xrt.xf2.qk)) abs(v(xrt.a3b))
+ abs(v(xrt.a3b)-v(xrt.ck)) abs(v(xrt.a3b)-v(xrt.ckb)) abs(v(xrt.a3b)-v(xrt.q3)) abs(v(xrt.a3b)-v(xrt.xf3.ma))
+ abs(v(xrt.a3b)-v(xrt.xf3.qk)) abs(v(xrt.ck)) abs(v(xrt.ck)-v(xrt.ck1)) abs(v(xrt.ck)-v(xrt.q1))
+ abs(v(xrt.ck)-v(xrt.q2)) abs(v(xrt.ck)-v(xrt.q3)) abs(v(xrt.ck)-v(xrt.xf1.ma)) abs(v(xrt.ck)-v(xrt.xf1.mab))
+ abs(v(xrt.ck)-v(xrt.xf2.ma)) abs(v(xrt.ck)-v(xrt.xf2.mab)) abs(v(xrt.ck)-v(xrt.xf3.ma))
+ abs(v(xrt.ck)-v(xrt.xf3.mab)) abs(v(xrt.ck1)) abs(v(xrt.ckb)) abs(v(xrt.ckb)-v(xrt.ckb1)) abs(v(xrt.ckb)-v(xrt.q1))
+ abs(v(xrt.ckb)-v(xrt.q2)) abs(v(xrt.ckb)-v(xrt.q3)) abs(v(xrt.ckb)-v(xrt.xf1.ma)) abs(v(xrt.ckb)-v(xrt.xf1.mab))
+ abs(v(xrt.ckb)-v(xrt.xf2.ma)) abs(v(xrt.ckb)-v(xrt.xf2.mab)) abs(v(xrt.ckb)-v(xrt.xf3.ma))
+ abs(v(xrt.ckb)-v(xrt.xf3.mab)) abs(v(xrt.ckb1)) abs(v(xrt.o1)) abs(v(xrt.o1)-v(xrt.o1b)) abs(v(xrt.o1)-v(xrt.q1))
+ abs(v(xrt.o1)-v(xrt.xf1.qk)) abs(v(xrt.o1b)) abs(v(xrt.o2)) abs(v(xrt.o2)-v(xrt.q2)) abs(v(xrt.o2)-v(xrt.xf2.qk))
+ abs(v(xrt.o3)) abs(v(xrt.o3)-v(xrt.q3)) abs(v(xrt.o3)-v(xrt.xf3.qk)) abs(v(xrt.q1)) abs(v(xrt.q1)-v(xrt.xf1.mab))
+ abs(v(xrt.q1)-v(xrt.xf1.qk)) abs(v(xrt.q2)) abs(v(xrt.q2)-v(xrt.xf2.mab)) abs(v(xrt.q2)-v(xrt.xf2.qk))
+ abs(v(xrt.q3)) abs(v(xrt.q3)-v(xrt.xf3.mab)) abs(v(xrt.q3)-v(xrt.xf3.qk)) abs(v(xrt.xf1.ma))
+ abs(v(xrt.xf1.ma)-v(xrt.xf1.mab)) abs(v(xrt.xf1.mab)) abs(v(xrt.xf1.qk)) abs(v(xrt.xf2.ma))
+ abs(v(xrt.xf2.ma)-v(xrt.xf2.mab)) abs(v(xrt.xf2.mab)) abs(v(xrt.xf2.qk)) abs(v(xrt.xf3.ma))
+ abs(v(xrt.xf3.ma)-v(xrt.xf3.mab)) abs(v(xrt.xf3.mab)) abs(v(xrt.xf3.qk))
    let pk = vecmax($e)
    if pk gt stress_peak
      let stress_peak = pk
      set stress_pair = $e
    end
  end
  echo "# run $p: retime's worst pair so far $stress_pair at $&stress_peak V"
end
let v = ph_min
echo release_phase_min_deg = $&v
let v = ph_max
echo release_phase_max_deg = $&v
echo release_error_deg = $&err_max
let v = 1e9*spread_max
echo release_spread_ns = $&v
let v = 1e9*open_max
echo hold_open_ns = $&v
let v = 1.32 - stress_peak
echo stress_margin_v = $&v
echo stop_low_ns = $&stop_low
echo stop_high_ns = $&stop_high
.endc
.end
