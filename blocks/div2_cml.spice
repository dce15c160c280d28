* div2_cml: MOS CML master-slave divide-by-2 with clocked tails (grelock), used three times
*
* Function: divides a differential MOS CML clock by two. Each latch has a track pair and a hold pair,
*   each with its own tail transistor whose gate is the clock (AC-coupled and biased at a mirror
*   voltage), so only two devices stand in the stack: at vdd 1.14 V and the kit's Vth (about 0.5 V)
*   a third level (tail source under a clock pair) left the tail with 0.2 V and did not divide.
* Ports: in_p in_n   clock in, MOS CML (from div2_hbt or the previous div2_cml); AC-coupled here, so
*                    any common mode from 0.6 to 1.2 V works; designed for >= 150 mV peak per side.
*                    Input capacitance per side: 20 fF at s=1, 12 fF at s=0.4 (AC run, typical).
*        out_p out_n  fin/2, MOS CML: common mode 0.815-0.93 V, 0.32-0.64 V per side at the
*                    chain's end over the corners (bench div_range).
*        vdd gnd     1.2 V MOS supply, ground (substrate and every NMOS bulk).
* Parameter: s  current scale (1 for 2.5 GHz in, 0.5 for 1.25 GHz, 0.4 for 625 MHz). Widths and
*   capacitors scale with s, resistors with 1/s, so levels and gain do not change with s.
*   rppd lengths come from R = 514 l/um + 140 Ohm (w = 0.5 um): the kit's rppd at typical,
*   measured in the design runs.
* Current at typical: about 0.6 mA x s from vdd (chain 1 + 0.5 + 0.4: about 1.1 mA, 1.35 mW).
* Levels: loads r_l from vdd; out high = vdd, low = vdd - I r_l. The tails' current at the clock
*   crossing is mirrored (6x) from (vdd - Vgs)/r_ref; on the clock's crest the track tail carries
*   several times that, so the swing grows with the clock amplitude and the mobility. r_l is sized
*   so the chain restores its swing stage to stage at 105 C; NMOS diode clamps (mk_*) cap the low
*   level near vdd - Vth where the swing is largest (fast, cold). At the chain's end (s=0.4, 50 fF
*   load) the swing is 0.32-0.64 V per side and the common mode 0.815-0.93 V over the corners.
* Assumptions: outputs carry the next stage or the pd fb gates and cml2cmos; routes outside the
*   block are in the loop netlist or bench. Internal routes carry cw_* loads.
*   All devices sg13_lv. Latch nodes overshoot vdd a little on switching: the widest span between
*   any two nodes of the three cells (an upper bound on any gate-to-terminal or drain-to-source
*   voltage) is 1.29 V at the fast corner against the 1.32 V limit (bench div_range).

.subckt div2_cml in_p in_n out_p out_n vdd gnd s=1

* ---- bias: I_ref = (vdd - Vgs)/r_ref; the clocked tails are 6x m_ref at the clock crossing ------
xr_ref vdd nb gnd rppd w=0.5u l={(34.2e3/s-140)/514*1e-6}   ; 34 kOhm/s: ~18 uA x s reference
xm_ref nb nb gnd gnd sg13_lv_nmos w={0.5u*s} l=0.2u          ; mirror input: narrow, so nb sits ~0.1 V above Vth
xc_b nb gnd cap_cmim w=6u l=6u                               ; 54 fF: holds nb against the clock's feedthrough
xrb_p ckp nb gnd rppd w=0.5u l={40u/s}                       ; 20 kOhm/s: bias feed, high-pass 50 MHz
xrb_n ckn nb gnd rppd w=0.5u l={40u/s}                       ; same as rb_p
xcc_p in_p ckp cap_cmim w={10u*sqrt(s)} l={10u*sqrt(s)}      ; 150 fF x s: ~10x the two tail gates, passes 0.9
xcc_n in_n ckn cap_cmim w={10u*sqrt(s)} l={10u*sqrt(s)}      ; same as cc_p

* ---- master latch (tracks on in_p high) -------------------------------------------------------
xrl_mp vdd mp gnd rppd w=0.5u l={(2500/s-140)/514*1e-6}      ; 2.5 kOhm/s: enough gain that the chain restores its swing at 105 C
xrl_mn vdd mn gnd rppd w=0.5u l={(2500/s-140)/514*1e-6}      ; same
xmd_mp mp out_n am gnd sg13_lv_nmos w={6u*s} l=0.13u         ; track pair: wide for low Vgs (headroom at 1.14 V)
xmd_mn mn out_p am gnd sg13_lv_nmos w={6u*s} l=0.13u         ; track pair
xml_mp mp mn bm gnd sg13_lv_nmos w={8u*s} l=0.13u            ; hold pair: wider for gm, the latch gain at 105 C
xml_mn mn mp bm gnd sg13_lv_nmos w={8u*s} l=0.13u            ; hold pair
xmt_am am ckp gnd gnd sg13_lv_nmos w={3u*s} l=0.2u           ; clocked tail of the track pair (6x m_ref)
xmt_bm bm ckn gnd gnd sg13_lv_nmos w={3u*s} l=0.2u           ; clocked tail of the hold pair

* ---- slave latch (tracks on in_n high), inverted back to the master ----------------------------
xrl_sp vdd out_p gnd rppd w=0.5u l={(2500/s-140)/514*1e-6}   ; 2.5 kOhm/s
xrl_sn vdd out_n gnd rppd w=0.5u l={(2500/s-140)/514*1e-6}   ; same
xmd_sp out_p mp as gnd sg13_lv_nmos w={6u*s} l=0.13u         ; track pair
xmd_sn out_n mn as gnd sg13_lv_nmos w={6u*s} l=0.13u         ; track pair
xml_sp out_p out_n bs gnd sg13_lv_nmos w={8u*s} l=0.13u      ; hold pair
xml_sn out_n out_p bs gnd sg13_lv_nmos w={8u*s} l=0.13u      ; hold pair
xmt_as as ckn gnd gnd sg13_lv_nmos w={3u*s} l=0.2u           ; clocked tail (opposite phase to the master)
xmt_bs bs ckp gnd gnd sg13_lv_nmos w={3u*s} l=0.2u           ; clocked tail

* ---- swing clamps: limit the low level to about vdd - Vth where the swing is largest (fast, cold) ----
xmk_mp vdd vdd mp gnd sg13_lv_nmos w={4u*s} l=0.13u          ; diode clamp: keeps the fb common mode >= 0.8 V and the
xmk_mn vdd vdd mn gnd sg13_lv_nmos w={4u*s} l=0.13u          ;   overshoot above vdd (gate to bulk) below 1.32 V at fast
xmk_sp vdd vdd out_p gnd sg13_lv_nmos w={4u*s} l=0.13u       ; same, on the slave outputs
xmk_sn vdd vdd out_n gnd sg13_lv_nmos w={4u*s} l=0.13u       ; same

* ---- wire loads (undrawn block; 0.2 fF/um) ------------------------------------------------------
cw_mp mp gnd 4f                                              ; 20 um: master to slave track pair
cw_mn mn gnd 4f                                              ; 20 um
cw_sp out_p gnd 4f                                           ; 20 um: slave back to the master
cw_sn out_n gnd 4f                                           ; 20 um
cw_ckp ckp gnd 4f                                            ; 20 um: clock to both latches' tails
cw_ckn ckn gnd 4f                                            ; 20 um

.ends div2_cml
