# grelock datasheet

grelock multiplies a 300 to 312.5 MHz CMOS reference by 16 and gives you 4.8 to 5.0 GHz at clk_out, in IHP SG13G2.
An XOR detector drives a bipolar current stage into an on-chip passive third-order filter, which tunes an NPN LC
oscillator with a 16-band MIM bank. Four divide-by-2 stages close the loop and restart at a fixed phase of the
reference whenever it closes, so the loop relocks in a few hundred nanoseconds. Before that, the logic finds the
band by counting feedback cycles against the reference.

You integrate two tops: grelock_core (blocks/grelock_core.spice), every analog block, on a 2.5 V supply for the HBT
blocks (vcc) and a 1.2 V supply for the MOS blocks (vdd); and grelock_logic (rtl/), the sequencer, band search, lock
detector and registers, on vdd.

Every figure comes from the CI run of commit ac08ed4 (`.ci/run` on a clean clone) unless it names another run. Both
configurations ended SIGNOFF OPEN, so this release is not signed off. Each miss stands in signoff/pending and under
Open items.

## Operating conditions

| corner | MOS | vdd (V) | vcc (V) | temperature (C) | rppd, cap_cmim, HBT |
|---|---|---|---|---|---|
| typ | tt | 1.2 | 2.5 | 27 | typical |
| slow | ss | 1.14 | 2.375 | 105 | wcs |
| slow_cold | ss | 1.14 | 2.375 | -40 | wcs |
| fast | ff | 1.26 | 2.625 | -40 | bcs |

The block benches also ran at five crossing corners outside CI (doc/crossings.md).

## Pins of grelock_core

| pin | dir | timing and function (CMOS 0/vdd but supplies) |
|---|---|---|
| ref_in | in | 300 to 312.5 MHz, duty 50%, edges about 100 ps |
| en | in | 1 runs the oscillator's tail, the clk_out converter and vwin; 0 holds clk_out, vwin_lo and vwin_hi low |
| fb_en | in | feedback converter on |
| pd_en | in | detector on. A fall acts at once, a rise waits for the next reference rise |
| hold | in | filter held at vmid = 0.48 vcc. A rise acts at once, a fall waits for the next reference rise |
| fb_rst | in | dividers held in reset. A rise acts at once, a fall waits for the next reference rise |
| b0..b3 | in | band code, b0 least significant; the frequency rises with the code |
| clk_out | out | 16 fref into 50 fF |
| clk_ref, ref_q1 | out | reference divided by 4 (75 to 78 MHz) and its quadrature |
| fb_q0, fb_q1 | out | feedback divided by 4, in quadrature |
| ref_ok | out | 0 within 12 ns of the last reference edge, 1 within 1.6 ns of edges returning |
| vwin_lo, vwin_hi | out | vctrl below 0.28 vcc (0.7 V at 2.5 V) or above 0.68 vcc (1.7 V), hysteresis 21 to 24 mV, response under 30 ns |
| vcc, vdd, gnd | supply | 2.5 V, 1.2 V, 0 (the substrate) |

A retime flop on an early tap of the reference releases the three requests within 0.035 ns of each other. The
benches drive each request and band bit through 1 kOhm with 50 ps edges and 100 um of route, so place grelock_logic
beside grelock_core.

## Pins of grelock_logic

| pin | dir | function |
|---|---|---|
| clk_ref, fb_q0, fb_q1, ref_ok, vwin_lo, vwin_hi | in | from grelock_core; clk_ref clocks the main domain and stops with the reference |
| rst_n | in | asserted at once, released on the second edge of each domain's clock; release it at least 12 us after vcc and vdd are within range (Start-up and relock) |
| en | in | the same net as grelock_core's en; low acts at once: hold = 1, pd_en = 0, fb_rst = 1, fb_en = 0, locked = 0 |
| req, we, addr[2:0], wdata[7:0] | in | register access |
| ack, rdata[7:0] | out | acknowledge; rdata valid while ack is high |
| b0..b3, pd_en, hold, fb_rst, fb_en | out | to grelock_core |
| locked | out | the loop is locked |
| ref_lost | out | from ref_ok falling to two clk_ref edges after it returns; meanwhile pd_en = 0, fb_rst = 1, hold unchanged |
| out_of_range | out | the reference is beyond the band search's reach; cleared by restart, en or rst_n |

## Registers

