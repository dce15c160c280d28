* cml2cmos: AC-coupled differential (sine or CML) to CMOS converter, used twice (clk_out s = 1, feedback s = 0.25)
*
* What it does: each input side is coupled through a MIM capacitor onto the base of an npn13G2 common-emitter
*   stage on vdd (pseudo-differential pair, emitters to gnd), its base current-mirror biased from a diode-connected
*   npn reference; the HBT stage limits 150 mV into about 0.7-0.8 V peak-to-peak a side with fast edges. HBT gain
*   stages were added to the plan's inverter chain because an sg13_lv inverter self-biased at vdd/2 has a
*   small-signal gain near 1 at 5.9 GHz at the slow corner: the inverters must be driven with a large swing.
*   Each collector is coupled through a second MIM onto a self-biased inverter (rppd from output to input), then one
*   more inverter a side; the two third-stage nodes a3p/a3n are tied by a cross-coupled inverter pair, so the p and n
*   chains switch together at the crossing of the two sides (the p/n symmetry sets the duty, not the clipping of
*   one side). out is taken from a3n through a fourth inverter and the output driver; a3p carries a MIM dummy equal
*   to the fourth inverter's gate. The fourth inverter and the driver have skewed P:N ratios (1.8 and 2.2) that were
*   set for duty 50% at typical 4.8-5.9 GHz.
*   en = 0: enb turns the reference's PMOS switch off (every HBT current stops), g2p is pulled to vdd and g2n to gnd,
*   so a2p = 0, a2n = 1, a3p = 1, a3n = 0, a4 = 1 and out is held low, no inverter at its threshold (design review
*   DR-7); the two self-bias resistors then carry vdd/20 kOhm x s each (the en = 0 current below).
*
* Ports: in_p in_n en out vdd gnd
*   in_p, in_n : differential input, AC-coupled (any common mode 0.6-1.2 V); clk_out: >= 150 mV peak a side,
*                4.8-5.9 GHz; feedback: >= 125 mV peak a side (250 mV pp), 250-370 MHz
*   en         : CMOS enable, 1 = run, 0 = out held low and bias off
*   out        : CMOS output, in phase with in_p - in_n
*   vdd, gnd   : 1.2 V supply, ground (substrate, npn bn, NMOS bulks)
* Parameter: s = size scale: widths, MIMs and currents scale with s, resistors with 1/s (s = 1 clk_out into 50 fF;
*   s = 0.25 feedback into the div4). The first MIM scales with sqrt(s) (input capacitance of the feedback use).
* Current at typical (benches clkout, c2c_fb): s = 1 2.62 mA at 5.0 GHz, 2.83 mA at 5.9 GHz into 50 fF (about
*   0.55 mA of it static in the npn stage and reference); s = 0.25 0.36 mA at 300 MHz. en = 0: about 0.11 mA at s = 1
*   (vdd across the two self-bias resistors held apart by the squelch; the HBT bias itself is off).
* Levels: out 0/vdd; HBT collectors 0.3 V to vdd; every node between gnd and vdd except the edge overshoot of fast
*   edges (checked by the benches).
* Device count: 21 sg13_lv MOS, 3 npn13G2, 8 rppd, 5 cap_cmim (above the 16 MOS aim: see the helper report).
* Stress: npn Vce <= vdd (limit 1.6 V); MOS terminals between the rails plus overshoot.
* Assumptions: undrawn block; internal routes as cw_* at 0.2 fF/um (lengths beside each); the route from the source
*   block to the input pins is in grelock_core. MIM without substrate parasitic (kit model).
* Status (hand runs of the benches, all four corners): feedback use meets duty (51.5-53.6%), levels and cin (17-18 fF)
*   everywhere; clk_out meets at typical and fast (50.2-51.8%), at slow 4.8-5.0 GHz (46.7-48.1%); FAILS at slow_cold
*   4.8-5.0 GHz (42-44.7% duty) and at slow and slow_cold 5.9 GHz (no output); fast corner MOS stress 1.34-1.35 V
*   (limit 1.32); power and device count above the plan. See the helper report.

.subckt cml2cmos in_p in_n en out vdd gnd s=1

* enable inverter: enb = not en (drives the reference switch and the n-side squelch only)
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; small: static, two gates of load
xenn enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u       ; minimum width

* bias reference: I = (vdd - Vbe)/1.2k/s, about 0.2-0.3 mA at s = 1, mirrored 1:1 into each npn
xsw ns enb vdd vdd sg13_lv_pmos w={6u*s} l=0.13u       ; wide: about 40 mV drop at 0.3 mA; off with en = 0
xrr ns nr gnd rppd w=1u l={(1200/s-70)/260*1u}         ; 1.2 kOhm/s sets the reference current
xqr nr nbr gnd gnd npn13G2 Nx=1                        ; same device as the gain npn: 1:1 mirror
xrbr nr nbr gnd rppd w=0.5u l={50u/sqrt(s)}            ; the same base resistor as the gain npn: equal Ib drops

