"""grelock loop bench: the settling run, the transistor pair, and the whole-transistor lock run"""
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lockcheck  # noqa: E402
import spicelib  # noqa: E402
from model import params  # noqa: E402

N = 16                       # feedback division
FREFS = {"typ": 306.25e6, "slow": 312.5e6, "slow_cold": 312.5e6, "fast": 300e6}   # the hardest reference a corner
LOCK_DEG = 90.0              # the XOR's lock point: the feedback lags ref_p by a quarter cycle
STEP_DEG = 10.0              # reference phase step after lock (an advance: the lag grows)
TOL = 5e-12                  # 5 ps
T_STAY = 100e-9              # the lag must stay within TOL for this long
T_FINAL = 30e-9              # the final phase: the mean lag over this window after the stay window
T_RESP = 100e-9              # longest response to the step that is recorded
RESP_SHARE = 0.1             # the response ends where both errors stay within this share of the step
EDGE_K = 9.0                 # sharpness of the reference's tanh(sin) square: 20-80% edges of about 80 ps
R_REF = 200.0                # the reference's CMOS driver, output resistance
R_LOGIC = 1000.0             # a logic output driving a request or code pin
T_LOGIC_EDGE = 50e-12        # its 20-80% edge
C_CLKOUT = 50e-15            # the SoC's load on clk_out
C_LOGIC = 10e-15             # a logic input on clk_ref, ref_q1, fb_q0, fb_q1
C_VWIN = 10.5e-15            # vwin's two hv gates on vctrl (vwin bench)
C_CFB = 17e-15               # the feedback converter's input on fb_p and fb_n (c2c_fb bench)

# transistor decks: gear; abstol and vntol above the defaults carry the HBT divider through every corner (design review DR-10)
OPTIONS = ".options method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5"
STEP = 4e-12                 # the transistor decks' step
T_REL = 20e-9                # detector on: the tank, the varactor feed and the dividers have run 20 ns
T_SHIFT = (10e-9, 17e-9)     # the reference's phase is moved over this span, after the dividers have started
T_BAND, T_BAND_MEAS = 16e-9, 8e-9   # a transistor band run and its measured tail (held vctrl from the start)
DV_KVCO = 0.3                # the second band run's vctrl offset
PAIR_DEG = 5.0               # the transistor pair's start, either side of the lock point
PAIR_CYCLES = 10             # reference cycles of each pair run after the release

# settling run and its bench models
FIT_STEP = 2e-12             # the band fit: trap at 100 steps a cycle, checked against 1 ps
FIT_CHECK = 5e-4             # the band fit and its half-step run agree within 0.05%
FIT_GRID = [0.5, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45, 1.6, 1.7, 1.9]
T_FIT, T_FIT_MEAS = 8e-9, 3e-9    # a held level of the band fit and its measured tail
SETTLE_STEP = 10e-12         # the settling run's step (behavioural oscillator, as the spur bench)
T_EN = 4e-9                  # the settling run's detector enable
T_RELOCK = 400e-9            # the specification's relock time
T_LOCK = T_RELOCK + T_STAY   # settle within the relock time from the start, then stay 100 ns
START_DEG = 45.0             # the settling run's least start error
START_MARGIN_DEG = 1.5       # its aim beyond START_DEG: the lock estimate reads within a degree of the final phase
T_PRESETTLE = 120e-9         # the settling deck's pre-run from quadrature, which gives the lock estimate
CHAIN_RUN = 20e-9            # the divider chain's fit run
CHAIN_MEAS = 8e-9            # its measured tail

FB_LOAD_R = 2500.0 / 0.4     # the last divider's load resistors (div2_cml, s = 0.4)
DRIVE_CM, DRIVE_AMP = 1.6, 0.2     # the chain's drive in its fit run, as the div_range bench drives it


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
        if self.name not in FREFS:
            sys.exit(f"loop bench: no reference frequency for corner {self.name}")
        self.fref = FREFS[self.name]


crossings = spicelib.crossings
CORE = os.path.join(ROOT, "blocks", "grelock_core.spice")


def cpu_min():
    """CPU minutes of this script and its ngspice runs so far."""
    r = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(x.ru_utime + x.ru_stime for x in r) / 60


def say(text):
    print(f"# {text}", flush=True)


COST = []                    # (run, CPU minutes) of each ngspice run
SLOTS = threading.BoundedSemaphore(3)   # at most three ngspice runs at once


def run_deck(c, name, lines, progress=None, every=10e-9):
    """Write and run one of this bench's decks in the run folder."""
    path = os.path.join(c.dir, f"{name}.sp")
    if progress is not None:
        lines = spicelib.with_progress(lines, every)
    with open(path, "w") as f:
        f.write("\n".join(lines + [".endc", ".end"]) + "\n")
    usage = {}
    with SLOTS:
        log = spicelib.run_ngspice(path, c.dir, progress=progress, usage=usage)
    COST.append((name, usage["cpu_s"] / 60))
    return log


def raw_of(c, name):
    return spicelib.read_raw(os.path.join(c.dir, f"{name}.raw"))


def head(c, title):
    return [f"* grelock loop bench, {title}, corner {c.name}", f".include {c.header}", f".include {c.netlist}",
            f"vvcc vcc 0 {c.vcc}", f"vvdd vdd 0 {c.vdd}"]


def logic_pin(c, name, node, level, t_edge=None):
    """A logic output on a pin: a CMOS edge of T_LOGIC_EDGE behind R_LOGIC; level is the start level, 0 or 1,
    and the pin toggles at t_edge."""
    src = f"{name}_drv"
    if t_edge is None:
        return [f"v{name} {src} 0 {c.vdd if level else 0}", f"r{name} {src} {node} {R_LOGIC}"]
    tau = T_LOGIC_EDGE / 1.386
    sign = -1 if level else 1
    return [f"b{name} {src} 0 v = {c.vdd / 2}*(1+{sign}*tanh((time-{t_edge:.4e})/{tau:.3e}))",
            f"r{name} {src} {node} {R_LOGIC}"]


def reference(c, node, shift=0.0, t_step=None, t_shift=T_SHIFT, delay=0.0):
    """The reference: a CMOS square of 50% duty and about 80 ps edges behind R_REF, rising at delay and each
    period after; its phase moves by shift (radians, an advance) smoothly over t_shift, and by STEP_DEG from
    t_step on. A smooth source, with no breakpoints: at the fast corner a breakpoint stopped the loop deck."""
    a, b = t_shift
    u = f"((time-{a:.4e})/{b - a:.4e})"
    move = f"((time<{a:.4e}) ? 0 : ((time>{b:.4e}) ? 1 : {u}*{u}*(3-2*{u})))"
    step = math.radians(STEP_DEG) if t_step is not None else 0.0
    ts = t_step if t_step is not None else 1.0
    w = 2 * math.pi * c.fref
    phase = (f"{w:.8e}*(time-{delay:.6e})+{shift:.6f}*{move}"
             f"+{step:.6f}*0.5*(1+tanh((time-{ts:.6e})/20e-12))")
    return [f"bref ref_drv 0 v = {c.vdd / 2}*(1+tanh({EDGE_K}*sin({phase})))", f"rref ref_drv {node} {R_REF}"]


def place_step(c, t_after, ref_delay):
    """The step's time: three quarters into the first reference cycle after t_after, with ref_in low."""
    tref = 1 / c.fref
    k = math.ceil((t_after - ref_delay) / tref)
    return ref_delay + k * tref + 0.75 * tref


def lag_series(t_ref, t_fb):
    """Lag of each feedback rise behind the latest reference rise before it, in seconds."""
    k = np.searchsorted(t_ref, t_fb) - 1
    ok = k >= 0
    return t_fb[ok], t_fb[ok] - t_ref[k[ok]]


