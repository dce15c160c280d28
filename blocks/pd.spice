* Phase detector and current stage

.subckt pd ref_p ref_n fb_p fb_n en icp vdd vcc gnd

* divide vcc by three
xrd1 vcc d1 gnd rppd w=0.5u l=96u                              ; 50 kOhm unit
xrd2 d1 v0 gnd rppd w=0.5u l=96u                               ; as xrd1
xrd3 v0 gnd gnd rppd w=0.5u l=96u                              ; as xrd1
* set Iref = v0 / Rset
xrset s gnd gnd rppd w=1.5u l=96u                              ; three units wide: 16.7 kOhm, tracks R1
xrpd vcc sd gnd rppd w=1u l=4u                                 ; mirror unit
xpd s pg sd vcc sg13_hv_pmos w=40u l=1u ng=4                   ; long for matching
* regulate s at v0
xrt vcc tt gnd rppd w=1u l=96u                                 ; 25 kOhm: about 20 uA
xmi1 na s tt vcc sg13_hv_pmos w=4u l=1u                        ; s on the diode side: negative loop
xmi2 pg v0 tt vcc sg13_hv_pmos w=4u l=1u                       ; as xmi1
xmn3 na na gnd gnd sg13_hv_nmos w=2u l=2u                      ; long for matching
xmn4 pg na gnd gnd sg13_hv_nmos w=2u l=2u                      ; as xmn3
* bypass the mirror rail
xcpg vcc pg cap_cmim w=36.5u l=36.5u                           ; 2 pF: the loop's dominant pole

* source 0.5 mA
xrpo vcc so gnd rppd w=10u l=4u                                ; 10x the unit
xpo so2 pg so vcc sg13_hv_pmos w=400u l=1u ng=40               ; 10x: 0.3 V headroom at icp 2 V, vcc 2.375 V
* steer the source into icp
* The source runs always, so its gate rail pg stays undisturbed.
xtgp icp lb so2 vcc sg13_hv_pmos w=160u l=0.45u ng=16          ; under 40 mV at 0.5 mA near icp 2 V
xtgn icp ln so2 gnd sg13_hv_nmos w=80u l=0.45u ng=8            ; passes icp below about 1 V

* mirror the sink master
xrpq vcc sq gnd rppd w=4u l=4u                                 ; 4x the unit
xpq vq pg sq vcc sg13_hv_pmos w=160u l=1u ng=16                ; 4x: 0.2 mA
xqr1 vq vbr er gnd npn13G2v Nx=1 le=2.5u                       ; four Nx = 1: the kit's area spread is per device
xqr2 vq vbr er gnd npn13G2v Nx=1 le=2.5u                       ; as xqr1
xqr3 vq vbr er gnd npn13G2v Nx=1 le=2.5u                       ; as xqr1
xqr4 vq vbr er gnd npn13G2v Nx=1 le=2.5u                       ; as xqr1
* supply the sink's base current
xqh vcc vq vbr gnd npn13G2v Nx=1 le=2.5u                       ; 200 uA: vbr within 1 mV; on vcc, as a threshold below it saturated
xrh vbr gnd gnd rppd w=2u l=32u                                ; 4 kOhm: 200 uA, stiff against the icp ripple
xcvbr vbr gnd cap_cmim w=25.8u l=25.8u                         ; 1 pF: holds vbr while the sink switches
xrer er er2 gnd rppd w=4u l=3.7u                               ; xres scaled 1:5
xmrep er2 vdd gnd gnd sg13_lv_nmos w=3.2u l=0.13u ng=4         ; always-on replica of a switch group
* set the master loop's pole
xcvq vq gnd cap_cmim w=25.8u l=25.8u                           ; 1 pF: the master loop's pole

* sink 1 mA
xqs1 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; npn13G2v: Vce up to 2.1 V; 20 units of xqr1
xqs2 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs3 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs4 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs5 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs6 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs7 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs8 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs9 icp vbr es gnd npn13G2v Nx=1 le=2.5u                      ; as xqs1
xqs10 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs11 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs12 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs13 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs14 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs15 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs16 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs17 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs18 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs19 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xqs20 icp vbr es gnd npn13G2v Nx=1 le=2.5u                     ; as xqs1
xres es es2 gnd rppd w=20u l=3.7u                              ; 5x xrer: compliance to 0.4 V
* switch the sink's emitter
xmsw es2 g gnd gnd sg13_lv_nmos w=16u l=0.13u ng=20            ; 20 replica fingers: 1 mA, small drop

