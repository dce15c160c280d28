* Loop filter with hold

.subckt lpf icp vctrl hold vcc gnd

* filter
xr1 icp c1t gnd rppd w=2u l=24.8u                              ; R1 3.24 kOhm: 12.5 squares of 2 um (contacts included)
xc1 c1t gnd cap_cmim w=135u l=135u                             ; C1 27.3 pF: 135 um square
xc2 icp gnd cap_cmim w=15.3u l=15.3u                           ; C2 0.35 pF: 15.3 um square (about 0.78 pF at icp with the pd's output and the route)
xr3 icp vctrl gnd rppd w=2u l=15.2u                            ; R3 2.0 kOhm: 7.7 squares of 2 um
xc3 vctrl gnd cap_cmim w=10.3u l=10.3u                         ; C3 0.16 pF: 10.3 um square (0.43 pF at vctrl with the varactors' 0.23 pF, the route and the switch)
cw_c1t c1t gnd 10f   ; 50 um between R1 and C1
cw_r3 vctrl gnd 4f   ; 20 um from R3 to the C3 plate

* shift hold up to vcc
xrls vcc hb gnd rppd w=0.5u l=9.5u                             ; 5 kOhm: the switches open within 0.5 ns; 0.5 mA only while held
xmls hb hold gnd gnd sg13_hv_nmos w=20u l=0.5u
xmhp hh hb vcc vcc sg13_hv_pmos w=4u l=0.5u
xmhn hh hb gnd gnd sg13_hv_nmos w=8u l=0.5u                    ; low threshold: hh falls early as hb rises
xmbp hd hh vcc vcc sg13_hv_pmos w=4u l=0.5u
xmbn hd hh gnd gnd sg13_hv_nmos w=2u l=0.5u
xrbh hb gnd gnd rppd w=0.5u l=385u                            ; 200 kOhm bleed: hb rests 2.5% below vcc, not at it (substrate limit)
xrbd hd gnd gnd rppd w=0.5u l=385u                            ; 200 kOhm bleed: hd rests about 20 mV below vcc (2.606 V at fast)

* divide vcc to vmid while held
xpdv dv hd vcc vcc sg13_hv_pmos w=100u l=0.5u ng=10
xrtop dv vmid gnd rppd w=2u l=98.9u                            ; 12 parts of 25: vmid = 0.48 vcc
xrbot vmid gnd gnd rppd w=2u l=92.0u                           ; 13 parts of 25
cw_vmid vmid gnd 10f  ; 50 um

* tie vctrl and C1 to vmid while held
xsv vctrl hh vmid gnd sg13_hv_nmos w=10u l=0.5u
xsc c1t hh vmid gnd sg13_hv_nmos w=10u l=0.5u

.ends lpf
