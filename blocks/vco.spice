* Oscillator: NPN cross-coupled LC in 16 bands with one emitter-follower pair

.subckt vco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd gnd

* feed the reference mirror and the tank through a filtered gate
* The pmos gates follow the first pmos's through 200 kOhm and 4 pF to their sources, so their currents hold
* still against vcc above 0.2 MHz; the tail, sinks and plate bias inherit that.
xrp   vcc vp gnd rppd w=10u l=0.4u           ; 10 ohm: keeps the pmos wells 50 mV below vcc (substrate limit)
xmr1  pg1 pg1 vp vp sg13_hv_pmos w=10u l=1u m=1
xrr1  pg1 gnd gnd rppd w=0.5u l=51u          ; 26 kOhm: sets the first pmos's current, about 50 uA
xrg   pg1 pg2 gnd rppd w=0.5u l=385u         ; 200 kOhm: gate filter, no DC current
xcg   pg2 vp cap_cmim w=51.6u l=51.6u        ; 4 pF: gate filter pole about 0.2 MHz
xmr2  vbt pg2 vp vp sg13_hv_pmos w=10u l=1u m=4 ; 4x the first: about 0.2 mA into the mirror
xqr   vbt vbt er gnd npn13G2v Nx=1           ; diode of the mirror
xrer  er gnd gnd rppd w=0.5u l=1.8u          ; 1.0 kOhm: 0.2 V degeneration, the mirror ratio follows resistor ratio
xcbt  vbt gnd cap_cmim w=20u l=20u           ; 0.6 pF

* switch the tail base with en
xmpe  enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xmne  enb en gnd gnd sg13_lv_nmos w=1u l=0.13u
xcen  enb gnd cap_cmim w=4.5u l=4.5u         ; 30 fF: keeps en's edge from kicking enb above vdd
* The pass has its well on its own source, vbt. With the well on vdd, vbt (about 1 V, fed from vcc)
* forward-biased it while vcc stood up before vdd.
xmpt  vtb enb vbt vbt sg13_lv_pmos w=20u l=0.13u ; pass: under 10 mV for the tail's base current, on within 1 ns
xmoff vtb enb gnd gnd sg13_lv_nmos w=1u l=0.13u

* feed the tank from a current source into a shunt
* xmct brings 90x the first pmos's current; the tail takes 72x, the base bias 4x, and xqh the rest, so it holds
* the centre tap at 2.3 Vbe whatever vcc does: the tank's common mode no longer carries vcc's noise.
xmct  ct pg2 vp vp sg13_hv_pmos w=10u l=1u m=90
xrhc  ct ch gnd rppd w=2u l=0.8u             ; 100 ohm: takes 0.45 V off the shunt while en is low
xqh   ch bh gnd gnd npn13G2v Nx=2            ; shunt, about 0.7 mA
xrh1  ct bh gnd rppd w=0.5u l=20.4u          ; 10.6 kOhm } ct = 2.3 Vbe, about 1.8 V
xrh2  bh gnd gnd rppd w=0.5u l=16u           ; 8.3 kOhm  }
xcoil tp tn ct gnd coil
xcct  ct gnd cap_cmim w=36.5u l=36.5u        ; 2 pF: decouples the centre tap
xcfix tp tn cap_cmim w=20.2u l=20.2u         ; 0.61 pF differential
cw_tp tp gnd 20f                             ; 100 um
cw_tn tn gnd 20f                             ; 100 um

* bias the core's bases a fixed step below the centre tap
* Bases and collectors then move together, so the pair's base-collector voltage, and with it the
* junction capacitance and the soft saturation at the peaks, stays fixed as the centre tap drifts.
xrk   ct vbc gnd rppd w=0.5u l=2.4u          ; 1.25 kOhm: 0.25 V below ct at 0.2 mA
xqk   vbc vbt ek gnd npn13G2v Nx=1           ; 0.2 mA sink, 1x the reference
xrek  ek gnd gnd rppd w=0.5u l=1.8u          ; 1.0 kOhm: as xrer
xcbc  vbc ct cap_cmim w=20u l=20u            ; 0.6 pF: holds the base bias on ct

