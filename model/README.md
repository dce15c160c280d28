# model/: the loop model

| file | what it holds |
|---|---|
| `loop.py` | The loop's equations: Kpd = (I_up + I_dn)/π, the exact Z(s) of R1 + C1 ∥ C2, R3, C3, Kvco, ÷N and the XOR sampled at 2 fref (a delay of a quarter reference cycle); bandwidth, peaking and phase margin (python-control); `LoopSim`, the switched loop in fixed time steps (the XOR over the whole cycle, the current stage's compliance, hold, fb_rst, the release retimed by ref_p, the band curves); `relock_ns` (worst over the release's start errors against the measured lock phase, both 0.5% offsets) and `phase_step`. |
| `params.py` | `measure(workdir, release=True, workers=2, references=None, band=None, v_lock=None)`: the blocks at the corner that the sign-off tool set, at each reference in `references` (default the corner's hardest). The filter's elements from a least-squares fit to an AC run of lpf (node voltages at icp, C1's top and vctrl, 1 to 100 MHz); vmid from an operating point with hold = 1; every band at vmid and the window's ends (4 ns sections); the two bands nearest each reference at vmid in settled sections (10 ns, design review DR-14); the band the search picks (`pick_band`, nearest at vmid), its lock voltage and the local Kvco from a settled step of +-50 mV there (`lock_point`); +I and −I at each lock voltage and the compliance range from DC sweeps of pd; the pd's output and the oscillator's vctrl capacitance from AC runs, added to C2 and C3 with the analog top's route capacitors; the release bench's first feedback rises and the detector's lock phase on its real drive (`measure_lock_phase`), against which relock's start errors are taken. `band` and `v_lock` replace the search's band and the curve's lock voltage (one reference). Every band and Kvco run uses `METHOD` at `STEP` (trap, 2 ps); `check_step` compares a run at half the step (at most 0.05%). `at_reference` gives one reference's parameters; `save` and `load` keep the result as JSON. |

The model bench is stage `model` of `benches/loop.py`, and its pytest is `tests/test_model.py`. The typical
corner's parameters are in `tests/cases/plant_typ.json`, which you refresh with `make plant`.