* bias the XOR tail
xrpx vcc sx gnd rppd w=1u l=4u                                 ; as the reference's
xpx nb pg sx vcc sg13_hv_pmos w=40u l=1u ng=4                  ; 1x: 50 uA
xnbd nb nb gnd gnd sg13_lv_nmos w=2u l=0.5u                    ; long for a steady tail
xnt tc nb gnd gnd sg13_lv_nmos w=12u l=0.5u ng=6               ; 6x: 300 uA

* select a pair by ref
xm1 a fb_p t1 gnd sg13_lv_nmos w=8u l=0.13u ng=4               ; switches 300 uA at 250 mV a side
xm2 b fb_n t1 gnd sg13_lv_nmos w=8u l=0.13u ng=4               ; as xm1
xm3 b fb_p t2 gnd sg13_lv_nmos w=8u l=0.13u ng=4               ; as xm1
xm4 a fb_n t2 gnd sg13_lv_nmos w=8u l=0.13u ng=4               ; as xm1
xsw1 t1 ref_p tc gnd sg13_lv_nmos w=8u l=0.13u ng=4            ; full CMOS drive
xsw2 t2 ref_n tc gnd sg13_lv_nmos w=8u l=0.13u ng=4            ; as xsw1
* convert to CMOS
xpa a a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4                ; diode load of a
xpb b b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4                ; diode load of b
xpa2 o a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4               ; pulls o up
xpb2 n b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4               ; into the NMOS mirror
xnn n n gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2                 ; mirror diode
xnn2 o n gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2                ; pulls o down
* gate the sink with en
xi1n ob o nx gnd sg13_lv_nmos w=2u l=0.13u      ; two in series: twice 1 um
xi1ne nx en gnd gnd sg13_lv_nmos w=2u l=0.13u   ; en side
xi1p ob o vdd vdd sg13_lv_pmos w=2u l=0.13u     ; pull-up
xi1pe ob en vdd vdd sg13_lv_pmos w=2u l=0.13u   ; en side
xi2n g ob gnd gnd sg13_lv_nmos w=1.4u l=0.13u                  ; weak: delays turn-off to match the XOR's later fb edges
xi2p g ob vdd vdd sg13_lv_pmos w=4.4u l=0.13u                  ; drives the 20-finger switch on

* invert en
* The bias stays on with en = 0: the stage is ready within a few ns.
xien en_b en gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; static: minimum
xiep en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; static
* shift en to vls
* The latch runs from vls, 0.1 V below vcc, and ln from lr: every node that rests high stays clear of the
* 2.625 V substrate limit when an edge or the icp ripple kicks it.
xrvl vcc vls gnd rppd w=1u l=9.4u                   ; 2.5 kOhm: vls = vcc less 0.1 V
xrvls vls gnd gnd rppd w=0.5u l=96u                 ; 50 kOhm: 40 uA sets the drop
xcvls vls gnd cap_cmim w=14.2u l=14.2u              ; 300 fF: the latch's switching charge
xls1 lb en gnd gnd sg13_hv_nmos w=10u l=0.5u        ; 5x the PMOS: wins at vdd 1.14 V
xls2 l en_b gnd gnd sg13_hv_nmos w=10u l=0.5u       ; pulls l low with en = 0
xlp1 lb l vls vcc sg13_hv_pmos w=2u l=0.5u          ; cross-coupled pull-up
xlp2 l lb vls vcc sg13_hv_pmos w=2u l=0.5u          ; cross-coupled pull-up
xclb lb gnd cap_cmim w=8.2u l=8.2u                  ; 100 fF: holds lb against coupling
* drive the NMOS switch gate
* ln sits a threshold below vcc as before: higher, the NMOS switch would join so2's capacitance to icp.
xfl vcc vcc lr gnd sg13_hv_nmos w=8u l=0.5u         ; lr = vcc less a threshold
xrlr lr gnd gnd rppd w=0.5u l=384u                  ; 200 kOhm: keeps the diode on
xsl ln lb lr vcc sg13_hv_pmos w=16u l=0.5u ng=2     ; passes lr while enabled: ln at 1.3 V 5 ns after
xrfl ln gnd gnd rppd w=0.5u l=192u                  ; 100 kOhm: ln = 0 when disabled
xcln ln gnd cap_cmim w=11.5u l=11.5u                ; 200 fF: holds ln against coupling
* dump the source when disabled
* Into vdd, so so2 rests near icp's 1.2 V and enabling moves no source node.
xdmp so2 l vdd vcc sg13_hv_pmos w=60u l=0.45u ng=6  ; on with l low: 0.5 mA into vdd at about 0.2 V
.ends pd
