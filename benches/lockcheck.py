"""Lock verdicts of the loop bench"""
import numpy as np

N = 16
TOL_S = 5e-12           # within 5 ps of the final phase
TOL_PPM = 100.0         # feedback within 100 ppm of the reference
SHRINK = 0.5            # the pair's lag difference must end below this share of its start
DV_MIN = 10e-3          # least correcting vctrl difference over a pair's run (V)


def _series(t, y, name, least=2):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"{name}: times and values must be vectors of one length")
    if len(t) < least:
        raise ValueError(f"{name}: {len(t)} points, at least {least} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: a value is not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not rise")
    return t, y


def _edges(t, name, least=2):
    t = np.asarray(t, dtype=float)
    return _series(t, np.zeros_like(t), name, least)[0]


def settle_verdict(t, lag, t_start, t_stay_end, stay_s, final_s, fref_hz, tol_s=TOL_S, tol_ppm=TOL_PPM):
    """Lag of each feedback rise (t, lag in seconds) against the final phase, which is the mean lag over
    final_s after the stay window, never the stay window's own mean. Lock needs every rise of the stay window
    [t_stay_end - stay_s, t_stay_end] within tol_s of it, the drift across that window within tol_s, and the
    window's mean feedback period within tol_ppm of the reference."""
    t, lag = _series(t, lag, "lag series", 8)
    stay = (t >= t_stay_end - stay_s) & (t <= t_stay_end)
    after = (t > t_stay_end) & (t <= t_stay_end + final_s)
    if np.count_nonzero(stay) < 4 or np.count_nonzero(after) < 2:
        raise ValueError(f"lag series: {np.count_nonzero(stay)} rises in the stay window and "
                         f"{np.count_nonzero(after)} after it")
    final = float(np.mean(lag[after]))

    # find the settle time: the rise after the last one outside the tolerance
    judged = (t > t_start) & (t <= t_stay_end)
    tj, err = t[judged], lag[judged] - final
    bad = np.nonzero(np.abs(err) > tol_s)[0]
    if not len(bad):
        t_settle = tj[0]
    elif bad[-1] + 1 < len(tj):
        t_settle = tj[bad[-1] + 1]
    else:
        t_settle = np.inf

    # bound the drift and the frequency across the stay window
    ts, ls = t[stay], lag[stay]
    slope = np.polyfit(ts - ts.mean(), ls, 1)[0]
    drift = float(abs(slope) * stay_s)
    period = (ts[-1] - ts[0]) / (len(ts) - 1)
    ppm = float(abs(period * fref_hz - 1) * 1e6)
    stayed = bool(np.all(np.abs(ls - final) <= tol_s))
    return {
        "final_s": final,
        "settle_s": float(t_settle - t_start),
        "stayed": stayed,
        "drift_s": drift,
        "ppm": ppm,
        "ok": bool(stayed and drift <= tol_s and ppm <= tol_ppm),
    }


def cycles(t_ref, t_fb, lag, t_v, v):
    """Per reference cycle from ref_p rise k to k+1: the lag of its one feedback rise and the mean vctrl."""
    t_ref = _edges(t_ref, "reference rises", 3)
    t_fb, lag = _series(t_fb, lag, "lag series", 2)
    t_v, v = _series(t_v, v, "vctrl record", 2)
    lags, means = [], []
    for a, b in zip(t_ref[:-1], t_ref[1:]):
        inside = (t_fb > a) & (t_fb <= b)
        if np.count_nonzero(inside) != 1:
            raise ValueError(f"{np.count_nonzero(inside)} feedback rises in the reference cycle at {a * 1e9:.2f} ns")
        lags.append(float(lag[inside][0]))
        seg = (t_v >= a) & (t_v <= b)
        if np.count_nonzero(seg) < 2:
            raise ValueError(f"the vctrl record does not cover the reference cycle at {a * 1e9:.2f} ns")
        means.append(float(np.trapezoid(v[seg], t_v[seg]) / (t_v[seg][-1] - t_v[seg][0])))
    return np.array(lags), np.array(means)


def pair_verdict(lag_plus, v_plus, lag_minus, v_minus, shrink=SHRINK, dv_min=DV_MIN):
    """Two runs started on either side of the lock point from one vctrl preset, judged cycle by cycle (lags in
    any unit, vctrl in V). The lag difference must shrink below `shrink` of its start, and the vctrl difference,
    averaged over the cycles, must be dv_min or more in the sense that corrects it: the run that lags more must
    tune faster (Kvco above zero)."""
    lp, vp = _series(np.arange(len(lag_plus)), lag_plus, "+ run", 3)[1], np.asarray(v_plus, dtype=float)
    lm, vm = _series(np.arange(len(lag_minus)), lag_minus, "- run", 3)[1], np.asarray(v_minus, dtype=float)
    if not (len(lp) == len(lm) == len(vp) == len(vm)) or not np.all(np.isfinite(np.r_[vp, vm])):
        raise ValueError("the pair's records differ in length or hold a value that is not a number")
    d_lag = lp - lm
    d_v = vp - vm
    if d_lag[0] == 0:
        raise ValueError("the pair starts at one phase")
    moved = float(np.mean(d_v) * np.sign(d_lag[0]))
    ratio = float(abs(d_lag[-1]) / abs(d_lag[0]))
    return {
        "lag_diff_start": float(d_lag[0]),
        "lag_diff_end": float(d_lag[-1]),
        "ratio": ratio,
        "dv_correcting": moved,
        "ok": bool(ratio < shrink and moved >= dv_min),
    }


def midway(t_edges, t_fb):
    """The feedback rises moved by one common shift to midway between the counted edges."""
    period = float(np.median(np.diff(t_edges)))
    k = np.clip(np.searchsorted(t_edges, t_fb) - 1, 0, None)
    phase = np.angle(np.mean(np.exp(2j * np.pi * (t_fb - t_edges[k]) / period)))
    return t_fb + (np.pi - phase) / (2 * np.pi) * period


def count_verdict(t_osc, t_clk, t_fb, t_ref, n=N):
    """Exactly n oscillator and n clk_out rises between consecutive feedback rises, and exactly one feedback rise
    in each reference cycle, over the span of the feedback rises given."""
    t_osc = _edges(t_osc, "oscillator rises", n + 1)
    t_clk = _edges(t_clk, "clk_out rises", n + 1)
    t_fb = _edges(t_fb, "feedback rises", 2)
    t_ref = _edges(t_ref, "reference rises", 2)

    # count between feedback rises moved midway between the counted rises
    # A feedback rise is a divided oscillator rise, so it can sit within a picosecond of one and wobble across it
    # from cycle to cycle; counted at the rise itself, a healthy period then reads 15 or 17.
    osc = np.diff(np.searchsorted(t_osc, midway(t_osc, t_fb)))
    clk = np.diff(np.searchsorted(t_clk, midway(t_clk, t_fb)))
    ref = t_ref[(t_ref > t_fb[0]) & (t_ref < t_fb[-1])]
    per_ref = np.diff(np.searchsorted(t_fb, ref)) if len(ref) > 1 else np.array([], dtype=int)
    if len(ref) < len(t_fb) - 2:
        raise ValueError(f"{len(ref)} reference rises within {len(t_fb)} feedback rises")
    return {
        "osc_counts": osc.tolist(),
        "clk_counts": clk.tolist(),
        "fb_per_ref": per_ref.tolist(),
        "ok": bool(np.all(osc == n) and np.all(clk == n) and len(per_ref) > 0 and np.all(per_ref == 1)),
    }
