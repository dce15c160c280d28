# Behavioural loop

This is a test only: the loop on ideal blocks. It shows that the topology, the polarity, the lock point at
quadrature and the filter's numbers work before the transistor blocks are connected (architecture, Loop (design
point)). It uses B sources and includes no kit models, and no sign-off bench uses it.

- `loop.sp` holds an ideal XOR detector (icp = +I while XOR(ref, fb) is high, -I while low, I = 0.5 mA), the
  planned filter (R1 3.0 kΩ + C1 34 pF, C2 1.0 pF, R3 2.0 kΩ, C3 0.6 pF), a Kvco integrator (125 MHz/V,
  f0 = 16·fref − 25 MHz, so lock needs vctrl = 1.4 V, a 0.51% offset), an ideal ÷16 and fb as the sign of the
  divided phase's sine, with a 306.25 MHz reference. It starts at vctrl = 1.2 V with the lag at 90° + `err_deg`.
  The oscillator's phase is held as its excess over 2π·16·fref·t (node `thx`, radians) for precision. You can run
  it alone with `ngspice -b loop.sp`, which writes `loop.raw`.
- `test_loop.py` runs the deck three times in a temporary folder (err_deg +45 and −45, and the pd's sign inverted
  as a negative control). It checks lock at 90°, the negative-feedback polarity, settling to 5 ps held for
  100 ns, the ripple, and the filter's numbers from its exact Z(s) (numpy, also checked against an ngspice AC run
  of the same element lines). All values come from `loop.sp`.

Run it from the clone after `make setup` (about 4 s): `.venv/bin/python -m pytest tests/behavioural -rP`, where
`-rP` prints the figures. It needs `ngspice` on PATH; if ngspice is missing the tests fail, they do not skip.

| figure | value |
|---|---|
| zero, crossover fc | 1.56 MHz, 7.11 MHz |
| phase margin | 61.0° (63.1° without the XOR's lag) |
| peaking, bandwidth | 1.46 dB, 11.5 MHz |
| lock | 90.00° at vctrl 1.400 V |
| settle to 5 ps | 89 ns from +45°, 337 ns from −45° |
| ripple | ±0.033 V at vctrl, ±0.18 V at icp |

The figures are from `.venv/bin/python -m pytest tests/behavioural -rP` at commit 579573f (Kvco 125 MHz/V).
