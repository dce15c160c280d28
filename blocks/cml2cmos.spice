* cml2cmos: AC-coupled sine/CML to CMOS converter (first cut, see "status" below)
*
* What it does: in_p and in_n are each coupled through a MIM capacitor onto the base of an npn13G2
* common-emitter stage on vdd, self-biased by a resistor from its collector to its base (collector
* at one Vbe, about 0.75-0.95 V over the corners). That stage gives the gain the lv inverters lack
* at 5-6 GHz (an lv inverter at its threshold has a small-signal gain below 1 at 5.9 GHz at the
* slow corner). Its collector is coupled through a second MIM onto a self-biased lv inverter (resistor
* from output to input), followed by two inverters and the output driver. The p and n chains are
* tied by weak cross-coupled inverters at the second and third inverter, so they stay complementary;
* out is driven from the n chain (in phase with in_p - in_n), the p chain ends in a matched dummy.
* en = 1 runs; en = 0 pulls the n chain's first inverter input to gnd and the p chain's to vdd:
* every inverter node then sits at a rail, out is held low and cannot chatter (design review DR-7).
*
* Ports: in_p in_n en out vdd gnd
*   in_p, in_n : differential input, AC-coupled; any common mode from 0.4 to 1.5 V (only the MIM sees it)
*   en         : CMOS enable, 1 = run, 0 = out held low
*   out        : CMOS output, in phase with in_p - in_n
*   vdd, gnd   : 1.2 V supply, ground (substrate)
* Parameter: s = width scale of the inverters (1: clk_out, 50 fF at 4.0-5.9 GHz; 0.25: feedback,
*   the feedback div4 at 0.3-0.37 GHz); the npn load resistor scales as 1/s (same gain, current x s).
* Current at typical (vdd 1.2 V), from benches/clkout.sp: s = 1 about 2.2 mA at 5 GHz into 50 fF
*   (about 0.7 mA of it static in the two npn stages and the self-biased inverters).
* Levels: input >= 150 mV peak per side (clk_out), >= 125 mV peak per side (feedback); out 0/vdd.
* Stress: everything sits between gnd and vdd; npn Vce <= vdd (limit 1.6 V).
* Assumptions: MIM bottom plate (MINUS) on the amplifier side, its parasitic to the substrate is in
*   the cw_* estimates; wire loads are estimates for an undrawn block.
* Status (first cut): meets the clk_out case at typical 4.8-5.0 GHz except duty (about 43%); does NOT
*   meet 5.9 GHz at the slow corners, nor duty 45-55%; see the helper report.

.subckt cml2cmos in_p in_n en out vdd gnd s=1

* enable inverter: enb = not en (drives two switch gates only)
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; small: static, two gates of load
xenn enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u    ; minimum width

* npn gain stage, p side
xc1p in_p b1p cap_cmim w=8u l=8u                     ; 96 fF: passes ~0.9 of the input onto the base
xf1p c1p b1p gnd rppd w=0.4u l=40u                   ; ~26 kohm collector-base: self-bias at one Vbe
xq1p c1p b1p gnd gnd npn13G2 Nx=1                    ; gain Ic*R/VT ~ 10; one emitter is enough current
xr1p vdd c1p gnd rppd w=1u l={8u/s}                  ; ~2.1 kohm at s=1: Ic ~ 0.15-0.2 mA, pole ~6 GHz
* npn gain stage, n side
xc1n in_n b1n cap_cmim w=8u l=8u                     ; as the p side
xf1n c1n b1n gnd rppd w=0.4u l=40u
xq1n c1n b1n gnd gnd npn13G2 Nx=1
xr1n vdd c1n gnd rppd w=1u l={8u/s}

* second coupling onto the self-biased inverters
xc2p c1p g3p cap_cmim w=6u l=6u                      ; 54 fF against ~12 fF at the inverter input
xc2n c1n g3n cap_cmim w=6u l=6u

