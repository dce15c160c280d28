# Design failures

Each failure met while building grelock, with its cause and its fix, newest last within each block. A run named
with a commit is where the failure was seen.

## Behavioural loop (tests/behavioural)
- **pi in .param.** ngspice 45 has no `pi` in a `.param` expression. Fix: the deck defines its own constant.
- **False jitter from under-resolved edges.** A 32.7 ps step with 40 ps edges gave 16 ps of false jitter and a
  false 370 ns settle. Fix: 77 ps edges and a 16.33 ps step.
- **Start lag read from edges.** The first feedback edge comes up to a cycle late, by when the lag has moved.
  Fix: the start is read from the oscillator's phase state at t = 0.

## Oscillator (vco, coil)
- **Tuning folded back above vctrl 1.9 V.** Accumulation-mode varactors have a U-shaped C-V, so Kvco changed sign.
  Fix: inversion-mode varactors with the n-well above the source/drain biases, monotonic over 0.3 to 2.2 V.
- **Varactor Q of 2 to 5.** The hv MOS bulk resistance grows with the finger count. Fix: single-finger devices in
  parallel, Q 25 to 150.
- **Tank over the substrate limit (2.73 V) and npn13G2 Vce 1.62 V at fast.** The centre tap sat too near vcc.
  Fix: the centre tap fed through 180 Ohm, npn13G2v in the core and followers.
- **Bank switch gate-drain 1.318 V at typ.** The bottom plates swung below 0 V. Fix: plates held at 0.2 V, gate
  capacitors against the coupling.
- **Singular-matrix warnings at slow with KLU.** Fix: the sparse solver and rshunt 1e12 in the bench.
- **Frequencies read low after a vctrl step.** The varactors' 5 kOhm bias feed settles in about 2 ns. Fix: the
  section lengths allow for it, and the model takes settled sections.
- **Overstress with en low and at each enable (design review DR-12).** en shunted the whole mirror, so the follower
  sinks saw 1.9 to 2.2 V and the bank plates returned to bias 50 ns after the tank started. Fix: en switches the
  tail's base only, everything else stays biased, and the mirror's HBTs are npn13G2v.
- **Pushing through the tank's common mode, attempt 1: 61 MHz/V at 20 MHz** (typ). The centre tap reached the
  varactors' channels through their couplings, and an RC filter at 180 Ohm would need 0.9 nF. Fix: the centre tap
  fed by a PMOS source on the filtered gate into a Vbe-multiplier shunt, 3.6 MHz/V.
- **Base-bias sink over its Vce at en rising** (attempt 1 of the centre-tap tracking, 2.33 V against 2.2 V). With en
  low the centre tap sat near vcc. Fix: the shunt holds the centre tap with en low too.
- **No oscillation in the enable run at slow.** The tail's base rose over 5 ns, so the start kick decayed. Fix: no
  capacitor on the tail's base, a doubled pass device and stronger en inverter, the kick 1 ns after en.
- **enb kicked above vdd at fast** (1.319 V). Fix: 30 fF on enb.
- **The oscillator bench over its 3 CPU minutes a corner** (3.5 to 4). The two 54 ns pushing runs add about 80 s.
  Not changed.

## Dividers (div2_hbt, div2_cml)
- **A three-level MOS CML latch did not divide.** The mirrored tail had 0.2 V left at vdd 1.14 V. Fix: a two-level
  latch with clocked tails and an AC-coupled clock.
- **Dividers stayed balanced in simulation.** A symmetric latch holds its balanced point in ngspice. Fix: the bench
  starts from the operating point and kicks each stage at 0.5 ns.
- **A replica-biased three-level version stuck at slow.** Its balanced state was stable at 105 C. Fix: dropped.
- **Swing decayed down the chain** (214 mV at fb, slow, 5.9 GHz). Fix: 2.5 kOhm/s loads to vdd, so each stage
  restores the swing.
- **Too much swing at fast and cold** (1.35 V node span). Fix: NMOS diode clamps.
- **Resistors 15 to 30% off.** The rppd head resistance was left out. Fix: R = 514 Ohm x l/um + 140 Ohm at w = 0.5 um.
- **div2_hbt output common mode 0.76 V.** The follower runs at a higher current density than the reference diodes.
  Fix: the level-shift resistor from 2.16 to 1.71 kOhm.
- **div2_hbt latch swing 0.56 (typ) to 0.64 V (fast) against 0.42 V** (design review DR-10, div_range at 1f77de3).
  The clock pairs' common emitter carries a rectified clock whose ripple charges the tail's capacitance. First
  attempt: an Nx = 2 tail at three times the reference's density, which cut slow's output swing to 243 mV. Fix: the
  reference at half the tail current and equal density, latch swing 0.378 to 0.440 V (c50a23f).
- **A reset that held the outputs at logic levels stopped the next stage.** The static level charged the AC
  coupling. Fix: in reset the master is forced and the outputs pulled near balance (later replaced, release phase
  attempt 4).
- **div2_hbt's reset switches too weak on 1.2 V.** hv NMOS conduct little at 1.14 V of gate. Fix: lv switches under
  hv cascodes at vcc/2.

## Detector and filter (pd, lpf)
- **Reference amplifier polarity.** Its inputs were swapped, giving 5.4 mA. Fix: swapped back.
- **Sink ratio off by up to 8%.** Unlike devices on the two sides. Fix: both sides built from identical units.
- **Sink base droop and ringing.** Fix: an NPN helper and the bypass on the master's collector.
- **Helper over-stress when disabled** (Vce = vcc). Fix: an hv NMOS cascode.
- **Vbe-stacked bias does not fit in vcc.** Fix: a regulated vcc/3 over Rset, so I R1 tracks.
- **A stacked Gilbert XOR has no headroom.** Fix: ref-switched tails on two fb pairs and a mirror comparator.
- **The loop ran open for 40 ns after each release of hold** (first loop run, typ). The disabled detector pulled its
  mirror rail to vcc, which took 40 ns to return. Fix: the bias stays on and en steers the source into vdd or icp;
  a cross-coupled hv level shifter replaces the slow pull-up.
- **The hold switches opened 16 to 21 ns after hold fell** (design review DR-17). A 100 kOhm pull-up charged a
  100 um gate. Fix: a 5 kOhm pull-up and a second inverter, 0.20 to 0.25 ns (release bench).

## CMOS blocks (refrx, div4, cml2cmos)
- **div4 over-stress at fast** (1.37 V). Miller kicks on light nodes. Fix: wire loads and 2 to 3 fF on the latch
  nodes.
- **refrx skew 8 to 10 ps.** The transmission gate passed the rise slowly. Fix: its PMOS widened, skew 4.2 ps.
- **cml2cmos: an inverter chain cannot amplify at 5 to 6 GHz** (gain 0.8 at slow). Fix: an npn13G2 common-emitter
  stage a side through a MIM, then self-biased inverters with a cross-coupled pair.
- **cml2cmos gave no output.** The self-bias resistors and fanout loaded the chain. Fix: 30 um resistors, fanout-1
  stages, a 120 fF first MIM.
- **cml2cmos duty irregular cycle to cycle.** The input bias settled in 12 ns. Fix: a 26 kOhm base resistor and a
  later window.
