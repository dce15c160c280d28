# grelock characterisation

grelock's sign-off runs each corner at its hardest reference (typ 306.25 MHz, slow and slow_cold 312.5 MHz, fast 300
MHz). Its relock, cold start, spurs, power, holdover and supply pushing at the other two references come from make
targets outside CI, and the tables below merge both. Every figure names its run: the CI run of c3a6a99 (`.ci/run` on
a clean clone, `signoff run` on signoff/grelock.toml) or a make target at the commit that it records beside its run
folder.

## Running the characterisation

You run each part with its own target. CI_RUN names the folder of a `signoff run` of signoff/grelock.toml (default
build/signoff/grelock) and CI_COMMIT its commit. Each case has a run folder build/char/BENCH_CORNER_FREF/ and beside
it a text file with the output of `signoff sim`, its exit status and the commit. A failed case stays in the tables
as failed.

| target | what it runs | cost a case |
|---|---|---|
| make char-coldstart | the logic's cold-start scenario (cocotb on Icarus) on the CI run's model parameters, taken at each reference that the model bench does not start from | a few CPU seconds |
| make char-spur | the spur bench with SPUR_FREF_MHZ at each reference other than the corner's hardest (`make layout` first) | 4.5 to 7 CPU minutes |
| make char-power | grelock_core whole on transistors at a reference, CHAR_POWER_CASES (corner:reference) | 11 to 18 CPU minutes |
| make char-holdover | a 1 us loss of reference, lost low and lost high, through refrx, the logic's gating and retime, at each corner | about 6 CPU minutes at fast (two decks at once) |
| make char-tables | the tables below, into build/char/tables.md | none |

`make char` runs all five. The targets run one case at a time, and a case runs at most two or three ngspice decks
at once (the spur bench's receiver run beside its band search, the loop bench's own limit of three).

## Relock and cold start

These figures come from the model. Relock is the worst time to within 100 ppm and 5 ps of the final phase over the
release spread (seven start errors between the release bench's first feedback rises, taken against the detector's
measured lock phase) and both signs of a 0.5% frequency offset. The model bench prints it, with bandwidth, peaking
and phase margin, at all three references in one run, so those columns are the CI run's own figures and were not
rerun. The model bench starts the logic from cold at the corner's hardest reference only. `make char-coldstart`
runs the same scenario at the other two references with the corner's parameters from the CI run taken at that
reference (the band, the band curves, the lock voltage and Kvco there).

Cold start is a fixed count of clk_ref cycles (632 at every corner and reference), so it depends on the reference
alone: 8.430 us at 300 MHz, 8.258 us at 306.25 MHz and 8.093 us at
312.5 MHz at every corner, against the 10 us limit. The longest relock is 365.6 ns at slow_cold and 312.5 MHz
against the 400 ns limit.

| corner | fref (MHz) | band | Kvco (MHz/V) | bandwidth (MHz) | peaking (dB) | phase margin (deg) | relock (ns) | cold start (us) | cold start from |
|---|---|---|---|---|---|---|---|---|---|
| typ | 300 | 6 | 123.3 | 12.23 | 1.54 | 60.8 | 264.2 | 8.430 | make char-coldstart at 485099c |
| typ | 306.25 | 8 | 133.4 | 13.30 | 1.47 | 60.6 | 262.0 | 8.258 | CI run of c3a6a99 |
| typ | 312.5 | 10 | 143.6 | 14.40 | 1.41 | 60.2 | 260.0 | 8.093 | make char-coldstart at 485099c |
| slow | 300 | 10 | 128.1 | 12.10 | 1.37 | 60.4 | 347.5 | 8.430 | make char-coldstart at 485099c |
| slow | 306.25 | 12 | 141.9 | 13.51 | 1.30 | 59.5 | 340.4 | 8.258 | make char-coldstart at 485099c |
| slow | 312.5 | 13 | 141.8 | 13.43 | 1.27 | 60.4 | 352.8 | 8.093 | CI run of c3a6a99 |
| slow_cold | 300 | 10 | 120.7 | 11.17 | 1.40 | 62.2 | 337.5 | 8.430 | make char-coldstart at 485099c |
| slow_cold | 306.25 | 12 | 133.6 | 12.51 | 1.32 | 61.5 | 333.9 | 8.258 | make char-coldstart at 485099c |
| slow_cold | 312.5 | 13 | 141.4 | 13.23 | 1.26 | 61.9 | 365.6 | 8.093 | CI run of c3a6a99 |
| fast | 300 | 2 | 105.7 | 11.07 | 1.93 | 59.5 | 224.2 | 8.430 | CI run of c3a6a99 |
| fast | 306.25 | 5 | 144.4 | 15.40 | 1.63 | 58.8 | 219.6 | 8.258 | make char-coldstart at 485099c |
| fast | 312.5 | 7 | 134.0 | 14.17 | 1.68 | 59.3 | 212.0 | 8.093 | make char-coldstart at 485099c |

