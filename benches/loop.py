"""grelock loop bench: the whole transistor loop at one corner."""
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

N = 16                       # feedback division
FREFS = {"typ": 306.25e6, "slow": 312.5e6, "slow_cold": 312.5e6, "fast": 300e6}   # the hardest reference a corner
T_REL = 20e-9                # detector on (oscillator and dividers settled by then)
T_SHIFT = (10e-9, 17e-9)     # the reference's phase placed after the dividers' start (their state stays)
T_BAND = 16e-9               # length of a band-search run (held oscillator)
T_BAND_MEAS = 8e-9           # the band-search frequency is the mean over the last 8 ns
DV_KVCO = 0.3                # vctrl offset of the second run on the chosen band (its slope gives the lock voltage)
T_LOCK = 370e-9              # lock window after the release: settle within 270 ns, then stay for 100 ns
T_STAY = 100e-9              # the lag must stay within TOL for this long
T_RESP = 100e-9              # window of the reference phase step's response
TOL = 5e-12                  # 5 ps
STEP = 4e-12                 # time step: 50 a cycle at 5 GHz
PHASE_ERR_DEG = 45.0         # start 45 degrees (of the reference cycle) from the lock point
EDGE_K = 9.0                 # sharpness of the reference's tanh(sin) square: 20-80% edges of about 80 ps
STEP_DEG = 10.0              # reference phase step after lock (an advance: the lag grows)
LOCK_DEG = 90.0              # the XOR's lock point: the feedback lags the reference by a quarter cycle
C_CLKOUT = 50e-15            # the SoC's load on clk_out
C_LOGIC = 10e-15             # a logic input on clk_ref, ref_q1, fb_q0, fb_q1
# gear; abstol and vntol above the defaults carry the HBT divider through every corner (design review DR-10)
OPTIONS = ".options method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5"

ROOT = os.getcwd()
CORE = os.path.join(ROOT, "blocks", "grelock_core.spice")


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"loop bench: {name} is not set (the sign-off tool sets it)")
    return v