* run the core: cross-coupled pair, bases AC-coupled
xq1   tp bp e gnd npn13G2v Nx=2              ; npn13G2v: 2.2 V collector to emitter for the peaks
xq2   tn bn e gnd npn13G2v Nx=2
xcc1  tn bp cap_cmim w=10u l=10u             ; 150 fF: about 0.8 of the swing reaches the base
xcc2  tp bn cap_cmim w=10u l=10u
xrb1  bp vbc gnd rppd w=0.5u l=19u           ; 10 kOhm: light load on the tank
xrb2  bn vbc gnd rppd w=0.5u l=19u
xqt   e vtb et gnd npn13G2v Nx=8             ; tail, 18x the reference
xret  et gnd gnd rppd w=8u l=1.21u           ; 48 ohm: matches xrer's drop at 18x the current
xce   e gnd cap_cmim w=36.5u l=36.5u         ; 2 pF: class-C pulses, more fundamental current

* bias the varactors from a filtered divider
* vnw = 0.96, vs3 = 0.90, vs2 = 0.78, vs1 = 0.66 of vcc at 2.5 uA; the poles sit at 0.2 to 0.4 MHz. The tap
* capacitors also hold the levels against the varactors' charge when vctrl moves.
xrd0  vcc vnw gnd rppd w=0.5u l=72u          ; 37 kOhm: with xcnw, the divider's first pole
xrd1  vnw vs3 gnd rppd w=0.5u l=112u
xrd2  vs3 vs2 gnd rppd w=0.5u l=226u
xrd3  vs2 vs1 gnd rppd w=0.5u l=226u
xrd4  vs1 gnd gnd rppd w=0.5u l=1260u
xcnw  vnw gnd cap_cmim w=89.4u l=89.4u       ; 12 pF: pole about 0.37 MHz; the wells' AC ground
xcs3  vs3 gnd cap_cmim w=51.6u l=51.6u       ; 4 pF
xcs2  vs2 gnd cap_cmim w=51.6u l=51.6u       ; 4 pF
xcs1  vs1 gnd cap_cmim w=51.6u l=51.6u       ; 4 pF

* tune finely: inversion-mode hv pmos varactors, three segments a side
* Gate on vctrl, source and drain AC-coupled to the tank and biased at vs1..vs3, n-well at vnw above them all:
* no accumulation branch, so capacitance falls with vctrl, monotonic over 0.3 to 2.2 V, with C-V steps near
* vctrl 0.9, 1.2 and 1.5 V. Thick oxide: vctrl plus the tank swing exceeds the thin oxide's 1.32 V.
xcvp1  tp wp1 cap_cmim w=14.1u l=14.1u       ; 300 fF: 3.5x the segment's largest capacitance
xmvp1  wp1 vctrl wp1 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12 ; 73 fF of change
xrwp1  wp1 vs1 gnd rppd w=0.5u l=9.4u        ; 5 kOhm: small loss next to the coil's
xcvp2  tp wp2 cap_cmim w=14.1u l=14.1u
xmvp2  wp2 vctrl wp2 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12
xrwp2  wp2 vs2 gnd rppd w=0.5u l=9.4u
xcvp3  tp wp3 cap_cmim w=14.1u l=14.1u
xmvp3  wp3 vctrl wp3 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12
xrwp3  wp3 vs3 gnd rppd w=0.5u l=9.4u
xcvn1  tn wn1 cap_cmim w=14.1u l=14.1u
xmvn1  wn1 vctrl wn1 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12
xrwn1  wn1 vs1 gnd rppd w=0.5u l=9.4u
xcvn2  tn wn2 cap_cmim w=14.1u l=14.1u
xmvn2  wn2 vctrl wn2 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12
xrwn2  wn2 vs2 gnd rppd w=0.5u l=9.4u
xcvn3  tn wn3 cap_cmim w=14.1u l=14.1u
xmvn3  wn3 vctrl wn3 vnw sg13_hv_pmos w=2.5u l=0.45u ng=1 m=12
xrwn3  wn3 vs3 gnd rppd w=0.5u l=9.4u