## Spurs

The spur bench searches the band as the logic does, reads the lock voltage and Kvco from settled sections, and runs
refrx, the extracted detector and the filter in lock on transistors with a behavioural oscillator of that gain. The
tones of vctrl at fref and 2fref give the FM sidebands. SPUR_FREF_MHZ runs it at another reference; unset, the bench
is as CI runs it.

| corner | fref (MHz) | band | Kvco (MHz/V) | spur at 2fref (dBc) | spur at fref (dBc) | CPU min | run |
|---|---|---|---|---|---|---|---|
| typ | 300 | 6 | 123.3 | -47.09 | -73.46 | 4.5 | make char-spur at 391f71d |
| typ | 306.25 | 8 | 133.4 | -46.92 | -72.99 | 7.1 | CI run of c3a6a99 |
| typ | 312.5 | 10 | 143.6 | -46.78 | -72.53 | 4.6 | make char-spur at 391f71d |
| slow | 300 | 10 | 128.1 | -48.98 | -73.71 | 5.9 | make char-spur at 391f71d |
| slow | 306.25 | 12 | 141.9 | -48.54 | -72.77 | 5.9 | make char-spur at 391f71d |
| slow | 312.5 | 13 | 141.8 | -50.22 | -74.36 | 6.1 | CI run of c3a6a99 |
| slow_cold | 300 | 10 | 120.7 | -48.01 | -70.55 | 6.6 | make char-spur at 391f71d |
| slow_cold | 306.25 | 12 | 133.6 | -47.94 | -69.96 | 6.7 | make char-spur at 391f71d |
| slow_cold | 312.5 | 13 | 141.4 | -48.87 | -70.85 | 6.1 | CI run of c3a6a99 |
| fast | 300 | 2 | 105.7 | -46.20 | -92.26 | 6.0 | CI run of c3a6a99 |
| fast | 306.25 | 5 | 144.4 | -43.24 | -89.80 | 7.1 | make char-spur at 391f71d |
| fast | 312.5 | 7 | 134.0 | -44.96 | -91.08 | 6.5 | make char-spur at 391f71d |

The worst spur at twice the reference is -43.24 dBc (fast, 306.25 MHz).

Every case meets the -40 dBc limit, from -43.24 to -50.22 dBc. The worst is at fast and 306.25 MHz, a reference that the sign-off run does not cover: its spur row
runs the fast corner at 300 MHz (-46.20 dBc), the loop's hardest reference there. The spur at the reference is at
most -69.96 dBc (slow_cold, 306.25 MHz), against the -45 dBc stretch goal.

## Power

Power is taken in lock with every analog block of grelock_core on transistors and the extracted detector. At the
corner's hardest reference it is the loop bench's transistor pair (run tplus, over its judged cycles) in the CI run.
At the other references `make char-power` uses the loop bench's own steps: its transistor preset (the band and lock
voltage from gear band runs at that reference), its pre-run of the whole core, then one run whose reference is
placed at the lock phase that the model bench measured at the corner (CI run), released through retime at 20 ns.
Power is read over the whole reference cycles from the second after the release (two or three cycles). The run at
typ and 300 MHz reads 29.24 mW against the pair's 29.26 mW at 306.25 MHz, and the judged lags (88 to 89 degrees at
typ and 300 MHz, 92 to 95 at slow and 300 MHz) show the loop near its lock phase. These runs print counts_ok, which
reads 0 where the window holds two feedback rises only, too few for the check of one rise a reference cycle; their
16 oscillator and 16 clk_out rises a feedback period are exact.

