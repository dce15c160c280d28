"""grelock loop bench: its lock verdicts against synthetic records"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lockcheck  # noqa: E402

FREF = 306.25e6
TREF = 1 / FREF
T0 = 20e-9                     # release
T_STAY_END = T0 + 370e-9
STAY, FINAL = 100e-9, 30e-9
LAG = 0.25 * TREF              # quadrature


def edges(t_end, lag_of_t):
    """Feedback rises lagging reference rises by lag_of_t."""
    t_ref = T0 + TREF * np.arange(1, int((t_end - T0) / TREF))
    lag = np.array([lag_of_t(x) for x in t_ref])
    return t_ref + lag, lag


def judge(lag_of_t):
    t, lag = edges(T_STAY_END + FINAL + 2 * TREF, lag_of_t)
    return lockcheck.settle_verdict(t, lag, T0, T_STAY_END, STAY, FINAL, FREF)


def test_settled_lag_passes():
    print("settle: a lag that reaches quadrature in 150 ns and stays")
    v = judge(lambda x: LAG + 40e-12 * np.exp(-(x - T0) / 30e-9))
    assert v["ok"] and v["stayed"]
    assert 60e-9 < v["settle_s"] < 150e-9
    assert abs(v["final_s"] - LAG) < 0.1e-12


def test_slow_decay_fails():
    print("settle: a lag 12 ps from its end at the stay window's start, decaying with 86 ns")
    start = T_STAY_END - STAY
    v = judge(lambda x: LAG + 12e-12 * np.exp(-(x - start) / 86e-9))
    assert not v["ok"]
    # the stay window's own mean would pass it; the drift across the window is about 8 ps
    assert v["drift_s"] > 5e-12


def test_frequency_offset_fails():
    print("settle: a lag that drifts 150 ppm, within 5 ps of its end only over the last 33 ns")
    v = judge(lambda x: LAG + 150e-6 * (x - T_STAY_END))
    assert not v["ok"] and v["ppm"] > 100


@pytest.mark.parametrize("bad", ["empty", "short", "nan", "unsorted", "lengths"])
def test_settle_garbled_fails(bad):
    print(f"settle: a {bad} record")
    t, lag = edges(T_STAY_END + FINAL + 2 * TREF, lambda x: LAG)
    if bad == "empty":
        t, lag = t[:0], lag[:0]
    elif bad == "short":
        t, lag = t[:5], lag[:5]
    elif bad == "nan":
        lag[40] = np.nan
    elif bad == "unsorted":
        t[[10, 11]] = t[[11, 10]]
    else:
        lag = lag[:-1]
    with pytest.raises(ValueError):
        lockcheck.settle_verdict(t, lag, T0, T_STAY_END, STAY, FINAL, FREF)


def test_settle_needs_window_after_stay():
    print("settle: a record that ends with the stay window")
    t, lag = edges(T_STAY_END, lambda x: LAG)
    with pytest.raises(ValueError):
        lockcheck.settle_verdict(t, lag, T0, T_STAY_END, STAY, FINAL, FREF)


KVCO = 133e6                   # Hz/V at the oscillator (the typical plant's figures, rounded)
I_PD = 0.5e-3                  # detector current a side
C1 = 24e-12
R1 = 3600.0


def pair(gain, offset=0.0025, cycles=10, start_deg=5.0):
    """Two synthetic runs, +-start_deg from quadrature, of a charge-pump loop with a detector gain of `gain`
    (1 healthy, 0 dead, -1 reversed) and the oscillator `offset` off: the lag (degrees) and the mean vctrl of
    each reference cycle."""
    out = []
    for sign in (1, -1):
        lag, vc1 = 90.0 + sign * start_deg, 1.2
        lags, vs = [], []
        for _ in range(cycles):
            i = gain * I_PD * (lag - 90.0) / 90.0
            v = vc1 + i * R1
            lags.append(lag)
            vs.append(v)
            vc1 += i * TREF / C1
            # the lag falls as the oscillator runs fast: one reference cycle is 360 degrees of the feedback
            lag -= 360.0 * (KVCO * (v - 1.2) / (16 * FREF) + offset)
        out.append((np.array(lags), np.array(vs)))
    return out


def test_pair_healthy_passes():
    print("pair: a healthy detector with the oscillator 0.25% off")
    (lp, vp), (lm, vm) = pair(1.0)
    v = lockcheck.pair_verdict(lp, vp, lm, vm)
    assert v["ok"], v
    assert v["dv_correcting"] > 20e-3


@pytest.mark.parametrize("gain", [0.0, -1.0])
def test_pair_dead_or_reversed_fails(gain):
    print(f"pair: a detector of gain {gain} with the oscillator 0.25% off")
    (lp, vp), (lm, vm) = pair(gain)
    assert not lockcheck.pair_verdict(lp, vp, lm, vm)["ok"]


def test_pair_order_matters():
    print("pair: the runs given the wrong way round")
    (lp, vp), (lm, vm) = pair(1.0)
    v = lockcheck.pair_verdict(lm, vm, lp, vp)
    assert v["ok"], "either order of a healthy pair corrects"
    (lp, vp), (lm, vm) = pair(-1.0)
    assert not lockcheck.pair_verdict(lm, vm, lp, vp)["ok"]


@pytest.mark.parametrize("bad", ["empty", "nan", "lengths", "one phase"])
def test_pair_garbled_fails(bad):
    print(f"pair: a {bad} record")
    (lp, vp), (lm, vm) = pair(1.0)
    if bad == "empty":
        lp, vp = lp[:0], vp[:0]
    elif bad == "nan":
        vm[3] = np.nan
    elif bad == "lengths":
        lm, vm = lm[:-1], vm[:-1]
    else:
        lm = lp.copy()
    with pytest.raises(ValueError):
        lockcheck.pair_verdict(lp, vp, lm, vm)


def edge_list(periods=10, extra_at=None, missing_at=None):
    """Oscillator, clk_out, feedback and reference rises of a locked loop; one feedback period holds a 17th or
    a 15th oscillator rise where asked."""
    t_osc = []
    t_fb = []
    t = 0.0
    for k in range(periods):
        n = 16 + (k == extra_at) - (k == missing_at)
        t_fb.append(t)
        t_osc += list(t + np.arange(n) * TREF / n)
        t += TREF
    t_fb.append(t)
    t_osc.append(t)
    t_osc = np.array(t_osc) + 3e-12
    t_clk = t_osc + 30e-12
    t_ref = np.array(t_fb) - LAG
    return t_osc, t_clk, np.array(t_fb), t_ref


def test_counts_pass():
    print("counts: 16 oscillator and clk_out rises a feedback period")
    v = lockcheck.count_verdict(*edge_list())
    assert v["ok"], v
    assert v["osc_counts"] == [16] * 10


def test_counts_feedback_on_an_oscillator_rise_pass():
    print("counts: feedback rises within 1.5 ps either side of an oscillator rise")
    t_osc, t_clk, t_fb, t_ref = edge_list()
    t_fb = t_fb + 3e-12 + np.where(np.arange(len(t_fb)) % 2, 1.5e-12, -1.5e-12)
    v = lockcheck.count_verdict(t_osc, t_clk, t_fb, t_ref)
    assert v["ok"], v
    assert v["osc_counts"] == [16] * 10


@pytest.mark.parametrize("where", ["extra", "missing"])
def test_counts_17_or_15_fail(where):
    print(f"counts: one feedback period with a {where} oscillator rise")
    kw = {"extra_at": 4} if where == "extra" else {"missing_at": 4}
    v = lockcheck.count_verdict(*edge_list(**kw))
    assert not v["ok"]
    assert (17 if where == "extra" else 15) in v["osc_counts"]


def test_counts_two_feedback_rises_a_cycle_fail():
    print("counts: a reference cycle with two feedback rises")
    t_osc, t_clk, t_fb, t_ref = edge_list()
    t_ref = np.delete(t_ref, 5)
    assert not lockcheck.count_verdict(t_osc, t_clk, t_fb, t_ref)["ok"]


def test_counts_clk_out_missing_fails():
    print("counts: clk_out misses one cycle")
    t_osc, t_clk, t_fb, t_ref = edge_list()
    assert not lockcheck.count_verdict(t_osc, np.delete(t_clk, 40), t_fb, t_ref)["ok"]


@pytest.mark.parametrize("bad", ["empty", "nan", "unsorted"])
def test_counts_garbled_fails(bad):
    print(f"counts: a {bad} edge list")
    t_osc, t_clk, t_fb, t_ref = edge_list()
    if bad == "empty":
        t_osc = t_osc[:0]
    elif bad == "nan":
        t_fb[3] = np.nan
    else:
        t_clk[[7, 8]] = t_clk[[8, 7]]
    with pytest.raises(ValueError):
        lockcheck.count_verdict(t_osc, t_clk, t_fb, t_ref)