- **cml2cmos reference switch dropped 0.19 V.** Fix: the PMOS from 2 to 6 um.
- **cml2cmos duty 42% at slow_cold.** Stage 2's self-bias centred its own output. Fix: stage 2 biased from the fourth
  stage, so the duty loop covers stages 2 to 4.
- **cml2cmos over the stress limit at fast** (1.352 V). Fix: small neutralisation MIMs from the antiphase nodes.
- **First TSPC div4 over the stress limit** (1.48 V, -0.17 V at fast). Charge injection into floating nodes. Fix:
  minimum clocked devices, reordered stacks, small MIMs.
- **A MIM on the TSPC stage-3 foot stopped the division at fast.** Fix: the capacitor on the output node.
- **refrx without keepers 16 to 27 ps out of skew.** Fix: the transmission gate trimmed, 2 to 4 ps.
- **Loop simulation time.** 3.7 ms a Newton iteration, set by the MOS count. Fix: div4 from 40 to 22 MOS, refrx
  from 16 to 10, the band search on the oscillator alone.
- **div4 bench's operating point only by the transient fallback at slow_cold** (ffcdacc). Three TSPC nodes had no
  DC path with the clock low, in the product too. Fix: a weak keeper on a and b, a precharge on n2, a hold on n1,
  n1's MIM 3.4 fF (crossing run 13).
- **The feedback div4 over the lv limit at fast in the transistor pair** (-9.7 mV, xdfb.xff0.xp3, loop bench at
  ab4e7dd). The converter's output overshoots vdd while y sits below gnd. Fix: y's MIM 8.6 fF and x's 4.9 fF
  (025aa56).
- **clk_out's low level 11.43% of vdd at 5.0 GHz at slow** (clkout bench at d7bd971). The bench drove the converter
  from a guessed 150 mV source. Fix: the bench drives through the oscillator's own buffer (vco_buf) from the tank's
  least swing, 4.77%.

## The whole loop (blocks/grelock_core.spice, benches/loop.py)
- **First loop run did not lock** (typ). The detector's slow enable, a 203 mV last-divider swing and a lock at 70
  degrees. Fix: the fast enable, the last divider at s = 0.4, a 17 fF converter. It then settled in 237 ns.
- **Level shifter over the substrate limit in the loop** (2.650 V, typ). The icp ripple coupled into a node at vcc.
  Fix: the switch's NMOS driven from a follower.
- **trap stopped with "timestep too small"** in div2_hbt and the pd's helper HBT after NaN warnings of the HBT
  model's temperature limiting. Fix: gear in the loop bench.
- **The loop bench took twice its 15 CPU-minute budget** (25 to 34). The matrix load follows the MOS count. Fix:
  div4 and refrx slimmed, the band search on the oscillator alone.
- **CI stopped the loop bench at 30 minutes** (4cb6df1). Fix: `minutes = 60` (4c616d2).

## Logic (rtl/, tests/logic)
- **Status bits in reverse order.** Fix: packed as the register table.
- **The bench read rdata at ack's edge,** before it changed. Fix: read 1 ps later.
- **330 MHz lies inside the oscillator's reach at typ** (5.28 GHz locks inside the window), so no count can flag it.
  Fix: far_280 and far_330 judge against the plant's reach; beyond_low and beyond_high check true misses.
- **The temperature ramp lost lock on measured parameters.** The band curves were held flat beyond the window. Fix:
  they carry on with their end slopes.
- **refrx bench stopped at the operating point at slow_cold.** The reference div4's nodes float at DC. Fix: .ic on a
  and b for the operating point.
- **vwin hi chattered at fast.** Switch charge kicked the reference. Fix: 1 pF on each reference node.
- **vwin lo never rose at slow_cold.** The hv pass device passed 0.15 V. Fix: a cross-coupled lv PMOS pair.
- **vwin stress margin negative at fast** (-0.03 to -0.11 V). Trap ringing and the bench's 1 ns steps. Fix: gear,
  10 ns steps, 10 fF on the down-shift nodes, slower hv inverters.
- **pd mean at quadrature -7.2% of I at slow_cold** (attempt 1 of the trim). The turn-off path has one more mirror.
  Fix: the sink inverter's pull-up narrowed, -3.6% at slow_cold.
- **A loop slipping by 0.1% read as locked** (slip_fast, slip_slow at 1eb2f4d). +-2 over 672 counts passes slips
  under 0.45%. Fix: a W/2 window then a 255-cycle steady span whose count must not move; cold start 6.57 to 8.26 us.
- **The steady span's exact count failed a locked loop** (design review DR-43, the aperture scenario on the RTL of
  4a28d27). In lock a feedback edge that lands in the synchronisers' aperture moves the count by one at random, and
  the fixed-phase release repeats that phase at every attempt, so a locked loop fails about half its
  qualifications. Fix: the steady span's count may move by one count either way. A slip of 0.2% or more still moves
  it by two, and the slip scenarios run at 0.3%.
- **vwin bench's operating point only by the transient fallback at fast.** Newton from 0 V misses the hysteresis
  state. Fix: the comparators' nodes set near their state at 1.2 V, 1000 iterations (crossing run 14).

## Loop model (model/, stage model of benches/loop.py)
- **Relock missed its margin at the slow corners with the first filter** (417 ns at slow, 2423842). R1 C1 set the
  slow term. Fix: R1 3.6 kOhm, C1 23.8 pF, C2 0.50 pF, relock 218 to 327 ns (5927188).
- **Kvco 6% low from a quadratic fit.** The tuning curve is S-shaped. Fix: Kvco over one grid step at the lock.
- **Band curves flat beyond the window.** Fix: carried on with their end slopes.
- **Model and loop bench at two operating points (design review DR-24).** Gear and trap pick different bands. Fix:
  one method and step (trap, 2 ps) for every band and Kvco run, checked at half the step.
- **Bandwidth judged at one reference, from a chord (design review DR-25).** Over three references it spanned 12.45
  to 17.51 MHz (a942937), since Kvco spans 104 to 148 MHz/V at the lock points.
- **Attempt 1: six varactor segments** (not kept). The ripple went but the gain stayed high, 17.1 to 19.6 MHz at fast.
- **Attempt 2: the filter screened with the model over the twelve pairs** (kept): R1 3.24 kOhm, C1 27.3 pF, C2 0.35
  pF, R3 2.0 kOhm, C3 0.16 pF. No filter held relock under 360 ns with peaking under 1.9 dB.
- **The release aimed at quadrature, the loop locks at 70 to 85 degrees (design review DR-22, DR-35).** Fix: the
  model bench measures the lock phase on the detector's real drive and takes relock's start errors against it.
- **The lock-phase deck's operating point failed at slow.** Fix: gmin 1e-11 and refrx's start state.
- **The planted fault pd_current_halved was not caught** (CI run of f0295ff). The lock-phase sweep missed the zero,
  so the bench stopped. Fix: the sweep centred on quadrature and moved while the current keeps its sign, a line 8
  degrees either side and a slope within a factor of 4 (cb8c388).

## The fixed-phase release (retime, the dividers' reset, benches/release.sp)
- **The retime flop never released.** A NOR PMOS sat on the inverted request. Fix: gated on the request.
- **The first feedback rise after a release missed quadrature by up to 85 degrees.** Attempt 1 (623ad8b) and
  attempt 2 (c50a23f) read up to 137 and 175 degrees: the release path moved 0.4 ns over the corners and the first
  stage's output crossed zero near the release. Attempt 3 (not committed) let each master go late, and the next
  stage ran like a ring. The final version of that round (2a9f7c5) met typ but slipped counts at slow.