| corner | fref (MHz) | vcc 2.5 V (mW) | vdd 1.2 V (mW) | total (mW) | CPU min | run |
|---|---|---|---|---|---|---|
| typ | 300 | 23.52 | 5.72 | 29.24 | 11.3 | make char-power at afd5b02 |
| typ | 306.25 | 23.49 | 5.77 | 29.26 | 13.5 | loop bench, run tplus, CI run of c3a6a99 |
| typ | 312.5 | - | - | - | - | failed, make char-power at afd5b02 |
| slow | 300 | 18.21 | 4.44 | 22.65 | 10.9 | make char-power at afd5b02 |
| slow | 306.25 | 18.22 | 4.45 | 22.67 | 12.3 | make char-power at afd5b02 |
| slow | 312.5 | 18.22 | 4.47 | 22.69 | 12.1 | loop bench, run tplus, CI run of c3a6a99 |
| slow_cold | 300 | 18.16 | 4.49 | 22.65 | 17.8 | make char-power at 1965c69 |
| slow_cold | 306.25 | 18.16 | 4.49 | 22.65 | 14.9 | make char-power at 1617474 |
| slow_cold | 312.5 | 18.16 | 4.51 | 22.68 | 17.1 | loop bench, run tplus, CI run of c3a6a99 |
| fast | 300 | 30.18 | 7.21 | 37.39 | 15.7 | loop bench, run tplus, CI run of c3a6a99 |
| fast | 306.25 | 30.17 | 7.25 | 37.42 | 18.1 | make char-power at 1965c69 |
| fast | 312.5 | 30.18 | 7.30 | 37.48 | 14.8 | make char-power at 1617474 |

Power hardly moves with the reference (within 0.1 mW at each corner). The highest is 37.48 mW at fast and
312.5 MHz, and the typical corner reads 29.24 to 29.26 mW against the 40 mW limit, which binds at typical only.

## Holdover

When the reference is lost, refrx's ref_ok falls once one of its ramps passes its threshold, about 9 ns after the
last edge. The logic then lowers pd_en and raises fb_rst at once (hold stays low, so C1 keeps its charge and stays on
vctrl), and retime applies both whatever level the reference stopped at. Until ref_ok falls the detector runs on the
stopped reference and the running feedback, and while its enable takes effect it sees the feedback already reset.
The charge that it delivers in those few nanoseconds sets the holdover error; after it the detector's and vwin's
leakage and the oscillator's draw move vctrl by tens of microvolts in 1 us.

`make char-holdover` runs two decks for each level at which the reference is lost, low and high. The loss run holds
refrx (the reference through its 200 Ohm driver), the reference div4, retime, the divider chain driven at 16 fref
through the oscillator's 35 Ohm, the extracted detector, the filter and vwin, with the core's loads. The logic's
asynchronous gating of ref_ok (pd_en = pd_en_q and ref_ok, fb_rst = fb_rst_q or not ref_ok) is a NAND and an
inverter in kit transistors behind a logic pin's 1 kOhm. The filter starts at the lock voltage that the model bench
found at the corner's hardest reference, the loop is released at the third reference rise as in the release deck,
and the reference is lost after six cycles. The run goes on 25 ns past the last edge, in gear at 4 ps. The hold run
then continues from the loss run's end for the rest of the 1 us with the reference held, the divider chain's reset
levels on fb_p and fb_n behind the last divider's 6.25 kOhm, and gear at 1 ns. The oscillator's own DC current
from vctrl is added on the filter's whole capacitance.

Each move is that of the filter's level, the charge on C1, C2 and C3 over their sum, so the ripple on icp and vctrl
at the instant read does not enter it. The drift in ppm is the level's move from the last reference edge to 1 us
later, times the model bench's Kvco over 16 fref. Note that the loop is not in lock before the loss: the oscillator
is an ideal source at 16 fref and the first feedback rise lands within the release rows' 30 degrees of quadrature,
which moves where in a feedback cycle the detector stops by up to about a tenth of a cycle.

Every operating point is taken with icp held by a source, and given to the run as .nodeset (the detector's HBTs
stopped it otherwise, failure notes). retime's hold flop holds either state with its clock stopped, so it is set
released by .ic, and held so by sources in the operating point.

