* coil: the oscillator's tank inductor, a differential pi model (an assumption, never drawn)
*
* What it is: a centre-tapped symmetric spiral for the vco tank, about 1.0 nH between p and n, Q about 12
* at 5 GHz. The kit has no inductor model, so this file is the one model in the design that is not kit
* devices: plain R, L and C elements, which stand for a coil about 200 um across, 2 turns, top metal.
* Ports: p n ct gnd   (p, n: the winding's ends; ct: the centre tap; gnd: the substrate)
* Current/power: none of its own (passive); it carries the vco's tail current (3 mA) from ct to p and n.
* Levels: ct sits near vcc - 0.55 V (fed by the vco); p and n swing about +-0.4 V around it.
* Assumptions (stated, not extracted):
*   - differential inductance 1.0 nH as two 0.5 nH halves; the halves' mutual coupling is folded into
*     their values (the common-mode inductance is not modelled, only the differential one is used);
*   - series loss 1.1 ohm a half (2.2 ohm end to end, skin effect at 5 GHz included): series Q 14.3;
*   - oxide capacitance 40 fF from each end to the substrate through 400 ohm of substrate,
*     and 20 fF at the centre tap (it sits at ac ground, so it barely matters);
*   - interwinding capacitance 10 fF between p and n;
*   - with the substrate branch the differential Q is about 12 at 5 GHz and the self-resonance is above
*     15 GHz.
.subckt coil p n ct gnd
* the two halves of the winding: 0.5 nH each, 1.1 ohm series loss each
rs_p  p   lp_m  1.1
l_p   lp_m ct   0.5n
rs_n  n   ln_m  1.1
l_n   ln_m ct   0.5n
* interwinding capacitance between the ends
c_pn  p   n     10f
* oxide capacitance to the substrate and the substrate's spreading resistance
cox_p p   sub_p 40f
rsb_p sub_p gnd 400
cox_n n   sub_n 40f
rsb_n sub_n gnd 400
cox_c ct  sub_c 20f
rsb_c sub_c gnd 400
.ends coil