- **retime's flops over the stress limit** (loop bench at 50221f7, 1.369 V at fast, 1.361 V at slow_cold). Floating
  nodes took charge from neighbouring gate edges. Attempt 1 and attempt 2 (not committed) left 0.114 V over or cost
  11 degrees of release. Attempt 3 (f64496a) read -0.009 V at fast and its release deck failed at slow, so it was not
  merged. Attempt 4 (c99caa4, ab4e7dd): every node driven at all times by always-on weak inverters, a stop set
  through one device a node; release bench +0.0105 V at fast, and the pair locked at slow_cold.
- **The loop deck stopped at a source's breakpoint (design review DR-10).** The HBT model fails Newton where a
  breakpoint cuts the step (tests/cases/hbt_stop_typ300.sp, 8a3f37a). Fix: sources without breakpoints, abstol
  1e-10, vntol 1e-5.
- **The start error came out 180 degrees off** (925584d). The pre-run's reference delay moved the chain's start
  state. Fix: the lock run is the pre-run's deck, then the reference's phase moves smoothly to its place.
- **The loop bench still took 41 to 54 CPU minutes a corner** (design review DR-11, attempt 2, 925584d). The run's
  length sets it. Done: C1 and vctrl preset, the band search on the oscillator alone.
- **vwin bench stopped at its operating point at ss, bcs, -40 C** (Crossings, run 1). Fix: .nodeset of both outputs
  low.
- **vwin stress margin -26.5 mV at ff, -40 C, wcs passives and HBT, 1.26 V** (Crossings, run 4). ld falls 87 mV
  below gnd after lcb's fall. Attempt 1 (15 fF) broke the operating point. Not mended; listed.
- **pd mean at quadrature +7.4% of I at ff, 105 C, wcs** (crossing run 1). The trim is a MOS delay while the sink
  follows the HBT corner. Not mended then; attempt 5 reads +4.80% there.
- **clk_out at 5.6 GHz at ss, 105 C, bcs: low 12.6%, high 84.9% of vdd** (crossing run 1). The ss converter does not
  follow the fast oscillator to full swing. Not mended; listed.
- **c2c_fb stress margin -6 mV at ff, -40 C, wcs** (crossing run 1). Mended by the per-pair check below.
- **Release phase, attempt 4** (2cb9cfc). Every stage held at full swing in reset with its clock inputs pulled to
  the running centre, so the count no longer moves with the oscillator's phase. Missed by 2.7 degrees at slow_cold.
  The release bench also needed gmin 1e-11 at slow.
- **Release phase, attempt 5** (106849a, 7e63077). retime clocks on ref_e, two inverter stages ahead of ref_p, which
  leads more at slow than at fast. Met at every corner, 12.5 to 27.4 degrees. The release bench needed a .nodeset of
  refrx's nodes.

- **The keeper cut at a stop (design review DR-37).** A stop requested with the clock held low did not set retime
  (Crossing misses, below). Fix: the slave keeper's pull-down xqkn runs through xqcn, an NMOS gated by the inverted
  request, so the set PMOS xqsp meets only the weak xqkp while a stop stands; xqcp holds the cut node qk at vdd so it
  never floats. The release deck's new stop runs hold the reference low or high through its 200 Ohm driver and ask
  the stop 2 ns after the third fall: q1 to q3, hold and fb_rst pass 0.9 vdd and pd_en falls through 0.1 vdd within
  0.30 to 0.56 ns with ref_e low and 0.23 to 0.41 ns with ref_e high over typ, slow, slow_cold and fast, and the release
  rows read as before (`signoff sim signoff/grelock.toml release --corner typ,slow,slow_cold,fast -j 2` at 23f1a43).
- **The keeper cut's node kicked over vdd.** The first form of the cut had no capacitor on qk. When a release raises
  the inverted request, xqcn's and xqcp's gate overlaps lift qk before xqcn conducts, 1.303 V at typ (0.10 V over
  vdd), which took retime's stress margin at typ from 0.068 to 0.017 V in the release runs. Fix: 3.4 fF of MIM on
  qk (1.239 V at typ); a wider xqcp raised the kick, since its gate overlap grows with it. The stop runs now set
  retime's least margin at fast (8.7 mV, ckb 51 mV over vdd as the three q nodes rise with the slave shut, against
  11.5 mV in the release runs).
## Integration (the analog top with every block, the sign-off runs)
- **The loop bench on the whole top cost 75 to 119 CPU minutes a corner** (design review DR-11, attempt 3, 00a0d8c).
  Fix then: the logic's side of the top left out of the lock run (later restored in the transistor pair).
- **The loop deck's solver settings, DR-11 attempt 4** (bdcf40e). No option saved enough; matrix load is 80% of the
  time. Not mended.
- **The model's relock assumed a +-30 degree release spread.** Fix: the model bench takes the release bench's spread.
- **tests/cases/plant_typ.json was stale** (CI run at 546b1d7). Fix: `make plant`.
- **far_280 at the window's end.** Fix: a reference within 30 mV of a window end may lock or raise out_of_range.
- **The loop bench's lock window too short** for the slow_cold settle. Fix: 450 ns, later 370 ns.
- **DR-11 attempt 5: the window and the model's runs** (c0f1328, dc5671d). A 370 ns window and the release deck out
  of the loop bench: 43.8 to 63.8 CPU minutes, sign-off 76 minutes.
- **The pd's level shifter over the substrate limit at fast** (CI run at bdcf40e, 2.639 V). Nodes rested at vcc.
  Attempts 1 to 3 left a kick, raised pd_off or loaded icp. Fix: the latch from vls, 0.1 V below vcc, ln from an hv
  diode level, the dump a PMOS on l.
- **The output converter over its lv limit in the loop at fast** (f0f0068, -3.7 mV). Attempt 1 (neutralisation)
  and attempt 2's smaller stage cost clk_out's levels. Fix: stages 2 and 3 on a filtered rail, 20 mV below vdd.
- **The filter's hold level shifter at the substrate limit in the loop at fast** (-0.25 mV). hb and hd rested at
  vcc. Fix: 200 kOhm bleeds to gnd.
- **The landing sign-off of commit 9651cbd failed.** A comments-only edit broke the fault patch's context. Fix: the
  patch rebased; after any block edit, `git apply --check` each patch in tests/faults/.
- **c2c_fb_stress read -4 mV at fast** (bdcf40e). The bench bounded every pair by the node span. Fix: each terminal
  pair checked, 21 mV.
- **The release deck's operating point fails at ss_bcs_cold** (Crossings, run 11, c0f1328). The kit's HBT
  operating-point failure. Not found yet; listed (crossing_ss_bcs_cold_release).

## The loop bench in two runs (benches/loop.py, benches/lockcheck.py)
- **The band fit moved 0.095% at half its step.** The curve and the check came from different decks. Fix: each level
  its own run held from the operating point, 0.026%.
