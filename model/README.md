# model/: the loop model

| file | what it holds |
|---|---|
| `loop.py` | The loop's equations: Kpd = (I_up + I_dn)/π, the exact Z(s) of R1 + C1 ∥ C2, R3, C3, Kvco, ÷N and the XOR sampled at 2 fref (a delay of a quarter reference cycle); bandwidth, peaking and phase margin (python-control); `LoopSim`, the switched loop in fixed time steps (the XOR over the whole cycle, the current stage's compliance, hold, fb_rst, the release retimed by ref_p, the band curves); `relock_ns` (worst over the release spread and both 0.5% offsets) and `phase_step`. |
| `params.py` | `measure(workdir)`: the blocks at the corner that the sign-off tool set. The filter's elements from a least-squares fit to an AC run of lpf (node voltages at icp, C1's top and vctrl, 1 to 100 MHz); vmid from an operating point with hold = 1; +I and −I at the lock voltage and the compliance range from DC sweeps of pd; the pd's output and the oscillator's vctrl capacitance from AC runs, added to C2 and C3 with the analog top's route capacitors; coarse curves of every band (3 ns sections) and settled curves (10 ns sections, since shorter sections read the frequency low) of the band the search picks and its neighbours. `save` and `load` keep the result as JSON. |

The model bench is stage `model` of `benches/loop.py`, and its pytest is `tests/test_model.py`. The typical
corner's parameters are in `tests/cases/plant_typ.json`, which you refresh with `make plant`.
