# Jitter estimate

grelock's random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter bench (benches/jitter.py) builds the output's phase noise from simulated sensitivities and
device noise, source by source, and shapes each source with the loop model at the corner. The jitter of a noiseless
transient run is never given as random jitter. Reference noise is excluded, and supply noise is stated apart as the
oscillator's pushing (osc bench).

You run it at one corner with

    signoff sim signoff/grelock.toml jitter --corner slow_cold --out build/so_jitter

It prints `rms_ps`, the estimate integrated from 10 kHz to 100 MHz, which rows jitter (at most 1.5 ps) and
jitter_stretch (1.0 ps, stretch) judge, and each source's share on `# estimate:` lines, then its CPU minutes.
`make plot-jitter` runs it at its worst corner and draws doc/plots/phase_noise.png from its phase_noise.csv.

## Method

**The loop at the corner.** The bench measures what the loop's transfer function needs with the model's own
functions (model/params.py) in its own run: the filter's elements from an AC run of lpf, the band and the lock
voltage, Kvco, the current stage's +I and -I at the lock voltage and the capacitances of the detector's output and
the oscillator's control input. The band is found as the logic finds it: the binary search on the model's coarse
sections at vmid, then the two nearest bands settled at vmid and the nearer one picked. The lock voltage comes from
the secant of settled small steps (50 mV either side), the last one about the lock voltage itself, and that step
gives Kvco. All of these runs use trap at 2 ps. Left out, against the model bench: the coarse runs of the bands the
search does not visit, the five-point settled curve (the secant reads the lock voltage instead), the two other
references, the release spread and the lock-phase runs (relock's inputs, which the transfer function does not use).
At typ the bench reads band 8, 1.2397 V, 133.0 MHz/V and a 13.26 MHz closed-loop bandwidth (commit 8247f25), where
the model bench reads band 8, 1.2553 V, 133.4 MHz/V and 13.30 MHz (CI run of c3a6a99).

**The oscillator's ISF.** One transient of vco and coil at the band and lock voltage, vctrl fed through lpf as in the
model bench, takes 20 differential charge kicks of 10 fC (into tp, out of tn), 7.382 cycles apart so that they fall
at spread phases. It runs trap at 200 steps a cycle. The time shift of each kick is read from lines fitted to the
tank's crossings before the kick and from 0.8 ns after it, where the amplitude has recovered, and the phase step per
charge is fitted with three harmonics. A second run at 100 steps a cycle with 10 kicks must give the ISF's rms within
10%, and the first run's frequency must agree with the small steps at 2 ps within 0.05%.

**The oscillator's noise.** Eight bias points over one cycle are taken from the ISF run ahead of its first kick. At
each, .noise runs with tp and tn held by sources, whose currents give the differential short-circuit noise current
into the tank, and with the core's bases, its tail node and the buffer's bases held at DC only (through 1 kH). The
white level at the carrier goes through the ISF's rms over the cycle; the baseband excess over its 100 MHz level
(flicker) goes through the ISF's mean. The loop high-passes the result.

**The detector and its current stage.** The output current noise at icp, held at the lock voltage, is read in both
XOR states and averaged, since at quadrature each state holds half the cycle. It is referred to the detector's input
through Kpd = 2I/pi, multiplied by N and low-passed by the closed loop.

**The filter's resistors.** .noise of lpf at vctrl, with the detector's capacitance on icp and the oscillator's on
vctrl, tunes the oscillator through Kvco and is high-passed by the loop.

**Edges.** One transient of the oscillator driving the divider chain and the clk_out converter, with the reference
through refrx into the detector (the model's lock-phase pre-run, trap at 4 ps), gives each block's waveforms. For
each stage of a block, at the stage's crossing ahead of the block's output edge, the block's ports and signal nodes
are held at their values then and its bias nodes are left free; .noise gives the stage node's short-circuit current
noise (1 to 10 GHz) and .ac its capacitance and conductance. That noise accumulates on the node over its transition
and, over the node's slew, gives the stage's time jitter. A node of a pair that the next stage reads differentially
counts a quarter. The dividers (div2_hbt and the three div2_cml) and refrx edge at twice the reference and are
low-passed by the loop. The clk_out converter (cml2cmos) edges at the output frequency and is not shaped by the loop.
div4 and the feedback converter only clock the logic and are not in the phase path.

**Integration.** Each source's phase noise L(f) = S_phi/2 in dBc/Hz is summed and integrated from 10 kHz to 100 MHz
with the spectrum taken as a power law between points (tests/test_jitter.py checks it on spectra with known answers).

## Results

The four corners were run at commit 8247f25, one corner a run (`signoff sim signoff/grelock.toml jitter --corner C`).
Every figure is an estimate in ps rms, 10 kHz to 100 MHz, reference noise excluded. The budget is the architecture's
at the worst corner.

| source | typ | slow | slow_cold | fast | budget |
|---|---|---|---|---|---|
| oscillator (through the ISF) | 0.032 | 0.041 | 0.032 | 0.029 | 0.3 |
| detector and current stage | 0.251 | 0.279 | 0.240 | 0.209 | 0.4 |
| dividers (div2_hbt, three div2_cml) | 0.229 | 0.363 | 0.244 | 0.185 | 0.3 with refrx |
| refrx (its added noise) | 0.051 | 0.089 | 0.069 | 0.029 | 0.3 with the dividers |
| filter resistors | 0.019 | 0.023 | 0.018 | 0.014 | 0.2 |
| clk_out converter (cml2cmos) | 0.012 | 0.019 | 0.015 | 0.008 | 0.2 |
| rms_ps, all sources | 0.345 | 0.469 | 0.351 | 0.283 | 0.65 |
| CPU minutes of the run | 7.2 | 6.5 | 6.9 | 6.7 | |

The worst corner is slow, at 0.469 ps against the specification's 1.5 ps (stretch 1.0 ps), so both rows are met at
every corner. At slow the dividers and refrx together give 0.374 ps, over their 0.3 ps share of the budget, while
the sum stays under the budget's 0.65 ps. The last div2_cml (the s = 0.4 stage driving the detector) dominates the
dividers: its slow edges (about 0.4 V/ns at typ) carry 1.34 ps an edge at slow, against 0.09 to 0.63 ps for each
earlier stage. The detector's flicker noise sets the spectrum below about 300 kHz.

The loop the bench measured at each corner (the corner's hardest reference):

| corner | reference | band | vctrl at lock | Kvco | closed-loop bandwidth | phase margin | ISF rms, 200 and 100 steps a cycle |
|---|---|---|---|---|---|---|---|
| typ | 306.25 MHz | 8 | 1.2397 V | 133.0 MHz/V | 13.26 MHz | 60.5 deg | 1.141 and 1.147 rad/pC |
| slow | 312.5 MHz | 13 | 1.2667 V | 141.8 MHz/V | 13.43 MHz | 60.4 deg | 1.439 and 1.439 rad/pC |
| slow_cold | 312.5 MHz | 13 | 1.2487 V | 139.9 MHz/V | 13.08 MHz | 61.9 deg | 1.381 and 1.381 rad/pC |
| fast | 300 MHz | 2 | 1.3469 V | 104.9 MHz/V | 10.99 MHz | 59.4 deg | 1.298 and 1.300 rad/pC |

Figure doc/plots/phase_noise.png shows the phase noise by source at slow (commit 8247f25), drawn by
`make plot-jitter`.

## What is estimated and left out

- Every figure above is an estimate from .noise at bias points and from the ISF, never a measured random jitter.
- Supply noise: the oscillator's pushing is stated by the osc bench.
- The reference's own noise, by the specification's definition.
- The oscillator's follower buffer on the way to clk_out, the detector's noise during the XOR's transitions and the
  flicker noise of the edge stages (read from 1 GHz up).
- The detector is treated as continuous: its sampling at twice the reference is in the loop model's delay only.

## Planted fault

tests/faults/r1_narrow.patch draws R1 1 um wide instead of 2 um, so R1 nearly doubles. On a copy of the tree at
b6bee08 with the patch applied, lpf_ac reads lpf_z1m at +29.98% at typ (limit 15%), so row lpf_z1m catches it in
seconds. The jitter bench on the same copy reads 0.624 ps at slow (0.469 ps without the patch), within the limit,
because the wider loop's extra noise stays small: the jitter row alone would not catch this slip.