Each cell gives the reference lost low, then lost high. The lock point and Kvco come from a model bench run at
23f1a43, named in each row and given as CI_RUN, because no CI run of the present retime was at hand.

| corner | vctrl at lock (V) | Kvco (MHz/V) | pd_en low after the last edge (ns) | move until pd_en falls (mV) | move after pd_en falls, in the loss run (mV) | move over the rest of 1 us (uV) | drift over 1 us (ppm) | run |
|---|---|---|---|---|---|---|---|---|
| typ | 1.255 | 133.4 | 9.20 / 9.29 | -9.04 / -10.71 | 17.90 / 18.29 | -50.3 / -46.6 | 240.1 / 205.0 | make char-holdover at 7130340; lock point and Kvco from `signoff sim signoff/grelock.toml model --corner typ,slow,slow_cold,fast -j 1 --out build/signoff/grelock` at 23f1a43 |
| slow | 1.284 | 141.8 | 11.62 / 11.69 | 29.94 / 31.10 | 7.97 / 8.90 | -249.2 / -258.9 | 1067.9 / 1127.0 | make char-holdover at 70d4cc6; lock point and Kvco from `signoff sim signoff/grelock.toml model --corner typ,slow,slow_cold,fast -j 1 --out build/signoff/grelock` at 23f1a43 |
| slow_cold | 1.271 | 141.4 | 12.29 / 12.35 | 32.58 / 33.51 | 7.20 / 8.21 | -99.8 / -97.9 | 1121.8 / 1177.0 | make char-holdover at 2e9aa0e; lock point and Kvco from `signoff sim signoff/grelock.toml model --corner typ,slow,slow_cold,fast -j 1 --out build/signoff/grelock` at 23f1a43 |
| fast | 1.374 | 105.7 | 7.22 / 7.34 | -11.70 / -9.83 | 13.62 / 12.68 | -9.0 / -7.6 | 42.3 / 62.7 | make char-holdover at 2e9aa0e; lock point and Kvco from `signoff sim signoff/grelock.toml model --corner typ,slow,slow_cold,fast -j 1 --out build/signoff/grelock` at 23f1a43 |

Over 1 us the output moves by +42 to +63 ppm at fast, +205 to +240 ppm at typ and about +1070 to +1180 ppm at slow
and slow_cold, nearly the same for either level. Two charges set it, both within 13 ns of the last edge. Until pd_en
falls, the detector follows the running feedback against the stopped reference, and the filter keeps
the partial feedback cycle: -9 to -12 mV at typ and fast, +30 to +34 mV at slow and slow_cold, where ref_ok takes
11.6 to 12.4 ns. After pd_en falls, the detector is still on for about a nanosecond while the feedback already sits
at its reset level, so it adds +7 to +18 mV in one direction. The leakage over the rest of the microsecond moves the
level by 8 to 260 uV, under 8 ppm. Note that the first charge depends on where in a feedback cycle the stop lands,
which the fixed release and the six cycles before the loss set here. Other alignments give other figures, and the
runs do not sweep them.

## Supply pushing