- **No progress lines in the sign-off's runs.** Fix: the runs stop every 10 ns of simulated time to print.
- **The settling run started 53.5 degrees from its lock** (7f0015f). Fix: a 120 ns pre-run gives the lock estimate.
- **The pair's lock point from its vctrl slopes read -18 degrees.** Not proportional to the lag. Fix: left out.
- **The two forms search different bands at typ.** Gear runs 0.35% slow. Each form is preset from its own runs; not
  changed.
- **The pre-run placed the pair 25 degrees late at slow** (a5bab49). Its deck differed from the pair's. Fix: the
  pre-run is the pair's own deck.
- **The fast corner's pre-run never left its operating point** (50221f7). Fix: gmin 1e-11 at fast only (5048321).
- **Retime's flops over the lv limit in the transistor pair** (50221f7, 5048321). Mended in retime attempt 4 (The
  fixed-phase release), which moved the miss at fast to the feedback div4 (CMOS blocks).
- **The pre-run's operating point failed at typ after retime's attempt 4** (`bash .ci/run` at 857e75c). Fix: a
  retry with .nodeset on every node of the detector from its own operating point.
- **At fast, vwin's lcb above vcc** (0.23 mV, loop bench at 025aa56, once the div4 was mended). xvwin.xl8's drain
  reads 2.6253 V against the substrate limit of 2.625 V, which is vcc at fast. No device drives it above vcc, and
  ngspice accepts a node within reltol of its solution. reltol 1e-4 and a stronger xl7 each broke the operating
  point, and trtol 1 read the same. Not mended: lock and loop_stress stay listed at fast.
- **The whole core's operating point fails on the plain deck in the detector's master loop** (core_op bench, no
  nodeset, gmin at its default). ngspice names a master npn (xqr), the helper xqh or, twice at slow_cold, the
  feedback converter's xqr, after every stepping has failed or at the first time step. Of each corner's 18 cases,
  1 failed at typ, 1 at slow, 17 at slow_cold and 4 at fast. No bias loop of the detector has a second DC
  solution: from zero current the OTA pulls pg down, and the follower xqh lifts vbr as soon as vq rises. Two
  conditions make the master loop's operating point hard to find. First, es2 (with es) has no DC path while the
  switch xmsw is off. Second, the helper xqh is saturated at every corner, because xmhc's threshold drop puts hc
  below vq (Vce 0.40 V at typ, 0.33 at slow, 0.17 at slow_cold, 0.48 at fast). Which case fails moves with any
  change to the deck. In a failing typ deck, 1 MOhm from es2 to gnd, selft=0 on the detector's HBTs or dropping the
  receiver's nodeset each gave convergence, while .ic on the div4's TSPC nodes or 1 MOhm on the enable gate's nx did
  not. Over the four failing fast decks and the failing slow one, selft=0 on the detector's HBTs left one failing
  and 1 MOhm from vq to vbr left three. With hc tied to vcc, two of five failing fast, slow and slow_cold decks
  still failed. Mended in part by attempt 2.
- **Attempt 1 on the core's operating point: 180 kOhm from vdd to es2** (not kept). With it es2 rests at vdd while
  the switch is off. core_op still failed in 5 cases at typ and 16 at slow_cold, and at typ pd_off rose from 0.027
  to 0.659 uA, because a DC path on es2 lets the sinks conduct inversely into icp when icp lies below vbr, and
  pd_quad moved from 1.49 to 2.04% of I.
- **Attempt 2: the helper xqh's collector on vcc, xmhc removed** (kept; see the CI run of fb28acf below). Its Vce becomes vcc less vbr, 1.5 to 1.7 V
  over the corners. On the schematic detector at slow_cold, core_op's failures fell from 16 to 4, and every failure
  in xqh went. On the drawn detector core_op then failed in 0 cases at typ (1 before), 2 at slow (1), 4 at
  slow_cold (17) and 6 at fast (4). Every case left fails in a master npn (xqr), 11 of the 12 with the reference
  starting low. One fast case (300 MHz, band 3, reference low) ran on in ngspice's transient operating point after
  source stepping had failed, and was stopped after 12 minutes. At typ pd_quad reads 1.35% of I (1.49 before)
  and pd_icp is unchanged (pd_off 0.027 uA, stress margin 0.098 V). Not mended: the loop decks keep their nodeset
  retry and the gmin of 1e-11 at fast.
- **The CI run of fb28acf failed on operating points that attempt 2 and the pass device's well moved.** At slow the
  model bench's lock-phase pre-run and the jitter bench's edge run stopped at their operating points (trouble in the
  oscillator's mirror npn xqr), and at fast the jitter bench's edge run stopped at 13.3 ns in a detector sink npn.
  On scratch copies of that commit, the jitter bench read: with the pass device's well back on vdd alone, fast 0.2830
  ps and slow still failing; with the detector of 03d26b7 alone, slow 0.4688 ps and fast still failing; with both,
  slow 0.4690 and fast 0.2832 ps, as in the CI run of ac08ed4. Both were reverted (35068d4), and a run of the osc,
  model, loop, jitter, spur, core_op, pd_icp and pd_quad benches at the four corners on a clean clone of that commit
  then read the model and jitter rows at every corner (jitter 0.3453 / 0.4690 / 0.3513 / 0.2832 ps), but the loop
  bench's pre-run stopped at its operating point at typ and fast, its nodeset retry too (trouble in a detector
  master npn, x265), so lock failed at two corners. Not mended: both changes are back as in fb28acf, whose CI run
  locks at every corner and stops the model and jitter benches at slow (and jitter at fast). DR-39's operating point
  decides which bench stops, and no form of the detector tried here converges everywhere.
- **Attempt 3: 1 MOhm from es2 to vbr** (drawn on branch pd2 as sixty 32 um rppd segments over the helper, with
  the dump into a vcc-derived node and 100 fF on en_b, DRC and LVS clean; not merged). With the switch off the
  sinks' emitters rest at their base. core_op at slow_cold read 0 failures of 18 before and after, pd_quad 1.17% of
  I at typ (1.35 before) and 1.43% at fast (1.52), but pd_off rose from 0.027 to 0.520 uA at typ, because with icp
  below vbr the sinks conduct inversely, fed from vbr through the bleed, and at fast core_op still failed in 5 of
  the first 8 cases, each in a master npn. Not merged: it does not mend fast and it costs pd_off; the other corners,
  the loop and the ramp were not run on it.
- **The detector's sink HBT over its c-e limit at slow_cold** (settling run, 2.229 V against 2.2 V). Listed then; the
  CI run of c3a6a99 reads a positive margin there.
- **model_agreement 22.12% at slow** (50221f7). The model's step response crossed zero later. Cause not found; the
  CI run of c3a6a99 reads 6.38%.

## The drawn detector (layout/, signoff/pd.toml)
- **The quadrature bench did not load the detector as the loop does.** Fix: +-I read with icp held, the mean read
  into the filter's elements with the divider's feedback (0179e5d).
- **The mean at quadrature drifts with temperature.** The cause is the sink's base rail vbr (below).
- **The drawn detector's mean at quadrature spread over mismatch.** The wiring of the inverter nets slowed the
  conversion. Attempt 1 (19b597c) sigma 14.3%, attempt 2 (a30e03e) 9.3%, attempt 3 (a7c7c9b, links beside their
  devices) 4.1%, as the schematic.
