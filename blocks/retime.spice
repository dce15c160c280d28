* Release retiming flop on the reference

.subckt retime ref_p pd_en_req hold_req fb_rst_req pd_en hold fb_rst vdd gnd

* clock phases from ref_p
* ckb passes an always-on transmission gate so that it crosses ck within about 10 ps, and the kicks of the
* flops' clocked gates cancel.
xck1p ck1 ref_p vdd vdd sg13_lv_pmos w=1u l=0.13u            ; slow ck1 edge, a small Miller kick on ck
xck1n ck1 ref_p gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xck2p ck ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xck2n ck ck1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xckbp ckb1 ref_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xckbn ckb1 ref_p gnd gnd sg13_lv_nmos w=0.75u l=0.13u
xckdn ckb1 vdd ckb gnd sg13_lv_nmos w=2u l=0.13u
xckdp ckb1 gnd ckb vdd sg13_lv_pmos w=4u l=0.13u

* assert as stop requests: stop on pd_en low, hold high, fb_rst high
* One inverter a request: the pins' own slow edges keep its light output within the rails.
xpi1p a1 pd_en_req vdd vdd sg13_lv_pmos w=1u l=0.13u
xpi1n a1 pd_en_req gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xhi1p a2b hold_req vdd vdd sg13_lv_pmos w=1u l=0.13u
xhi1n a2b hold_req gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xri1p a3b fb_rst_req vdd vdd sg13_lv_pmos w=1u l=0.13u
xri1n a3b fb_rst_req gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* three flops: set at once by a stop, cleared on a ref_p rise
xf1 a1 pd_en_req ck ckb q1 o1 vdd gnd retime_flop
xf2 hold_req a2b ck ckb q2 o2 vdd gnd retime_flop
xf3 fb_rst_req a3b ck ckb q3 o3 vdd gnd retime_flop

* drive the outputs; o1, o2 and o3 also hold the flops
xo1ap o1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xo1an o1 q1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xo1cp o1b o1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u            ; slow o1b edge, a small Miller kick on pd_en
xo1cn o1b o1 gnd gnd sg13_lv_nmos w=0.35u l=0.13u
xo1bp pd_en o1b vdd vdd sg13_lv_pmos w=4u l=0.13u
xo1bn pd_en o1b gnd gnd sg13_lv_nmos w=2u l=0.13u
xo2ap o2 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xo2an o2 q2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xo2bp hold o2 vdd vdd sg13_lv_pmos w=8u l=0.13u
xo2bn hold o2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xo3ap o3 q3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xo3an o3 q3 gnd gnd sg13_lv_nmos w=2u l=0.13u
xo3bp fb_rst o3 vdd vdd sg13_lv_pmos w=16u l=0.13u           ; the four dividers and 150 um of route
xo3bn fb_rst o3 gnd gnd sg13_lv_nmos w=8u l=0.13u

* wire loads (0.2 fF/um)
cw_ck ck gnd 4f                                            ; 20 um
cw_ckb ckb gnd 4f                                          ; 20 um

.ends retime

* Set-dominant flop: q follows a at once when a rises, falls on the ck rise after a falls
* Every node is driven at all times: the master and slave nodes are held by always-on weak inverters that the
* transmission gates and the set devices overpower, so no node floats while a clock or a neighbour moves.

.subckt retime_flop a ab ck ckb q qb vdd gnd

* master, open while ck is low: ma = not a, pulled low at once by a
xt1n ab ckb ma gnd sg13_lv_nmos w=0.3u l=0.13u
xt1p ab ck ma vdd sg13_lv_pmos w=0.3u l=0.13u
xmi1p mab ma vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmi1n mab ma gnd gnd sg13_lv_nmos w=0.75u l=0.13u
xmkp ma mab vdd vdd sg13_lv_pmos w=0.15u l=0.13u          ; holds ma high against mab's kick at the release
xmkn ma mab gnd gnd sg13_lv_nmos w=0.15u l=1u             ; weak: the gate writes ma high through it at slow_cold
xmsn ma a gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* slave, open while ck is high: q = not ma, pulled high at once by a
xt2n mab ck q gnd sg13_lv_nmos w=0.7u l=0.13u
xt2p mab ckb q vdd sg13_lv_pmos w=1.4u l=0.13u

* keep q, cut while a stop is requested
* With ck low the slave is shut and only xqsp sets q, which loses to a full keeper: xqcn cuts the keeper's pull-down
* while a is high, and xqcp holds the cut node at vdd so it never floats.
xqkp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u            ; weak: the release pulls q low through it
xqkn q qb qk gnd sg13_lv_nmos w=0.15u l=0.13u            ; short: with it long the core's operating point failed at fast
xqcn qk ab gnd gnd sg13_lv_nmos w=0.5u l=0.13u             ; wide: the keeper keeps most of its strength
xqcp qk ab vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcqk qk gnd cap_cmim w=1.5u l=1.5u                         ; 3.4 fF: without it ab's rise kicks qk 0.1 V over vdd
xqsp q ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u              ; small: ab's edge couples little into q

.ends retime_flop