* npn gain stage (pseudo-differential common emitter)
xc1p in_p b1p cap_cmim w={sqrt(80*sqrt(s)/1.5)*1u} l={sqrt(80*sqrt(s)/1.5)*1u}   ; 80 fF (s = 1): ~0.65 of the input on the base
xc1n in_n b1n cap_cmim w={sqrt(80*sqrt(s)/1.5)*1u} l={sqrt(80*sqrt(s)/1.5)*1u}   ; 40 fF at s = 0.25: input capacitance
xrbp nr b1p gnd rppd w=0.5u l={50u/sqrt(s)}            ; ~26 kOhm at s = 1: bias settles in ~3 ns, high-pass ~60 MHz
xrbn nr b1n gnd rppd w=0.5u l={50u/sqrt(s)}
xq1p c1p b1p gnd gnd npn13G2 Nx=1                      ; one emitter: least Cbc (Miller on the input)
xq1n c1n b1n gnd gnd npn13G2 Nx=1
xrlp vdd c1p gnd rppd w=1u l={(1000/s-70)/260*1u}      ; 1 kOhm/s: gain ~10, pole above 6 GHz with ~25 fF
xrln vdd c1n gnd rppd w=1u l={(1000/s-70)/260*1u}

* second coupling onto the self-biased first inverters
xc2p c1p g2p cap_cmim w={sqrt(120*s/1.5)*1u} l={sqrt(120*s/1.5)*1u}   ; 120 fF x s against ~20 fF x s gate: ~0.85
xc2n c1n g2n cap_cmim w={sqrt(120*s/1.5)*1u} l={sqrt(120*s/1.5)*1u}
xi2pp a2p g2p vdd vdd sg13_lv_pmos w={6u*s} l=0.13u ng=2   ; P:N 2:1: threshold near vdd/2
xi2pn a2p g2p gnd gnd sg13_lv_nmos w={3u*s} l=0.13u ng=2   ; fanout 1 to the next stage: most gain at 5.9 GHz
xi2np a2n g2n vdd vdd sg13_lv_pmos w={6u*s} l=0.13u ng=2
xi2nn a2n g2n gnd gnd sg13_lv_nmos w={3u*s} l=0.13u ng=2
xf2p a2p g2p gnd rppd w=0.4u l={30u/s}                 ; ~20 kOhm/s self-bias; short: little parasitic capacitance
xf2n a2n g2n gnd rppd w=0.4u l={30u/s}

* squelch (en = 0): p chain input to vdd, n chain input to gnd (out low, no crowbar current)
xsqp g2p en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; overrides the self-bias resistor at once
xsqn g2n enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* second inverters (fanout 1)
xi3pp a3p a2p vdd vdd sg13_lv_pmos w={6u*s} l=0.13u ng=2
xi3pn a3p a2p gnd gnd sg13_lv_nmos w={3u*s} l=0.13u ng=2
xi3np a3n a2n vdd vdd sg13_lv_pmos w={6u*s} l=0.13u ng=2
xi3nn a3n a2n gnd gnd sg13_lv_nmos w={3u*s} l=0.13u ng=2

* cross-coupled pair on a3p/a3n: one third of the stage, holds the two chains complementary
xkap a3n a3p vdd vdd sg13_lv_pmos w={2u*s} l=0.13u
xkan a3n a3p gnd gnd sg13_lv_nmos w={1u*s} l=0.13u
xkbp a3p a3n vdd vdd sg13_lv_pmos w={2u*s} l=0.13u
xkbn a3p a3n gnd gnd sg13_lv_nmos w={1u*s} l=0.13u

* fourth inverter (n chain only) and its gate-load dummy on a3p
xi4p a4 a3n vdd vdd sg13_lv_pmos w={7.2u*s} l=0.13u ng=2   ; P:N 1.8: set with the driver for 50% duty
xi4n a4 a3n gnd gnd sg13_lv_nmos w={4u*s} l=0.13u ng=2     ; fanout ~1.6 to the driver
xcd a3p gnd cap_cmim w={2.85u*sqrt(s)} l={2.85u*sqrt(s)}   ; ~12 fF x s: the fourth inverter's gate

* output driver
xdp out a4 vdd vdd sg13_lv_pmos w={13.2u*s} l=0.13u ng=4   ; P:N 2.2; 50 fF full swing in a half period at 5 GHz
xdn out a4 gnd gnd sg13_lv_nmos w={6u*s} l=0.13u ng=2

* wire loads (estimates, 0.2 fF/um)
cw_c1p c1p gnd 2f     ; 10 um collector to the second MIM
cw_c1n c1n gnd 2f     ; 10 um
cw_a2p a2p gnd 2f     ; 10 um
cw_a2n a2n gnd 2f     ; 10 um
cw_a3p a3p gnd 2f     ; 10 um to the cross pair and the dummy
cw_a3n a3n gnd 2f     ; 10 um
cw_a4 a4 gnd 2f       ; 10 um to the driver
cw_out out gnd 4f     ; 20 um to the output pin
.ends cml2cmos
