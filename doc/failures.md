# Design failures

Each failure met while building grelock: what failed, its cause, its fix. Newest at the end of each block's list.

## Behavioural loop (tests/behavioural)
- **pi in .param.** ngspice 45 has no `pi` in a `.param` expression (fatal "Undefined parameter"). Fix: the deck
  defines its own constant.
- **Under-resolved edges gave false jitter.** A 32.7 ps step with 40 ps edges gave about 16 ps of false jitter in
  the measured lag and a false settle time of 370 ns. Fix: symmetric 77 ps edges and a 16.33 ps step.
- **Start lag read from edges.** The first feedback edge comes up to a cycle after the start, by when the lag has moved
  about 3 degrees. Fix: read the start from the oscillator's phase state at t = 0.

## Oscillator (vco, coil)
- **Tuning folded back above vctrl of about 1.9 V.** hv PMOS varactors with source, drain and well tied together have
  an accumulation branch (a U-shaped C-V), so Kvco changed sign; a loop pushed there would latch at the rail. Fix:
  inversion-mode varactors with the n-well held above the source/drain biases: tuning is monotonic over 0.3-2.2 V.
- **Varactor Q of 2 to 5.** The kit's hv MOS bulk resistance grows with the number of fingers. Fix: single-finger
  devices in parallel (m = 12), Q 25 to 150.
- **Tank above the substrate junction limit (2.73 V against 2.625 V) and npn13G2 Vce 1.62 V at the fast corner.** The
  centre tap sat too close to vcc with the amplitude up by the fast corner's 24% more current. Fix: the centre tap fed
  through 180 ohm; npn13G2v for the core and the followers.
- **Bank switch gate-drain 1.318 V at typical.** The bottom plates sat at 0 V and swung below it while the gate was at
  vdd. Fix: plates held at 0.2 V, and gate capacitors against the coupling.
- **Singular-matrix warnings at the slow corner with KLU.** Fix: the sparse solver and rshunt = 1e12 in the bench.
- **Frequencies read low after a vctrl step.** The varactors' bias feed (5 kOhm) settles in about 2 ns; with 2 ns
  sections the frequencies lag by 8 to 10 MHz. Stated in benches/osc.py; the sections are set accordingly.
- **Overstress with en low and at each enable (design review DR-12).** en low shunted the whole mirror: the follower
  sinks stood 1.9 to 2.2 V (npn13G2, 1.6 V), the centre tap rose to vcc (no margin to the substrate at fast), and at
  en rising the bank plates returned to their bias over about 50 ns while the tank swung within 10. Fix: en switches
  only the tail's base; the reference, sinks, plate bias and centre tap stay biased; the mirror's HBTs are npn13G2v.
- **Pushing through the tank's common mode, attempt 1: 61 MHz/V at 20 MHz** (typical, the oscillator bench at the
  lock band; 58 of it through the centre tap in a hand run with the supply split by path). With the varactor divider
  and the reference filtered and the core's base bias riding on the centre tap, the static share of the centre tap
  was under 1 MHz/V, but at 20 MHz the tank's common mode reached the varactors' channels through their 300 fF
  couplings against the 5 kOhm feeds. An rppd and cap_cmim filter at 180 ohm needs about 0.9 nF. Fix: the centre tap
  fed by a pmos current source on the filtered gate into a Vbe-multiplier shunt: 3.6 MHz/V at typical.
- **Base-bias sink over its Vce at en rising** (attempt 1 of the centre-tap tracking: 2.33 V against 2.2 V, typical):
  with en low the centre tap sat near vcc. Fix: the centre tap held by the shunt with en low too (1.8 to 2.2 V).
- **The enable run read no oscillation at slow.** The tail's base rose over about 5 ns through the pass pmos (0.6 pF
  on it, 0.2 mA to charge it), so the kick at en's edge decayed. Fix: no capacitor on the tail's base, the pass
  doubled, a stronger en inverter; the bench kicks the tank 1 ns after en rises.
- **en's edge kicked enb above vdd at fast** (the en inverter's drain to source 1.319 V against 1.32 V). Fix: 30 fF on
  enb.
- **The oscillator bench takes 3.5 to 4 CPU minutes a corner** against about 3: the two 54 ns pushing runs (the
  20 MHz tone and the run without it, whose crossing times cancel the step pattern) add about 80 s to the band sweep.

## Dividers (div2_hbt, div2_cml)
- **A three-level MOS CML latch did not divide.** With a mirrored tail under a DC-coupled clock pair, Vth near 0.5 V
  plus body effect at vdd 1.14 to 1.2 V left the tail about 0.2 V: the clock pair sat in triode and the cell only
  self-oscillated. Fix: a two-level latch with clocked tails and an AC-coupled clock.
- **The dividers stayed balanced in simulation.** An exactly symmetric latch stays at its balanced point in ngspice, and
  a start with unsettled coupling biases hid the kick. Fix: start from the operating point and kick each stage's output
  at 0.5 ns in the bench.
- **A replica-biased three-level version stuck at the slow corner.** Its balanced state was stable at 105 C and a low
  input frequency, so the third stage stopped. Fix: that version dropped.
- **Swing decayed down the chain** (to 214 mV at fb at slow, 5.9 GHz): with clocked tails the swing follows the clock
  amplitude. Fix: loads of 2.5 kOhm/s straight to vdd, enough gain that each stage restores the swing.
- **Too much swing at the fast and cold corners** (fb common mode 0.79 V, node span 1.35 V against 1.32 V). Fix: NMOS
  diode clamps (w = 4 um times s).
- **First resistor values 15 to 30% off.** The rppd head resistance (about 70 ohm um / w) was left out. Fix: sized from
  a measured fit, R = 514 ohm x l/um + 140 ohm at w = 0.5 um.
- **div2_hbt output common mode at 0.76 V.** The follower's Vbe is above that of the reference diodes, which run at a
  lower current density. Fix: the level-shift resistor from 2.16 to 1.71 kOhm.

- **div2_hbt's latch collectors swung 0.56 V (typ) to 0.64 V (fast) against the 0.42 V planned** (design review DR-10;
  the base-collector forward voltage of the hold pairs reached 0.53 to 0.60 V; div_range at 1f77de3). Cause: the clock
  pairs' common emitter follows the larger clock base, a full-wave rectified clock, and its ripple charges the Nx = 6
  tail's capacitance: the latch current peaks twice a clock cycle, about 0.15 V above the static I x R. First attempt:
  an Nx = 2 tail from the Nx = 1 reference at three times its density, 660 Ohm loads: fast 0.460 V, but slow's output
  swing fell to 243 mV (250 needed), since a density ratio moves the mirror with temperature (cold more current, hot
  less). Fix: the reference runs at half the tail current (6 kOhm, 0.28 mA) into an Nx = 1 against the Nx = 2 tail,
  equal density; latch swing 0.378 to 0.440 V, base-collector 0.341 to 0.412 V, output swing 284 mV or more at
  5.9 GHz (div_range, four corners, c50a23f).
- **A divider reset that held the outputs at their logic levels stopped the next stage.** The stages are AC-coupled:
  a static low on in_p charges the coupling so that afterwards the next stage's clock swings between zero and twice
  its amplitude, its slave's tail never wins, and the stage counts nothing until the coupling recentres (3 ns). Fix:
  in reset the master is forced and the outputs are pulled to near balance (div2_cml: a PMOS across out_p/out_n;
  div2_hbt: an hv NMOS with its gate at vcc), so the coupling stays centred.
- **div2_hbt's reset switches were too weak on rst's 1.2 V.** hv NMOS at 1.14 to 1.26 V of gate give about 50 uA/um: the
  shifter node sat at 1.43 V (the output short never turned on) and the master sink gave 0.46 mA. Fix: lv switches
  under hv cascodes biased at vcc/2, so rst drives 6 um of lv gate and the sinks carry about 1 mA.

## Detector and filter (pd, lpf)
- **Reference amplifier polarity.** The current reference's amplifier had its inputs swapped: positive feedback, 5.4 mA.
  Fix: inputs swapped back.
- **Sink mirror ratio off by up to 8%, differently at each corner.** One 0.8 um replica against a 16 um switch, and
  Nx = 1 against Nx = 4. Fix: both sides built from identical units (Nx = 4 master, 5 x Nx = 4 sink, a 20-finger switch
  of the replica's finger).
- **Sink base node droop and ringing.** 5 uA of base current through an hv NMOS helper drooped 11 mV with the duty
  (+-5% on the sink); an NPN helper with 2 pF on the base rang to 25 mV. Fix: an NPN helper at 100 uA and the bypass
  capacitor moved to the master's collector (the dominant pole).
- **Helper over-stress when disabled.** An NPN with its collector at vcc sees Vce = vcc (2.625 V at fast) once
  disabled. Fix: an hv NMOS cascode in its collector.
- **Vbe-stacked bias does not fit.** Three Vbe (2.3 to 2.5 V cold) exceed vcc = 2.375 V; two leave 0.2 V of Vce. Fix:
  a regulated V0/Rset reference (V0 = vcc/3), so I follows vcc/R and I*R1 tracks.
- **A stacked Gilbert XOR has no headroom** at fb common mode 1.0 V with vdd at 1.14 V, and its output cannot fall
  below its tail node to turn an NMOS off. Fix: ref-switched tails on two fb pairs and a mirror comparator to CMOS.
- **The loop ran open for about 40 ns after each release of hold** (first loop run at typical, a hand run of
  benches/loop.py: vctrl did not move for 30 ns, then overshot to 1.6 V and slipped a cycle). The pd's en pulled its
  mirror rail to vcc, and the rail took about 40 ns to return through the reference amplifier and its 2 pF. Fix: the
  bias stays on; en steers the source's current into vdd (the dump keeps the source's drain near 1.2 V, so enabling
  moves no node of it) or into icp through a transmission gate, and gates the sink's switch with a NAND; a
  cross-coupled hv level shifter replaces the resistor pull-up (whose 50 kOhm took about 12 ns). The current is
  within 10% of its value 5 ns after en rises and within 3% after 10 ns (a run of the pd alone at typical).

- **The hold switches opened 16 to 21 ns after hold fell** (design review DR-17): a 100 kOhm pull-up charged the 100 um
  gate of the vmid divider's switch as well as the inverter to the switches. Fix: a 5 kOhm pull-up on a node that
  drives only the inverter, a second inverter for the divider's switch, and an inverter with a low threshold; the
  switches' gates reach their source 0.20 to 0.25 ns after hold falls (release bench, four corners).

## CMOS blocks (refrx, div4, cml2cmos)
- **div4 over-stress at the fast corner.** Latch nodes went about 0.1 V past the rails (1.37 V against 1.32 V): the
  Miller kick of fast edges on light nodes. Fix: internal wire loads and 2 to 3 fF capacitors on the latch nodes.