- **The drawn detector missed pd_quad at slow_cold** (CI run at b8102f8, -11.7%). The conversion's wiring. Mended by
  attempt 5 of the mean at quadrature (-1.00%).
- **The loop bench on the extracted detector ran past its limit** (CI run at b8102f8). The extraction holds about
  1,100 capacitors. Met later by the two-run loop bench.
- **The sink's ratio rested on wiring that the extraction cannot see** (design review DR-28). Fix: the emitter network
  redrawn, -1.34% with resistance against -0.48% without (`make layout-rc` at 5eecfcd).
- **Vias over their current; HBT substrate untied** (DR-29). Fix: cut arrays and widths from the current-density
  table (layout/density.py), every npn ring contacted. xmn3 and xmn4's ring ties are not drawn.
- **fb_p's coupling to nb** (DR-30, 2.37 fF). Fix: the quad mirrored with its jogs and shielded.

## Detector mean at quadrature (pd, pd_quad bench)
The pd_quad bench loads the detector as in the loop. Rows: pd_quad (nominal, four corners) and pd_zero_mean (10
mismatch samples). Figures are imean_pct, % of I, nominal as typ / slow / slow_cold / fast.

- **Mean at quadrature +9.7% of I at slow with the filter on icp** (0179e5d). Each turn-off of the sink lifted its
  base rail vbr 50 to 90 mV, so the sink ran short while on. Fix: attempt 1.
- **Attempt 1: 1 pF on vbr** (6b3b774): +0.9 / -1.3 / -3.0 / +1.2; pd_zero_mean still missed on the spread.
- **Attempt 2: XOR and conversion at twice the current** (8d3f0e4). The spread did not fall, since the HBT's
  per-device area spread dominated.
- **Attempt 3: master and sink of Nx = 1 units** (c94bfee): both rows met, -2.6 to +4.6 over mismatch.
- **Attempt 4: base follower at 200 uA** (a1dd6d0): -0.15 / +0.02 / -0.63 / -0.72, both rows met.
- **Attempt 4 read +4.8 to +9.1% of I on the real drive.** The XOR answers fb's CML edges later than ref's CMOS
  edges. Fix (attempt 5): a weak xi2n delays the sink's turn-off by as much.
- **Attempt 5 on the extracted detector: xi2n 1.4 um** (5eecfcd): +1.08 / +0.36 / -1.00 / +1.22.
- **Attempt 5 at the crossing corners** (f6bde5e): +0.46 to +4.80%, all within +-5%.
- **Attempt 5 over mismatch: pd_zero_mean missed** (`signoff run signoff/pd.toml -j 2` at 41d75f4): -9.32 to +6.57%
  of I, sigma 5.0, four samples outside. The schematic spreads -1.21 to +6.00% (293782d), so the drawing more than
  doubles the spread. Not fixed; pending.
- **Attempt 6: the wiring split by group, and the gap's links reordered** (ba1bfa0, 8dfb8cf): -9.09 to +6.50%, no
  gain, so the drawing went back to that of 33483d1 (b0cd3e2). Sample 3 misses through the wiring and sample 4 on its
  own draw. Not fixed; pending.
- **The quadrature bench's own errors.** The first real-drive bench read fb's phase in a short run and moved the
  divider's drive to quadrature, but the divider's AC coupling settles over about ten periods (fb's lag drifted
  30 ps), and the detector's own kick on fb changes with the phase (0.65 degree on the extracted detector). Fix: the
  mean from the twelfth period, a second short run that corrects the move. The operating point stopped in the
  feedback converter's HBT at slow_cold and fast with the release bench's receiver nodesets (kept out), and one
  slow_cold run stopped in the helper's HBT at a 20 ps step limit (10 ps kept; 5 ps moved the mean by under 0.08).

## Crossing misses after the corner runs (benches/release.sp, vwin)

- **The release deck's stop at ss_bcs_cold, found.** The stop of run 11 (commit c0f1328) repeats on that commit
  (`signoff sim signoff/crossings.toml release --corner ss_bcs_cold`). ngspice prints "The temperature limiting
  function received NaN" before the stop, and the last node voltages are NaN in every node of div2_hbt (trouble with
  xd1.xqbb): Newton's first steps from 0 V take the bias HBT's self-heating node to NaN, and dynamic gmin, true gmin
  and source stepping all start from it and fail. The deck converged there only by chance: on c0f1328 either the
  present deck's source resistors or the present retime and div4 alone made the same start converge (through dynamic
  gmin stepping). Started from 0 V, the deck also finds a false operating point at typ: retime's three flops reset
  (q1 0.58, q2 0.32, q3 0.32 V) against their set requests, so pd_en is high and hold and fb_rst are low, and the
  dividers and the filter run unheld until the first ref_p rise. Note that this means retime's set device (xqsp,
  0.3 um) does not overpower the slave's keeper (xqkn) in DC at typ; a stop requested with ref_p stopped was not
  simulated here. Fix (commit 0f3e916): the deck's operating point starts from slow_cold's, each node scaled to its
  own supply (benches/release_nodesets.py), so every flop starts at its held state and the operating point
  converges without any stepping at ss_bcs_cold, typ, slow_cold and fast (dynamic gmin stepping at slow, where the
  NaN message still shows and the stepping recovers).
  Figures (`signoff sim signoff/crossings.toml release --corner ss_bcs_cold,typ,slow,slow_cold,fast -j 2` at
  0f3e916, Crossings run 15): release_phase 20.43 / 10.81 / 24.55 / 28.61 / 28.21 deg at ss_bcs_cold / typ / slow /
  slow_cold / fast. ss_bcs_cold reads as the deck without the node set at 245deb9 (20.43 deg, spread 0.0352 ns,
  hold_open 0.239 ns, stress +80.4 mV); slow, slow_cold and fast read as in the CI run of c3a6a99 within 0.2 deg
  (24.34, 28.61, 28.3); typ moves from 13.34 to 10.81 deg, because the CI figure started from the false operating
  point above.
- **The release deck drove ref_in without its driver's output impedance**, left out when the 200 Ohm stopped the
  operating point at slow in xd1.xqbb (the same NaN start). Fix (commit 5a6b07b): ref_in through the SoC driver's
  200 Ohm with the 100 ps edges; with the node set the operating point converges at the five corners run (dynamic
  gmin stepping at slow only). Figures (the same command at 5a6b07b, Crossings run 17), before and after the
  200 Ohm: release_phase 20.43 / 20.63 (ss_bcs_cold), 10.81 / 10.63 (typ), 24.55 / 24.16 (slow), 28.61 / 28.43
  (slow_cold), 28.21 / 28.39 deg (fast); release_spread, hold_open and release_stress move by under 0.1 ps, 0.1 ps
  and 1.1 mV (stress +11.5 mV at fast, the least).
