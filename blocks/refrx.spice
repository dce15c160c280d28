* refrx: reference receiver, CMOS square in, complementary CMOS pair out
*
* What it does: ref_in (CMOS 0/vdd square from the SoC, 300-312.5 MHz) goes through one small input
* inverter to x; from there the in-phase path is an always-on transmission gate and an output
* inverter (ref_p), the inverted path two inverters (ref_n). The transmission gate stands in for
* the missing inversion's delay: its size is trimmed so that y (through the gate) and z (through
* xi1) cross together at every corner, and both output inverters are equal. A MIM dummy on ref_n
* stands for what ref_p carries more in grelock_core: the reference div4's clock input and the
* longer route (80 um against 60 um).
* Trim sensitivity: the skew moves about 8 ps for 0.05 um on both gate widths and about 1.2 ps per
* fF of load difference between ref_p and ref_n; the input edge (50-150 ps) moves it under 2 ps.
*
* Ports: ref_in ref_p ref_n vdd gnd
*   ref_in : CMOS input, 0/vdd, 50% duty, edges about 100 ps; loads the source with ~1.5 fF of gate
*            plus 4 fF of wire
*   ref_p  : CMOS output in phase with ref_in (to the pd's ref_p input and the reference div4)
*   ref_n  : CMOS output inverted (to the pd's ref_n input)
*   vdd, gnd : 1.2 V MOS supply, ground
* Current at typical: about 0.036 mA (43 uW) from vdd at 312.5 MHz with the loads of grelock_core
*   (figures from benches/refrx.sp).
* Levels: in and out CMOS 0/vdd.
* Assumptions: the pd's ref inputs are about 6 fF each; the routes to the pd and the reference div4
*   are grelock_core's (cw_ref_p 80 um, cw_ref_n 60 um), so this block carries only its own stubs.
* Size: 10 MOS (was 16): the whole-loop bench's time goes with the MOS count.

.subckt refrx ref_in ref_p ref_n vdd gnd

* input inverter: small, so the SoC driver sees little
xi0p x ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u      ; P:N 2:1 puts the threshold near vdd/2 (duty)
xi0n x ref_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u    ; drives the gate and xi1: two small loads

* in-phase path: always-on transmission gate (delay of one inverter), then output inverter
xtgn x vdd y gnd sg13_lv_nmos w=0.4u l=0.13u         ; trimmed with xtgp: y and z cross within about 4 ps at all corners
xtgp x gnd y vdd sg13_lv_pmos w=0.9u l=0.13u         ; gate at gnd: always on; carries y's rise
xopp ref_p y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; drives ~30 fF: 20-80% edges ~50 ps at fast, ~90 ps at slow
xopn ref_p y gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2  ; same as the ref_n driver: equal edges

* inverted path: two inverters
xi1p z x vdd vdd sg13_lv_pmos w=1u l=0.13u           ; same as the input inverter
xi1n z x gnd gnd sg13_lv_nmos w=0.5u l=0.13u         ; same as the input inverter
xonp ref_n z vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; output driver, same as xopp/xopn
xonn ref_n z gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2   ; output driver, same as xopn

* dummy load on ref_n: the reference div4's clock input (~4 fF with its stub) and 20 um more route
xcd ref_n gnd cap_cmim w=2u l=2u                     ; ~6 fF (kit MIM, 1.5 fF/um^2)

* wire loads (estimates, 0.2 fF/um); the routes to the pd and div4 are in grelock_core
cw_in ref_in gnd 4f      ; 20 um from the input pin's buffer
cw_refp ref_p gnd 2f     ; 10 um output stub to the core's route
cw_refn ref_n gnd 2f     ; 10 um output stub to the core's route
.ends refrx
