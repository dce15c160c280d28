grelock design review table
===========================

Each finding of the plan's three reviews (findings DR-1 to DR-19), each case of the second review of the plan
(cases 1 to 5), and each finding of the reviews of the landed design and of the revised plan (DR-20 to DR-59), in
our words: the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Severity: *high* breaks a binding row or the chip's function; *medium* breaks a row at a corner or
a mode; *low* costs margin or review effort. The status names the run that shows it; "pending" names the row or
item in signoff/pending.

Reviews of the plan and of the first build
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by, status
   * - DR-1
     - C3 loads the icp node through R3, so the planned filter's real poles gave PM 40 to 44 deg and 3.1 to 3.4 dB
       of peaking.
     - high
     - size from the exact Z(s); the model builds Z(s) from the netlist's elements at the corner.
     - model rows bandwidth_min, bandwidth_max, peaking, phase_margin at every corner; tests/test_model.py compares
       the model's Z(s) with an ngspice AC run of lpf. Met at every corner in the CI sign-off run at commit dc5671d (rows bandwidth_min, bandwidth_max, peaking, phase_margin); tests/test_model.py passes (the model's Z(s) against the AC run of lpf; the element values are fitted to an AC run of the same filter, so this check is partly circular).
   * - DR-2
     - The filter zero sits between peaking (too high) and relock (too slow).
     - high
     - flat varactor gain; zero placed with the model at each corner; fixed-phase release (DR-9).
     - model rows relock and peaking at every corner. Peaking and relock met at every corner in the CI sign-off run at commit dc5671d (relock over the release spread that the release deck measures at the corner).
   * - DR-3
     - The current stage's compliance and the 2fref ripple clip -I below vctrl 1.0 V at -40 C.
     - high
     - XOR steers an npn13G2v sink against a mirrored source; +-I within 5% over icp 0.4 to 2.0 V.
     - rows pd_iup_flat, pd_idn_flat, pd_off, pd_stress (benches/pd_icp.sp) at every corner. Met at every corner in the CI sign-off run at commit dc5671d (pd_iup_flat, pd_idn_flat, pd_off, pd_stress).
   * - DR-4
     - The logic's clock came from the oscillator, so disabling it froze the registers.
     - high
     - main domain on clk_ref = fref/4; en acts asynchronously.
     - cocotb scenarios enable through the registers and start-up with en low (row logic_scenarios). Met: logic bench scenarios en_regs and en_low_start (the CI sign-off run at commit dc5671d, scenario_failures = 0).
   * - DR-5
     - Count resolution, aliasing at half rate and a lock test that accepted slipping.
     - high
     - four 10-bit Gray counters on the feedback div4's edges; W = 84; lock within +-2 counts.
     - cocotb scenarios at 156.25, 280 and 330 MHz, a slow slip, the legal extremes; row coldstart. Met in the logic bench (the CI sign-off run at commit dc5671d): half_rate, far_280, beyond_low, beyond_high, slow_slip flagged and never locked; 300 and 312.5 MHz lock. 330 MHz lies inside the oscillator's reach at typical (band 15 reaches 5.366 GHz at vctrl 1.7 V) and locks, as 280 MHz does at slow_cold: the counts carry no absolute frequency, so the scenario judges each of these two against the bands' reach (the specification flags a reference outside the search's reach). Cold start met at every corner (row coldstart).
   * - DR-6
     - A grounded-bulk lv varactor at the window's top overstressed its oxide.
     - high
     - hv PMOS varactors in their own well; stress over vctrl 0.3 to 2.2 V in every band.
     - row osc_stress at every corner. Met at every corner in the CI sign-off run at commit dc5671d (row osc_stress).
   * - DR-7
     - Dividers and converters did not cover the oscillator's full reach; the converter chattered with no input.
     - medium
     - div2_hbt 4.0 to 5.9 GHz; cml2cmos with an enable, squelched.
     - rows div_ratio_* (benches/div_range.sp) and c2c_quiet (benches/cml2cmos_quiet.sp) at every corner.
       Met at every corner in the CI sign-off run at commit dc5671d (div_ratio_4g0, div_ratio_5g9, div_swing_*, c2c_quiet, c2c_squelch).
   * - DR-8
     - The power budget was understated (38 to 42 mW against 40).
     - medium
     - I = 0.5 mA with R1 doubled; two emitter followers.
     - loop bench power per supply; row power at typ. Met: 27.8 mW at typ (23.0 on vcc, 4.8 on vdd), the CI sign-off run at commit dc5671d, loop bench.
   * - DR-9
     - Relock from an arbitrary phase took 560 to 845 ns.
     - high
     - fixed-phase release of the four dividers with hold and pd_en, retimed by ref_p; filter retuned.
     - model row relock (worst over the release spread and both offset signs) at every corner; row release_phase
       (benches/release.sp). Fixed: the release is retimed on refrx's early reference tap, two inverters ahead of the detector's ref_p, the dividers leave reset at full swing and the filter is retuned; the first feedback rise lies 12.5 (typ), 23.1 (slow), 27.4 (slow_cold) and 26.6 degrees (fast) from quadrature (row release_phase met at every corner, the CI sign-off run at commit dc5671d). The early tap is refrx's fifth port, ref_e, which the block table now lists. The model's relock takes the spread the release deck measures at each corner: 221 to 334 ns (row relock, same run).
   * - DR-10
     - The loop deck stopped with "timestep too small" in div2_hbt's HBTs at legal conditions; the latch swing
       was 0.645 V at fast.
     - high
     - tolerances that carry every corner, shown not to move the typical settle time and lock phase; latch swing
       held to the plan.
     - row lock at every corner at its hardest reference; the smallest failing deck in tests/cases/; div_range
       bench's latch swing row. The deck with gear, abstol 1e-10, vntol 1e-5 and smooth sources ran through at every corner in the CI sign-off run at commit dc5671d and locked at all four (row lock; settle 183 to 218 ns). The stopping deck is tests/cases/hbt_stop_typ300.sp. A short typical pair of tolerances (150 ns after the release) differed by at most 1.8 ps; a full pair of settle time and lock phase was not run. The latch swing is 0.378 to 0.441 V at every corner (row hbt_latch_swing).
   * - DR-11
     - The loop bench cost 30 to 45 CPU minutes a corner.
     - medium
     - C1 and vctrl preset near lock from the band runs; start from 45 deg; fewer devices.
     - the loop bench's CPU minutes in its log (README). Not met: the loop bench took 47.6 (typ), 43.8 (slow), 63.8 (slow_cold) and 55.6 (fast) CPU minutes in the CI sign-off run at commit dc5671d, against 20, and the sign-off 76 minutes against 60 (pending: loop_time). The lock window is down to 370 ns (the transistor loop settles in 183 to 218 ns from the 45 degree start), the lock run leaves out the logic's side of the top, the loop's own model measurement skips the release deck, and no solver setting saves more than about 10% (the failure notes, DR-11 attempts 4 and 5).
       Status: met by the two-run form of DR-21: the loop bench took 27.2, 25.0, 33.4 and 32.3 CPU minutes a corner in
       the CI run of f0295ff, against 45.
   * - DR-12
     - With en low the follower sinks saw 1.9 to 2.2 V; at enable the bank switches saw 1.4 V.
     - high
     - sinks that stand the voltage or stay biased; plate bias independent of en.
     - osc bench: an en-low operating point and an enable transient inside osc_stress at every corner. Met at every corner in the CI sign-off run at commit dc5671d (osc_stress includes the en-low points and the enable transient).
   * - DR-13
     - The tank followed vcc above the loop's reach (about -100 MHz/V).
     - medium
     - biases filtered well below 1 MHz; centre tap decoupled.
     - osc bench prints pushing static and at 20 MHz; the datasheet states it. Fixed: pushing at 20 MHz 0.7 to 14.7 MHz/V, static -102 to -198 MHz/V (osc bench, every corner, commit 0086207); stated in the datasheet.
   * - DR-14
     - Kvco and the band choice were read from unsettled 2 ns sections.
     - medium
     - settled sections of 10 ns or more on the serving bands.
     - model parameters from settled sections; tests/test_model.py checks Kvco against a settled run. Fixed: the model takes its band curves and Kvco from 10 ns settled sections on the band that serves and its neighbours; tests/test_model.py checks Kvco against a settled run (within 1%).
   * - DR-15
     - A window exit during a temperature rise ended a good lock.
     - medium
     - vwin gates only the rise of locked; an exit while locked sets drift.
     - cocotb temperature-ramp scenario. Met: logic bench scenario temp_ramp (the CI sign-off run at commit dc5671d).
   * - DR-16
     - The watchdog ran on the feedback that fb_rst stops.
     - high
     - ref_ok from a missing-pulse detector in refrx; acts asynchronously.
     - rows refok_fall, refok_rise (refrx bench) at every corner; cocotb scenario of a reference lost during fb_rst.
       Met: ref_ok falls 7.0 to 11.6 ns after the reference stops and rises 0.7 to 1.5 ns after it returns at every corner (rows refok_fall, refok_rise); logic scenario ref_loss checks a loss during fb_rst.
   * - DR-17
     - Hold and reset were not released together (hold switches 16 to 21 ns late).
     - high
     - release retimed by a flop on ref_p; hold switches open within 1 ns.
     - release bench (first feedback edge within +-30 deg, hold opening time) at every corner. Met: hold switches open 0.25 to 0.32 ns after hold falls and the three retimed outputs lie within 0.03 ns (rows hold_open, release_spread, every corner); the first feedback rise lies within 27.4 degrees of quadrature at every corner (row release_phase, the CI sign-off run at commit dc5671d).
   * - DR-18
     - Relock after a lost reference started from vmid.
     - medium
     - holdover: pd_en low, fb_rst on, hold off; vmid only before the first search.
     - cocotb outage scenario checks that hold stays low and the relock. Met: logic scenario relock_holdover (hold stays low, same band, vctrl held within 50 mV).
   * - DR-19
     - Cold start to the locked flag reached the limit.
     - high
     - lock windows start at the release; two lock windows; shorter coarse search windows.
     - row coldstart at every corner (RTL in cocotb against the model). Met at every corner in the CI sign-off run at commit dc5671d: coldstart 6.44 to 6.71 us to the locked flag. The steady span of DR-31 adds 255 clk_ref cycles: coldstart_us = 8.258 at typ in the logic bench at commit 4a28d27, against the 7 us budget and the 10 us limit.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 28

   * - case
     - failing case
     - severity
     - fix
     - covered by, status
   * - 1
     - Relock was judged from one favourable phase; from 90 deg off it misses 400 ns.
     - high
     - fixed-phase release (DR-9); the relock row is the worst over the remaining spread and both offset signs.
     - model row relock; release bench. Fixed: the fixed-phase release (DR-9) and the relock row over the measured spread and both offset signs at every corner; the release row is met at every corner (27.4 degrees at most, the CI sign-off run at commit dc5671d).
   * - 2
     - The detector's npn13G2 sink had to exceed its 1.6 V limit.
     - high
     - npn13G2v sink; the loop bench judges every device and sets locked = 0 on any excess.
     - rows pd_stress and loop_stress. The sink is fixed (npn13G2v; row pd_stress met at every corner); row loop_stress, which the loop bench judges over every device in its deck, missed at fast on the detector's level shifter (2.639 V to the substrate against 2.625 V, the CI run at bdcf40e), which now runs 0.1 V below vcc; then at fast on the output converter's stage-3 PMOS (1.324 V against 1.32 V, the CI run at c0f1328), now on a filtered rail, and on the filter's hold shifter (0.25 mV over vcc), now bled below it. Met at every corner in the CI sign-off run at commit dc5671d (0.0 V at fast, where the hv PMOS wells on vcc sit at the 2.625 V limit itself; the next pair 3.7 mV inside its limit).
   * - 3
     - locked stayed high with the reference dead (its clock stops with it).
     - high
     - ref_ok clears locked asynchronously and keeps it clear until the lock detector passes again.
     - cocotb outage scenario checks the locked pin during the outage. Fixed: ref_ok clears locked at once; the ref_loss scenario checks the locked pin through the outage and while fb_rst is held (the CI sign-off run at commit dc5671d).
   * - 4
     - A reference just beyond band 15's reach slips slowly and reads as locked.
     - high
     - vwin comparators gate locked; a window limit in band 0 or 15 raises out_of_range.
     - cocotb slow-slip scenario; vwin bench rows. Fixed: vwin gates the rise of locked; the slow_slip scenario ends out of range in band 15 and never locked (the CI sign-off run at commit dc5671d); vwin rows met at every corner.
   * - 5
     - No row checked clk_out; the jitter estimate left out its converter.
     - medium
     - rows on clk_out's cycles, levels and duty into 50 fF; the jitter bench holds the output converter.
     - rows clkout_* (loop bench) and clkout_* (benches/clkout.sp) at every corner; jitter pending. Fixed for clk_out: rows clkout_* of the clkout deck and of the loop bench met at every corner in the CI sign-off run at commit dc5671d (duty 47.3 to 52.5% in the loop). The jitter bench holds the clk_out converter as an unshaped source: 0.008 to 0.019 ps of the 0.283 to 0.469 ps estimate (jitter bench at 8247f25, doc/jitter.md).

Reviews of the landed design with its drawn detector and of the revised plan
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by, status
   * - DR-20
     - Every grelock bench simulated the detector without its wire loads or its extraction, because grelock.toml
       had no layout key for pd, so spur_2fref was met on the bare schematic.
     - high
     - pd's layout key in grelock.toml, affordable once the loop runs in two parts (DR-21).
     - every grelock bench that holds pd simulates its extracted netlist; row spur_2fref (benches/spur.py) from it at
       every corner.
       Status: met: grelock.toml gives pd its layout; spur_2fref -46.9 to -50.2 dBc at the four corners on the
       extracted detector (CI run of f0295ff).
   * - DR-21
     - The whole-transistor lock run cost 45 to 87 CPU minutes a corner, 82 to 116 with the extracted detector.
     - high
     - the two-run form at every corner: a settling run with a behavioural oscillator and divider chain fitted to their
       benches at the corner, and ten reference cycles on transistors alone with every analog block, started in lock
       with a phase error of each sign.
     - the loop bench's settling run and transistor run pair (benches/loop.py, rows lock, lock_typ) at every corner, its
       CPU minutes a corner in its log; the whole-transistor run stays as `make loop-full`, outside CI.
       Status: the two-run form runs at every corner, 35.9 to 46.5 CPU minutes a corner with other runs beside it
       (`signoff sim ... loop` at 025aa56 and, for typ, 0ecb6ff). It locks at typ, slow and slow_cold; at fast the
       settling run settles and the pair corrects with exact counts, and locked reads 0 on stress alone: vwin's lcb
       reads 0.23 mV above vcc, which is the substrate limit at fast (-0.0003 V, rows lock and loop_stress pending).
       make loop-full at c02de8a (this drawing and filter, the former retime): typ locked,
       59.4 CPU minutes; slow_cold locked 0 on the former retime's stress, 79.8 CPU minutes.
   * - DR-22
     - The loop locked 11 to 20 deg from quadrature (7 to 23% of I) while pd_quad, on ideal drive, read -0.6 to
       +4.1%; at slow the start error reached about 43 deg where relock assumed 23.
     - high
     - pd_quad driven by refrx and the divider chain; the in-loop offset within +-5% of I (lock within 90 +- 4.5 deg);
       the model bench measures the lock phase on that drive and takes relock's spread against it.
     - row pd_quad on refrx and the divider chain at every corner; model row relock over the spread measured against
       the lock phase.
       Status: met: pd_quad +1.49, +0.69, -0.56 and +1.63% of I on the extracted detector and its real drive (CI run
       of f0295ff); relock 218 to 359 ns with the start errors taken against the lock phase.
   * - DR-23
     - The lock verdict took the final phase as the mean over its own stay window, so a lag decaying from 12 ps
       passed while never within 5 ps of its end.
     - medium
     - the final phase from a window after the stay window, and the drift across the stay window bounded.
     - tests/test_lock.py (the decaying lag must fail the verdict); loop bench row lock.
       Status: met: tests/test_lock.py (the 86 ns decaying lag fails, a settled lag passes).
   * - DR-24
     - The model and the loop bench compared loops at different operating points (gear against trap, band 8
       against 9, about 7% in gain), over a window three times the response, with time zeros 0.73 ns apart.
     - medium
     - one integration method at a step shown to converge in every bench that picks a band or reads Kvco; the loop's
       band and lock voltage passed to the model; a window of the response's length, both clocks from the first
       moved reference edge.
     - row model_agreement (loop bench) on one operating point, with the convergence figure printed once a corner.
       Status: met: model_agreement 2.26, 6.38, 4.67 and 5.39% (CI run of f0295ff); the band fit's half-step check
       within 0.03% at every corner.
   * - DR-25
     - Bandwidth was judged at one reference a corner from a 0.25 V chord of Kvco; with local slopes at three
       references it spans 12.7 to 16.8 MHz, above 16 MHz at two of twelve pairs.
     - high
     - the model bench's rows at 300, 306.25 and 312.5 MHz at every corner, each with the band the search picks there
       and the local Kvco from a settled small step at the lock voltage; the loop gain is compensated where the
       bandwidth leaves 8 to 16 MHz.
     - model bench at 300, 306.25 and 312.5 MHz, rows bandwidth_min, bandwidth_max, peaking, phase_margin and relock
       on every printed value at every corner.
       Status: met: bandwidth 10.96 to 15.51 MHz, peaking at most 1.94 dB, phase margin at least 58.7 deg, relock at
       most 359 ns at all twelve corner-reference pairs (CI run of f0295ff), after the filter's retune (R1 3.24 kOhm,
       C1 27.3 pF, C2 0.35 pF, C3 0.16 pF).
   * - DR-26
     - Every bench drove the clocks from ideal sources; at slow pd_quad moved from 9.65 to 11.68% of I with only
       the feedback's swing set to the divider's.
     - medium
     - every stimulus through its driver's output impedance with real edges, or from the driving block.
     - the block decks; row pd_quad on refrx and the divider chain.
       Status: met in every block deck. The release deck drives ref_in through 200 Ohm since its operating point
       starts from slow_cold's (release bench at 5a6b07b; the cause was div2_hbt's bias HBT taken to NaN through its
       self-heating node from a 0 V start, failure notes). The clkout
       and cml2cmos_quiet decks drive the converter through the oscillator's own buffer (vco_buf) from the tank's
       least swing: clkout_low_5000 reads 4.77% at slow (clkout bench at 0803da1), met at every corner.
   * - DR-27
     - The lock run held vwin, retime, both div4 and the feedback converter as capacitors, released pd_en from an
       ideal source, and its power left out their 0.6 mW and the logic's.
     - medium
     - the transistor run of DR-21 holds every analog block and releases through retime.
     - the loop bench's transistor run pair, rows power, loop_stress and clkout_*.
       Status: met: the transistor pair holds the whole analog top; power 29.2 mW at typ (CI run of f0295ff).
   * - DR-28
     - The drawn sink's ratio rests on emitter and ground wiring of about 20 and 11 ohm that the
       capacitance-only extraction does not see; added at typ, the sink fell from 1001 to 885 uA and the static
       ratio moved from 0.4 to 13.6%.
     - high
     - every emitter and source path below 0.5 ohm, or the sink's path an exact 1:5 copy of the master's; separate
       returns; one RC extraction outside CI to confirm.
     - row pd_quad and signoff/pd.toml's pd_zero_mean on the redrawn detector; `make layout-rc` (the RC extraction,
       outside CI), recorded.
       Status: met: make layout-rc at 5eecfcd reads the static sink ratio -0.48% with capacitance only and -1.34% with
       resistance (13.2 points before the redraw).
   * - DR-29
     - Single Via2 and Via3 cuts carried 0.5 to 1.2 mA and 0.4 um lines 1.2 mA, above the kit's current-density
       limits; the HBTs' substrate rings had no contact and the HBT row was 20 um from a tie.
     - medium
     - via arrays and widths from the kit's current-density table with margin; contacted rings strapped to gnd; a tie
       row between the HBT and steering rows.
     - tests/test_layout.py on the layout script's report of cuts and widths against each net's current;
       signoff/pd.toml (DRC, LVS).
       Status: met: every recorded wire and cut within the process specification's current density with a margin of
       1.5 (make layout); tests/test_layout.py passes.
   * - DR-30
     - The sink master sat 9.5 um from the sinks' centroid with no dummies; fb_p coupled 2.37 fF to nb, fb_n
       0.11 fF.
     - medium
     - a common-centroid sink array with end dummies and the master at its centre; mirrored jogs.
     - signoff/pd.toml, pd_zero_mean over its mismatch samples; the extracted coupling of fb_p and fb_n in the
       datasheet.
       Status: drawn: fb_p 19.05 fF and fb_n 19.12 fF, their couplings equal within 0.1 fF; pd_zero_mean not met:
       -6.90 to +4.77% of I over 10 samples, one outside (CI run of f0295ff, pending).
   * - DR-31
     - With the nearer-of-two compare disabled every logic scenario still passed; slow_slip was flagged
       through vwin, never through the count, and passed with the lock threshold at +-40 counts. A 0.1% slip with
       vctrl inside the window then proved to read as locked: two windows at +-2 reject only slips above about
       0.45%.
     - medium
     - scenarios nearest_neighbour and nearest_trial check the band searched against the nearest at vmid, with 16 fref
       placed so that the last compare decides; slip_fast and slip_slow hold the detector's current at zero with the
       oscillator 0.1% off. The lock qualification gains a steady span of 255 clk_ref cycles in which the count must
       not move (cold start 8.26 us at typ).
     - the logic bench's scenarios nearest_neighbour, nearest_trial, slip_fast and slip_slow (row logic_scenarios).
       Met: scenario_failures = 0 at commit 4a28d27 (`signoff sim signoff/grelock.toml logic`); on scratch copies
       the compare removed fails nearest_neighbour or nearest_trial, and the lock threshold at +-40 fails slip_fast
       and slip_slow (tests/logic/README.md).
   * - DR-32
     - The two-run bench did not fit its budget: 40 to 90 CPU minutes a corner against 25, and 380 to 440
       core-minutes for the sign-off against 8 x 45.
     - medium
     - the loop bench at most 45 CPU minutes a corner; the transistor runs decoupled from the settling run so that all
       run side by side; both configurations within 60 minutes with the faults, aiming at 30; each job costed from
       its logged rate with the critical path named.
     - each bench's CPU minutes a corner in its log; the sign-off's wall time in CI.
       Status: not met. In the CI run of ac08ed4 the loop bench took 41.5, 39.6, 51.4 and 49.3 CPU minutes a corner
       as logged beside up to 25 ngspice runs, the spec group 4270 s and the faults group 1473 s, and `.ci/run` 96
       minutes 49 seconds against 60 (README, Run time).
   * - DR-33
     - A 5 deg start corrects no faster than the oscillator's method offset (0.25%, about 0.9 deg a cycle):
       healthy, dead and reversed detectors all end the -5 deg run near +2.5 deg.
     - high
     - the transistor runs preset from the transistor oscillator's own band runs in the deck's method and step; the
       +-5 deg pair judged by its difference: the lag difference shrinks and the vctrl difference has the correcting
       sign.
     - tests/test_lock.py (the verdict on synthetic healthy, dead and reversed pairs with a 0.25% offset); the loop
       bench's transistor run pair, row lock.
       Status: met: tests/test_lock.py (healthy, dead and reversed pairs with a 0.25% offset); the pair corrects at
       every corner (CI run of f0295ff).
   * - DR-34
     - A release that restarts the dividers puts the first feedback rise 63 to 117 deg from the reference, and
       the first XOR pulse after pd_en lifts vctrl by 70 to 100 mV, so no +-5 deg start can be made.
     - high
     - fb_rst released at the deck's start so the chain runs through the run-in; the reference placed from a pre-run;
       pd_en and hold released through retime; the verdict from the second cycle.
     - the transistor runs' start error printed against +-5 deg (loop bench, start_error_deg).
       Status: met: start errors printed, within 1 to 5 deg of the aim at every corner (loop bench).
   * - DR-35
     - Measured from the loop's lock phase the release lands +22 to +43 deg at slow and -21 to 0 deg at fast,
       a 64.5 deg span that no whole oscillator cycle can centre; starts at +22 to +43 deg lengthen relock 15%.
     - high
     - the detector's in-loop offset cut (DR-22), the release kept aimed at quadrature, relock's spread taken against
       the measured lock phase.
     - row pd_quad on refrx and the divider chain; model row relock.
       Status: met through DR-22: the release stays aimed at quadrature; release_phase within 30 deg at every corner
       (CI run of f0295ff).
   * - DR-36
     - Counting oscillator cycles between ref_p rises reads 15 or 17 whenever an oscillator rise lies within
       the lag's sweep of ref_p: 43% of alignments over the +-5 deg runs.
     - medium
     - oscillator and clk_out rises counted between consecutive feedback rises (exactly 16 each), one feedback rise a
       reference cycle from the lag series.
     - the transistor runs' counts (loop bench, rows lock and clkout_*); tests/test_lock.py (the count on a synthetic
       edge list).
       Status: met: counts exact at every corner; the count windows sit midway between the counted rises, because a
       feedback rise can fall within a picosecond of an oscillator rise (a slow run read 17 with clk_out at 16);
       tests/test_lock.py.