- **vwin stress at ff_wcs_cold, attempt 2: 20 fF on the down-shift nodes** (xc1 to xc4 3.65 um square in place of
  2.6 um, on a scratch copy of commit 0f3e916, `signoff sim signoff/crossings.toml vwin --corner C`): vwin_stress
  reads +11.2 mV at ff_wcs_cold (was -26.5), met, with every other row there met (response
  20.9 ns). At the other corners stress reads typ +73.8, slow +142, slow_cold +146, fast +35.2, ss_bcs_cold +131,
  ss_bcs_hot +134 and ff_wcs_hot +27.4 mV, response 18.9 to 30.0 ns, but at fast_hot_low the transient stops at
  18.1 us ("timestep too small" at the threshold divider's tap t4), so no row is measured there. The model and loop
  benches, which hold vwin too, were not rerun. Not kept: the block is unchanged and the row stays listed.
- **vwin stress at ff_wcs_cold, attempt 3: 20 fF on ld and ldb only** (xc1 and xc2 3.65 um square, xc3 and xc4 at
  10 fF, on a scratch copy of commit 0f3e916, `signoff sim signoff/crossings.toml vwin --corner C` at the nine
  corners, Crossings run 18): every vwin row met at every corner; vwin_stress +11.2 mV at ff_wcs_cold, +27.4 at
  ff_wcs_hot, +35.7 at fast, +73.8 at typ and +117 to +157 mV at the others; response 18.7 to 30.1 ns; the transient
  at fast_hot_low runs to its end. The loop bench holds vwin in its transistor pair and was not rerun, so the block
  is unchanged and the row stays listed with this attempt as its proposed mend.
- **pd_quad at ff_wcs_hot on the drawn detector** (`signoff sim signoff/crossings.toml pd_quad --corner ff_wcs_hot`
  at 5a6b07b, extracted pd, Crossings run 19, 6.6 CPU minutes): +5.16% of I against +-5%, so the row is still
  missed there on the present bench (+4.80% in attempt 5 at f6bde5e, before the bench's filter load; +7.36% on the
  schematic in run 1). The drawn detector was not changed.
- **clk_out at 5.6 GHz at ss_bcs_hot, on the present clkout bench** (`signoff sim signoff/crossings.toml clkout
  --corner ss_bcs_hot,fast -j 2` at 5a6b07b, Crossings run 20): the bench now drives each converter through vco_buf
  from the tank's least swing, and clkout_low_5600 reads 8.43% of vdd (met) and clkout_high_5600 81.0% (missed;
  fast reads -3.09 and 104.4%). Three attempts on a scratch copy of cml2cmos, each run at ss_bcs_hot and fast
  (Crossings run 21), none kept:
  attempt 1, the last inverter (xi4) and the driver (xdp, xdn) 1.3 times wider: low 3.13%, high 84.4%, duty 45.9 to
  48.0% at ss_bcs_hot;
  attempt 2, as 1 with the driver's PMOS 1.6 times and its NMOS as drawn: duty 56% at fast and 62 to 71% at
  ss_bcs_hot, low 32.4% at 5.6 GHz there, stress -5.3 mV at fast;
  attempt 3, as 1 with the driver's PMOS 1.45 times: high 88.8% and duty 50.4 to 52.3% at ss_bcs_hot, but
  clkout_stress -2.4 mV at fast.
  A wider driver raises the kicks at fast as fast as it lifts the high level at ss_bcs_hot. The block is unchanged
  and the rows stay listed. Note that the output's range ends at 5.0 GHz, where the converter at ss_bcs_hot reads
  4.62% and 96.3% (met).
