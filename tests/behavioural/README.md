# Behavioural loop

A test only: the loop on ideal blocks, to show that the topology, the polarity, the lock point at
quadrature and the filter's numbers work before the transistor blocks are connected (architecture:
Loop (design point)). It uses B sources and includes no kit models; no sign-off bench uses it.

- `loop.sp`: ideal XOR detector (icp = +I while XOR(ref, fb) is high, -I while low, I = 0.5 mA), the
  planned filter (R1 3.0 kΩ + C1 34 pF, C2 1.0 pF, R3 2.0 kΩ, C3 0.6 pF), a Kvco integrator (125 MHz/V,
  f0 = 16·fref − 25 MHz, so lock needs vctrl = 1.4 V, a 0.51% offset), ideal ÷16, fb = sign of the divided
  phase's sine, reference 306.25 MHz. Starts at vctrl = 1.2 V with the lag at 90° + `err_deg`.
  The oscillator's phase is held as its excess over 2π·16·fref·t (node `thx`, radians) for precision.
  Runs alone: `ngspice -b loop.sp` writes `loop.raw`.
- `test_loop.py`: runs the deck three times in a temporary folder (err_deg +45 and −45; and the pd's
  sign inverted as a negative control) and checks lock at 90°, the negative-feedback polarity,
  settling to 5 ps held for 100 ns, the ripple, and the filter's numbers from its exact Z(s) (numpy,
  also checked against an ngspice AC run of the same element lines). All values come from `loop.sp`.

Run from the clone after `make setup` (about 4 s): `.venv/bin/python -m pytest tests/behavioural -rP` (`-rP` prints
the figures).
Needs `ngspice` on PATH; if it is missing the tests fail, they do not skip.

Figures from the run (Kvco 125 MHz/V): fc 7.11 MHz, PM 61.0° (63.1° without the XOR's lag), peaking
1.46 dB, bandwidth 11.5 MHz; lock at 90.00°; settle to 5 ps in 89 ns (+45° start) and 337 ns (−45° start);
ripple ±0.033 V at vctrl and ±0.18 V at icp.