* tune coarsely: binary bank, a bit at 1 opens its switch
* The bottom plates sit at er through 20 kOhm; er holds with en low, so the plates are at their bias
* before the tank swings.
* bit 0
xmp0  g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn0  g0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcg0  g0 gnd cap_cmim w=5.8u l=5.8u              ; 50 fF: holds the gate against the tank's coupling
xcp0  tp a0 cap_cmim w=6.3u l=6.3u               ; 60 fF: about 40 MHz a step
xcn0  tn c0 cap_cmim w=6.3u l=6.3u
xms0  a0 g0 c0 gnd sg13_lv_nmos w=36u l=0.13u ng=12 rfmode=1  ; 21 ohm on: branch Q about 45 at 5 GHz
xra0  a0 er gnd rppd w=0.5u l=38u                ; 20 kOhm: keeps g-d under 1.32 V when on
xrc0  c0 er gnd rppd w=0.5u l=38u
* bit 1
xmp1  g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1  g1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcg1  g1 gnd cap_cmim w=8.2u l=8.2u              ; 100 fF
xcp1  tp a1 cap_cmim w=8.9u l=8.9u               ; 120 fF
xcn1  tn c1 cap_cmim w=8.9u l=8.9u
xms1  a1 g1 c1 gnd sg13_lv_nmos w=72u l=0.13u ng=24 rfmode=1  ; 2x: the steps stay binary
xra1  a1 er gnd rppd w=0.5u l=38u
xrc1  c1 er gnd rppd w=0.5u l=38u
* bit 2
xmp2  g2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2  g2 b2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xcg2  g2 gnd cap_cmim w=11.5u l=11.5u            ; 200 fF
xcp2  tp a2 cap_cmim w=12.6u l=12.6u             ; 240 fF
xcn2  tn c2 cap_cmim w=12.6u l=12.6u
xms2  a2 g2 c2 gnd sg13_lv_nmos w=144u l=0.13u ng=48 rfmode=1 ; 4x
xra2  a2 er gnd rppd w=0.5u l=38u
xrc2  c2 er gnd rppd w=0.5u l=38u
* bit 3
xmp3  g3 b3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn3  g3 b3 gnd gnd sg13_lv_nmos w=2u l=0.13u
xcg3  g3 gnd cap_cmim w=16.3u l=16.3u            ; 400 fF
xcp3  tp a3 cap_cmim w=17.9u l=17.9u             ; 480 fF
xcn3  tn c3 cap_cmim w=17.9u l=17.9u
xms3  a3 g3 c3 gnd sg13_lv_nmos w=288u l=0.13u ng=96 rfmode=1 ; 8x
xra3  a3 er gnd rppd w=0.5u l=38u
xrc3  c3 er gnd rppd w=0.5u l=38u

* buffer the tank: one emitter-follower pair, AC-coupled
* The sinks stay biased with en low, so out and buf hold their levels.
xbuf  tp tn vbt out_p out_n buf_p buf_n vcc gnd vco_buf
.ends vco


* Oscillator buffer: emitter followers, level shift and sinks

.subckt vco_buf in_p in_n bias out_p out_n buf_p buf_n vcc gnd

* bias the bases from vcc
xrf1  vcc vbf gnd rppd w=0.5u l=5.6u         ; 3 kOhm: vbf = 0.92 vcc
xrf2  vbf gnd gnd rppd w=0.5u l=69u          ; 36 kOhm
xcf1  in_p fbp cap_cmim w=11.5u l=11.5u      ; 200 fF: about 0.9 of the swing reaches the base
xcf2  in_n fbn cap_cmim w=11.5u l=11.5u
xrfb1 fbp vbf gnd rppd w=0.5u l=58u          ; 30 kOhm
xrfb2 fbn vbf gnd rppd w=0.5u l=58u

* follow and shift down
xrcf  vcc cf gnd rppd w=6u l=0.9u            ; 40 ohm: keeps the collectors below the substrate limit
xqf1  cf fbp out_p gnd npn13G2v Nx=1         ; npn13G2v: 2.2 V collector to emitter
xqf2  cf fbn out_n gnd npn13G2v Nx=1
xrs1  out_p buf_p gnd rppd w=1u l=1.1u       ; 360 ohm: shifts buf 0.36 V below out
xrs2  out_n buf_n gnd rppd w=1u l=1.1u

* sink from the reference
xqs1  buf_p bias es1 gnd npn13G2v Nx=2       ; 1.0 mA sink, 5x the reference
xqs2  buf_n bias es2 gnd npn13G2v Nx=2
xres1 es1 gnd gnd rppd w=2u l=1.2u           ; 190 ohm: the reference's 1 kOhm over 5
xres2 es2 gnd gnd rppd w=2u l=1.2u

* load the wires
cw_outp out_p gnd 12f                        ; 60 um
cw_outn out_n gnd 12f                        ; 60 um
cw_bufp buf_p gnd 6f                         ; 30 um
cw_bufn buf_n gnd 6f                         ; 30 um
.ends vco_buf