The oscillator bench measures pushing on the lock band at vctrl 1.2 V, with vctrl driven through the filter: static
from a 25 mV step of vcc, and at 20 MHz from a 5 mV tone on vcc (CI run of c3a6a99). In the loop, the oscillator's
phase that a ripple makes reaches the output through the loop's error transfer 1/(1 + L), with L the model's open
loop at the corner and reference (CI run's model parameters). A ripple of amplitude A at fm gives the output a phase
modulation of |K_push| A / fm |1/(1 + L)| (radians peak) and two sidebands at +-fm of 20 log10 of half that. At
20 MHz the loop no longer suppresses the oscillator's phase: 20 MHz lies above the closed-loop bandwidth, where the
error transfer peaks by 1.6 to 2.2 dB. A static change of vcc is taken out by the loop, which moves vctrl by
-K_push dV / Kvco. The last column gives that move for the whole +5% of vcc, and a -5% step moves vctrl by the same
amount the other way. Pushing from vdd is not measured by the oscillator bench and is not characterised. The 20 MHz
pushing is a small figure fitted to a 5 mV tone, and it moves from run to run (3.6 MHz/V at typical in the
datasheet's earlier oscillator run, 7.16 in this one), so take the sidebands as good to about 6 dB.

| corner | fref (MHz) | static pushing (MHz/V) | pushing at 20 MHz (MHz/V) | loop's 1-H at 20 MHz (dB) | phase modulation per 10 mV (mrad peak) | sidebands at +-20 MHz per 10 mV (dBc) | vctrl shift for +125 mV of vcc (mV) |
|---|---|---|---|---|---|---|---|
| typ | 300 | -142.5 | 7.16 | 1.90 | 4.453 | -53.0 | 144.4 |
| typ | 306.25 | -142.5 | 7.16 | 2.03 | 4.518 | -52.9 | 133.5 |
| typ | 312.5 | -142.5 | 7.16 | 2.15 | 4.580 | -52.8 | 124.0 |
| slow | 300 | -100.6 | 0.82 | 2.03 | 0.521 | -71.7 | 98.2 |
| slow | 306.25 | -100.6 | 0.82 | 2.24 | 0.534 | -71.5 | 88.6 |
| slow | 312.5 | -100.6 | 0.82 | 2.18 | 0.530 | -71.5 | 88.7 |
| slow_cold | 300 | -199.2 | 13.26 | 1.82 | 8.175 | -47.8 | 206.2 |
| slow_cold | 306.25 | -199.2 | 13.26 | 2.01 | 8.357 | -47.6 | 186.3 |
| slow_cold | 312.5 | -199.2 | 13.26 | 2.05 | 8.393 | -47.5 | 176.1 |
| fast | 300 | -167.5 | 11.67 | 1.63 | 7.040 | -49.1 | 198.1 |
| fast | 306.25 | -167.5 | 11.67 | 2.16 | 7.487 | -48.5 | 145.0 |
| fast | 312.5 | -167.5 | 11.67 | 2.01 | 7.352 | -48.7 | 156.3 |

Scale the phase modulation with the ripple (for example 4.5 mrad at typ for 10 mV, so 0.45 mrad for 1 mV, 20 dB
lower sidebands).

## Jitter

Integrated jitter is an estimate from .noise and the oscillator's impulse sensitivity function (doc/jitter.md). The
jitter bench ran at each corner's hardest reference only (commit 8247f25): 0.345 ps at typ (306.25 MHz), 0.469 ps at
slow and 0.351 ps at slow_cold (312.5 MHz) and 0.283 ps at fast (300 MHz). The other references were not run.

## Runs

| run | commit | bench | corners and references | CPU minutes |
|---|---|---|---|---|
| CI run of c3a6a99 | c3a6a99 | model | every corner: relock, bandwidth, peaking and phase margin at the three references; cold start at the hardest | 26.4 to 31.1 a corner |
| CI run of c3a6a99 | c3a6a99 | spur | every corner at its hardest reference | 6.0 to 7.1 |
| CI run of c3a6a99 | c3a6a99 | loop (transistor pair, run tplus) | power at every corner's hardest reference | 12.1 to 17.1 for run tplus (44.6 to 57.6 the bench whole) |
| CI run of c3a6a99 | c3a6a99 | osc | pushing at every corner | 6.0 to 7.5 a corner |
| make char-coldstart | 485099c | logic (cold start) on the CI run's model parameters | eight cases | under a minute in all |
| make char-spur | 391f71d | spur, extracted pd, SPUR_FREF_MHZ | each corner at its two other references (eight cases) | 4.5 to 7.1 a case |
| make char-power | afd5b02, 1965c69, 1617474 | grelock_core whole on transistors, extracted pd | the cases of the power table (typ and 312.5 MHz failed) | 10.9 to 18.1 a case |
| make char-holdover | 3470e9d (typ), 1617474 (slow), 1965c69 (slow_cold, fast) | pd (extracted, en low), lpf and vwin; the vco's operating point | every corner | not logged |
| make char-holdover | 1965c69 | as above | slow, failed at its operating point (failure notes), rerun at 1617474 | not logged |

These runs failed or were not made in this characterisation:

- power run at typ, 312.5 MHz: exit 1 (build/char/power_typ_312.5.txt)
