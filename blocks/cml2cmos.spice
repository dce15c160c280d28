* CML to CMOS converter

.subckt cml2cmos in_p in_n en out vdd gnd s=1

* invert the enable
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; small: static, two gates of load
xenn enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u       ; minimum width

* bias the npn stages
xsw ns enb vdd vdd sg13_lv_pmos w={6u*s} l=0.13u       ; about 40 mV drop at 0.3 mA
xrr ns nr gnd rppd w=1u l={(1200/s-70)/260*1u}         ; 1.2 kOhm/s: the reference current
xqr nr nbr gnd gnd npn13G2 Nx=1                        ; same device as the gain npn
xrbr nr nbr gnd rppd w=0.5u l={50u/sqrt(s)}            ; as xrbp: equal Ib drops

* bleed the bias network while the switch is off
* Without it ns, nr and both bases float and follow the input caps, 0.55 V above vdd with vdd absent (slow_cold)
* and 0.18 V below ground as the buffer's level settles with en low.
xrsl ns gnd gnd rppd w=0.5u l=192u                     ; 100 kOhm: 12 uA while enabled, 1.5% of the switch's drop at s = 1

* feed stages 2 and 3 from a filtered rail
xrv vdd vi gnd rppd w={20u*s} l=0.9u                   ; 15 Ohm/s: ~20 mV below vdd keeps their edges' kicks under vdd + 60 mV
xcv vi gnd cap_cmim w={sqrt(5000*s/1.5)*1u} l={sqrt(5000*s/1.5)*1u}   ; 5 pF x s: ripple under 10 mV at 5 GHz

* amplify with the npn pair
xc1p in_p b1p cap_cmim w={sqrt(80*sqrt(s)/1.5)*1u} l={sqrt(80*sqrt(s)/1.5)*1u}   ; 80 fF at s = 1: ~0.65 on the base
xc1n in_n b1n cap_cmim w={sqrt(80*sqrt(s)/1.5)*1u} l={sqrt(80*sqrt(s)/1.5)*1u}   ; as xc1p
xrbp nr b1p gnd rppd w=0.5u l={50u/sqrt(s)}            ; ~26 kOhm: high-pass ~60 MHz
xrbn nr b1n gnd rppd w=0.5u l={50u/sqrt(s)}            ; as xrbp
xq1p c1p b1p gnd gnd npn13G2 Nx=1                      ; one emitter: least Cbc
xq1n c1n b1n gnd gnd npn13G2 Nx=1                      ; as xq1p
xrlp vdd c1p gnd rppd w=1u l={(1000/s-70)/260*1u}      ; 1 kOhm/s: gain ~10, pole above 6 GHz
xrln vdd c1n gnd rppd w=1u l={(1000/s-70)/260*1u}      ; as xrlp

* couple onto stage 2
xc2p c1p g2p cap_cmim w={sqrt(120*s/1.5)*1u} l={sqrt(120*s/1.5)*1u}   ; 120 fF x s: ~0.85 onto the gate
xc2n c1n g2n cap_cmim w={sqrt(120*s/1.5)*1u} l={sqrt(120*s/1.5)*1u}   ; as xc2p
xi2pp a2p g2p vi vi sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2     ; P:N 2:1: threshold near vdd/2
xi2pn a2p g2p gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; fanout ~1.3
xi2np a2n g2n vi vi sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2     ; as the p side
xi2nn a2n g2n gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; as the p side

* close the duty-cycle loop
xf2p a4 g2p gnd rppd w=0.4u l={30u/(s*s)}              ; a4 in antiphase: negative loop
xf2n a4 g2n gnd rppd w=0.4u l={30u/(s*s)}              ; as xf2p

* squelch when disabled
xsqp g2p en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; overrides the duty-loop resistor at once
xsqn g2n enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u       ; holds g2n against vdd/20 kOhm from a4

* drive stage 3
xi3pp a3p a2p vi vi sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2     ; P:N 2:1 as stage 2
xi3pn a3p a2p gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same width as stage 2: fanout 1
xi3np a3n a2n vi vi sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2     ; same as the p side
xi3nn a3n a2n gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same as the p side

* tie the chains in antiphase
xkap a3n a3p vi vi sg13_lv_pmos w={2u*s} l={0.13u*pow(s,-0.8)}     ; weaker pairs raise the overshoot (less damping)
xkan a3n a3p gnd gnd sg13_lv_nmos w={1u*s} l={0.13u*pow(s,-0.8)}   ; P:N 2:1
xkbp a3p a3n vi vi sg13_lv_pmos w={2u*s} l={0.13u*pow(s,-0.8)}     ; same as xkap
xkbn a3p a3n gnd gnd sg13_lv_nmos w={1u*s} l={0.13u*pow(s,-0.8)}   ; same as xkan

* neutralise the gate kicks
xnp a2p a3n cap_cmim w={sqrt(2*s/1.5)*1u} l={sqrt(2*s/1.5)*1u}   ; 2 fF x s ~ Cgd of xi3np + xi3nn (9 um x s)
xnn a2n a3p cap_cmim w={sqrt(2*s/1.5)*1u} l={sqrt(2*s/1.5)*1u}   ; 2 fF x s ~ Cgd of xi3pp + xi3pn
xn4 a3p a4 cap_cmim w={sqrt(2*s/1.5)*1u} l={sqrt(2*s/1.5)*1u}    ; 2 fF x s ~ Cgd of xi4 (11 um x s)
xno a3n out cap_cmim w={sqrt(1*s/1.5)*1u} l={sqrt(1*s/1.5)*1u}    ; 1 fF x s: a3n falls one stage before a4 rises, trims out's kick

* drive stage 4 and its dummy
xi4p a4 a3n vdd vdd sg13_lv_pmos w={7.2u*s} l={0.13u*pow(s,-0.8)} ng=2   ; P:N 1.8: inside the duty loop
xi4n a4 a3n gnd gnd sg13_lv_nmos w={4u*s} l={0.13u*pow(s,-0.8)} ng=2     ; fanout ~1.6 to the driver
xcd a3p gnd cap_cmim w={sqrt(10*s/1.5)*1u} l={sqrt(10*s/1.5)*1u}   ; 10 fF x s: xi4's gate less the 2 fF of xn4

* drive the output
xdp out a4 vdd vdd sg13_lv_pmos w={2.45*6u*s*pow(s,0.31)} l={0.13u*pow(s,-0.8)} ng=4   ; P:N 2.45 at s = 1: duty ~50% at slow corners, high level >= 90% at 5 GHz
xdn out a4 gnd gnd sg13_lv_nmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2   ; 50 fF full swing in a half period at 5 GHz

* load the wires
cw_c1p c1p gnd 2f     ; 10 um collector to the second MIM
cw_c1n c1n gnd 2f     ; 10 um
cw_a2p a2p gnd 2f     ; 10 um
cw_a2n a2n gnd 2f     ; 10 um
cw_a3p a3p gnd 2f     ; 10 um to the cross pair and the dummy
cw_a3n a3n gnd 2f     ; 10 um
cw_a4 a4 gnd 2f       ; 10 um to the driver and the duty-loop resistors
cw_out out gnd 4f     ; 20 um to the output pin
.ends cml2cmos