def rises(raw, p, n=None, level=0.0):
    v = raw[p] - (raw[n] if n else 0.0)
    return crossings(raw["time"], v, level)


# ---------------------------------------------------------------------------------------------------------------
# Oscillator band runs

def vco_lines(c, band, vctrl_source):
    return [f"ven en 0 {c.vdd}"] + [f"vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}" for k in range(4)] + [
        vctrl_source,
        "xvco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd 0 vco",
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        "ikick 0 out_p pwl(0 0 20p 1m 80p 1m 100p 0)"]


def section_pwl(levels, first, each):
    pts, t = [(0.0, levels[0]), (first, levels[0])], first
    for v in levels[1:]:
        pts += [(t + 0.2e-9, v), (t + each, v)]
        t += each
    return " ".join(f"{a:.4e} {b}" for a, b in pts), t


def band_sections(c, band, levels, first, each, meas, step, options, name):
    """The oscillator alone on one band over flat vctrl sections: the mean frequency over the last meas of each."""
    pwl, tstop = section_pwl(levels, first, each)
    run_deck(c, name, head(c, "band run") + vco_lines(c, band, f"vct vctrl 0 pwl({pwl})") + [
        options, ".control", f"tran {step:.3e} {tstop:.4e} 0 {step:.3e}", f"write {name}.raw time v(out_p) v(out_n)"])
    edges = rises(raw_of(c, name), "v(out_p)", "v(out_n)")
    return params.section_freqs(edges, band, levels, first, each, meas)


# ---------------------------------------------------------------------------------------------------------------
# The transistor decks: every analog block of grelock_core, the extracted pd

TOP = ("xcore ref_in en fb_en pd_en hold fb_rst b0 b1 b2 b3 clk_out clk_ref ref_q1 fb_q0 fb_q1 ref_ok vwin_lo vwin_hi "
       "vcc vdd 0 grelock_core")
CORE_LOADS = [f"cload_out clk_out 0 {C_CLKOUT}"] + [
    f"cload_{n} {n} 0 {C_LOGIC}" for n in ("clk_ref", "ref_q1", "fb_q0", "fb_q1", "ref_ok", "vwin_lo", "vwin_hi")]
CORE_SAVE = ("time v(xcore.ref_p) v(xcore.fb_p) v(xcore.fb_n) v(xcore.vctrl) v(xcore.xlpf.c1t) v(xcore.out_p) "
             "v(xcore.out_n) v(clk_out) v(xcore.pd_en_q) v(xcore.hold_q) i(vvcc) i(vvdd)")


def core_deck(c, name, band, v_lock, tstop, shift=0.0, t_pd_en=None, t_step=None, stress=None, nodesets=()):
    """grelock_core whole: the codes and requests from logic pins, fb_rst and hold released from the start, pd_en
    requested at t_pd_en (never when None) and retimed by the core; C1 and vctrl preset at v_lock."""
    lines = head(c, name) + [f".include {CORE}"] + reference(c, "ref_in", shift, t_step)
    lines += logic_pin(c, "en", "en", 1) + logic_pin(c, "fben", "fb_en", 1)
    lines += sum((logic_pin(c, f"b{k}", f"b{k}", (band >> k) & 1) for k in range(4)), [])
    lines += logic_pin(c, "pden", "pd_en", 0, t_pd_en) + logic_pin(c, "hold", "hold", 0)
    lines += logic_pin(c, "fbrst", "fb_rst", 0)
    lines += [TOP] + CORE_LOADS + [
        # preset C1 and vctrl at the lock voltage, the retimed requests released, the div4s' dynamic nodes low
        f".ic v(xcore.xlpf.c1t)={v_lock:.4f} v(xcore.icp)={v_lock:.4f} v(xcore.vctrl)={v_lock:.4f}",
        ".ic v(xcore.hold_q)=0 v(xcore.fb_rst_q)=0 v(xcore.pd_en_q)=0",
        ".ic v(xcore.xdref.a)=0 v(xcore.xdref.b)=0 v(xcore.xdfb.a)=0 v(xcore.xdfb.b)=0",
        # start the receiver at its low state, as the release bench does
        f".nodeset v(xcore.xrefrx.x)={c.vdd} v(xcore.xrefrx.y)={c.vdd} v(xcore.xrefrx.ya)=0 "
        f"v(xcore.xrefrx.yb)={c.vdd} v(xcore.ref_p)=0 v(xcore.ref_e)=0",
        # start-up kick into one side of the tank (a bench source)
        "ikick 0 xcore.xvco.tp pulse(0 1m 10p 10p 10p 60p 1)",
        *nodesets,
        # raise gmin at fast only: there the operating point failed every stepping without it, and at typ the raised
        # gmin made it fail (timestep too small in xpd.xqr)
        ".options gmin=1e-11" if c.name == "fast" else "* gmin at its default",
        OPTIONS,
        ".control",
        f"tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e}",
    ]
    if stress is not None:
        lines += spicelib.stress_control(stress)
    lines += [f"write {name}.raw {CORE_SAVE}", "rusage time totiter traniter tranpoints accept rejected"]
    return lines


def pd_nodesets(c, v_lock):
    """The extracted detector's operating point alone, as it starts in the core decks (en low, ref_p low, fed by
    the last divider, icp at v_lock), as .nodeset lines for the core decks."""
    name = "pd_op"
    run_deck(c, name, head(c, "the detector's operating point") + [
        "xd4 vdd vdd 0 fb_n fb_p vdd 0 div2_cml s=0.4",
        "vrp ref_p 0 0", f"vrn ref_n 0 {c.vdd}", "ven en 0 0", f"vicp icp 0 {v_lock:.4f}",
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        ".options gmin=1e-11" if c.name == "fast" else "* gmin at its default",
        OPTIONS, ".control", "op", f"print all > {name}.txt"])
    text = open(os.path.join(c.dir, f"{name}.txt")).read()
    nodes = re.findall(r"^xpd\.([^.\s]+) = (\S+)$", text, re.M)
    if len(nodes) < 50:
        raise spicelib.SimError(f"the detector's operating point gave {len(nodes)} nodes (see {name}.sp.log)")
    sets = [f"v(xcore.xpd.{n})={float(v):.4f}" for n, v in nodes]
    return [".nodeset " + " ".join(sets[k:k + 8]) for k in range(0, len(sets), 8)]


def core_run(c, name, band, v_lock, tstop, **kw):
    log = run_deck(c, name, core_deck(c, name, band, v_lock, tstop, **kw), progress=f"{name} run")
    return raw_of(c, name), log


def core_prerun(c, band, v_lock, tstop):
    """The pre-run as it is, and where the core's operating point fails, once more with the detector's own operating
    point as .nodeset (at typ every stepping failed in the detector's master loop without it, and at fast with it);
    the runs after it take the same nodesets, so that their decks are the pre-run's."""
    try:
        pre, _ = core_run(c, "prerun", band, v_lock, tstop, t_pd_en=T_REL)
        return pre, ()
    except spicelib.SimError as e:
        if "operating point could not be simulated" not in str(e):
            raise
    say("pre-run: the operating point failed; again with the detector's operating point as .nodeset")
    nodesets = pd_nodesets(c, v_lock)
    pre, _ = core_run(c, "prerun_nodeset", band, v_lock, tstop, t_pd_en=T_REL, nodesets=nodesets)
    return pre, nodesets


def core_stress(c):
    text = open(c.netlist).read() + open(CORE).read()
    return spicelib.stress_checks(spicelib.kit_devices(text, [TOP]))


