* div2_hbt: HBT CML master-slave divide-by-2 for the oscillator output (grelock)
*
* Function: divides the LC oscillator's differential sine (4.0 to 5.9 GHz, the oscillator's
*   whole reach) by two and shifts the result down to the MOS CML level for the first div2_cml.
* Ports: in_p in_n  oscillator follower outputs; sine, common mode 1.3-1.9 V, >= 200 mV peak per side.
*                   AC-coupled here (cc_*), so the follower common mode does not matter.
*                   Input capacitance 18.5 fF per side (AC run, 2-6 GHz, typical).
*        out_p out_n  square wave at fin/2, MOS CML level: common mode 0.89-0.98 V, >= 380 mV per side.
*        vcc gnd    2.5 V HBT supply, ground (also the substrate of every device).
* Current: 1.91 mA from vcc at typical (4.8 mW; budget 7.5 mW); 1.47 mA slow_cold, 1.66 mA slow,
*   2.21 mA fast (design runs).
* Levels inside: latch collectors swing ~0.42 V per side below vtop = vcc - 65 mV (no followers in
*   the loop); clock pairs AC-coupled and biased level with their collectors; tails mirrored 1:6 from
*   (vcc - Vbe)/r_rt.
* Output level shift: follower + r_sh with a sink mirrored 1:5 from (vcc - 2 Vbe)/r_rs. With
*   b = r_sh*5/r_rs the output common mode is about (1-b) vcc + (2b-1) Vbe - 0.28 V: b ~ 0.5 leaves
*   half the vcc change and almost none of the Vbe change (0.89-0.98 V over the corners).
*   cs_* across r_sh pass the edges at once.
* Assumptions: the load is one div2_cml clock input per side plus a short route (cw_out, 30 um).
*   No MOS device here: sg13_lv oxide limits do not apply. No collector sits at vcc (r_top, r_efc
*   drop 65 mV) for margin on the junction-to-substrate limit at vcc 2.625 V; the bench div_range
*   measures Vce and collector voltages.
* Self-oscillation: with no input the two-latch ring runs free at 7.2 (slow) to 10.6 GHz (fast) at
*   the output (8.9 GHz typical), far above the band; an input of 100 mV peak per side at 4.0 GHz
*   already takes it over (design runs at slow, slow_cold and fast).

.subckt div2_hbt in_p in_n out_p out_n vcc gnd

* ---- input coupling and clock bias -------------------------------------------------------------
xcc_p in_p ckp cap_cmim w=10u l=10u                       ; 150 fF: >10x the clock base, passes 0.9 of the input
xcc_n in_n ckn cap_cmim w=10u l=10u                       ; same as cc_p
xrb_p ckp vbck gnd rppd w=0.5u l=19u                      ; 9.8 kOhm bias feed: high-pass 110 MHz, far below 4 GHz
xrb_n ckn vbck gnd rppd w=0.5u l=19u                      ; same as rb_p
xrbt vcc nbb gnd rppd w=0.5u l=8u                         ; 4.2 kOhm: ~0.15 V, puts the clock bases level with their collectors
xqbb nbb nbb vbck gnd npn13G2 Nx=1                        ; diode: the clock bias tracks vcc - Vbe
xrbb vbck gnd gnd rppd w=0.5u l=90u                       ; 46 kOhm: 35 uA in the bias string
xcbck vbck gnd cap_cmim w=10u l=10u                       ; 150 fF: holds the bias node quiet at the clock rate

* ---- tail reference: I = (vcc - Vbe)/r_rt, mirrored 1:6 -----------------------------------------
xr_rt vcc nrt gnd rppd w=0.5u l=32u                       ; 16.4 kOhm: 0.1 mA reference
xq_rt nrt nrt ert gnd npn13G2 Nx=1                        ; mirror input
xre_rt ert gnd gnd rppd w=0.5u l=1u                       ; 650 Ohm: 65 mV degeneration for matching
xc_rt nrt gnd cap_cmim w=6u l=6u                          ; 54 fF: keeps the 2fin ripple off the tail bases

* ---- level-shift sink reference: I = (vcc - 2 Vbe)/r_rs, mirrored 1:5 -----------------------------
xr_rs vcc nrs1 gnd rppd w=0.5u l=34u                      ; 17.6 kOhm: 50 uA reference
xq_rs1 nrs1 nrs1 nrs2 gnd npn13G2 Nx=1                    ; upper diode (second Vbe)
xq_rs2 nrs2 nrs2 gnd gnd npn13G2 Nx=1                     ; mirror input
xc_rs nrs2 gnd cap_cmim w=6u l=6u                         ; 54 fF: filters the sink bias