Each access is a four-phase req and ack handshake on clk_ref, so it answers with en low but not without a
reference.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | 0 enable, 1 manual band (no search), 2 restart (reads 0) | 0x01 | read, write |
| 1 | band | 3:0 band in use (read), manual band (write) | 8 | read, write |
| 2 | status | 0 locked, 1 lost lock, 2 reference lost, 3 out of range, 4 drift, 5 search done; 1 to 5 sticky | 0 | read, write one to clear |
| 3 | window | lock window W in clk_ref cycles, 16 to 200 | 84 | read, write |
| 4 | last difference | last window's count minus 4W, saturated to -128..127 | 0 | read |

ctrl.enable acts inside grelock_logic only. Written 0, it opens the loop and clears locked, but the oscillator,
clk_out and vwin follow the en pin, so clk_out keeps running unlocked. To stop the clock you drive en low, and en
must reach both tops.

## Start-up and relock

You start grelock by releasing rst_n with en high and a running reference. Release rst_n at least 12 us after vcc
and vdd are within range. Before that the oscillator's bias is still rising, and the band search can end out of
range. The oscillator's bias runs with en low, so the wait counts from the supplies, whatever en does.

| ramp bench run | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| vdd first | 9.00 us | 10.71 us | 10.45 us | 6.99 us |
| vcc first | stops at 2.646 us | stops at 2.682 us | 8.61 us | stops at 2.616 us |

Each cell is the time from both supplies within range (the later one past its -5% end) until every bias node of the
oscillator stays within 10 mV of its level at the run's end, 18 us; the varactor feed's vs1 settles last in every
run, after pg2 and ct (ramp bench at aad2a80, `signoff sim signoff/grelock.toml ramp --corner C` at each corner). The
vcc-first runs that stop do so as vdd rises, before any figure (failure notes, Power-up). 12 us is the largest,
10.71 us, rounded up.

A window of W clk_ref cycles expects 4W feedback counts (0.3% a count at W = 84), and a clk_ref cycle is 12.8 to
13.3 ns.

| step | requests | clk_ref cycles |
|---|---|---|
| oscillator settles, fb_en, dividers run | hold, no pd_en | 16, 4, 8 |
| band search over b3..b0 at vmid | hold, no pd_en | 8 + W/4, 8 + W/4, 8 + W/2, 8 + W |
| nearer of the last two bands | hold, no pd_en | 8 + W |
| dividers held, then released with hold and pd_en on a reference edge | fb_rst, then pd_en | 6 + 1 |
| qualification | closed loop | W/2, then 255 |

locked rises when the count difference is within +-2 after W/2, has moved by at most one count after the next 255
cycles (so a slip of 0.2% or more fails) and vctrl stayed inside the window. The one count allows for a feedback edge
in the synchronisers' aperture.

| event | response | time |
|---|---|---|
| cold start | the sequence above | 8.09 to 8.43 us from rst_n's release to locked (row coldstart) |
| reference lost | locked falls, ref_lost rises, the detector stops and the dividers reset; C1 holds vctrl | ref_ok falls within 12 ns |
| reference back | release from the same band and vctrl after 2 + 6 cycles | settled within 363 ns (row relock), locked 4.04 us after a 1 us outage (logic bench, typ) |
| slip of 3 counts | status lost lock; release again, then a new search | - |
| vctrl leaves the window while locked | status drift; locked stays | - |
| out of reach | out_of_range after vwin_hi in band 15, vwin_lo in band 0, or four failed releases | - |

## Results at the four corners

The margin is the least over the corners. The model bench's rows hold three references (300, 306.25 and 312.5
MHz) as a range. The loop bench runs each corner at its hardest reference (typ 306.25, slow and slow_cold 312.5,
fast 300 MHz). "-" marks a corner where a row does not bind. The locked rows of signoff/grelock.limits.toml:

| row | limit | typ | slow | slow_cold | fast | margin |
|---|---|---|---|---|---|---|
| band_low | <= 4.8 GHz | 4.474 | 4.3 | 4.296 | 4.642 | 0.158 |
| band_high | >= 5 GHz | 5.316 | 5.146 | 5.148 | 5.453 | 0.146 |
| band_overlap | >= 25% | 52.74 | 48.45 | 51.37 | 56.43 | 23.45 |
| lock_typ | >= 1 | 1 | - | - | - | met |
| lock | >= 1 | 1 | 1 | 1 | 0 | missed at fast (pending) |
| model_agreement | <= 20% | 2.26 | 6.38 | 4.67 | 5.39 | 13.62 |
| relock | <= 400 ns | 263.2 to 268.6 | 340.4 to 352.8 | 333.9 to 362.4 | 215.2 to 224.2 | 37.61 |
| coldstart | <= 10 us | 8.258 | 8.093 | 8.093 | 8.43 | 1.57 |
| bandwidth_min | >= 8 MHz | 12.23 to 14.4 | 12.1 to 13.51 | 11.17 to 13.23 | 11.07 to 15.4 | 3.067 |
| bandwidth_max | <= 16 MHz | 12.23 to 14.4 | 12.1 to 13.51 | 11.17 to 13.23 | 11.07 to 15.4 | 0.603 |
| peaking | <= 2 dB | 1.409 to 1.544 | 1.271 to 1.371 | 1.256 to 1.398 | 1.626 to 1.926 | 0.074 |
| phase_margin | >= 45 deg | 60.23 to 60.77 | 59.54 to 60.39 | 61.48 to 62.19 | 58.77 to 59.5 | 13.77 |
| jitter (estimate) | <= 1.5 ps | 0.345 | 0.469 | 0.351 | 0.283 | 1.031 |
| spur_2fref | <= -40 dBc | -46.92 | -50.22 | -48.87 | -46.2 | 6.2 |
| power | <= 40 mW | 29.24 to 29.26 | - | - | - | 10.74 |
| spur_fref (stretch) | <= -45 dBc | -72.99 | -74.36 | -70.85 | -92.26 | 25.85 |
| jitter_stretch (stretch, estimate) | <= 1 ps | 0.345 | 0.469 | 0.351 | 0.283 | 0.531 |
| osc_stress | >= 0 V | 0.103 | 0.164 | 0.161 | 0.0369 | 0.0369 |
| logic_scenarios | <= 0 | 0 | - | - | - | met |
| flow_setup | >= 0 ns | 1.480 | - | - | - | 1.480 |
| flow_hold | >= 0 ns | 0.095 | - | - | - | 0.095 |
| flow_drc | <= 0 | 0 | - | - | - | met |

The project's own rows (signoff/grelock.toml), from the block benches and, for loop_stress to clkout_cycles, the
loop bench:

| row | limit | typ | slow | slow_cold | fast | margin |
|---|---|---|---|---|---|---|
| pd_iup_flat | <= 5% | 0.769 | 1.888 | 1.063 | 0.58 | 3.112 |
| pd_idn_flat | <= 5% | 1.337 | 2.354 | 1.526 | 1.152 | 2.646 |
| pd_off | <= 1 uA | 0.0269 | 0.181 | 0.0027 | 0.0028 | 0.819 |
| pd_stress | >= 0 V | 0.0983 | 0.103 | 0.0934 | 0.06 | 0.06 |
| pd_quad | -5 to 5% | 1.487 | 0.69 | -0.559 | 1.633 | 3.367 |
| lpf_z1m | -15 to 15% | -0.292 | -4.095 | -4.767 | 6.043 | 8.957 |
| lpf_z10m | -15 to 15% | -0.138 | 10.44 | 7.971 | -9.852 | 4.556 |
| lpf_z100m | -20 to 20% | -2.327 | -3.097 | -3.929 | -3.099 | 16.07 |
| lpf_vmid | 1.1 to 1.3 V | 1.201 | 1.14 | 1.141 | 1.262 | 0.0378 |
| c2c_quiet | <= 0 | 0 | 0 | 0 | 0 | met |
| c2c_squelch | <= 0 | 0 | 0 | 0 | 0 | met |
| clkout_duty_min/max_4800 | 45 to 55% | 51.99, 52.15 | 51.64, 52.01 | 49.56, 49.82 | 52.6, 53 | 1.996 |
| clkout_low_4800 | <= 10% | -2.927 | 2.587 | -2.537 | -3.112 | 7.413 |
| clkout_high_4800 | >= 90% | 104.2 | 96.75 | 99.26 | 104.5 | 6.75 |
| clkout_missing_4800 | <= 0 | 0 | 0 | 0 | 0 | met |
| clkout_duty_min/max_5000 | 45 to 55% | 51.84, 51.92 | 51.16, 51.85 | 48.45, 49.01 | 52.62, 52.79 | 2.213 |
| clkout_low_5000 | <= 10% | -2.798 | 4.773 | -1.666 | -3.122 | 5.227 |
| clkout_high_5000 | >= 90% | 104.1 | 93.43 | 94.93 | 104.4 | 3.434 |
| clkout_missing_5000 | <= 0 | 0 | 0 | 0 | 0 | met |
| clkout_duty_min/max_5600 | 45 to 55% | - | - | - | 52.1, 52.43 | 2.566 |
| clkout_low_5600 | <= 10% | - | - | - | -3.087 | 13.09 |
| clkout_high_5600 | >= 90% | - | - | - | 104.4 | 14.37 |
| clkout_missing_5600 | <= 0 | - | - | - | 0 | met |
| clkout_stress | >= 0 V | 0.0681 | 0.162 | 0.143 | 0.0024 | 0.0024 |
| c2c_fb_duty_min/max | 45 to 55% | 52.32, 53.12 | 51.57, 52.77 | 52.1, 53.35 | 51.92, 52.78 | 1.651 |
| c2c_fb_missing | <= 0 | 0 | 0 | 0 | 0 | met |
| c2c_fb_stress | >= 0 V | 0.0899 | 0.154 | 0.135 | 0.0275 | 0.0275 |
| refrx_skew | <= 10 ps | 5.54 | 3.88 | 4.62 | 3.55 | 4.46 |
| refrx_duty_p/n | 49 to 51% | 50.34, 50.19 | 50.29, 50.27 | 50.39, 50.45 | 50.06, 50.03 | 0.555 |
| refrx_stress | <= 1.32 V | 1.251 | 1.188 | 1.218 | 1.312 | 0.0084 |
| refok_fall | <= 30 ns | 8.765 | 10.93 | 11.62 | 6.977 | 18.38 |
| refok_rise | <= 30 ns | 1.011 | 1.519 | 1.55 | 0.684 | 28.45 |
| refok_falls | = 2 | 2 | 2 | 2 | 2 | met |
| div4_ratio_fb/ref | 3.99 to 4.01 | 4 | 4 | 4 | 4 | 0.0099 |
| div4_startup | <= 0 | 0 | 0 | 0 | 0 | met |
| div4_stress | <= 1.32 V | 1.244 | 1.206 | 1.213 | 1.296 | 0.0239 |
| vwin_lo_threshold | -10 to 10 mV | -0.19 | -0.0163 | -0.291 | -0.713 | 9.287 |
| vwin_hi_threshold | -10 to 10 mV | 0.229 | 0.171 | 0.158 | 0.302 | 9.697 |
| vwin_lo_hysteresis | 15 to 25 mV | 22.45 | 21.78 | 21.33 | 23.8 | 1.199 |
| vwin_hi_hysteresis | 15 to 25 mV | 22.21 | 21.57 | 21.1 | 23.02 | 1.977 |
| vwin_chatter | = 0 | 0 | 0 | 0 | 0 | met |
| vwin_response | <= 100 ns | 22.44 | 29.24 | 22.43 | 18.72 | 70.76 |
| vwin_load | <= 20 fF | 10.48 | 10.63 | 10.57 | 10.26 | 9.369 |
| vwin_dc | <= 1 nA | 0.000 | 0.000 | 0.000 | 0.000 | 1 |
| vwin_power | <= 0.2 mW | 0.0628 | 0.0483 | 0.0501 | 0.0825 | 0.118 |
| vwin_off_lo | <= 0.1 V | 0.000 | 0.000 | 0.000 | 0.000 | 0.1 |
| vwin_off_hi | <= 0.1 V | 0.000 | 0.000 | 0.000 | 0.000 | 0.1 |
| vwin_stress | >= 0 V | 0.0387 | 0.117 | 0.12 | 0.0284 | 0.0284 |
| loop_stress | >= 0 V | 0.0547 | 0.0865 | 0.0779 | -0.0003 | -0.0003 (pending) |
| clkout_duty_min | >= 45% | 51.54 to 51.59 | 49.66 to 49.75 | 46.72 to 46.75 | 52.29 to 52.3 | 1.72 |
| clkout_duty_max | <= 55% | 51.85 to 52.02 | 54.32 to 54.91 | 49.38 to 49.83 | 52.51 to 52.55 | 0.09 |
| clkout_low | <= 10% | -2.74 to -2.73 | 6.73 to 7.86 | -1.65 to -0.98 | -3.09 | 2.14 |
| clkout_high | >= 90% | 104 | 91.89 to 91.93 | 92.57 to 92.58 | 104.4 | 1.89 |
| clkout_cycles | <= 0 | 0 | 0 | 0 | 0 | met |
| div_ratio_4g0/5g9 | 15.9 to 16.1 | 16 | 16 | 16 | 16 | 0.0956 |
| div_swing_fb | >= 250 mV | 382.5 | 280.6 | 349.4 | 468.5 | 30.56 |
| div_swing_hbt | >= 250 mV | 308.9 | 288.2 | 279.6 | 325 | 29.61 |
| hbt_latch_swing | <= 0.45 V | 0.415 | 0.39 | 0.378 | 0.44 | 0.0098 |
| hbt_latch_vbc | <= 0.45 V | 0.387 | 0.358 | 0.34 | 0.412 | 0.0382 |
| div_stress_vce | <= 1.6 V | 1.214 | 1.12 | 1.238 | 1.296 | 0.304 |
| div_stress_vcs | <= 2.625 V | 2.46 | 2.339 | 2.345 | 2.58 | 0.0453 |
| div_stress_mos | <= 1.32 V | 1.205 | 1.14 | 1.145 | 1.267 | 0.0526 |
| release_phase | <= 30 deg | 10.63 | 24.16 | 28.43 | 28.39 | 1.568 |
| release_spread | <= 1 ns | 0.0212 | 0.0325 | 0.0349 | 0.0161 | 0.965 |
| hold_open | <= 1 ns | 0.29 | 0.321 | 0.298 | 0.253 | 0.679 |
| release_stress | >= 0 V | 0.0676 | 0.119 | 0.0804 | 0.0115 | 0.0115 |