def gear_band_run(c, band, vctrl, name):
    run_deck(c, name, head(c, "band run") + vco_lines(c, band, f"vct vctrl 0 {vctrl:.4f}") + [
        OPTIONS, ".control", f"tran {STEP:.3e} {T_BAND:.4e} 0 {STEP:.3e}", f"write {name}.raw time v(out_p) v(out_n)"])
    e = rises(raw_of(c, name), "v(out_p)", "v(out_n)")
    e = e[e > T_BAND - T_BAND_MEAS]
    if len(e) < 20:
        raise spicelib.SimError(f"band {band}: the oscillator did not run at vctrl {vctrl:.3f} V")
    return (len(e) - 1) / (e[-1] - e[0])


def transistor_preset(c):
    """The band search and the lock voltage from the transistor oscillator's own runs in the deck's method and
    step: the searched band at vmid, then two secant steps towards N fref."""
    vmid = 0.48 * c.vcc
    band, runs = params.band_search(N * c.fref, lambda b: gear_band_run(c, b, vmid, f"gband{b}"), say)
    target = N * c.fref
    points = [(vmid, runs[band])]
    v2 = vmid + (DV_KVCO if runs[band] < target else -DV_KVCO)
    points.append((v2, gear_band_run(c, band, v2, f"gband{band}_b")))
    for k in range(2):
        (va, fa), (vb, fb) = points[-2], points[-1]
        kvco = (fb - fa) / (vb - va)
        v_next = float(np.clip(vb + (target - fb) / kvco, 0.3, 2.2))
        points.append((v_next, gear_band_run(c, band, v_next, f"gband{band}_{'cd'[k]}")))
    v_lock, f_lock = points[-1]
    v_lock = float(np.clip(v_lock + (target - f_lock) / kvco, 0.3, 2.2))
    kvco = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    say(f"transistor preset: band {band}, vctrl {v_lock:.4f} V ({f_lock / 1e9:.5f} GHz at {points[-1][0]:.4f} V, "
        f"Kvco {kvco / 1e6:.0f} MHz/V, gear {STEP * 1e12:.0f} ps)")
    return band, v_lock, kvco, points


def place_reference(c, pre, want_s):
    """The reference's shift (radians) that puts the last feedback rise before T_REL want_s behind ref_p."""
    tref = 1 / c.fref
    fe = rises(pre, "v(xcore.fb_p)", "v(xcore.fb_n)")
    fe = fe[(fe > T_REL - 2 * tref) & (fe < T_REL)]
    if len(fe) < 1:
        raise spicelib.SimError("no feedback rise in the pre-run's last two reference cycles")
    tf = fe[-1]
    rp = rises(pre, "v(xcore.ref_p)", level=c.vdd / 2)
    rp = rp[rp < tf]
    if not len(rp):
        raise spicelib.SimError("no reference rise in the pre-run")
    lag_pre = tf - rp[-1]
    dt = (want_s - lag_pre + tref / 2) % tref - tref / 2
    return 2 * math.pi * c.fref * dt


def clkout_check(t, v_clk, t_osc, vdd, t0, t1):
    """clk_out over [t0, t1]: duty of each cycle, levels, and cycles missed against the oscillator."""
    up = crossings(t, v_clk, vdd / 2, True)
    dn = crossings(t, v_clk, vdd / 2, False)
    up = up[(up >= t0) & (up <= t1)]
    duties, lows, highs = [], [], []
    for a, b in zip(up[:-1], up[1:]):
        d = dn[(dn > a) & (dn < b)]
        if len(d) != 1:
            duties.append(np.nan)
            continue
        duties.append((d[0] - a) / (b - a) * 100)
        seg = (t >= a) & (t <= b)
        lows.append(v_clk[seg].min())
        highs.append(v_clk[seg].max())
    n_osc = np.count_nonzero((t_osc >= up[0]) & (t_osc < up[-1])) if len(up) > 1 else 0
    duties = np.array(duties)
    finite = np.any(np.isfinite(duties))
    return {
        "duty_min": float(np.nanmin(duties)) if finite else np.nan,
        "duty_max": float(np.nanmax(duties)) if finite else np.nan,
        "bad_cycles": int(np.count_nonzero(~np.isfinite(duties))),
        "vlow_max": float(max(lows)) if lows else np.nan,
        "vhigh_min": float(min(highs)) if highs else np.nan,
        "missing": int(n_osc - (len(up) - 1)),
        "cycles": len(up) - 1,
    }


def print_clkout(c, ck):
    print(f"clkout_duty_min_pct = {ck['duty_min']:.2f}")
    print(f"clkout_duty_max_pct = {ck['duty_max']:.2f}")
    print(f"clkout_vlow_max_v = {ck['vlow_max']:.4f}")
    print(f"clkout_vhigh_min_v = {ck['vhigh_min']:.4f}")
    print(f"clkout_vlow_pct = {ck['vlow_max'] / c.vdd * 100:.2f}")
    print(f"clkout_vhigh_pct = {ck['vhigh_min'] / c.vdd * 100:.2f}")
    print(f"clkout_missing = {abs(ck['missing']) + ck['bad_cycles']}")


def power(c, raw, t0, t1):
    t = raw["time"]
    win = (t >= t0) & (t <= t1)
    p_vcc = float(-np.trapezoid(raw["i(vvcc)"][win], t[win]) / (t1 - t0) * c.vcc * 1e3)
    p_vdd = float(-np.trapezoid(raw["i(vvdd)"][win], t[win]) / (t1 - t0) * c.vdd * 1e3)
    return p_vcc, p_vdd


# ---------------------------------------------------------------------------------------------------------------
# The model at the bench's own operating point

def model_parameters(c, band, v_grid, f_curve, v_lock, c_vctrl_extra):
    """The loop model's parameters from the filter's and the current stage's runs at the corner, with the bench's
    band, band curve and lock voltage (not the model bench's own choice)."""
    workdir = os.path.join(c.dir, "model")
    os.makedirs(workdir, exist_ok=True)
    pc = params.Corner(workdir)
    with SLOTS:
        lpf, vmid = params.measure_filter(pc)
    with SLOTS:
        v, up, dn, c_pd = params.measure_pd(pc)
    with SLOTS:
        c_vco = vco_capacitance(pc, band, v_lock)
    curves = [[float("nan")] * len(v_grid) for _ in range(16)]
    curves[band] = [float(f) for f in f_curve]
    p = {"corner": c.name, "fref_hz": c.fref, "n": N, "window_v": params.WINDOW_V, "vmid_v": vmid,
         "lpf": lpf, "lock_band": band, "band_vctrl_v": list(v_grid), "band_f_hz": curves, "vctrl_lock_v": v_lock,
         "i_up_a": float(np.interp(v_lock, v, up)), "i_dn_a": float(np.interp(v_lock, v, dn)),
         "icp_max_v": params.compliance(v, up, v_lock, +1), "icp_min_v": params.compliance(v, dn, v_lock, -1),
         "c_pd_f": c_pd, "c_vco_f": c_vco, "r1_ohm": lpf["r1_ohm"], "c1_f": lpf["c1_f"], "r3_ohm": lpf["r3_ohm"],
         "c2_f": lpf["c2_f"] + c_pd + params.route_capacitance("icp"),
         "c3_f": lpf["c3_f"] + c_vco + params.route_capacitance("vctrl") + c_vctrl_extra}
    k = np.searchsorted(v_grid, v_lock)
    k = int(np.clip(k, 1, len(v_grid) - 1))
    p["kvco_hz_per_v"] = float((f_curve[k] - f_curve[k - 1]) / (v_grid[k] - v_grid[k - 1]))
    return p


