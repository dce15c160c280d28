* div4: CMOS Johnson divide-by-4, quadrature outputs
*
* What it does: two static master-slave flip-flops (transmission gates with clocked feedback, so
* the state holds when the clock stops) in a twisted ring: D0 = not Q1, D1 = Q0. Both flip on the
* rising edge of in. The state (Q0 Q1) steps 00 -> 10 -> 11 -> 01 -> 00: q0 and q1 are squares at
* in/4, q1 one input period (90 degrees) behind q0, a 2-bit Gray phase. All four states of two
* flops lie on this cycle, so there is no illegal state: from any power-up state it divides from
* the first edges on (benches/div4.sp starts it from all 16 latch states).
*
* Ports: in q0 q1 vdd gnd
*   in       : CMOS clock 0/vdd, up to 370 MHz (feedback) or 312.5 MHz (reference)
*   q0, q1   : CMOS outputs at in/4, q1 lags q0 by one input period
*   vdd, gnd : 1.2 V MOS supply, ground
* Current at typical: about 20 uA from vdd at 312.5-370 MHz with 10 fF + wire on each output
*   (figures from benches/div4.sp).
* Levels: CMOS 0/vdd in and out.
* Assumptions: logic inputs about 10 fF each (outside, in the bench); routes to the logic about
*   50 um (cw_q0, cw_q1).

.subckt div4 in q0 q1 vdd gnd

* local clock: in -> ckb -> ck (the source sees one small inverter)
xc1p ckb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; small input load; drives 8 TG gates
xc1n ckb in gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xc2p ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; same size: ck and ckb loads are equal
xc2n ck ckb gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* flip-flop 0: d = s1 (= not Q1), master m0/mb0, slave s0 (= not Q0)/sb0 (= Q0)
xff0 s1 s0 sb0 ck ckb vdd gnd div4_ff
* flip-flop 1: d = sb0 (= Q0), slave s1 (= not Q1)/sb1 (= Q1)
xff1 sb0 s1 sb1 ck ckb vdd gnd div4_ff

* output buffers: isolate the state nodes from the loads
xq0p q0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; q0 = not s0 = Q0; ~20 fF load, edges ~60 ps
xq0n q0 s0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xq1p q1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; q1 = not s1 = Q1
xq1n q1 s1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* wire loads (estimates, 0.2 fF/um)
cw_in in gnd 2f       ; 10 um clock stub inside the cell row
cw_ck ck gnd 4f       ; 20 um: local clock to both flops
cw_ckb ckb gnd 4f     ; 20 um
cw_s0 s0 gnd 2f       ; 10 um: flop 0 slave to its output buffer
cw_sb0 sb0 gnd 4f     ; 20 um: flop 0 to flop 1
cw_s1 s1 gnd 4f       ; 20 um: flop 1 back to flop 0 (the twist)
cw_sb1 sb1 gnd 2f     ; 10 um
cw_q0 q0 gnd 10f      ; 50 um to the logic
cw_q1 q1 gnd 10f      ; 50 um to the logic
.ends div4

* static positive-edge master-slave flip-flop: d, s = not Q, sb = Q
* master transparent while ck is low, slave while ck is high
.subckt div4_ff d s sb ck ckb vdd gnd
xm1n d ckb m gnd sg13_lv_nmos w=0.3u l=0.13u       ; input TG, on while ck low; minimum-ish
xm1p d ck m vdd sg13_lv_pmos w=0.3u l=0.13u
xm2p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; master inverter
xm2n mb m gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xm3p mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; master feedback inverter, weak: only holds m
xm3n mf mb gnd gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum width
xm4n mf ck m gnd sg13_lv_nmos w=0.15u l=0.13u      ; feedback TG, on while ck high (holds m)
xm4p mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u
xs1n mb ck s gnd sg13_lv_nmos w=0.3u l=0.13u       ; slave TG, on while ck high
xs1p mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u
xs2p sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; slave inverter, drives the other flop's d
xs2n sb s gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xs3p sf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; slave feedback inverter, weak: only holds s
xs3n sf sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum width
xs4n sf ckb s gnd sg13_lv_nmos w=0.15u l=0.13u     ; feedback TG, on while ck low (holds s)
xs4p sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u
* node capacitors: the feedback nodes are light, and a fast edge on the weak feedback inverter's
* gate (Miller kick) would throw them more than 60 mV past the rails at the fast corner (stress
* limit 1.32 V against vdd 1.26 V); a small MIM on each holds them (speed is not short at 370 MHz)
xcmf mf gnd cap_cmim w=1.4u l=1.4u    ; ~2.9 fF
xcsf sf gnd cap_cmim w=1.4u l=1.4u    ; ~2.9 fF
xcm m gnd cap_cmim w=1.2u l=1.2u      ; ~2.2 fF: m also carries the other flop's kicks through the TG
xcs s gnd cap_cmim w=1.2u l=1.2u      ; ~2.2 fF
cw_m m gnd 2f         ; 10 um inside the flop
cw_mb mb gnd 2f       ; 10 um
cw_mf mf gnd 1f         ; 5 um
cw_s s gnd 1f         ; 5 um (s leaves the flop: its route is on the parent's net)
cw_sf sf gnd 1f         ; 5 um
.ends div4_ff
