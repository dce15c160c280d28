# benches/: the testbenches

Each bench is a plain ngspice deck (`.sp`) or a Python command script that runs ngspice decks, and each prints its
figures as `name = number` for `signoff`, which holds them to the rows of signoff/grelock.toml and signoff/pd.toml.
The sign-off tool supplies the kit models, `.param vdd vcc`, `.temp` and the cells under test at each corner. You
run one bench at one corner with `signoff sim signoff/grelock.toml BENCH --corner typ`; the datasheet gives the
figures of the CI run and the rows they feed.

Every stimulus reaches its block through the output impedance of the block that drives it in grelock_core, with
real edges:

| stimulus | driver in the benches |
|---|---|
| ref_in | CMOS driver, 200 Ohm, 100 ps edges (the SoC's driver, assumed) |
| divider chain input | the oscillator's emitter followers, 35 Ohm |
| clk_out converter input | the oscillator's own buffer (vco_buf), its inputs driven as the tank through 200 Ohm a side |
| fb_p, fb_n | the last divider's 6.25 kOhm loads |
| ref_p, ref_n at the detector | refrx's output inverters, 500 Ohm |
| vctrl | lpf itself (R3 and C3, hold low) |
| en, b0..b3, release requests | the logic's outputs, 1 kOhm |
| hold, fb_rst | the retime flop's output, 1 kOhm and 500 Ohm |

Every bench that picks a band or reads Kvco uses the model's method and step (trap, 2 ps, from model/params.py) and
checks it once a corner against a run at half the step (band_step_err_pct, at most 0.05%). The transistor loop decks
need gear at 4 ps to run, so they measure their own band and gain in that method. spicelib.py holds the shared
functions: the raw-file reader, the ngspice runner (a failed run raises and the bench exits non-zero), the
flattening of a deck down to kit devices, the progress lines, and the stress check:

| device | terminal pair | limit (V) |
|---|---|---|
| sg13_lv MOS | gate to any terminal, drain to source | 1.32 |
| sg13_hv MOS | the same pairs | 3.6 |
| npn13G2, npn13G2v | collector to emitter | 1.6, 2.2 |
| npn13G2, npn13G2v | base-emitter reverse; base-collector reverse | 1.6; 5.1, 7.0 |
| any junction to the substrate | MOS drain or source on the substrate, a PMOS n-well, an HBT's collector | 2.625 |

## osc (osc.py)

The oscillator bench holds the vco, its coil and lpf, which drives vctrl. It runs one transient a band code, with
vctrl stepped through flat sections at 0.3, 0.7, 1.2, 1.7 and 2.2 V, and reads each section's frequency from the
zero crossings of out_p - out_n over its last five cycles. Loads are 40 fF a side on out_p and out_n and 30 fF on
buf_p and buf_n. It then checks the stress limits at en-low operating points (bands 0 and 15, vctrl 0.3 and 2.2 V)
and through en rising in band 15 with a 1 mA, 60 ps kick into the tank. Pushing is read at the lock band and 1.2 V,
statically from runs at vcc and vcc + 25 mV, and at 20 MHz from a 5 mV tone on vcc whose crossing times are fitted
with an offset, a line, a drift and the tone's sine and cosine.

It prints f_low_ghz and f_high_ghz (band 0's lowest and band 15's highest frequency over vctrl 0.7 to 1.7 V),
overlap_pct (least overlap of adjacent bands as a share of the narrower), stress_margin_v, the reach over 0.3 to
2.2 V, Kvco over the bands, the lock band, pushing and the vcc current running and with en low. The varactors' bias
feed (5 kOhm) settles in about 2 ns, so 2 ns sections read 8 to 10 MHz behind a settled value. The sections are
fixed lengths, never a timer.

## model and loop (loop.py)

One script serves both. The model bench measures the blocks at the corner and runs the loop model (model/loop.py) at
300, 306.25 and 312.5 MHz. At each reference it takes the band that the logic's search ends on, the lock voltage on
that band's settled curve and the local Kvco from a settled step of +-50 mV. The lock phase comes from a short run
of refrx, the divider chain, pd and lpf on transistors in which the reference runs 3.5 degrees a cycle slower than
the feedback, so the lag sweeps through the lock point. A line through each cycle's mean detector current within 8
degrees of the zero gives the lock phase, and its slope must lie within a factor of 4 of the static XOR's, which
rejects a dead, reversed or misread detector. Relock is the worst over the release bench's start errors against that
phase and both 0.5% offsets. The bench prints bw_mhz, peaking_db, pm_deg and relock_ns at each reference, and
coldstart_us from the logic bench's cold start run on the corner's parameters. Its budget is 15 CPU minutes a corner,
and it took 26.4 to 31.1 in the CI run of c3a6a99 with about 25 ngspice runs sharing 8 cores.

The loop bench is the specification's two-run form, both forms with the extracted detector, at most three ngspice
runs at once. Each corner runs at its hardest reference (typ 306.25 MHz, slow and slow_cold 312.5 MHz, fast
300 MHz). The long runs print `# NAME run: T ns simulated` every 10 ns. Its budget is 45 CPU minutes a corner, and it took 44.6
to 57.6 in the CI run of c3a6a99.

The settling run holds refrx, pd and lpf on transistors:

| step | what the bench does |
|---|---|
| band search | the logic's search at vmid on the oscillator alone, each trial held 8 ns from its operating point |
| band curve | the found band held at ten levels of vctrl from 0.5 to 1.9 V; the level nearest the lock again at 1 ps (fit_step_error_pct_settle) |
| divider chain | the four dividers driven at 16 fref, loaded by the extracted detector and the feedback converter: swing, common mode, edges and delay |
| bench models | the oscillator as a phase integrator on the band curve with its measured port capacitance; the dividers as a delayed tanh pair behind the last stage's 6.25 kOhm loads, fitted to the chain's run |
| lock estimate | the settling deck run 120 ns from quadrature |
| settle | C1, icp and vctrl preset at the lock voltage, the detector enabled at 4 ns, 45 degrees from the lock estimate; gear at 10 ps |
| judgement | final phase the mean lag over 30 ns after a 100 ns stay window, which begins 400 ns (the specification's relock time) after the enable; every lag of the window within 5 ps of it, its mean period within 100 ppm; settle_ns and its margin to 400 ns printed |
| step | the reference advanced 10 degrees, and the model run at the same band and lock voltage (model_error_pct) |

The transistor pair holds grelock_core whole:

| step | what the bench does |
|---|---|
| preset | the same band search in the deck's method (gear at 4 ps, abstol 1e-10, vntol 1e-5), then two secant steps towards 16 fref |
| pre-run | the pair's own deck to 20.5 ns with the dividers running and the detector off; where the operating point fails, once more with .nodeset on every node of the detector from its own operating point |
| placement | the reference's phase moved smoothly from 10 to 17 ns so the last feedback rise before 20 ns lags ref_p by the lock estimate plus or minus 5 degrees |
| release | pd_en requested at 20 ns and retimed on ref_e |
| verdict | the pair's lag difference must end below half its start, and their vctrl difference must be 10 mV or more in the correcting sense |
| counts | exactly 16 oscillator and 16 clk_out rises between feedback rises, one feedback rise a reference cycle |
| power, clk_out, stress | each run over its judged cycles, clk_out into 50 fF; stress over the whole run |

locked is 1 only where the settling run settles and stays, the pair corrects, the counts hold and no device of
either form exceeds its limit. Each figure names its run by a suffix (`_settle`, `_tplus`, `_tminus`). The sources
carry no breakpoints (the reference is a tanh of a sine, the enable a tanh ramp), because the kit's HBT model fails
its Newton iteration where a breakpoint cuts the step.

`make loop-full CORNER=C` runs the former single-run form outside CI: grelock_core whole with the extracted detector,
preset from the deck's own band runs, a 45 degree start, a 500 ns lock window (settle within 400 ns, stay 100 ns) and the 10 degree step against the
model. It is one ngspice run of 60 to 80 CPU minutes a corner. lockcheck.py holds the lock verdicts of both forms.

## ramp (ramp.py)

The ramp bench powers up grelock_core whole from cold, with every leaf block on transistors and the extracted
detector, at typ and slow_cold. Each supply comes from a source behind 1 Ohm and ramps from 0 to its corner value
over 1 us. In the run vcc_first, vcc ramps from 0 to 1 us and vdd from 2 to 3 us, and the run vdd_first swaps them,
so one supply stands alone for a whole microsecond. Both runs then settle for 15 us. The logic's pins are held at
their reset values through the logic's 1 kOhm driver, whose high level is vdd as it ramps (hold and fb_rst high,
pd_en and fb_en low, band 8), en is held low as the SoC holds it, and ref_in is held low behind its 200 Ohm driver.

| check | how the bench reads it |
|---|---|
| bias_error_mv | every bias node at the end of the run against the same deck's operating point at full supply, the worst |
| bias_drift_mv | the largest change of a bias node over the last microsecond (printed, not judged) |
| stress_margin_v | the stress limits of the table above, and every well or body more than 0.4 V below a p-type terminal or above an n-type one, over the whole run |
| oscillator settle (printed, not judged) | the time from both supplies within range (the later source at the range's low end, -5%) until every oscillator bias node stays within 10 mV of its level at the run's end |

The bias nodes are those that set a block's currents or levels: the detector's pg, v0, s, vbr, vq, vls, lr, nb and
na, vwin's pb, nb and threshold taps t1 to t4, the oscillator's mirror (pg1, pg2, vbt, er), centre tap and base
bias (ct, vbc), its varactor biases (vnw, vs1 to vs3) and its buffer's vbf, div2_hbt's nrt, nrs2, vbck and vcb,
each div2_cml's nb, lpf's vmid, c1t and vctrl, and each converter's vi. The converters' nr floats with en low and is
left out. vwin's chosen thresholds rl and rh are comparator states, and the bench prints them beside the retimed
requests and the dividers' outputs without judging them. It also prints the five worst nodes and every check past
its limit.

With en low the oscillator and dividers are still, and the runs use gear at a 0.5 ns maximum step with ngspice's
default abstol and vntol. That step cannot represent the 5 GHz tank, and the run says nothing about whether the
oscillator starts while vdd is absent. At 5 ns, and later at 1 ns, the run stopped as vdd rose (timestep too small).
With rshunt 1e12 the slow_cold run stopped in the feedback converter's input pair, whose bases float while vdd is
low, so the bench's decks use rshunt 1e9. The operating point at full supply is the plain deck's, with the same
options, and a failure there fails the bench, after the ramps have run and printed all but bias_error_mv. A run that
stops fails the bench too, after the other order has run. At typ, rshunt 1e12 and 1e9 read bias_error_mv 0.111 and 0.106 mV
(vcc first) and 0.344 and 0.328 mV (vdd first), and the same stress margin with vdd first. The shunts move the
varactor biases by 9 mV in the operating point and the ramp alike. A ramp run costs about 6 CPU minutes, and a
corner 12 with one ngspice run at a time.

## core_op (core_op.py)

The core_op bench solves the operating point of grelock_core whole on the loop bench's deck, with the same pins,
drivers, loads and options and the same .ic presets of C1, icp, vctrl, the retimed requests and the div4 latches.
It drops the deck's receiver .nodeset and its gmin of 1e-11 at fast, so the deck is the plain one, with no nodeset
and gmin at its default. The bench first finds the lock band at 300, 306.25
and 312.5 MHz by the logic's search at vmid, using the oscillator alone in the deck's method (gear at 4 ps, 16 ns a
run). The lock voltage comes from one secant step on that band, and each neighbouring band is preset at the voltage
that would give the same output with the lock band's gain, clipped to 0.3 to 2.2 V. Every reference and band is then
solved twice, with the reference starting at its low and at its high level, because the level moves the failures.

Each operating point is the initial point of a two-step transient, since ngspice holds .ic nodes only there. ngspice's last resort, a transient operating point, is held to 10 ns at 1 ns steps (`optran 1 1 1 1n 10n 0`): its default of 10 us ran past 30 minutes at fast, where the oscillator starts in it, so a case that needs it for longer counts as failed. The
bench prints a `#` line for each case, one line for each failure with the case and the device or node that ngspice
names after "trouble with", and `failures = N`. The core_op row requires 0. It took 3.8 (typ) to 5.4 (slow_cold)
CPU minutes a corner on a shared machine, against a budget of 2, and 17.5 at fast, where one case ran on for 12
minutes in ngspice's transient operating point. The ten or eleven oscillator runs take 1.0 to 1.3 CPU minutes, a
converged case about 0.13 and a failing case about 0.6.

## spur (spur.py)

The spur bench trims the band as the logic's search does, takes the lock voltage and the local Kvco as the model
bench does, and then runs refrx, pd and lpf on transistors in lock with a behavioural oscillator of that gain. After
120 ns it records vctrl over 16 reference periods, resamples them at 256 points a period, removes the mean and a
fitted drift, and converts each tone of amplitude Vm at fm into narrowband FM sidebands, 20 log10(Kvco Vm / (2 fm))
dBc. It prints spur2_dbc and spur1_dbc. tests/test_spur.py checks the measurement on synthetic records.

## logic (tests/logic/)

cocotb runs rtl/ in Icarus against a plant that drives clk_ref, ref_ok, fb_q0, fb_q1 and vwin from the loop model
(LoopSim) on the typ parameters of tests/cases/plant_typ.json, which `make plant` rewrites. Each scenario runs in its
own simulation with seed 1, and the bench prints scenario_failures, coldstart_us and relock_flag_us.

| scenario | what it checks |
|---|---|
| reset_x | no X or Z on any output in reset or over 1000 reference cycles after it |
| coldstart, edge_300, edge_312 | locked within 10 us at the plant's reference, at 300 and at 312.5 MHz; held over four windows |
| ref_loss | a 600-cycle outage: locked low, ref_lost high, pd_en low, fb_rst high, hold low; a second loss during the hold; lock again |
| relock_holdover | a 1 us outage: no hold, same band, vctrl held within 50 mV, locked again within 5 us |
| relock_search | the oscillator moved 150 MHz during an outage: a new search finds a higher band and locks |
| temp_ramp | a warming drift takes vctrl out of the window: locked stays, status drift |
| slow_slip, half_rate, beyond_low, beyond_high | references beyond the reach: out_of_range, never locked |
| far_280, far_330 | out_of_range if 16 fref lies beyond the bands' reach over the window, else a lock |
| slip_loss | the oscillator moved 150 MHz while locked: lost lock, locked again |
| en_regs, en_low_start, rst_mid_search | enable through ctrl and through en, reset during the search |
| nearest_neighbour, nearest_trial | the search ends on the nearer band |
| slip_fast, slip_slow | the detector's current held at zero with the oscillator 0.3% off: locked never rises, out_of_range |
| aperture | every feedback edge on a reference edge, taken before or after it at random: eight starts, each locked at its first release and held over two windows, out_of_range never |

## Block decks

Each deck holds one block with its drivers and loads, as in grelock_core.

| deck | what it does |
|---|---|
| refrx.sp | the receiver from the 200 Ohm driver: ref_p and ref_n skew and duty, ref_e's lead, ref_ok's fall and rise after the reference stops high and low, stress |
| vwin.sp | slow vctrl ramps for the thresholds, hysteresis and chatter, 50 mV steps for the response, an AC run at 10 MHz for the load, en low, stress; the operating point starts from each comparator's state at 1.2 V |
| pd_icp.sp | icp swept 0.3 to 2.2 V with the XOR high, low and disabled: +I and -I flatness against icp = 1.2 V, the leakage with en low, stress |
| pd_quad.sp | the detector on refrx and the last divider, the filter's elements on icp, fb_p's rise placed a quarter period after ref_p's; the mean over ten periods from the twelfth, as a share of I (also signoff/pd.toml over mismatch) |
| pd_static.sp | the static sink ratio with the detector extracted with and without resistance (`make layout-rc`, outside CI) |
| lpf_ac.sp | the filter's impedance at 1, 10 and 100 MHz against its ideal element values, leakage, and the hold to vmid |
| div_range.sp | the divider chain at 4.0 and 5.9 GHz, 200 mV a side: ratio, swings, latch swing and base-collector voltage, stress |
| release.sp | refrx, the reference div4, retime and the chain at 16 fref at eight oscillator phases: the first feedback rise after a release against quadrature, the spread of the retime outputs, the hold switches' opening, retime's stress (retime_pairs.py lists its pairs) |
| clkout.sp | each clk_out converter driven through vco_buf from the tank's least swing at 4.8 and 5.0 GHz, and at 5.6 GHz at fast, with its second harmonic; duty, levels, missing cycles into 50 fF, stress |
| c2c_fb.sp | the feedback converter at 250 to 370 MHz, common mode 0.8 to 1.0 V: duty, missing cycles, stress |
| cml2cmos_quiet.sp | the converter with no input and en low, then with the input running as en falls: no output edge |
| div4.sp | both div4 at 370 and 312.5 MHz, and eight copies started from power-up states: ratio, start-up, stress |
| kvco.sp | the oscillator's gain from settled sections in band 8, which tests/test_model.py compares with the model's |

The release deck sets gmin to 1e-11 S and starts refrx's nodes at their low-reference state, without which its
operating point fails at slow.

## Scripts

corner_table.py prints a corner table from a sign-off run's values.csv. plot_tuning.py and plot_lock.py draw
doc/plots/tuning.png and doc/plots/lock.png for `make plots`.