* first inverters, self-biased at their threshold (narrow rppd: little parasitic capacitance)
xi3pp o3p g3p vdd vdd sg13_lv_pmos w={4u*s} l=0.13u ng=2   ; P:N 2:1 for a mid-rail threshold
xi3pn o3p g3p gnd gnd sg13_lv_nmos w={2u*s} l=0.13u ng=2   ; 2 um: drives the 2 um next stage (gain)
xi3np o3n g3n vdd vdd sg13_lv_pmos w={4u*s} l=0.13u ng=2
xi3nn o3n g3n gnd gnd sg13_lv_nmos w={2u*s} l=0.13u ng=2
xf3p o3p g3p gnd rppd w=0.4u l=200u                  ; ~130 kohm output-to-input: bias, high-pass ~30 MHz
xf3n o3n g3n gnd rppd w=0.4u l=200u

* squelch switches (en = 0): n chain input to gnd (out low), p chain input to vdd (complementary)
xsqn g3n enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u     ; overrides the 130 kohm bias resistor at once
xsqp g3p en vdd vdd sg13_lv_pmos w=1u l=0.13u

* second inverters and their weak cross-coupling
xi4pp o4p o3p vdd vdd sg13_lv_pmos w={4u*s} l=0.13u ng=2   ; fanout 1: still some gain at 5.9 GHz
xi4pn o4p o3p gnd gnd sg13_lv_nmos w={2u*s} l=0.13u ng=2
xi4np o4n o3n vdd vdd sg13_lv_pmos w={4u*s} l=0.13u ng=2
xi4nn o4n o3n gnd gnd sg13_lv_nmos w={2u*s} l=0.13u ng=2
xk4ap o4n o4p vdd vdd sg13_lv_pmos w={0.3u*s} l=0.13u      ; keeper 1/13 of the stage: aligns, never latches
xk4an o4n o4p gnd gnd sg13_lv_nmos w={0.15u*s} l=0.13u
xk4bp o4p o4n vdd vdd sg13_lv_pmos w={0.3u*s} l=0.13u
xk4bn o4p o4n gnd gnd sg13_lv_nmos w={0.15u*s} l=0.13u

* third inverters and cross-coupling (full swing here)
xi5pp o5p o4p vdd vdd sg13_lv_pmos w={8u*s} l=0.13u ng=2   ; taper x2 towards the driver
xi5pn o5p o4p gnd gnd sg13_lv_nmos w={4u*s} l=0.13u ng=2
xi5np o5n o4n vdd vdd sg13_lv_pmos w={8u*s} l=0.13u ng=2
xi5nn o5n o4n gnd gnd sg13_lv_nmos w={4u*s} l=0.13u ng=2
xk5ap o5n o5p vdd vdd sg13_lv_pmos w={2u*s} l=0.13u        ; keeper 1/4 of the stage: holds o5p/o5n opposite
xk5an o5n o5p gnd gnd sg13_lv_nmos w={1u*s} l=0.13u
xk5bp o5p o5n vdd vdd sg13_lv_pmos w={2u*s} l=0.13u
xk5bn o5p o5n gnd gnd sg13_lv_nmos w={1u*s} l=0.13u

* output driver from the n chain, and its dummy gate load on the p chain
xdrp out o5n vdd vdd sg13_lv_pmos w={24u*s} l=0.13u ng=8   ; 60 fF at 5.9 GHz: full swing in a half period
xdrn out o5n gnd gnd sg13_lv_nmos w={12u*s} l=0.13u ng=4
xdmp vdd o5p vdd vdd sg13_lv_pmos w={24u*s} l=0.13u ng=8   ; dummy: same gate load on o5p as on o5n
xdmn gnd o5p gnd gnd sg13_lv_nmos w={12u*s} l=0.13u ng=4

* wire loads (estimates, 0.2 fF/um)
cw_inp in_p gnd 10f   ; 50 um route from the source block, p side
cw_inn in_n gnd 10f   ; 50 um, n side
cw_c1p c1p gnd 2f     ; 10 um collector to the second MIM
cw_c1n c1n gnd 2f     ; 10 um
cw_g3p g3p gnd 2f     ; 10 um MIM to the first inverter
cw_g3n g3n gnd 2f     ; 10 um
cw_o4p o4p gnd 2f     ; 10 um
cw_o4n o4n gnd 2f     ; 10 um
cw_o5p o5p gnd 4f     ; 20 um to the dummy
cw_o5n o5n gnd 4f     ; 20 um to the wide driver
cw_out out gnd 10f    ; 50 um to the output pin or the next block
.ends cml2cmos
