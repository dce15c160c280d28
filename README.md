# grelock

grelock is a clock-multiplier IP for the general clock generator of a system on chip in IHP SG13G2. You feed it a
300 to 312.5 MHz CMOS reference and it gives you 16 times that, 4.8 to 5.0 GHz, at clk_out. It is a wide-bandwidth
XOR-detector loop: an XOR phase detector driving a bipolar current stage into an on-chip passive third-order filter
(closed-loop bandwidth 11 to 15.5 MHz over the corners and references), an NPN cross-coupled LC oscillator with MOS varactors and a 16-band MIM bank,
an HBT divide-by-2 and three MOS CML divide-by-2 stages that restart at a fixed phase whenever the loop closes, and
SystemVerilog logic that searches the band by counting, watches the lock and the reference, and holds the registers.
Every block is hand-written SPICE on the kit's devices (the coil is a stated pi model), simulated in ngspice 45; the
loop model is Python; doc/datasheet.md has the pins, registers, sequence and every figure.

## Block diagram

```
ref_in ─► refrx ─ref_p/n──────────────────────► pd: XOR (1.2 V) │ bipolar current stage (2.5 V) ─icp─► lpf ─vctrl─┬─► vco ═ coil (pi)
 300-312.5 MHz │                                  ▲ fb_p/n                                        ▲ hold           │    ▲ b0..b3  │ out_p/n
               ├─► div4 ─clk_ref (78 MHz)─┐       │                                               │          vwin ◄┘    │          ▼
               │                          │  div2_cml ◄── div2_cml ◄── div2_cml ◄── div2_hbt ◄──────────────────────────────────────┘
               └─ ref_ok (missing-pulse) │  └─fb─► cml2cmos ─► div4 ─fb_q0,fb_q1─┐  ▲ fb_rst (all four stages)   vco buf ─► cml2cmos ─► clk_out
                  retime: release on ref_e │                                      ▼  │
                logic: main domain on clk_ref (sequencer, band search, lock, registers) │ feedback domain (edge counters only)
                       ─► b0..b3, pd_en, hold, fb_en, fb_rst ; ◄─ vwin lo/hi, ref_ok ; locked, ref_lost, out_of_range ◄─► SoC
```

## Results

The table below is from the CI run of commit 4c27718: `.ci/run` on a clean clone, which runs pytest, draws the
detector and then `signoff run` on signoff/grelock.toml (every row at every corner) beside signoff/pd.toml (the drawn
detector). Only SIGNOFF PASS is signed off. That run passed (exit 0) with both verdicts SIGNOFF OPEN, which is not a
sign-off: every miss stands in signoff/pending. grelock's spec group read 88 of 98 items: at slow the model bench's
lock-phase pre-run and the jitter bench's edge run stop at their operating points, the jitter bench at fast stops in
a transient, the ramp bench at typ stops at 2.646 us, and core_op fails. Its faults group caught three faults;
pd_current_halved stays pending because its row, bandwidth_min, has no value at slow without the fault.
signoff/pd.toml read pd_zero_mean outside its limit (pending) and caught its fault. The operating-point stops are
DR-39's open fault (What is open). Jitter is an estimate from .noise and the impulse sensitivity function
(doc/jitter.md), never a measured random jitter. Each corner runs the loop at its hardest reference (typ 306.25 MHz,
slow and slow_cold 312.5 MHz, fast 300 MHz); the model bench gives its rows at 300, 306.25 and 312.5 MHz at every
corner, shown as a range. "-" is a corner where a row does not bind or, where the status says so, gave no value.

Every grelock bench that holds the detector simulates its extraction (Magic, capacitance only); the other blocks are
their SPICE netlists. The loop bench is the specification's two-run form. The settling run holds refrx, the
extracted detector and the filter on transistors with the oscillator and the divider chain as bench models fitted
at the corner. The transistor pair holds the whole analog top on transistors (vwin, retime, both div4 and the
feedback converter included) for ten reference cycles from +5 and -5 degrees. locked is 1 only where both show lock.

