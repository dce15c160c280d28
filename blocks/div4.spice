* div4: CMOS Johnson divide-by-4, quadrature outputs
*
* What it does: two true-single-phase-clock (TSPC) flip-flops in a twisted ring, both clocked
* straight from in (no local clock buffer: TSPC needs one phase only). Each flip-flop is the
* nine-transistor positive-edge TSPC, inverting: its output node takes not d at the rising edge
* of in. Flop 0 reads q0 and gives a; flop 1 reads a and gives b; q1 = not a, q0 = not b.
* So a <- b and b <- not a at each rising edge: (a b) steps 11 -> 10 -> 00 -> 01 -> 11, q0 and q1
* are squares at in/4, q1 one input period (90 degrees) behind q0, a 2-bit Gray phase. All four
* states of two flops lie on this cycle, and every internal node is rewritten within one input
* period, so from any power-up state it divides from the first edges on (benches/div4.sp starts
* copies from eight power-up states).
* Dynamic storage: every node is refreshed each input half period while the clock runs; hand runs
* divide from 25 MHz at the slow corner (105 C) up to 600 MHz at both slow corners. With the clock
* stopped low (feedback converter disabled) the output nodes float but hold: they drift about 30 mV
* in 5 us at the slow corner, so q0 and q1 stay put.
* A TSPC output node dips at a rising edge when it stays high (its stage-3 pull-down conducts until
* stage 2 has discharged y): about 0.4 V at the fast corner on a and b
* (0.47 V with 25 ps clock edges); the output inverters
* (threshold near vdd/2) pass under 10 mV of it to q0 and q1.
*
* Ports: in q0 q1 vdd gnd
*   in       : CMOS clock 0/vdd, up to 370 MHz (feedback) or 312.5 MHz (reference); it drives the
*              clocked gates of both flops directly: about 1.3 um of gate width and 2 fF of wire, ~4 fF in all
*   q0, q1   : CMOS outputs at in/4, q1 lags q0 by one input period
*   vdd, gnd : 1.2 V MOS supply, ground
* Current at typical: about 14 uA from vdd at 370 MHz, 12 uA at 312.5 MHz, with 10 fF + wire on
*   each output (figures from benches/div4.sp and hand runs).
* Levels: CMOS 0/vdd in and out.
* Assumptions: logic inputs about 10 fF each (outside, in the bench); routes to the logic about
*   50 um (cw_q0, cw_q1); the clock source gives edges of 25 to 100 ps.
* Size: 22 MOS (was 40 with static flip-flops): the whole-loop bench's time goes with the MOS count.

.subckt div4 in q0 q1 vdd gnd

* flip-flop 0: d = q0 (= not b), output a;  flip-flop 1: d = a, output b
xff0 q0 a in vdd gnd div4_tspc
xff1 a b in vdd gnd div4_tspc

* output inverters: isolate the dynamic nodes a, b from the loads; q0 = not b, q1 = not a
xq0p q0 b vdd vdd sg13_lv_pmos w=1u l=0.13u        ; ~20 fF load plus flop 0's input, edges ~60 ps
xq0n q0 b gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; P:N 2:1, threshold near vdd/2 (hides the dip on b)
xq1p q1 a vdd vdd sg13_lv_pmos w=1u l=0.13u        ; same as q0's: equal delays keep the quadrature
xq1n q1 a gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; same as q0's

* wire loads (estimates, 0.2 fF/um)
cw_in in gnd 2f       ; 10 um clock stub to both flops
cw_a a gnd 2f         ; 10 um: flop 0 to flop 1 and the q1 inverter
cw_b b gnd 1f         ; 5 um: flop 1 to the q0 inverter
cw_q0 q0 gnd 10f      ; 50 um to the logic (passes flop 0's input)
cw_q1 q1 gnd 10f      ; 50 um to the logic
.ends div4

* TSPC positive-edge flip-flop, inverting: qb takes not d at the rising edge of ck.
* Stage 1 (p-latch) x = not d while ck is low; stage 2 precharges y while ck is low and pulls it
* to not x when ck rises; stage 3 drives qb = not y while ck is high and floats while ck is low.
* The clock is slow for these devices (1.35 ns half period at 370 MHz), so the clocked devices are
* minimum or near it: small clocked gates kick the floating nodes least. Each node that floats
* carries a small MIM capacitor: at the fast corner (vdd 1.26 V) the clock and data edges' charge
* injection would otherwise throw it 0.07 to 0.2 V past a rail (stress limit 1.32 V).
.subckt div4_tspc d qb ck vdd gnd
* stage 1: d on top, ck next to x (so a d edge while ck is high cannot share n1's charge into x)
xp1 n1 d vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; minimum: least kick into n1 from d's edges; 1.35 ns to charge x
xp2 x ck n1 vdd sg13_lv_pmos w=0.2u l=0.13u       ; clocked, near minimum: its turn-off kicks x; with xp1 charges x in ~0.3 ns
xn1 x d gnd gnd sg13_lv_nmos w=0.15u l=0.13u      ; minimum: x falls within the half period at every corner
* stage 2: y precharged high while ck is low, evaluated when ck rises
xp3 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; minimum: precharge has the whole low half period
xn2 y x n2 gnd sg13_lv_nmos w=0.3u l=0.13u        ; discharges y fast (sets the dip on qb); no wider: x's fall kicks y
xn3 n2 ck gnd gnd sg13_lv_nmos w=0.15u l=0.13u    ; minimum clocked foot
* stage 3: ck next to qb, y at the foot (the foot node then sits high or driven, never kicked below gnd)
xp4 qb y vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; pulls qb up against ~9 fF (MIM, wire, inverter, next flop)
xn4 qb ck n3 gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum: small clock kick into qb, shallow dip at the edge
xn5 n3 y gnd gnd sg13_lv_nmos w=0.15u l=0.13u     ; minimum: with xn4, qb falls in ~0.2 ns at slow
* node capacitors (kit MIM, 1.5 fF/um^2): hold the floating nodes within the stress limit
xc1 n1 gnd cap_cmim w=1.2u l=1.2u     ; ~2.2 fF: n1 floats while ck is high; d's rise would kick it 0.2 V over vdd
xcx x gnd cap_cmim w=1.5u l=1.5u      ; ~3.4 fF: x floats high while ck is high; xp2's turn-off kicks it
xc2 n2 gnd cap_cmim w=1.5u l=1.5u     ; ~3.4 fF: n2 floats while ck is low; xn3's turn-off kicks it below gnd
xcy y gnd cap_cmim w=1.8u l=1.8u      ; ~4.9 fF: y floats (high or low) while ck is high; ck and x kick it
xcq qb gnd cap_cmim w=2u l=2u         ; ~6 fF: qb floats while ck is low; also halves the dip at the edge
cw_x x gnd 1f         ; 5 um inside the flop
cw_y y gnd 1f         ; 5 um inside the flop
.ends div4_tspc