def vco_capacitance(pc, band, v_lock):
    return params.port_capacitance(pc, "vco_cap", [f"ven en 0 {pc.vdd}"] + [
        f"vb{k} b{k} 0 {pc.vdd if (band >> k) & 1 else 0}" for k in range(4)] + [
        f"vct vctrl 0 dc {v_lock:.4f} ac 1", params.VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f"], "vct")


def model_step(p, v_lock, step_deg, t_rel, settle_s=600e-9):
    """The model's lag error after a reference step, from lock at v_lock, at t_rel after its first moved
    reference rise."""
    from model import loop
    fref = p["fref_hz"]
    sim = loop.LoopSim(p, fref)
    sim.set(band=p["lock_band"])
    sim.holdover(v_lock)
    sim.set(pd_en=True, fb_rst=False)
    sim.advance(settle_s)
    before = np.array(sim.edges_t) > sim.t_s - T_FINAL
    final = float(np.mean(np.array(sim.edges_lag)[before]))
    k = len(sim.edges_t)
    sim.step_reference(step_deg)
    t_first = sim.t_s + (math.floor(sim.theta_ref) + 1 - sim.theta_ref) / fref
    sim.advance(float(np.max(t_rel)) + (t_first - sim.t_s) + 2 / fref)
    te = np.array(sim.edges_t[k:]) - t_first
    err = np.array(sim.edges_lag[k:]) - final
    return np.interp(t_rel, te, err)


def model_error(c, p, v_lock, t_fb, err, t0, name):
    """RMS difference between the bench's and the model's lag error after the step, as a share of the step, over
    the response's length, both timed from the first moved reference rise at the detector."""
    step_s = STEP_DEG / 360 / c.fref
    after = (t_fb > t0) & (t_fb <= t0 + T_RESP)
    t = t_fb[after] - t0
    e = err[after]
    m = model_step(p, v_lock, STEP_DEG, t)
    outside = np.nonzero((np.abs(e) > RESP_SHARE * step_s) | (np.abs(m) > RESP_SHARE * step_s))[0]
    t_end = (t[outside[-1]] if len(outside) else t[0]) + 1 / c.fref
    win = t <= t_end
    with open(os.path.join(c.dir, f"step_{name}.csv"), "w") as f:
        f.write("t_ns,bench_ps,model_ps\n")
        for a, b, x in zip(t, e, m):
            f.write(f"{a * 1e9:.4f},{b * 1e12:.3f},{x * 1e12:.3f}\n")
    return float(np.sqrt(np.mean((e[win] - m[win]) ** 2)) / step_s * 100), t_end


# ---------------------------------------------------------------------------------------------------------------
# The settling run: refrx, pd and lpf on transistors; the oscillator and divider chain bench models

def trap_options():
    return ".options method=trap rshunt=1e12"


def level_run(c, band, vctrl, step, name):
    """The oscillator alone on one band at a held vctrl (settled from the operating point): its frequency over
    the last T_FIT_MEAS of T_FIT, trap."""
    return band_sections(c, band, [vctrl], T_FIT, T_FIT, T_FIT_MEAS, step, ".options method=trap rshunt=1e12",
                         name)[0]


def settle_band_fit(c):
    """The band search and the band's curve in trap at FIT_STEP, each level held from the operating point, and
    the level nearest the lock voltage again at half the step."""
    vmid = 0.48 * c.vcc
    band, _ = params.band_search(N * c.fref, lambda b: level_run(c, b, vmid, FIT_STEP, f"tband{b}"), say)
    f_curve = np.array([level_run(c, band, v, FIT_STEP, f"tcurve{band}_{k}") for k, v in enumerate(FIT_GRID)])
    target = N * c.fref
    if not f_curve[0] < target < f_curve[-1] or np.any(np.diff(f_curve) <= 0):
        raise spicelib.SimError(f"band {band}'s fitted curve {f_curve[0] / 1e9:.4f}-{f_curve[-1] / 1e9:.4f} GHz does "
                                f"not rise through {target / 1e9:.4f} GHz")
    v_lock = float(np.interp(target, f_curve, FIT_GRID))
    k = int(np.argmin(np.abs(np.array(FIT_GRID) - v_lock)))
    half = level_run(c, band, FIT_GRID[k], FIT_STEP / 2, f"tcheck{band}")
    diff = (f_curve[k] - half) / half
    print(f"# band fit: trap {FIT_STEP * 1e12:.0f} ps reads band {band} at {FIT_GRID[k]} V {f_curve[k] / 1e9:.5f} GHz, "
          f"{FIT_STEP * 0.5e12:.0f} ps {half / 1e9:.5f} GHz")
    print(f"fit_step_error_pct_settle = {diff * 100:.4f}", flush=True)
    if abs(diff) > FIT_CHECK:
        raise spicelib.SimError(f"the band fit moves {diff * 100:.3f}% at half its step (limit {FIT_CHECK * 100}%)")
    return band, f_curve, v_lock


def edge_time(t, v, lo, hi, rising=True):
    """Mean time from crossing lo to crossing hi (rising) over every whole edge in the record."""
    a = crossings(t, v, lo, rising)
    b = crossings(t, v, hi, rising)
    k = np.searchsorted(b, a)
    ok = k < len(b)
    d = b[k[ok]] - a[ok]
    return float(np.mean(d)) if len(d) else float("nan")


def chain_fit(c):
    """The divider chain driven as the div_range bench drives it, at N fref, loaded by the detector, its wires
    and the feedback converter: the feedback's swing, common mode, edges and delay."""
    f_in = N * c.fref
    lines = head(c, "divider chain fit") + [
        f"vip in_p 0 sin({DRIVE_CM} {DRIVE_AMP} {f_in:.6e})",
        f"vin in_n 0 sin({DRIVE_CM} {-DRIVE_AMP} {f_in:.6e})",
        "vrst rst 0 0",
        "xd1 in_p in_n rst d1_p d1_n vcc 0 div2_hbt",
        "xd2 d1_p d1_n rst d2_p d2_n vdd 0 div2_cml s=1",
        "xd3 d2_p d2_n rst d3_p d3_n vdd 0 div2_cml s=0.5",
        "xd4 d3_p d3_n rst fb_n fb_p vdd 0 div2_cml s=0.4",
        "cw_d1_p d1_p 0 8f", "cw_d1_n d1_n 0 8f", "cw_d2_p d2_p 0 4f", "cw_d2_n d2_n 0 4f",
        "cw_d3_p d3_p 0 4f", "cw_d3_n d3_n 0 4f"] + feedback_loads() + [
        # the detector as the feedback's load, its reference inputs and output held
        f"vrp ref_p 0 {c.vdd}", "vrn ref_n 0 0", f"ven en 0 {c.vdd}", "vicp icp 0 1.2",
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        "ik1 0 d1_p pulse(0 20u 0.5n 10p 10p 50p 1)",
        "ik2 0 d2_p pulse(0 20u 0.5n 10p 10p 50p 1)",
        "ik3 0 d3_p pulse(0 20u 0.5n 10p 10p 50p 1)",
        OPTIONS,
        ".control",
        f"tran {STEP:.3e} {CHAIN_RUN:.4e} 0 {STEP:.3e}",
        "write chain.raw time v(in_p) v(in_n) v(d1_p) v(d1_n) v(d2_p) v(d2_n) v(d3_p) v(d3_n) v(fb_p) v(fb_n)"]
    run_deck(c, "chain", lines)
    raw = raw_of(c, "chain")
    t = raw["time"]
    keep = t > CHAIN_RUN - CHAIN_MEAS
    fb = raw["v(fb_p)"]
    hi, lo = float(fb[keep].max()), float(fb[keep].min())
    amp, cm = (hi - lo) / 2, (hi + lo) / 2
    tk = t[keep]
    edge = edge_time(tk, fb[keep], lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo))
    tail = edge_time(tk, fb[keep], lo + 0.8 * (hi - lo), lo + 0.95 * (hi - lo))
    # add up each stage's delay: the input edge that toggles it to the output's next crossing
    delay = 0.0
    stages = [("v(in_p)", "v(in_n)"), ("v(d1_p)", "v(d1_n)"), ("v(d2_p)", "v(d2_n)"), ("v(d3_p)", "v(d3_n)"),
              ("v(fb_n)", "v(fb_p)")]
    for (ip, inn), (op, on) in zip(stages[:-1], stages[1:]):
        out = raw[op] - raw[on]
        o = np.sort(np.r_[crossings(t, out, 0.0, True), crossings(t, out, 0.0, False)])
        found = []
        for rising in (True, False):
            a = crossings(t, raw[ip] - raw[inn], 0.0, rising)
            a = a[a > CHAIN_RUN - CHAIN_MEAS]
            k = np.searchsorted(o, a)
            ok = k < len(o)
            if np.any(ok):
                found.append(float(np.mean(o[k[ok]] - a[ok])))
        if not found:
            raise spicelib.SimError(f"the divider chain's stage after {ip} did not switch in its fit run")
        delay += min(found)
    fe = rises(raw, "v(fb_p)", "v(fb_n)")
    fe = fe[fe > CHAIN_RUN - CHAIN_MEAS]
    if len(fe) < 2 or not 0.05 < amp < 0.6 or not np.isfinite(edge) or not np.isfinite(tail):
        raise spicelib.SimError(f"the divider chain did not divide in its fit run (swing {amp:.3f} V a side)")
    ratio = f_in * (fe[-1] - fe[0]) / (len(fe) - 1)
    if abs(ratio - N) > 0.1:
        raise spicelib.SimError(f"the divider chain divides by {ratio:.2f} in its fit run")
    return {"amp": amp, "cm": cm, "edge": edge, "tau": tail / math.log(4), "delay": delay}


# the core's wires and the receiver's other loads: the reference div4, the retime clock, a logic input
RECEIVER_LOADS = ["cw_ref_p ref_p 0 20f", "cw_ref_n ref_n 0 12f", "cw_ref_e ref_e 0 12f", "cw_ref_ok ref_ok 0 20f",
                  "cl_refp ref_p 0 3f", "cl_refe ref_e 0 4f", f"cl_ok ref_ok 0 {C_LOGIC}"]


def feedback_loads():
    return ["cw_fb_p fb_p 0 12f", "cw_fb_n fb_n 0 12f", f"ccfb_p fb_p 0 {C_CFB}", f"ccfb_n fb_n 0 {C_CFB}"]


def fb_capacitance(c):
    """The feedback node's capacitance to ground at the detector: the detector, its wire and the converter."""
    pc = params.Corner(c.dir)
    with SLOTS:
        return params.port_capacitance(pc, "fb_cap", feedback_loads() + [
        f"vrp ref_p 0 {c.vdd}", "vrn ref_n 0 0", f"ven en 0 {c.vdd}", "vicp icp 0 1.2",
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        "vfp fb_p 0 dc 0.9 ac 1", "vfn fb_n 0 0.9"], "vfp")


def rc_edge(k, tau, fref, points=2000):
    """tanh(k sin) at fref after a first-order lag tau, over two settled periods: the 20-80% rise, the half
    swing, and the delay of the rising zero crossing."""
    t = np.arange(5 * points) / (points * fref)
    src = np.tanh(k * np.sin(2 * np.pi * fref * t))
    a = math.exp(-(t[1] - t[0]) / tau)
    out = np.empty_like(src)
    y = 0.0
    for i, x in enumerate(src):
        y = a * y + (1 - a) * x
        out[i] = y
    seg = t >= 3 / fref
    hi, lo = out[seg].max(), out[seg].min()
    zero = crossings(t[seg], out[seg] - (hi + lo) / 2, 0.0, True)
    delay = float(zero[0] - 3 / fref) if len(zero) else float("nan")
    return edge_time(t[seg], out[seg], lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)), (hi - lo) / 2, delay