- **refrx skew 8 to 10 ps.** The always-on transmission gate passed the rising edge slower than the inverter path.
  Fix: its PMOS widened from 1.0 to 1.3 um, keepers kept weak: skew at most 4.2 ps.
- **cml2cmos: a self-biased sg13_lv inverter chain cannot amplify at 5 to 6 GHz.** Gain of 1.2 (typical) and 0.8
  (slow) a stage at 5.9 GHz: at Vgs = vdd/2 the devices' fT is 15 to 22 GHz. An npn13G2 common-emitter stage on vdd
  gave gain about 10 but clipped asymmetrically, passed on as 28 to 41% duty; keepers on near-linear stages latched at
  the slow corners. Fix: each input side through a MIM onto an npn13G2 common-emitter stage on vdd, then self-biased
  inverters, with a cross-coupled pair keeping the two sides complementary so that the duty follows p/n symmetry.
- **cml2cmos gave no output from the AC-coupled chain.** The 150 um self-bias resistors carried about 12 fF and the
  stages had a fanout of 2.5. Fix: 30 um resistors, fanout-1 stages, a 120 fF first MIM.
- **cml2cmos duty irregular from cycle to cycle.** The input bias time constant (about 12 ns) was longer than the
  window. Fix: a 26 kOhm base resistor, and the bench's window starting at 8 ns.
- **cml2cmos reference switch dropped 0.19 V** and starved the bias. Fix: 2 um PMOS widened to 6 um.
- **cml2cmos duty 42% at slow_cold.** Stage 3 and the cross pair shift the threshold when PMOS is weak; stage 2's
  self-bias held 50% at its own output, not at the converter's. Fix: stage 2 biased from the fourth stage's output,
  so the duty loop covers stages 2 to 4 (42.4% to 49.2% at 5.0 GHz). A low-passed loop node was too slow and
  wandered (35 to 50%); a loop from out was unstable at slow; at s = 0.25 the loop resistor scales as 1/s^2.
- **cml2cmos over the stress limit at the fast corner** (1.344 V and 1.352 V against 1.32 V): the Miller kick of
  fast edges. Slower edges cut it but broke the slow_cold duty. Fix: small neutralisation MIMs from the antiphase
  nodes.
- **First TSPC div4 over the stress limit** (1.48 V and -0.17 V at fast): clock and data charge injection into the
  floating stack nodes. Fix: minimum clocked devices, the data device at the top of stage 1, the clocked NMOS next to
  the output in stage 3, small MIMs on the floating nodes.
- **A MIM on the TSPC stage-3 foot stopped the division at fast**: it shared charge with the floating output. Fix: the
  capacitor on the output node instead.
- **refrx without keepers 16 to 27 ps out of skew.** Fix: the transmission gate trimmed to 0.4/0.9 um: 2 to 4 ps.
- **Loop simulation time.** The whole-loop deck took 3.7 ms a Newton iteration: 252 sg13_lv and hv MOS at about
  11 us each dominate (an HBT costs 5.5 us, an rppd 1.5 us). Fix: div4 from 40 to 22 MOS (TSPC flip-flops), refrx
  from 16 to 10, the band search on the oscillator alone.
- **div4 bench's operating point reached only by the transient fallback at slow_cold** (dynamic and true gmin
  stepping and source stepping failed; `signoff sim signoff/grelock.toml div4 --corner slow_cold` at ffcdacc). With
  the clock low each TSPC flop left three nodes with no DC path: the output (a, b), which neither half of stage 3
  drives; n2 in stage 2's stack while x is low; n1 in stage 1's stack while d is high. 1 GOhm to ground in
  scratch copies showed which matter: the output for one flop, n2 for two div4 side by side, n1 for the whole
  bench. The same nodes float in the product while the feedback converter is
  disabled or the reference is lost. Fix: a weak inverter from each buffer's output keeps a and b; a minimum PMOS
  precharges n2 with y; a minimum NMOS holds n1 low while d is high; n1's MIM raised to 3.4 fF, since without it d's
  edges pulled n1 51 mV below gnd at fast (div4_stress 1.321 V). The operating point converges without stepping at
  the four locked corners and the five crossing corners (crossing run 13); every div4 row met, the feedback div4's
  current 14.3 to 16.6 uA at typ. Each div4 now holds 30 MOS (22 before).