| row | limit | typ | slow | slow_cold | fast | status | from |
|---|---|---|---|---|---|---|---|
| band_low | <= 4.8 GHz | 4.474 | 4.3 | 4.296 | 4.642 | met | osc bench, oscillator on transistors |
| band_high | >= 5 GHz | 5.316 | 5.146 | 5.148 | 5.453 | met | osc bench, oscillator on transistors |
| band_overlap | >= 25 % | 52.74 | 48.45 | 51.37 | 56.43 | met | osc bench, oscillator on transistors |
| lock_typ | >= 1 | 1 | - | - | - | met | loop bench: settling run and transistor pair, extracted pd |
| lock | >= 1 | 1 | 1 | 1 | 1 | met | loop bench: settling run and transistor pair, extracted pd |
| model_agreement | <= 20 % | 2.03 | 6.13 | 3.51 | 5.34 | met | loop bench: settling run against the model |
| relock | <= 400 ns | 263.2 to 267.5 | - | 333.9 to 362.4 | 215.2 to 224.2 | pending: no value at slow (operating point, DR-39) | model bench, three references |
| coldstart | <= 10 us | 8.258 | - | 8.093 | 8.43 | pending: no value at slow (operating point, DR-39) | model bench, RTL on the model |
| bandwidth_min | >= 8 MHz | 12.24 to 14.4 | - | 11.18 to 13.21 | 11.07 to 15.39 | pending: no value at slow (operating point, DR-39) | model bench, three references |
| bandwidth_max | <= 16 MHz | 12.24 to 14.4 | - | 11.18 to 13.21 | 11.07 to 15.39 | pending: no value at slow (operating point, DR-39) | model bench, three references |
| peaking | <= 2 dB | 1.408 to 1.544 | - | 1.257 to 1.398 | 1.626 to 1.926 | pending: no value at slow (operating point, DR-39) | model bench, three references |
| phase_margin | >= 45 deg | 60.22 to 60.77 | - | 61.49 to 62.2 | 58.77 to 59.5 | pending: no value at slow (operating point, DR-39) | model bench, three references |
| jitter | <= 1.5 ps | 0.3452 | - | 0.3516 | - | pending: no value at slow (operating point) and fast (transient stop), DR-39; an estimate | jitter bench: .noise and the oscillator's ISF, shaped by the loop model |
| spur_2fref | <= -40 dBc | -46.9 | -50.21 | -48.59 | -46.19 | met | spur bench, extracted pd |
| power | <= 40 mW | 29.28 to 29.3 | - | - | - | met | loop bench: transistor pair |
| spur_fref | <= -45 dBc | -72.99 | -74.35 | -70.82 | -92.26 | met | spur bench, extracted pd (stretch) |
| jitter_stretch | <= 1 ps | 0.3452 | - | 0.3516 | - | as jitter (stretch, an estimate) | jitter bench |
| osc_stress | >= 0 V | 0.1031 | 0.164 | 0.1607 | 0.0369 | met | osc bench |
| logic_scenarios | <= 0 | 0 | - | - | - | met | logic bench (cocotb on Icarus) |
| flow_setup | >= 0 ns | 0.808 | - | - | - | met | flow bench: OpenSTA on the routed logic, worst of slow and fast |
| flow_hold | >= 0 ns | 0.102 | - | - | - | met | flow bench: OpenSTA on the routed logic, worst of slow and fast |
| flow_drc | <= 0 | 0 | - | - | - | met (global density rules left out) | flow bench: the kit's KLayout deck |
| pd_quad | >= -5 and <= 5 % | 1.35 | 0.5285 | -2.597 | 1.516 | met | pd_quad bench, extracted pd on refrx and the last divider |
| loop_stress | >= 0 V | 0.0545 | 0.0865 | 0.0784 | 0 | met (the detector's wells at vcc) | loop bench: all three runs |

What is open:
- DR-39, the core's operating point: at slow the model bench's lock-phase pre-run and the jitter bench's edge run
  stop at their operating points, and at fast the jitter bench stops in a transient. Reverting the detector's helper
  collector and the oscillator pass device's well mends those (jitter 0.3453 / 0.4690 / 0.3513 / 0.2832 ps, every
  model row read), but then the loop bench's pre-run stops at typ and fast, so both changes stay (failure notes: the
  CI run of fb28acf). The model rows at slow, jitter at slow and fast, and the fault pd_current_halved stand in
  signoff/pending for it.