def divider_model(c, fit, c_node):
    """The divider chain's bench model: a CML pair behind the last divider's load resistors, its internal edge
    and swing fitted so that the feedback at the detector has the fit run's edge and swing."""
    fref = c.fref
    tau = FB_LOAD_R * max(c_node, fit["tau"] / FB_LOAD_R)
    c_own = max(0.0, fit["tau"] / FB_LOAD_R - c_node)
    lo_k, hi_k = 0.5, 200.0
    if rc_edge(hi_k, tau, fref)[0] > fit["edge"]:
        k = hi_k
    else:
        for _ in range(40):
            k = math.sqrt(lo_k * hi_k)
            if rc_edge(k, tau, fref)[0] > fit["edge"]:
                lo_k = k
            else:
                hi_k = k
    edge, out_amp, delay = rc_edge(k, tau, fref)
    amp = fit["amp"] / out_amp
    return {"k": k, "amp": amp, "cm": fit["cm"], "c_own": c_own, "tau": tau, "edge": edge, "delay": delay,
            "line": max(fit["delay"] - delay, 1e-12)}


def feedback_model(c, div):
    """The divider chain's bench model (not an IP block): a CML pair behind the last stage's load resistors, whose
    rise comes th reference cycles after time zero, th reaching it through a matched ideal line of the chain's
    delay less the pair's own."""
    fb = f"{div['amp']:.5f}*tanh({div['k']:.4f}*sin({2 * math.pi:.8f}*({c.fref:.8e}*time-v(thd))))"
    return ["* bench model of the divider chain (not an IP block): its delay, then a CML pair behind its loads",
            "eth th_src 0 th 0 2", "rdl_s th_src th_line 100",
            f"tdl th_line 0 thd 0 z0=100 td={div['line']:.4e}", "rdl_t thd 0 100",
            f"bfbp fbi_p 0 v = {div['cm']:.4f}+{fb}",
            f"bfbn fbi_n 0 v = {div['cm']:.4f}-{fb}",
            f"rfb_p fbi_p fb_p {FB_LOAD_R:.1f}", f"rfb_n fbi_n fb_n {FB_LOAD_R:.1f}",
            f"cown_p fb_p 0 {div['c_own']:.4e}", f"cown_n fb_n 0 {div['c_own']:.4e}"] + feedback_loads()


def th_for(c, lag_s, rx, div):
    """The bench model's th (reference cycles) for a feedback rise lag_s behind ref_p at the detector."""
    return (lag_s + rx - div["delay"]) * c.fref


def detector_lines(c, t_en):
    lines = SETTLE_TOP[:1] + RECEIVER_LOADS
    lines += logic_pin(c, "pden", "pd_en", 0, t_en) + logic_pin(c, "hold", "hold", 0)
    lines += ["cw_pd_en pd_en 0 4f", "cw_hold hold 0 8f", SETTLE_TOP[1], "cw_icp icp 0 8f",
              f".nodeset v(xrefrx.x)={c.vdd} v(xrefrx.y)={c.vdd} v(xrefrx.ya)=0 v(xrefrx.yb)={c.vdd} "
              f"v(ref_p)=0 v(ref_e)=0"]
    return lines


def lock_estimate(c, band, f_curve, v_lock, c_vco, div, rx):
    """The settling deck from quadrature for T_PRESETTLE: the lag read at the detector before the enable (the
    offset of th's lag from it), and the lock phase as the mean lag over its last T_FINAL."""
    tref = 1 / c.fref
    th0 = th_for(c, LOCK_DEG / 360 * tref, rx, div)
    tstop = T_EN + T_PRESETTLE
    run_deck(c, "presettle", settle_deck(c, "presettle", FIT_GRID, f_curve, v_lock, c_vco, div, th0, None, tstop,
                                         None))
    raw = raw_of(c, "presettle")
    t_fb, lag = lag_series(rises(raw, "v(ref_p)", level=c.vdd / 2), rises(raw, "v(fb_p)", "v(fb_n)"))
    before = (t_fb > 0.5e-9) & (t_fb < T_EN)
    end = t_fb > tstop - T_FINAL
    if not np.any(before) or np.count_nonzero(end) < 4:
        raise spicelib.SimError("too few feedback rises in the settling deck's pre-run")
    offset = float(np.mean(lag[before])) * c.fref * 360 - LOCK_DEG
    lock = float(np.mean(lag[end])) * c.fref * 360
    return lock, offset