## Power

The loop bench's transistor pair measures power in lock with grelock_core whole. The limit of 40 mW binds at typ.

| corner | vcc (mW) | vdd (mW) | total (mW) |
|---|---|---|---|
| typ | 23.49 | 5.77 | 29.26 |
| slow | 18.22 | 4.47 | 22.69 |
| slow_cold | 18.16 | 4.51 | 22.68 |
| fast | 30.18 | 7.21 | 37.39 |

The oscillator takes 15.5 mW of it from vcc at typ and still 6.1 mA with en low, since its bias stays on (osc bench,
commit 0086207). The routed logic reads 2.15 mW (slow) and 3.36 mW (fast) in OpenSTA with its default activity, which
overstates a 78 MHz feedback (flow bench at f8fb4e1).

## Jitter and spurs

Integrated jitter (10 kHz to 100 MHz, reference noise excluded) is an estimate from .noise at the bias points and
the oscillator's impulse sensitivity function, each source shaped by the loop model (doc/jitter.md; jitter bench
at commit 8247f25, and the same figures in the CI run).

| source, estimate (ps rms) | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| oscillator | 0.032 | 0.041 | 0.032 | 0.029 |
| detector and current stage | 0.251 | 0.279 | 0.240 | 0.209 |
| dividers | 0.229 | 0.363 | 0.244 | 0.185 |
| refrx | 0.051 | 0.089 | 0.069 | 0.029 |
| filter resistors | 0.019 | 0.023 | 0.018 | 0.014 |
| clk_out converter | 0.012 | 0.019 | 0.015 | 0.008 |
| total | 0.345 | 0.469 | 0.351 | 0.283 |

![phase noise by source](plots/phase_noise.png)