Review of the landed two-run sign-off and of the revised plan
-------------------------------------------------------------

Findings DR-37 to DR-59. The rows marked open are not yet built; each names what stands in signoff/pending or in
the README's open list.

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by, status
   * - DR-37
     - retime alone with ref_e held at 0 V through 200 Ohm and a stop requested: 9 ns later q2 reads 0.32 V (typ),
       0.42 V (fast) and 0.27 V (slow_cold), hold and fb_rst stay low and pd_en high, so a reference lost while low
       gets no holdover.
     - high
     - the slave keeper's pull-down runs through an NMOS gated by the inverted request, its node held at vdd by a
       PMOS with 3.4 fF against the release's kick.
     - release-deck rows stop_low and stop_high (the reference stopped low or high through refrx, the last of q1 to
       q3, hold and fb_rst above 0.9 vdd and pd_en below 0.1 vdd, at most 1 ns); `make char-holdover` lost low and
       lost high.
       Status: met: stop_low 0.30 to 0.56 ns and stop_high 0.23 to 0.41 ns at the four corners (`signoff sim ...
       release` at 23f1a43) and at the five crossing corners (Crossings run 28). The holdover figures are in the
       characterisation: the output moves +42 to +1177 ppm in the first microsecond, set by the detector's charge
       between the loss and its turn-off, not by leakage (under 8 ppm).
   * - DR-38
     - lcb is pulled to vcc by xl7 with no DC current, and gate-drain coupling kicks it over vcc (2.6425 V at fast,
       2.661 V at ff_wcs_cold once the bench's step is cut); vwin's stress check had no substrate rule, and in the
       loop 0.23 mV over vcc held lock and loop_stress open at fast.
     - medium
     - the pull-ups that rest high, the bias and the low pair's tail run from a rail divided from vcc (6.7 kOhm over
       240 kOhm with 1 pF, 0.1 to 0.2 V under vcc), wells on vcc; the bench checks every node against 2.625 V. A
       first rail fed through 9 kOhm with the wells on it broke the core's operating point at fast (failure notes).
     - vwin_stress with the substrate rule at every corner and the crossings; rows lock and loop_stress at fast.
       Status: vwin rows met at the four corners (vwin_stress 23.9 mV at fast) and the five crossing corners
       (Crossings run 29); lock and loop_stress at fast from the loop bench (README, results).
   * - DR-39
     - the loop bench's pre-run stops at its operating point in the detector's master loop; on the plain deck the
       core's operating point failed in 1 (typ), 1 (slow), 17 (slow_cold) and 4 (fast) of 18 cases a corner.
     - high
     - not found yet. Three attempts on the detector (failure notes): the helper's collector on vcc (kept; core_op at
       the CI run of fb28acf 13, 10, 0 and 8 failures at typ, slow, slow_cold and fast, and the model and jitter
       benches stopped at slow; without it the loop bench's pre-run stops at typ and fast), 180 kOhm from vdd to es2
       (pd_off 0.66 uA), 1 MOhm from es2 to vbr (drawn on branch pd2, fast still failing, pd_off 0.52 uA). The ramp's
       faults below.
     - core_op bench (benches/core_op.py, row core_op) at every corner; ramp bench (rows ramp_bias and ramp_stress)
       at typ and slow_cold.
       Status: open (pending core_op, ramp_bias, ramp_stress); the loop decks keep their nodeset retry and gmin of
       1e-11 at fast. The ramp mended vco's pass device (well on its own source; with it the jitter bench stops at
       fast), the output converter's floating bias network (100 kOhm to gnd) and vwin's output-gate stack nodes (5 fF
       each). Open: the detector's dump into vdd and its
       en_b kick (drawn on branch pd2, not merged), and the typ vcc-first run's stop as the band switches' rfmode=1
       unknowns run away when vdd turns them on (with rfmode=0 on them it ends).
   * - DR-40
     - model_agreement compares the model with the settling run, whose oscillator is the model's own band curve.
     - medium
     - compare the model with the transistor pair's phase-step response.
     - open: not yet built; model_agreement still comes from the settling run, which its figure names.
   * - DR-41
     - the pair passes with the feedback converter's input tied low or a 270 deg lock.
     - medium
     - judge the logic's inputs over the pair and the lock phase in a window.
     - open: not yet built.
   * - DR-42
     - the pair and the settling run sit one band apart at typ, slow and fast, and the settling run idealises
       retime, vwin and the converter.
     - medium
     - both runs in the converged method's band and lock voltage, retime, vwin and the converter on transistors.
     - open: not yet built; each run prints its band and lock voltage.
   * - DR-43
     - the steady span demanded an exact count; a feedback edge in the synchronisers' aperture moves a locked loop's
       count by one at random, so four failures in a row could raise out_of_range on a locked loop.
     - low
     - the steady span's count may move by one count either way; a slip of 0.2% or more still moves it by two; the
       slip scenarios run at 0.3%.
     - the logic bench's aperture scenario (feedback edges on the reference edge, resolved either way by a seeded
       generator; eight starts each lock and hold, out_of_range never rises); slip_fast and slip_slow at 0.3%.
       Status: met: scenario_failures 0 (`signoff sim ... logic` at c50405b); the exact check fails the aperture
       scenario on a scratch copy.
   * - DR-44
     - pd_en, hold and fb_rst were timed against clk_ref with a 2.56 ns output delay, while retime takes them on the
       next ref_e rise.
     - medium
     - a virtual clock ref_e at clk_ref's period over 4 with ref_e's lead on clk_ref (0.29 to 0.63 ns, measured by
       flow/ref_e.sp) as source latency; retime's setup (0.3 ns) as the three outputs' output delay.
     - rows flow_setup and flow_hold at slow and fast.
       Status: met: setup 0.808 ns (the pd_en release path at slow), hold 0.102 ns, drc 0 (`signoff sim ... flow`
       at 3e6bfa2).
   * - DR-45
     - the flow's DRC figure leaves out the density deck's maximum-density and slit rules and the antenna deck.
     - medium
     - run the antenna deck and count density by rule.
     - open: not yet built; the datasheet states the global density rules left out.
   * - DR-46
     - five logic mutants pass all scenarios.
     - medium
     - scenarios for each.
     - open: not yet built.
   * - DR-47
     - pd_zero_mean spreads from the conversion mirrors and the master against the sink.
     - high
     - a larger master and conversion mirrors.
     - open: pending pd_zero_mean.
   * - DR-48
     - the RC extraction cannot see the HBTs' terminal nets.
     - low
     - a hand network of the emitter wiring.
     - open: not yet built.
   * - DR-49
     - the layout fault moves shapes outside its net.
     - low
     - a forgotten via on ln alone.
     - open: not yet built.
   * - DR-50
     - the settling run had to settle within 270 ns; slow_cold settled in 269.2 ns.
     - low
     - the stay window begins 400 ns (the specification's relock time) after the enable; settle_ns and its margin
       printed.
     - settle_ns and settle_margin_ns at every corner (loop bench).
       Status: met at every corner in the CI run (README, results).
   * - DR-51
     - the documents promise holdover without condition and omit open items.
     - medium
     - every figure from one named run, conditions stated.
     - read at review: the holdover now states its measured drift and its cause.
   * - DR-52
     - the sign-off costs 329 CPU minutes on a clean clone.
     - high
     - aim faults at short benches, measure only what rows need.
     - open: the README gives this run's wall and CPU minutes.
   * - DR-53
     - the budget did not add up and a third configuration sat in signoff/.
     - medium
     - cost every bench from logged rates; crossings outside signoff/.
     - open: not yet built.
   * - DR-54
     - an RMS comparison over ten cycles passes 0.6 of the gain.
     - medium
     - the worst per-cycle difference.
     - open: not yet built.
   * - DR-55
     - larger conversion mirrors add capacitance on n.
     - medium
     - measure before redrawing.
     - open: not yet built.
   * - DR-56
     - the drawn oscillator's range, Kvco at fast and tank resistance.
     - medium
     - widen the bank's steps if needed, budget the middle nodes, a hand network for the tank.
     - open: the oscillator core is not drawn.
   * - DR-57
     - xh7 pulls hcb to vcc with no DC current (2.683 V at ff_wcs_cold with the step cut); lc and hb rest at vcc.
     - medium
     - xh7, xh3 to xh5 and xl6 on the same divided rail as DR-38.
     - vwin_stress with the substrate rule at every corner.
       Status: met: hcb peaks under the limit at every corner; substrate margin 96.9 mV at fast and 102 mV at
       ff_wcs_cold (Crossings run 29).
   * - DR-58
     - clkout_missing counts oscillator rises between the first and last clk_out rise, so a converter delay near a
       whole oscillator period reads 1.
     - medium
     - match each clk_out rise to the oscillator rise that caused it.
     - open: not yet built.
   * - DR-59
     - rst_n released as supplies arrive: the search counts an oscillator whose bias still rises.
     - high
     - the datasheet asks 12 us from both supplies in range to rst_n.
     - ramp bench at aad2a80, four corners: bias settles 6.99 to 10.71 us after.