- **The feedback div4 over the lv limit at fast in the transistor pair** (-9.7 mV, xdfb.xff0.xp3 gate to drain
  1.330 V; loop bench at ab4e7dd). A scratch deck of the feedback converter (s = 0.25) driving a div4 at 312.5 MHz
  at fast read the same -9.7 mV: ck, the converter's output, overshoots vdd by 35 mV as it starts to fall, while y
  sits 35 mV below gnd, kicked there by x's fall through xn2 while y floats. A larger neutralising capacitor in the
  converter (xno up to 1 fF at s = 0.25) moved the overshoot by under 1 mV, and 10 fF more load on ck by 3 mV. Fix:
  y's MIM from 4.9 to 8.6 fF and x's from 3.4 to 4.9 fF (y's alone moved the least margin to xp2 at +8 mV): +10.4
  mV in the scratch deck; the div4 bench divides and starts from its eight states at the four corners.

- **clk_out's low level 11.43% of vdd at 5.0 GHz at slow in the clkout bench** (limit 10; `signoff sim
  signoff/grelock.toml clkout --corner slow` at d7bd971). The bench drove each converter with 150 mV a side through
  400 Ohm, a guess at the buffer. The oscillator's own buffer gives the converter 0.24 to 0.33 V a side at 4.8 and
  5.0 GHz over the four corners, with an 8% second harmonic, and a run of the vco with the converter on its buffer
  read 4.93% at slow. Fix: the buffer became the subcircuit vco_buf (the same devices, the vco's figures unchanged),
  and the bench drives each converter through it from the tank's least swing, second harmonic and 200 Ohm source:
  4.77% at slow, every clkout row met at the four corners.

## The whole loop (blocks/grelock_core.spice, benches/loop.py)
- **First loop run did not lock** (a hand run at typical): the detector's slow enable (above) let the phase run
  for 40 ns, vctrl then overshot and the loop slipped a cycle; the last divider's swing was 203 mV (a 0.25 scale and
  the first converter's 92 fF Miller load on it), and the lock sat at 70 degrees. Fix: the pd's fast enable, the last
  divider at scale 0.4, the converter redesigned (17 fF). The second run (typical) settled in 237 ns at 86 degrees.
- **Level shifter over the substrate limit in the loop** (second run: 2.650 V against 2.625 V, at typical). The
  output switches' gates couple the icp ripple into the shifter's output held at vcc. Fix: the transmission gate's
  NMOS driven from a follower (about 1.4 V), a MIM on the other output.
- **trap stopped with "timestep too small"** in the third runs: in div2_hbt's HBTs at 116.0 ns (typical; the same
  instant with itl4 = 50) and 97 ns (fast), in the pd's helper HBT at 46 ns (slow_cold); slow ran through and locked
  (settle 249 ns). Each device evaluation had warned of a NaN in the HBT model's temperature limiting at the operating
  point. Fix: gear (second order) integration in the loop bench, which ran through at typical; trap is kept in the
  other benches.
- **The loop bench takes about twice its 15 core-minute budget** (25 to 34 CPU minutes a corner on this machine, with
  other runs beside it). The matrix load dominates: about 4.5 Newton iterations a time point, 2.2 to 3 ms an iteration,
  set by the sg13_lv MOS count (about 11 us each). Done: div4 and refrx slimmed (42 MOS fewer), the band search on the
  oscillator alone. Not yet done: fewer MOS in the converters and dividers, a shorter lock window once the model
  gives the settle time.
- **The CI run at 4cb6df1 stopped the loop bench at every corner** after the sign-off tool's 30-minute default: the
  corners take 30 to 45 CPU minutes. Fix: `minutes = 60` on the loop bench (commit 4c616d2); the real fix is a faster
  deck (above).

## Logic (rtl/, tests/logic)
- **Status bits read in the reverse order.** The first run of the bench failed five scenarios on status reads
  (drift, reference lost, lost lock not set): the sticky bits were packed with lost lock at the top, so drift read
  as bit 2 and search done as bit 1. Fix: the packing follows the register table (bit 1 lost lock to bit 5 search
  done).
- **The bench read rdata at ack's rising edge.** In the same simulator step rdata had not yet taken its new value,
  so every read returned the previous one. Fix: the bench reads rdata one picosecond after ack rises (the handshake
  gives rdata valid while ack is high).
- **330 MHz is inside the oscillator's reach at typical.** Band 15 reaches 5.36 GHz at vctrl 1.7 V (datasheet,
  band_high at typical), so a 330 MHz reference (5.28 GHz) locks with vctrl inside the window; the counts compare
  the feedback with the reference and hold no absolute frequency, so no rule of the logic can flag it. The
  scenarios far_280 and far_330 judge each reference against the plant's reach; beyond_low and beyond_high (3%
  outside) are flagged.
- **The temperature ramp lost the lock on the model's measured parameters.** The band curves from the model's
  parameter run end at the window (0.7 to 1.7 V) and the loop model interpolates them flat beyond it, so the
  oscillator had no gain below 0.7 V: the loop ran vctrl to the rail and slipped. Fix: the band curves are carried
  on with their end slopes beyond the measured points (the model's curve function); the oscillator's tuning is
  monotonic over 0.3 to 2.2 V (oscillator bench).
- **refrx bench stopped at the operating point at slow_cold** once ref_ok was added ("timestep too small" at the
  transient's start): the reference div4's dynamic nodes float at DC, and the larger circuit moved ngspice's Newton
  path onto them. Fix: the bench sets the div4's a and b with .ic for the operating point only.
- **vwin hi chattered at the fast corner** (four edges at one crossing of a slow ramp): the hysteresis switches'
  charge kicked the comparator's reference 5 mV the wrong way, more than the overdrive on a slow ramp. Fix: 1 pF MIM
  on each reference node and one switch type a side (NMOS at 0.7 V, PMOS at 1.7 V).
- **vwin lo never rose at slow_cold**: the down-shift was an hv NMOS pass device with its gate at vdd, which at
  slow_cold passes only about 0.15 V. Fix: a cross-coupled lv PMOS pair pulled down by two hv NMOS driven across
  0 to vcc.
- **vwin stress margin negative at fast** (-0.03 to -0.11 V): lv nodes kicked 0.1 V past the rails, partly trap
  ringing over a large step at the comparator's regenerative edge and partly the bench's 1 ns, 1 V vctrl steps.
  Fix: gear integration in the bench, 10 ns steps (vctrl never moves faster than a few mV/ns in the loop), 10 fF on
  the down-shift nodes, slower hv inverters; margin 0.028 V at fast.
- **pd mean at quadrature -7.2% of I at slow_cold** (attempt 1 of the trim; typ -3.4%, fast -3.6%, slow +0.2%): the
  sink's turn-off path has one more mirror than its turn-on path. Fix: the sink inverter's pull-up narrowed from 8
  to 4.4 um, delaying the turn-on by about 28 ps: -3.6% at slow_cold, +4.1% at slow, -0.6% at typ, -1.6% at fast.
- **A loop slipping by 0.1% read as locked.** With the detector's current held at zero and the oscillator 0.1%
  off at vmid in the lock band, vctrl stays inside the window and the count moves 0.34 a window; the two
  qualification windows (672 counts) stayed within +-2, so locked rose, fell about five windows later and rose
  again after each release (scenarios slip_fast and slip_slow, `.venv/bin/python tests/logic/run.py` with the
  RTL of commit 1eb2f4d). Cause: +-2 over 672 counts rejects only slips above about 0.45%. Fix: the
  qualification is a settling window of W/2 (+-2), then a steady span of 255 clk_ref cycles (1020 counts) at whose
  end the accumulated difference must equal its value at the span's start, so any slip of 0.1% or more moves it.
  Cold start to locked rose from 6.57 to 8.26 us at typ (limit 10 us), the relock flag from 2.35 to 4.04 us.
- **vwin bench's transient operating point reached only by the transient fallback at fast** (dynamic and true gmin
  stepping and source stepping failed; the two operating points at vctrl 1.2 V needed dynamic gmin stepping at every
  corner). No node floats: 1 GOhm to ground on any one node, or rshunt, changed nothing, and with gmin stepping off
  the first Newton run ends with NaN on every node. Newton from 0 V does not find the state of the comparators'
  hysteresis loops, and the transient's operating point also ran out of iterations. Fix: the bench sets each
  comparator's nodes near their state at 1.2 V as fractions of vcc and allows 1000 Newton iterations. Every
  operating point then converges directly at the four locked corners and four of the five crossing corners; the
  transient's at ss_bcs_hot still needs dynamic gmin stepping (crossing run 14), never the fallback. Which corners
  need it moves with the set values by a few percent of vcc, and 5000 iterations did not help there.

## Loop model (model/, stage model of benches/loop.py)
- **Relock over the release spread missed its margin at the slow corners with the first build's filter** (R1
  3.0 kOhm, C1 34 pF, C2 0.72 pF, R3 2.0 kOhm, C3 0.32 pF). Model bench at commit 2423842 plus the bench stage, worst
  over +-30 degrees and both 0.5% offsets: typ 327 ns, slow 417 ns, slow_cold 398 ns, fast 261 ns, against 400 ns
  with 10% margin (360 ns); peaking 1.27 to 1.73 dB. Cause: the slow settling term R1*C1 (125 ns at slow). Fix: the
  filter sized with the model over the four corners' measured parameters (R1 3.6 kOhm, C1 23.8 pF, C2 0.50 pF, R3
  and C3 kept): R1*C1 down by 16%, the higher R1 restores the phase at crossover. Smaller R3 and C3 reached the
  same relock at lower peaking, but pass more of the 2 fref ripple to vctrl, so they were not taken. Result (model
  bench at 5927188): relock 265 ns (typ), 324 (slow), 327 (slow_cold), 218 (fast); peaking 1.36 to 1.84 dB;
  bandwidth 14.9 to 15.4 MHz, so bandwidth_max keeps only 4% of margin.
- **Kvco read 6% low from a quadratic fit.** A parabola over the settled curve (0.7 to 1.7 V) gave 127.7 MHz/V at
  typ, where the settled kvco bench reads 137.3 MHz/V over 1.0 to 1.25 V: the tuning curve is S-shaped. Fix: Kvco
  across one grid step (0.25 V) centred on the lock voltage, 135.9 MHz/V.
- **Band curves flat beyond the window.** The loop model interpolated the measured curves (0.7 to 1.7 V) and held
  them flat outside, so the oscillator had no gain there. Fix: the model carries each curve on with its end slope.
- **The model and the loop bench compared at two operating points (design review DR-24).** Gear at 4 ps runs a
  4.9 GHz tank about 0.5% slow and trap about 0.13%, so the loop bench (gear) and the model (trap) picked bands 9 and
  8 at typ and their gains differed by about 7%. Band 8 at typ, vctrl 1.2 V, trap: 4.8873 GHz at 4 ps, 4.8898 at
  3 ps, 4.8918 at 2 ps, 4.8931 at 1 ps. Fix: every band and Kvco run takes one method and step from model/params.py
  (trap, 2 ps), and each bench that picks a band checks it once a corner against a run at half the step
  (band_step_err_pct, at most 0.05%; 0.023 to 0.027% in the model bench at the four corners).
- **Bandwidth judged at one reference a corner, from a chord (design review DR-25).** The model bench now runs at
  300, 306.25 and 312.5 MHz, each with the band nearest at vmid and the local Kvco from a settled step of +-50 mV at
  that reference's lock voltage. With the filter of 5927188 (model bench at a942937 for typ and slow, with the
  lock-phase run added for slow_cold and fast): bandwidth 12.45 (fast, 300 MHz) to 17.51 MHz (fast, 306.25 MHz),
  above 16 MHz also at typ 312.5 (16.74) and fast 312.5 (16.60); peaking 2.003 dB at fast 300; relock 350 ns at
  slow_cold 312.5. Cause: Kvco at the lock points spans 104 to 148 MHz/V, and with I R1 (1.70 to 1.89 V over the
  corners) the loop gain spans 1.39 to 1. About +-18% of Kvco is a ripple from the three varactor segments' C-V
  steps (fast, band 5: 100 to 145 MHz/V over 0.8 to 1.7 V in 50 mV steps, two dips 0.45 V apart), and the rest
  follows the band (Kvco grows as f cubed) and the corner. The filter alone trades the two ends against each other:
  less gain raises the peaking at the low-gain pair, a lower zero lengthens relock at the slow corners.
- **Attempt 1: six varactor segments 0.125 V apart** (m = 6 each, 150 fF couplings, taps 0.66 to 0.91 vcc; not
  kept). At fast, band 5, the ripple went (Kvco 148 to 153 MHz/V over 1.1 to 1.5 V), but the plateau sat at the
  old ripple's top: the model bench at fast read Kvco 142, 153 and 163 MHz/V and bandwidth 17.1 to 19.6 MHz, and the
  gain spread against slow_cold did not shrink (gain 269 to 309 at fast against 212 to 246 at slow_cold).
- **Attempt 2: the filter screened with the model over the twelve pairs** (kept): R1, C1, C2, R3 and C3 scaled on
  each corner's measured parameters (the detector's and the oscillator's shares of C2 and C3 kept), the 2 fref
  ripple at icp estimated from |Z| at 2 fref against the old filter (at most +6 dB, since fast reads -48.2 dBc), then
  relock at slow_cold 312.5 MHz for the shortest R1 C1. R1 3.24 kOhm, C1 27.3 pF, C2 0.35 pF, R3 2.0 kOhm, C3
  0.16 pF: bandwidth 10.9 to 15.5 MHz, peaking at most 1.89 dB, relock 366 ns at slow_cold 312.5 in the screen, the
  2 fref ripple +3.7 dB. No filter held relock under 360 ns (the 10% margin) with peaking under 1.9 dB: R1 C1 must
  grow by 3.5% to lift the low-gain pair's peaking, and relock follows it.
- **The release was aimed at quadrature, the loop locks at 70 to 85 degrees (design review DR-22 and DR-35).** The
  model bench now measures the lock phase on the detector's real drive: refrx from a CMOS driver (200 Ohm, 100 ps
  edges) and the divider chain from the oscillator at the lock voltage, the reference running 3.5 degrees a cycle
  slower so the lag sweeps through the lock point, and a line through each cycle's mean detector current (into the
  filter) gives the zero. At typ it read 78.63 degrees with a 2 ps step, where the loop bench locked at 78.62 (CI run
  at dc5671d). Relock's start errors are the release bench's first feedback rises (over eight oscillator phases)
  less that lock phase: +17 to +38 degrees at slow_cold, where the spread about quadrature gave +-28.
- **The lock-phase deck's operating point failed at slow** ("timestep too small" at the initial time point, named
  in the oscillator's mirror HBT). The pre-run, the chain and refrx alone, passed with either gmin 1e-11 or refrx's
  start state and failed with both; the deck with pd and lpf needed both. Fix: the pre-run holds the whole deck
  (pd and lpf too), with gmin 1e-11 as the release deck has and refrx started at its low-reference state. Run
  alone (c2c250a) at typ, fast and slow_cold, those decks read 77.33, 82.77 and 80.53 degrees, where the model
  bench of 2c7224f read 77.45, 82.73 and 80.60.

- **The planted fault pd_current_halved was not caught** (CI run of f0295ff). With the detector's current halved, the
  model bench's lock-phase run finds no rising zero crossing of the mean current over its 63.2 to 98.9 degree sweep
  at slow, so the model bench exits and bandwidth_min has no value there; a stopped bench is no catch. Cause: the
  sweep was centred on 80 degrees, below every corner's lock phase (85.7 to 88.5), and with I halved the zero moves
  to 92 to 100 degrees. Once the sweep held the zero, the line's slope check stopped the bench instead: the measured
  characteristic curves (its slope grows as the lag falls), so a line over 12 degrees either side of the zero read
  3.0 times the static XOR's 2I/180 with I halved, against the 40% allowed. Fix: the sweep is centred on quadrature
  and moved by its span while the current keeps one sign (three sweeps at the most); the line reaches 8 degrees
  either side of the zero and its slope must lie within a factor of 4 of the static one, which still rejects a dead,
  reversed or misread detector (0.9 to 1.2 at the four corners, 2.5 with I halved at slow). With the patch applied,
  `signoff sim signoff/grelock.toml model` at commit cb8c388 reads a lock phase of 92.8, 96.6, 100.2 and 92.0
  degrees and bw_mhz 6.27, 6.03, 5.65 and 6.00 at the lowest reference (typ, slow, slow_cold, fast), all below 8.

## The fixed-phase release (retime, the dividers' reset, benches/release.sp)
- **The retime flop never released.** The master's NOR had its second PMOS on the inverted request: with the request
  low the NOR's pull-up was open and the master stayed low. Fix: the gate on the request itself.
- **The first feedback rise after a release missed quadrature by up to 85 degrees** (release_phase, 30 at most; release
  bench, eight oscillator phases). Attempt 1 (623ad8b: strong output shorts, 0.33 to 0.47 ns from ref_p to fb_rst):
  typ 95 to 115 degrees, slow 117 to 137, fast 46 to 90. Two causes: the release path and the chain's delay move by
  0.4 ns between slow and fast (45 degrees), and the first stage's output, held near balance with the oscillator's
  ripple on it (-0.06 to +0.01 V at fast), crossed zero just after the release, so the next stage counted one edge
  more at some oscillator phases. Attempt 2 (c50a23f: fb_rst 0.15 ns sooner, rst on lv gates only, a weaker output
  short leaving the first stage's output 0.1 to 0.25 V low): typ 92 to 111, slow_cold 133 to 175, fast 45 to 88; the
  reset operating point failed at slow (a 1 kOhm master sink drove the hold pair 1.1 V into forward base-collector;
  now 2.2 kOhm). Attempt 3 (each master let go 0.3 ns after its outputs through an RC, so the next stage is still
  held when the first stage's output leaves its balance; not committed): fast 63 to 106; the first stage's output
  leaves its balance slowly (its 1.7 kOhm level-shift resistors with the 150 fF speed-up capacitors, charged in reset,
  take 0.3 ns) and the next stage, freed while its clock was still near zero, ran like a ring. What remains: the
  first stage's output must leave its balance fast and before any stage lets go (or the next stage must ignore that
  move), and the release path's corner spread must shrink to about 0.15 ns.
  Final (2a9f7c5: 2.2 kOhm master sink, a wider shifter cascode): typ 71 to 114 degrees (error 23.7, the row met),
  slow 8 to 357 (the count off by several cycles at seven of eight phases; at one phase the second stage was seen to
  miss the first stage's first fall, which starts from the first stage's off-centre reset level), slow_cold 136 to 178, fast 48 to 90.
- **retime's flops went past the stress limit** (loop bench, run at commit 50221f7 with the extracted detector). At
  fast (1.26 V, -40 C) xf2's master node ma rose 0.11 V above vdd at a ref_e fall, 1.369 V across xmi1p; at slow_cold
  (1.14 V, -40 C) xf1's node m1, inside the NOR's PMOS stack, fell 0.22 V below gnd at the release's clock edge, 1.361
  V across xm1p (limit 1.32 V). Cause: nodes that float for a moment take charge from the edges on the gates beside
  them. ma floats between its two transmission gates while ck and ckb cross, m1 floats when both stacked PMOS are off,
  and s floats in the slave while q's stop edge reaches it through the NAND's gates. A scratch deck of retime alone
  (ref_e from an inverter of refrx's size, the requests from CMOS drivers with 50 ps edges, the core's loads) showed
  the same kicks, worst 0.178 V over the limit at fast (xf2's slave node s) and 0.063 V at slow_cold (m1). Attempt 1
  (not committed): the NOR's stack reordered so the request-gated PMOS sits at vdd, the keeping transmission gates at
  the least width, gate capacitors on ma and s; the worst became xf2's s at fast, 0.114 V over. Attempt 2 (not
  committed): the NAND's stack reordered so s drives the device at gnd, with a capacitor on its inner node n1. The
  release bench at fast read -0.013 V (o1b, an output stage's overshoot) and release_phase 20.96 degrees, but the
  added delay (96 ps at slow_cold in the scratch deck, about 11 degrees) would have taken slow_cold past its 30
  degrees. Attempt 3 (on a side branch, commit f64496a): the NAND in its first order, its two PMOS cut to 0.5 um so q's stop edge is slow and
  couples little into s, one small capacitor on s, one on sk, and a weaker first output stage on pd_en; the release
  path is 11 ps (fast) and 22 ps (slow_cold) quicker than before. The release bench now prints stress_margin_v over
  every pair of terminals of retime's devices (row release_stress). Attempt 3 at fast reads -0.009 V (xf3's s against
  its gate neighbours at 1.329 V), release_phase 26.5 degrees; typ reads +0.053 V and 11.7 degrees, slow_cold +0.079 V
  and 24.5 degrees (`signoff sim signoff/grelock.toml release --corner C`). The row stays pending at fast. What
  remains: s must be held through the stop edge, for instance by a keeper that is not cut off by the clock, without
  adding delay to the release path. At slow the release deck's operating point fails with attempt 3 (gmin and source
  stepping fail, then "timestep too small" at the operating point), while the tree before it (46e2701) passes that
  operating point at slow: a fault still to find, so slow has no release figures for this retime.
  Because of that stop, attempt 3 was not merged; its bench print is kept.
  Attempt 4 (commits c99caa4 and ab4e7dd): a new flop in which every node is driven at all times. The master node
  and the slave node each have an always-on weak inverter that the transmission gates overpower (the slave's from
  the first output inverter); a stop sets the flop through one device on each node (an NMOS pulls the master low, a
  PMOS pulls q high), so there is no NAND, NOR or series stack; q is the slave node itself, and the stage this saves
  goes to a wider master inverter and slave gate, so the release path keeps its delay (ref_e to fb_rst 211 ps at fast
  and 403 ps at slow_cold in the scratch deck, against 215 and 406 before). ckb passes an always-on transmission
  gate, so it crosses ck within 4 to 15 ps and the kicks of the clocked gates cancel. Each request passes one
  inverter instead of two, because the light second stage, driven by a fast edge, rose 60 mV above vdd at fast
  (release bench). Two faults were met on the way. A master keeper NMOS of 0.15/0.13 um held ma against the write at
  slow_cold, so the flop never released; it is now 1 um long. With both slave keepers 0.5 um long, the loop bench's
  pre-run at fast stopped at its operating point (gmin and source stepping failed, the trouble reported in the
  detector's HBT x269), where the former retime passes by source stepping; a hand copy of that deck run to 0.2 ns
  passed with the slave's low keeper at 0.13 um (by dynamic gmin stepping), and at slow_cold every version passed.
  Release bench (`signoff sim signoff/grelock.toml release --corner C`, commit ab4e7dd, about 2 CPU minutes a
  corner): stress_margin_v +0.0105 V at fast (vdd to o1, the first output inverter of pd_en, at 1.310 V), +0.0804 V
  at slow_cold, +0.1193 V at slow, +0.0682 V at typ; release_error_deg 28.30, 28.61, 24.34 and 13.34. The former
  retime on the same bench (tree of d7bd971 with the print) read -0.0474 V and 28.26 degrees at fast, +0.0626 V and
  28.56 degrees at slow_cold. The operating point converges at all four corners. Loop bench (`signoff sim
  signoff/grelock.toml loop --corner C`, commit ab4e7dd): at slow_cold locked = 1, stress_margin_v +0.0779 V in both
  pair runs (retime's own a1, 1.242 V) and +0.1048 V in the settling run, 24.9 CPU minutes; at fast locked = 0,
  stress_margin_v -0.0096 V (tplus) and -0.0097 V (tminus), now at the feedback div4's xdfb.xff0.xp3 (g-d 1.330 V),
  not at retime, whose own least margin there is +0.0115 V (vdd to o1, from the pair runs' printed peaks), 26.6 CPU
  minutes (a second run of the same tree read the same figures in 23.7). The row release_stress is met at every corner.
- **The loop deck stopped at a source's breakpoint (design review DR-10).** At the fast corner the loop bench's
  pre-run (C1 and vctrl preset, detector enabled at 20 ns by a PWL source) stopped at 20.0 ns, the enable's corner,
  with "timestep too small" in the feedback converter's HBT (xcore.xcfb.xq1p), with abstol=1e-10 and vntol=1e-5 as
  well; run to 40 ns instead of 21 it stopped at the same instant, and with the enable from a smooth tanh source it
  ran through. At typical with a 300 MHz reference the earlier pre-run (hold and enable released at 20 ns, default
  gear tolerances) stopped at 20.0 ns in the HBT divider (xcore.xd1.xql_mn; the deck is tests/cases/hbt_stop_typ300.sp,
  which stopped there again when run as its first line says, at commit 8a3f37a);
  the same deck run to 40 ns ran through, as did it without the two converters and the two div4s, and the
  oscillator, filter and HBT divider alone: the stop follows the step sequence at a breakpoint, not one block. Cause:
  the HBT model's Newton iteration fails where a breakpoint cuts the step, after "The temperature limiting function
  received NaN" at the operating point (the kit's open issue on switched HBTs). Fix: the loop bench's sources have
  no breakpoints (the reference a tanh of a sine, the enable a tanh ramp, hold static with C1 and vctrl preset by
  .ic), with abstol=1e-10 and vntol=1e-5; the runs at four corners are below.
- **The start error came out 180 degrees off** (loop bench runs at typ, slow and fast, commit 925584d). The bench
  placed the reference from a pre-run's feedback edges, but the pre-run's reference started at another delay than
  the lock run's, and the divider chain's start state (settled within the first 5 to 9 ns) followed that change: at
  slow the feedback edges of the two runs differed by half a feedback cycle (8 oscillator cycles). The loop then
  started about 225 degrees from the lock point, vctrl ran to 2.34 V (typ) and 2.45 V (fast), the pd's sink HBT saw
  2.33 and 2.45 V collector to emitter against 2.2 V, and the lag had not settled 400 ns after the release (typ,
  slow; fast 314 ns). Fix: the lock run is the pre-run's deck up to 10 ns, and the reference's phase is then moved
  smoothly (a smoothstep over 10 to 17 ns) to the placed value; the lock deck of a slow_cold run at commit 2b12211,
  cut at 25 ns and run at slow_cold, gave lags of 45.8, 44.8 and 45.5 degrees at the feedback edges around the
  release (45 asked).
- **The loop bench still takes 41 to 54 CPU minutes a corner** (design review DR-11, attempt 2; runs at commit
  925584d: typ 47.7, slow 41.0, fast 54.4; slow_cold's pre-run predicted 78 with other runs loading the machine).
  Done: C1 and vctrl preset at the lock voltage (two band runs give it), so the run starts at the right frequency;
  the band search on the oscillator alone. The time is set by the run's length, 528 ns (20 ns start, a 400 ns lock
  window: up to 300 ns to settle and 100 ns to stay, and 100 ns of the reference step's response), at about 5.3
  CPU seconds a nanosecond (2.7 ps average step, 4.3 Newton iterations a point, 2.9 ms of matrix load each). The
  settling from the 45 degree error alone takes about 250 ns at this filter (R1 C1 = 102 ns), so the window cannot
  shrink much: the retuned filter (shorter R1 C1) and fewer MOS in the blocks are what is left. The two-run form
  splits a run but does not shorten it, and was not made.
- **vwin bench stopped at the operating point at ss with bcs passives and HBT, -40 C** (Crossings,
  run 1): the 1.2 V operating point before the load measurement failed through gmin and source stepping ("timestep too
  small" at the threshold divider's tap t4), so the bench printed no figure there. Fix: the bench starts the operating
  point from both outputs low (.nodeset), which they are at 1.2 V; every vwin row is measured at the nine corners
  and met but the stress margin at ff_wcs_cold (run 4). The operating point stays fragile: with 15 fF in place of
  10 fF on the down-shift nodes the transient's operating point at vctrl 0.3 V failed at ff_wcs_cold (trouble at t4).
- **vwin stress margin -26.5 mV at ff, -40 C, wcs passives and HBT, 1.26 V** (Crossings, run 4, and -31.6 mV in run 1 before the .nodeset; fast reads +28 mV):
  an lv node goes more than 1.32 V from a rail. Attempt 1: 15 fF on the down-shift nodes (above); its operating
  point did not converge there, so it was not kept. The bench now checks each sg13_lv terminal pair (same figures:
  +28.4 mV at fast, -26.5 mV at ff_wcs_cold); read pair by pair, the worst is ld 87 mV below gnd after lcb's fall
  (xls1's gate-drain kick), across xlp1's drain and source. Not mended; listed.
- **pd mean at quadrature +7.4% of I at ff, 105 C, wcs passives and HBT, 1.26 V** (crossing run 1; offset 57 ps): the
  sink's turn-on trim is a MOS inverter's delay (ff: short), while the sink's own switching and the current's size
  follow the HBT and passive corner (wcs). Over the nine corners the mean spans -3.6% (slow_cold, ss_bcs_cold) to
  +7.4% (ff_wcs_hot), 11% against the row's 10%, so no single delay trim holds every corner; the cure is a turn-on
  delay that tracks the sink's HBT and passives, not the inverter's MOS. Not mended; listed.
- **clk_out at 5.6 GHz at ss, 105 C, bcs passives and HBT: low level 12.6%, high level 84.9% of vdd** (crossing run 1):
  the 5.6 GHz rows bind the fast corner only, on the ground that no other corner's oscillator reaches 5.6 GHz; with
  fast passives the ss oscillator does (reach_max_ghz 5.604 at ss_bcs_hot), and the ss converter does not follow it
  to full swing. Not mended; listed.
- **c2c_fb stress margin -6 mV at ff, -40 C, wcs passives and HBT, 1.26 V** (crossing run 1; -4 mV at the locked
  fast corner, `signoff sim signoff/grelock.toml c2c_fb --corner fast` at commit 3a27b6c): an sg13_lv terminal pair
  of the feedback converter reaches 1.326 V against 1.32 V at the high supply. Not mended; listed.
- **Release phase, attempt 4** (2cb9cfc: every stage held at full swing in a logic state; each div2_cml stage pulls
  its clock inputs 0.16 V below and above nb in reset, so the coupling capacitors hold the running centre and the
  first input edge after release is clean; div2_hbt's output short removed). The count no longer moves with the
  oscillator phase: over the eight phases the first feedback rise spans one oscillator cycle (21.0 to 21.5 degrees)
  at every corner. Release bench, eight phases: typ 85.1 to 106.3 degrees (error 16.3), slow 97.5 to 118.5 (28.5),
  slow_cold 101.2 to 122.7 (32.7), fast 67.7 to 88.8 (22.3); release_phase met at typ, slow and fast, missed by 2.7
  degrees at slow_cold. What remains is the corner spread of the release path and the chain's first edges: the means
  lie 34 degrees apart (fast 78, slow_cold 112), against 37.5 that the row leaves beside one oscillator cycle.
  Two faults met on the way: (1) with the clock input pulled down alone, the pull drew nb's reference current away,
  the tails starved at slow and the held swing fell to 0.16 V, so the third stage saw no edge; the pull-up on ckn
  balances the pull-down's current. (2) The release bench's operating point failed at slow ("timestep too small" in
  div2_hbt's bias transistor, the kit's temperature function given NaN); a deck of div2_hbt alone fails the same way
  at slow and at typ with the block as it stood before, so it is the switched-HBT Newton failure of the kit's model,
  not the new reset. Fix: the release bench sets gmin to 1e-11 S (10 pA a volt beside each junction).
  The long resistors of the pull-apart sit between the clock nodes and their switches: placed on the rail side of
  the switches instead, the first feedback rise came 19 degrees later at typ (release bench) and 29 later at slow (one
  phase, a hand run), so they stay at the clock nodes; their capacitance lowers the feedback swing at 5.9 GHz from 461 to 383
  mV at typ and from 322 to 281 mV at slow (div_swing_fb, 250 at least). A wider clock buffer and fb_rst driver in
  retime moved the slow_cold figures by under 0.1 degree (six phases, not committed): the spread lies in the chain's
  first edges (about 0.55 ns through the four stages at slow against 0.39 ns for the release path). Larger last
  stages (s 0.6 and 0.5 for 0.5 and 0.4; four phases, not committed) moved the wrong way: slow_cold 4 degrees later,
  fast 4 earlier, as each stage's larger input loads the one before it.
- **Release phase, attempt 5** (106849a and 7e63077: the retime flop clocks on ref_e, an early tap of refrx two
  inverter stages ahead of ref_p; ref_p and ref_n each gained two matched stages, and a dummy inverter with 15 fF
  balances ref_e's driver). The release now lands earlier against the detector's reference by a gate pair's delay,
  which is longer at slow than at fast: ref_e leads ref_p by 46 ps at fast, 61 at typ and 84 at slow and slow_cold
  (refrx bench, lead_ps). The release bench now drives ref_in through refrx, with the reference div4 on ref_p, and
  measures at ref_p, the detector's reference input. Release bench, eight phases, `signoff sim signoff/grelock.toml
  release --corner typ,slow,slow_cold,fast -j 3` on the tree of commit 7e63077: typ 81.3 to 102.5 degrees (error
  12.5), slow 92.0 to 113.1 (23.1), slow_cold 96.0 to 117.4 (27.4), fast 63.4 to 84.5 (26.6); release_phase met at
  every corner. Part of the lead is lost to ref_e's own edge: ref_e's real edge reaches the retime clock buffer's
  threshold later than the bench's earlier ideal 50 ps edge did, so the first version (ref_e driver 2 um / 1 um)
  moved the release by only 2.6 to 3.4 degrees against a lead of 33 to 64 ps (release bench at four corners, not
  committed); a wider ref_e driver (2.5 um / 1.25 um) gave the figures above. A wider driver still (3 um / 1.5 um)
  would move slow_cold further but take ref_p and ref_n's crossings 10 ps apart at slow_cold (a hand-run deck of
  refrx alone): the pass gate's output y and the inverter's output z track the corner
  differently once loaded more. Met on the way: the release bench's operating point failed at slow ("timestep too
  small" after the HBT model's temperature function was given NaN, in gmin and source stepping) once refrx was in
  the deck; a .nodeset of the receiver's nodes at their low-reference state lets it converge, with the same gmin.
  The eight phases sample the one-cycle sawtooth in 3 degree steps, so the figure moves with the release only when
  a sample crosses an oscillator edge: a larger second stage (3.5 um / 1.75 um, 5 ps more lead at slow_cold) moved
  slow_cold's error from 27.43 to 27.42 degrees.

## Integration (the analog top with every block, the sign-off runs)
- **The loop bench on the whole top cost 75 to 119 CPU minutes a corner** (design review DR-11, attempt 3): with the
  retime flop (96 MOS), vwin and refrx's ref_ok added to the top, the lock run's pre-run predicted 79 (typ), 75 (slow)
  and 119 (slow_cold, on a loaded machine) CPU minutes (`signoff sim signoff/grelock.toml loop` at four corners,
  commit 00a0d8c, stopped after the pre-runs). Cause: the deck's cost per nanosecond follows its MOS count, and the
  settling from the 45 degree start takes 207 to 305 ns in the model (LoopSim from each corner's parameters), so the
  window can't shrink. Fix taken: the lock run leaves out the logic's side of the top (vwin, retime, both div4 and
  the feedback converter), each replaced by its input load; those blocks are judged by their own benches at every
  corner. Not met: the budget of 20 CPU minutes a corner (pending: loop_time).
- **The loop deck's solver settings, DR-11 attempt 4** (the CI's fast and slow_cold lock decks of commit bdcf40e cut
  to 60 ns, one option at a time, two runs side by side): KLU 5 to 9% faster with the same points and iterations (the
  tool notes report KLU stopping at the operating point of the whole loop deck, so it is not taken for a 5 to 9%
  gain); reltol 2e-3 8 to 14% fewer points but vctrl 30 to 39 mV off at 60 ns; trtol 1 1.7 to 1.9 times the CPU;
  maxord 2, bypass and itl4 25 change nothing (no point reaches the iteration limit: the 9 to 10% rejected points come
  from the truncation-error test). Matrix load is 80% of the time (2.9 ms an iteration over 2099 equations), so no
  solver option reaches 20 CPU minutes; only fewer device evaluations would. The same runs show gear's
  frequency error with the step: trtol 1 (2.15 ps mean step against 3.5) ran the oscillator 0.22% faster before the
  loop closed, close to the 0.25% that gear's phase error at those steps gives; the loop deck's oscillator is thus
  about 0.4% slow against a converged run, and the model's band curves (trap, 4 ps) about 0.13% slow, an estimate
  from the formula. Not mended; the loop bench's own band runs use the same deck, so it agrees with itself.
- **The model's relock assumed a +-30 degree release spread.** The release bench showed 88 to 267 degrees at
  slow_cold, slow and fast with the mid-swing divider reset; with those spreads the model's relock was 458 ns (slow)
  and 404 ns (slow_cold) (LoopSim on the parameters of `signoff sim ... model` at commit 0ab7501). Fix: the model
  bench runs the release deck at its corner and takes the spread it measures; with the full-swing reset (16 to 33
  degrees) the same parameters give 249 (typ), 318 (slow), 340 (slow_cold) and 218 ns (fast).
- **tests/cases/plant_typ.json was stale** after the oscillator's bias filtering: the CI run at commit 546b1d7 stopped
  at pytest (test_kvco_matches_settled_run: band 8 at 4.8841 GHz in the plant against 4.8601 in the kvco deck).
  Fix: regenerated by `make plant` on the present blocks.
- **far_280 at the window's end:** with the new plant, 280 MHz asks 4.480 GHz, 1 MHz inside band 0's reach at 0.7 V,
  where vwin's lo fires; the scenario expected a lock there and timed out. Fix: a reference within 30 mV of a window
  end (vwin's hysteresis and threshold spread) may lock or raise out_of_range, but never lock outside the window.
- **The loop bench's lock window** from the 45 degree start: the model gives 305 ns at slow_cold for +45 degrees,
  past the 300 ns that a 400 ns window leaves. Fix: a 450 ns window (settle within 350 ns, then stay 100).
- **DR-11 attempt 5: the window and the model's runs.** The CI run at commit c0f1328 settled in 193 to 227 ns (45
  degree start) and the sign-off took 101 minutes, of which 20 went to the planted faults, where the model bench (16
  minutes a corner on the loaded machine, 10 of them the release deck at slow_cold) was the longest. Read again from
  that run's lock.csv with a 370 ns window: settle 177 to 211 ns, stay 139 to 173 ns, the final lag within 1.5 ps of
  the 450 ns window's. Done: a 370 ns window (settle within 270 ns, then stay 100; the run ends 80 ns sooner, 14%
  fewer points); the loop bench's measurement of the model's parameters leaves out the release deck, which only
  relock uses; the model bench runs the release deck beside the band runs, two ngspice runs at a time. The CI run at
  commit dc5671d: the loop bench 47.6 (typ), 43.8 (slow), 63.8 (slow_cold) and 55.6 (fast) CPU minutes (63.1, 59.8,
  86.5 and 78.9 before), settle 183 to 218 ns, the model bench 9.2 to 10.0 wall minutes a corner (15.6 to 17.5), the
  sign-off 76 minutes (the rows 3843 s, the faults 733 s; 101 minutes before). Not met: the budget of 20 CPU minutes a
  corner and the sign-off's 60 minutes (pending: loop_time). Read again from that run's lock.csv and step.csv (no
  new simulation): a lock window ending at 330 ns keeps 109 to 143 ns of stay, and a 60 ns response window raises
  model_error_pct by 0.5 to 1.1 points (5.74% at most); together they would cut the run by about a fifth, to about 51
  CPU minutes at slow_cold and a sign-off of about 66 minutes: still short of both aims, so not made.
- **The pd's level shifter over the substrate limit at fast** (CI run at commit bdcf40e, loop bench at fast): the hv
  NMOS xls1 took its drain 2.639 V above the substrate against 2.625 V at vcc 2.625 V, so the bench printed locked =
  0 although the loop settled in 204 ns and stayed. Cause (a 30 ns cut of the fast lock deck, the detector enabled
  at 20 ns): every node of the level shifter that rests high sat at vcc itself, so any kick above it broke the limit:
  en's edge through xls1's gate lifted lb 14 mV at the enable, and the ln follower's gate-source capacitance lifted l
  12 mV as ln rose. Attempt 1 (cascodes with gates on vdd under lb and l, 100 fF on their sources, ln passed from a
  diode level by a PMOS on lb): lb still rose 1 to 3 mV above vcc as the cascode turned on. Attempt 2 (the latch on
  a diode level 0.6 V below vcc): pd_off 22.6 uA at slow, as lb no longer turned the source's PMOS switch off at icp
  2.2 V. Attempt 3 (the latch and ln from vls, 0.1 V below vcc, the dump a PMOS on l): the stress held, but ln at
  vls turned the NMOS switch fully on and joined so2's capacitance to icp: the model bench at typ read the
  detector's capacitance at icp 0.97 pF against 0.42, C2 1.49 pF against 0.94, peaking 1.83 dB against 1.57. Fix:
  the latch runs from vls (2.5 kOhm from vcc with 40 uA of bleed, 300 fF), ln is passed by a 16 um PMOS on lb from
  lr, an 8 um hv NMOS diode level a threshold below vcc (about the follower's old level), and the dump is a PMOS
  with its gate on l. The cut deck at fast gives lb 2.513 V at most, l 2.525 V, vls 2.502 V, ln 1.32 V 5 ns after the
  enable (the follower: 1.44 V after 3 ns); pd_icp's figures are the old stage's to the last digit shown
  (pd_iup_flat 1.895% at slow, pd_off 0.18 uA), and the model bench at typ reads the old bandwidth, peaking and phase
  margin (15.02 MHz, 1.573 dB, 56.19 deg).
- **The output converter over its lv limit in the loop at fast** (`signoff sim signoff/grelock.toml loop --corner
  fast` at commit f0f0068, with attempt 3 of the level shifter above: settle 203.9 ns, lock phase 85.2 deg, model_error_pct 2.90,
  73.7 CPU minutes): stress_margin_v -3.7 mV, xcore.xcout.xi3pp's gate to drain 1.324 V against 1.32 V, so locked
  = 0 again. A 40 ns cut of that deck shows stage 2's output a2p 60 mV above vdd 1.26 V (1.320 V, a2p - a3p 1.320
  V): a gate edge's kick through stage 2's own Cgd before its other device conducts. The clkout bench, driven from
  an ideal source, reads 2.2 mV of margin at fast (out 1.318 V). Attempt 1: 2 fF x s neutralisation from g2n onto
  a2p and g2p onto a2n: clkout at fast unchanged (2.2 mV, out's overshoot), and at slow_cold 5 GHz one cycle missed
  and the high level fell to 91% at slow: not kept. Not mended; listed (lock and loop_stress at fast).
  Attempt 2 (a copy of the clkout deck at each corner, the drive raised to 0.3 and 0.5 V a side, as the oscillator's
  buffer gives 0.23 to 0.31 V at fast where the bench drives 0.15 V: 0.3 V reproduces the loop's 1.324 V on xi3pp):
  the kick comes when g2p rises 0.1 to 0.6 V in 14 ps as the first stage's npn leaves saturation, 25 ps before g2n
  falls, which is why the g2n neutralisation of attempt 1 missed it. A smaller stage 2 (4/2 um) or 3 to 10 fF more
  on a2p cut the kick but dropped clk_out's high level at slow and slow_cold to 63 to 79% at 5 GHz (cycles missed);
  a 3 fF output neutraliser did the same (84 to 88%). Fix: stages 2 and 3 and the cross pair run from a rail vi
  filtered from vdd by 15 Ohm and 5 pF (scaled by s), about 20 mV lower, so their kicks peak under vdd + 60 mV;
  stage 4 and the driver stay on vdd so clk_out keeps its levels. The clkout deck at fast with 0.3 and 0.5 V drive:
  the worst pair is now out's NMOS, 1.318 V (2.5 mV, as before), xi3pp 1.30 V; `signoff sim signoff/grelock.toml
  clkout c2c_fb cml2cmos_quiet` at the four corners: clkout_stress 2.5 mV at fast, c2c_fb_stress 27 mV, high level at
  5 GHz 92.6% at slow (92.7 before), 93.5% at slow_cold (94.9), low level 7.5% at slow (5.5).
- **The filter's hold level shifter at the substrate limit in the loop at fast** (`signoff sim signoff/grelock.toml
  loop --corner fast` with the converter's filtered rail above: settle 200.5 ns, model_error_pct 1.98, 50.5 CPU
  minutes, locked = 0 on stress_margin_v -0.25 mV): with hold low, hb (5 kOhm to vcc) and hd (an on PMOS to vcc)
  rest at vcc itself, 2.625 V at fast, which is the junctions' limit to the substrate, and vctrl's ripple through the
  hold switches' gates lifts them 0.25 and 0.08 mV above it. The converter's output NMOS is next, 3.7 mV inside its
  limit. Fix: 200 kOhm bleeds from hb and hd to gnd (26 uA in all): a 40 ns cut of the same deck gives hb 2.560 V and
  hd 2.606 V at most; lpf_ac's rows at the four corners and the release bench at fast (hold_open 0.25 ns) read as
  before.
- **The landing sign-off of commit 9651cbd failed** (SIGNOFF FAIL after 92 minutes): the fault patch
  pd_current_halved no longer applied, because the comments-only style pass had changed the lines around Rset in
  blocks/pd.spice that the patch carried as context, and a fault that can't be planted fails the faults check. Fix:
  the patch rebased on the present pd with one line of context. After any edit of a block, `git apply --check` each
  patch in tests/faults/.
- **c2c_fb_stress read -4 mV at fast** (1.324 V against 1.32 V, c2c_fb bench at commit bdcf40e): the bench bounded
  every sg13_lv pair by the highest node less the lowest over all the converter's nodes, a bound above any one
  device's pair. Fix: the bench checks each terminal pair of every converter, as the clkout bench does: margin 21 mV
  at fast, 82 at typ, 154 at slow, 127 at slow_cold, and 19 mV at ff, -40 C, wcs (`signoff sim
  signoff/grelock.toml c2c_fb` and `signoff sim signoff/crossings.toml c2c_fb --corner ff_wcs_cold,fast_hot_low`).
- **The release deck's operating point fails at ss_bcs_cold** (Crossings, run 11, commit c0f1328: dynamic gmin,
  true gmin and source stepping fail, then "timestep too small" in the operating point), where the present release
  deck holds refrx and the reference div4; at the other four crossing corners it runs and release_phase is met
  (27.9, 28.2, 16.2, 13.9 deg). It is the kit's HBT operating-point failure met at slow before the refrx node set.
  Not found yet; listed (crossing_ss_bcs_cold_release).

## The loop bench in two runs (benches/loop.py, benches/lockcheck.py)
- **The band fit moved 0.095% at half its step** (trap, 2 ps against 1 ps, typ, band 8 at 1.3 V). The 2 ps curve
  came from 10 ns sections in one run, the 1 ps check from a run held at 1.3 V from its operating point, so the
  figure held the sections' settling as well as the step. Fix: each level of the curve is its own run held from
  the operating point (8 ns, frequency over the last 3 ns), the same deck as the check: 0.026%.
- **No progress lines in the sign-off's runs.** The sign-off's start-up file sets norefvalue, and `unset norefvalue`
  in the deck's control block leaves ngspice silent. Fix: the long runs stop every 10 ns of simulated time, echo the
  time and resume (spicelib.with_progress); the stops add a few time points (6 in 15,000 in a test deck).
- **The settling run started 53.5 degrees from its lock** (typ, commit 7f0015f, aimed at 45 from quadrature). The
  bench model's feedback crosses zero 246 ps after its source (the last stage's load resistors into the detector's
  input), and ref_p is later in the loop deck than in the receiver's own run. A lock estimate from the detector's
  mean current into a held icp read 87.5 degrees, and 89.7 with the lags read at the detector, where the loop
  locked at 83.0. Fix: a 120 ns pre-run of the settling deck from quadrature gives the lock estimate (82.1 degrees)
  and the preset lag's offset at the detector before the enable, so the settling run starts 45 degrees from the
  estimate and the transistor pair +-5 degrees from it.
- **The pair's lock point from its vctrl slopes read -18 degrees** (typ, the first three judged cycles of each run):
  the slopes of those cycles are not proportional to the lag's distance from lock. Fix: none, the figure is left out.
  The transistor runs' start errors are printed against the settling run's lock phase.
- **The two forms search different bands at typ** (trap reads band 8 at vmid 9.7 MHz below 16 fref and band 9 39 MHz
  above; gear at 4 ps reads band 8 27 MHz below and band 9 22 MHz above). The gap is gear's 0.35% slower oscillator.
  Each form is preset from its own method's runs and the model is compared at the settling
  run's band and lock voltage, so both stay consistent. Not changed.

- **The pre-run placed the pair 25 degrees late at slow** (commit a5bab49): the pre-run's deck held pd_en's request
  in a DC source where the pair's decks hold a B-source, and the operating point started the dividers in another
  state, so the feedback's rises differed from the first nanosecond. Fix: the pre-run is the pair's own deck;
  prerun_match_ps prints the largest difference of the feedback's rises before the reference's move (0.000 ps at
  every corner since).
- **The fast corner's pre-run never left its operating point** (commit 50221f7): dynamic gmin, true gmin and source
  stepping failed, and the transient operating point ran 12 CPU minutes without an end. A copy with gmin 1e-11 (the
  release bench's setting) or without the .ic on the retimed requests completed source stepping. Fix: gmin 1e-11 in
  the grelock_core decks at fast only, because at typ the same gmin made the pre-run's operating point fail
  ("timestep too small", initial time point, in the detector's xqr; commit 5048321).
- **Retime's flops over the lv limit in the transistor pair** (fast and slow_cold, commits 50221f7 and 5048321): at
  fast, xf2's master node ma rises 0.11 V above vdd at a ref_e fall (1.369 V across xmi1p, found in a 2 ns copy of
  the tplus deck); at slow_cold, xf1's node m1 between its series PMOS falls 0.22 V below gnd at the release's clock
  edge, 21.5 ns (1.361 V across xm1p, a 26 ns copy). The former single run left retime out. Mended in retime
  (attempt 4, The fixed-phase release): at slow_cold the pair now locks with +0.0779 V; at fast the least margin moves
  to the feedback div4 (xdfb.xff0.xp3 g-d 1.330 V, -0.0097 V), mended in div4 (CMOS blocks: the feedback div4
  over the lv limit).
- **The pre-run's operating point failed at typ after retime's attempt 4** (`bash .ci/run` at 857e75c): dynamic
  gmin, true gmin and source stepping and then the transient operating point failed, "timestep too small" in the
  extracted detector's x265 (an xqr, under vq and vbr). In scratch copies of the pre-run deck, gmin 1e-11, no .ic on
  the retimed requests, 100 gmin and source steps, and nodesets on the detector's seven bias nodes each failed the
  same way; nodesets on every node of the detector, from its own operating point (en low, fed by the last divider,
  icp at the lock voltage), converged at the first gmin stepping. At fast the same nodesets made it fail. Fix: the
  pre-run as it is, and where its operating point fails, once more with the detector's nodesets; the pair's runs
  take the pre-run's deck (benches/loop.py, core_prerun).
- **At fast, vwin's lcb 0.23 mV above vcc in the transistor pair** (loop bench at 025aa56, once the div4 was
  mended): xvwin.xl8's drain to substrate reads 2.6253 V against 2.625 V (-0.0003 V), and vcc at fast is 2.625 V
  itself. In a copy of the tplus run lcb, pulled to vcc by xl7 (w 0.5 um, l 2 um), sits 0.1 to 0.23 mV over vcc from
  the release on, following vctrl's ripple; in the pre-run's window it reads 0.05 mV over. No device drives it above
  vcc, and ngspice accepts a node within reltol (1e-3, 2.6 mV at vcc) of its solution. Tried on copies of the pre-run
  deck: reltol 1e-4 and a stronger xl7 (w 2 um, l 0.5 um) each made the operating point fail; trtol 1 read 0.05 mV
  over again at 1.6 times the CPU time. Not mended: lock and loop_stress stay listed at fast with the figure.
- **The detector's sink HBT over its c-e limit at slow_cold** (settling run, +46 degree start): 2.229 V against
  2.2 V as icp rises during the settle (2.194 V at slow; at typ the settling run's least margin was 73.5 mV, commit f64efac). Not mended here; listed.
- **model_agreement 22.12% at slow** (commit 50221f7; 21.29% before the chain's delay was modelled): the bench's
  step response crosses zero near 18 ns and is back within 6 ps by 40 ns, the model's crosses near 30 ns and stays
  10 to 16 ps below zero for 60 ns. Read again from the run's step_settle.csv with the model's parameters measured
  again at slow: 1.6 times the detector's current gives 10%, C1 and C2 alone do little. The cause is not found.

## The drawn detector (layout/, signoff/pd.toml)
- **The quadrature bench did not load the detector as the loop does.** benches/pd_quad.sp held icp at 1.2 V by a source
  and drove fb at 1.0 V, 0.125 V a side with 60 ps edges; in the loop icp carries the filter's ripple (about 0.4 V p-p
  at 2fref) and fb comes from the last CML divider at 0.9 V, 0.24 V a side with 0.4 ns edges (the loop bench at typ).
  The loop at typ locks about 11 degrees from quadrature, where the old bench read -0.8% of I. Fix: the bench reads +-I
  with icp held, then runs at quadrature into the filter's elements with the divider's feedback. A first version put
  fb_p's rise at the other quadrature point and read +12%; the bench now keeps the old bench's side (fb_p rising a
  quarter period after ref_p), where the spur bench's loop settles (79 degrees, typ). Schematic, nominal (`signoff sim
  signoff/grelock.toml pd_quad`, commit 0179e5d): typ +3.9, slow +9.7, slow_cold +0.4, fast +0.9% of I; with icp held,
  typ -3.6% (0.4 ns edges) and -6.1% (60 ps edges): the ripple adds about +7 points.
- **The mean at quadrature drifts with temperature.** Hand runs of the loaded deck (C2 then 0.93 pF) at typ with one
  factor of the slow corner at a time (schematic, nominal): 105 C moves the mean from +1.6 to +6.0%, ss MOS -0.9, low
  supplies -0.6, wcs HBT +1.3, wcs passives +0.4 points. The static part (iup - idn)/2 stays under 0.6% of I at both
  temperatures, so the drift is dynamic: its cause is the sink's base rail vbr (Detector mean at quadrature, below).
- **The drawn detector's mean at quadrature spread over mismatch** (the bench of that time, before it loaded the
  detector as in the loop) (`signoff sim signoff/pd.toml pd_quad --corner typ -j 2`, 10 samples, the layout of `make
  layout`; the schematic in the same bench with `--schematic`: -5.3 to +8.2% of I, sigma 4.0, 2 outside +-5%). Attempt 1
  (commit 19b597c): -26.3 to +27.4%, sigma 14.3, static offset sigma 116 ps, with the up and down currents as spread as
  the schematic's: the spread is in the timing. Cause: the wiring of the inverter nets between the XOR and the sink
  switch (o, n, ob 30 to 37 fF, g 39 fF), long because their links between the two routing channels sat left of the
  rows. Copies of the schematic with 30 fF more on a and b (5 samples) read as the schematic, with 30 fF more on o, n,
  ob and g -9.7 to -1.4%. Attempt 2 (commit a30e03e, one jog a net, a and b at 27.6 and 28.7 fF): -19.7 to +15.3%, sigma
  9.3. Attempt 3 (commit a7c7c9b, o, n, ob and g linked beside their devices: 23.3, 18.0, 23.8 and 26.6 fF): -6.8 to
  +6.4%, sigma 4.1, 2 of 10 outside, as the schematic. Not met: the miss left is the schematic's own spread.
- **The drawn detector misses pd_quad at slow_cold** (CI run at b8102f8, extracted pd of commit a7c7c9b): -11.7% of I
  at slow_cold, against +0.4% for the schematic in the same bench (typ +0.7, slow +2.2, fast -1.9, met). A hand run of
  the CI's slow_cold deck with the fast nets written out: ob is high for 32% of the cycle and the sink's gate g for 68%,
  with a and b swinging 0.17 and 0.20 V. The first drawing (19b597c) read -42.7% at slow with g stuck high; a copy of
  that slow deck with the wiring of a, b, o, n, ob, g, t1, t2 and tc left out read +11.4%, near the schematic's +9.7%:
  the conversion's wiring (o, n, ob 18 to 24 fF extracted now) is what slows it. The redrawn detector (attempt 5 of
  the mean at quadrature, below) reads -1.00% at slow_cold.

- **The loop bench on the extracted detector runs past its limit** (CI run at b8102f8, grelock.toml with pd's layout
  key): the lock run's rate from its pre-run gave 82 (slow, fast), 100 (typ) and 116 (slow_cold) CPU minutes, where the
  same estimate gave 46 to 65 with the schematic detector (CI run at dc5671d), and after 57 to 59 CPU minutes at each
  corner none had ended; on the loaded machine every corner would have passed the bench's 110-minute limit, so the run
  was stopped. The extracted pd holds about 1,100 capacitors (1,423 fF) and the long resistors as series segments. The
  single extracted pd_quad run takes about 3 CPU minutes against 0.3 for the schematic. Not fixed: grelock's benches
  keep the schematic pd (pending: pd_extracted_loop). Ways on: a reduced extraction (small capacitors merged to ground,
  signed off as the project's own netlist, which must hold at least half of Magic's capacitance), or the loop bench's
  window shortened further (DR-11).

- **The sink's ratio rested on wiring that the extraction cannot see** (design review DR-28): the sink's emitter path
  was one Via2 and 2.3 um of 0.4 um Metal2 at 1 mA. Redrawn (attempt 5's layout): every unit's drop alike, the
  emitters on wide bands (es on Metal3 to Metal5 under the whole row, er under the master), the switch and replica
  lines on Metal3 to Metal5, each side's own return strip to the gnd strap, the replica's a fifth as wide and landing
  beside the switch's. `make layout-rc` at 5eecfcd (typ): the static sink ratio (iup + idn)/(2 iup) - 1 reads -1.34%
  with resistance extracted against -0.48% without, 0.86 points (13.2 before). In the RC run's operating point the
  switch's sources sit 0.2 to 0.5 mV above the replica's and es 0.09 mV above er; the gnd strap rises 7 mV from the
  port to the switches, alike for both.
- **Vias over their current; HBT substrate untied** (DR-29): redrawn with cut arrays and widths from the kit's
  current-density table, checked by layout/density.py in `make layout`; each npn cell's substrate ring contacted, tie
  rows along both sides of the npn row (the upper one between the npn and steering rows), the switches', xtgn's and
  xmhc's rings tied to gnd. Not drawn: ties for the bias loop's xmn3 and xmn4 rings (a Metal1 stub from the ring's
  corner shorted the bias nets in LVS, so it was left out).
- **fb_p's coupling to nb** (DR-30): xnt's gate tap sat 0.6 um from xm1's, so fb_p coupled 2.37 fF to nb and fb_n none.
  Fix: the quad's right half mirrored with its jogs (the mirror swaps fb_p and fb_n) and a gnd shield beside each
  outer gate tap: fb_p 19.05 fF in all (a 1.23, b 1.36, nb 0.12), fb_n 19.12 fF (b 1.35, a 1.22, nb under 0.1).

## Detector mean at quadrature (pd, pd_quad bench)
The pd_quad bench loads the detector as in the loop (the filter's elements on icp, the divider's feedback at 0.9 V,
0.24 V a side, 0.4 ns edges). Rows: pd_quad (nominal, four corners) and pd_zero_mean (10 mismatch samples at typ,
slow and fast). Runs: `signoff sim signoff/grelock.toml pd_quad pd_icp --corner typ,slow,slow_cold,fast` and
`signoff sim signoff/pd.toml pd_quad --corner typ,slow,fast`. Figures are imean_pct, % of I; nominal as typ / slow /
slow_cold / fast, samples as mean, sigma, least and greatest.

- **Mean at quadrature +9.7% of I at slow, +3.9% at typ, with the filter on icp** (commit 0179e5d; nominal +3.9 /
  +9.7 / +0.4 / +0.9; samples typ +3.7, sigma 2.6, +1.0 to +10.0 (sample 9); slow +9.4, sigma 2.9, +6.2 to +16.2
  (sample 9); fast +0.6, sigma 2.5, -2.3 to +6.5 (sample 9)). Cause, read from the waveforms at slow: each turn-off
  of the sink lifts the sink's base rail vbr by 50 to 90 mV (the emitters rise under the base-emitter capacitance, and
  the follower xqh can only source, so only the 8 kOhm xrh pulls vbr back, over about 1 ns); the master loop holds
  vbr's average, so vbr sits 15 to 20 mV low while the sink is on, and the sink then carries about 730 instead of
  855 uA. The filter's icp ripple (0.2 to 0.4 V p-p) adds to it through the sink's collector-base capacitance. The
  sink's on-time (54% of the half period) no longer offsets the shortfall. Fix: attempt 1.
- **Attempt 1: 1 pF on vbr** (xcvbr, commit 6b3b774): nominal +0.9 / -1.3 / -3.0 / +1.2 (pd_quad met); pd_icp rows
  met (flatness 1.9 and 2.4% at slow, off 0.18 uA, stress margin 0.06 V at fast). A 20 uA kick into vbr settles as
  before (no ringing, slow corner). Samples: typ -0.1, sigma 2.7, -5.4 (sample 6) to +3.9; slow -2.5, sigma 3.1,
  -8.6 (sample 6) to +1.7; fast +0.5, sigma 2.2, -3.7 to +4.0. pd_zero_mean still missed, on the spread.
- **Attempt 2: XOR and conversion at twice the current** (commit 8d3f0e4; tail xnt 6 fingers, 300 uA; xm1-xm4 and
  xsw1, xsw2 8 um in 4 fingers; xpa, xpb, xpa2, xpb2 16 um in 4 fingers; xnn, xnn2 6 um in 2 fingers; xi2p 5.6 um):
  nominal +1.5 / -0.5 / -1.8 / +1.7; samples typ +0.2, sigma 2.8, -4.3 to +6.6 (sample 9); slow -2.2, sigma 3.3,
  -7.8 (sample 8) to +4.8; fast +0.7, sigma 2.3, -2.8 to +6.1 (sample 9). The spread did not fall: split sample by
  sample, the static part (iup - idn)/(iup + idn) spreads by 2.6 to 3% of I by itself, and the timing part by about
  1.5%. Static runs of 12 samples at typ with one library's mismatch at a time: HBT 1.8%, MOS 0.6%, resistors 0.3%.
  The kit spreads an npn13G2v's area by 10% per device whatever its Nx, and the master was one device against five
  sink devices.
- **Attempt 3: master and sink of Nx = 1 units** (commit c94bfee; xqr1-xqr4 and xqs1-xqs20, npn13G2v Nx = 1, were
  xqr and xqs1-xqs5 of Nx = 4): static spread at typ 2.5 to 1.4% of I (12 samples). Nominal +1.6 / -0.4 / -1.7 /
  +1.8; samples typ +0.9, sigma 1.6, -1.0 to +4.6 (sample 1); slow -1.1, sigma 1.6, -2.6 to +2.7; fast +1.1, sigma
  1.5, -0.8 to +4.6 (sample 1). pd_zero_mean met (-2.6 to +4.6), pd_quad met, pd_icp rows as before. Sample 1's
  conversion turns the sink on 19 ps later and off 10 ps sooner than nominal (+6 points of timing). The nominal
  spread over corners (3.5 points) still came from vbr: vbr is 10 mV below its static value while the sink is on.
- **Attempt 4: base follower at 200 uA** (commit a1dd6d0; xrh 4 kOhm, was 8; xi2p back to 4.4 um): nominal -0.15 /
  +0.02 / -0.63 / -0.72 (spread 0.74 points, was 3.5); samples typ -0.9, sigma 1.6, -2.7 (sample 3) to +2.8 (sample
  1); slow -0.6, sigma 1.6, -2.2 (sample 5) to +3.1 (sample 1); fast -1.5, sigma 1.6, -3.5 (sample 3) to +2.3. Both
  rows met; pd_icp rows met (flatness 1.9 and 2.4% at slow, off 0.18 uA, stress margin 0.06 V at fast). vbr still
  sits 5 to 11 mV below its static value while the sink is on, and the sink is on for 52 to 55% of the half
  period. At the five crossing corners (`signoff sim signoff/crossings.toml pd_quad pd_icp` at a1dd6d0) pd_quad reads
  -0.49 to +2.32%, ff_wcs_hot +2.11% (+7.36% in the crossings' run 1).
- **Attempt 4 read +4.8 to +9.1% of I on the real drive.** The quadrature bench now drives the detector from refrx
  (ref_in from a CMOS buffer) and from the last div2_cml stage (its input at the previous stage's level through its
  5 kOhm loads), loaded by the feedback converter and the reference div4, each corner at its hardest reference, and
  puts fb_p's rise a quarter period after ref_p's at the detector's pins (within 0.12 degree). Schematic of attempt 4
  (`signoff sim signoff/grelock.toml pd_quad --schematic`): typ +6.34, slow +9.06, slow_cold +7.32, fast +4.83; the
  former bench's ideal drive read -0.15 to -0.72. The XOR answers fb's CML edges later than ref's CMOS edges, so the
  sink turned off early (offset 40 to 72 ps). A wider xi2p (the turn-on trim) moved the mean by 1 to 1.5 points a
  1.6 um step only. Fix (attempt 5): xi2n, the pull-down of the sink switch's gate, weak, so the sink turns off later
  by as much; at 1 um the schematic read +1.32 / +2.00 / +1.43 / +0.80 (spread 1.2 points).
- **Attempt 5 on the extracted detector: xi2n 1.4 um.** The drawn attempt 4 with xi2n at 1 um read -2.27 / -4.74 /
  -5.45 / -1.24 (the wiring on g and ob slows the turn-off further, most at slow); 2 um read +2.99 / +3.38 / (stopped)
  / +2.77. At 1.4 um (commit 5eecfcd, `signoff sim signoff/grelock.toml pd_quad --corner C`, extracted pd): +1.08 /
  +0.36 / -1.00 / +1.22, so the loop locks within 1.1 degrees of quadrature; pd_icp rows met at the four corners.
- **Attempt 5 at the crossing corners** (`signoff sim signoff/crossings.toml pd_quad --corner C` at f6bde5e, extracted
  pd): fast_hot_low +4.14, ss_bcs_cold +1.47, ss_bcs_hot +0.46, ff_wcs_cold +1.53, ff_wcs_hot +4.80% of I (+7.4 with
  the turn-on trim of attempt 4's schematic), all within +-5%.
- **Attempt 5 over mismatch: pd_zero_mean missed** (`signoff run signoff/pd.toml -j 2` at 41d75f4, 10 samples at
  typ, the drivers sampled too): -9.32 to +6.57% of I, sigma 5.0, samples 3, 4, 9 and 10 outside +-5% (attempt 4 on
  the ideal drive: sigma 1.6). A hand run of sample 3 (-9.32) with the duty cycles measured: fb's 49.90% and ref's
  50.30% (nominal 50.01 and 50.24), worth about 0.3 points; its sink reads 1.7% strong statically (iup 504.8, idn
  521.7 uA); the rest, about 8 points, is timing within the detector, not yet split by device. The schematic in the
  same bench (`signoff sim signoff/pd.toml pd_quad --corner typ --schematic` at 293782d) reads -1.21 to +6.00%, sigma
  2.1, 2 outside, so the drawing more than doubles the spread, as with the first drawing (the wiring of a, b, o, n,
  ob and g; extracted a and b carry 36 fF each, 7 to 8 fF of it to en and en_b). Not fixed: the row stays pending
  with the extracted figure.
- **Attempt 6: the wiring split by group, and the gap's links reordered** (10 samples at typ). Copies of the
  schematic with one group's extracted capacitance added, couplings as extracted at 33483d1 (`signoff sim CONFIG
  pd_quad --corner typ -j 2 --schematic` on scratch configurations), read against the schematic's -1.21 to +6.00
  (sigma 2.1): a and b (71 fF, 7 to 8 fF each to en and en_b) -2.29 to +5.86, sigma 2.4; ob, g and nx (62 fF)
  -1.91 to +6.40, sigma 2.6. Neither group widens the spread alone. The extracted netlist draws its mismatch per
  finger, so its samples are not the schematic's: the extracted netlist of 33483d1 with every wiring capacitor left
  out read samples 1 to 4 at +4.68, -0.74, -3.69 and +6.13 (the run was stopped there for time), so the wiring moves
  sample 3 by 5.6 points and sample 4 is outside on its draw alone. Drawing change (commit ba1bfa0): the links in the
  gap after the quad in the order o, g, n, ob (were o, n, ob, g), so o's link runs beside g's, which moves with it;
  o to n 5.38 to 3.64 fF, o 27.2 to 26.4 fF in all, the detector's wiring 1664 to 1663 fF. DRC and LVS clean
  (`signoff run signoff/pd.toml -j 1 --only drc,lvs` at ba1bfa0). Result (`signoff sim signoff/pd.toml pd_quad
  --corner typ -j 2` at 8dfb8cf, the drawing of ba1bfa0): -9.09 to +6.50% of I, sigma 5.21, samples 3, 4, 9 and 10
  outside +-5% (+2.77, -4.60, -9.09, +5.76, -2.95, -0.67, +4.03, -0.72, +6.06, +6.50 for samples 1 to 10), against
  attempt 5's -9.32 to +6.57, sigma 5.0. Nominal on that drawing (`signoff sim signoff/grelock.toml pd_quad --corner
  C` at 8dfb8cf): typ +1.09, slow_cold -0.80 (slow and fast not run). No gain, so the drawing went back to that of
  33483d1 (commit b0cd3e2). Not fixed: sample 3 misses with the wiring as drawn and sample 4 on its draw alone, and
  the row stays pending.
- **The quadrature bench's own errors.** The first real-drive bench read fb's phase in a short run and moved the
  divider's drive to quadrature, but the divider's AC coupling settles over about ten periods (fb's lag drifted
  30 ps), and the detector's own kick on fb changes with the phase (0.65 degree on the extracted detector). Fix: the
  mean from the twelfth period, a second short run that corrects the move. The operating point stopped in the
  feedback converter's HBT at slow_cold and fast with the release bench's receiver nodesets (kept out), and one
  slow_cold run stopped in the helper's HBT at a 20 ps step limit (10 ps kept; 5 ps moved the mean by under 0.08).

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