Across the three references (doc/characterisation.md, `make char`, each figure's run named there):

| figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| spur at 2 fref, worst (dBc) | -46.78 | -48.54 | -47.94 | -43.24 |
| spur at fref, worst (dBc) | -72.53 | -72.77 | -69.96 | -89.80 |
| holdover: output move over 1 us after a loss, lost low / lost high (ppm) | +240 / +205 | +1068 / +1127 | +1122 / +1177 | +42 / +63 |
| 10 mV on vcc at 20 MHz, sidebands (dBc) | -53 | -71.6 | -47.5 | -48.5 |

The spurs come from the spur bench on the extracted detector with the oscillator's measured gain. The worst, fast at
306.25 MHz, lies outside the CI row's reference (300 MHz). Power moves by under 0.1 mW with the reference (typ at 312.5 MHz not measured: its operating point failed).
When the reference is lost, at either level, ref_ok falls 7 to 12 ns after its last edge and retime switches the
detector off within a nanosecond. Until then the detector compares the running feedback with the stopped reference,
and that charge moves the output by +42 to +1177 ppm (fast to slow_cold, `make char-holdover`); leakage adds under
8 ppm over the rest of the microsecond. The relock that follows starts well inside its 0.5% offset. The loop does not suppress supply ripple at 20 MHz, above its bandwidth. Jitter was run at
each corner's hardest reference only.

## Area

| block | area (um2) | how it was found |
|---|---|---|
| pd | 30717 (360.1 x 85.3 um) | drawn; bounding box of the GDS, pd.area_um2 in the CI run |
| vco | about 40,000 for the coil, 26,300 of cap_cmim, 1,100 of rppd | estimated: the coil as a 200 um spiral, the others from device sizes without spacing |
| lpf | about 18,600 of cap_cmim | estimated from device sizes (C1 a 135 um square) |
| refrx, div2_hbt, div2_cml, div4, cml2cmos, vwin, retime | not estimated | - |
| grelock_logic | 37,573 of cells in a 260 x 260 um core (300 x 300 um die), 2312 cells, 56% utilisation | routed by the kit's OpenROAD flow (flow bench at f8fb4e1) |

![pd layout](plots/pd_layout.png)

The drawn detector (`make layout-png` at commit 41d75f4, the drawing of this release) holds the XOR on the left and
the bias, source and a common-centroid row of 26 npn13G2v sink cells on the right. It passes DRC (density and
antenna rules not run) and LVS in the CI run, and its extraction is capacitance only.

## What is simulated

| bench | holds | netlist | rows |
|---|---|---|---|
| osc | vco, coil, lpf | schematic | band_*, osc_stress |
| model | block runs at the corner, then the loop model | model, fitted to schematic runs with the extracted pd | relock, coldstart, bandwidth_*, peaking, phase_margin |
| loop | refrx, pd and lpf with a fitted oscillator and dividers until settled; grelock_core whole for ten cycles | schematic, extracted pd | lock*, model_agreement, power, loop_stress, clkout_* without a frequency |
| spur | refrx, pd, lpf, oscillator model | schematic, extracted pd | spur_* |
| logic | rtl/ in Icarus around the loop model | RTL | logic_scenarios |
| block benches | each block with its drivers and loads | schematic, extracted pd | every other row |
| pd_quad (pd.toml) | pd on refrx and the last divider | extracted, 10 mismatch samples | pd_zero_mean |
| jitter | each block's noise at its bias points, the oscillator's ISF, the loop model | schematic, extracted pd, model | jitter (an estimate) |
| flow | rtl/ through OpenROAD, OpenSTA and KLayout DRC | routed logic | flow_* |

The coil is a pi model, because the kit has no inductor model. Jitter and the analog areas but the detector's are
estimates. The logic's zero DRC count leaves out the kit's global density rules (7 on the bare block), which the
chip's fill must meet, and no LVS of the logic is claimed, because the flow's `make lvs` fails as installed. The bench internals are in benches/README.md.

`make loop-full` runs grelock_core whole from a 45 degree start, outside CI. At commit c02de8a (the former retime)
typ locked in 261.5 ns, and slow_cold settled in 275.4 ns but failed on that retime's stress (-0.041 V).

## Open items

Rows marked pending above stand in signoff/pending with their reasons. These items matter when you integrate:

| item | state |
|---|---|
| crossings | clk_out high 81.0% of vdd at 5.6 GHz at ss, 105 C, bcs; pd_quad +5.16% of I at ff, 105 C, wcs (doc/crossings.md) |
| operating point | the whole core's operating point on the plain deck fails in some cases at slow, slow_cold and fast, in the detector's master loop; the loop bench retries with the detector's own operating point as node set (core_op row) |
| power-up | with vdd first the detector's dump PMOS is forward-biased from vdd into the vcc rail (1.2 V at typ); with vcc first its en_b is kicked 0.42 V forward at slow_cold, and the typ vcc-first ramp run stops as the oscillator's band switches (rfmode=1) run away in the simulator when vdd turns them on (ramp rows) |

The tuning curves and a lock transient are in doc/plots/tuning.png and doc/plots/lock.png (`make plots` at commit
c02de8a, the settling run at typ).