- core_op: the whole core's operating point on the plain deck still fails in 13, 10 and 8 of 18 cases at typ, slow
  and fast (none at slow_cold), 24 in the detector's master npn x264 and 7 in the oscillator's xqt, xqr and xq1; which
  case fails moves with any change to the deck, and the loop bench keeps its retry with the detector's own operating
  point as node set. Three attempts are in the failure notes.
- ramp_bias and ramp_stress (typ and slow_cold): with vdd first the detector's dump PMOS is forward-biased from vdd
  into the vcc rail, and the typ vcc-first run stops as the oscillator's band switches (rfmode=1) run away in the
  simulator when vdd turns them on. The oscillator's pass device, the output converter's bias and vwin's output gates
  are mended; a drawn fix of the dump, en_b and es2 waits on branch pd2 (failure notes, attempt 3). Outside CI the
  vcc-first runs stop at slow and fast as well, and the full-supply operating point fails there; the vdd-first runs
  at all four corners give the datasheet's power-up wait (Start-up and relock).
- pd_zero_mean (signoff/pd.toml, 10 mismatch samples at typ): -2.43 to +5.88% of I in the CI run of 4c27718, sample
  2 outside +-5%. The schematic reads -1.21 to +6.00% in the same bench; three attempts on the drawing are in the
  failure notes.
- The crossings (doc/crossings.md): clk_out's high level at 5.6 GHz at ss, 105 C, bcs (81.0% of vdd) and pd_quad at
  ff, 105 C, wcs (+5.16% of I), each after three recorded attempts or on the drawn detector. vwin's stress at ff,
  -40 C, wcs is met on its divided rail (Crossings run 29).
- Holdover: a reference lost at either level now stops the detector within a nanosecond of ref_ok falling, but the
  detector's charge before ref_ok falls moves the output +42 to +1177 ppm (doc/characterisation.md).
- The sign-off's time: 66.3 minutes and 409 CPU minutes in the CI run of 4c27718, against 30 minutes and 240 CPU
  minutes.

The block and project rows of signoff/grelock.toml, from the same run (block benches on the schematic of each block, pd extracted):