- **retime does not take a stop request while its clock is held low.** The false operating point of the release deck at
  typ (above) was checked in a transient of retime alone (kit models at typ, fast and slow_cold; ref_p held at 0 V
  through 200 Ohm; the three requests through 1 kOhm, running state at the start, stop requested at 2 ns with 100 ps
  edges; retime's output loads as in the release deck; the clock is ref_e in the core and the release deck): at 11 ns q2 reads 0.32 V (typ), 0.42 V (fast) and 0.27 V
  (slow_cold), and hold and fb_rst stay low and pd_en high. With the clock phases stopped (ck low), the set device
  xqsp (0.3 um PMOS) loses its ratio against the slave's keeper xqkn, which o holds on, so a stop takes effect only at
  the next clock rise. A reference lost with ref_in low leaves ref_e low, and the holdover's pd_en fall and fb_rst
  are then not applied. Mended in retime (design review DR-37): see the release section, the keeper cut at a stop.

## vwin's pull-ups and its stress check (vwin, benches/vwin.sp)
- **lcb and hcb over vcc, and lc, hb, lb and tl resting at it (design review DR-38, DR-57).** Each node was pulled
  to vcc by a PMOS that carries no DC current in one state (xl7, xh7, xl6, xh4, xlt), and the output inverters'
  gate-drain coupling kicked lcb and hcb over vcc as each comparator switched. With the bench's step cut over the
  edges (below), the former block reads lcb 2.661 V and hcb 2.683 V at ff_wcs_cold, 58 mV over the substrate limit
  of 2.625 V (Crossings run 27). A first rail at 6 kOhm read hcb 52 mV over the rail and 31 mV under the limit at
  fast with a 50 ps step. Fix (0a749ea): every PMOS source and well of the comparators on a rail fed from vcc
  through 9 kOhm with 1 pF, 0.09 to 0.17 V under vcc; the substrate margin reads 70.2 mV at fast and 77.0 mV at
  ff_wcs_cold (74.5 at a 50 ps step); hysteresis, thresholds and response at fast and the crossing corners move
  by under 0.2 mV, 0.1 mV and 3 ns; power
  0.046 to 0.077 mW.
- **vwin's stress check had no substrate rule.** It held the lv pairs and the hv nodes only, so lcb over vcc passed.
  Fix (0a749ea): every node of the block (drains, sources and wells) against 2.625 V, printed as
  substrate_margin_v beside lv_margin_v and hv_margin_v; vwin_stress is the least of the three.
- **ld's 87 mV undershoot at ff_wcs_cold came from the bench's step.** The 2 ns step limit jumped over lcb's
  1 ns fall; the rail alone moved the same -87 mV reading to fast, and a fixed 50 ps step read -31 mV there. trtol 1
  and reltol 1e-4 read ld, lcb and hcb within 2 mV of the 50 ps run at about the same cost (16 against 15 CPU
  seconds; the 50 ps run took 8.6 minutes). Fix (0a749ea): those tolerances in the bench. The former block then reads
  +28.8 mV for the lv pairs at ff_wcs_cold (Crossings run 27), so attempt 3's 20 fF is not needed.
- **The transient's operating point needs stepping with the rail.** The transient's own operating point, at the
  same vctrl of 1.2 V as the two operating points that converge directly, needs dynamic gmin stepping at typ and
  fast, source stepping at ss_bcs_hot and the transient fallback at slow_cold, ss_bcs_cold and ff_wcs_cold (runs
  of 0a749ea). The deck's operating point alone converges directly at every corner, and a node set on every bias
  node, or reltol back at 1e-3, did not help. The cause is not found; not mended.
- **The rail broke the whole core's operating point at fast.** With the comparators' wells on the resistor-fed rail,
  the loop bench's pre-run at fast ran 17 minutes in ngspice's transient operating point without ending (loop bench at
  7c86a01, stopped), and vwin alone at fast at vctrl 1.3 V failed every stepping into the transient fallback, where
  the former block's dynamic gmin stepping completes. Wells back on vcc (bbb7dd3) let vwin alone converge by dynamic
  gmin stepping, but 11 of 12 core_op cases at fast still failed against 2 of 4 on the former vwin. Fix (this
  block): the former comparators with only their bias (xbp, xbq), the low pair's tail xlt and the pull-ups that rest
  high (xl6, xl7, xh3 to xh5, xh7) on a rail from a divider of vcc, 6.7 kOhm over 240 kOhm with 1 pF, 0.1 to 0.2 V
  under vcc, wells on vcc. With the bias and xlt left on vcc, tl and lb rested at vcc (2.6249 V at fast, substrate
  margin 0.08 mV), so they moved too. Every vwin row met at the four corners (vwin_stress 23.9 mV at fast, the lv
  pairs; `signoff sim signoff/grelock.toml vwin --corner typ,slow,slow_cold,fast` at 5ee81b4) and at the five crossing corners (Crossings run 29,
  26.8 mV at ff_wcs_cold); power 0.064 to 0.105 mW. The loop bench's pre-run at fast then converged by dynamic gmin
  stepping (its own deck, gmin 1e-11 and the receiver's node set). core_op at fast is still not clean (The loop
  bench in two runs, the core's operating point).

## The logic's OpenROAD flow (flow/)
- **Global density on the bare block.** The first routed logic (the configuration committed at 5786fea, die 300 by
  300 um, the flow's own metal fill on) read seven violations in the kit's KLayout deck, all global density rules
  over the block's outline: Activ 24.6% (AFil.g, 35% minimum), GatPoly 14.1% (GFil.g, 15%) and Metal1 to Metal5 12.2
  to 33.7% (M1.j to M5.j, 35%). Every other rule read 0. The kit's filler script added nothing, because it fills only
  inside a seal ring. Fix: none on the block. The flow bench counts the deck without its density rules and prints
  the bare block's density count beside it, so the chip's fill, inside its seal ring, must meet those rules.

- **The release outputs timed against clk_ref only** (design review DR-44). pd_en, hold and fb_rst had the 2.56 ns
  output delay of every output, so STA accepted them up to 10.24 ns after clk_ref's rise, while retime takes them on
  the next ref_e rise, 2.6 to 2.9 ns after it. Fix: a virtual clock ref_e at fref, with ref_e's lead on clk_ref
  (0.29 to 0.63 ns over the corners, flow/ref_e.sp) as source latency, and retime's setup as the outputs' delay.

## The jitter estimate (benches/jitter.py)

- **An edge's noise read at a static trip point.** The first form of the bench held each edge block's input at its
  crossing and took the output's noise over 1 MHz to 100 GHz at that operating point. Through the block's whole DC
  gain, the clk_out converter read 127 mV rms, or 4.3 ps an edge, and its output sat 0.12 V from the crossing (typ,
  commit 47f0c96). A switching stage spends only its transition in that state. Fix: each stage node at its own
  crossing, with the block's signal nodes held, gives its short-circuit noise current, capacitance and conductance,
  and the noise accumulates over the node's transition only (59 fs an edge for the converter at typ).
- **Singular matrices in the edge decks' operating points.** Holding every node of a block at slow left off HBTs'
  internal nodes without a conductance at the first Newton step, and ngspice warned of a singular matrix (div2_hbt's
  bias diodes, then the converter's reference). Fix: the bias and emitter nodes are left free with nodesets from the
  run, and a deck that still meets a singular matrix is run once more going straight to gmin stepping (noopiter),
  which the converter needs at slow.

## Characterisation (make char-*, benches/characterise.py)
- **The holdover deck's operating point.** The detector (en low) with the filter, its nodes set by .ic at the lock
  voltage, stopped at its operating point in the detector's npn13G2v xpd.x265 after gmin and source stepping (typ,
  commit d778eca), and did so again with the detector's own operating point as .nodeset (8510881). Fix: the
  operating point of the whole deck with icp held by a source, every node of it given to the run as .nodeset
  (3470e9d), as the loop bench's core decks do.
- **Cold start at the other references wrote no figure.** The logic bench's cocotb run works in tests/logic, so a
  relative run folder left its figure file unwritten (c8f72e3). Fix: absolute case folders (485099c).
- **Power at typ and 312.5 MHz: no operating point.** The power run's pre-run of grelock_core (band 11, vctrl
  1.037 V) stopped at its operating point in xcore.xpd.x265, as the loop bench's typ pre-run at 306.25 MHz does, and
  then again with the detector's operating point as .nodeset, which carries the loop bench's typ run through (make
  char-power at afd5b02). Not fixed in this run: the figure at typ and 312.5 MHz is missing, and the fault is still to
  find.
- **The holdover's operating point at slow, feedback held low.** With icp held, the operating point of the deck
  with the feedback low stopped in xpd.x265 at slow (make char-holdover at 1965c69), while the one with the feedback
  high converged. Fix: the low state's operating point starts from the high state's nodes as .nodeset (1617474),
  which carried slow through.
- **The holdover deck left out the loss itself (design review DR-37).** The deck held en low from its start with the
  detector's inputs on fixed sources, so it read the leakage alone (-0.14 to -1.06 ppm over 1 us) and no stop at
  all. The detector runs on until ref_ok falls (9 ns at typ, 11.6 ns at slow after the last edge), and with the
  reference stopped its output follows the running feedback, so the filter takes the feedback's partial cycle and
  any duty error over those cycles (I is 0.42 mA at slow, so half a reference cycle of it is 21 mV on the filter's
  31.6 pF). Fix: a loss run with refrx, the logic's gating, retime and the divider chain
  running until its reset, then the hold run (make char-holdover at 70d4cc6, slow: +29.9 and +31.1 mV before pd_en
  falls, +8.0 and +8.9 mV after it, -0.25 mV over the rest of 1 us, +1068 and +1127 ppm lost low and high). The
  charge after pd_en's fall comes from the detector's own turn-off, which the reset feedback then meets at a fixed
  XOR state. Not mended: the holdover error is set by the detector's charge between the loss and its turn-off.
- **The hold run found retime's hold flop set.** With the reference held high and the clock stopped, the hold
  flop holds either state, and the operating point (through dynamic gmin stepping) found it set, so hold tied vctrl
  to vmid (-18.9 mV, 3.2 uA from icp at typ, on a trial with the committed typ plant). Fix: the flop's nodes by .ic
  in the run and by sources in the operating point (-0.34 nA, as lost low).
- **The loss deck's operating point at slow.** It stopped in xpd.x265 with icp held (make char-holdover at 76b004b).
  Fix: the detector's and vwin's nodes from the hold deck's operating point (reference low, feedback high) as a
  seed (2601999). At typ that seed's own operating point stopped in xpd.x265 while the unseeded loss deck converged,
  so a failed seed is left out (d583fdf). With the model bench's typ lock point (1.2553 V) every operating point
  at typ stopped there, the former holdover deck's too, and each converged with icp held 15 mV lower (7130340);
  the run itself starts from .ic at the lock point, so that operating point serves only as its node set.

## Power-up (benches/ramp.py)
- **The oscillator's pass device forward-biased with vcc first** (typ, 0.760 V source to n-well). xmpt had its
  well on vdd while its source, vbt, stands about 1 V up as soon as vcc does. Tried: its well on its own source,
  vbt. The osc bench at typ read the same before and after (f_low_ghz 4.4739 and 4.4738, f_high_ghz 5.3157,
  overlap_pct 52.739, stress_margin_v 0.1031), but the jitter bench at fast then stopped in a transient (CI run of
  fb28acf); the revert stopped the loop bench's pre-run instead (The loop bench in two runs), so the well stays on vbt.
- **The ramp stopped as vdd rose** (typ, 5 ns maximum step, timestep too small at 2.64 us in the detector's master
  mirror). trtol 1 stopped at the same place. Fix: a 1 ns maximum step.
- **The slow_cold ramp stopped as vdd rose** (1 ns, rshunt 1e12, at 2.73 us in the feedback converter's input pair).
  The converter's bias is charged while vdd is low and then left floating when its switch turns off. A 0.5 ns step
  and rshunt 1e9 each carried it through, gmin 1e-11 did not, and breakpoints every 0.5 ns on the ramps with a 2 ns
  step stopped at 0.92 us in the detector's helper HBT. Fix: rshunt 1e9 in the ramp bench's decks.
- **The detector's master loop is open while vdd is absent.** The replica switch xmrep in its emitter path has its
  gate on vdd, so with vcc first vq rose to 2.22 V and vbr to 1.29 V (typ) until vdd rose. The loop recovers, and
  the ramp ends at the operating point. Not changed.
- **The detector's dump PMOS forward-biased with vdd first** (typ 1.185 V, slow_cold 1.130 V, source to n-well).
  xdmp has its source on vdd and its well on vcc, so with vcc absent 6.6 mA (typ) flows from vdd into the vcc rail,
  and the detector's other hv PMOS read 0.78 V forward through so2. A dump into 2.4 kOhm of rppd to ground in
  place of vdd (0.144 of xrset at ten times its current, so the dump node sits at 0.48 vcc) read no forward bias
  on the schematic at slow_cold with vdd first (stress_margin_v 0.125), and pd_icp and pd_quad met every row at typ
  and fast. Not changed yet, because the layout is not redrawn.
- **vwin's output gates past 1.32 V as the level shifters flip** (typ, 1.42 V drain to source on xha3 with vcc
  first, 1.38 V on xla3 with vdd first, 1.33 V at slow_cold). With en low the middle node of each gate's NMOS stack
  floats once the level shifter's output falls, and the lower device's gate charge took it 0.22 V below ground, so
  the upper device saw vdd plus that. No supply was absent at those instants. Fix: 5 fF from each stack node to
  ground. The typ ramp then read 1.23 V on xha3 at most, and the vwin bench met every row at typ and fast.
- **The output converter's bias switch past 1.32 V and forward-biased** (typ 1.38 V drain to source with vcc first,
  slow_cold 0.55 V from drain to well). With en low xsw is off, and ns, nr and both bases float on the input
  capacitors. The buffer's rising level lifted them up to a base-emitter drop with vdd absent, and its slow
  settling with en low pulled them 0.18 V below ground later. Fix: 100 kOhm from ns to ground, which carries 12 uA
  while the converter runs. clkout, c2c_fb and cml2cmos_quiet met every row at typ and fast. The ramp then read no
  converter device among its failures at typ or slow_cold.
- **The ramp stopped as vdd rose, again** (typ, vcc first, 1 ns, timestep too small at 2.65 us in the detector's sink
  npn13G2v) once the converters' bleed went in. A 0.5 ns maximum step carried both corners through, at 12 CPU
  minutes a corner. With the retime's stop fix merged, typ stopped at the same instant at 0.5 ns (in the detector's
  helper xqh), at 1 ns (in div2_hbt's xql_mp), and at 0.5 ns with reltol 1e-4 (in the detector's x265). At that
  instant vdd and fb_rst_q stand at 0.775 V, and div2_hbt's outputs are regenerating into the reset state (d1_p and
  d1_n 94 mV apart and diverging faster) while the detector's master loop closes. ngspice's default abstol and
  vntol carried that deck through at 0.5 and 1 ns, but with the start-up change merged typ stopped at the same
  instant with them too (0.5 ns, in the oscillator buffer's xqf1).
- **The typ ramp stopped in the band switches' internal unknowns** (vcc first, 2.646 us, timestep too small). A run to
  2.645 us that saved every node showed the cause in xms0 to xms2, the oscillator's band switches that band 8 turns on
  as vdd rises. Once their gates passed threshold, internal unknowns of each switch's rfmode=1 model (its noise branch
  and its internal body nodes) fell without limit at a steady rate, the body nodes to -0.51 V by 2.645 us and -1.58 V by
  3.0 us while the switch's terminals sat at 0.08 V. The devices that ngspice named were only where the failing Newton
  step landed. With fb_rst held low the run stopped at the same instant, so div2_hbt's reset is not the cause. With
  those four switches at rfmode=0 the same deck ran its whole 18 us (6.9 CPU minutes), and every bias node ended within
  0.105 mV of the full-supply operating point except vwin's pb and nb (8.1 and 2.9 mV, from the balanced comparator in
  that operating point, see below). rshunt 1e12 or no rshunt also carried the rfmode=1 deck past 2.646 us, but with 1e12
  the unknowns ran away exactly as before, so the shunt only moved the stop. The bench with 1e12 then ran vcc first to
  its end (bias_error_mv 0.111, stress_margin_v 0.0114). The kit's open issue "Transient simulation stops early when
  rfmode=1 for sg13_lv_nmos/pmos" reports the same model in a transient. Not fixed: the model choice belongs to the
  oscillator, and the ramp bench is unchanged.
