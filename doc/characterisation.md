# grelock characterisation

This document gives grelock's relock, cold start, spurs, power, holdover and supply pushing at every corner (typ,
slow, slow_cold, fast) and at the three references (300, 306.25 and 312.5 MHz). The sign-off run gives most of them
at the corner's hardest reference only (typ 306.25 MHz, slow and slow_cold 312.5 MHz, fast 300 MHz). The make
targets below run the other references outside CI, and a table then merges both. Every figure names its run: the CI
run of c3a6a99 (`.ci/run` on a clean clone, `signoff run` on signoff/grelock.toml) or a make target at the commit
that it records beside its run folder. Integrated jitter is not filled in this run.

## Running the characterisation

You run each part with its own target. CI_RUN names the folder of a `signoff run` of signoff/grelock.toml (default
build/signoff/grelock) and CI_COMMIT its commit. Each case has a run folder build/char/BENCH_CORNER_FREF/ and beside
it a text file with the output of `signoff sim`, its exit status and the commit. A failed case stays in the tables
as failed.

| target | what it runs | cost a case |
|---|---|---|
| make char-coldstart | the logic's cold-start scenario (cocotb on Icarus) on the CI run's model parameters, taken at each reference that the model bench does not start from | a few CPU seconds |
| make char-spur | the spur bench with SPUR_FREF_MHZ at each reference other than the corner's hardest (`make layout` first) | 4.5 to 7 CPU minutes |
| make char-power | grelock_core whole on transistors at a reference, CHAR_POWER_CASES (corner:reference) | 11 CPU minutes |
| make char-holdover | the detector (off), the filter and vwin over a 1 us loss of reference at each corner | about a CPU minute |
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

Cold start is a fixed count of clk_ref cycles (reset, hold, oscillator start, the search's windows, lock
qualification), so it depends on the reference alone: 8.430 us at 300 MHz, 8.258 us at 306.25 MHz and 8.093 us at
312.5 MHz at every corner, against the 10 us limit. The longest relock is 365.6 ns at slow_cold and 312.5 MHz
against the 400 ns limit.

TABLE:Relock and cold start

## Spurs

The spur bench searches the band as the logic does, reads the lock voltage and Kvco from settled sections, and runs
refrx, the extracted detector and the filter in lock on transistors with a behavioural oscillator of that gain. The
tones of vctrl at fref and 2fref give the FM sidebands. SPUR_FREF_MHZ runs it at another reference; unset, the bench
is as CI runs it.

TABLE:Spurs

The spur at twice the reference stays between -46.2 and -50.2 dBc over every corner and reference (limit -40 dBc).
The spur at the reference is at most -69.96 dBc (stretch goal -45 dBc).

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

TABLE:Power

The highest power is 37.39 mW at fast and 300 MHz. The specification's 40 mW limit binds at typical only.

## Holdover

When the reference is lost, the logic lowers pd_en and asserts fb_rst, and C1 keeps its charge. The output then
drifts as the detector's off-state leakage and the filter's own leakage move vctrl. The holdover deck holds the
extracted detector with en low behind a logic pin's 1 kOhm, its inputs held at the lost reference's levels behind
refrx's 500 Ohm and at the reset divider's levels behind the last divider's 6.25 kOhm, the filter with hold low,
vwin enabled on vctrl, and vctrl loaded with its route and the oscillator's port capacitance. C1, icp and vctrl start
at the lock voltage that the model bench found at the corner's hardest reference. The deck runs 1 us in gear, once
with the feedback held high and once low. The oscillator's own DC current from vctrl, from an operating point of the
vco at the lock band and voltage, is added on the filter's whole capacitance. The drift in ppm is the move of vctrl
times the model bench's Kvco at that reference over 16 fref.

The deck's own operating point failed in the detector's HBTs with the filter's nodes set by .ic, so the operating
point is first taken with icp held by a source and every node of it is given to the run as .nodeset. That operating
point also gives the leakage from icp directly, and it agrees with the run (at typ 0.34 nA, 11.8 uV on C1 over 1 us
from both).

TABLE:Holdover

## Supply pushing

The oscillator bench measures pushing on the lock band at vctrl 1.2 V, with vctrl driven through the filter: static
from a 25 mV step of vcc, and at 20 MHz from a 5 mV tone on vcc (CI run of c3a6a99). In the loop, the oscillator's
phase that a ripple makes reaches the output through the loop's error transfer 1/(1 + L), with L the model's open
loop at the corner and reference (CI run's model parameters). A ripple of amplitude A at fm gives the output a phase
modulation of |K_push| A / fm |1/(1 + L)| (radians peak) and two sidebands at +-fm of 20 log10 of half that. At
20 MHz the loop no longer suppresses the oscillator's phase: 20 MHz lies above the closed-loop bandwidth, where the
error transfer peaks by 1.6 to 2.2 dB. A static change of vcc is taken out by the loop, which moves vctrl by
-K_push dV / Kvco. The last column gives that move for the whole +5% of vcc, and a -5% step moves vctrl by the same
amount the other way. Pushing from vdd is not measured by the oscillator bench and is not characterised.

TABLE:Supply pushing

Scale the phase modulation with the ripple (for example 4.5 mrad at typ for 10 mV, so 0.45 mrad for 1 mV, 20 dB
lower sidebands).

## Jitter

Not filled in this run. Integrated jitter at every corner and reference comes from the jitter bench (.noise and
the impulse sensitivity function), which is not built yet, and is an estimate when it is.

## Runs

| run | commit | bench | corners and references | CPU minutes |
|---|---|---|---|---|
| CI run of c3a6a99 | c3a6a99 | model | every corner: relock, bandwidth, peaking and phase margin at the three references; cold start at the hardest | 26 to 31 a corner |
| CI run of c3a6a99 | c3a6a99 | spur | every corner at its hardest reference | 6.0 to 7.1 |
| CI run of c3a6a99 | c3a6a99 | loop (transistor pair, run tplus) | power at every corner's hardest reference | 36 to 47 a corner, the bench whole |
| CI run of c3a6a99 | c3a6a99 | osc | pushing at every corner | 3 a corner |
| make char-coldstart | 485099c | logic (cold start) on the CI run's model parameters | eight cases | under a minute in all |
RUNS

These runs failed or were not made in this characterisation:

TABLE:Failed and missing runs