| row | unit | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| pd_iup_flat | % | 0.7688 | 1.888 | 1.063 | 0.5804 |
| pd_idn_flat | % | 1.337 | 2.354 | 1.525 | 1.152 |
| pd_off | uA | 0.02691 | 0.1809 | 0.002728 | 0.002787 |
| pd_stress | V | 0.09834 | 0.103 | 0.09344 | 0.06 |
| lpf_z1m | % | -0.2915 | -4.095 | -4.767 | 6.043 |
| lpf_z10m | % | -0.1385 | 10.44 | 7.971 | -9.852 |
| lpf_z100m | % | -2.327 | -3.097 | -3.929 | -3.099 |
| lpf_vmid | V | 1.201 | 1.14 | 1.141 | 1.262 |
| c2c_quiet |  | 0 | 0 | 0 | 0 |
| c2c_squelch |  | 0 | 0 | 0 | 0 |
| clkout_duty_min_4800 | % | 51.99 | 51.64 | 49.55 | 52.6 |
| clkout_duty_max_4800 | % | 52.14 | 52 | 49.82 | 53 |
| clkout_low_4800 | % | -2.925 | 2.588 | -2.539 | -3.114 |
| clkout_high_4800 | % | 104.3 | 96.74 | 99.24 | 104.5 |
| clkout_missing_4800 |  | 0 | 0 | 0 | 0 |
| clkout_duty_min_5000 | % | 51.83 | 51.15 | 48.44 | 52.62 |
| clkout_duty_max_5000 | % | 51.92 | 51.85 | 48.99 | 52.79 |
| clkout_low_5000 | % | -2.797 | 4.772 | -1.677 | -3.121 |
| clkout_high_5000 | % | 104.1 | 93.42 | 94.91 | 104.4 |
| clkout_missing_5000 |  | 0 | 0 | 0 | 0 |
| clkout_duty_min_5600 | % | - | - | - | 52.1 |
| clkout_duty_max_5600 | % | - | - | - | 52.43 |
| clkout_low_5600 | % | - | - | - | -3.086 |
| clkout_high_5600 | % | - | - | - | 104.4 |
| clkout_missing_5600 |  | - | - | - | 0 |
| clkout_stress | V | 0.06813 | 0.1619 | 0.1427 | 0.002423 |
| c2c_fb_duty_min | % | 52.35 | 51.54 | 52.09 | 51.95 |
| c2c_fb_duty_max | % | 53.15 | 52.78 | 53.4 | 52.82 |
| c2c_fb_missing |  | 0 | 0 | 0 | 0 |
| c2c_fb_stress | V | 0.09008 | 0.1537 | 0.135 | 0.02755 |
| refrx_skew | ps | 5.54 | 3.88 | 4.62 | 3.55 |
| refrx_duty_p | % | 50.34 | 50.29 | 50.39 | 50.06 |
| refrx_duty_n | % | 50.19 | 50.27 | 50.45 | 50.03 |
| refrx_stress | V | 1.251 | 1.188 | 1.218 | 1.312 |
| refok_fall | ns | 8.765 | 10.93 | 11.62 | 6.977 |
| refok_rise | ns | 1.011 | 1.519 | 1.55 | 0.6842 |
| refok_falls |  | 2 | 2 | 2 | 2 |
| div4_ratio_fb |  | 4 | 4 | 4 | 4 |
| div4_ratio_ref |  | 4 | 4 | 4 | 4 |
| div4_startup |  | 0 | 0 | 0 | 0 |
| div4_stress | V | 1.244 | 1.206 | 1.213 | 1.296 |
| vwin_lo_threshold | mV | -0.1464 | 0.02735 | -0.2451 | -0.5539 |
| vwin_hi_threshold | mV | 0.2585 | 0.1835 | 0.176 | 0.3415 |
| vwin_lo_hysteresis | mV | 22.69 | 22.09 | 21.58 | 23.8 |
| vwin_hi_hysteresis | mV | 22.29 | 21.67 | 21.2 | 23.12 |
| vwin_chatter |  | 0 | 0 | 0 | 0 |
| vwin_response | ns | 26.99 | 33.15 | 26.69 | 22.46 |
| vwin_load | fF | 10.63 | 10.73 | 10.79 | 10.48 |
| vwin_dc | nA | 6.939e-09 | 6.939e-09 | 6.939e-09 | 6.939e-09 |
| vwin_power | mW | 0.08161 | 0.064 | 0.06608 | 0.1046 |
| vwin_off_lo | V | 7.729e-08 | 3.202e-07 | 1.382e-09 | 4.911e-08 |
| vwin_off_hi | V | 7.729e-08 | 3.202e-07 | 1.382e-09 | 4.911e-08 |
| vwin_stress | V | 0.08464 | 0.146 | 0.1416 | 0.02387 |
| clkout_duty_min | % | 51.55 to 51.59 | 49.52 to 49.71 | 46.67 to 46.77 | 52.3 |
| clkout_duty_max | % | 51.86 to 52 | 54.29 to 54.77 | 49.4 to 49.84 | 52.52 to 52.54 |
| clkout_low | % | -2.74 to -2.73 | 6.74 to 7.7 | -1.6 to -1 | -3.09 |
| clkout_high | % | 104 | 91.78 to 91.94 | 92.48 to 92.64 | 104.4 |
| clkout_cycles |  | 0 | 0 | 0 | 0 |
| div_ratio_4g0 |  | 16 | 16 | 16 | 16 |
| div_ratio_5g9 |  | 16 | 16 | 16 | 16 |
| div_swing_fb | mV | 382.5 | 280.6 | 349.4 | 468.5 |
| div_swing_hbt | mV | 308.9 | 288.2 | 279.6 | 325 |
| hbt_latch_swing | V | 0.4153 | 0.3899 | 0.3783 | 0.4402 |
| hbt_latch_vbc | V | 0.3866 | 0.3583 | 0.3403 | 0.4118 |
| div_stress_vce | V | 1.214 | 1.12 | 1.238 | 1.296 |
| div_stress_vcs | V | 2.46 | 2.339 | 2.345 | 2.58 |
| div_stress_mos | V | 1.205 | 1.14 | 1.145 | 1.267 |
| release_phase | deg | 10.63 | 24.16 | 28.43 | 28.39 |
| release_spread | ns | 0.02123 | 0.03247 | 0.03493 | 0.01613 |
| hold_open | ns | 0.2897 | 0.3209 | 0.2983 | 0.2529 |
| release_stress | V | 0.06334 | 0.118 | 0.08134 | 0.008658 |
| stop_low | ns | 0.4124 | 0.5643 | 0.5482 | 0.2984 |
| stop_high | ns | 0.3006 | 0.4101 | 0.3998 | 0.2261 |
| core_op |  | 13 | 10 | 0 | 8 |
| ramp_bias | mV | no value (vcc first stopped; vdd first 8.070) | - | 0.515 and 1.320 | - |
| ramp_stress | V | no value (vcc first stopped; vdd first -0.785) | - | -0.016 and -0.730 | - |

