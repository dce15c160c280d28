# model/: the loop model (not built yet)

A sampled z-domain loop in Python (numpy, scipy, control), reading like its equations (architecture: Model). Nothing
here is built yet; it stands in signoff/pending (model, and the rows it serves). It will be run by the same script as
the loop bench, benches/loop.py (stage model; the loop stage then compares a 10 degree reference step with it).
What it must hold, besides the architecture's description:

- Parameters from block runs at the corner, never constants: Kpd from the pd bench's +I and -I, the filter's exact
  Z(s) from lpf's element values at the corner (and checked against an ngspice AC run of lpf, design review DR-1),
  Kvco and the band curves from the oscillator bench.
- Relock (second review, case 1): the worst over every starting phase that the logic's release leaves possible and
  both signs of the 0.5% offset, not one favourable phase.