def settle_deck(c, name, v_grid, f_curve, v_lock, c_vco, div, th0, t_step, tstop, stress):
    """refrx, pd and lpf on transistors; the oscillator and the divider chain bench models."""
    df = [(f - N * c.fref) / N for f in f_curve]
    # carry the curve on past its ends with its end slopes
    lo_v, hi_v = 0.0, c.vcc
    df_lo = df[0] + (lo_v - v_grid[0]) * (df[1] - df[0]) / (v_grid[1] - v_grid[0])
    df_hi = df[-1] + (hi_v - v_grid[-1]) * (df[-1] - df[-2]) / (v_grid[-1] - v_grid[-2])
    table = [(lo_v, df_lo)] + list(zip(v_grid, df)) + [(hi_v, df_hi)]
    pwl = ", ".join(f"{v:.4f}, {d:.6e}" for v, d in table)
    lines = head(c, name) + reference(c, "ref_in", t_step=t_step) + detector_lines(c, T_EN) + [
        SETTLE_TOP[2], "cw_vctrl vctrl 0 20f", f"cl_vwin vctrl 0 {C_VWIN}",
        "* bench model of the oscillator (not an IP block): its port capacitance on vctrl, and the feedback's",
        "* lag th in reference cycles, which integrates the fitted band curve's offset from N fref",
        f"cl_vco vctrl 0 {c_vco:.4e}",
        f"bth 0 th i = -pwl(v(vctrl), {pwl})",
        "cth th 0 1"] + feedback_model(c, div) + [
        f".ic v(th)={th0:.6f} v(vctrl)={v_lock:.5f} v(icp)={v_lock:.5f} v(xlpf.c1t)={v_lock:.5f}",
        OPTIONS,
        ".control",
        f"tran {SETTLE_STEP:.3e} {tstop:.5e} 0 {SETTLE_STEP:.3e}"]
    lines += spicelib.stress_control(stress) if stress else []
    lines += [f"write {name}.raw time v(ref_p) v(fb_p) v(fb_n) v(vctrl) v(icp) v(th)",
              "rusage time totiter traniter tranpoints accept rejected"]
    return lines


def receiver_delay(c):
    """ref_in to ref_p, the mean of both edges, from a short run of the receiver with the settling run's loads."""
    tref = 1 / c.fref
    lines = head(c, "receiver delay") + reference(c, "ref_in") + [SETTLE_TOP[0]] + RECEIVER_LOADS + [
        f".nodeset v(xrefrx.x)={c.vdd} v(xrefrx.y)={c.vdd} v(xrefrx.ya)=0 v(xrefrx.yb)={c.vdd} v(ref_p)=0 v(ref_e)=0",
        ".options method=gear rshunt=1e12", ".control", f"tran 2e-12 {4 * tref:.4e} 0 2e-12",
        "write refrx.raw time v(ref_in) v(ref_p)"]
    run_deck(c, "refrx", lines)
    raw = raw_of(c, "refrx")
    t, half = raw["time"], c.vdd / 2
    delays = []
    for rising in (True, False):
        a = crossings(t, raw["v(ref_in)"], half, rising)
        b = crossings(t, raw["v(ref_p)"], half, rising)
        a = a[a > tref / 2]
        k = np.searchsorted(b, a)
        ok = k < len(b)
        delays += list(b[k[ok]] - a[ok])
    if len(delays) < 4:
        raise spicelib.SimError("the receiver gave too few edges in its delay run")
    return float(np.mean(delays))


SETTLE_TOP = ["xrefrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx",
              "xpd ref_p ref_n fb_p fb_n pd_en icp vdd vcc 0 pd",
              "xlpf icp vctrl hold vcc 0 lpf"]


def settling_run(c, lock_out=None):
    """The settling form: fit the bench models, estimate the lock phase (handed to lock_out, a Future, for the
    transistor pair), settle from 45 degrees off it, stay, then the reference step."""
    tref = 1 / c.fref
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            chain = pool.submit(chain_fit, c)
            c_fb = pool.submit(fb_capacitance, c)
            rx = pool.submit(receiver_delay, c)
            band, f_curve, v_lock = settle_band_fit(c)
            chain, c_fb, rx = chain.result(), c_fb.result(), rx.result()
        div = divider_model(c, chain, c_fb)
        with SLOTS:
            c_vco = vco_capacitance(params.Corner(c.dir), band, v_lock)
        lock_deg, th_offset = lock_estimate(c, band, f_curve, v_lock, c_vco, div, rx)
    except BaseException as e:
        if lock_out is not None:
            lock_out.set_exception(e)
        raise
    if lock_out is not None:
        lock_out.set_result(lock_deg)
    say(f"settling run's bench models: band {band}, lock at {v_lock:.4f} V, oscillator port {c_vco * 1e15:.1f} fF; "
        f"feedback {chain['amp'] * 1e3:.0f} mV a side at {chain['cm']:.3f} V, 20-80% {chain['edge'] * 1e12:.0f} ps, "
        f"tail {chain['tau'] * 1e12:.0f} ps, chain delay {chain['delay'] * 1e12:.0f} ps; detector node "
        f"{c_fb * 1e15:.1f} fF, own {div['c_own'] * 1e15:.1f} fF, bench model's delay {div['delay'] * 1e12:.0f} ps after "
        f"its line of {div['line'] * 1e12:.0f} ps; "
        f"receiver delay {rx * 1e12:.1f} ps")
    say(f"lock estimate: {lock_deg:.2f} deg after {T_PRESETTLE * 1e9:.0f} ns from quadrature (th's lag reads "
        f"{th_offset:+.2f} deg at the detector)")

    # start 45 degrees behind the estimated lock phase at the detector
    th0 = th_for(c, (lock_deg + START_DEG + START_MARGIN_DEG - th_offset) / 360 * tref, rx, div)
    t_stay_end = T_EN + T_LOCK
    t_step = place_step(c, t_stay_end + T_FINAL, 0.0)
    tstop = t_step + T_RESP + 4e-9
    stress = spicelib.stress_checks(spicelib.kit_devices(open(c.netlist).read(), SETTLE_TOP))
    say(f"settling run: 0 to {tstop * 1e9:.0f} ns, step at {t_step * 1e9:.1f} ns")
    with ThreadPoolExecutor(max_workers=1) as pool:
        p_model = pool.submit(model_parameters, c, band, FIT_GRID, f_curve, v_lock, C_VWIN)
        log = run_deck(c, "settle", settle_deck(c, "settle", FIT_GRID, f_curve, v_lock, c_vco, div, th0, t_step,
                                                tstop, stress), progress="settling run", every=50e-9)
        p_model = p_model.result()
    raw = raw_of(c, "settle")
    margin, worst = spicelib.stress_from_log(stress, log)
    t_ref = rises(raw, "v(ref_p)", level=c.vdd / 2)
    t_fb, lag = lag_series(t_ref, rises(raw, "v(fb_p)", "v(fb_n)"))
    pre = t_fb < t_step
    preset = (t_fb > 0.5e-9) & (t_fb < T_EN)
    lag_start = float(np.mean(lag[preset])) if np.any(preset) else float("nan")
    v = lockcheck.settle_verdict(t_fb[pre], lag[pre], T_EN, t_stay_end, T_STAY, T_FINAL, c.fref)
    err = lag - v["final_s"]
    t0 = t_ref[t_ref > t_step][0]
    model_pct, t_win = model_error(c, p_model, v_lock, t_fb, err, t0, "settle")
    write_lock_csv(c, "settle", t_fb, err, raw["time"], raw["v(vctrl)"], T_EN)
    return {"band": band, "v_lock": v_lock, "kvco": p_model["kvco_hz_per_v"], "verdict": v, "margin": margin,
            "worst": worst, "model_pct": model_pct, "t_win": t_win, "lag_start": lag_start,
            "lock_deg": v["final_s"] * c.fref * 360, "step_at": t_step, "lock_estimate_deg": lock_deg}


