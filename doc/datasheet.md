# grelock datasheet

grelock multiplies a 300 to 312.5 MHz CMOS reference by 16 and gives you 4.8 to 5.0 GHz at clk_out, in IHP SG13G2,
on a 2.5 V supply for the HBT blocks (vcc) and a 1.2 V supply for the MOS blocks (vdd), each +-5%, from -40 to
105 C. You start it by releasing rst_n with en high: the logic holds the filter at vmid, starts the oscillator,
searches the band by counting, releases the loop at a fixed phase of the reference and raises locked, in about
6.5 us. If the reference stops, locked falls at once and the loop holds its control voltage (holdover) until the
reference returns; it then relocks from the same band.

Every figure below names the run that made it. "The CI run" is `.ci/run` on a clean clone of commit dc5671d
(`signoff run signoff/grelock.toml -j 8`, its spec/values.csv through benches/corner_table.py). Only SIGNOFF PASS is
signed off; that run ended SIGNOFF OPEN (87 of 92 rows met), with every miss on the pending list (signoff/pending):
the rows of the parts not built yet. The transistor loop locks at all four corners. Since that run the detector is
drawn, pd_quad's bench loads the detector as in the loop and the spur bench is built; their figures name the CI run
of b8102f8 (stopped in the loop bench, whose lock run on the extracted detector ran past its limit) or their own
runs, and the table below keeps dc5671d's pd_quad row (the former bench).

## Pins of the analog top (blocks/grelock_core.spice)