The plots in doc/plots/ are older than this run: tuning.png and lock.png come from `make plots` at commit c02de8a (the two-run loop bench's settling run, the retuned filter), pd_layout.png from `make layout-png` at commit 41d75f4 (the drawing of this tree). `make plots` rewrites the first two.

### Run time

The CI run of 4c27718 took 66 minutes 19 seconds of wall time and 409 CPU minutes (user and system time of `.ci/run`
and every process under it, from the shell's `times`), on 8 cores with nothing else running. grelock's spec group
took 3192 s and its faults group 734 s; pd.toml's run (2140 s for its row) ended inside them. CPU minutes a corner
from the benches' own cpu_min lines (typ / slow / slow_cold / fast): loop 29.8 / 27.3 / 34.6 / 33.0, core_op 6.7 /
6.2 / 3.5 / 9.3, spur 3.04 / 2.90 / 2.96 / 2.95, jitter 3.2 / - / 3.5 / - (stopped at slow and fast), ramp 7.9 at typ
and 13.0 at slow_cold. The other benches log no CPU time; the wall time of each corner's run folder, first file to
last, in minutes: model 20.8 / 16.1 / 21.4 / 20.8, osc 7.5 / 6.6 / 8.1 / 8.3, release 3.1 / 3.9 / 3.5 / 2.7, pd_quad
3.1 / 3.0 / 3.6 / 3.4, div_range, refrx, vwin, clkout, c2c_fb, pd_icp, div4 under 1 each, flow 9.4 and logic 1.9
once. The sign-off misses both its 30 minutes on 8 cores and its 240 CPU minutes.

## Use

Tools the project needs on PATH: ngspice 45, Icarus Verilog, Magic and netgen (the drawn detector), `signoff` (the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands on the pending list), a Python with the klayout module ($PYTHON_EXE), and the IHP SG13G2 kit under
$PDK_ROOT, and OpenROAD, Yosys and OpenROAD-flow-scripts ($FLOW_HOME) for the logic's flow. Each command checks the tools first and sets up what it needs (a local Python
environment, .venv, from requirements.txt).

| command | what it does | wall time (8 cores) |
|---|---|---|
| `make` | the main job: the loop bench at typical (the settling run and the transistor pair side by side), with progress lines as it runs; prints the figures, draws build/main/lock.typ.png from the settling run, and exits with the verdict of `signoff sim` | about 15 minutes (the loop bench at typ took 27.2 CPU minutes in the CI run, three ngspice runs at a time; `make` itself was not timed) |
| `make test` | the tests: pytest (the behavioural loop, the model against ngspice, the lock verdicts, the layout's current report, the spur measurement), `make layout`, then `signoff run` of signoff/pd.toml (two runs at a time) beside signoff/grelock.toml (eight), then the open items (signoff/pending) | 57 minutes in the CI run of f0295ff (which failed on a planted fault) |
| `make layout` | draws the detector: layout/pd.tcl in Magic writes build/layout/pd.gds (the npn cells from the kit's KLayout PCell first) and prints each net's wires and cuts against its current (layout/density.py); signoff/pd.toml checks and extracts it | about 10 seconds |
| `make layout-rc` | the static sink ratio with the detector extracted with resistance and with capacitance only (layout/pd_rc.toml, layout/pd_c.toml, benches/pd_static.sp), outside CI | a few minutes |
| `make loop-full CORNER=typ` | the whole-transistor lock run at one corner, outside CI (doc/datasheet.md, What is simulated) | 65 (typ) and 80 (slow_cold) minutes at commit c02de8a |
| `make plots` | rewrites doc/plots/tuning.png and doc/plots/lock.png, stamped with the commit | about 20 minutes (not timed) |
| `make plant` | rewrites tests/cases/plant_typ.json, the logic bench's plant parameters, from the model bench at typ | about 6 minutes (not timed) |
| `make crossings` | the block benches at five crossing corners, outside CI (doc/crossings.md) | about an hour of CPU |
| `make flow` | the logic through the kit's OpenROAD flow, OpenSTA at the slow and fast libraries and the kit's KLayout DRC, into build/flow/ (the flow bench runs the same script) | about 15 minutes on 3 cores (`make flow` at 6937e87) |
| `make flow-png` | rewrites doc/plots/logic_layout.png from the routed logic | seconds |
| `make plot-jitter` | the jitter bench at slow, then doc/plots/phase_noise.png (phase noise by source, an estimate) | about 7 CPU minutes |
| `make char` | the characterisation across corners and references, outside CI: cold start, spurs, power, holdover, then the tables of doc/characterisation.md | several CPU hours (each case's cost in doc/characterisation.md) |

While designing, run one bench at one corner: `signoff sim signoff/grelock.toml loop --corner typ`.

## Layout of the repository

| folder | what |
|---|---|
| layout/ | pd.tcl (the detector's top), pd_xor.tcl and pd_stage.tcl (its two halves), pd_lib.tcl (their drawing helpers), npn.py (the npn cells), extblock.py (the layer Magic leaves out), density.py (wires and cuts against each net's current), pd_rc.toml and pd_c.toml (`make layout-rc`), plot.py (the layout picture) |
| blocks/ | one block a file (refrx, vco, coil, div2_hbt, div2_cml, retime, pd, lpf, vwin, div4, cml2cmos) and grelock_core.spice, the analog top |
| rtl/ | the logic in SystemVerilog |
| model/ | the loop model (loop.py) and its parameter runs at the corner (params.py) |
| benches/ | osc.py (oscillator bench), loop.py (model and loop benches, with the settling run's bench models), lockcheck.py (the lock verdicts), spur.py (the spur bench), jitter.py (the jitter estimate), characterise.py (`make char`), spicelib.py (raw files, progress, device stress), the block decks, the plot scripts; README.md says how each bench works |
| flow/ | flow.py (the logic through OpenROAD, OpenSTA and KLayout DRC), config.mk, constraint.sdc and the flow's Tcl hooks, plot.py (the routed logic's picture) |
| tests/ | behavioural/ (the loop on ideal blocks), logic/ (the cocotb bench), test_model.py, test_lock.py (the lock verdicts), test_layout.py (the current report), test_spur.py (the spur measurement), test_jitter.py (the jitter integration and ISF), test_flow.py (the flow's report readers), test_characterise.py, cases/ (kvco.toml, the oscillator gain bench that test_model.py runs), faults/ (planted test bugs) |
| signoff/ | grelock.limits.toml and pd.limits.toml (locked), grelock.toml (cells, benches, rows, faults), pd.toml (the drawn detector: DRC, LVS, extraction, its row over mismatch, its layout fault), crossings.toml, pending |
| doc/ | datasheet.md, design_review.rst (the reviews' findings and the runs that cover them), failures.md, crossings.md, jitter.md, characterisation.md, plots/ |