* ---- top: common load feed ---------------------------------------------------------------------
xr_top vcc vtop gnd rppd w=6u l=1u                        ; 55 Ohm: 65 mV keeps every collector below vcc

* ---- master latch (tracks on ckp high) ---------------------------------------------------------
xrl_mp vtop mp gnd rppd w=1u l=2.73u                      ; 770 Ohm: ~0.55 mA x 770 = 0.42 V swing
xrl_mn vtop mn gnd rppd w=1u l=2.73u                      ; same as rl_mp
xqd_mp mp sn edm gnd npn13G2 Nx=1                         ; data pair: ~0.55 mA, well under ikf (2.25 mA)
xqd_mn mn sp edm gnd npn13G2 Nx=1                         ; data pair
xql_mp mp mn elm gnd npn13G2 Nx=1                         ; hold pair, cross-coupled
xql_mn mn mp elm gnd npn13G2 Nx=1                         ; hold pair
xqc_md edm ckp etm gnd npn13G2 Nx=1                       ; clock pair: steers the tail to the data pair
xqc_ml elm ckn etm gnd npn13G2 Nx=1                       ; clock pair: steers the tail to the hold pair
xqt_m etm nrt etm_e gnd npn13G2 Nx=6                      ; tail ~0.55 mA (6x the reference)
xret_m etm_e gnd gnd rppd w=3u l=1u                       ; 110 Ohm: 60 mV, about re_rt/6

* ---- slave latch (tracks on ckn high), output inverted back to the master -----------------------
xrl_sp vtop sp gnd rppd w=1u l=2.73u                      ; 770 Ohm, as rl_mp
xrl_sn vtop sn gnd rppd w=1u l=2.73u                      ; same
xqd_sp sp mp eds gnd npn13G2 Nx=1                         ; data pair
xqd_sn sn mn eds gnd npn13G2 Nx=1                         ; data pair
xql_sp sp sn els gnd npn13G2 Nx=1                         ; hold pair
xql_sn sn sp els gnd npn13G2 Nx=1                         ; hold pair
xqc_sd eds ckn ets gnd npn13G2 Nx=1                       ; clock pair (opposite phase to the master)
xqc_sl els ckp ets gnd npn13G2 Nx=1                       ; clock pair
xqt_s ets nrt ets_e gnd npn13G2 Nx=6                      ; tail ~0.55 mA
xret_s ets_e gnd gnd rppd w=3u l=1u                       ; 110 Ohm

* ---- output: followers and level shift to the MOS CML level ------------------------------------
xr_efc vcc vefc gnd rppd w=3u l=1.2u                      ; 127 Ohm: 65 mV below vcc for the follower collectors
xqf_p vefc sn efp gnd npn13G2 Nx=1                        ; follower, 0.25 mA
xqf_n vefc sp efn gnd npn13G2 Nx=1                        ; follower
xrs_p efp out_p gnd rppd w=0.5u l=3.1u                    ; 1.71 kOhm: r_sh*5/r_rs = 0.49 (see header)
xrs_n efn out_n gnd rppd w=0.5u l=3.1u                    ; same
xcs_p efp out_p cap_cmim w=10u l=10u                      ; 150 fF speed-up across r_sh: passes the edge at once
xcs_n efn out_n cap_cmim w=10u l=10u                      ; same
xqs_p out_p nrs2 gnd gnd npn13G2 Nx=5                     ; sink ~0.27 mA (5x the reference)
xqs_n out_n nrs2 gnd gnd npn13G2 Nx=5                     ; sink

* ---- wire loads (undrawn block; 0.2 fF/um) ------------------------------------------------------
cw_ckp ckp gnd 8f                                         ; 40 um: coupling cap to both clock pairs
cw_ckn ckn gnd 8f                                         ; 40 um
cw_mp mp gnd 4f                                           ; 20 um: master to slave data pair
cw_mn mn gnd 4f                                           ; 20 um
cw_sp sp gnd 6f                                           ; 30 um: slave back to the master and followers
cw_sn sn gnd 6f                                           ; 30 um
cw_outp out_p gnd 6f                                      ; 30 um: route to the first div2_cml
cw_outn out_n gnd 6f                                      ; 30 um

.ends div2_hbt
