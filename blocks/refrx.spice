* refrx: reference receiver, CMOS square in, complementary CMOS pair out
*
* What it does: ref_in (CMOS 0/vdd square from the SoC, 300-312.5 MHz) goes through one small input
* inverter; from there the in-phase path is an always-on transmission gate and an output inverter
* (ref_p), the inverted path two inverters (ref_n). The transmission gate stands in for the
* missing inversion's delay; weak cross-coupled inverters between the two middle nodes (y, z) pull
* their crossings together, so ref_p and ref_n switch within a few ps of each other at every
* corner. A dummy gate on ref_n matches the reference div4's clock input hanging on ref_p.
*
* Ports: ref_in ref_p ref_n vdd gnd
*   ref_in : CMOS input, 0/vdd, 50% duty, edges about 100 ps
*   ref_p  : CMOS output in phase with ref_in (to the pd's ref_p input and the reference div4)
*   ref_n  : CMOS output inverted (to the pd's ref_n input)
*   vdd, gnd : 1.2 V MOS supply, ground
* Current at typical: about 0.043 mA (52 uW) from vdd at 312.5 MHz with 15 fF + wire on each output
*   (figures from benches/refrx.sp).
* Levels: in and out CMOS 0/vdd.
* Assumptions: the pd's ref inputs are about 15 fF each (outside, in the bench); the route to the
*   pd and the reference div4 is about 60 um each side (cw_refp, cw_refn).

.subckt refrx ref_in ref_p ref_n vdd gnd

* input inverter: small, so the SoC driver sees about 2 fF
xi0p x ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u      ; P:N 2:1 puts the threshold near vdd/2
xi0n x ref_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u    ; minimum-ish, drives only two small gates

* in-phase path: always-on transmission gate (delay of one inverter), then output inverter
xtgn x vdd y gnd sg13_lv_nmos w=0.5u l=0.13u         ; TG sized so its delay matches xi1's
xtgp x gnd y vdd sg13_lv_pmos w=1.3u l=0.13u         ; PMOS half, gate at gnd: always on; width trimmed for y rise = z fall
xopp ref_p y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; drives ~30 fF with ~30 ps edges at slow
xopn ref_p y gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2  ; same as the ref_n driver: equal edges

* inverted path: two inverters
xi1p z x vdd vdd sg13_lv_pmos w=1u l=0.13u           ; same size as the TG path's load
xi1n z x gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xonp ref_n z vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; output driver, same as xopp/xopn
xonn ref_n z gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2

* cross-coupled keepers between the complementary middle nodes y (= not ref_in) and z (= ref_in)
xkap z y vdd vdd sg13_lv_pmos w=0.4u l=0.13u         ; weak (~1/3 of the nodes' drivers): aligns edges
xkan z y gnd gnd sg13_lv_nmos w=0.2u l=0.13u
xkbp y z vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xkbn y z gnd gnd sg13_lv_nmos w=0.2u l=0.13u

* dummy gate on ref_n: equal to the reference div4's clock input on ref_p
xdmp vdd ref_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; = div4 input inverter PMOS
xdmn gnd ref_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; = div4 input inverter NMOS

* wire loads (estimates, 0.2 fF/um)
cw_in ref_in gnd 4f      ; 20 um from the input pin's buffer
cw_refp ref_p gnd 12f    ; 60 um to the pd and the reference div4
cw_refn ref_n gnd 12f    ; 60 um to the pd
.ends refrx