def write_lock_csv(c, name, t_fb, err, t, vctrl, t0):
    vc = np.interp(t_fb, t, vctrl)
    with open(os.path.join(c.dir, f"lag_{name}.csv"), "w") as f:
        f.write("time_ns,lag_err_ps,vctrl_v\n")
        for a, b, x in zip(t_fb, err, vc):
            if a > t0:
                f.write(f"{a * 1e9:.4f},{b * 1e12:.3f},{x:.5f}\n")


# ---------------------------------------------------------------------------------------------------------------
# The transistor pair

def pair_run_figures(c, raw):
    """Per reference cycle from the second after the release: lags, vctrl means, the counts, power, clk_out."""
    t = raw["time"]
    t_en = crossings(t, raw["v(xcore.pd_en_q)"], c.vdd / 2, True)
    if not len(t_en):
        raise spicelib.SimError("pd_en never rose through the retime")
    t_ref = rises(raw, "v(xcore.ref_p)", level=c.vdd / 2)
    after = t_ref[t_ref > t_en[0]]
    if len(after) < 4:
        raise spicelib.SimError(f"only {len(after)} reference rises after the release")
    judged = after[1:]
    t_fb_all = rises(raw, "v(xcore.fb_p)", "v(xcore.fb_n)")
    t_fb, lag = lag_series(t_ref, t_fb_all)
    lags, vmeans = lockcheck.cycles(judged, t_fb, lag, t, raw["v(xcore.vctrl)"])
    t_osc = rises(raw, "v(xcore.out_p)", "v(xcore.out_n)")
    t_clk = crossings(t, raw["v(clk_out)"], c.vdd / 2, True)
    fb_judged = t_fb_all[(t_fb_all > judged[0]) & (t_fb_all <= judged[-1])]
    counts = lockcheck.count_verdict(t_osc, t_clk, fb_judged, t_ref)
    p_vcc, p_vdd = power(c, raw, judged[0], judged[-1])
    ck = clkout_check(t, raw["v(clk_out)"], t_osc, c.vdd, judged[0], judged[-1])
    return {"lags": lags, "vctrl": vmeans, "counts": counts, "p_vcc": p_vcc, "p_vdd": p_vdd, "clk": ck,
            "t_en": float(t_en[0]), "judged": judged}


def transistor_pair(c, lock_in):
    """The transistor form: preset from the deck's own band runs, a pre-run places the reference, then two runs
    side by side from +5 and -5 degrees off the lock phase that lock_in (a Future) gives."""
    tref = 1 / c.fref
    band, v_lock, kvco, _ = transistor_preset(c)
    tstop_pre = T_REL + 0.5e-9
    say(f"pre-run: 0 to {tstop_pre * 1e9:.1f} ns, the dividers running from the start")
    # run the pair's own deck: a deck that differs in any element can settle its dividers' operating point in
    # another state, which moved the feedback by 25 degrees at slow
    pre, nodesets = core_prerun(c, band, v_lock, tstop_pre)
    fb_pre = rises(pre, "v(xcore.fb_p)", "v(xcore.fb_n)")
    stress = core_stress(c)
    tstop = T_REL + (PAIR_CYCLES + 1.5) * tref
    lock_deg = lock_in.result()

    def one(sign):
        name = "tplus" if sign > 0 else "tminus"
        shift = place_reference(c, pre, (lock_deg + sign * PAIR_DEG) / 360 * tref)
        say(f"{name} run: 0 to {tstop * 1e9:.1f} ns, start {sign * PAIR_DEG:+.0f} deg from {lock_deg:.1f}")
        raw, log = core_run(c, name, band, v_lock, tstop, shift=shift, t_pd_en=T_REL, stress=stress,
                            nodesets=nodesets)
        margin, worst = spicelib.stress_from_log(stress, log)
        fig = pair_run_figures(c, raw)
        # compare the feedback's rises with the pre-run's up to the reference's move
        fb = rises(raw, "v(xcore.fb_p)", "v(xcore.fb_n)")
        a, b = fb[fb < T_SHIFT[0]], fb_pre[fb_pre < T_SHIFT[0]]
        match = float(np.max(np.abs(a - b))) if len(a) == len(b) and len(a) else float("inf")
        fig.update(margin=margin, worst=worst, name=name, prerun_match=match)
        return fig

    with ThreadPoolExecutor(max_workers=2) as pool:
        plus, minus = pool.map(one, (1, -1))
    runs = {"plus": plus, "minus": minus}
    k = min(len(plus["lags"]), len(minus["lags"]))
    verdict = lockcheck.pair_verdict(plus["lags"][:k], plus["vctrl"][:k], minus["lags"][:k], minus["vctrl"][:k])
    return {"band": band, "v_lock": v_lock, "kvco": kvco, "runs": runs, "verdict": verdict, "aim_deg": lock_deg}


# ---------------------------------------------------------------------------------------------------------------
# Stages

