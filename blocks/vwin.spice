* Control-voltage window comparators

.subckt vwin vctrl en lo hi vdd vcc gnd

* divide vcc into the four thresholds
* Equal-width rppd in series: the taps are ratios of vcc, 0.276 0.284 0.676 0.684.
xr5 vcc t4 gnd rppd w=0.5u l=151.6u                 ; 79 kOhm
xr4 t4 t3 gnd rppd w=0.5u l=3.6u                    ; 2 kOhm: 20 mV of hysteresis
xr3 t3 t2 gnd rppd w=0.5u l=188u                    ; 98 kOhm
xr2 t2 t1 gnd rppd w=0.5u l=3.6u                    ; 2 kOhm: 20 mV of hysteresis
xr1 t1 gnd gnd rppd w=0.5u l=132.4u                 ; 69 kOhm

* divide vcc for the pull-ups' rail
* The bias, the low pair's tail and the pull-ups that carry no DC current in one state run from rail, 0.1 to 0.2 V under
* vcc, so the nodes they hold high stay clear of the substrate limit (vcc at fast) when an edge kicks them. A
* divider, not a series resistor from vcc: with every comparator device on a resistor-fed rail the operating point
* failed every stepping at fast.
xrrt vcc rail gnd rppd w=0.5u l=12.9u               ; 6.7 kOhm: 70 to 140 mV of drop
xrrb rail gnd gnd rppd w=0.5u l=461.5u              ; 240 kOhm: about 10 uA keeps rail stiff
xcr rail gnd cap_cmim w=26u l=26u                   ; 1 pF: the pull-ups' switching charge

* bias both rails
xrb pb gnd gnd rppd w=0.5u l=385u                   ; 200 kOhm: about 7 uA, 5 uA at slow_cold
xbp pb pb rail vcc sg13_hv_pmos w=2u l=4u
xbq nb pb rail vcc sg13_hv_pmos w=1u l=4u
xbn nb nb gnd gnd sg13_hv_nmos w=0.5u l=4u

* compare vctrl low: hv PMOS pair, NMOS mirror
xlt tl pb rail vcc sg13_hv_pmos w=1u l=4u
xl1 la vctrl tl vcc sg13_hv_pmos w=2u l=1u
xl2 lb rl tl vcc sg13_hv_pmos w=2u l=1u
xl3 la la gnd gnd sg13_hv_nmos w=1u l=2u
xl4 lb la gnd gnd sg13_hv_nmos w=1u l=2u
xl5 lc lb gnd gnd sg13_hv_nmos w=1u l=1u
xl6 lc pb rail vcc sg13_hv_pmos w=1u l=4u
xl7 lcb lc rail vcc sg13_hv_pmos w=0.5u l=2u
xl8 lcb lc gnd gnd sg13_hv_nmos w=0.5u l=2u

* move the low threshold with the output
xm1n t1 lcb rl gnd sg13_hv_nmos w=0.5u l=0.45u
xm2n t2 lc rl gnd sg13_hv_nmos w=0.5u l=0.45u
xcl rl gnd cap_cmim w=26u l=26u                     ; 1 pF: absorbs the switches' charge

* compare vctrl high: hv NMOS pair, PMOS mirror
xht th nb gnd gnd sg13_hv_nmos w=0.5u l=4u
xh1 ha vctrl th gnd sg13_hv_nmos w=2u l=1u
xh2 hb rh th gnd sg13_hv_nmos w=2u l=1u
xh3 ha ha rail vcc sg13_hv_pmos w=2u l=2u
xh4 hb ha rail vcc sg13_hv_pmos w=2u l=2u
xh5 hc hb rail vcc sg13_hv_pmos w=2u l=1u
xh6 hc nb gnd gnd sg13_hv_nmos w=0.5u l=4u
xh7 hcb hc rail vcc sg13_hv_pmos w=0.5u l=2u
xh8 hcb hc gnd gnd sg13_hv_nmos w=0.5u l=2u

* move the high threshold with the output
xm3p t4 hcb rh vcc sg13_hv_pmos w=0.5u l=0.45u
xm4p t3 hc rh vcc sg13_hv_pmos w=0.5u l=0.45u
xch rh gnd cap_cmim w=26u l=26u

* shift both outputs down to vdd
xls1 ld lcb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xls2 ldb lc gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xlp1 ld ldb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlp2 ldb ld vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhs1 hd hc gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xhs2 hdb hcb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xhp1 hd hdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhp2 hdb hd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1 ld gnd cap_cmim w=2.6u l=2.6u                   ; 10 fF on each side: holds the nodes against gate kicks
xc2 ldb gnd cap_cmim w=2.6u l=2.6u
xc3 hd gnd cap_cmim w=2.6u l=2.6u
xc4 hdb gnd cap_cmim w=2.6u l=2.6u

* gate the outputs with en
xla1 lob ld vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xla2 lob en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xla3 lob en lx gnd sg13_lv_nmos w=0.5u l=0.13u
xla4 lx ld gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* Hold each stack node with a capacitor. With en low, lx floats once ld falls, and xla4's gate charge took it
* 0.19 V below ground, so xla3 saw 1.38 V drain to source (hx and xha3 alike, 1.42 V).
xlxc lx gnd cap_cmim w=1.8u l=1.8u                  ; 5 fF against about 1 fF of the stack
xlo1 lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u
xlo2 lo lob gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xha1 hib hd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xha2 hib en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xha3 hib en hx gnd sg13_lv_nmos w=0.5u l=0.13u
xha4 hx hd gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xhxc hx gnd cap_cmim w=1.8u l=1.8u                  ; as xlxc
xhi1 hi hib vdd vdd sg13_lv_pmos w=1u l=0.13u
xhi2 hi hib gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* wire loads (0.2 fF/um)
cw_vc vctrl gnd 4f       ; 20 um between the two pairs
cw_lo lo gnd 10f         ; 50 um to the logic
cw_hi hi gnd 10f         ; 50 um to the logic
.ends vwin
