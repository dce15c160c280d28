"""grelock spur bench: the detector, filter and receiver in lock with the oscillator's gain."""
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicelib  # noqa: E402
from model import params  # noqa: E402

N = params.N
T_SAR, T_SAR_MEAS = 6e-9, 3e-9      # a band-search run and its measured tail (held vctrl, no step to settle)
T_RX = 4                            # reference periods of the receiver's delay run
T_SETTLE = 120e-9                   # lock run before the record: from 100 ns on, the spurs read as at 260 ns
M = 16                              # reference periods recorded
SAMPLES = 256                       # samples a reference period in the resampled record
MAX_STEP = 10e-12                   # the lock run's step: spurs within 0.02 dB of a 2 ps run (typ)
FB_EDGE = 0.25e-9                   # 20-80% edge of the last divider's switching, before its 6.25 kOhm loads
R_FB = 6.25e3                       # the last divider's loads, the feedback's source resistance
# the feedback swings params.FB_SWING a side; the divider's 0.24 V in the loop bench moves spur2 by 0.01 dB (typ)
LOCK_DEG = 90.0                     # the XOR's lock point: the feedback lags ref_p by a quarter cycle
LOCK_TOL_DEG = 30.0                 # a locked record stays this close to quadrature
SLIP_DEG = 3.0                      # and moves less than this over the record
# gear, and the loop bench's tolerances for the HBTs (design review DR-10)
OPTIONS = ".options method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5"


def cpu_min():
    """CPU minutes of this script and its ngspice runs so far."""
    r = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(x.ru_utime + x.ru_stime for x in r) / 60


def say(text):
    print(f"# {text}", flush=True)


def fm_sideband_dbc(kvco_hz_per_v, vm_v, fm_hz):
    """Narrowband FM: a tone Vm at fm on vctrl gives sidebands of 20 log10(Kvco Vm / (2 fm)) dBc."""
    if not kvco_hz_per_v > 0:
        raise ValueError(f"Kvco must be positive (the oscillator tunes upwards), not {kvco_hz_per_v}")
    if not (vm_v >= 0 and fm_hz > 0):
        raise ValueError(f"a tone needs Vm >= 0 and fm > 0, not {vm_v} and {fm_hz}")
    return 20 * np.log10(max(kvco_hz_per_v * vm_v / (2 * fm_hz), 1e-30))


def spur_figures(t, v, fref_hz, kvco_hz_per_v, t0, periods=M, samples=SAMPLES):
    """vctrl's tones at fref and 2fref over `periods` reference periods from t0, and the spurs they make.

    Window: rectangular over exactly `periods` periods, resampled uniformly (linear interpolation, `samples` a
    period). Resolution fref / periods; fref falls on bin `periods` and 2fref on bin 2 `periods`, so the periodic
    ripple has no leakage. The mean and a linear drift are removed first: the drift is fitted to the means of
    each period, which hold none of the ripple's harmonics, so the fit does not take part of a tone away. What
    stays of a non-linear settling tail leaks into the bins: at typ, records from 100 to 260 ns over 8 to 32
    periods read spurs within 0.1 dB of each other."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and vctrl must be vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    tref = 1.0 / fref_hz
    t1 = t0 + periods * tref
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise ValueError(f"the record {t[0]:.4e}-{t[-1]:.4e} s does not hold {periods} periods from {t0:.4e} s")
    # resample uniformly over the whole periods
    ts = t0 + np.arange(periods * samples) * (tref / samples)
    vs = np.interp(ts, t, v)
    # remove the mean and the drift of the period means
    means = vs.reshape(periods, samples).mean(axis=1)
    centres = ts.reshape(periods, samples).mean(axis=1)
    slope = np.polyfit(centres - ts.mean(), means, 1)[0]
    ripple = vs - vs.mean() - slope * (ts - ts.mean())
    # tone amplitudes on the bins of fref and 2fref
    spectrum = np.fft.rfft(ripple) * 2 / len(ripple)
    vm1, vm2 = abs(spectrum[periods]), abs(spectrum[2 * periods])
    return {
        "vm_fref_v": float(vm1),
        "vm_2fref_v": float(vm2),
        "spur1_dbc": float(fm_sideband_dbc(kvco_hz_per_v, vm1, fref_hz)),
        "spur2_dbc": float(fm_sideband_dbc(kvco_hz_per_v, vm2, 2 * fref_hz)),
        "drift_v_per_s": float(slope),
        "mean_v": float(vs.mean()),
    }


def lag_degrees(t_ref, t_fb, fref_hz):
    """Lag of each feedback rise behind the latest ref_p rise before it, in degrees of the reference."""
    k = np.searchsorted(t_ref, t_fb) - 1
    ok = k >= 0
    return t_fb[ok], (t_fb[ok] - t_ref[k[ok]]) * fref_hz * 360.0


def lock_check(lag_deg):
    """Raise unless the record is locked: every feedback rise near quadrature, and no slip over the record."""
    if len(lag_deg) < 8:
        raise spicelib.SimError(f"only {len(lag_deg)} feedback rises in the record")
    worst = float(np.max(np.abs(lag_deg - LOCK_DEG)))
    slip = float(abs(np.mean(lag_deg[-4:]) - np.mean(lag_deg[:4])))
    if worst > LOCK_TOL_DEG or slip > SLIP_DEG:
        raise spicelib.SimError(f"the loop is not locked in the record: lag {worst:.1f} deg from quadrature at worst, "
                                f"moving {slip:.2f} deg over it")


class Corner(params.Corner):
    def __init__(self):
        for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if name not in os.environ:
                sys.exit(f"spur bench: {name} is not set (the sign-off tool sets it)")
        super().__init__(os.environ["SIGNOFF_DIR"])
        if self.name not in params.FREF_HZ:
            sys.exit(f"spur bench: no reference frequency for corner {self.name}")
        self.fref = params.FREF_HZ[self.name]
        # run at another reference when SPUR_FREF_MHZ names one (characterisation), else the corner's hardest
        wanted = os.environ.get("SPUR_FREF_MHZ")
        if wanted:
            self.fref = reference_hz(wanted)


def reference_hz(text):
    """One of the three references, given in MHz."""
    try:
        fref = float(text) * 1e6
    except ValueError:
        sys.exit(f"spur bench: SPUR_FREF_MHZ is not a number ({text!r})")
    if not any(abs(fref - f) < 1.0 for f in params.REFERENCES_HZ):
        sys.exit(f"spur bench: SPUR_FREF_MHZ {text} is not one of 300, 306.25 and 312.5")
    return fref


def band_lines(c, band):
    return [f"ven en 0 {c.vdd}"] + [f"vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}" for k in range(4)]


def lock_point(c, band):
    """The lock voltage on the band's settled curve and the local Kvco from a small step there, as the model
    reads them, and the step's error against a run at half the step."""
    grid = params.GRID_V
    f = params.band_run(c, band, grid, params.T_START + params.T_SETTLE, params.T_SETTLE, params.T_MEASURE)
    v_lock, kvco, _, f_step = params.lock_point(c, band, N * c.fref, grid, f)
    _, f_half, _ = params.small_step(c, band, v_lock, params.STEP / 2, f"step_half_band{band:02d}")
    return v_lock, kvco, params.check_step(f_step, f_half)