def stage_loop(c):
    say(f"corner {c.name}, reference {c.fref / 1e6:.2f} MHz: the settling run and the transistor pair side by side")
    tref = 1 / c.fref
    lock = Future()
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle = pool.submit(settling_run, c, lock)
        pair = pool.submit(transistor_pair, c, lock)
        settle, pair = settle.result(), pair.result()

    # report the settling run
    v = settle["verdict"]
    print("# run settle: refrx, pd (extracted) and lpf on transistors, oscillator and divider chain bench models, "
          f"gear {SETTLE_STEP * 1e12:.0f} ps")
    print(f"band_settle = {settle['band']}")
    print(f"vctrl_preset_v_settle = {settle['v_lock']:.4f}")
    print(f"kvco_mhz_per_v_settle = {settle['kvco'] / 1e6:.1f}")
    print(f"# settling run: the start error is the preset lag, read before the detector's enable, against the final "
          f"phase")
    print(f"start_error_deg_settle = {(settle['lag_start'] - v['final_s']) * c.fref * 360:.1f}")
    print(f"lock_phase_deg_settle = {settle['lock_deg']:.2f}")
    if np.isfinite(v["settle_s"]):
        print(f"# settling run: settled within 5 ps of the final phase, against the {T_RELOCK * 1e9:.0f} ns relock time")
        print(f"settle_ns = {v['settle_s'] * 1e9:.1f}")
        print(f"settle_margin_ns = {(T_RELOCK - v['settle_s']) * 1e9:.1f}")
    else:
        print("# settle_ns: the lag never settled in the settling run")
    print(f"stay_drift_ps_settle = {v['drift_s'] * 1e12:.2f}")
    print(f"stay_ppm_settle = {v['ppm']:.1f}")
    print(f"stress_margin_v_settle = {settle['margin']:.4f}")
    print(f"# worst stress, settling run: {settle['worst']}")
    print(f"# model comparison, settling run: over {settle['t_win'] * 1e9:.1f} ns from the first moved reference rise, "
          f"the model at band {settle['band']} and {settle['v_lock']:.4f} V")
    print(f"model_error_pct = {settle['model_pct']:.2f}")

    # report the transistor pair
    print(f"# runs tplus and tminus: grelock_core whole on transistors (pd extracted), gear {STEP * 1e12:.0f} ps, "
          f"band {pair['band']}, vctrl preset {pair['v_lock']:.4f} V")
    print(f"# runs tplus and tminus: aimed at +-{PAIR_DEG:.0f} deg from the lock estimate {pair['aim_deg']:.2f} deg; "
          f"the start errors below are against the settling run's lock phase")
    for key, sign in (("plus", 1), ("minus", -1)):
        r = pair["runs"][key]
        tag = r["name"]
        start_deg = r["lags"][0] * c.fref * 360
        print(f"start_error_deg_{tag} = {start_deg - settle['lock_deg'] - sign * PAIR_DEG:.2f}")
        print(f"# {tag}: first judged lag {start_deg:.2f} deg")
        print(f"prerun_match_ps_{tag} = {r['prerun_match'] * 1e12:.3f}")
        print(f"lag_end_deg_{tag} = {r['lags'][-1] * c.fref * 360:.2f}")
        print(f"vctrl_move_mv_{tag} = {(r['vctrl'][-1] - r['vctrl'][0]) * 1e3:.2f}")
        print(f"# {tag}: oscillator rises a feedback period {r['counts']['osc_counts']}, clk_out "
              f"{r['counts']['clk_counts']}, feedback rises a reference cycle {r['counts']['fb_per_ref']}")
        print(f"counts_ok_{tag} = {int(r['counts']['ok'])}")
        print(f"stress_margin_v_{tag} = {r['margin']:.4f}")
        print(f"# worst stress, {tag}: {r['worst']}")
    pv = pair["verdict"]
    print(f"pair_lag_ratio = {pv['ratio']:.3f}")
    print(f"pair_vctrl_correcting_mv = {pv['dv_correcting'] * 1e3:.2f}")
    print(f"pair_ok = {int(pv['ok'])}")

    plus = pair["runs"]["plus"]
    print(f"# run tplus: power and clk_out over its judged cycles ({plus['judged'][0] * 1e9:.1f} to "
          f"{plus['judged'][-1] * 1e9:.1f} ns)")
    print(f"power_vcc_mw = {plus['p_vcc']:.3f}")
    print(f"power_vdd_mw = {plus['p_vdd']:.3f}")
    print(f"power_mw = {plus['p_vcc'] + plus['p_vdd']:.3f}")
    print_clkout(c, plus["clk"])
    minus = pair["runs"]["minus"]
    print("# run tminus: power and clk_out over its judged cycles")
    print(f"power_mw = {minus['p_vcc'] + minus['p_vdd']:.3f}")
    print_clkout(c, minus["clk"])

    margin = min(settle["margin"], plus["margin"], minus["margin"])
    print("# runs settle, tplus and tminus: the least stress margin")
    print(f"stress_margin_v = {margin:.4f}")
    counts_ok = plus["counts"]["ok"] and minus["counts"]["ok"]
    locked = int(bool(v["ok"] and pv["ok"] and counts_ok and margin >= 0))
    print(f"# checks: settled and stayed {v['ok']}, pair corrects {pv['ok']}, counts {counts_ok}, stress {margin >= 0}")
    print("# runs settle, tplus and tminus: locked only where both forms show it")
    print(f"locked = {locked}")
    report_cost()


def report_cost():
    for name, minutes in COST:
        print(f"# cost: {name} {minutes:.2f} CPU minutes")
    print(f"cpu_min = {cpu_min():.1f}", flush=True)


def stage_full(c):
    """The whole-transistor lock run: grelock_core whole, preset, a 45 degree start, stay, the reference step."""
    tref = 1 / c.fref
    say(f"corner {c.name}, reference {c.fref / 1e6:.2f} MHz: the whole-transistor lock run")
    band, v_lock, kvco, points = transistor_preset(c)
    pre, nodesets = core_prerun(c, band, v_lock, T_REL + 0.5e-9)
    fe = rises(pre, "v(xcore.fb_p)", "v(xcore.fb_n)")
    fe = fe[(fe > T_SHIFT[1] - 12e-9) & (fe < T_REL)]
    f_pre = (len(fe) - 1) / (fe[-1] - fe[0]) * N
    sign = 1.0 if f_pre < N * c.fref else -1.0   # a slow oscillator: start with the feedback lagging more
    shift = place_reference(c, pre, (LOCK_DEG + sign * 45.0) / 360 * tref)
    ref_delay = -shift / (2 * math.pi * c.fref)
    t_stay_end = T_REL + T_LOCK
    t_step = place_step(c, t_stay_end + T_FINAL, ref_delay)
    tstop = t_step + T_RESP + 4e-9
    stress = core_stress(c)
    say(f"lock run: 0 to {tstop * 1e9:.0f} ns, start error {sign * 45:+.0f} deg, step at {t_step * 1e9:.1f} ns")

    # the model's parameters at the bench's band and lock voltage, beside the lock run
    grid = []
    for v, f in sorted(points):
        if not grid or v - grid[-1][0] > 1e-3:
            grid.append((v, f))
    v_grid = [v for v, _ in grid]
    f_grid = [f for _, f in grid]
    with ThreadPoolExecutor(max_workers=1) as pool:
        p_model = pool.submit(model_parameters, c, band, v_grid, f_grid, v_lock, 0.0)
        raw, log = core_run(c, "lock", band, v_lock, tstop, shift=shift, t_pd_en=T_REL, t_step=t_step,
                            stress=stress, nodesets=nodesets)
        p_model = p_model.result()
    margin, worst = spicelib.stress_from_log(stress, log)

    t_ref = rises(raw, "v(xcore.ref_p)", level=c.vdd / 2)
    t_fb, lag = lag_series(t_ref, rises(raw, "v(xcore.fb_p)", "v(xcore.fb_n)"))
    pre_step = t_fb < t_step
    v = lockcheck.settle_verdict(t_fb[pre_step], lag[pre_step], T_REL, t_stay_end, T_STAY, T_FINAL, c.fref)
    err = lag - v["final_s"]
    t0 = t_ref[t_ref > t_step][0]
    model_pct, t_win = model_error(c, p_model, v_lock, t_fb, err, t0, "lock")
    write_lock_csv(c, "lock", t_fb, err, raw["time"], raw["v(xcore.vctrl)"], T_REL)
    t = raw["time"]
    t_osc = rises(raw, "v(xcore.out_p)", "v(xcore.out_n)")
    ck = clkout_check(t, raw["v(clk_out)"], t_osc, c.vdd, t_stay_end - T_STAY, t_stay_end)
    p_vcc, p_vdd = power(c, raw, t_stay_end - T_STAY, t_stay_end)

    print(f"# run full: grelock_core whole on transistors (pd extracted), gear {STEP * 1e12:.0f} ps")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {v_lock:.4f}")
    print(f"start_error_deg = {sign * 45:.1f}")
    print(f"lock_phase_deg = {v['final_s'] * c.fref * 360:.2f}")
    print(f"settle_ns = {v['settle_s'] * 1e9:.1f}" if np.isfinite(v["settle_s"]) else "# settle_ns: never settled")
    print(f"stay_drift_ps = {v['drift_s'] * 1e12:.2f}")
    print(f"stay_ppm = {v['ppm']:.1f}")
    print(f"stress_margin_v = {margin:.4f}")
    print(f"# worst stress: {worst}")
    print_clkout(c, ck)
    print(f"power_vcc_mw = {p_vcc:.3f}")
    print(f"power_vdd_mw = {p_vdd:.3f}")
    print(f"power_mw = {p_vcc + p_vdd:.3f}")
    print(f"# model comparison over {t_win * 1e9:.1f} ns from the first moved reference rise, the model at band {band} "
          f"and {v_lock:.4f} V")
    print(f"model_error_pct = {model_pct:.2f}")
    print(f"locked = {int(bool(v['ok'] and margin >= 0))}")
    report_cost()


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
    stages = {"loop": stage_loop, "full": stage_full, "model": stage_model}
    if stage not in stages:
        sys.exit(f"loop bench: unknown stage {stage}")
    c = Corner()
    try:
        stages[stage](c)
    except (spicelib.SimError, ValueError) as e:
        sys.exit(f"loop bench: {e}")


if __name__ == "__main__":
    main()