- **The detector's en_b above its well with vcc first** (slow_cold 0.415 V, typ 0.372 V). With vdd absent the
  inverter that drives en_b is unpowered, and the charge coupled from l through xls2's gate overlap as l rises with
  vcc lifts en_b onto xiep's drain junction. 100 fF from en_b to ground read 0.0245 V of margin in the slow_cold
  ramp with the schematic detector (vcc first). Not changed yet, because the layout is not redrawn.
- **vwin's high comparator balanced in the full-supply operating point** (typ, either order, ramp_bias 10.4 mV).
  The operating point rests with hc at 0.95 V, hcb at 1.97 V and rh at 1.196 V, equal to vctrl, so both hysteresis
  switches are nearly off and rh floats at the comparator's balance. The ramp ends with hc at rail and rh at t4, and
  vwin's pb then differs by 10 mV. This is the regenerative loop's unstable equilibrium, which the vwin bench avoids
  with nodesets. Not changed.
- **The operating point at full supply lands in a false state at slow_cold.** With the reference held low, the
  operating point has fb_rst_q low, every divider balanced and vwin's high comparator balanced (rh 1.137 V, equal to
  vctrl), while the ramp ends with fb_rst_q high, the dividers in their reset state and rh at t4. The dividers' nb
  then differ by 26 mV. The operating point shows the retime's stop with its clock low (signoff/pending, retime_stop_ref_low). Not
  changed.
- **The ramp stopped at slow and fast too** (vcc first, 0.5 ns, timestep too small at 2.682 us in the detector's
  x264 at slow and at 2.616 us in the oscillator's xqr at fast, ramp bench at aad2a80), and the full-supply operating
  point failed at both corners in x264, DR-39's master loop. The stops fall where typ's does, with vdd part-way up;
  whether the band switches' unknowns run away there as at typ was not checked. Not fixed: the bench now runs the
  vdd-first order after a stop and then fails, which gave the oscillator's settling at every corner (datasheet,
  Start-up and relock).
