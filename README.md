# grelock

grelock is a clock-multiplier IP for the general clock generator of a system on chip in IHP SG13G2. You feed it a
300 to 312.5 MHz CMOS reference and it gives you 16 times that, 4.8 to 5.0 GHz, at clk_out. It is a wide-bandwidth
XOR-detector loop: an XOR phase detector driving a bipolar current stage into an on-chip passive third-order filter
(closed-loop bandwidth about 15 MHz), an NPN cross-coupled LC oscillator with MOS varactors and a 16-band MIM bank,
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

The table below is from the CI run of commit dc5671d: `.ci/run` on a clean clone, which runs pytest and then `signoff
run signoff/grelock.toml -j 8` on every row at every corner (its spec/values.csv through benches/corner_table.py).
Only SIGNOFF PASS is signed off; that run ended SIGNOFF OPEN (87 of 92 rows met), every row it found missed being on
the pending list. The loop locks at all four corners. Each corner runs the loop at its hardest reference (typ 306.25
MHz, slow and slow_cold 312.5 MHz, fast 300 MHz). "-" is a corner where a row does not bind. The loop bench leaves
the logic's side of the top (vwin, retime, both div4 and the feedback converter) out of its lock run, each replaced
by its input load; their own benches judge them at every corner. loop_stress reads 0.0 V at fast because every hv
PMOS well tied to vcc sits at vcc itself, 2.625 V there, which is the junctions' limit to the substrate.

Since then (figures from the CI run of b8102f8, stopped in the loop bench, and the runs named):
- The detector is drawn (layout/, `make layout`) and checked by signoff/pd.toml: DRC clean, LVS matched (70 devices,
  9 ports), 23430 um2, 1423 fF of extracted wiring; its fault ln_not_joined is caught by LVS. Its row pd_zero_mean
  (10 mismatch samples at typ) reads -0.56 to +5.75% of I, 2 outside +-5%: not met (pending).
- The spur bench runs at every corner: spur_2fref -50.84 (typ), -55.16 (slow), -53.00 (slow_cold), -48.16 (fast)
  dBc against -40, spur_fref -72.88 to -81.72 dBc against -45 (stretch), on the extracted detector.
- pd_quad's bench now loads the detector as in the loop; pd_quad misses at slow (+9.65% on the schematic, the sink's
  base rail; pending) where the former bench read +4.06.
- grelock's benches still simulate the schematic detector (without its former wire loads): with the extraction in the
  loop bench, its lock run needed 82 to 116 CPU minutes a corner, past the bench's 110-minute limit (pending:
  pd_extracted_loop). The CI run of commit 7bbc26a, which holds that choice, had not ended when this README was
  written.
- Jitter and the logic's flow are not built yet (signoff/pending).

CPU minutes a corner in that run (from each bench's log): loop 47.6 (typ), 43.8 (slow), 63.8 (slow_cold), 55.6
(fast), against the plan's 20 (pending: loop_time); osc 4.2, 3.6, 4.8, 4.8. The other benches print no CPU time;
wall minutes a corner in that run, from the file times of their run folders on the loaded machine (an upper bound):
model 9.2 to 10.0 (the release deck beside the band runs), release 3.9 to 5.2, div_range 1.1 to 1.4, refrx 0.8 to
1.2, logic 2.6 (once), every other block deck under 1. The sign-off took 76 minutes on 8 cores (the rows 3843 s, the
three planted faults 733 s, each caught), against the plan's 30 (60 at most), set by the loop bench at slow_cold;
the whole of `.ci/run` took 77 minutes.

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

The plots in doc/plots/ come from `make plots` at commit ce647bb (the blocks of the CI run): tuning.png is the
oscillator bench at typical, lock.png the loop bench at typical (settle 217.5 ns, model_error_pct 4.87, 45.4 CPU
minutes, as in the CI run). `make plots` rewrites both.

## Use

Tools the project needs on PATH: ngspice 45, Icarus Verilog, Magic and netgen (the drawn detector), `signoff` (the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands on the pending list), a Python with the klayout module ($PYTHON_EXE), and the IHP SG13G2 kit under
$PDK_ROOT. Each command checks the tools first and sets up what it needs (a local Python
environment, .venv, from requirements.txt).

| command | what it does | wall time (8 cores) |
|---|---|---|
| `make` | the main job: the whole transistor loop at typical, with progress lines as it runs; prints the loop's figures, draws build/main/lock.typ.png, then the verdict of `signoff sim` | about 50 minutes (the loop bench at typ took 47.6 CPU minutes in the CI run; `make` itself was not timed) |
| `make test` | the tests: pytest (the behavioural loop, the model against ngspice, the spur measurement), `make layout`, then `signoff run` of signoff/pd.toml (the drawn detector, two runs at a time) beside signoff/grelock.toml (every row at every corner), then the open items (signoff/pending) | 77 minutes at dc5671d, before pd.toml ran beside it; pd.toml's own run took 66 minutes beside grelock's in the CI run at b8102f8 |
| `make layout` | draws the detector: layout/pd.tcl in Magic writes build/layout/pd.gds (the npn cells from the kit's KLayout PCell first), which signoff/pd.toml checks and extracts; `make test` runs it first | about 10 seconds (9 s wall, timed once) |
| `make plots` | rewrites doc/plots/tuning.png and doc/plots/lock.png, stamped with the commit | about 55 minutes (the osc and loop benches at typ; not timed) |
| `make plant` | rewrites tests/cases/plant_typ.json, the logic bench's plant parameters, from the model bench at typ | about 5 minutes (`signoff sim signoff/grelock.toml model --corner typ` on a quiet machine took 5, on the blocks of dc5671d before the filter's bleeds, which the model does not see; `make plant` itself was not timed) |
| `make crossings` | the block benches at five crossing corners, outside CI (doc/crossings.md) | about an hour of CPU |

While designing, run one bench at one corner: `signoff sim signoff/grelock.toml loop --corner typ`.

## Layout of the repository

| folder | what |
|---|---|
| layout/ | pd.tcl (the detector's top), pd_xor.tcl and pd_stage.tcl (its two halves), npn.py (the npn cells), extblock.py (the layer Magic leaves out), plot.py (the layout picture) |
| blocks/ | one block a file (refrx, vco, coil, div2_hbt, div2_cml, retime, pd, lpf, vwin, div4, cml2cmos) and grelock_core.spice, the analog top |
| rtl/ | the logic in SystemVerilog |
| model/ | the loop model (loop.py) and its parameter runs at the corner (params.py) |
| benches/ | osc.py (oscillator bench), loop.py (model and loop benches), spur.py (the spur bench), spicelib.py (raw files, device stress), the block decks, the plot scripts |
| tests/ | behavioural/ (the loop on ideal blocks), logic/ (the cocotb bench), test_model.py, test_spur.py (the spur measurement), cases/, faults/ (planted test bugs) |
| signoff/ | grelock.limits.toml and pd.limits.toml (locked), grelock.toml (cells, benches, rows, faults), pd.toml (the drawn detector: DRC, LVS, extraction, its row over mismatch, its layout fault), crossings.toml, pending |
| doc/ | datasheet.md, design_review.rst (the reviews' findings and the runs that cover them), failures.md, crossings.md, plots/ |
