* CMOS divide-by-4 with quadrature outputs

.subckt div4 in q0 q1 vdd gnd

* chain two flops in a twisted ring
xff0 q0 a in vdd gnd div4_tspc
xff1 a b in vdd gnd div4_tspc

* buffer the dynamic nodes
xq0p q0 b vdd vdd sg13_lv_pmos w=1u l=0.13u        ; ~20 fF load plus flop 0's input, edges ~60 ps
xq0n q0 b gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; P:N 2:1, threshold near vdd/2 (hides the dip on b)
xq1p q1 a vdd vdd sg13_lv_pmos w=1u l=0.13u        ; same as q0's: equal delays keep the quadrature
xq1n q1 a gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; same as q0's

* keep a and b while the clock is stopped
* A weak inverter from each buffer's output holds a and b while the clock is held low (converter disabled,
* reference lost), when neither half of the flop's output stage drives them.
xkap a q1 vdd vdd sg13_lv_pmos w=0.15u l=2u        ; weak: the flop's two-NMOS pull-down overrides it
xkan a q1 gnd gnd sg13_lv_nmos w=0.15u l=2u        ; weak: the flop's pull-up overrides it
xkbp b q0 vdd vdd sg13_lv_pmos w=0.15u l=2u        ; same as a's
xkbn b q0 gnd gnd sg13_lv_nmos w=0.15u l=2u        ; same as a's

* load the wires
cw_in in gnd 2f       ; 10 um clock stub to both flops
cw_a a gnd 2f         ; 10 um: flop 0 to flop 1 and the q1 inverter
cw_b b gnd 1f         ; 5 um: flop 1 to the q0 inverter
cw_q0 q0 gnd 10f      ; 50 um to the logic (passes flop 0's input)
cw_q1 q1 gnd 10f      ; 50 um to the logic
.ends div4

* TSPC flip-flop, positive edge, inverting
.subckt div4_tspc d qb ck vdd gnd
* latch d while ck is low
xp1 n1 d vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; minimum: least kick into n1 from d
xp2 x ck n1 vdd sg13_lv_pmos w=0.2u l=0.13u       ; ck next to x: no charge sharing from n1
xn1 x d gnd gnd sg13_lv_nmos w=0.15u l=0.13u      ; minimum: x falls within the half period at every corner
xn6 n1 d gnd gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum: holds n1 low while d is high, so n1 never floats
* precharge and evaluate y
xp3 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; minimum: precharge has the whole low half period
xn2 y x n2 gnd sg13_lv_nmos w=0.3u l=0.13u        ; discharges y fast; no wider: x's fall kicks y
xn3 n2 ck gnd gnd sg13_lv_nmos w=0.15u l=0.13u    ; minimum clocked foot
xp5 n2 ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; precharges n2 with y: n2 never floats, and shares no charge with y
* drive qb while ck is high
xp4 qb y vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; pulls qb up against ~9 fF (MIM, wire, inverter, next flop)
xn4 qb ck n3 gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum, next to qb: n3 never below gnd
xn5 n3 y gnd gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum: with xn4, qb falls in ~0.2 ns at slow
* hold the floating nodes
xc1 n1 gnd cap_cmim w=1.5u l=1.5u     ; ~3.4 fF: d's edges kick n1 through the gates of xp1 and xn6
xcx x gnd cap_cmim w=1.8u l=1.8u      ; ~4.9 fF: x floats while ck is high; with 3.4 fF the kicks and ck's overshoot passed xp2's limit at fast
xcy y gnd cap_cmim w=2.4u l=2.4u      ; ~8.6 fF: y floats while ck is high; with 4.9 fF x's fall took y 35 mV below gnd, past xp3's limit at fast
xcq qb gnd cap_cmim w=2u l=2u         ; ~6 fF: halves the dip at the edge; holds qb until the keeper in div4 takes over
cw_x x gnd 1f         ; 5 um inside the flop
cw_y y gnd 1f         ; 5 um inside the flop
.ends div4_tspc