class Corner:
    def __init__(self):
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vcc = float(env("SIGNOFF_VCC"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.dir = env("SIGNOFF_DIR")
        self.fref = FREFS[self.name]


crossings = spicelib.crossings


def cpu_min():
    """CPU minutes of this script and its ngspice runs so far."""
    r = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(x.ru_utime + x.ru_stime for x in r) / 60


def say(text):
    print(f"# {text}", flush=True)


# the logic's side of the top: left out of the lock run, each replaced by its input load (their own benches judge them)
LOGIC_SIDE = ("xvwin", "xrt", "xdref", "xcfb", "xdfb")
LOGIC_LOADS = [
    "cl_vwin vctrl gnd 10.5f",      # vwin's two hv gates (vwin bench)
    "cl_cfb_p fb_p gnd 17f",        # the feedback converter's input (c2c_fb bench)
    "cl_cfb_n fb_n gnd 17f",
    "cl_refp ref_p gnd 3f",         # the reference div4's clock (estimate)
    "cl_refe ref_e gnd 4f",         # the retime flop's clock buffer on refrx's early tap (estimate)
]


def loop_core(c):
    """grelock_core less the logic's side, its release requests wired straight to the detector, filter and dividers."""
    out = []
    for line in open(CORE).read().splitlines():
        if line.split()[:1] and line.split()[0] in LOGIC_SIDE:
            continue
        if line.startswith(".ends"):
            out += LOGIC_LOADS
        out.append(re.sub(r"\b(pd_en|hold|fb_rst)_q\b", r"\1", line))
    path = os.path.join(c.dir, "loop_core.spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def deck_head(c, title, band, core=True):
    """The lines every deck of this bench starts with: title, kit, cells, supplies, the band code."""
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [f"* grelock loop bench, {title}, corner {c.name}, band {band}",
             f".include {c.header}",
             f".include {c.netlist}"]
    lines += [f".include {loop_core(c)}"] if core else []
    lines += [f"vvcc vcc 0 {c.vcc}", f"vvdd vdd 0 {c.vdd}", f"ven en 0 {c.vdd}"]
    lines += [f"vb{k} b{k} 0 {c.vdd if b else 0}" for k, b in enumerate(bits)]
    return lines


def write_deck(c, title, lines):
    """Close the control block and write the deck into the run folder."""
    path = os.path.join(c.dir, f"{title}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines + [".endc", ".end"]) + "\n")
    return path


TOP = ("xcore ref_in en fb_en pd_en hold fb_rst b0 b1 b2 b3 clk_out clk_ref ref_q1 fb_q0 fb_q1 ref_ok vwin_lo vwin_hi "
       "vcc vdd 0 grelock_core")
SIGNALS = ["ref_p", "ref_n", "fb_p", "fb_n", "vctrl", "icp", "out_p", "out_n"]


def reference(c, shift=0.0, t_step=None):
    """The reference at ref_in: a CMOS square of 50% duty and about 80 ps edges; its phase moves by shift
    (radians, an advance) smoothly over T_SHIFT, and by STEP_DEG from t_step on. A smooth source, with no
    breakpoints: at the fast corner a source's breakpoint stopped the deck (design review DR-10)."""
    a, b = T_SHIFT
    u = f"((time-{a:.4e})/{b - a:.4e})"
    move = f"((time<{a:.4e}) ? 0 : ((time>{b:.4e}) ? 1 : {u}*{u}*(3-2*{u})))"
    step = np.radians(STEP_DEG) if t_step is not None else 0.0
    ts = t_step if t_step is not None else 1.0
    phase = f"{2 * np.pi * c.fref:.8e}*time+{shift:.6f}*{move}+{step:.6f}*0.5*(1+tanh((time-{ts:.6e})/20e-12))"
    return [f"bref ref_in 0 v = {c.vdd / 2}*(1+tanh({EDGE_K}*sin({phase})))"]


def deck(c, band, tstop, shift, v_lock, t_step=None, stress=None, title="loop"):
    lines = deck_head(c, title, band) + reference(c, shift, t_step) + [
        f"vfben fb_en 0 {c.vdd}",
        f"bpden pd_en 0 v = {c.vdd / 2}*(1+tanh((time-{T_REL + 50e-12:.4e})/25e-12))",
        "vhold hold 0 0",
        "vfbrst fb_rst 0 0",
        TOP,
        f"cload_out clk_out 0 {C_CLKOUT}",
        f"cload_ref clk_ref 0 {C_LOGIC}",
        f"cload_rq1 ref_q1 0 {C_LOGIC}",
        f"cload_q0 fb_q0 0 {C_LOGIC}",
        f"cload_q1 fb_q1 0 {C_LOGIC}",
        f"cload_ok ref_ok 0 {C_LOGIC}",
        f"cload_lo vwin_lo 0 {C_LOGIC}",
        f"cload_hi vwin_hi 0 {C_LOGIC}",
        # preset C1 and vctrl at the lock voltage (filter not held, detector off)
        f".ic v(xcore.xlpf.c1t)={v_lock:.4f} v(xcore.icp)={v_lock:.4f} v(xcore.vctrl)={v_lock:.4f}",
        # start-up kick into one side of the tank (a bench source)
        "ikick 0 xcore.xvco.tp pulse(0 1m 10p 10p 10p 60p 1)",
        OPTIONS,
        ".control",
        f"tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e}",
    ]
    if stress is not None:
        lines += spicelib.stress_control(stress)
    vecs = " ".join(f"v(xcore.{s})" for s in SIGNALS)
    lines += [
        f"write {title}.raw time {vecs} v(clk_out) v(ref_in) i(vvcc) i(vvdd)",
        "rusage time totiter traniter tranpoints accept rejected loadtime",
    ]
    return write_deck(c, title, lines)


def run(c, band, tstop, shift, v_lock, title, t_step=None, stress=None):
    path = deck(c, band, tstop, shift, v_lock, t_step, stress, title)
    log = spicelib.run_ngspice(path, c.dir)
    raw = spicelib.read_raw(os.path.join(c.dir, f"{title}.raw"))
    return raw, log


def band_deck(c, band, vctrl, title):
    """The oscillator alone with the loads of its next blocks (as the oscillator bench loads it), vctrl from a
    source, for a short run."""
    lines = deck_head(c, "band search run", band, core=False) + [
        f"vvctrl vctrl 0 {vctrl:.4f}",
        "xvco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd 0 vco",
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        "ikick 0 xvco.tp pulse(0 1m 10p 10p 10p 60p 1)",
        OPTIONS,
        ".control",
        f"tran {STEP:.3e} {T_BAND:.4e} 0 {STEP:.3e}",
        f"write {title}.raw time v(out_p) v(out_n)",
    ]
    return write_deck(c, title, lines)


def vco_freq(raw, t0, p="v(xcore.out_p)", n="v(xcore.out_n)"):
    t = raw["time"]
    v = raw[p] - raw[n]
    e = crossings(t, v, 0.0)
    e = e[e > t0]
    if len(e) < 20:
        raise spicelib.SimError("the oscillator did not run in the held window")
    return (len(e) - 1) / (e[-1] - e[0])


def band_freq(c, band, vctrl, title):
    spicelib.run_ngspice(band_deck(c, band, vctrl, title), c.dir)
    raw = spicelib.read_raw(os.path.join(c.dir, f"{title}.raw"))
    return vco_freq(raw, T_BAND - T_BAND_MEAS, "v(out_p)", "v(out_n)")


def band_search(c, vmid):
    """Binary search for the band whose frequency at vmid is nearest N*fref, then the nearer of the last two
    codes (as the logic's search ends). Returns (band, frequency at vmid by band)."""
    target = N * c.fref
    runs = {}

    def f_of(b):
        if b not in runs:
            runs[b] = band_freq(c, b, vmid, f"band{b}")
            say(f"band {b}: {runs[b] / 1e9:.4f} GHz at vctrl {vmid:.3f} V")
        return runs[b]

    lo, hi = 0, 15
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f_of(mid) <= target:
            lo = mid
        else:
            hi = mid
    best = min([lo, hi], key=lambda b: abs(f_of(b) - target))
    return best, runs


def lock_voltage(c, band, vmid, f_mid):
    """The chosen band's vctrl for N*fref, from a second run DV_KVCO towards it (a straight line)."""
    target = N * c.fref
    v2 = vmid + (DV_KVCO if f_mid < target else -DV_KVCO)
    f2 = band_freq(c, band, v2, f"band{band}_kvco")
    kvco = (f2 - f_mid) / (v2 - vmid)
    v_lock = float(np.clip(vmid + (target - f_mid) / kvco, 0.3, 2.2))
    return v_lock, kvco


def fb_edges(raw):
    t = raw["time"]
    return crossings(t, raw["v(xcore.fb_p)"] - raw["v(xcore.fb_n)"], 0.0)


def ref_edges(raw, vdd):
    return crossings(raw["time"], raw["v(xcore.ref_p)"], vdd / 2)


def lag_series(raw, vdd):
    """Lag of each feedback edge behind the latest reference edge before it, in seconds, at the detector's inputs."""
    fe, re_ = fb_edges(raw), ref_edges(raw, vdd)
    k = np.searchsorted(re_, fe) - 1
    ok = k >= 0
    return fe[ok], fe[ok] - re_[k[ok]]


def clkout_check(raw, vdd, t0, t1):
    """clk_out over [t0, t1]: duty of each cycle, levels, and cycles missed against the oscillator."""
    t = raw["time"]
    v = raw["v(clk_out)"]
    up = crossings(t, v, vdd / 2, True)
    dn = crossings(t, v, vdd / 2, False)
    up = up[(up >= t0) & (up <= t1)]
    duties = []
    lows, highs = [], []
    for a, b in zip(up[:-1], up[1:]):
        d = dn[(dn > a) & (dn < b)]
        if len(d) != 1:
            duties.append(np.nan)
            continue
        duties.append((d[0] - a) / (b - a) * 100)
        seg = (t >= a) & (t <= b)
        lows.append(v[seg].min())
        highs.append(v[seg].max())
    vo = raw["v(xcore.out_p)"] - raw["v(xcore.out_n)"]
    osc = crossings(t, vo, 0.0)
    n_osc = np.count_nonzero((osc >= up[0]) & (osc < up[-1])) if len(up) > 1 else 0
    missing = n_osc - (len(up) - 1)
    duties = np.array(duties)
    return {
        "duty_min": float(np.nanmin(duties)) if np.any(np.isfinite(duties)) else np.nan,
        "duty_max": float(np.nanmax(duties)) if np.any(np.isfinite(duties)) else np.nan,
        "bad_cycles": int(np.count_nonzero(~np.isfinite(duties))),
        "vlow_max": float(max(lows)) if lows else np.nan,
        "vhigh_min": float(min(highs)) if highs else np.nan,
        "missing": int(missing),
        "cycles": len(up) - 1,
    }


def model_params(c):
    """The model's parameters at the corner, measured in a folder of their own; None when the model is not there."""
    try:
        sys.path.insert(0, ROOT)
        from model import params
    except ImportError as e:
        say(f"model comparison not run: the loop model is not there ({e})")
        return None
    workdir = os.path.join(c.dir, "model")
    os.makedirs(workdir, exist_ok=True)
    # the step needs no release spread, and one run at a time beside the lock run
    return params.measure(workdir, release=False, workers=1)


def model_error(c, p, t_fb, err, t0):
    """RMS difference between the transistor loop's and the model's lag error after the step, as a share of the
    step, over T_RESP from the first moved reference edge at the detector. None when the model is not there."""
    if p is None:
        return None
    from model import loop
    step_s = STEP_DEG / 360 / c.fref
    win = (t_fb >= t0) & (t_fb <= t0 + T_RESP)
    t = t_fb[win] - t0
    ref = np.asarray(loop.phase_step(p, STEP_DEG, t), dtype=float)
    with open(os.path.join(c.dir, "step.csv"), "w") as f:
        f.write("t_ns,transistors_ps,model_ps\n")
        for a, b, m in zip(t, err[win], ref):
            f.write(f"{a * 1e9:.4f},{b * 1e12:.3f},{m * 1e12:.3f}\n")
    return float(np.sqrt(np.mean((err[win] - ref) ** 2)) / step_s * 100)


def stage_loop(c):
    tref = 1.0 / c.fref
    say(f"corner {c.name}, reference {c.fref / 1e6:.2f} MHz")
    vmid = 0.48 * c.vcc
    band, fmid = band_search(c, vmid)
    f_held = fmid[band]
    v_lock, kvco = lock_voltage(c, band, vmid, f_held)
    say(f"band found: {band} ({f_held / 1e9:.4f} GHz at vmid); Kvco {kvco / 1e6:.0f} MHz/V; "
        f"vctrl preset {v_lock:.3f} V; {cpu_min():.1f} CPU minutes so far")

    # place the reference: the last feedback edge before the release lags it by LOCK + 45 degrees; the lock run
    # is the pre-run's deck up to T_SHIFT (the dividers' start state depends on the smallest change before that)
    c0 = cpu_min()
    pre, _ = run(c, band, T_REL + 1e-9, 0.0, v_lock, "prerun")
    rate = (cpu_min() - c0) / (T_REL + 1e-9)
    fe = fb_edges(pre)
    fe = fe[(fe > T_SHIFT[1] - 12e-9) & (fe < T_REL)]
    if len(fe) < 2:
        raise spicelib.SimError("no feedback edges in the pre-run")
    tf = fe[-1]
    rp = ref_edges(pre, c.vdd)
    lag_pre = tf - rp[rp < tf][-1]
    f_pre = (len(fe) - 1) / (fe[-1] - fe[0]) * N
    sign = 1.0 if f_pre < N * c.fref else -1.0   # a slow oscillator: start with the feedback lagging more
    want = (LOCK_DEG + sign * PHASE_ERR_DEG) / 360.0 * tref
    dt = (want - lag_pre + tref / 2) % tref - tref / 2   # reference edges this much earlier
    shift = 2 * np.pi * c.fref * dt
    ref_delay = -dt

    # the step: switch to the advanced reference three quarters into a cycle (ref_in low)
    t_end_lock = T_REL + T_LOCK
    k = np.ceil((t_end_lock - ref_delay) / tref)
    t_step = ref_delay + k * tref + 0.75 * tref
    tstop = t_step + T_RESP + 4e-9

    netlist_text = open(c.netlist).read() + open(loop_core(c)).read()
    checks = spicelib.stress_checks(spicelib.kit_devices(netlist_text, [TOP]))
    say(f"lock run started: 0 to {tstop * 1e9:.0f} ns, start error {sign * PHASE_ERR_DEG:+.0f} deg, "
        f"step at {t_step * 1e9:.1f} ns; expected end in about {rate * tstop:.0f} CPU minutes "
        f"(at {time.strftime('%H:%M', time.localtime(time.time() + rate * tstop * 60))})")
    # measure the model's parameters beside the lock run
    with ThreadPoolExecutor(max_workers=1) as pool:
        p_model = pool.submit(model_params, c)
        raw, log = run(c, band, tstop, shift, v_lock, "lock", t_step, checks)
        p_model = p_model.result()
    margin, worst = spicelib.stress_from_log(checks, log)
    say(f"lock run done: {cpu_min():.1f} CPU minutes so far")

    t_all, lag_all = lag_series(raw, c.vdd)
    after = (t_all > T_REL) & (t_all < t_end_lock)
    t_fb, lag = t_all[after], lag_all[after]
    final_win = t_fb > t_end_lock - T_STAY
    if np.count_nonzero(final_win) < 10:
        raise spicelib.SimError("too few feedback edges in the final window")
    final = float(np.mean(lag[final_win]))
    err = lag - final
    bad = np.nonzero(np.abs(err) > TOL)[0]
    t_settle = t_fb[bad[-1] + 1] if len(bad) and bad[-1] + 1 < len(t_fb) else (t_fb[0] if not len(bad) else np.inf)
    settle_ns = (t_settle - T_REL) * 1e9
    stayed = np.isfinite(t_settle) and (t_end_lock - t_settle) >= T_STAY

    # feedback frequency over the final window against the reference
    fwin = t_fb[final_win]
    f_fb = (len(fwin) - 1) / (fwin[-1] - fwin[0])
    freq_ok = abs(f_fb / c.fref - 1) < 1e-4

    t = raw["time"]
    win = (t >= t_end_lock - T_STAY) & (t <= t_end_lock)
    p_vcc = float(-np.mean(raw["i(vvcc)"][win]) * c.vcc * 1e3)
    p_vdd = float(-np.mean(raw["i(vvdd)"][win]) * c.vdd * 1e3)
    vctrl = float(np.mean(raw["v(xcore.vctrl)"][win]))
    ck = clkout_check(raw, c.vdd, t_end_lock - T_STAY, t_end_lock)
    clk_ok = (ck["bad_cycles"] == 0 and ck["missing"] == 0 and ck["cycles"] > 0
              and 45 <= ck["duty_min"] and ck["duty_max"] <= 55
              and ck["vlow_max"] <= 0.1 * c.vdd and ck["vhigh_min"] >= 0.9 * c.vdd)
    phase_deg = final / tref * 360.0
    locked = int(bool(stayed and freq_ok and margin >= 0))

    # lag error over the whole run, for the plot and the step
    err_all = lag_all - final
    with open(os.path.join(c.dir, "lock.csv"), "w") as f:
        f.write("time_ns,lag_err_ps,vctrl_v\n")
        vc = np.interp(t_all, t, raw["v(xcore.vctrl)"])
        for a, b, v in zip(t_all, err_all, vc):
            if a > T_REL:
                f.write(f"{a * 1e9:.4f},{b * 1e12:.3f},{v:.5f}\n")

    print(f"band = {band}")
    print(f"fheld_ghz = {f_held / 1e9:.5f}")
    print(f"vctrl_preset_v = {v_lock:.4f}")
    print(f"start_error_deg = {sign * PHASE_ERR_DEG:.1f}")
    print(f"fvco_ghz = {f_fb * N / 1e9:.5f}")
    print(f"lock_phase_deg = {phase_deg:.2f}")
    print(f"lock_phase_ps = {final * 1e12:.2f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"settle_ns = {settle_ns:.1f}" if np.isfinite(settle_ns) else "# settle_ns: the lag never settled")
    print(f"stress_margin_v = {margin:.4f}")
    print(f"# worst stress: {worst}")
    print(f"clkout_duty_min_pct = {ck['duty_min']:.2f}")
    print(f"clkout_duty_max_pct = {ck['duty_max']:.2f}")
    print(f"clkout_vlow_max_v = {ck['vlow_max']:.4f}")
    print(f"clkout_vhigh_min_v = {ck['vhigh_min']:.4f}")
    print(f"clkout_vlow_pct = {ck['vlow_max'] / c.vdd * 100:.2f}")
    print(f"clkout_vhigh_pct = {ck['vhigh_min'] / c.vdd * 100:.2f}")
    print(f"clkout_missing = {abs(ck['missing']) + ck['bad_cycles']}")
    print(f"power_vcc_mw = {p_vcc:.3f}")
    print(f"power_vdd_mw = {p_vdd:.3f}")
    print(f"power_mw = {p_vcc + p_vdd:.3f}")
    print(f"# checks: stayed {stayed}, feedback at fref {freq_ok}, clk_out clean {clk_ok}, stress {margin >= 0}")
    print(f"locked = {locked}", flush=True)

    rp = ref_edges(raw, c.vdd)
    t0 = rp[rp > t_step][0]
    step_err = model_error(c, p_model, t_all, err_all, t0)
    if step_err is not None:
        print(f"# model comparison over {T_RESP * 1e9:.0f} ns from the first moved reference edge")
        print(f"model_error_pct = {step_err:.2f}")
    say(f"cpu_min = {cpu_min():.1f}")


def stage_model(c):
    sys.path.insert(0, ROOT)
    from model import loop as model_loop, params as model_params
    # measure the blocks at the corner, each reference's band and lock point
    p = model_params.measure(c.dir, references=model_params.REFERENCES_HZ)
    p["generated_by"] = (f"benches/loop.py model at {c.name} (signoff sim signoff/grelock.toml model --corner {c.name}); "
                         "tests/cases/plant_typ.json is the typ corner's, copied by make plant")
    plant = os.path.join(c.dir, "params.json")
    model_params.save(p, plant)
    say(f"I {p['i_up_a'] * 1e3:.4f} / {p['i_dn_a'] * 1e3:.4f} mA, R1 {p['r1_ohm']:.0f}, C1 {p['c1_f'] * 1e12:.2f}p, "
        f"C2 {p['c2_f'] * 1e12:.3f}p, R3 {p['r3_ohm']:.0f}, C3 {p['c3_f'] * 1e12:.3f}p, vmid {p['vmid_v']:.3f} V")
    print(f"band_step_err_pct = {p['band_step_err_pct']:.4f}")

    # run the model at each reference
    for fref in model_params.REFERENCES_HZ:
        q = model_params.at_reference(p, fref)
        say(f"reference {fref / 1e6:.2f} MHz: band {q['lock_band']}, vctrl at lock {q['vctrl_lock_v']:.3f} V, "
            f"Kvco {q['kvco_hz_per_v'] / 1e6:.1f} MHz/V; relock over the release spread, both offset signs")
        figures = {
            "bw_mhz": model_loop.bandwidth_hz(q) / 1e6,
            "peaking_db": model_loop.peaking_db(q),
            "pm_deg": model_loop.phase_margin_deg(q),
            "relock_ns": model_loop.relock_ns(q),
        }
        for k, v in figures.items():
            if not np.isfinite(v):
                raise spicelib.SimError(f"{k} at {fref / 1e6:.2f} MHz is not a number")
        tag = f"{fref / 1e6:.2f}".replace(".", "p").rstrip("0").rstrip("p")
        print(f"band_{tag} = {q['lock_band']}")
        print(f"kvco_mhz_per_v_{tag} = {q['kvco_hz_per_v'] / 1e6:.3f}")
        print(f"vctrl_lock_v_{tag} = {q['vctrl_lock_v']:.4f}")
        for k, v in figures.items():
            print(f"{k} = {v:.3f}", flush=True)
    say(f"model parameters and figures: {cpu_min():.1f} CPU minutes so far")

    # run the logic against the model from cold
    logic = os.path.join(ROOT, "tests", "logic", "run.py")
    if not os.path.exists(logic):
        print("# coldstart_us: the logic's cold-start run (tests/logic/run.py) is not built yet")
        return
    out = subprocess.run([sys.executable, logic, "--scenario", "coldstart", "--params", plant],
                         cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(c.dir, "coldstart.log"), "w") as f:
        f.write(out.stdout + out.stderr)
    m = re.search(r"^coldstart_us = (\S+)", out.stdout, re.M)
    if out.returncode != 0 or not m:
        raise spicelib.SimError(f"the logic's cold-start run failed (exit {out.returncode}); coldstart.log")
    print(f"coldstart_us = {float(m.group(1)):.3f}")


def main():
    stage = sys.argv[1] if len(sys.argv) > 1 else "loop"
    c = Corner()
    try:
        if stage == "loop":
            stage_loop(c)
        elif stage == "model":
            stage_model(c)
        else:
            sys.exit(f"loop bench: unknown stage {stage}")
    except spicelib.SimError as e:
        sys.exit(f"loop bench: {e}")


if __name__ == "__main__":
    main()