def vco_capacitance(c, band, v_lock):
    return params.port_capacitance(c, "vco_cap", band_lines(c, band) + [
        f"vct vctrl 0 dc {v_lock:.4f} ac 1", params.VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f"], "vct")


def run_deck(c, name, lines):
    """Write and run one of this bench's own decks in the run folder."""
    return params.run_deck(c, name, lines, title="grelock spur bench")


def receiver(c):
    """refrx from the reference's CMOS driver (model/params.py), low at the start and crossing half way a quarter
    period in and at each whole period after, with the top's loads on its outputs."""
    return params.reference_lines(c, c.fref, 1 / c.fref / 4 - params.T_REF_EDGE / 2)


def receiver_delay(c):
    """ref_in to ref_p, the mean of both edges, from a short run of the receiver alone."""
    tref = 1 / c.fref
    run_deck(c, "refrx_delay", receiver(c) + [
        ".options method=gear rshunt=1e12",
        ".control",
        f"tran 2e-12 {T_RX * tref:.4e} 0 2e-12",
        "write refrx_delay.raw time v(ref_in) v(ref_p)",
        ".endc"])
    raw = spicelib.read_raw(os.path.join(c.dir, "refrx_delay.raw"))
    t, half = raw["time"], c.vdd / 2
    delays = []
    for rising in (True, False):
        a = spicelib.crossings(t, raw["v(ref_in)"], half, rising)
        b = spicelib.crossings(t, raw["v(ref_p)"], half, rising)
        a = a[a > tref / 2]
        k = np.searchsorted(b, a)
        ok = k < len(b)
        delays += list(b[k[ok]] - a[ok])
    if len(delays) < 4:
        raise spicelib.SimError("the receiver gave too few edges in its delay run")
    return float(np.mean(delays))


def lock_run(c, band, v_lock, kvco, c_vctrl, delay, tstop):
    """The detector, filter and receiver with a behavioural oscillator, preset at the lock point."""
    tref = 1 / c.fref
    k_fb = np.log(4) / 2 / np.sin(np.pi * c.fref * FB_EDGE)   # tanh(k sin) crosses 20% and 80% FB_EDGE apart
    fb = f"{params.FB_SWING / np.tanh(k_fb):.5f}*tanh({k_fb:.4f}*sin({2 * np.pi:.8f}*({c.fref:.8e}*time-v(th))))"
    route = params.route_capacitance
    c_fb = route("fb_p") + 17e-15          # route and the feedback converter (c2c_fb bench)
    # the loads' RC delays the feedback at the detector, so the preset starts that much earlier
    lag0 = (delay + tref / 4 - R_FB * c_fb) * c.fref + LOCK_DEG / 360
    lines = receiver(c) + [
        # detect and filter
        f"ven en 0 {c.vdd}",
        "vhold hold 0 0",
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        "xlpf icp vctrl hold vcc 0 lpf",
        f"cl_icp icp 0 {route('icp'):.4e}",
        # route, vwin's gates (vwin bench) and the oscillator's port
        f"cl_vctrl vctrl 0 {route('vctrl') + 10.5e-15 + c_vctrl:.4e}",
        # integrate the feedback's lag in its cycles: the oscillator runs Kvco (vctrl - v_lock) above N fref
        f"bth 0 th i = {-kvco / N:.6e}*(v(vctrl)-{v_lock:.5f})",
        "cth th 0 1",
        # drive the feedback at the MOS CML level through the last divider's loads
        f"bfbp fbs_p 0 v = {params.FB_CM}+{fb}",
        f"bfbn fbs_n 0 v = {params.FB_CM}-{fb}",
        f"rfbp fbs_p fb_p {R_FB}", f"rfbn fbs_n fb_n {R_FB}",
        f"cl_fbp fb_p 0 {c_fb:.4e}", f"cl_fbn fb_n 0 {c_fb:.4e}",
        # preset the filter at the lock voltage and the feedback at quadrature
        f".ic v(th)={lag0:.6f} v(vctrl)={v_lock:.5f} v(icp)={v_lock:.5f} v(xlpf.c1t)={v_lock:.5f}",
        OPTIONS,
        ".control",
        f"tran {MAX_STEP:.3e} {tstop:.5e} 0 {MAX_STEP:.3e}",
        "write spur.raw time v(ref_p) v(fb_p) v(fb_n) v(vctrl) v(icp) v(th)",
        ".endc"]
    run_deck(c, "spur", lines)
    return spicelib.read_raw(os.path.join(c.dir, "spur.raw"))


def main():
    c = Corner()
    tref = 1 / c.fref
    target = N * c.fref
    say(f"corner {c.name}, reference {c.fref / 1e6:.2f} MHz, oscillator {target / 1e9:.4f} GHz")
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            # the receiver's delay beside the band search
            delay = pool.submit(receiver_delay, c)
            vmid = 0.48 * c.vcc       # the filter's hold level: 12 of 25 parts of vcc (lpf)
            # search as the counter does, one short oscillator run a trial
            band, _ = params.band_search(
                target, lambda b: params.band_run(c, b, [vmid], T_SAR, T_SAR, T_SAR_MEAS)[0], say)
            say(f"band {band} chosen; settled sections next ({cpu_min():.2f} CPU minutes so far)")
            v_lock, kvco, step_err = lock_point(c, band)
            c_vco = vco_capacitance(c, band, v_lock)
            delay = delay.result()
        say(f"lock at {v_lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, oscillator port {c_vco * 1e15:.1f} fF, "
            f"receiver delay {delay * 1e12:.1f} ps ({cpu_min():.2f} CPU minutes so far)")

        # settle from the lock point, then record M whole periods
        t0 = np.ceil(T_SETTLE / tref) * tref + tref / 4
        tstop = t0 + M * tref + 0.2e-9
        say(f"lock run: 0 to {tstop * 1e9:.1f} ns, record from {t0 * 1e9:.1f} ns over {M} periods "
            f"(started {time.strftime('%H:%M:%S')})")
        c_run = cpu_min()
        raw = lock_run(c, band, v_lock, kvco, c_vco, delay, tstop)
        say(f"lock run done in {cpu_min() - c_run:.2f} CPU minutes")

        # check lock over the record
        t = raw["time"]
        t_ref = spicelib.crossings(t, raw["v(ref_p)"], c.vdd / 2)
        t_fb = spicelib.crossings(t, raw["v(fb_p)"] - raw["v(fb_n)"], 0.0)
        t_fb, lag = lag_degrees(t_ref, t_fb[t_fb >= t0], c.fref)
        lock_check(lag)
        fig = spur_figures(t, raw["v(vctrl)"], c.fref, kvco, t0)
    except (spicelib.SimError, ValueError) as e:
        sys.exit(f"spur bench: {e}")

    print(f"band_step_err_pct = {step_err:.4f}")
    print(f"lock_band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"v_lock_v = {v_lock:.4f}")
    print(f"c_vco_ff = {c_vco * 1e15:.2f}")
    print(f"refrx_delay_ps = {delay * 1e12:.2f}")
    print(f"vctrl_mean_v = {fig['mean_v']:.4f}")
    print(f"static_phase_deg = {np.mean(lag) - LOCK_DEG:.3f}")
    print(f"drift_uv_per_ns = {fig['drift_v_per_s'] * 1e-3:.3f}")
    print(f"vm_fref_uv = {fig['vm_fref_v'] * 1e6:.2f}")
    print(f"vm_2fref_uv = {fig['vm_2fref_v'] * 1e6:.2f}")
    print(f"spur1_dbc = {fig['spur1_dbc']:.2f}")
    print(f"spur2_dbc = {fig['spur2_dbc']:.2f}")
    print(f"cpu_min = {cpu_min():.2f}", flush=True)


if __name__ == "__main__":
    main()