| pin | dir | level | function |
|---|---|---|---|
| ref_in | in | CMOS 0/vdd | reference, 300 to 312.5 MHz, 50% duty, edges about 100 ps |
| en | in | CMOS | oscillator and clk_out converter on; vwin's outputs valid |
| fb_en | in | CMOS | feedback converter on (the counters start after the oscillator settles) |
| pd_en | in | CMOS | request: detector current on. A fall acts at once; a rise waits for the next reference rise (retime, on refrx's ref_e) |
| hold | in | CMOS | request: filter held at vmid = 0.48 vcc. A rise acts at once; a fall waits for the next reference rise (ref_e) |
| fb_rst | in | CMOS | request: the four divide-by-2 stages held in reset. A rise acts at once; a fall waits for the next reference rise (ref_e) |
| b0..b3 | in | CMOS | band code, b0 least significant; frequency rises with the code |
| clk_out | out | CMOS | 4.8 to 5.0 GHz into 50 fF, duty 45 to 55% |
| clk_ref, ref_q1 | out | CMOS | reference divided by 4 (the logic's clock) and its quadrature |
| fb_q0, fb_q1 | out | CMOS | feedback divided by 4, in quadrature (the logic's feedback counters) |
| ref_ok | out | CMOS | reference present: low 7 to 12 ns after the last reference edge, high within 1.5 ns of edges returning |
| vwin_lo, vwin_hi | out | CMOS | vctrl below 0.28 vcc (0.7 V at 2.5 V), above 0.68 vcc (1.7 V), 20 mV hysteresis |
| vcc, vdd, gnd | supply | 2.5 V, 1.2 V, 0 | gnd is the substrate |

Port order: ref_in en fb_en pd_en hold fb_rst b0 b1 b2 b3 clk_out clk_ref ref_q1 fb_q0 fb_q1 ref_ok vwin_lo vwin_hi
vcc vdd gnd. The logic (rtl/, top grelock_logic) drives pd_en, hold, fb_rst, fb_en and b0..b3 and reads clk_ref,
fb_q0, fb_q1, ref_ok and vwin; its own pins and registers are below.

## Sign-off figures at the four corners

From the CI run. Each row's limit is the specification's (signoff/grelock.limits.toml) or the project's own
(signoff/grelock.toml); "-" is a corner where the row does not bind. Rows that miss stand in signoff/pending with
their reasons.

| row | unit | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| band_low | GHz | 4.478 | 4.3062 | 4.3051 | 4.6419 |
| band_high | GHz | 5.3302 | 5.1597 | 5.1572 | 5.4644 |
| band_overlap | % | 56.2357 | 51.7941 | 52.4881 | 60.5699 |
| lock_typ |  | 1.0 | - | - | - |
| lock |  | 1.0 | 1.0 | 1.0 | 1.0 |
| model_agreement | % | 4.87 | 4.1 | 2.59 | 1.97 |
| relock | ns | 245.707 | 311.201 | 333.591 | 220.833 |
| coldstart | us | 6.573 | 6.442 | 6.442 | 6.71 |
| bandwidth_min | MHz | 15.021 | 15.093 | 14.401 | 15.182 |
| bandwidth_max | MHz | 15.021 | 15.093 | 14.401 | 15.182 |
| peaking | dB | 1.573 | 1.459 | 1.384 | 1.856 |
| phase_margin | deg | 56.187 | 54.112 | 57.162 | 55.199 |
| power | mW | 27.774 | - | - | - |
| osc_stress | V | 0.0978 | 0.1638 | 0.1608 | 0.0341 |
| logic_scenarios |  | 0.0 | - | - | - |
| pd_iup_flat | % | 0.767712 | 1.89511 | 1.06341 | 0.57859 |
| pd_idn_flat | % | 1.39929 | 2.40319 | 1.58166 | 1.22882 |
| pd_off | uA | 0.0272105 | 0.183399 | 0.00273099 | 0.00279868 |
| pd_stress | V | 0.0987504 | 0.103533 | 0.0937891 | 0.06 |
| pd_quad | % | -0.576972 | 4.05967 | -3.60276 | -1.62406 |
| lpf_z1m | % | -0.297876 | -4.35953 | -5.00043 | 6.27952 |
| lpf_z10m | % | -0.337404 | 9.50965 | 7.13956 | -9.58876 |
| lpf_z100m | % | -2.12757 | -5.60657 | -6.17428 | 1.31094 |
| lpf_vmid | V | 1.20139 | 1.14033 | 1.14132 | 1.26223 |
| c2c_quiet |  | 0.0 | 0.0 | 0.0 | 0.0 |
| c2c_squelch |  | 0.0 | 0.0 | 0.0 | 0.0 |
| clkout_duty_min_4800 | % | 51.8571 | 52.4984 | 49.7024 | 52.6876 |
| clkout_duty_max_4800 | % | 51.8648 | 52.6296 | 49.7341 | 52.7074 |
| clkout_low_4800 | % | -2.93237 | 3.82062 | -2.46832 | -3.12042 |
| clkout_high_4800 | % | 104.212 | 95.9692 | 98.3468 | 104.446 |
| clkout_missing_4800 |  | 0.0 | 0.0 | 0.0 | 0.0 |
| clkout_duty_min_5000 | % | 51.78 | 52.875 | 48.8876 | 52.627 |
| clkout_duty_max_5000 | % | 51.793 | 52.9981 | 48.9603 | 52.6476 |
| clkout_low_5000 | % | -2.82019 | 7.49937 | -1.29347 | -3.09939 |
| clkout_high_5000 | % | 104.027 | 92.5843 | 93.4731 | 104.436 |
| clkout_missing_5000 |  | 0.0 | 0.0 | 0.0 | 0.0 |
| clkout_duty_min_5600 | % | - | - | - | 52.4722 |
| clkout_duty_max_5600 | % | - | - | - | 52.4863 |
| clkout_low_5600 | % | - | - | - | -3.04969 |
| clkout_high_5600 | % | - | - | - | 104.41 |
| clkout_missing_5600 |  | - | - | - | 0.0 |
| clkout_stress | V | 0.0685322 | 0.159536 | 0.141873 | 0.00246043 |
| c2c_fb_duty_min | % | 52.2943 | 51.3951 | 52.1165 | 51.9779 |
| c2c_fb_duty_max | % | 53.0235 | 52.7445 | 53.227 | 52.672 |
| c2c_fb_missing |  | 0.0 | 0.0 | 0.0 | 0.0 |
| c2c_fb_stress | V | 0.0873099 | 0.153703 | 0.131044 | 0.0267384 |
| refrx_skew | ps | 5.84 | 4.25 | 4.25 | 3.73 |
| refrx_duty_p | % | 50.3425 | 50.2894 | 50.3916 | 50.0653 |
| refrx_duty_n | % | 50.1875 | 50.275 | 50.4459 | 50.0303 |
| refrx_stress | V | 1.25073 | 1.18809 | 1.21937 | 1.31232 |
| refok_fall | ns | 8.76346 | 10.9259 | 11.6161 | 6.97542 |
| refok_rise | ns | 1.00985 | 1.51716 | 1.54817 | 0.68273 |
| refok_falls |  | 2.0 | 2.0 | 2.0 | 2.0 |
| div4_ratio_fb |  | 4.0 | 4.0002 | 4.0 | 3.99997 |
| div4_ratio_ref |  | 4.00007 | 3.99992 | 3.9998 | 3.99983 |
| div4_startup |  | 0.0 | 0.0 | 0.0 | 0.0 |
| div4_stress | V | 1.23143 | 1.16712 | 1.17114 | 1.29482 |
| vwin_lo_threshold | mV | -0.18985 | -0.0163 | -0.2906 | -0.714 |
| vwin_hi_threshold | mV | 0.229 | 0.1705 | 0.158 | 0.2945 |
| vwin_lo_hysteresis | mV | 22.4483 | 21.7814 | 21.3268 | 23.8 |
| vwin_hi_hysteresis | mV | 22.206 | 21.569 | 21.104 | 23.039 |
| vwin_chatter |  | 0.0 | 0.0 | 0.0 | 0.0 |
| vwin_response | ns | 22.44 | 29.24 | 22.43 | 18.76 |
| vwin_load | fF | 10.482 | 10.6311 | 10.5657 | 10.2628 |
| vwin_dc | nA | 6.93889e-09 | 6.93889e-09 | 6.93889e-09 | 6.93889e-09 |
| vwin_power | mW | 0.0628232 | 0.0482798 | 0.0501187 | 0.0824927 |
| vwin_off_lo | V | 7.72863e-08 | 3.20169e-07 | 1.38167e-09 | 4.91053e-08 |
| vwin_off_hi | V | 7.72862e-08 | 3.20168e-07 | 1.38167e-09 | 4.91053e-08 |
| vwin_stress | V | 0.0387038 | 0.116576 | 0.120056 | 0.0283788 |
| loop_stress | V | 0.0573 | 0.1284 | 0.0884 | 0.0 |
| clkout_duty_min | % | 51.61 | 50.37 | 47.34 | 52.35 |
| clkout_duty_max | % | 51.81 | 52.46 | 48.64 | 52.52 |
| clkout_low | % | -2.74 | 5.52 | -1.77 | -3.1 |
| clkout_high | % | 104.03 | 92.58 | 93.64 | 104.39 |
| clkout_cycles |  | 0.0 | 0.0 | 0.0 | 0.0 |
| div_ratio_4g0 |  | 15.997 | 15.9966 | 15.9987 | 15.9972 |
| div_ratio_5g9 |  | 15.997 | 16.0011 | 15.9969 | 15.9956 |
| div_swing_fb | mV | 382.521 | 280.567 | 349.377 | 468.48 |
| div_swing_hbt | mV | 308.721 | 288.408 | 279.862 | 325.223 |
| hbt_latch_swing | V | 0.41603 | 0.389684 | 0.378337 | 0.44084 |
| hbt_latch_vbc | V | 0.386827 | 0.358479 | 0.340697 | 0.412026 |
| div_stress_vce | V | 1.21425 | 1.11981 | 1.23813 | 1.29635 |
| div_stress_vcs | V | 2.46037 | 2.33891 | 2.34519 | 2.58011 |
| div_stress_mos | V | 1.20454 | 1.14 | 1.14479 | 1.26737 |
| release_phase | deg | 12.4729 | 23.0543 | 27.424 | 26.5858 |
| release_spread | ns | 0.023292 | 0.029584 | 0.027139 | 0.017908 |
| hold_open | ns | 0.289339 | 0.32105 | 0.298493 | 0.252408 |

## Loop

The model bench (`signoff sim signoff/grelock.toml model --corner C`) measures the blocks at the corner and runs the
loop model at each reference: 300, 306.25 and 312.5 MHz. At each reference it takes the band that the logic's
search ends on (the nearest to 16 fref with vctrl held at vmid, from settled runs of the two bands nearest each
reference), the lock voltage on that band's settled curve and the local Kvco from a settled step of +-50 mV there.
The lock phase comes from a sweep of the lag through quadrature, moved by its span while the detector's current keeps
one sign, and a line within 8 degrees of the zero. Every band and Kvco run uses trap at 2 ps, and the bench prints
band_step_err_pct, the largest change of a frequency against a run at half the step (at most 0.05%). The sign-off
rows judge every printed value of bw_mhz, peaking_db, pm_deg and relock_ns.

| quantity | value | source |
|---|---|---|
| N, Kpd | 16, (I_up + I_dn)/pi, I about 0.5 mA | pd at each lock voltage, DC sweeps at the corner |
| filter | R1 3.24 kOhm, C1 27.3 pF, C2 0.35 pF drawn (about 0.78 pF at icp with the pd and the route), R3 2.0 kOhm, C3 0.16 pF drawn (about 0.43 pF at vctrl with the varactors, vwin and the route) | blocks/lpf.spice; the model fits the elements to an AC run of lpf at the corner |
| control window | vctrl 0.7 to 1.7 V | osc bench, vwin |
| lock phase | the lag of fb behind ref_p at which the detector's mean current is zero, on its real drive | model bench (below) |
| relock start errors | the release bench's first feedback rises less the lock phase | model bench |

Model bench runs, one corner at a time, at commit 2c7224f (typ, slow_cold, fast) and c2c250a (slow, whose
lock-phase deck needed refrx's start state and gmin 1e-11 to find its operating point); CPU minutes from each log:

| corner | reference (MHz) | band | vctrl at lock (V) | Kvco (MHz/V) | bandwidth (MHz) | peaking (dB) | phase margin (deg) | relock (ns) |
|---|---|---|---|---|---|---|---|---|
| typ | 300 | 6 | 1.242 | 122.3 | 12.05 | 1.51 | 61.9 | 271 |
| typ | 306.25 | 8 | 1.241 | 132.8 | 13.16 | 1.43 | 61.8 | 272 |
| typ | 312.5 | 10 | 1.237 | 143.1 | 14.27 | 1.37 | 61.5 | 270 |
| slow | 300 | 10 | 1.015 | 129.2 | 12.17 | 1.32 | 61.6 | 364 |
| slow | 306.25 | 12 | 0.955 | 142.5 | 13.55 | 1.25 | 60.9 | 360 |
| slow | 312.5 | 13 | 1.272 | 141.8 | 13.39 | 1.23 | 61.8 | 372 |
| slow_cold | 300 | 10 | 1.003 | 120.2 | 11.04 | 1.36 | 63.4 | 341 |
| slow_cold | 306.25 | 12 | 0.948 | 134.7 | 12.53 | 1.28 | 62.7 | 337 |
| slow_cold | 312.5 | 13 | 1.258 | 143.2 | 13.32 | 1.21 | 63.1 | 366 |
| fast | 300 | 2 | 1.351 | 104.7 | 10.91 | 1.89 | 60.4 | 224 |
| fast | 306.25 | 5 | 1.155 | 145.4 | 15.46 | 1.57 | 59.9 | 220 |
| fast | 312.5 | 7 | 1.250 | 138.3 | 14.60 | 1.61 | 60.3 | 215 |

| corner | lock phase (deg) | first feedback rise after release (deg) | band_step_err_pct | coldstart_us | CPU minutes |
|---|---|---|---|---|---|
| typ | 77.45 | 79.4 to 100.6 | 0.0254 | 6.57 | 11.0 |
| slow | 68.02 | 93.1 to 114.1 | 0.0251 | 6.44 | 12.4 |
| slow_cold | 80.60 | 97.0 to 118.4 | 0.0254 | 6.44 | 11.8 |
| fast | 82.73 | 61.6 to 82.7 | 0.0244 | 6.71 | 11.9 |

The lock phase comes from a short run of refrx, the divider chain, pd and lpf on transistors: refrx is driven by a
CMOS driver (200 Ohm, 100 ps edges), the chain by the oscillator itself on the band and lock voltage of the corner's
hardest reference, and the reference runs 3.5 degrees a cycle slower than the feedback, so the lag sweeps through
the lock point in twelve cycles. A straight line through each cycle's mean detector current against its lag, within
12 degrees of the zero, gives the lock phase. This run alone takes a 4 ps step, because it reads edges and never the
oscillator's frequency. With the former filter a 2 ps run at typ read 78.63 degrees, where the loop bench had
locked at 78.62 (CI run at dc5671d, the same filter); the table's runs take 4 ps. Relock is the worst over the
release's start errors against that phase and both 0.5% offsets. At the slow corners the release lands 17 to
46 degrees after the lock phase, so relock there reads 7 to 9% under its limit of 400 ns rather than the 10% the
loop was sized for; a detector whose mean is zero nearer quadrature shortens it. The model bench's budget is 15
CPU minutes a corner.

The model (model/loop.py) reads like its equations: the XOR's gain from the pd bench's +I and -I, the exact Z(s) of
the filter, Kvco and band curves from settled sections, /N and the XOR sampled at 2 fref. Bandwidth, peaking and
phase margin come from python-control; relock and cold start from LoopSim, a switched time-domain run. The loop
bench compares a 10 degree reference step on transistors with the model (row model_agreement).

## Power

Locked, over the judged cycles of the loop bench's transistor pair (grelock_core whole, every analog block of the
top): 28.70 mW (23.24 on vcc, 5.46 on vdd) at typical against the 40 mW limit; 22.23 mW at slow, 22.21 at slow_cold, 36.68 at fast (the runs in
the loop bench's table). The logic itself is not characterised yet.

Block currents at typical, from each block's bench (named with its commit in the block sections below): osc at
0086207, div_range at 2a9f7c5 and 2cb9cfc, pd_quad, clkout, c2c_fb, vwin and div4 at a1bc4c0, refrx at 7e63077.

| block | current at typical | note |
|---|---|---|
| vco | 6.2 mA from vcc (15.5 mW) | en low still draws 6.1 mA: every node stays biased (design review DR-12) |
| div2_hbt | 2.0 mA from vcc (5.0 mW) | about 1 mA more while in reset (master sink) |
| div2_cml (three) | 0.97 mA from vdd (1.2 mW) | about 10 uA x s more in reset |
| pd | 2.7 mW | both supplies |
| cml2cmos, clk_out | 2.7 mA from vdd (3.2 mW) | clkout bench |
| cml2cmos, feedback | 0.37 mA from vdd (0.45 mW) | c2c_fb bench |
| refrx | 108 uA from vdd | refrx bench, commit 7e63077 |
| vwin | 0.063 mW | vwin bench; the same with en low |
| div4 (two) | 14 uA from vdd each | div4 bench |
| lpf | 26 uA from vcc running (the shifter's two bleeds); 0.6 mA while hold is high | shifter and vmid divider |

## Plots

- doc/plots/tuning.png: the 16 bands against vctrl at typical (oscillator bench, `make plots`, stamped with its
  commit: ce647bb).
- doc/plots/lock.png: vctrl and the feedback's phase error during lock at typical (loop bench, `make plots`, at
  ce647bb: the schematic detector).
- doc/plots/pd_layout.png: the drawn detector (`make layout-png`, stamped with its commit).

## What is simulated and what is estimated

| figure | how |
|---|---|
| band coverage, overlap, oscillator stress, pushing | transistors, oscillator bench (settled sections, every band) |
| lock, settle, power, clk_out, loop stress | the loop bench's two runs: settle from refrx, the extracted pd and lpf on transistors with a fitted behavioural oscillator and divider chain; lock count, correction, power, clk_out and stress from grelock_core whole on transistors |
| bandwidth, peaking, phase margin, relock, cold start | the loop model with parameters from transistor runs at the corner |
| logic scenarios | RTL in Icarus against the loop model (cocotb) |
| block rows | transistors, each block's bench |
| coil | a stated pi model (the kit has no inductor model) |
| spurs at fref and 2fref | the extracted detector, the filter and the receiver on transistors in lock, with a behavioural oscillator of the gain measured at the corner (spur bench); vctrl's tones as narrowband FM |
| the drawn detector | its extracted netlist (Magic, capacitance only) in pd.toml and in every grelock bench that holds pd (grelock.toml gives pd its layout) |
| jitter | not built yet (signoff/pending) |

### Drivers in the benches

Every clock, data and control stimulus reaches its block through the output impedance of the block that drives
it in the top, with real edges. Each resistance estimates its driver's output resistance (the last divider's is
its load resistor; the reference's driver is the SoC's and is assumed).

| stimulus | driver in the benches | benches |
|---|---|---|
| ref_in | CMOS driver, 200 Ohm, 100 ps edges | refrx, release, model (lock phase), spur |
| divider chain input | the oscillator's emitter followers, 35 Ohm | div_range, release |
| clk_out converter input | the oscillator's own buffer (vco_buf), its inputs driven as the tank: fundamental and second harmonic through 200 Ohm a side | clkout |
| clk_out converter input, squelch checks | the oscillator's buffer taps, 400 Ohm (the 360 Ohm level shift and the follower) | cml2cmos_quiet |
| feedback (fb_p, fb_n) | the last divider's 6.25 kOhm loads | c2c_fb, pd_icp, spur |
| ref_p, ref_n at the detector | refrx's output inverters, 500 Ohm | pd_icp |
| vctrl | lpf itself (R3 and C3, hold low), its icp set by the source | osc, model (band runs), spur |
| en, b0 to b3, release requests | the logic's outputs, 1 kOhm | osc, model, release, cml2cmos_quiet |
| hold (lpf_ac), fb_rst (lock phase) | the retime flop's output, 1 kOhm and 500 Ohm | lpf_ac, model |
| divider chain in the lock-phase run | the oscillator itself on the band and lock voltage | model |

At typ the block rows moved by at most 0.5% of their value with these drivers (runs of the tree of 921f7d1):
clk_out's duty at 4.8 GHz 52.27% (was 51.86), at 5.0 GHz 52.23 to 52.25% (was 51.78 to 51.79); the feedback
converter's duty 52.32 to 53.12% (was 52.29 to 53.02) and its input capacitance 19.3 fF (was 17.4, now read
through the source resistance); refrx's skew 5.86 ps (was 5.84); the release's worst first rise 10.64 degrees from
quadrature (was 12.47). div_range, lpf_ac, pd_icp and cml2cmos_quiet read as before.

The clkout bench drives each converter through vco_buf, the subcircuit that the vco itself instantiates (followers,
360 Ohm level shift, 1 mA sinks), so the converter sees the buffer's own output impedance, edges and harmonics. Its
sinks are biased by a copy of the oscillator's reference diode fed from vcc, whose vbt matches the oscillator's at
slow and reads 10 to 25 mV low at the other corners. Each buffer input carries the tank's least swing of the four
corners at that frequency, with the tank's second harmonic. The swings are read from the osc bench's band runs at the
four corners (commit d7bd971), among the bands that serve the frequency inside vctrl 0.7 to 1.7 V; the harmonic, the
source resistance and the comparison come from 16 ns runs of the vco with the converter on buf_p and buf_n, trap at
2 ps, on the same bands:

| quantity | 4.8 GHz | 5.0 GHz | 5.6 GHz |
|---|---|---|---|
| least tank swing a side (the bench's) | 0.287 V (slow, band 11 at 0.80 V) | 0.318 V (slow, band 13 at 1.53 V) | 0.423 V (fast, band 15 at 2.2 V, 5.52 GHz) |
| the same at typ, slow_cold, fast | 0.370, 0.305, 0.329 V | 0.403, 0.333, 0.355 V | no other corner gets there |
| the same in a 16 ns vco run at slow | 0.300 V | 0.325 V | |
| second harmonic at the tank, share and phase | 8.2%, 167 degrees | 8.7%, 167 degrees | 9.5%, 285 degrees |
| buffer output into the converter at slow, vco run / bench | 0.236 / 0.226 V a side | 0.247 / 0.243 V a side | |
| clk_out low level at slow, vco run / bench | 2.83 / 2.59% of vdd | 4.93 / 4.77% of vdd | |

The tank's source resistance, 183 to 198 Ohm a side over the four corners, was read from the swing's fall under a
2 kOhm differential load across the tank; the bench uses 200 Ohm. The sources sit 2% below the swing, because the
buffer's input raises its own node by that much. The stress converter's tank swings 0.55 V a side, above the largest
swing at any corner (0.46 V at typ), and its buffer gives the converter 0.34 V a side at slow and 0.39 V at typ,
against 0.33 V from the oscillator's own buffer at typ and 5.0 GHz.

The bench's low level at slow sits about 0.2 points under the vco run's on the same band, and inside the spread of
vco runs at slow at 5.0 GHz over bands and loads (4.53% with the first two dividers on out_p and out_n, 4.79% on band
14 at 1.03 V). The loop bench's transistor pair at slow (CI run of f0295ff) reads 6.71 to 7.79%. Read cycle by cycle
there, the low level swings between 2.7 and 7.8% with a period of about eight oscillator cycles while vctrl moves
between 0.59 and 1.22 V. Neither the clkout bench nor the vco alone holds that pattern, and the loop's clkout rows
judge it. The loop's method (gear, 4 ps) accounts for about one point of it: band 14 at 1.03 V reads 5.74% in gear at
4 ps against 4.79% in trap at 2 ps.

## Logic

### Pins

| pin | dir | meaning |
|---|---|---|
| clk_ref | in | reference divided by 4 (75 to 78 MHz): the main domain's clock; it stops with the reference |
| rst_n | in | reset, asserted at once, released on the second edge of each domain's clock |
| en | in | enable; low acts at once: hold = 1, pd_en = 0, fb_rst = 1, fb_en = 0, locked = 0 |
| ref_ok | in | reference present (refrx's missing-pulse detector); low acts at once: locked = 0, ref_lost = 1, pd_en = 0, fb_rst = 1, hold unchanged (holdover) |
| fb_q0, fb_q1 | in | feedback divided by 4, quadrature: the feedback domain's clocks |
| vwin_lo, vwin_hi | in | vctrl below 0.7 V, above 1.7 V (vwin); synchronised |
| req, we, addr[2:0], wdata[7:0] | in | register access, four-phase handshake |
| ack, rdata[7:0] | out | handshake acknowledge, read data (valid while ack is high) |
| b0..b3 | out | band code, b0 least significant |
| pd_en | out | detector enable request (the analog retime flop releases it on a reference edge, refrx's ref_e) |
| hold | out | filter hold request: vctrl and C1 tied to vmid |
| fb_rst | out | reset request of the four divide-by-2 stages |
| fb_en | out | feedback converter enable |
| locked | out | the loop is locked |
| ref_lost | out | the reference is missing (high from ref_ok falling to two clk_ref edges after it returns) |
| out_of_range | out | the reference is beyond the band search's reach; locked does not rise; cleared by restart, en or rst_n |

### Registers

Each access is a four-phase handshake: you set addr, we and wdata, then raise req; the logic synchronises req,
performs the access and raises ack (rdata valid); you lower req; the logic lowers ack. The handshake runs on
clk_ref, so it answers with en low or the oscillator off.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | 0 enable (low: as en low, taken on clk_ref), 1 manual band (skip the search), 2 restart (reads 0) | 0x01 | read, write |
| 1 | band | 3:0 read: the band in use; write: the manual band | 8 | read, write |
| 2 | status | 0 locked; 1 lost lock, 2 reference lost, 3 out of range, 4 drift, 5 search done (bits 1 to 5 sticky) | 0 | read; write one to clear |
| 3 | window | lock window W in clk_ref cycles, 16 to 200 (writes outside are clamped) | 84 | read, write |
| 4 | last difference | the last window's count minus 4W, two's complement, saturated to -128..127 | 0 | read |

### Sequence

One count is one feedback cycle; a window of W clk_ref cycles expects 4W counts (0.3% a count at W = 84).

| step | requests | length (clk_ref cycles) |
|---|---|---|
| start: oscillator settles, then fb_en, then the dividers run | hold = 1, pd_en = 0 | 16, then 4, then 8 |
| band search, binary over b3..b0, at vmid | hold = 1, pd_en = 0, fb_rst = 0 | each step 8 to settle and a window of W/4, W/4, W/2, W |
| nearer of the last two bands | as above | 8 and W |
| dividers held before a release | fb_rst = 1, pd_en = 0; hold = 1 after a search, 0 on a relock | 6 |
| release: fb_rst, hold and pd_en together (retimed on the reference, refrx's ref_e) | pd_en = 1 | 1 |
| lock qualification: a settling window, then a steady span | closed loop | W/2, then 255 |

- Lock: the accumulated count difference since the release (counts minus four a clk_ref cycle, corrected for
  the synchronisers' latency) is within +-2 at the end of the settling window and has not moved at the end of
  the steady span, and vwin_lo and vwin_hi stay low throughout both. The settling window outlasts the 400 ns
  relock. The steady span holds 1020 counts, so any slip of 0.1% or more moves the count by at least one and
  locked does not rise. A window that spans fb_rst is never counted: windows start at the release.
- Loss of lock: the accumulated difference reaches 3 or more at the end of a window while locked. Status lost
  lock rises and the logic releases again from the same band with hold low; a failure then starts a new search.
- Drift: vwin_lo or vwin_hi while locked sets status drift; locked stays.
- Loss of reference: see ref_ok above. When ref_ok returns, the logic waits two clk_ref edges, holds the dividers
  for 6 cycles with hold low, releases, and qualifies as above from the same band and the held vctrl. A failed
  relock starts a new search at vmid. A reference lost before the first search restarts the start-up.
- Out of range: vwin_hi seen during a qualification in band 15, or vwin_lo in band 0; or four releases after a
  search without a lock (a failed release in another band moves one band towards the window side that fired).
- Cold start, from the release of rst_n to locked: about 630 clk_ref cycles (table below).

### Scenarios (tests/logic/, cocotb on Icarus 13 around the loop model)

The plant (tests/logic/plant.py) drives clk_ref, ref_ok (20 ns each way), fb_q0 and fb_q1 from the model's
LoopSim (model/loop.py) and vwin from its vctrl with 20 mV hysteresis, and passes b0..b3, pd_en, hold and fb_rst
to the model, whose release is retimed on a reference edge. Parameters: tests/cases/plant_typ.json, the typ
corner's parameters from the model bench (copied by `make plant`, commit e795a44, retuned filter). The measured
band curves end at the window; the model carries each on with its end slopes. Each scenario runs in its own
simulation with seed 1; lengths are counts of reference cycles.

| scenario | what it checks | result |
|---|---|---|
| reset_x | no X or Z on any output in reset (before any clock and with clocks) or over 1000 reference cycles after it | pass |
| coldstart | start-up to locked within 10 us; hold low, pd_en high, out_of_range low; locked held over four windows; vctrl inside the window | pass, coldstart_us = 8.258 |
| ref_loss | locked low, ref_lost high, pd_en low, fb_rst high, hold low through a 600-cycle outage; locked low while fb_rst is held after the return; a second loss during that hold; lock again; status reference lost | pass |
| relock_holdover | 1 us outage: hold never rises, same band, no new search, vctrl held within 50 mV, locked again within 5 us | pass, relock_flag_us = 4.036 |
| relock_search | the oscillator moved 150 MHz during a 1 us outage: the relock fails, a new search at vmid finds a higher band and locks | pass |
| temp_ramp | the oscillator moved up by Kvco times (the lock vctrl minus 0.62 V) over 6000 cycles, as warming does: vctrl leaves the window below, locked stays, status drift | pass |
| slow_slip | reference 200 kHz above band 15's frequency at icp_max_v (one count in 5 us): never locked, out_of_range | pass (band 15, vwin_hi) |
| far_280, far_330 | 280 and 330 MHz: out_of_range and never locked if 16 fref lies outside the bands' reach over the window, else a lock | 280: out of range in band 0; 330: inside the reach at typical (4.489 to 5.366 GHz), locked |
| half_rate | 156.25 MHz: out_of_range, never locked | pass (band 0, four releases) |
| beyond_low, beyond_high | 3% below band 0's reach, 3% above band 15's: out_of_range, never locked | pass |
| edge_300, edge_312 | 300 and 312.5 MHz lock within 10 us | pass |
| slip_loss | the oscillator moved 150 MHz at once while locked: locked falls, status lost lock, locked again | pass |
| en_regs | ctrl.enable written 0: hold, pd_en, fb_rst, fb_en, locked as en low; registers read back; written 1: locked again | pass |
| rst_mid_search | rst_n in the band search: outputs reset at once; locked after the release | pass |
| en_low_start | en low from start-up: held, registers answer; en high: locked; en low: hold, pd_en, locked, fb_rst at once | pass |
| nearest_neighbour | 16 fref three quarters of the way from the search's last trial band (7) to its neighbour (8) at vmid: the band at the release is the nearest, 8; then locked | pass |
| nearest_trial | 16 fref a quarter of the way from band 7 to band 8 at vmid: the band at the release is 7; then locked | pass |
| slip_fast, slip_slow | detector current held at zero, oscillator 0.1% fast or slow at vmid in the lock band, over 8000 cycles: vctrl stays inside the window, vwin never fires, locked never rises, out_of_range after four releases in band 8 | pass |

Run: `signoff sim signoff/grelock.toml logic` at commit 4a28d27: scenario_failures = 0, coldstart_us = 8.258,
relock_flag_us = 4.036, about 1 CPU minute (66 s, the same figures at commit 367557d). The planted fault
tests/faults/locked_kept_on_ref_loss.patch, applied to a copy at the same commit, fails only ref_loss. Before the
steady span (commit 1eb2f4d) the model bench's cold start at typ (`signoff sim signoff/grelock.toml model --corner
typ`, commit a0ed590) gave coldstart_us = 6.573 on its own parameters, 6.710 us at fast with 300 MHz and 6.442 us at
slow_cold with 312.5 MHz, and the whole bench on slow_cold's parameters (`.venv/bin/python tests/logic/run.py
--params` that run's params.json) gave scenario_failures = 0; there 280 MHz lies inside the reach (4.317 to 5.181
GHz) and locks, and 330 MHz is out of range in band 15. The steady span adds 1.69 us at typ and scales with the
clk_ref period: the coldstart scenario on the typ parameters with fref_hz set to 300 and 312.5 MHz (`.venv/bin/python
tests/logic/run.py --scenario coldstart --params` a copy, commit 058b956) gave 8.430 and 8.093 us. The model bench
has not been run on this RTL.

330 MHz lies inside the oscillator's reach at typical (band 15 reaches 5.366 GHz at vctrl 1.7 V), so no logic can
tell it from a legal reference: the loop locks at 5.28 GHz with vctrl inside the window. The scenario reports
the reach it was judged against; beyond_high checks a reference that is truly beyond it.

### Synthesis

`yosys -p "read_slang rtl/*.sv; synth -top grelock_logic; check -assert"`: no errors, no latches, 0 problems;
328 flip-flops and about 1330 gates (Yosys generic cells), at commit 4a28d27.

### Physical design

The logic goes through the kit's stock OpenROAD flow (flow/flow.py, `make flow` or `signoff sim signoff/grelock.toml
flow`) to a routed layout in build/flow/. You find the clocks and exceptions in flow/constraint.sdc: clk_ref at 12.8
ns, fb_q0 and fb_q1 at 11.4 ns in quadrature (the oscillator's 5.6 GHz reach divided by 64), a 5% derate, and the
Gray counts bounded to 4 ns into their synchronisers. Slack is read with OpenSTA on the final layout with one library
corner loaded at a time (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C) and the flow's extracted parasitics.

| figure | value |
|---|---|
| standard cells (without fill) | 2312, of which 328 flip-flops |
| standard-cell area | 37573 um2 |
| core, die | 260 by 260 um, 300 by 300 um |
| utilisation of the core | 56% |
| setup slack, slow / fast | 1.480 / 2.276 ns |
| hold slack, slow / fast | 0.234 / 0.095 ns |
| KLayout DRC violations (kit deck, density rules left out) | 0 |
| power, slow / fast | 2.15 / 3.36 mW |

Run: `signoff sim signoff/grelock.toml flow` at commit f8fb4e1, about 26 CPU minutes (flow 15.5, DRC about 10) and
19 minutes wall beside other runs. The worst setup path is the feedback domain's reset release into the fb_q1
counter, a quarter of a feedback period. Power is OpenSTA's report_power with its default activity (each clock at
its constrained frequency, fb_q0 and fb_q1 at 87.7 MHz, 0.1 on the inputs), so it overstates the logic at a 78 MHz
feedback. The bare block fails the kit's global density rules (Activ, GatPoly, Metal1 to Metal5), which the chip's
fill inside its seal ring must meet; the bench prints that count and does not add it. The flow's `make lvs` fails
as installed, so no LVS of the logic is claimed.

## Blocks

### Oscillator (vco, coil)

#### Ports

| port | dir | level | function |
|---|---|---|---|
| vctrl | in | 0.3 to 2.2 V (settled window 0.7 to 1.7 V) | fine tuning; frequency rises with vctrl, monotonic over 0.3 to 2.2 V; drives only the varactor gates (about 0.2 to 0.4 pF, the larger at low vctrl), part of the filter's C3 |
| b0..b3 | in | CMOS 0/vdd | band code, b0 least significant; a bit at 1 opens its switch and removes its capacitance, so band 0 is the lowest and band 15 the highest |
| en | in | CMOS 0/vdd | 1 runs the tail; 0 switches off the tail's base only: the reference, the follower sinks, the centre-tap shunt and the bank's plate bias stay biased |
| out_p, out_n | out | HBT CML on vcc | emitter followers to div2_hbt (loaded with 40 fF a side in the bench) |
| buf_p, buf_n | out | HBT CML on vcc | the followers shifted down 0.36 V through rppd, to cml2cmos (30 fF a side in the bench) |
| vcc | supply | 2.5 V | HBTs, bias, tank |
| vdd | supply | 1.2 V | bank switch drivers and the en inverter only (static, leakage) |
| gnd | supply | 0 | substrate |

#### The coil (blocks/coil.spice)

The kit has no inductor model, so the coil is the one model in the design that is not kit devices: plain R, L
and C standing for a centre-tapped symmetric spiral about 200 um across, 2 turns, top metal. Its values are
stated, not extracted.

| port or element | value | note |
|---|---|---|
| p, n | the winding's ends | to the tank nodes tp, tn |
| ct | centre tap | fed by the oscillator's current source and shunt, about 1.7 to 1.9 V running |
| gnd | substrate | |
| inductance | 1.0 nH differential, two 0.5 nH halves | mutual coupling folded into the halves; common-mode inductance not modelled |
| series loss | 1.1 ohm a half (2.2 ohm end to end, skin effect at 5 GHz included) | series Q 14.3 |
| oxide to substrate | 40 fF at each end, 20 fF at the centre tap, each through 400 ohm | |
| interwinding | 10 fF between p and n | |
| result | differential Q about 12 at 5 GHz; self-resonance above 15 GHz | |
| current | the tail's 3.6 mA, from ct to p and n | passive, none of its own |

#### Currents at typical (operating point, en = 1)

| branch | current | set by |
|---|---|---|
| reference pmos (xmr1) | 50 uA | 26 kOhm rppd from its gate |
| mirror reference (xmr2 into xqr) | 0.2 mA | 4x xmr1 |
| tail (xqt) | 3.6 mA | 18x the reference, 48 ohm against 1 kOhm degeneration |
| centre-tap source (xmct) | 4.5 mA | 90x xmr1 |
| centre-tap shunt (xqh) | about 0.7 mA (0.44 to 1.2 over the corners) | the source less the tail and the base bias |
| core base bias (xqk) | 0.2 mA | 1x the reference |
| follower sinks (xqs1, xqs2) | 2 x 1.0 mA | 5x the reference |
| varactor bias divider | 2.5 uA | rppd string, about 1 MOhm |
| follower base divider | 60 uA | rppd |

#### Supply current at each corner

From `signoff sim signoff/grelock.toml osc --corner C`, commit 0086207 (i_vcc_ma is the mean over 4 to 8 ns of the
lock band's run at vctrl 1.2 V; i_vcc_off_ma the operating point with en low).

| corner | vcc current running (mA) | power on vcc (mW) | vcc current with en low (mA) |
|---|---|---|---|
| typ | 6.20 | 15.5 | 6.13 |
| slow | 4.91 | 11.7 | 4.77 |
| slow_cold | 5.05 | 12.0 | 4.72 |
| fast | 7.78 | 20.4 | 7.45 |

With en low the block draws nearly its running current: the centre-tap source then flows through the shunt
instead of the tail, and the followers keep their sinks. That is the price of holding every node at its bias
while the tank is off (design review DR-12); vdd draws leakage only.

#### Output levels

From levels.csv of the same runs, over vctrl 0.7 to 1.7 V in every band (common mode, and the least peak a side).

| corner | out common mode (V) | out peak a side (V) | buf common mode (V) | buf peak a side (V) |
|---|---|---|---|---|
| typ | 1.41 to 1.43 | 0.29 to 0.36 | 1.10 to 1.13 | 0.26 to 0.31 |
| slow | 1.33 to 1.36 | 0.20 to 0.27 | 1.09 to 1.12 | 0.17 to 0.23 |
| slow_cold | 1.27 to 1.28 | 0.23 to 0.30 | 1.00 to 1.01 | 0.20 to 0.25 |
| fast | 1.45 to 1.49 | 0.25 to 0.31 | 1.08 to 1.12 | 0.23 to 0.28 |

#### Bias filtering

vcc reaches the tank along four paths. Each is filtered or made independent of vcc:

| path | how | corner of its filter |
|---|---|---|
| varactor source/drain biases vs1..vs3 and the n-well vnw | rppd divider at 2.5 uA; 12 pF on vnw, 4 pF on each tap | vnw about 0.37 MHz, the taps 0.2 to 0.6 MHz behind it |
| tail, sinks, base bias, bank plates (all from the mirror) | the pmos gates follow the first pmos's gate through 200 kOhm, with 4 pF to their sources | about 0.2 MHz |
| centre tap | fed by a pmos current source on the same filtered gate, held at 2.3 Vbe by a shunt (xqh) | the source's own filter, 0.2 MHz |
| core base bias | rides 0.25 V below the centre tap, so the pair's base-collector voltage stays fixed | (tracks the centre tap) |

The centre tap could not be filtered with rppd and cap_cmim: at 180 ohm a pole below 1 MHz needs about 0.9 nF.
At 20 MHz its swing reached the varactors' channels through their 300 fF couplings against the 5 kOhm feeds, so
the tank's common mode, not only the bias nodes, had to stay still. The source and shunt hold it without a
capacitor of that size.

The new bias parts add about 17,700 um^2 of cap_cmim (26,300 um^2, 39 pF, in the block against 8,600 um^2
before; the 200 um coil covers about 40,000 um^2) and about 1,100 um^2 of rppd body (the divider's 1 MOhm and the
gate filter's 200 kOhm at 0.5 um width, spacing not counted).

#### Results at the four corners

From `signoff sim signoff/grelock.toml osc --corner C`, commit 0086207, one corner at a time. The lock band is
the band whose frequency at vctrl 1.2 V lies nearest 4.9 GHz; its Kvco is the mean slope over vctrl 0.7 to 1.7 V
with 2 ns sections (design review DR-14: settled sections read a few percent different). Pushing is at the lock
band and vctrl 1.2 V: static from runs at vcc and vcc + 25 mV, each settled from its own operating point; at
20 MHz from a 5 mV tone on vcc (a magnitude).

| figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| band_low: f_low (GHz, at most 4.8) | 4.478 | 4.306 | 4.305 | 4.642 |
| band_high: f_high (GHz, at least 5.0) | 5.330 | 5.160 | 5.157 | 5.464 |
| band_overlap: least overlap (%, at least 25) | 56.2 | 51.8 | 52.5 | 60.6 |
| osc_stress: least margin (V, at least 0) | 0.098 | 0.164 | 0.161 | 0.034 |
| reach over vctrl 0.3 to 2.2 (GHz) | 4.455 to 5.373 | 4.258 to 5.185 | 4.272 to 5.170 | 4.635 to 5.521 |
| Kvco over the bands (MHz/V) | 99 to 147 | 91 to 140 | 90 to 141 | 106 to 151 |
| lock band | 8 | 12 | 12 | 5 |
| Kvco of the lock band (MHz/V) | 121 | 126 | 127 | 118 |
| pushing, static (MHz/V) | -139 | -102 | -198 | -165 |
| pushing at 20 MHz (MHz/V) | 3.6 | 0.7 | 14.7 | 12.4 |
| vcc current running (mA) | 6.20 | 4.91 | 5.05 | 7.78 |
| CPU of the bench (min) | 3.5 | 3.5 | 4.9 | 4.0 |
| least margin at | band 13: xvco.xmp1 sg13_lv_pmos g-d peak 1.222 V, limit 1.32 V | en rising, band 15: xvco.xmne sg13_lv_nmos d-s peak 1.156 V, limit 1.32 V | en rising, band 15: xvco.xmne sg13_lv_nmos d-s peak 1.159 V, limit 1.32 V | band 13: xvco.xmp1 sg13_lv_pmos g-d peak 1.286 V, limit 1.32 V |

The table is from 4 ps steps and vctrl from an ideal source. With the model's method and step (trap, 2 ps) and
vctrl from lpf, the bench at typ (commit 2c7224f, 3.1 CPU minutes) reads f_low 4.474 GHz, f_high 5.316 GHz, overlap
52.7%, stress margin 0.103 V, lock band 9, pushing -142 MHz/V static and 7.2 MHz/V at 20 MHz, and
band_step_err_pct 0.025. The other corners were not run again.

The static pushing is the divider's share (the varactor biases are fractions of vcc, about -90 MHz/V at typical)
and the reference's (its current follows vcc, about -50 MHz/V); the loop takes it out. Before this change
pushing was about -100 MHz/V at every frequency up to the loop's reach and beyond (design review DR-13).

#### en low and the enable

With en low the tail's base is switched off through a pass pmos and shunted by an nmos; everything else stays
biased. The bench checks the stress limits at en-low operating points (bands 0 and 15, vctrl 0.3 and 2.2 V) and
through en rising with the tank starting (band 15, every bank switch open, vctrl 1.2 V, the tank kicked 1 ns after
en). The bank's bottom plates sit at er, the reference's emitter, which holds with en low, so the plates are at
their bias before the tank swings. At typical and fast the least margin lies in the band sweep (a bank driver's
gate to drain, with the tank coupled onto the switch gate); at the slow corners it is the en inverter at en's
edge, vdd plus 16 to 19 mV.

The followers' least peak a side falls to 0.20 V (out) and 0.17 V (buf) at slow, in the low bands. A run of
band 12 at vctrl 1.2 V at slow read 0.27 V with the netlist before this change and 0.26 V after, so the bias
changes cost about 5% of swing there.

#### Planted fault

tests/faults/bank_bits_swapped.patch swaps the drivers of bits 2 and 3. Applied to a copy at commit d63d37e,
`signoff sim signoff/grelock.toml osc --corner typ` read overlap_pct = -198.2 (at least 25): band_overlap fails, as
the fault entry asks; the other rows held.

### Reference receiver, window comparators, detector and the other block benches

#### refrx: reference receiver

You feed ref_in with the SoC's reference; refrx gives the detector a complementary pair, gives the retime flop
an earlier copy of ref_p, and tells the logic, with no clock of its own, whether the reference is running.

| port | direction | level | load or drive |
|---|---|---|---|
| ref_in | in | CMOS 0/vdd, 300-312.5 MHz, 50% duty, edges about 100 ps | about 1.5 fF of gate and 4 fF of wire |
| ref_p | out | CMOS, in phase with ref_in | the pd's ref_p (6 fF), the reference div4, 80 um of route |
| ref_n | out | CMOS, inverted | the pd's ref_n (6 fF), 60 um of route; a 6 fF MIM inside balances the div4 on ref_p |
| ref_e | out | CMOS, in phase with ref_in, ahead of ref_p by two inverter stages (46 ps at fast to 84 ps at slow) | the retime flop's clock buffer (about 4 fF) and 60 um of route |
| ref_ok | out | CMOS: 1 while the reference runs | the logic (10 fF) and 50 um of route |
| vdd, gnd | supply | 1.2 V | |

How ref_ok works: two ramps, each an rppd (0.5 x 150 um, 78 kOhm) charging a 150 fF MIM from vdd. One ramp is
reset while the reference is low, the other while it is high, so each half of every cycle resets one of them. While
the reference runs, neither ramp rises above 14-16% of vdd; once it stops, high or low, one ramp keeps charging
and crosses the NOR's threshold after 7-11 ns. The first edge back resets it within about 1.5 ns. The delay is a
ratio of passives and a gate threshold, with no clock; a reference slower than about 60 MHz would read as lost.

Why ref_e: the detector's quadrature is at its reference switches on ref_p, and the release (retime) follows the
edge that clocks the flop. Clocked on ref_e, the release lands a gate pair's delay earlier against ref_p, more at
slow than at fast, which centres the first feedback rise after a release on quadrature at every corner (release
bench below). ref_p and ref_n each pass two matched stages after the tap; a dummy inverter with 15 fF on z balances
ref_e's driver on y.

Runs of `signoff sim signoff/grelock.toml refrx --corner typ,slow,slow_cold,fast -j 3` on the tree of commit 7e63077:

| figure (refrx bench) | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| skew_ps | 5.84 | 4.25 | 4.25 | 3.73 | refrx_skew (10 max) |
| duty_pct | 50.34 | 50.29 | 50.39 | 50.07 | refrx_duty_p (49-51) |
| duty_n_pct | 50.19 | 50.28 | 50.45 | 50.03 | refrx_duty_n (49-51) |
| lead_ps (ref_e rise to ref_p rise) | 61.37 | 83.92 | 83.98 | 45.68 |  |
| refok_fall_high_ns | 8.763 | 10.93 | 11.62 | 6.975 | refok_fall (30 max) |
| refok_fall_low_ns | 8.634 | 10.81 | 11.49 | 6.833 | refok_fall (30 max) |
| refok_rise_high_ns | 1.010 | 1.517 | 1.548 | 0.6827 | refok_rise (30 max) |
| refok_rise_low_ns | 0.9778 | 1.470 | 1.473 | 0.6692 | refok_rise (30 max) |
| refok_falls | 2 | 2 | 2 | 2 | refok_falls (2) |
| ramp_run_pct | 13.79 | 12.27 | 12.30 | 16.15 |  |
| i_vdd_ma | 0.1079 | 0.0988 | 0.0996 | 0.1175 |  |
| stress_v | 1.251 | 1.188 | 1.219 | 1.312 | refrx_stress (1.32 max) |

#### vwin: control-voltage window comparators

You read vwin_lo and vwin_hi in the logic: lo = 1 while vctrl is below 0.7 V, hi = 1 while vctrl is above 1.7 V.

| port | direction | level | note |
|---|---|---|---|
| vctrl | in | 0.3-2.2 V | two hv gates only: no DC current, about 10.5 fF |
| en | in | CMOS on vdd | 0 holds lo and hi low |
| lo, hi | out | CMOS on vdd | into 10 fF of logic and 50 um of route |
| vdd, vcc, gnd | supply | 1.2 V, 2.5 V | |

Thresholds come from a divider of vcc: five equal-width rppd segments (250 kOhm, 10 uA) give taps at 0.276, 0.284,
0.676 and 0.684 of vcc. The ratio holds over corners (the measured middles sit within 1 mV of 0.28 and 0.68 of vcc),
so the thresholds move with vcc: 0.665/1.615 V at vcc 2.375 V (slow corners), 0.735/1.785 V at 2.625 V (fast); no
band gap. Each comparator is an hv five-transistor stage (PMOS pair for 0.7 V, NMOS pair for 1.7 V) and an hv
common-source stage on vcc; its output selects the reference tap (hysteresis 20 mV by construction, 1 pF on each
reference node to swallow the switches' charge) and a cross-coupled lv pair shifts it down to vdd. en gates the
outputs only: the comparators keep running, so lo and hi are valid at once when en rises, and the power with en
low is the running power.

| figure (vwin bench) | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| lo_up_v | 0.711 | 0.6759 | 0.6754 | 0.7462 |  |
| lo_dn_v | 0.6886 | 0.6541 | 0.654 | 0.7224 |  |
| hi_up_v | 1.711 | 1.626 | 1.626 | 1.797 |  |
| hi_dn_v | 1.689 | 1.604 | 1.605 | 1.774 |  |
| lo_err_mv | -0.1898 | 2.0e-04 | -0.2906 | -0.7134 | vwin_lo_threshold (+-10) |
| hi_err_mv | 0.229 | 0.1705 | 0.158 | 0.3025 | vwin_hi_threshold (+-10) |
| lo_hyst_mv | 22.45 | 21.75 | 21.33 | 23.8 | vwin_lo_hysteresis (15-25) |
| hi_hyst_mv | 22.21 | 21.57 | 21.1 | 23.02 | vwin_hi_hysteresis (15-25) |
| extra_edges | 0 | 0 | 0 | 0 | vwin_chatter (0) |
| response_ns | 22.44 | 29.24 | 22.43 | 18.72 | vwin_response (100 max) |
| cin_ff | 10.48 | 10.63 | 10.57 | 10.26 | vwin_load (20 max) |
| idc_na | 0 | 0 | 0 | 0 | vwin_dc (1 max) |
| power_mw | 0.06282 | 0.04828 | 0.05012 | 0.08249 | vwin_power (0.2 max) |
| power_off_uw | 58.09 | 44.8 | 47.25 | 75.57 |  |
| lo_off_v | 0 | 0 | 0 | 0 | vwin_off_lo (0.1 max) |
| hi_off_v | 0 | 0 | 0 | 0 | vwin_off_hi (0.1 max) |
| stress_margin_v | 0.0387 | 0.1166 | 0.1201 | 0.02835 | vwin_stress (0 min) |

#### pd: mean at quadrature

benches/pd_quad.sp drives the detector as the core does: ref_in from a CMOS buffer into refrx, and fb from the last
div2_cml stage, whose input comes at the previous stage's level through its 5 kOhm loads; the feedback converter and
the reference div4 load fb and ref_p, and the filter's elements load icp. Each corner runs at its hardest reference
(typ 306.25, slow and slow_cold 312.5, fast 300 MHz). Two short runs place fb_p's rise a quarter period after ref_p's
at the detector's pins; the mean is taken over ten periods from the twelfth (the divider's coupling settles over
about ten), and +I and -I are read after, with icp held at 1.2 V and fb held by the divider's reset.

| figure (pd_quad bench) | typ | slow | slow_cold | fast | run |
|---|---|---|---|---|---|
| imean_pct, extracted pd | +1.08 | +0.36 | -1.00 | +1.22 | `signoff sim signoff/grelock.toml pd_quad --corner C` at 5eecfcd |
| quad_error_deg (fb's placement) | +0.03 | +0.08 | +0.07 | +0.02 | same runs |
| iup_ua, idn_ua, extracted pd | 497.9, 498.2 | 416.2, 430.7 | 424.3, 438.8 | 591.0, 584.3 | same runs |
| CPU seconds | 136 | 136 | 168 | 155 | same runs (GNU time) |

Row pd_quad (+-5% of I, so the loop locks within 90 +- 4.5 degrees) is met at the four corners. The former bench's
ideal drive read attempt 4's schematic at -0.15 to -0.72% where the real drive reads +4.8 to +9.1%: the XOR answers
fb's CML edges later than ref's CMOS edges. The sink switch's gate is pulled down by a weak xi2n (1.4 um), so the
sink turns off later by as much (doc/failures.md, the detector's mean at quadrature, attempts 4 and 5).

The pd's ports, currents and assumptions (from its former header):

| port | level |
|---|---|
| ref_p, ref_n | CMOS 0/vdd, complementary, 300-312.5 MHz, about 6 fF each |
| fb_p, fb_n | MOS CML, common mode 0.8-1.0 V, 250 mV or more peak-to-peak a side, 300-370 MHz, 7-10 fF |
| en | CMOS on vdd: 0 steers the source's current into vdd and holds the sink's emitter switch off; the bias stays on |
| icp | +-I, I = 0.5 mA (vcc/3 over an rppd, so I*R1 tracks the filter's rppd), compliance 0.4-2.0 V, stress-safe 0.3-2.2 V; 0.23-0.31 pF of its own |
| vdd, vcc, gnd | 1.2 V, 2.5 V |

Mirror ratios: source 10 x Iref, sink master 4 x Iref, sink 5 x master = 20 x Iref (Iref = 50 uA at typical).
With en = 0 the sink's emitters float near gnd, so its Vce reaches icp (2.2 V at most, the npn13G2v limit).

#### Block rows

The requirements that the block pytest used to judge are rows of signoff/grelock.toml, each on its bench's printed
figure, at every corner unless the row says otherwise:

| bench | rows |
|---|---|
| pd_icp | pd_iup_flat, pd_idn_flat (5% max), pd_off (1 uA max), pd_stress (0 V min) |
| pd_quad | pd_quad (imean_pct within +-5%) |
| lpf_ac | lpf_z1m, lpf_z10m (+-15%), lpf_z100m (+-20%), lpf_vmid (1.1-1.3 V) |
| cml2cmos_quiet | c2c_quiet, c2c_squelch (no edge) |
| clkout | clkout_duty_min/max, clkout_low/high, clkout_missing at 4800 and 5000 MHz; the same at 5600 MHz at the fast corner only (the only corner whose oscillator reaches it), each converter driven by the oscillator's buffer from the tank's least swing at the corners; clkout_stress over those three and a fourth at 5000 MHz from a 0.55 V tank, above its largest swing |
| c2c_fb | c2c_fb_duty_min/max, c2c_fb_missing, c2c_fb_stress |
| refrx | refrx_skew, refrx_duty_p, refrx_duty_n, refrx_stress, refok_fall, refok_rise, refok_falls |
| div4 | div4_ratio_fb, div4_ratio_ref, div4_startup, div4_stress |
| vwin | vwin_lo/hi_threshold, vwin_lo/hi_hysteresis, vwin_chatter, vwin_response, vwin_load, vwin_dc, vwin_power, vwin_off_lo/hi, vwin_stress |

The div_range rows stand with the divider chain's own notes. Derived figures (errors as shares, levels as shares of
vdd) are printed by the decks themselves. The stress figures of clkout and c2c_fb check each sg13_lv terminal pair
of every converter (each node against both rails, and each pair of nodes that one device joins).

#### The other block benches at four corners

From the CI run at commit dc5671d (each bench's run.log at the corner).

##### pd_icp

The extracted detector of commit 5eecfcd (`signoff sim signoff/grelock.toml pd_icp --corner C`, 9 to 12 CPU seconds
a corner):

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| iup_flat_pct | 0.7688 | 1.888 | 1.063 | 0.5804 | pd_iup_flat (5 max) |
| idn_flat_pct | 1.337 | 2.354 | 1.527 | 1.152 | pd_idn_flat (5 max) |
| ioff_ua | 0.02691 | 0.1809 | 0.002724 | 0.002787 | pd_off (1 max) |
| stress_margin_v | 0.09833 | 0.1030 | 0.09339 | 0.06 | pd_stress (0 min) |

##### lpf_ac

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| z1m_err_pct | -0.2979 | -4.36 | -5 | 6.28 | lpf_z1m (+-15) |
| z10m_err_pct | -0.3374 | 9.51 | 7.14 | -9.589 | lpf_z10m (+-15) |
| z100m_err_pct | -2.128 | -5.607 | -6.174 | 1.311 | lpf_z100m (+-20) |
| vmid_v | 1.201 | 1.14 | 1.141 | 1.262 | lpf_vmid (1.1-1.3) |

##### cml2cmos_quiet

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| quiet_edges | 0 | 0 | 0 | 0 | c2c_quiet (0) |
| off_edges | 0 | 0 | 0 | 0 | c2c_squelch (0) |

##### clkout

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| duty_min_pct_4800 | 51.86 | 52.5 | 49.7 | 52.69 | clkout_duty_min (45 min) |
| duty_max_pct_4800 | 51.86 | 52.63 | 49.73 | 52.71 | clkout_duty_max (55 max) |
| vlow_pct_4800 | -2.932 | 3.821 | -2.468 | -3.12 | clkout_low (10 max) |
| vhigh_pct_4800 | 104.2 | 95.97 | 98.35 | 104.4 | clkout_high (90 min) |
| missing_cycles_4800 | 0 | 0 | 0 | 0 | clkout_missing (0) |
| duty_min_pct_5000 | 51.78 | 52.88 | 48.89 | 52.63 | clkout_duty_min (45 min) |
| duty_max_pct_5000 | 51.79 | 53 | 48.96 | 52.65 | clkout_duty_max (55 max) |
| vlow_pct_5000 | -2.82 | 7.499 | -1.293 | -3.099 | clkout_low (10 max) |
| vhigh_pct_5000 | 104 | 92.58 | 93.47 | 104.4 | clkout_high (90 min) |
| missing_cycles_5000 | 0 | 0 | 0 | 0 | clkout_missing (0) |
| duty_min_pct_5600 | 51.73 | 51.92 | 36.87 | 52.47 | clkout_duty_min (45 min) |
| duty_max_pct_5600 | 51.75 | 52.68 | 37.43 | 52.49 | clkout_duty_max (55 max) |
| vlow_pct_5600 | -2.165 | 20.25 | 3.045 | -3.05 | clkout_low (10 max) |
| vhigh_pct_5600 | 103 | 78.2 | 65.58 | 104.4 | clkout_high (90 min) |
| missing_cycles_5600 | 0 | 0 | 0 | 0 | clkout_missing (0) |
| mos_stress_v | 1.251 | 1.16 | 1.178 | 1.318 |  |
| vce_max_v | 1.203 | 1.122 | 1.128 | 1.252 |  |
| stress_margin_v | 0.06853 | 0.1595 | 0.1419 | 0.00246 | clkout_stress (0 min) |
| i_vdd_ma | 2.658 | 2.074 | 2.148 | 3.112 |  |

##### c2c_fb

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| duty_pct_min | 52.29 | 51.4 | 52.12 | 51.98 | c2c_fb_duty_min (45 min) |
| duty_pct_max | 53.02 | 52.74 | 53.23 | 52.67 | c2c_fb_duty_max (55 max) |
| missing_cycles | 0 | 0 | 0 | 0 | c2c_fb_missing (0) |
| stress_margin_v | 0.08731 | 0.1537 | 0.131 | 0.02674 | c2c_fb_stress (0 min) |
| cin_ff | 17.4 | 17.7 | 18.12 | 17.15 |  |
| i_vdd_ma | 0.373 | 0.3049 | 0.298 | 0.4597 |  |

##### div4

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| ratio_fb | 4 | 4 | 4 | 4 | div4_ratio_fb (3.99-4.01) |
| ratio_ref | 4 | 4 | 4 | 4 | div4_ratio_ref (3.99-4.01) |
| startup_fail | 0 | 0 | 0 | 0 | div4_startup (0) |
| stress_v | 1.231 | 1.167 | 1.171 | 1.295 | div4_stress (1.32 max) |

#### Run time

Wall seconds a corner in the CI run at commit dc5671d, from the file times of each bench's run folder (the first file
written to the last; eight benches at a time on 8 cores, so an upper bound). The deck benches run one ngspice
thread each and their logs print no CPU time; the osc bench's log gives 4.2 (typ), 3.6 (slow), 4.8 (slow_cold) and
4.8 (fast) CPU minutes, the loop bench's 47.6, 43.8, 63.8 and 55.6; the model bench runs two ngspice at a time.

| bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| refrx | 69 | 47 | 53 | 49 |
| vwin | 23 | 23 | 28 | 35 |
| pd_quad | 32 | 32 | 31 | 29 |
| pd_icp | 2 | 3 | 6 | 4 |
| lpf_ac | 1 | 1 | 1 | 2 |
| cml2cmos_quiet | 12 | 12 | 11 | 12 |
| clkout | 21 | 22 | 29 | 34 |
| c2c_fb | 20 | 14 | 20 | 23 |
| div4 | 10 | 11 | 18 | 16 |
| div_range | 67 | 66 | 82 | 81 |
| release | 237 | 282 | 306 | 313 |
| model | 550 | 569 | 577 | 601 |
| osc | 314 | 257 | 362 | 355 |

### Detector layout (layout/, signoff/pd.toml)

![pd layout](plots/pd_layout.png)

pd is the one drawn block. `make layout` runs layout/pd.tcl in Magic with the kit's device generators (MOS, rppd,
cap_cmim) and the npn13G2v cells from the kit's KLayout PCell (layout/npn.py), writes build/layout/pd.gds (never
committed) and prints the current-density table below. signoff/pd.toml checks the drawing (DRC in the kit's KLayout
deck, LVS by Magic and netgen, extraction with capacitance) and judges row pd_zero_mean on the extracted netlist
over 10 mismatch samples at typ, slow and fast. grelock.toml gives pd its layout, so every grelock bench that holds
pd simulates the extracted detector.

| figure | value | run |
|---|---|---|
| DRC | clean (the kit's KLayout deck; density and antenna rules not run) | `signoff run signoff/pd.toml -j 2` at 41d75f4 |
| LVS | matched | `signoff run signoff/pd.toml -j 2` at 41d75f4 |
| area | 30717 um2 (360.1 x 85.3 um, the GDS's bounding box) | `signoff run signoff/pd.toml -j 2` at 41d75f4 |
| wiring capacitance | 1664 fF (capacitance only) | `signoff run signoff/pd.toml -j 2` at 41d75f4 |
| pd_zero_mean (10 mismatch samples at typ) | -9.32 to +6.57% of I, sigma 5.0, 4 outside +-5%: not met (pending) | `signoff run signoff/pd.toml -j 2` at 41d75f4 |
| the same samples on the schematic | -1.21 to +6.00% of I, sigma 2.1, 2 outside +-5% | `signoff sim signoff/pd.toml pd_quad --corner typ --schematic` at 293782d |
| planted fault ln_not_joined | caught by lvs | `signoff run signoff/pd.toml -j 2` at 41d75f4 |
| static sink ratio, (iup + idn)/(2 iup) - 1 | -0.48% with capacitance extracted, -1.34% with resistance too (iup 501.7 and 499.2 uA, idn 496.9 and 485.9 uA) | `make layout-rc` at 5eecfcd, typ |
| fb_p coupling (extracted) | 19.05 fF in all: fb_n 6.20, a 1.23, b 1.36, t2 0.34, t1 0.18, nb 0.12 | `signoff extract signoff/pd.toml pd` at 9266c36 |
| fb_n coupling (extracted) | 19.12 fF in all: fb_p 6.20, b 1.35, a 1.22, t1 0.32, t2 0.18, nb under 0.1 | same |

The weakest wire and cut site of each net that carries over 0.2 mA, as layout/pd.tcl records them with their mean
current at the fast corner (I = 0.6 mA), against the SG13G2 Process Specification, section 2.15 Maximum Current
Densities, with a margin of 1.5 (`make layout` at 5eecfcd; every row within its limit):

| net | current | weakest wire | weakest cut site |
|---|---|---|---|
| icp | 1.2 mA (sink), 0.6 mA (steering, output) | Metal3 1.2 um at 1.2 mA (limit 1.6) | one Via2 at 0.15 mA (tgn strip) |
| es, es2 | 1.2 mA | Metal2 0.4 um at 0.24 mA (a resistor's drop); Metal3 1.8 um at 1.2 mA | one Via2 at 0.24 mA (limit 0.267) |
| er, er2, vq | 0.24 mA | Metal3 0.4 um at 0.24 mA | one Via2 at 0.24 mA |
| so, so2 | 0.6 mA | Metal3 0.6 um at 0.6 mA (limit 0.8) | one Via2 at 0.2 mA (a dump strip) |
| vbr, hc | 0.27 mA | Metal2 0.4 um | two or four cuts |
| tc | 0.36 mA | Metal2 0.3 um at 0.36 mA (limit 0.4) | one Via1 at 0.18 mA (a jog at each end of xnt's strap) |
| vdd | 0.7 mA | Metal3 0.6 um at 0.6 mA | one Via2 at 0.2 mA (a dump strip) |
| gnd, vcc | 2.6, 1.4 mA | straps of Metal1 to Metal4, 3 um | arrays of hundreds of cuts |

| part | drawn as |
|---|---|
| floorplan | pd_xor (left: the XOR, its CMOS conversion, the enable gates, the en level shifter and ln's driver) and pd_stage (right: the bias and its loop, the source, the steering switches, the sink master and the sink), joined by five nets (g, ln, lb, l, pg) and the rails; one set of drawing helpers for both (layout/pd_lib.tcl) |
| XOR quad | xm1 xm2 xsw1 xsw2 xm3 xm4, the right half mirrored with its jogs, so the mirror swaps fb_p and fb_n (and ref_p, ref_n and t1, t2); a gnd shield on Metal3 beside each outer gate tap; the tail's strap jogs at both ends |
| ref and fb lines | pairs of equal length with a grounded track on each side |
| mirror array | xpd, xpo, xpq with their source resistors as 15 groups of four 10 um, 1 um fingers, interdigitated O O Q O O Q O D O Q O O Q O O (O source, Q sink master, D reference), each group over its own 1 x 4 um rppd |
| sink | one row of 26 npn13G2v cells of Nx = 1: a dummy, ten sink units, the master's four, ten sink units, a dummy, so the master sits at the sink's centroid; each cell's substrate ring contacted, tie rows along both sides of the row (the upper one between the npn and steering rows) |
| emitter network | each unit's emitter drop alike; es on Metal3 to Metal5 under the whole row, er on Metal3 and Metal4 under the master; the emitter resistors as six equal segments, the master's over the replica; the switch and replica lines on Metal3 to Metal5, each with its own return strip to the gnd strap (the replica's a fifth as wide, as long, and landing beside the switch's) |
| icp | the sink's collector line 1.2 um on Metal3, shielded by gnd lines beside it and a gnd strip on Metal4 above along the steering row; out at the right edge |
| caps | the 2 pF on pg over the bias; the 1 pF on vq and the 1 pF on vbr beside the sink's helper |
| rings | a substrate ring round each half; every MOS in its own kit ring, the switches', xtgn's and xmhc's tied to gnd (not xmn3 and xmn4); n-well ties as the source buses |
| ports | ref_p, ref_n, fb_p, fb_n, en on the left edge (Metal2), icp on the right edge (Metal3), gnd (Metal4, y 0 to 3 um), vdd (Metal4, y 3.5 to 6.5 um), vcc (Metal4, along the top) |

### Spurs (benches/spur.py)

The spur bench trims the band as the logic's search does (successive approximation on the four band bits at vmid,
five short oscillator runs), takes the lock voltage on that band from settled sections and the local Kvco from a
settled step of +-50 mV there (the model's method and step, checked against a run at half the step), and vctrl's
load from the oscillator's port capacitance. It then runs refrx (from the reference's 200 Ohm CMOS driver), pd and
lpf on transistors in lock with a behavioural oscillator of that gain (its phase integrated, divided by 16, the
feedback at the divider's CML level with 0.25 ns switching edges through the last divider's 6.25 kOhm loads into the
route and the feedback converter), C1, icp and vctrl preset at the lock voltage. After 120 ns it records vctrl over 16 reference periods, resamples them
uniformly (256 samples a period, rectangular window: fref and 2fref fall on bins, no leakage), removes the mean and a
drift fitted to the period means, and converts each tone of amplitude Vm at fm into narrowband FM sidebands,
20 log10(Kvco Vm / (2 fm)) dBc. tests/test_spur.py checks that measurement on synthetic records.

CI run at b8102f8 (grelock with the drawn detector's extraction; each corner at its own reference):

| figure | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|
| spur2_dbc | -50.84 | -55.16 | -53.00 | -48.16 | spur_2fref (at most -40) |
| spur1_dbc | -81.61 | -81.64 | -81.72 | -72.88 | spur_fref (at most -45, stretch) |
| vm_2fref_uv | 26491 | 15765 | 20640 | 38838 |  |
| kvco_mhz_per_v | 132.75 | 138.36 | 135.52 | 120.72 |  |
| lock_band | 8 | 13 | 13 | 2 |  |
| v_lock_v | 1.3096 | 1.3338 | 1.3206 | 1.4277 |  |
| static_phase_deg | -5.05 | -1.23 | +5.52 | -4.44 |  |
| cpu_min | 4.98 | 4.75 | 5.09 | 4.83 |  |

The bench's budget is 3 core-minutes a corner; with the schematic detector the bench took 2.1 to 2.4 (its runs at
commit 64564f4).

With the filter of b739c1a, the model's method and the drivers above (schematic detector, `signoff sim
signoff/grelock.toml spur --corner C` at commit c2c250a): spur2_dbc -46.12 at typ and -45.18 at fast, spur1_dbc
-72.26 and -87.31, Kvco 133.4 and 105.7 MHz/V, band_step_err_pct 0.026 and 0.023, 2.4 and 2.6 CPU minutes. Slow
and slow_cold were not run again.

### Release: dividers with reset, retime, hold switches

#### retime

| port | dir | level | function |
|---|---|---|---|
| ref_p | in | CMOS | wired to refrx's ref_e, two inverter stages ahead of the detector's ref_p: the release waits for its rise |
| pd_en_req, hold_req, fb_rst_req | in | CMOS | the logic's requests |
| pd_en, hold, fb_rst | out | CMOS | to pd's en, lpf's hold and the four dividers' rst |
| vdd, gnd | supply | 1.2 V, 0 | |

Three set-dominant flops share one clock buffer: a stop request (pd_en_req low, hold_req high, fb_rst_req high) sets
its flop at once, through one NMOS that pulls the master node low and one PMOS that pulls the output high; its release
is sampled by the master while the clock input is low and passed by the slave on its rise. No node is left floating:
the master and the slave node are each held by an always-on weak inverter that the transmission gates overpower, and
the clock's complement passes an always-on transmission gate so that both phases cross together. 64 MOS; static
current is leakage only. Every lv device of retime stays within 1.32 V over the release bench's eight runs
(release_stress; least margin 10.5 mV at fast, at the first output inverter of pd_en, and 68 to 119 mV at the other
corners; `signoff sim signoff/grelock.toml release --corner C`, commit ab4e7dd).

#### div2_hbt and div2_cml reset

| block | port | level | reset state |
|---|---|---|---|
| div2_hbt | rst | CMOS 0/vdd (drives 4 um of lv gate) | master mp low (sunk through 2.2 kOhm and a cascoded switch), so the slave holds out_p low at full swing (0.33 V below out_n at slow) |
| div2_cml | rst | CMOS 0/vdd | master mp high (mn sunk by a 0.6 um x s switch), so the slave holds out_p low at full swing; ckp pulled to about nb - 0.16 V (43 kOhm/s to gnd) and ckn to about nb + 0.16 V (60 kOhm/s to vdd), so the coupling capacitors charge to the running centre |

Each stage toggles on its input's falling edge (in_p falling through in_n), so from reset its output rises at the
first input fall after release. The core crosses the last stage's outputs: the detector's fb_p then first rises
fifteen oscillator cycles after the first oscillator fall that follows the release (count 15 of 16).
In reset each stage's input sits at in_n high by about 0.3 V, as in running, and its output holds the logic state
that the next stage's input expects, so every stage sees a clean first edge and the count does not move with the
oscillator's phase.

| block | current in reset, beyond its running current | note |
|---|---|---|
| div2_hbt | about 1 mA (master sink) from vcc | only while rst is high |
| div2_hbt | 25 uA from vcc always | the cascode gates' divider at vcc/2 |
| div2_cml | about 0.3 mA x s (master sink) and 10 uA x s (clock input pulls) from vdd | only while rst is high |
| lpf | 0.5 mA (shifter) + 0.1 mA (vmid divider) from vcc | only while hold is high |

#### lpf hold switches

hold drives a 20 um hv NMOS against a 5 kOhm pull-up (hb), then an hv inverter (hh) on the two 10 um hold switches,
and a second inverter (hd) on the vmid divider's 100 um top switch, so the large gate no longer loads hb.

#### div2_hbt latch swing (design review DR-10)

The latch collectors swung up to 0.645 V at fast against 0.42 V planned: the clock pairs' common emitter follows the
larger clock base, a full-wave rectified clock, and its ripple charges the tail transistor's capacitance, adding a
current that peaks twice a clock cycle. The tail is now Nx = 2 (a third of the capacitance) fed 1:2 from a reference
at the same current density (so the mirror ratio does not move with temperature), with 660 Ohm loads.

#### Results

div_range: runs of commit 2cb9cfc (`signoff sim signoff/grelock.toml BENCH --corner C --out build/...`, two at a
time, one core each), about 1.2 CPU minutes a corner. release: `signoff sim signoff/grelock.toml release --corner
typ,slow,slow_cold,fast -j 3` on the tree of commit 7e63077, 4.5 (typ, fast) to 5.8 (slow_cold) CPU minutes a
corner (eight 12 ns runs).

##### release (benches/release.sp): refrx from a CMOS driver (200 Ohm, 100 ps edges), the chain at 16 x fref through the oscillator's followers (35 Ohm) at eight phases, 0.25 V a side

The bench holds refrx and the reference div4 as in the core, clocks the retime flop on ref_e, and measures the
first feedback rise after the release against the ref_p rise at the detector's reference input.

| figure | unit | typ (306.25 MHz) | slow (312.5) | slow_cold (312.5) | fast (300) | row |
|---|---|---|---|---|---|---|
| first feedback rise, least | deg | 81.3 | 92.0 | 96.0 | 63.4 | |
| first feedback rise, most | deg | 102.5 | 113.1 | 117.4 | 84.5 | |
| release_error_deg | deg | 12.5 | 23.1 | 27.4 | 26.6 | release_phase, 30 at most: met |
| release_spread_ns (pd_en, hold, fb_rst) | ns | 0.023 | 0.030 | 0.027 | 0.018 | release_spread, 1 at most: met |
| hold_open_ns | ns | 0.225 | 0.250 | 0.227 | 0.197 | hold_open, 1 at most: met |

The table is from the former drive (an ideal 80 ps ref_in and an ideal oscillator). With the drivers above the
bench at typ reads release_error_deg 10.64 (`signoff sim signoff/grelock.toml release --corner typ`, tree of
921f7d1); the other rows did not move.

Over the eight phases the first feedback rise spans one oscillator cycle (21.0 to 21.4 degrees) at every corner: the
count is fixed. The means move with the corner (fast 74, typ 92, slow 103, slow_cold 107 degrees): the release path
and the chain's first edges are slower at slow; ref_e's lead on ref_p (46 ps at fast, 84 at slow) takes back part of
that. The eight phases sample the cycle in steps of about 3 degrees: over every oscillator phase the first rise spans
about one step more than the printed least to most, that step shared between the two ends. The bench sets gmin to
1e-11 S so that div2_hbt's operating point converges at slow, and starts refrx's nodes at their low-reference state
(.nodeset), without which the operating point failed at slow (doc/failures.md, the fixed-phase release).

##### div_range (benches/div_range.sp): 200 mV a side at 4.0 and 5.9 GHz

| figure | unit | typ | slow | slow_cold | fast | row |
|---|---|---|---|---|---|---|
| ratio_4g0 | | 15.997 | 15.997 | 15.999 | 15.997 | div_ratio_4g0, 15.9 to 16.1 |
| ratio_5g9 | | 15.997 | 16.001 | 15.997 | 15.996 | div_ratio_5g9, 15.9 to 16.1 |
| swing_fb_mv_5g9 | mV | 382.5 | 280.6 | 349.4 | 468.5 | div_swing_fb, 250 at least |
| swing_hbt_mv_5g9 | mV | 308.7 | 288.4 | 279.9 | 325.2 | div_swing_hbt, 250 at least |
| hbt_latch_swing_v | V | 0.416 | 0.390 | 0.378 | 0.441 | hbt_latch_swing, 0.45 at most |
| hbt_vbc_max_v | V | 0.387 | 0.358 | 0.341 | 0.412 | hbt_latch_vbc, 0.45 at most |
| hbt_vce_max_v | V | 1.214 | 1.120 | 1.238 | 1.296 | div_stress_vce, 1.6 at most |
| hbt_vcs_max_v | V | 2.460 | 2.339 | 2.345 | 2.580 | div_stress_vcs, 2.625 at most |
| mos_vmax_v | V | 1.205 | 1.140 | 1.145 | 1.267 | div_stress_mos, 1.32 at most |
| i_vcc_ma_5g9 (div2_hbt) | mA | 2.02 | 1.76 | 1.56 | 2.33 | |
| i_vdd_ma_5g9 (three div2_cml) | mA | 0.97 | 0.75 | 0.78 | 1.22 | |

The feedback swing is lower than before the reset change (461 mV at typ, 322 at slow): the long resistors of the
clock input pulls load the clock nodes.

Before the latch change (1f77de3) the latch swing was 0.558 V at typ and 0.641 V at fast, base-collector 0.529 and
0.599 V. div2_hbt now draws 2.02 mA at typ (5.0 mW; 1.91 mA before: the reference runs at half a tail, and the
cascode gates' divider takes 25 uA).

#### Figures from the former file headers

These stood in the headers of div2_hbt, div2_cml and lpf before the headers were cut to their title lines. They were
measured on the blocks before this change (commit 2492fc0); the rows marked "stale" predate the latch change and need
a rerun before they enter the datasheet.

| block | quantity | value | source |
|---|---|---|---|
| div2_hbt | input | oscillator followers, common mode 1.3 to 1.9 V, 200 mV a side or more, AC-coupled | design |
| div2_hbt | input capacitance | 18.5 fF a side, 2 to 6 GHz, typ | AC run |
| div2_hbt | output common mode | 0.89 to 0.98 V over the corners (stale) | div_range |
| div2_hbt | free-running with no input | 7.2 (slow) to 10.6 GHz (fast) at the output; 100 mV a side at 4.0 GHz takes it over (stale) | design runs |
| div2_cml | input | MOS CML, any common mode 0.6 to 1.2 V, 150 mV a side or more, AC-coupled | design |
| div2_cml | input capacitance | 20 fF a side at s = 1, 12 fF at s = 0.4, typ | AC run |
| div2_cml | current | about 0.6 mA x s from vdd at typ (the chain 1 + 0.5 + 0.4: about 1.1 mA) | design |
| div2_cml | output at the chain's end | common mode 0.815 to 0.93 V, 0.32 to 0.64 V a side over the corners | div_range |
| lpf | vmid | 0.48 vcc: 1.20 V at typ, 1.14 V slow, 1.26 V fast | design |

### Circuit notes of the converters, div4, the detector and the benches

#### blocks/cml2cmos.spice: CML to CMOS converter

You use the converter twice: at s = 1 after the oscillator's buffer (clk_out) and at s = 0.25 after the
feedback divider.

| port | direction | level | notes |
|---|---|---|---|
| in_p, in_n | in | differential, AC-coupled, any common mode 0.6-1.2 V | clk_out use: >= 150 mV peak a side, 4.8-5.6 GHz; feedback use: >= 125 mV peak a side (250 mV pp), 250-370 MHz |
| en | in | CMOS | 1 = run; 0 = out held low and HBT bias off |
| out | out | CMOS 0/vdd | in phase with in_p - in_n |
| vdd, gnd | supply | 1.2 V, ground | gnd is the substrate, the npn bn and the NMOS bulks |

| stage | what it does |
|---|---|
| input | each side couples through a MIM onto the base of an npn13G2 common-emitter stage on vdd (pseudo-differential, emitters to gnd), biased by a 1:1 mirror from a diode-connected npn reference |
| why HBTs | an sg13_lv inverter biased at vdd/2 has a small-signal gain near 1 at 5-6 GHz at the slow corners; the HBT stage limits 150 mV into about 0.9 V pp a side |
| stage 2 | each collector couples through a second MIM onto an inverter |
| stage 3 | one more inverter a side; a cross-coupled inverter pair ties a3p and a3n, so both chains switch together |
| stage 4 and driver | out is taken from a3n through a fourth inverter (a4) and the output driver; a3p carries a MIM dummy for the fourth inverter's gate |
| duty-cycle loop | the stage-2 inputs are biased from a4 (three inversions after g2n) through a large rppd; with the second MIM this low-passes a4, so the stage-2 bias sits at vdd x (1 - duty of a4) and pulls the duty of stages 2-4 toward 50% at every corner (without it the threshold shifts of stage 3 and the cross pair gave 42% at slow_cold); the driver's own skew is outside the loop, its P:N sets the residual |
| filtered rail | stages 2 and 3 and the cross pair run from vi, 15 Ohm / s and 5 pF x s from vdd, about 20 mV below it: a gate edge's kick through a stage's own Cgd (60 mV at the fast corner with the buffer's full swing) then peaks under vdd + 60 mV; stage 4 and the driver stay on vdd, so clk_out keeps its levels at the slow corners |
| neutralisation | MIMs of about the Cgd they cancel couple the antiphase signal onto the nodes a gate edge kicks: a2p to a3n, a2n to a3p (stage 3), a3p to a4 (stage 4), a3n to out (driver, partly: a3n leads a4 by one stage); this holds the overshoot within the device limits at the fast corner |
| en = 0 | enb turns the reference's PMOS switch off (every HBT current stops), g2p is pulled to vdd and g2n to gnd: a2p = 0, a2n = 1, a3p = 1, a3n = 0, a4 = 1, out low, no inverter at its threshold (design review DR-7); the bias resistor from a4 to g2n carries vdd / 20 kOhm at s = 1 |

| quantity | scales with s as | notes |
|---|---|---|
| widths, MIMs, currents | s | |
| load resistors | 1/s | |
| rail resistor and MIM | 1/s and s | 15 Ohm and 5 pF at s = 1, 60 Ohm and 1.25 pF at s = 0.25 |
| duty-loop resistor | 1/s^2 | 20 kOhm at s = 1, 320 kOhm at s = 0.25; with the second MIM a 2.4-9.6 ns low-pass, its corner 20x below 250 MHz |
| channel length of the chain | s^-0.8 | 0.13 um at s = 1, 0.39 um at s = 0.25: 370 MHz needs no fast edges, and slower edges kick less |
| driver P:N | s^0.31 | 2.45 at s = 1 for 50 fF, 1.6 at s = 0.25 for 15 fF |
| first MIM | sqrt(s) | 80 fF at s = 1, 40 fF at s = 0.25 (the feedback use's input capacitance) |
| bias reference current | (vdd - Vbe) / (1.2 kOhm / s) | about 0.2-0.3 mA at s = 1, mirrored 1:1 into each npn |

| figure (hand runs at typ) | s = 1 | s = 0.25 |
|---|---|---|
| vdd current running | about 2.6 mA at 5.0 GHz into 50 fF (about 0.55 mA of it static in the npn stage and reference) | about 0.36 mA at 300 MHz |
| vdd current with en = 0 | about 60 uA | about 4 uA |

The en = 0 current is vdd across the duty-loop resistor to g2n; the HBT bias itself is off.

| item | value |
|---|---|
| levels | out 0/vdd; HBT collectors 0.15 V to vdd; every node between gnd and vdd except the overshoot of fast edges (the benches check each device's terminal pairs) |
| devices per instance | 21 sg13_lv MOS, 3 npn13G2, 8 rppd, 9 cap_cmim |
| stress | npn Vce <= vdd (limit 1.6 V); MOS terminal pairs <= 1.32 V by the neutralisation |
| wire loads | internal routes as cw_* at 0.2 fF/um (lengths beside each); the route from the source block to the input pins is in grelock_core |
| MIM | no substrate parasitic (kit model) |
| layout | undrawn; at s = 0.25 the neutralisation MIMs are 0.25-0.5 fF (0.4-0.58 um square), below the kit's MIM minimum: a drawn feedback converter needs them as metal finger capacitors |

#### blocks/div4.spice: CMOS divide-by-4

| port | direction | level | notes |
|---|---|---|---|
| in | in | CMOS 0/vdd | up to 370 MHz (feedback) or 312.5 MHz (reference); drives the clocked gates of both flops directly: about 1.3 um of gate width and 2 fF of wire, about 4 fF in all |
| q0, q1 | out | CMOS 0/vdd | squares at in/4; q1 lags q0 by one input period (90 degrees), a 2-bit Gray phase |
| vdd, gnd | supply | 1.2 V, ground | |

| item | value |
|---|---|
| structure | two nine-transistor TSPC positive-edge flip-flops in a twisted ring, both clocked straight from in (TSPC needs one phase only, no local clock buffer) |
| sequence | flop 0 reads q0 and gives a, flop 1 reads a and gives b; q1 = not a, q0 = not b; at each rising edge a takes b and b takes not a: (a b) steps 11, 10, 00, 01, 11 |
| start-up | all four states of two flops lie on this cycle and every internal node is rewritten within one input period, so from any power-up state it divides from the first edges on (the div4 bench starts copies from eight power-up states) |
| dynamic storage | every node is refreshed each input half period while the clock runs; hand runs divide from 25 MHz at the slow corner (105 C) up to 600 MHz at both slow corners |
| clock stopped low | the output nodes float but hold: they drift about 30 mV in 5 us at the slow corner, so q0 and q1 stay put |
| output dip | a TSPC output node dips at a rising edge when it stays high (its stage-3 pull-down conducts until stage 2 has discharged y): about 0.4 V at the fast corner on a and b (0.47 V with 25 ps clock edges); the output inverters (threshold near vdd/2) pass under 10 mV of it to q0 and q1 |
| vdd current at typ | about 14 uA at 370 MHz, 12 uA at 312.5 MHz, with 10 fF and wire on each output (div4 bench and hand runs) |
| size | 22 MOS (40 with static flip-flops): the whole-loop bench's time goes with the MOS count |
| assumptions | logic inputs about 10 fF each (outside, in the bench); routes to the logic about 50 um (cw_q0, cw_q1); other wires at 0.2 fF/um; the clock source gives edges of 25 to 100 ps |

The TSPC flip-flop (div4_tspc), inverting: qb takes not d at the rising edge of ck.

| stage | while ck is low | while ck is high |
|---|---|---|
| 1 (p-latch) | x = not d | holds x |
| 2 | precharges y | pulls y to not x at the rise |
| 3 | qb floats | drives qb = not y |

The clock is slow for these devices (1.35 ns half period at 370 MHz), so the clocked devices are at or near
minimum: small clocked gates kick the floating nodes least. Each node that floats carries a small MIM: at the fast
corner (vdd 1.26 V) the clock and data edges' charge injection would otherwise throw it 0.07 to 0.2 V past a rail
(stress limit 1.32 V).

#### blocks/pd.spice: phase detector and current stage

The header was a title already. The longer reasons moved out of the file:

| item | reason |
|---|---|
| divider and Rset | three equal rppd units of 50 kOhm (17 uA) give v0 = vcc/3 by ratio; Rset is one unit three wide (16.7 kOhm), so Iref = 50 uA at typ and tracks the filter's R1 (same rppd) |
| reference loop | an hv PMOS pair (inputs near 0.8 V) with an hv NMOS mirror load and a 25 kOhm tail (about 20 uA) holds the reference PMOS's drain s at v0 by driving the mirror rail pg; s is on the diode side, so s high gives less current in xmi1, pg rises and s falls |
| pg bypass | 2 pF from pg to vcc: the reference loop's dominant pole, and it holds the mirror gates against icp kicks |
| source | 10 x Iref = 0.5 mA, wide to keep 0.3 V of headroom at icp 2.0 V and vcc 2.375 V; the 10:1 ratio is set by the degeneration resistors too |
| output switch | the source runs always (its gate rail pg undisturbed); en steers its current into icp through a transmission gate, or away through the dump switch; the PMOS (gate at gnd when enabled, 2 V of drive near icp 2 V) carries the top of the range, the NMOS (gate ln, about 1.7 V) the bottom, and together they cost the source under 40 mV of headroom |
| sink master | 4 x Iref = 0.2 mA into four npn13G2v of Nx = 1, the unit of the twenty sink devices (ratio 1:5 by identical units: the kit spreads an HBT's area per device, whatever its Nx); emitter rppd and an always-on replica of the sink switch match the sink's emitter drop |
| base-current helper | an npn follower at 200 uA (xrh 4 kOhm) keeps vbr within about 1 mV while the sink switches (5 uA of base current) and stiff against the icp ripple; an hv NMOS cascode (gate at vcc) keeps its collector-emitter voltage under about 2 V, also when en = 0 pulls vbr to gnd |
| master loop | the loop vbr, master, vq, helper, vbr has its dominant pole at vq (1 pF); 1 pF on vbr holds it while the sink switches (each turn-off of the sink lifted vbr 50 to 90 mV without it) |
| sink | 5 x the master, twenty npn13G2v of Nx = 1 (npn13G2v, since icp to emitter reaches 2.1 V), 1 mA when the switch is on; the emitter switch is 20 fingers of the replica's 0.8 um finger |
| XOR | a tail of 6 x 50 uA = 300 uA (the XOR and its conversion at twice the first current, so their timing spreads less); ref_p selects pair 1 (fb_p to a, fb_n to b), ref_n pair 2 (fb_p to b, fb_n to a); a carries the tail when ref equals fb (XOR low), b when they differ (XOR high) |
| comparator | a current-mirror comparator: a pulls o up, b pulls o down through an NMOS mirror; a NAND and an inverter give g = o and en (high when the XOR is low and en is 1: sink on) |
| xi2n weak | the 1.4 um pull-down of the switch's gate delays the sink's turn-off by as much as the XOR answers fb's CML edges later than ref's CMOS edges, so the mean current at quadrature on the real drive is near zero (+1.1 to -1.0% of I over the four corners, extracted) |
| bias on with en = 0 | the stage is ready within a few ns of en rising; an earlier version pulled pg to vcc when disabled, and pg then took about 40 ns to come back through the amplifier and its 2 pF, so the loop ran open that long after each release of hold |
| en = 0 | the source's current is steered into vdd and the sink's emitter switch is held off: icp carries leakage only |
| level shifter | cross-coupled hv PMOS over hv NMOS pull-downs, no static current, a few ns; the pull-downs are 5x the PMOS so they win at vdd 1.14 V. The latch runs from vls, 0.1 V below vcc (2.5 kOhm from vcc, 40 uA of bleed, 300 fF), so the node that rests high (lb disabled, l enabled) has 0.1 V beside the 2.625 V substrate limit: run from vcc itself, en's edge through the pull-down's gate lifted lb 14 mV above vcc at the enable, past the limit at the fast corner (the loop bench at fast) |
| ln switch | ln, the transmission gate's NMOS gate, is passed from lr (an hv NMOS diode from vcc with 200 kOhm of bleed, about 1.55 V at fast) by a 16 um PMOS on lb while enabled (1.3 V 5 ns after the enable), enough to pass icp up to 1 V. Driven at vcc it rose 0.12 to 0.15 V above vcc by the gate's coupling of the icp ripple; a follower from l lifted l 12 mV above vcc through its gate-source capacitance as ln rose. ln at vls instead would turn the NMOS switch fully on and join so2's capacitance to icp (the detector's capacitance at icp 0.97 pF against 0.42, peaking 1.83 dB at typ against 1.57) |
| dump switch | a PMOS with its gate on l: the source's 0.5 mA goes into vdd while disabled, so the source stays in saturation and its drain so2 rests near 1.2 V, where icp sits at the release of hold: enabling moves no node of the source (dumped to gnd, so2 swung 1.2 V at enable and its coupling into pg cost 4% for 30 ns); the vdd rail's own loads (the dividers, about 1.4 mA) take the 0.5 mA |
| wire loads | none in the schematic since the detector is drawn: its extraction gives them (pd.toml) |

#### benches/cml2cmos_quiet.sp: converter quiet with en low (design review DR-7)

The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the cml2cmos and vco_buf cells. Both
converters run at s = 1 (clk_out) into 50 fF; s only scales sizes, the squelch is the same.

| case | stimulus | expected |
|---|---|---|
| A | the oscillator's buffer (vco_buf) with its inputs at the tank's centre tap through 200 Ohm, no signal, en low for 20 ns from power-up at the DC point; own supply source | out stays low |
| B | vco_buf driven at 5 GHz with the corners' least tank swing (0.312 V a side) through 200 Ohm, as in the clkout bench; en high until 10 ns (bias settles in about 3 ns), then low | out toggles while en is high, then goes low and stays low |

| figure | meaning |
|---|---|
| quiet_edges | case A: out crossings of vdd/2 over the run, 0 expected |
| quiet_vmax_v | case A: highest out level |
| i_off_ua | case A: supply current over 10-20 ns with en low; about 60 uA at s = 1 goes through the duty loop's resistor xf2n from a4 (high) to the held gate g2n, the rest is leakage |
| on_edges | case B: crossings over 5-10 ns, above 0 shows it ran |
| off_edges | case B: crossings over 12-20 ns, 0 expected |
| off_vmax_v | case B: highest out level over 12-20 ns |

#### benches/div4.sp: divide-by-4 bench

The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the div4 cell. The feedback div4 runs at
370 MHz on its own supply, the reference div4 at 312.5 MHz; inputs are CMOS squares with 60 ps edges; each output
carries 10 fF. Eight more copies at 370 MHz start from power-up states of the flops' nodes a, b and the internal
nodes x, y:

| copies | a, b | x, y |
|---|---|---|
| s0-s3 | the four logic states (0 or 1.1 V) | low |
| s4-s7 | near the threshold (0.45 or 0.75 V) | high (1.1 V) |

| figure | meaning | expected |
|---|---|---|
| ratio_fb, ratio_ref | mean q0 period over input period, after q0's second rise | 4 |
| quad_fb_deg, quad_ref_deg | q1 behind q0 | 90 |
| duty_q0_pct | q0 duty, feedback div4 | |
| startup_fail | copies of 8 that do not show a q0 period of 4 input periods with q1 one input period behind, from their second rise, within 13 input periods of the start | 0 |
| i_vdd_ua | feedback div4 at 370 MHz, mean over two output periods | |
| stress_v | largest node excursion above gnd or below vdd over the feedback div4's nodes (every MOS terminal is on a rail or one of them) | <= 1.32 |
| glitch_v | largest departure of the feedback q0/q1 from its rail inside a steady span (0.5 input period after an edge to 0.3 before the next): the TSPC dip at the outputs | |

#### benches/lpf_ac.sp: loop filter impedance and hold (design review DR-1)

The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the lpf cell.

| step | what runs | figures |
|---|---|---|
| 1 AC, hold = 0 | 1 A into icp; \|Z\| = \|v(icp)\| at 1, 10, 100 MHz beside two ideal networks | z1m_ohm, z10m_ohm, z100m_ohm; the same with _ideal and _plan; z1m_err_pct, z10m_err_pct, z100m_err_pct (drawn against ideal) |
| 2 leakage, hold = 0 | icp (and, at DC, c1t and vctrl) swept 0.3-2.2 V through 1 Ohm | ileak_na (worst current) |
| 3 hold | c1t starts at 2.0 V (vctrl follows it through R3); hold rises at 50 ns | vmid_v, vc1_v, vctrl_v at 3 us; hold_c1_ns, hold_vctrl_ns (last time more than 10 mV from vmid, from the hold edge); i_vcc_hold_ua |

| network | R1 | C1 | C2 | R3 | C3 |
|---|---|---|---|---|---|
| ideal (the drawn values) | 3.24k | 27.3p | 0.35p | 2.0k | 0.16p |
| plan | 3.0k | 34p | 1.0p | 2.0k | 0.6p |

The pd and the oscillator add the rest of the design's C2 and C3 in the loop; the design's C3 includes the
oscillator's vctrl load. The 1 GOhm bias path to 1.2 V sets the operating point and has no effect on \|Z\|.

#### benches/pd_icp.sp: current-stage compliance (design review DR-3)

The sign-off tool supplies the kit models, .param vdd/vcc, .temp and the pd cell. icp is an ideal source swept
0.3-2.2 V; fb sits at a common mode of 1.0 V (the XOR's tightest headroom), 250 mV pp a side.

| sweep | inputs | current |
|---|---|---|
| 1 | XOR high (ref_p = vdd, fb_p low), en = 1 | +I, out of icp |
| 2 | XOR low (fb_p high), en = 1 | -I, into icp, printed as a positive magnitude |
| 3 | en = 0 | leakage |

| figure | meaning |
|---|---|
| iup_ua_*, idn_ua_* | +I and -I at icp 0.4, 1.2 and 2.0 V |
| iup_err_pct, idn_err_pct | worst deviation over 0.4-2.0 V from 500 uA, the design value; by design I scales with vcc/R(rppd), so at the slow and fast corners this includes the intended I x R1 tracking |
| iup_flat_pct, idn_flat_pct | worst deviation over 0.4-2.0 V from the corner's own value at icp = 1.2 V (compliance) |
| ioff_ua | worst \|icp\| with en = 0 |
| i_vcc_ma, i_vdd_ma, power_mw | static supply currents at icp 1.2 V, mean of XOR high and low: the value at quadrature |
| npn_vce_margin_v, lv_margin_v | least margin of the npn13G2v Vce (<= 2.2 V) and the sg13_lv terminal differences (<= 1.32 V) |
| stress_margin_v | least of the device margins over the three sweeps, sg13_hv (<= 3.6 V) included |
| junction_margin_v | 2.625 V less the highest node against gnd: vcc sets it, every hv PMOS n-well sits at vcc |
| table lines `# icp_v +I_ua -I_ua` | the two sweeps point by point |

With en = 0 the sink's emitter rests at gnd, so its Vce equals icp: 2.2 V at the sweep's end, on the npn13G2v
limit (allowed, <= 2.2 V), so stress_margin_v reads 0.

#### benches/osc.py: oscillator bench

A command bench of the sign-off tool; the cells are the vco, its coil and lpf, which drives vctrl.

| item | setting |
|---|---|
| sweep | one transient a band code 0..15 on b0..b3 (the logic's outputs, 1 kOhm), en = 1, ideal supplies at the corner's vdd and vcc |
| loads | out_p/out_n 40 fF a side (div2_hbt input plus wire); buf_p/buf_n 30 fF a side (cml2cmos input) |
| vctrl | from lpf (hold low), its icp stepped through flat sections at 0.3, 0.7, 1.2, 1.7, 2.2 V: the first 3 ns, the rest 2 ns (0.2 ns ramp, then flat) |
| frequency | mean over the last 5 full cycles before a section's end, from the zero crossings of out_p - out_n (linear interpolation) |
| start | a 1 mA, 60 ps current kick into out_p |
| lock band | the band whose frequency at vctrl 1.2 V lies nearest 4.9 GHz |
| en low | operating points with en = 0 in bands 0 and 15 at vctrl 0.3 and 2.2 V |
| enable | en rising at 1 ns in band 15 (every bank switch open) at vctrl 1.2 V, the tank kicked 1 ns after, 10 ns |
| pushing | lock band at vctrl 1.2 V, at vcc and at vcc + 25 mV, each from its own operating point, frequency over 4-8 ns; then a 5 mV, 20 MHz tone on vcc: its crossing times over one tone period (4-54 ns), less those of the run at vcc, are fitted with an offset, a line, a quadratic drift and the tone's sine and cosine; the fitted timing swing x 2 pi x 20 MHz x f is the frequency swing |
| step | the model's method and step (trap, 2 ps, fixed maximum step); the lock band is run again at 1 ps and band_step_err_pct is the largest change of its five frequencies (at most 0.05%); rshunt 1 TOhm from every node keeps the first operating-point iterations from a singular matrix |

| figure | meaning |
|---|---|
| f_low_ghz | lowest frequency of band 0 over vctrl 0.7..1.7 |
| f_high_ghz | highest frequency of band 15 over vctrl 0.7..1.7 |
| overlap_pct | least overlap of adjacent bands over 0.7..1.7, as a share of the narrower band |
| stress_margin_v | least device-stress margin over all bands and the whole run (0.3..2.2), the en-low operating points and the enable transients |
| reach_max_ghz, reach_min_ghz | highest and lowest frequency of any band over 0.3..2.2 |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | least and largest mean slope (f(1.7) - f(0.7)) / 1.0 V over the bands |
| lock_band, kvco_lock_mhz_per_v | the lock band and its slope over the window |
| pushing_mhz_per_v_static | (f(vcc + 25 mV) - f(vcc)) / 25 mV, lock band, vctrl 1.2 V |
| pushing_mhz_per_v_20mhz | frequency swing over tone amplitude at 20 MHz (a magnitude), same point |
| i_vcc_ma | vcc current running (mean over 4-8 ns of the pushing run at vcc), lock band |
| i_vcc_off_ma | vcc current with en low (operating point, band 0) |

Files in SIGNOFF_DIR: band_NN.cir/.raw/.log (the raw file holds every node of the block's kit devices), off_*.cir,
enable_*.cir, push_*.cir with their raw files, bands.csv (band, vctrl, f_ghz), levels.csv (output levels a band
and section: out/buf common mode and least peak a side), stress.txt. Any failed measurement exits non-zero and
prints no figure.

Settling: the varactors' source/drain nodes are AC-coupled and biased through 5 kOhm (about 2 ns), so a vctrl step
is followed by a slow tail. With 2 ns sections the frequency at a section's end lags the settled value by about 8
to 10 MHz in the direction of the previous step (hand runs on band 15 at typ against 8 ns sections); Kvco from two
up-steps of equal size is barely affected. The section lengths are fixed (never a timer), chosen for a budget of
about 3 core-minutes a corner.

#### benches/spicelib.py: shared bench functions

| function | what it does |
|---|---|
| read_raw | reads an ngspice binary raw file (transient or DC, real data) into numpy arrays |
| run_ngspice | runs one deck in batch mode in a given folder; a failed run raises, and the bench then exits non-zero |
| kit_devices | flattens the deck's top-level instances through the project's subcircuits down to kit devices |
| stress_margin | applies the device-stress limits (architecture: Device stress) to a run |

| device | pair | limit (V) |
|---|---|---|
| sg13_lv MOS | gate to any terminal (bulk included), drain to source | 1.32 |
| sg13_hv MOS | the same pairs | 3.6 |
| npn13G2 | collector to emitter (model vce_max) | 1.6 |
| npn13G2v | collector to emitter | 2.2 |
| npn13G2, npn13G2v | base-emitter reverse (model vbe_max) | 1.6 |
| npn13G2, npn13G2v | base-collector reverse (model vbc_max) | 5.1, 7.0 |
| every junction to the substrate | MOS source and drain of an NMOS whose bulk is the substrate, a PMOS n-well, an HBT's collector against its substrate node bn | 2.625 |

The substrate is gnd (node 0) in every block.

#### tests/behavioural/test_loop.py: behavioural loop tests

The deck loop.sp beside the tests holds an ideal XOR detector (+-I), the planned filter, a Kvco phase integrator
and an ideal divide-by-16. The tests run it with ngspice -b in a temporary folder; every value they use comes from
loop.sp (element and .param lines), never from a second copy.

| check | expected |
|---|---|
| filter figures from the exact Z(s), with the XOR's lag of 1/(4 fref) | crossover near 7.1 MHz, phase margin near 61 deg |
| Z(s) against an ngspice AC run of the same element lines | equal |
| lock and polarity | lock at quadrature (fb 90 deg behind ref), negative feedback; with the pd's sign inverted the loop must not hold 90 deg |
| settling | within 5 ps of the final phase, held for 100 ns, in the few-hundred-ns range |
| ripple | the 2 fref ripple at icp and vctrl, printed |

You run them with `.venv/bin/python -m pytest tests/behavioural -rP` (-rP shows the printed figures).

### Loop bench

You run it at one corner with `signoff sim signoff/grelock.toml loop --corner typ`, or with `make loop CORNER=typ`,
which adds the lock plot. Each corner runs at its hardest reference (typ 306.25 MHz; slow and slow_cold 312.5 MHz;
fast 300 MHz). The bench is the specification's two-run form: a settling run in which the oscillator and the divider
chain are bench models fitted at the corner, and two runs of ten reference cycles of the whole analog top on
transistors. Both forms hold the extracted detector. The two forms run side by side, at most three ngspice runs at
once. The long runs print `# NAME run: T ns simulated` every 10 ns, and the bench ends with the CPU minutes of each
run and `cpu_min`.

The settling run holds refrx, pd and lpf on transistors.

| step | what the bench does |
|---|---|
| band search | the logic's search at vmid (b3 to b0, then the nearer neighbour), the oscillator alone, trap at 2 ps, each trial held 8 ns from its operating point |
| band curve | the found band held at ten levels of vctrl from 0.5 to 1.9 V, one run each; the level nearest the lock voltage again at 1 ps, which must agree within 0.05% (fit_step_error_pct_settle) |
| divider chain | the four dividers driven at 16 fref, 200 mV a side (as div_range), loaded by the extracted detector, the wires and the feedback converter: the feedback's swing, common mode, 20-80% edge and delay |
| oscillator model | th, the feedback's lag in reference cycles, integrates the band curve's offset from 16 fref (a PWL table on vctrl); the oscillator's port capacitance from an AC run at the lock voltage |
| divider model | th reaches a tanh CML pair through an ideal line of the chain's delay; the pair drives fb_p and fb_n through the last stage's 6.25 kOhm loads, its edge and swing fitted so that the feedback at the detector matches the chain's run |
| lock estimate | the settling deck run 120 ns from quadrature: the lock phase that aims both forms, and the preset lag's offset read before the enable |
| settle | C1, icp and vctrl preset at the lock voltage, the detector enabled at 4 ns, the preset lag 45 degrees (aimed at 46.5) behind the lock estimate; gear at 10 ps |
| judgement | the final phase is the mean lag over 30 ns after the 100 ns stay window; every lag of the stay window within 5 ps of it, the drift across the window within 5 ps and its mean feedback period within 100 ppm of the reference |
| step | the reference advanced 10 degrees; the model is run at the settling run's band, band curve and lock voltage, from its own lock, and both responses are timed from the first moved reference rise at the detector; the window ends one reference cycle after both stay within 10% of the step |

The transistor pair holds grelock_core whole (vwin, retime, both div4 and the feedback converter included), with
every code and request pin driven by a logic output behind 1 kOhm with 50 ps edges and the reference behind 200 Ohm.

| step | what the bench does |
|---|---|
| preset | the same band search at vmid on the oscillator alone in the deck's method and step (gear at 4 ps, abstol 1e-10, vntol 1e-5), then two secant steps on the found band towards 16 fref |
| pre-run | the pair's own deck to 20.5 ns: fb_rst and hold requested low from the start, so the chain runs through the 20 ns run-in; the detector off. Where the core's operating point fails (at typ), the pre-run runs once more with .nodeset on every node of the detector from the detector's own operating point, and the pair's runs take the same lines |
| placement | each run moves the reference's phase smoothly from 10 to 17 ns, so that the last feedback rise before 20 ns lags ref_p by the lock estimate plus or minus 5 degrees; prerun_match_ps prints how far the run's feedback rises before 10 ns are from the pre-run's |
| release | pd_en requested at 20 ns and retimed on ref_e; the judged cycles start at the second ref_p rise after pd_en |
| verdict | the lag difference of the pair must end below half of its start, and the pair's vctrl difference, averaged over the judged cycles, must be 10 mV or more in the correcting sense |
| counts | exactly 16 oscillator and 16 clk_out rises between consecutive feedback rises, and one feedback rise in each reference cycle |
| power, clk_out, stress | each run over its judged cycles (clk_out into 50 fF); stress over the whole run |

locked is 1 only where the settling run settled and stayed, the pair corrects, the counts hold and no device of
either form exceeds its limit. Every printed figure names its run by a comment line or a suffix (`_settle`,
`_tplus`, `_tminus`).

| figure | run | meaning |
|---|---|---|
| settle_ns | settle | last excursion beyond 5 ps of the final phase, from the enable |
| start_error_deg_settle, lock_phase_deg_settle | settle | the preset lag against the final phase; the final phase |
| stay_drift_ps_settle, stay_ppm_settle | settle | drift and mean frequency error across the stay window |
| model_error_pct | settle | RMS difference from the model's step response, as a share of the step |
| start_error_deg_tplus, start_error_deg_tminus | tplus, tminus | first judged lag against the settling run's lock phase plus or minus 5 degrees |
| pair_lag_ratio, pair_vctrl_correcting_mv, pair_ok | tplus and tminus | the pair verdict |
| power_mw, clkout_* | tplus, then tminus | each run's judged cycles |
| stress_margin_v | all three | least margin; each run's own with its suffix |

Each row is one `signoff sim signoff/grelock.toml loop --corner CORNER` run on the extracted detector (`make
layout` at the commit), with commit 025aa56's blocks and bench. The typ run used the bench of 0ecb6ff, whose pre-run
went straight to the detector's nodesets; at 025aa56 the pre-run first runs without them, fails at typ and then runs
the same deck. The four ran side by side with other runs on the 8 cores, so their CPU minutes read high.

| corner | settle: start, settle_ns, lock_phase_deg | model_error_pct | pair: starts (tplus, tminus), lag ratio, correcting mV | counts | stress_margin_v (worst device, run) | power_mw (vcc + vdd), tplus | clk_out duty %, both runs | locked | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| typ | 45.8, 248.5, 87.36 | 2.26 | +1.35, +2.31, 0.003, 104.6 | 16, 16, 1 | 0.0547 (xcore.xcout.xi2pn d-s 1.265 V, pair) | 29.26 (23.49 + 5.77) | 51.54-52.02 | 1 | 35.9 |
| slow | 46.3, 253.2, 87.13 | 6.38 | +5.63, +6.16, 0.042, 119.9 | 16, 16, 1 | 0.0865 (xcore.xd4.xri_n d-s 1.234 V, pair) | 22.69 (18.22 + 4.47) | 49.66-54.91 | 1 | 36.2 |
| slow_cold | 45.8, 269.2, 91.01 | 4.67 | +3.69, +4.43, 0.034, 101.3 | 16, 16, 1 | 0.0779 (xcore.xrt.xpi1n d-s 1.242 V, pair) | 22.68 (18.16 + 4.51) | 46.72-49.83 | 1 | 46.5 |
| fast | 45.7, 213.7, 87.84 | 5.39 | -2.10, -0.58, 0.049, 100.2 | 16, 16, 1 | -0.0003 (xcore.xvwin.xl8 drain to substrate 2.6253 V, pair); settle 0.0000 (xpd.x1 hv PMOS well at vcc) | 37.39 (30.18 + 7.21) | 52.29-52.55 | 0 | 46.5 |

The settling run settles and stays, and the pair corrects with exact counts, at every corner. locked reads 0 at fast
on stress alone: vwin's lcb, pulled to vcc by xl7, reads up to 0.23 mV above vcc, which at fast is 2.625 V, the
substrate limit; it follows vctrl's ripple after the release (a copy of the tplus run), and the pre-run's window
reads 0.05 mV over. ngspice accepts a node within its relative tolerance (1e-3, 2.6 mV at vcc), and a tighter
truncation tolerance (trtol 1) read the same, so the margin sits inside the simulator's resolution (Design failures:
the loop bench in two runs). The band fit agrees with its half-step run within 0.028% at every corner
(fit_step_error_pct_settle -0.0245 to -0.0277), and each pair run's feedback rises before the reference's move match
the pre-run's to 0.000 ps. The README's table gives the CI run of this tree.

### Whole-transistor lock run (outside CI)

`make loop-full CORNER=slow_cold` runs the former single-run form in build/full_CORNER: grelock_core whole with the
extracted detector, preset from the deck's own band runs, a 45 degree start, a 370 ns lock window, the final phase
after the stay window, and the 10 degree step against the model at the run's band and lock voltage. It is one
ngspice run of 60 to 80 CPU minutes a corner.

| corner | run | start (from its final phase) | settle_ns | lock_phase_deg | stress_margin_v (worst device) | power_mw | model_error_pct | locked | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| typ | `make loop-full CORNER=typ`, commit c02de8a | +50.1 | 261.5 | 87.46 | 0.0153 (xrt.xf2.xmi1p g-d 1.305 V) | 29.21 | 2.28 | 1 | 59.4 |
| slow_cold | `make loop-full CORNER=slow_cold`, commit c02de8a | +46.7 | 275.4 | 89.19 | -0.0406 (xrt.xf1.xm1p d-s 1.361 V) | 22.64 | 2.73 | 0 | 79.8 |

Both runs hold the drawn detector of this tree, extracted, and the retuned filter (R1 3.24 kOhm, C1 27.3 pF), and ran
side by side with other benches on the 8 cores. The start is read from the run's lag_lock.csv against the final
phase: this stage aims 45 degrees from quadrature, not from the lock phase. At slow_cold the loop settles and stays,
and locked reads 0 on the former retime's stress alone, as in the transistor pair. The runs at commit e91046f, with
the detector before its redraw and the former filter, read 235.5 and 233.8 ns, 3.47 and 13.83% and 47.8 and 69.2 CPU
minutes.

## Not built yet

Integrated jitter stands in signoff/pending with its reason.
