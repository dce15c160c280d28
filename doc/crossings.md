# Crossings: the block benches between the locked corners

The four locked corners move transistors, passives, HBT, supplies and temperature in one direction each. You run
every block bench once more at the corners where those directions cross, outside CI, with `make crossings` (two
ngspice runs at once; about an hour of CPU). The crossing corners are [[corner]] entries of signoff/crossings.toml,
which includes signoff/grelock.toml and adds only corners: the locked limits and the block rows are the same.

The runs below were made on the blocks before the dividers' full-swing reset (commit 00a0d8c): the div_range and
release figures of runs 2 and 6 are of the earlier mid-swing reset; runs 10 and 11 are of the present release (retime on refrx's early tap): release_phase 27.86 (fast_hot_low), 28.17 (ss_bcs_hot), 16.20 (ff_wcs_hot) and 13.86 deg (ff_wcs_cold), met; at ss_bcs_cold the deck's operating point failed in run 11 and, started from
slow_cold's operating point, reads 20.43 deg (runs 15 and 17).

## The crossing corners

| corner | MOS | vdd | vcc | temp | res, cap, hbt | crossing |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | 2.375 V | -40 C | wcs | slow and cold: a locked corner, run in CI, not repeated here |
| fast_hot_low | ff | 1.14 V | 2.375 V | 105 C | bcs | fast and hot at the low supplies |
| ss_bcs_cold | ss | 1.14 V | 2.375 V | -40 C | bcs | slow transistors against fast passives and HBT, cold |
| ss_bcs_hot | ss | 1.14 V | 2.375 V | 105 C | bcs | slow transistors against fast passives and HBT, hot |
| ff_wcs_cold | ff | 1.26 V | 2.625 V | -40 C | wcs | fast transistors against slow passives and HBT, cold |
| ff_wcs_hot | ff | 1.26 V | 2.625 V | 105 C | wcs | fast transistors against slow passives and HBT, hot |

The supply that hurts: slow transistors lose headroom and speed at the low supplies; fast transistors meet their
stress limits at the high supplies (fast transistors at the low supplies are fast_hot_low).

## Runs

| run | command | commit | benches | CPU |
|---|---|---|---|---|
| 1 | `signoff sim signoff/crossings.toml pd_icp pd_quad lpf_ac cml2cmos_quiet clkout c2c_fb refrx div4 vwin osc --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2` | 623d598 | ten block benches | about 36 min |
| 2 | `signoff sim signoff/crossings.toml div_range release --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2` | 3a27b6c | the dividers (its release figures ran with the filter's earlier element values: run 6 replaces them) | about 26 min |
| 3 | `signoff sim signoff/crossings.toml vwin --corner ss_bcs_cold` | 3f57c25 | vwin, its operating point started from both outputs low | about 1 min |
| 4 | `signoff sim signoff/crossings.toml vwin --corner typ,slow,slow_cold,fast,fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2` | 3f57c25 | vwin at the four locked and five crossing corners | about 6 min |
| 5 | `signoff sim signoff/grelock.toml c2c_fb --corner fast` | 3a27b6c | c2c_fb at the locked fast corner, to compare | under 1 min |
| 6 | `signoff sim signoff/crossings.toml release --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,typ,slow,slow_cold,fast -j 2` | 3d51ef1 | the release at the five crossing and the four locked corners | about 36 min |
| 7 | `signoff sim signoff/crossings.toml lpf_ac --corner typ,slow,slow_cold,fast,fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2` | 3d51ef1 | the filter at all nine corners after its element values were restored | under 1 min |
| 8 | `signoff sim signoff/crossings.toml c2c_fb --corner ff_wcs_cold,fast_hot_low -j 2` | 7328096 | c2c_fb with a check of each device's terminal pairs in place of the bound over all its nodes | under 1 min |
| 9 | `signoff sim signoff/crossings.toml vwin --corner ff_wcs_cold` | 54a95ab | vwin at ff_wcs_cold, each sg13_lv terminal pair printed | under 1 min |
| 10 | `signoff sim signoff/crossings.toml release --corner fast_hot_low,ss_bcs_hot,ff_wcs_hot -j 3` | c0f1328 | the release with retime on refrx's early tap, at the three hot crossing corners | about 15 min |
| 11 | `signoff sim signoff/crossings.toml release --corner ss_bcs_cold,ff_wcs_cold -j 2` | c0f1328 | the same at the two cold crossing corners | about 10 min |
| 12 | `signoff sim signoff/crossings.toml clkout c2c_fb cml2cmos_quiet lpf_ac --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 1` | dc5671d | the converters on their filtered rail (clkout with its 350 mV stress drive) and the filter with its bleeds | about 8 min |
| 13 | `signoff sim signoff/crossings.toml div4 vwin --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 1 --out build/signoff/crossings_lg` | 579573f | div4 with its keeper and precharge, vwin with its node set | under 2 min |
| 14 | `signoff sim signoff/crossings.toml vwin --corner typ,slow,slow_cold,fast,fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 1 --out build/signoff/crossings_vw` | 7e93657 | vwin with its node set and 1000 Newton iterations, at the four locked and five crossing corners | under 2 min |
| 15 | `signoff sim signoff/crossings.toml release --corner ss_bcs_cold,typ,slow,slow_cold,fast -j 2` | 0f3e916 | the release with its operating point started from slow_cold's, at ss_bcs_cold and the four locked corners | about 20 min |
| 16 | `signoff sim signoff/crossings.toml vwin --corner C` for each of the nine corners, on a copy with 20 fF on vwin's down-shift nodes | 0f3e916 and the copy | vwin stress attempt 2 (failure notes), not kept | about 4 min |
| 17 | `signoff sim signoff/crossings.toml release --corner ss_bcs_cold,typ,slow,slow_cold,fast -j 2` | 5a6b07b | the same with the reference through its driver's 200 Ohm | about 21 min |
| 18 | `signoff sim signoff/crossings.toml vwin --corner C` at the nine corners, on a copy with 20 fF on ld and ldb | 0f3e916 and the copy | vwin stress attempt 3 (failure notes), not kept | about 4 min |
| 19 | `signoff sim signoff/crossings.toml pd_quad --corner ff_wcs_hot` | 5a6b07b | the drawn detector on the present pd_quad bench | 6.6 min |
| 20 | `signoff sim signoff/crossings.toml clkout --corner ss_bcs_hot,fast -j 2` | 5a6b07b | clkout on the present bench (vco_buf drive) | about 1 min |
| 21 | `signoff sim signoff/crossings.toml clkout --corner ss_bcs_hot,fast -j 2` on three copies of cml2cmos | 5a6b07b and the copies | clk_out attempts 1 to 3 (failure notes), none kept | about 3 min |
| 22 | `signoff sim signoff/crossings.toml vwin --corner ff_wcs_cold` | 5a6b07b | vwin as it stands, to compare with runs 16 and 18 | under 1 min |
| 23 | `signoff sim signoff/crossings.toml release --corner fast_hot_low,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2` | 0a0d364 | the release of run 17 at the other four crossing corners | about 16 min |
| 24 | `signoff sim signoff/crossings.toml vwin --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2 --out build/signoff/crossings_vwin` | 0a749ea | vwin on its rail under vcc, its stress check with the substrate rule and its step cut over the output edges | about 1 min |
| 25 | `signoff sim signoff/grelock.toml vwin --corner typ,slow,slow_cold,fast` | 0a749ea | the same vwin at the four locked corners | about 1 min |
| 26 | run 24's ff_wcs_cold deck with a fixed 50 ps step and the default tolerances, by hand | 0a749ea | the step check of vwin's stress reading | 7.2 min |
| 27 | run 24's ff_wcs_cold deck on the former vwin, by hand | bench 0a749ea, block 03d26b7 | the former block with the present stress check and step | under 1 min |
| 28 | `signoff sim signoff/crossings.toml release --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2 --out build/signoff/crossings` | 23f1a43 | the release deck with its stop runs (reference held low and high), retime with its keeper cut | 13.6 min |
| 29 | `signoff sim signoff/crossings.toml vwin --corner fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2 --out build/sim/crossings_vwin_final` | 5ee81b4 | vwin on its divided rail with wells on vcc, the block as it stands | about 1 min |

All runs are on the schematics, with the kit's models at each corner. Every figure below names its run by number. The
tables are the runs' spec/values.csv, one column a corner, with each row's limit beside it.

## Rows at the crossing corners

A row in **bold** is missed at that corner; the misses are listed below the tables.

### Oscillator, detector, filter, converters, reference, div4 (run 1; the filter and converter rows run 12)

| row | limit | fast_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| band_low | <= 4.8 GHz | 4.693 | 4.69 | 4.71 | 4.259 | 4.288 |
| band_high | >= 5.0 GHz | 5.552 | 5.536 | 5.569 | 5.085 | 5.118 |
| band_overlap | >= 25 % | 60.7 | 59.89 | 59.11 | 52.08 | 46.43 |
| osc_stress | >= 0 V | 0.1546 | 0.1589 | 0.1579 | 0.0288 | 0.0204 |
| pd_iup_flat | <= 5 % | 2.19 | 1.251 | 2.495 | 0.569 | 0.674 |
| pd_idn_flat | <= 5 % | 2.767 | 1.805 | 3.022 | 1.157 | 1.225 |
| pd_off | <= 1.0 uA | 0.134 | 0.00309 | 0.1869 | 0.002668 | 0.1725 |
| pd_stress | >= 0 V | 0.1088 | 0.1054 | 0.1174 | 0.06 | 0.06 |
| pd_quad | -5 to 5 % | 1.909 | -3.639 | -0.2082 | -0.8125 | **7.358** |
| lpf_z1m | -15 to 15 % | 6.633 | 6.277 | 6.631 | -4.999 | -4.358 |
| lpf_z10m | -15 to 15 % | -7.611 | -9.591 | -7.612 | 7.143 | 9.512 |
| lpf_z100m | -20 to 20 % | 2.066 | 1.284 | 2.048 | -6.155 | -5.594 |
| lpf_vmid | 1.1 to 1.3 V | 1.141 | 1.141 | 1.139 | 1.263 | 1.262 |
| c2c_quiet | <= 0 | 0 | 0 | 0 | 0 | 0 |
| c2c_squelch | <= 0 | 0 | 0 | 0 | 0 | 0 |
| clkout_duty_min_4800 | >= 45 % | 53.15 | 50.57 | 52.48 | 52.32 | 53.14 |
| clkout_duty_max_4800 | <= 55 % | 53.15 | 50.6 | 52.49 | 52.42 | 53.16 |
| clkout_low_4800 | <= 10 % | -2.217 | -2.565 | 2.37 | -3.018 | -2.169 |
| clkout_high_4800 | >= 90 % | 103.5 | 100.8 | 98.1 | 104.4 | 103.2 |
| clkout_missing_4800 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| clkout_duty_min_5000 | >= 45 % | 53.12 | 50.16 | 52.72 | 52.23 | 53.08 |
| clkout_duty_max_5000 | <= 55 % | 53.12 | 50.23 | 52.74 | 52.33 | 53.11 |
| clkout_low_5000 | <= 10 % | -2.055 | -1.564 | 4.828 | -3.013 | -2.122 |
| clkout_high_5000 | >= 90 % | 103.4 | 97.98 | 95.77 | 104.4 | 103.2 |
| clkout_missing_5000 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| clkout_duty_min_5600 | >= 45 % | 53.17 | 45.26 | 53.12 | 52 | 53 |
| clkout_duty_max_5600 | <= 55 % | 53.17 | 45.61 | 53.37 | 52.07 | 53.01 |
| clkout_low_5600 | <= 10 % | -1.255 | 2.691 | **15.46** | -2.957 | -1.846 |
| clkout_high_5600 | >= 90 % | 102.9 | 80.48 | **85.42** | 104.3 | 103.1 |
| clkout_missing_5600 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| clkout_stress | >= 0 V | 0.1377 | 0.1291 | 0.1431 | 0.003352 | 0.01804 |
| c2c_fb_duty_min | >= 45 % | 51.87 | 52.37 | 51.75 | 52.1 | 51.65 |
| c2c_fb_duty_max | <= 55 % | 52.52 | 53.04 | 52.59 | 52.95 | 52.54 |
| c2c_fb_missing | <= 0 | 0 | 0 | 0 | 0 | 0 |
| c2c_fb_stress | >= 0 V | 0.1572 | 0.1329 | 0.1535 | 0.02547 | 0.03567 |
| refrx_skew | <= 10 ps | 5.55 | 6.36 | 4.56 | 3.18 | 6.42 |
| refrx_duty_p | 49 to 51 % | 49.88 | 50.19 | 50.1 | 50.02 | 49.91 |
| refrx_duty_n | 49 to 51 % | 49.93 | 50.38 | 50.25 | 50.01 | 49.91 |
| refrx_stress | <= 1.32 V | 1.168 | 1.193 | 1.181 | 1.295 | 1.286 |
| refok_fall | <= 30 ns | 7.046 | 8.224 | 7.661 | 10.08 | 9.955 |
| refok_rise | <= 30 ns | 0.8384 | 1.419 | 1.4 | 0.6972 | 0.7641 |
| refok_falls | 2 to 2 | 2 | 2 | 2 | 2 | 2 |
| div4_ratio_fb | 3.99 to 4.01 | 4 | 4 | 4 | 4 | 4 |
| div4_ratio_ref | 3.99 to 4.01 | 4 | 4 | 4 | 4 | 4 |
| div4_startup | <= 0 | 0 | 0 | 0 | 0 | 0 |
| div4_stress | <= 1.32 V | 1.169 | 1.177 | 1.171 | 1.291 | 1.287 |

Run 13 repeats div4 and vwin on the present div4, whose flops no longer leave a node floating with the clock held
low: every div4 row is met (div4_stress 1.174, 1.213, 1.207, 1.296 and 1.292 V), and each operating point converges
without gmin or source stepping. vwin's rows read as in run 4 within 0.1 mV and 0.5 ns in runs 13 and 14, with the
same stress miss at ff_wcs_cold (-26.5 mV). In run 14 every vwin operating point converges directly except the
transient's at ss_bcs_hot, which needs dynamic gmin stepping.

### Dividers (run 2) and release (run 6; the locked corners of the same run read release_phase typ 23.67, slow 267.4, slow_cold 88.39, fast 41.84 deg)

| row | limit | fast_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| div_ratio_4g0 | 15.9 to 16.1 | 16 | 16 | 16 | 15.99 | 16 |
| div_ratio_5g9 | 15.9 to 16.1 | 16 | 16 | 16 | 15.99 | 16 |
| div_swing_fb | >= 250 mV | 326.5 | 411.3 | 316.2 | 556.1 | 393.8 |
| div_swing_hbt | >= 250 mV | 301.1 | 286.8 | 301.9 | 328 | 334.9 |
| hbt_latch_swing | <= 0.45 V | 0.4031 | 0.384 | 0.4032 | 0.4311 | 0.4426 |
| hbt_latch_vbc | <= 0.45 V | 0.3801 | 0.3567 | 0.3801 | 0.3933 | 0.4086 |
| div_stress_vce | <= 1.6 V | 1.119 | 1.238 | 1.119 | 1.297 | 1.179 |
| div_stress_vcs | <= 2.625 V | 2.334 | 2.34 | 2.334 | 2.586 | 2.58 |
| div_stress_mos | <= 1.32 V | 1.141 | 1.148 | 1.143 | 1.271 | 1.26 |
| release_phase | <= 30 deg | **183.1** | 29.93 | **196.4** | 27.83 | **190.8** |
| release_spread | <= 1 ns | 0.02279 | 0.02786 | 0.03037 | 0.0183 | 0.0198 |
| hold_open | <= 1 ns | 0.2251 | 0.1841 | 0.202 | 0.2293 | 0.2571 |

### vwin (run 29; the four locked corners, `signoff sim signoff/grelock.toml vwin --corner typ,slow,slow_cold,fast` at 5ee81b4, read vwin_stress typ 0.0846, slow 0.146, slow_cold 0.142 and fast 0.0239 V, every other row met)

| row | unit | fast_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| vwin_lo_threshold | mV | 0.01385 | -0.2569 | 0.05435 | -0.4231 | -0.01445 |
| vwin_hi_threshold | mV | 0.339 | 0.218 | 0.2245 | 0.292 | 0.3185 |
| vwin_lo_hysteresis | mV | 21.83 | 21.76 | 22.17 | 23.39 | 23.59 |
| vwin_hi_hysteresis | mV | 21.51 | 21.32 | 21.7 | 22.96 | 23.31 |
| vwin_chatter |  | 0 | 0 | 0 | 0 | 0 |
| vwin_response | ns | 28.07 | 24.43 | 30.53 | 24.61 | 30.22 |
| vwin_load | fF | 10.81 | 10.87 | 10.82 | 10.39 | 10.49 |
| vwin_dc | nA | 6.939e-09 | 6.939e-09 | 6.939e-09 | 6.939e-09 | 6.939e-09 |
| vwin_power | mW | 0.07981 | 0.07905 | 0.07625 | 0.08748 | 0.08428 |
| vwin_off_lo | V | 1.271e-05 to 1.271e-05 | 1.382e-09 to 1.382e-09 | 3.202e-07 to 3.202e-07 | 4.911e-08 | 1.24e-05 to 1.24e-05 |
| vwin_off_hi | V | 1.271e-05 to 1.271e-05 | 1.382e-09 to 1.382e-09 | 3.202e-07 to 3.202e-07 | 4.911e-08 to 4.911e-08 | 1.239e-05 to 1.239e-05 |
| vwin_stress | V | 0.1506 | 0.1372 | 0.1427 | 0.02685 | 0.03301 |

vwin_stress is the least of three margins, each printed by the bench: the sg13_lv terminal pairs against 1.32 V,
the hv nodes against 3.6 V, and every node of the block against the substrate limit of 2.625 V. At ff_wcs_cold they
read 26.8, 975 and 102 mV, and at fast 23.9, 975 and 96.9 mV, so the lv pairs set the row. Runs 24 to 27 were on the
first rail (every comparator device fed through 9 kOhm), which broke the whole core's operating point at fast and was
replaced by the divided rail of run 29 (failure notes).

## Misses

Each stands in signoff/pending under a key with no colon, and in the failure notes.

| corner | row | figure | limit | cause |
|---|---|---|---|---|
| ff_wcs_hot | pd_quad | +5.16% of I (run 19, extracted pd; +7.36% on the schematic in run 1) | -5 to 5% | the sink's turn-on trim is a MOS inverter's delay, short at ff; the sink's switching and current follow the wcs HBT and passives. Over the nine corners the mean spans -3.6% (slow_cold, ss_bcs_cold) to +7.4% on the schematic (run 1), wider than the row's 10%, so no delay trim holds them all. The drawn detector is not changed here |
| ss_bcs_hot | clkout_high_5600 | 81.0% of vdd (run 20; low 8.43%, met; run 12 read 15.5% and 85.4% on the former bench) | 90% at least | these rows bind the fast corner only, as no other corner's oscillator reached 5.6 GHz; with fast passives the ss oscillator does (reach_max_ghz 5.604), and the ss converter does not swing fully at 5.6 GHz. Three wider drivers (run 21) lift the high level to 88.8% at most, and the widest that does so takes clkout_stress to -2.4 mV at fast. None was kept |

vwin_stress at ff_wcs_cold is no longer a miss. Its -26.5 mV of runs 4 to 22 came from the bench's 2 ns step
limit, over which ld's undershoot read 87 mV under gnd; with the step cut over the output edges the former block
reads +28.8 mV for the lv pairs there, and ld falls 28 mV under gnd (run 27). The same run shows that the former block's
lcb and hcb rose to 2.661 and 2.683 V at ff_wcs_cold, over the substrate limit, which the former stress check did
not hold. vwin now runs its comparators from a rail under vcc, and every vwin row is met at the nine corners (runs
24 and 25). The 20 fF of attempt 3 was not needed and is not in the block.

The release deck's stop at ss_bcs_cold (run 11) came from its start at 0 V, and the deck now starts its operating
point from slow_cold's (failure notes). With the reference through its driver's 200 Ohm it reads release_phase
20.63 deg, release_spread 0.035 ns and hold_open 0.239 ns there, and 10.63, 24.16, 28.43 and 28.39 deg at typ, slow,
slow_cold and fast (run 17), so it is no longer a miss. At the other crossing corners the same deck reads 29.70
(fast_hot_low), 27.08 (ss_bcs_hot), 12.08 (ff_wcs_cold) and 14.94 deg (ff_wcs_hot), met, and release_stress
+5.6 mV at ff_wcs_hot, the least (run 23).

retime's keeper cut at a stop and the release deck's two stop runs (Crossings run 28) leave the release rows as in
runs 17 and 23 and meet the stop rows at every crossing corner:

| row | limit | fast_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| release_phase | <= 30 deg | 29.70 | 20.63 | 27.08 | 12.08 | 14.94 |
| release_spread | <= 1 ns | 0.02062 | 0.03519 | 0.03275 | 0.01624 | 0.0165 |
| hold_open | <= 1 ns | 0.2846 | 0.2387 | 0.256 | 0.2953 | 0.3263 |
| release_stress | >= 0 V | 0.1335 | 0.08136 | 0.1181 | 0.0092 | 0.005672 |
| stop_low | <= 1 ns | 0.3757 | 0.5454 | 0.5609 | 0.3003 | 0.3329 |
| stop_high | <= 1 ns | 0.277 | 0.399 | 0.409 | 0.2267 | 0.2401 |

The least stress margin is still the release's at ff_wcs_hot (fb_rst_req to xf3's master node). At ff_wcs_cold the
stop runs set it, 9.2 mV against 11.5 mV in the release runs, as the three q nodes rise with the slave shut and kick
ckb 51 mV over vdd.

At ss_bcs_cold clkout_high_5600 read 80.5% of vdd (run 12; 82.3% in run 1; not rerun on the present bench), but there the oscillator reaches only 5.554 GHz (osc bench), so
the converter never sees 5.6 GHz at that corner; it is not listed.

## What was not run

Crossing (a), slow and cold, is the locked slow_cold corner and runs in CI. The kvco, model, loop, logic and flow
benches are not block benches and were not run at the crossings. The cells at the crossing corners are the
schematics, except the detector in run 19, which is its extracted netlist.

The vwin and cml2cmos attempts of runs 16, 18 and 21 were run on their own block benches only; the model and loop
benches, which hold both blocks, were not rerun on them. vwin on its rail (runs 24 to 26) was run on its own bench only; the model and
loop benches, which hold it, were not rerun on it. The clkout attempts ran at ss_bcs_hot and fast alone.
