* vco: NPN cross-coupled LC oscillator in 16 bands, about 4.46 to 5.40 GHz at typical, with one emitter-follower pair
*
* Ports: vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd gnd
*   vctrl      fine tuning, 0.3 to 2.2 V (settled window 0.7 to 1.7 V). Frequency RISES with vctrl (positive Kvco),
*              monotonic over 0.3..2.2 V. vctrl drives only the varactors' gates (sg13_hv_pmos): about 0.2 to
*              0.4 pF on vctrl, the larger at low vctrl (inversion); part of the lpf's C3.
*   b0..b3     band code, CMOS 0/vdd, b0 LSB .. b3 MSB. Convention: a bit at 1 REMOVES its bank capacitance
*              (its switch opens), so frequency rises monotonically with the code: band 0 lowest, band 15 highest.
*   en         CMOS 0/vdd: 1 runs the oscillator, 0 turns the tail and the follower sinks off (mirror base shunted).
*   out_p/n    emitter followers to div2_hbt: common mode about 1.4 V (1.3 slow .. 1.5 fast), 0.26 to 0.33 V peak
*              a side at typical with 40 fF a side (see the bench's levels.csv for every corner).
*   buf_p/n    the same followers shifted down 0.35 V through rppd, to cml2cmos: common mode about 1.1 V,
*              0.24 to 0.31 V peak a side at typical with 30 fF a side.
*   vcc        2.5 V (HBTs, bias), vdd 1.2 V (bank switch drivers and the en inverter only, static), gnd substrate.
* Current/power at typical (DC operating point): tail 3.5 mA, followers 2 x 0.9 mA, reference 0.2 mA, dividers
*   0.1 mA -> 5.6 mA from vcc, 14.1 mW; vdd: leakage only. vcc current: slow 4.4, slow_cold 4.65, fast 6.9 mA. All currents follow 1/R(rppd) and vcc:
*   about -20% at the slow corners and +24% at the fast corner.
* Tank: coil 1.0 nH differential (subcircuit coil, Q about 12), 0.61 pF fixed MIM, bank, varactors. The centre
*   tap is fed from vcc through 180 ohm, so the tank sits about 0.65 V below vcc and its peak stays under the
*   2.625 V substrate limit at the fast corner. Amplitude about 0.3 to 0.37 V peak a side at typical.
*   The tail node carries 2 pF (class-C operation: more fundamental current for the same tail current).
* Fine tuning: inversion-mode varactors (I-MOS): sg13_hv_pmos, gate on vctrl, source/drain AC-coupled to the
*   tank through cap_cmim and biased at three levels, n-well held above all of them (distributed bias, three
*   segments a side). Thick oxide because vctrl 0.3..2.2 V plus the tank swing exceeds the 1.32 V thin-oxide limit.
* Coarse tuning: binary cap_cmim bank (60/120/240/480 fF a side), one differential sg13_lv_nmos switch a bit between
*   the two capacitors' bottom plates; switch gates driven from vdd by one inverter a bit; plates held at 0.2 V.
* Assumptions: the coil model (coil.spice); wire loads as cw_* capacitors at 0.2 fF/um (lengths beside each);
*   bias from inside the block (rppd and a diode-connected npn13G2 mirror); no ideal source inside.
.subckt vco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd gnd

* ---- bias reference: 0.2 mA through rppd into a diode-connected HBT; the tail mirrors it 18x, the sinks 5x ----
xra   vcc vbc gnd rppd w=0.5u l=8.9u        ; 4.75 kOhm: sets the 0.2 mA reference from vcc
xrb   vbc vbt gnd rppd w=0.5u l=5.2u        ; 2.8 kOhm: lifts the core base bias vbc 0.56 V above vbt
xqr   vbt vbt er gnd npn13G2 Nx=1           ; diode of the mirror, 0.2 mA in one emitter
xrer  er gnd gnd rppd w=0.5u l=1.8u         ; 1.0 kOhm: 0.2 V degeneration, the mirror ratio follows resistor ratio
xcbt  vbt gnd cap_cmim w=20u l=20u          ; 0.6 pF: filters the mirror's noise (pole about 1 MHz with xra+xrb)
xcbc  vbc gnd cap_cmim w=20u l=20u          ; 0.6 pF: keeps the core base bias quiet

* ---- enable: en=0 shunts the mirror's base, so the tail turns off ----
xmpe  enb en vdd vdd sg13_lv_pmos w=1u l=0.13u   ; inverter, static: minimum-ish size
xmne  enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; inverter, static
xmoff vbt enb gnd gnd sg13_lv_nmos w=2u l=0.13u  ; shunt: sinks 0.33 mA with vbt under 0.1 V when en=0

* ---- tank ----
xcoil tp tn ct gnd coil                      ; 1.0 nH differential, Q about 12
xrct  vcc ct gnd rppd w=6u l=3.88u           ; 180 ohm: drops the tank about 0.65 V below vcc (substrate limit at fast)
xcfix tp tn cap_cmim w=20.2u l=20.2u         ; 0.61 pF differential (1.2 pF a side): fixed part of the tank capacitance
cw_tp tp gnd 20f                             ; 100 um of tank routing a side: coil, core, bank, varactors
cw_tn tn gnd 20f                             ; 100 um

* ---- core: cross-coupled pair, bases AC-coupled so collectors can swing without saturating ----
xq1   tp bp e gnd npn13G2v Nx=2              ; npn13G2v: collector peak to emitter reaches 1.7 V at fast (limit 2.2 V); ikf 11 mA > class-C peaks
xq2   tn bn e gnd npn13G2v Nx=2              ; as xq1
xcc1  tn bp cap_cmim w=10u l=10u             ; 150 fF: couples the opposite collector, about 0.8 of the swing reaches the base
xcc2  tp bn cap_cmim w=10u l=10u             ; as xcc1
xrb1  bp vbc gnd rppd w=0.5u l=19u           ; 10 kOhm: base bias, light load on the tank
xrb2  bn vbc gnd rppd w=0.5u l=19u           ; as xrb1
xqt   e vbt et gnd npn13G2 Nx=8              ; tail source, 3.6 mA (18x the reference)
xret  et gnd gnd rppd w=8u l=1.21u           ; 48 ohm: 0.17 V degeneration, matches xrer's drop at 18x the current
xce   e gnd cap_cmim w=36.5u l=36.5u         ; 2 pF on the tail node: the pair conducts in short pulses (class C), more fundamental current

* ---- fine tuning: inversion-mode varactors (I-MOS), three segments a side at three source/drain biases ----
* Each segment: sg13_hv_pmos, gate on vctrl, source and drain AC-coupled to the tank and biased at vs1..vs3, n-well
* held at vnw (above every source/drain bias), so the channel has no accumulation branch: the tank sees C_ox in
* inversion (vctrl < vs - 0.75 V) and only the junctions otherwise; capacitance falls, frequency rises, with vctrl,
* monotonic over 0.3..2.2 V. The three biases put the three C-V steps near vctrl 0.9, 1.2 and 1.5 V (distributed
* bias: a flatter Kvco over the window).
xrd0  vcc vnw gnd rppd w=0.5u l=3.6u         ; divider from vcc, 50 uA: vnw = 0.96 vcc, about 2.40 V (n-well)
xrd1  vnw vs3 gnd rppd w=0.5u l=5.6u         ; vs3 = 0.90 vcc, about 2.25 V
xrd2  vs3 vs2 gnd rppd w=0.5u l=11.3u        ; vs2 = 0.78 vcc, about 1.95 V
xrd3  vs2 vs1 gnd rppd w=0.5u l=11.3u        ; vs1 = 0.66 vcc, about 1.65 V
xrd4  vs1 gnd gnd rppd w=0.5u l=63u          ; bottom of the divider
xcnw  vnw gnd cap_cmim w=25.8u l=25.8u       ; 1 pF: the wells are the varactors' AC ground
xcs3  vs3 gnd cap_cmim w=25.8u l=25.8u       ; 1 pF: holds the bias levels against the varactors' charge when vctrl moves
xcs2  vs2 gnd cap_cmim w=25.8u l=25.8u       ; 1 pF
xcs1  vs1 gnd cap_cmim w=25.8u l=25.8u       ; 1 pF
* side p
xcvp1  tp wp1 cap_cmim w=14.1u l=14.1u       ; 300 fF: 3.5x the segment's largest capacitance, so most of its change reaches the tank
xmvp1  wp1 vctrl wp1 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12 ; segment 1, C-V step near vctrl 0.9 V: 12 x 2.5/0.45 um, 73 fF of change
xrwp1  wp1 vs1 gnd rppd w=0.5u l=9.4u        ; 5 kOhm: bias feed; its loss is small next to the coil's, its RC (2 ns) sets the settling
xcvp2  tp wp2 cap_cmim w=14.1u l=14.1u            ; 300 fF: as xcvp1
xmvp2  wp2 vctrl wp2 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12 ; segment 2, step near 1.2 V
xrwp2  wp2 vs2 gnd rppd w=0.5u l=9.4u             ; 5 kOhm: as xrwp1
xcvp3  tp wp3 cap_cmim w=14.1u l=14.1u            ; 300 fF: as xcvp1
xmvp3  wp3 vctrl wp3 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12 ; segment 3, step near 1.5 V
xrwp3  wp3 vs3 gnd rppd w=0.5u l=9.4u             ; 5 kOhm: as xrwp1
* side n
xcvn1  tn wn1 cap_cmim w=14.1u l=14.1u            ; 300 fF: as xcvp1
xmvn1  wn1 vctrl wn1 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12  ; as xmvp1 (12 x 2.5/0.45 um), the mirror of side p
xrwn1  wn1 vs1 gnd rppd w=0.5u l=9.4u             ; 5 kOhm: as xrwp1
xcvn2  tn wn2 cap_cmim w=14.1u l=14.1u            ; 300 fF: as xcvp1
xmvn2  wn2 vctrl wn2 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12  ; as xmvp1 (12 x 2.5/0.45 um), the mirror of side p
xrwn2  wn2 vs2 gnd rppd w=0.5u l=9.4u             ; 5 kOhm: as xrwp1
xcvn3  tn wn3 cap_cmim w=14.1u l=14.1u            ; 300 fF: as xcvp1
xmvn3  wn3 vctrl wn3 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12  ; as xmvp1 (12 x 2.5/0.45 um), the mirror of side p
xrwn3  wn3 vs3 gnd rppd w=0.5u l=9.4u             ; 5 kOhm: as xrwp1

* ---- coarse tuning: binary bank; bit k: 2^k x (60 fF a side, 36 um switch); bit=1 opens the switch ----
* bit 0
xmp0  g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; driver pmos, static: switch gate g0 = not b0, to vdd when b0=0
xmn0  g0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; driver nmos, 1x the LSB's: switch gate to gnd when b0=1
xcg0  g0 gnd cap_cmim w=5.8u l=5.8u              ; 50 fF: holds the switch gate against the tank's coupling
xcp0  tp a0 cap_cmim w=6.3u l=6.3u               ; 60 fF: LSB, about 40 MHz a step (the band step)
xcn0  tn c0 cap_cmim w=6.3u l=6.3u                ; 60 fF: side n, as xcp0
xms0  a0 g0 c0 gnd sg13_lv_nmos w=36u l=0.13u ng=12 rfmode=1  ; 21 ohm on: branch Q about 45 at 5 GHz
xra0  a0 er gnd rppd w=0.5u l=38u               ; 20 kOhm: holds the bottom plates at er (0.2 V): keeps g-d under 1.32 V when on
xrc0  c0 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0
* bit 1
xmp1  g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u     ; driver pmos, as bit 0's (static): switch gate to vdd when b1=0
xmn1  g1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; driver nmos, as bit 0's (static): switch gate to gnd when b1=1
xcg1  g1 gnd cap_cmim w=8.2u l=8.2u              ; 100 fF: holds the switch gate against the tank's coupling
xcp1  tp a1 cap_cmim w=8.9u l=8.9u               ; 120 fF
xcn1  tn c1 cap_cmim w=8.9u l=8.9u                ; 120 fF: side n, as xcp1
xms1  a1 g1 c1 gnd sg13_lv_nmos w=72u l=0.13u ng=24 rfmode=1 ; 2x the LSB switch: same on-resistance x capacitance, so the steps stay binary
xra1  a1 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0
xrc1  c1 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0
* bit 2
xmp2  g2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u     ; driver pmos, 2x bit 0's: holds the larger switch gate
xmn2  g2 b2 gnd gnd sg13_lv_nmos w=1u l=0.13u     ; driver nmos, 2x bit 0's: switch gate to gnd when b2=1
xcg2  g2 gnd cap_cmim w=11.5u l=11.5u            ; 200 fF: holds the switch gate against the tank's coupling
xcp2  tp a2 cap_cmim w=12.6u l=12.6u             ; 240 fF
xcn2  tn c2 cap_cmim w=12.6u l=12.6u              ; 240 fF: side n, as xcp2
xms2  a2 g2 c2 gnd sg13_lv_nmos w=144u l=0.13u ng=48 rfmode=1 ; 4x the LSB switch: same on-resistance x capacitance, so the steps stay binary
xra2  a2 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0
xrc2  c2 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0
* bit 3
xmp3  g3 b3 vdd vdd sg13_lv_pmos w=4u l=0.13u     ; driver pmos, 4x bit 0's: holds the largest switch gate
xmn3  g3 b3 gnd gnd sg13_lv_nmos w=2u l=0.13u     ; driver nmos, 4x bit 0's: switch gate to gnd when b3=1
xcg3  g3 gnd cap_cmim w=16.3u l=16.3u            ; 400 fF: holds the switch gate against the tank's coupling
xcp3  tp a3 cap_cmim w=17.9u l=17.9u             ; 480 fF
xcn3  tn c3 cap_cmim w=17.9u l=17.9u              ; 480 fF: side n, as xcp3
xms3  a3 g3 c3 gnd sg13_lv_nmos w=288u l=0.13u ng=96 rfmode=1 ; 8x the LSB switch: same on-resistance x capacitance, so the steps stay binary
xra3  a3 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0
xrc3  c3 er gnd rppd w=0.5u l=38u                 ; 20 kOhm: as xra0

* ---- output: one emitter-follower pair, AC-coupled from the tank, base bias from a vcc divider ----
xrf1  vcc vbf gnd rppd w=0.5u l=5.6u         ; 3 kOhm  } vbf = 0.92 vcc, about 2.3 V: out common mode about 1.5 V
xrf2  vbf gnd gnd rppd w=0.5u l=69u          ; 36 kOhm }
xcf1  tp fbp cap_cmim w=11.5u l=11.5u        ; 200 fF: about 0.9 of the tank swing reaches the follower base
xcf2  tn fbn cap_cmim w=11.5u l=11.5u             ; 200 fF: as xcf1
xrfb1 fbp vbf gnd rppd w=0.5u l=58u          ; 30 kOhm: follower base bias
xrfb2 fbn vbf gnd rppd w=0.5u l=58u               ; 30 kOhm: as xrfb1
xrcf  vcc cf gnd rppd w=6u l=0.9u            ; 40 ohm: keeps the follower collectors below the substrate limit
xqf1  cf fbp out_p gnd npn13G2v Nx=1         ; 1.0 mA follower, npn13G2v: Vce reaches 1.65 V at fast (limit 2.2 V)
xqf2  cf fbn out_n gnd npn13G2v Nx=1              ; as xqf1
xrs1  out_p buf_p gnd rppd w=1u l=1.1u       ; 360 ohm: level shift out -> buf by 0.36 V at 1.0 mA
xrs2  out_n buf_n gnd rppd w=1u l=1.1u            ; 360 ohm: as xrs1
xqs1  buf_p vbt es1 gnd npn13G2 Nx=2         ; follower current sink, 1.0 mA (5x the reference); off with en=0
xqs2  buf_n vbt es2 gnd npn13G2 Nx=2              ; as xqs1
xres1 es1 gnd gnd rppd w=2u l=1.2u           ; 190 ohm: 0.19 V degeneration like xrer
xres2 es2 gnd gnd rppd w=2u l=1.2u                ; 190 ohm: as xres1
cw_outp out_p gnd 12f                        ; 60 um from the followers to the block edge
cw_outn out_n gnd 12f                        ; 60 um
cw_bufp buf_p gnd 6f                         ; 30 um to the block edge
cw_bufn buf_n gnd 6f                         ; 30 um
.ends vco
