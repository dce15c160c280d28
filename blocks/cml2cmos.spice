* cml2cmos: AC-coupled differential (sine or CML) to CMOS converter, used twice (clk_out s = 1, feedback s = 0.25)
*
* What it does: each input side is coupled through a MIM capacitor onto the base of an npn13G2 common-emitter
*   stage on vdd (pseudo-differential pair, emitters to gnd), its base current-mirror biased from a diode-connected
*   npn reference. The HBT stages are there because an sg13_lv inverter biased at vdd/2 has a small-signal gain near
*   1 at 5-6 GHz at the slow corners: the HBT stage limits 150 mV into about 0.9 V peak-to-peak a side, so the
*   inverters are driven with a large swing. Each collector is coupled through a second MIM onto an inverter (stage
*   2), then one more inverter a side (stage 3); the two stage-3 nodes a3p/a3n are tied by a cross-coupled inverter
*   pair, so the p and n chains switch together. out is taken from a3n through a fourth inverter (a4) and the
*   output driver; a3p carries a MIM dummy for the fourth inverter's gate.
*   Duty-cycle loop: the stage-2 inputs g2p/g2n are not self-biased from their own outputs but from a4 (three
*   inversions after g2n) through a large rppd; with the 2nd MIM this low-passes a4, so the stage-2 bias sits at
*   vdd x (1 - duty of a4) and pulls the duty of stages 2-4 toward 50% at every corner (the threshold shifts of
*   stage 3 and the cross pair set the previous round's 42% at slow_cold). The driver's own skew is outside the
*   loop: its P:N sets the residual.
*   Overshoot (device stress at the fast corner): MIM neutralisation capacitors, each about the Cgd it cancels,
*   couple the antiphase signal onto the nodes kicked by a gate edge through Cgd: a2p -> a3n, a2n -> a3p (stage 3),
*   a3p -> a4 (stage 4), a3n -> out (driver, partly: a3n leads a4 by one stage). The feedback use (s < 1) runs its inverter chain with longer channels (l = 0.13 um
*   x s^-0.8, 0.39 um at s = 0.25): 370 MHz needs no fast edges, and slower edges kick less.
*   en = 0: enb turns the reference's PMOS switch off (every HBT current stops), g2p is pulled to vdd and g2n to
*   gnd, so a2p = 0, a2n = 1, a3p = 1, a3n = 0, a4 = 1 and out is held low, no inverter at its threshold (design
*   review DR-7). The bias resistor from a4 (high) to g2n (low) then carries vdd/20 kOhm at s = 1 (below).
*
* Ports: in_p in_n en out vdd gnd
*   in_p, in_n : differential input, AC-coupled (any common mode 0.6-1.2 V); clk_out: >= 150 mV peak a side,
*                4.8-5.6 GHz; feedback: >= 125 mV peak a side (250 mV pp), 250-370 MHz
*   en         : CMOS enable, 1 = run, 0 = out held low and HBT bias off
*   out        : CMOS output, in phase with in_p - in_n
*   vdd, gnd   : 1.2 V supply, ground (substrate, npn bn, NMOS bulks)
* Parameter: s = size scale: widths, MIMs and currents scale with s, load resistors with 1/s, the duty-loop resistor
*   with 1/s^2 (its corner stays 20x below 250 MHz), channel length of the chain with s^-0.8, driver P:N with
*   s^0.31 (2.45 at s = 1 for 50 fF, 1.6 at s = 0.25 for 15 fF: the driver skew is outside the duty loop). The first
*   MIM scales with sqrt(s) (input capacitance of the feedback use).
* Current at typical (hand runs, see the helper report): s = 1 about 2.6 mA at 5.0 GHz into 50 fF (about 0.55 mA of
*   it static in the npn stage and reference); s = 0.25 about 0.36 mA at 300 MHz. en = 0: about 60 uA at s = 1,
*   about 4 uA at s = 0.25 (vdd across the duty-loop resistor to g2n; the HBT bias itself is off).
* Levels: out 0/vdd; HBT collectors 0.15 V to vdd; every node between gnd and vdd except the edge overshoot of fast
*   edges (each device's terminal pairs are checked by the benches).
* Device count: 21 sg13_lv MOS, 3 npn13G2, 8 rppd, 9 cap_cmim per instance.
* Stress: npn Vce <= vdd (limit 1.6 V); MOS terminal pairs <= 1.32 V by the neutralisation (benches check each).
* Assumptions: undrawn block; internal routes as cw_* at 0.2 fF/um (lengths beside each); the route from the source
*   block to the input pins is in grelock_core. MIM without substrate parasitic (kit model). At s = 0.25 the
*   neutralisation MIMs are 0.25-0.5 fF (0.4-0.58 um square), below the kit's MIM minimum: a drawn feedback converter needs
*   them as metal finger capacitors.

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
xrbn nr b1n gnd rppd w=0.5u l={50u/sqrt(s)}            ; same as xrbp
xq1p c1p b1p gnd gnd npn13G2 Nx=1                      ; one emitter: least Cbc (Miller on the input)
xq1n c1n b1n gnd gnd npn13G2 Nx=1                      ; same as xq1p
xrlp vdd c1p gnd rppd w=1u l={(1000/s-70)/260*1u}      ; 1 kOhm/s: gain ~10, pole above 6 GHz with ~25 fF
xrln vdd c1n gnd rppd w=1u l={(1000/s-70)/260*1u}      ; same as xrlp

* second coupling onto the stage-2 inverters
xc2p c1p g2p cap_cmim w={sqrt(120*s/1.5)*1u} l={sqrt(120*s/1.5)*1u}   ; 120 fF x s against ~20 fF x s gate: ~0.85
xc2n c1n g2n cap_cmim w={sqrt(120*s/1.5)*1u} l={sqrt(120*s/1.5)*1u}   ; same as xc2p
xi2pp a2p g2p vdd vdd sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2   ; P:N 2:1: threshold near vdd/2
xi2pn a2p g2p gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; fanout ~1.3 to stage 3 and cross pair
xi2np a2n g2n vdd vdd sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same as the p side
xi2nn a2n g2n gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same as the p side

* duty-cycle loop: stage-2 bias from a4 (20 kOhm at s = 1, 320 kOhm at s = 0.25; with xc2 a 2.4-9.6 ns low-pass)
xf2p a4 g2p gnd rppd w=0.4u l={30u/(s*s)}              ; a4 is in antiphase with a3n: the loop's negative sign
xf2n a4 g2n gnd rppd w=0.4u l={30u/(s*s)}              ; same resistor: both chains get the same correction

* squelch (en = 0): p chain input to vdd, n chain input to gnd (out low, no crowbar current)
xsqp g2p en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; overrides the duty-loop resistor at once
xsqn g2n enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u       ; holds g2n against vdd/20 kOhm from a4

* stage 3 (fanout 1)
xi3pp a3p a2p vdd vdd sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2   ; P:N 2:1 as stage 2
xi3pn a3p a2p gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same width as stage 2: fanout 1
xi3np a3n a2n vdd vdd sg13_lv_pmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same as the p side
xi3nn a3n a2n gnd gnd sg13_lv_nmos w={3u*s} l={0.13u*pow(s,-0.8)} ng=2   ; same as the p side

* cross-coupled pair on a3p/a3n: one third of stage 3, holds the two chains in antiphase
xkap a3n a3p vdd vdd sg13_lv_pmos w={2u*s} l={0.13u*pow(s,-0.8)}   ; weaker pairs raise the overshoot (less damping)
xkan a3n a3p gnd gnd sg13_lv_nmos w={1u*s} l={0.13u*pow(s,-0.8)}   ; P:N 2:1
xkbp a3p a3n vdd vdd sg13_lv_pmos w={2u*s} l={0.13u*pow(s,-0.8)}   ; same as xkap
xkbn a3p a3n gnd gnd sg13_lv_nmos w={1u*s} l={0.13u*pow(s,-0.8)}   ; same as xkan

* neutralisation: each MIM ~ the Cgd it cancels, driven from the antiphase node of the other chain
xnp a2p a3n cap_cmim w={sqrt(2*s/1.5)*1u} l={sqrt(2*s/1.5)*1u}   ; 2 fF x s ~ Cgd of xi3np + xi3nn (9 um x s)
xnn a2n a3p cap_cmim w={sqrt(2*s/1.5)*1u} l={sqrt(2*s/1.5)*1u}   ; 2 fF x s ~ Cgd of xi3pp + xi3pn
xn4 a3p a4 cap_cmim w={sqrt(2*s/1.5)*1u} l={sqrt(2*s/1.5)*1u}    ; 2 fF x s ~ Cgd of xi4 (11 um x s)
xno a3n out cap_cmim w={sqrt(1*s/1.5)*1u} l={sqrt(1*s/1.5)*1u}    ; 1 fF x s: a3n falls one stage before a4 rises, trims out's kick

* fourth inverter (n chain only) and its gate-load dummy on a3p
xi4p a4 a3n vdd vdd sg13_lv_pmos w={7.2u*s} l={0.13u*pow(s,-0.8)} ng=2   ; P:N 1.8: inside the duty loop
xi4n a4 a3n gnd gnd sg13_lv_nmos w={4u*s} l={0.13u*pow(s,-0.8)} ng=2     ; fanout ~1.6 to the driver
xcd a3p gnd cap_cmim w={sqrt(10*s/1.5)*1u} l={sqrt(10*s/1.5)*1u}   ; 10 fF x s: xi4's gate less the 2 fF of xn4

* output driver
xdp out a4 vdd vdd sg13_lv_pmos w={2.45*6u*s*pow(s,0.31)} l={0.13u*pow(s,-0.8)} ng=4   ; P:N 2.45 at s = 1: duty ~50% at slow corners, high level >= 90% at 5 GHz
xdn out a4 gnd gnd sg13_lv_nmos w={6u*s} l={0.13u*pow(s,-0.8)} ng=2   ; 50 fF full swing in a half period at 5 GHz

* wire loads (estimates, 0.2 fF/um)
cw_c1p c1p gnd 2f     ; 10 um collector to the second MIM
cw_c1n c1n gnd 2f     ; 10 um
cw_a2p a2p gnd 2f     ; 10 um
cw_a2n a2n gnd 2f     ; 10 um
cw_a3p a3p gnd 2f     ; 10 um to the cross pair and the dummy
cw_a3n a3n gnd 2f     ; 10 um
cw_a4 a4 gnd 2f       ; 10 um to the driver and the duty-loop resistors
cw_out out gnd 4f     ; 20 um to the output pin
.ends cml2cmos
