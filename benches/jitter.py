#!/usr/bin/env python3
"""grelock jitter bench (an estimate)"""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicelib  # noqa: E402
from model import loop, params  # noqa: E402

N = params.N
BAND_HZ = (10e3, 100e6)             # integration band
K_NOMINAL = 120e6                   # a first guess of Kvco for the lock voltage, Hz/V
KICKS = 20                          # charge kicks of the ISF run
KICKS_CHECK = 10                    # kicks of the half-resolution run that shows the step converged
KICK_Q = 10e-15                     # charge of a kick, into tp and out of tn
KICK_SPACING_CYCLES = 7.382         # kicks this many cycles apart: the fraction spreads them over the phase
T_RUN_IN = 5e-9                     # tank start-up before the first kick
T_GUARD = 20e-12                    # the before-window ends this far ahead of a kick
T_SETTLE_KICK = 0.8e-9              # the after-window starts this long after a kick (the amplitude's recovery)
T_WINDOW = 0.5e-9                   # length of the windows either side of a kick
STEPS_PER_CYCLE = 200
ISF_HARMONICS = 3
ISF_STEP_MAX_PCT = 10.0             # the ISF's rms at 100 and at 200 steps a cycle agree within this
BIAS_POINTS = 8                     # the oscillator's bias points over one cycle
VCO_HELD = ["tp", "tn"]             # held by sources: the short-circuit noise current into the tank
VCO_FOLLOW = ["bp", "bn", "e", "xbuf.fbp", "xbuf.fbn"]  # held at DC only, through 1 kH
EDGE_STEP = params.LOCK_STEP
T_EDGES = params.T_LOCK_IN + 3e-9
C_CLKOUT = 50e-15
SOURCES = ["oscillator", "pd and current stage", "filter resistors", "dividers", "refrx", "output converter"]


def cpu_min():
    r = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(x.ru_utime + x.ru_stime for x in r) / 60


def say(text):
    print(f"# {text}", flush=True)


# integrate a phase-noise spectrum to rms jitter
def rms_jitter_ps(f_hz, l_dbc_hz, f_carrier_hz, f_low=BAND_HZ[0], f_high=BAND_HZ[1]):
    """rms jitter (ps) of a carrier whose single-sideband phase noise is l_dbc_hz (dBc/Hz) at offsets f_hz,
    integrated from f_low to f_high. Between points the spectrum is taken as a power law (straight in log-log),
    so a slope of -20 dB/decade integrates exactly."""
    f = np.asarray(f_hz, dtype=float)
    l_db = np.asarray(l_dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != l_db.shape:
        raise ValueError("frequencies and levels must be vectors of one length")
    if f.size < 3:
        raise ValueError(f"{f.size} frequency points are too few to integrate")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l_db))):
        raise ValueError("a frequency or a level is not a number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("the frequencies must be positive and strictly rising")
    if not (np.isfinite(f_carrier_hz) and f_carrier_hz > 0):
        raise ValueError("the carrier frequency must be positive")
    if not f[0] <= f_low < f_high <= f[-1]:
        raise ValueError(f"the band {f_low:g}-{f_high:g} Hz is not inside the data's {f[0]:g}-{f[-1]:g} Hz")

    # cut the spectrum to the band in log-log
    x, y = np.log(f), l_db / 10 * np.log(10)
    inside = (f > f_low) & (f < f_high)
    xs = np.concatenate([[np.log(f_low)], x[inside], [np.log(f_high)]])
    ys = np.interp(xs, x, y)

    # add each segment as a power law
    x0, x1, y0, y1 = xs[:-1], xs[1:], ys[:-1], ys[1:]
    b = (y1 - y0) / (x1 - x0)
    a0 = np.exp(y0 + x0)
    log_segment = np.abs(b + 1) < 1e-9
    slope = np.where(log_segment, 1.0, b + 1)
    area = np.where(log_segment, a0 * (x1 - x0), a0 * np.expm1(slope * (x1 - x0)) / slope)
    phase_rms = np.sqrt(2 * np.sum(area))
    return float(phase_rms / (2 * np.pi * f_carrier_hz) * 1e12)


# read the ISF from the tank's crossings around each kick
def isf_from_crossings(t_cross, rising, kick_times, kick_q, t_guard=T_GUARD, t_settle=T_SETTLE_KICK,
                       t_window=T_WINDOW):
    """The phase step per unit charge (rad/C) of each kick and the kick's phase (rad after a rising crossing).
    t_cross: every crossing of the differential tank voltage, in time order; rising: True where it rises.
    A line of common slope with one offset before and one after the kick is fitted to the crossings in a window
    either side; the offsets' difference is the kick's time shift, and a later crossing is a phase lag."""
    t_cross = np.asarray(t_cross, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if t_cross.ndim != 1 or t_cross.shape != rising.shape or t_cross.size < 8:
        raise ValueError("crossings and their directions must be vectors of one length, 8 or more")
    if not np.all(np.isfinite(t_cross)) or np.any(np.diff(t_cross) <= 0):
        raise ValueError("the crossings must be finite and in time order")
    if not (np.isfinite(kick_q) and kick_q != 0):
        raise ValueError("the kick charge must be a non-zero number")
    index = np.arange(t_cross.size)
    phases, steps = [], []
    for tk in np.asarray(kick_times, dtype=float):
        before = (t_cross > tk - t_guard - t_window) & (t_cross < tk - t_guard)
        after = (t_cross > tk + t_settle) & (t_cross < tk + t_settle + t_window)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise ValueError(f"too few crossings around the kick at {tk * 1e9:.3f} ns")
        use = before | after
        m = np.column_stack([index[use], before[use], after[use]]).astype(float)
        (half, t_before, t_after), *_ = np.linalg.lstsq(m, t_cross[use], rcond=None)
        period = 2 * half
        last_rise = t_cross[before & rising]
        if not last_rise.size:
            raise ValueError(f"no rising crossing ahead of the kick at {tk * 1e9:.3f} ns")
        phases.append(2 * np.pi * (((tk - last_rise[-1]) / period) % 1.0))
        steps.append(-2 * np.pi * (t_after - t_before) / period / kick_q)
    return np.array(phases), np.array(steps)


def fit_isf(phases, values, harmonics=ISF_HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function sampled at phases (rad)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} samples are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("an ISF sample is not a number")
    return np.linalg.lstsq(isf_basis(phases, harmonics), values, rcond=None)[0]


def isf_basis(phases, harmonics):
    cols = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(cols)


def isf_at(coef, phases):
    return isf_basis(np.asarray(phases, dtype=float), (len(coef) - 1) // 2) @ coef


def isf_rms(coef):
    return float(np.sqrt(coef[0] ** 2 + np.sum(np.asarray(coef[1:]) ** 2) / 2))


def oscillator_sphi(f_hz, h, s_white, s_base_f, s_base):
    """One-sided phase noise (rad^2/Hz) of the free-running oscillator at offsets f_hz from the ISF h (rad/C) and the
    differential noise current at each bias point: s_white (A^2/Hz, at the carrier) and s_base (A^2/Hz over s_base_f,
    the baseband). The white part goes through the ISF's rms, the baseband part's excess over its top point (flicker)
    through the ISF's mean."""
    h = np.asarray(h, dtype=float)
    s_white = np.asarray(s_white, dtype=float)
    s_base = np.asarray(s_base, dtype=float)
    white = np.mean(h ** 2 * s_white)
    excess = np.clip(s_base - s_base[:, -1:], 0, None)
    excess_f = np.exp(np.array([np.interp(np.log(f_hz), np.log(s_base_f), np.log(row + 1e-60)) for row in excess]))
    flicker = np.mean(h[:, None] * np.sqrt(excess_f), axis=0) ** 2
    return (white + flicker) / (2 * np.pi * np.asarray(f_hz)) ** 2


def edge_sphi(f_hz, sigma_t, edge_rate_hz, f_out_hz):
    """One-sided phase noise (rad^2/Hz) at the output of edges with independent rms time jitter sigma_t at
    edge_rate_hz: white over the edges' Nyquist band."""
    return (2 * np.pi * f_out_hz) ** 2 * 2 * sigma_t ** 2 / edge_rate_hz * np.ones_like(np.asarray(f_hz, dtype=float))


# run the blocks
class Bench:
    def __init__(self):
        for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                     "SIGNOFF_DIR"):
            if name not in os.environ:
                sys.exit(f"jitter bench: {name} is not set (the sign-off tool sets it)")
        self.c = params.Corner(os.environ["SIGNOFF_DIR"])
        if self.c.name not in params.FREF_HZ:
            sys.exit(f"jitter bench: no reference frequency for corner {self.c.name}")
        self.fref = params.FREF_HZ[self.c.name]
        self.target = N * self.fref

    def run(self, name, lines):
        return params.run_deck(self.c, name, lines, title="grelock jitter bench")

    def raw(self, name):
        return spicelib.read_raw(os.path.join(self.c.dir, f"{name}.raw"))


def find_band(b, vmid, pool):
    """The logic's search on sections at vmid read as the model's coarse runs, then the two nearest bands settled
    at vmid and the nearer picked, as the model picks."""
    c = b.c
    coarse = {}

    def trial(band):
        coarse[band] = float(params.band_run(c, band, [vmid], params.T_START, params.T_COARSE, 1.5e-9,
                                             name=f"coarse{band:02d}")[0])
        return coarse[band]

    params.band_search(b.target, trial, say=lambda s: say(f"coarse at vmid: {s}"))
    near = sorted(coarse, key=lambda k: abs(coarse[k] - b.target))[:2]
    settled = dict(zip(near, (float(f[0]) for f in pool.map(
        lambda k: params.band_run(c, k, [vmid], params.T_START + params.T_SETTLE, params.T_SETTLE,
                                  params.T_MEASURE), near))))
    say("settled at vmid: " + ", ".join(f"band {k} {f / 1e9:.4f} GHz" for k, f in settled.items()))
    band = params.pick_band(settled, b.target)
    return band, settled[band]


def find_lock(b, band, vmid, f_vmid):
    """The lock voltage by the secant of small steps, the last one about the lock voltage itself."""
    v = float(np.clip(vmid + (b.target - f_vmid) / K_NOMINAL, 0.75, 1.65))
    for attempt in range(3):
        levels, f, kvco = params.small_step(b.c, band, v, name=f"kvco_{attempt}")
        if not kvco > 0:
            raise spicelib.SimError(f"band {band}: Kvco {kvco / 1e6:.1f} MHz/V at {v:.3f} V does not rise")
        v_new = float(np.mean(levels) + (b.target - np.mean(f)) / kvco)
        say(f"small step about {v:.4f} V: {f[0] / 1e9:.5f} and {f[1] / 1e9:.5f} GHz, Kvco {kvco / 1e6:.1f} MHz/V, "
            f"lock at {v_new:.4f} V")
        if abs(v_new - v) <= params.DV_KVCO:
            return v_new, kvco, levels, f
        if not 0.3 < v_new < 2.2:
            raise spicelib.SimError(f"band {band}: the lock voltage {v_new:.3f} V is outside the tuning range")
        v = v_new
    raise spicelib.SimError(f"band {band}: the lock voltage did not come within {params.DV_KVCO} V of a small step")


def isf_run(b, name, band, v_lock, f_guess, kicks, steps_per_cycle, save_bias):
    """The oscillator at the lock point, kicked differentially `kicks` times; crossings, kick times, the step and
    (save_bias) the tank's nodes for the bias points."""
    c = b.c
    period = 1 / f_guess
    step = period / steps_per_cycle
    spacing = KICK_SPACING_CYCLES * period
    kick_times = T_RUN_IN + spacing * np.arange(kicks)
    tstop = kick_times[-1] + T_SETTLE_KICK + T_WINDOW + 0.1e-9
    amp = KICK_Q / 3e-12
    pts = ["0 0"]
    for tk in kick_times:
        pts += [f"{tk - 2.5e-12:.5e} 0", f"{tk - 1.5e-12:.5e} {amp:.5e}", f"{tk + 1.5e-12:.5e} {amp:.5e}",
                f"{tk + 2.5e-12:.5e} 0"]
    saved = " ".join(f"v(xvco.{n})" for n in VCO_HELD + VCO_FOLLOW) if save_bias else "v(xvco.tp) v(xvco.tn)"
    b.run(name, params.logic_lines(c, band) + params.filter_lines(f"{v_lock:.5f}") + [
        params.VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        "ikick 0 xvco.tp pwl(0 0 20p 1m 80p 1m 100p 0)",
        f"ikp 0 xvco.tp pwl({' '.join(pts)})",
        f"ikn xvco.tn 0 pwl({' '.join(pts)})",
        f".options method={params.METHOD} rshunt=1e12",
        ".control",
        f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}",
        f"write {name}.raw time {saved}",
        ".endc"])
    raw = b.raw(name)
    t, vd = raw["time"], raw["v(xvco.tp)"] - raw["v(xvco.tn)"]
    up = spicelib.crossings(t, vd)
    down = spicelib.crossings(t, vd, rising=False)
    cross = np.concatenate([up, down])
    order = np.argsort(cross)
    rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])[order]
    return raw, cross[order], rising, kick_times, step


def bias_points(raw, cross, rising, t_first_kick):
    """The tank's nodes at BIAS_POINTS phases of the last whole cycle ahead of the first kick."""
    rise = cross[rising]
    rise = rise[rise < t_first_kick - T_GUARD - T_WINDOW]
    if rise.size < 3:
        raise spicelib.SimError("the tank did not run ahead of the first kick")
    t0, period = rise[-2], rise[-1] - rise[-2]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = t0 + phases / (2 * np.pi) * period
    nodes = VCO_HELD + VCO_FOLLOW
    return phases, [{n: float(np.interp(tk, raw["time"], raw[f"v(xvco.{n})"])) for n in nodes} for tk in times]


def read_noise(c, name):
    f, (v,) = params.read_wrdata(os.path.join(c.dir, name), 1)
    return f, v ** 2


def oscillator_noise(b, band, v_lock, f_osc, points):
    """.noise at each bias point: tp and tn held by sources whose currents give the differential short-circuit
    noise current, the bases, the tail node and the buffer's bases held at DC only; baseband and carrier."""
    c = b.c
    lines = params.logic_lines(c, band) + params.filter_lines(f"{v_lock:.5f}") + [
        params.VCO, "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f"]
    for n in VCO_HELD:
        lines.append(f"vh_{n} xvco.{n} 0 dc {points[0][n]:.5f} ac 1")
    lines += ["hs_p sp 0 vh_tp 0.5", "hs_n sn 0 vh_tn 0.5"]
    for n in VCO_FOLLOW:
        tag = n.replace(".", "_")
        lines += [f"vf_{tag} f_{tag} 0 dc {points[0][n]:.5f}", f"lf_{tag} xvco.{n} f_{tag} 1k"]
    control = [".options rshunt=1e12", ".control"]
    for k, pt in enumerate(points):
        for n in VCO_HELD:
            control.append(f"alter vh_{n} dc={pt[n]:.5f}")
        for n in VCO_FOLLOW:
            control.append(f"alter vf_{n.replace('.', '_')} dc={pt[n]:.5f}")
        control += ["noise v(sp,sn) vh_tp dec 5 10k 100meg", "setplot noise1",
                    f"wrdata osc_base{k}.txt onoise_spectrum", "destroy all",
                    f"noise v(sp,sn) vh_tp lin 2 {f_osc:.6e} {f_osc * 1.001:.6e}", "setplot noise1",
                    f"wrdata osc_white{k}.txt onoise_spectrum", "destroy all"]
    b.run("osc_noise", lines + control + [".endc"])
    s_white, s_base = [], []
    for k in range(len(points)):
        _, sw = read_noise(c, f"osc_white{k}.txt")
        f_base, sb = read_noise(c, f"osc_base{k}.txt")
        s_white.append(sw[0])
        s_base.append(sb)
    return np.array(s_white), f_base, np.array(s_base)


def pd_noise(b, v_lock):
    """The current stage's output noise at icp, held at the lock voltage, in each XOR state: the mean of the two
    is the noise at quadrature, where each state holds half the cycle."""
    c = b.c
    fb = {"high": (params.FB_CM - params.FB_SWING, params.FB_CM + params.FB_SWING),
          "low": (params.FB_CM + params.FB_SWING, params.FB_CM - params.FB_SWING)}
    lines = [f"vrp ref_p 0 {c.vdd}", "vrn ref_n 0 0",
             f"vfp fb_p 0 {fb['high'][0]}", f"vfn fb_n 0 {fb['high'][1]}", f"ven en 0 {c.vdd}",
             f"vicp icp 0 dc {v_lock:.4f} ac 1", "hs s 0 vicp 1",
             "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
             ".control",
             "noise v(s) vicp dec 5 10k 100meg", "setplot noise1", "wrdata pd_noise_high.txt onoise_spectrum",
             "destroy all",
             f"alter vfp dc={fb['low'][0]}", f"alter vfn dc={fb['low'][1]}",
             "noise v(s) vicp dec 5 10k 100meg", "setplot noise1", "wrdata pd_noise_low.txt onoise_spectrum",
             ".endc"]
    b.run("pd_noise", lines)
    f, high = read_noise(c, "pd_noise_high.txt")
    _, low = read_noise(c, "pd_noise_low.txt")
    return f, (high + low) / 2


def filter_noise(b, v_lock, c_pd, c_vco):
    """The filter's own noise at vctrl with the current stage's capacitance on icp and the oscillator's on vctrl."""
    c = b.c
    route = params.route_capacitance
    b.run("lpf_noise", [
        "vhold hold 0 0",
        f"vb vb 0 {v_lock:.4f} ac 1",
        "rbias icp vb 1e12 noisy=0",
        f"cl_icp icp 0 {c_pd + route('icp'):.4e}",
        "xlpf icp vctrl hold vcc 0 lpf",
        f"cl_vctrl vctrl 0 {route('vctrl') + 10.5e-15 + c_vco:.4e}",
        ".control",
        "noise v(vctrl) vb dec 5 10k 100meg", "setplot noise1", "wrdata lpf_noise.txt onoise_spectrum",
        ".endc"])
    return read_noise(c, "lpf_noise.txt")


def edges_run(b, band, v_lock, c_vco):
    """The oscillator on the band driving the divider chain and the output converter, with the reference through
    refrx into the detector, as the model's lock-phase pre-run: the slews and the bias at each block's edge."""
    c = b.c
    chain = [x for x in params.chain_lines(c, band, v_lock) if not x.startswith(("cl_bp", "cl_bn"))]
    b.run("edges", chain + params.reference_lines(c, b.fref, 0.0) + params.detector_lines(c, v_lock, c_vco) + [
        "xcout buf_p buf_n en clk_out vdd 0 cml2cmos s=1",
        f"cl_clk clk_out 0 {C_CLKOUT:.3e}",
        f".options method={params.METHOD} rshunt=1e12 gmin=1e-11",
        ".control",
        f"tran {EDGE_STEP:.3e} {T_EDGES:.4e} 0 {EDGE_STEP:.3e}",
        "write edges.raw",
        ".endc"])
    return b.raw("edges")


EDGE_BLOCKS = {
    # name: instance line, the output read (p, n or None), the signal nodes held beside the ports, and the stages'
    # nodes with their weights: a node of a pair read differentially moves the crossing by half its own shift, so
    # its variance counts a quarter
    "div2_hbt": ("xd1 out_p out_n fb_rst d1_p d1_n vcc 0 div2_hbt", ("d1_p", "d1_n"),
                 ["ckp", "ckn", "mp", "mn", "sp", "sn", "efp", "efn"],
                 [("xd1.sp", 0.25), ("xd1.sn", 0.25), ("d1_p", 0.25), ("d1_n", 0.25)]),
    "div2_cml 1": ("xd2 d1_p d1_n fb_rst d2_p d2_n vdd 0 div2_cml s=1", ("d2_p", "d2_n"), ["ckp", "ckn", "mp", "mn"],
                   [("d2_p", 0.25), ("d2_n", 0.25)]),
    "div2_cml 2": ("xd3 d2_p d2_n fb_rst d3_p d3_n vdd 0 div2_cml s=0.5", ("d3_p", "d3_n"),
                   ["ckp", "ckn", "mp", "mn"], [("d3_p", 0.25), ("d3_n", 0.25)]),
    "div2_cml 3": ("xd4 d3_p d3_n fb_rst fb_n fb_p vdd 0 div2_cml s=0.4", ("fb_p", "fb_n"),
                   ["ckp", "ckn", "mp", "mn"], [("fb_p", 0.25), ("fb_n", 0.25)]),
    "refrx": ("xrefrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx", ("ref_p", None),
              ["x", "y", "ya", "yb", "z", "za", "zb"],
              [("xrefrx.x", 1.0), ("xrefrx.y", 0.25), ("xrefrx.ya", 0.25), ("xrefrx.yb", 0.25), ("ref_p", 0.25),
               ("xrefrx.z", 0.25), ("xrefrx.za", 0.25), ("xrefrx.zb", 0.25), ("ref_n", 0.25)]),
    "output converter": ("xcout buf_p buf_n en clk_out vdd 0 cml2cmos s=1", ("clk_out", None),
                         ["b1p", "b1n", "c1p", "c1n", "g2p", "g2n", "a2p", "a2n", "a3p", "a3n", "a4"],
                         [("xcout.c1n", 1.0), ("xcout.a2n", 1.0), ("xcout.a3n", 1.0), ("xcout.a4", 1.0),
                          ("clk_out", 1.0)]),
}
EDGE_LOADS = {"clk_out": C_CLKOUT}      # an output port's load beyond its route: the SoC's on clk_out
NEXT_STAGE_F = 10e-15                   # an output port's next stage, where it is held
STAGE_NOISE_F = (1e9, 10e9)             # the white band a stage's current noise is read over


def stage_jitter(s_i, c_node, g_node, slew, swing):
    """rms time shift of a stage's crossing: white current noise s_i (A^2/Hz, one-sided) on the node's capacitance
    and conductance, accumulated over its transition (swing over slew), over the slew. With no conductance the
    variance grows as s_i t / 2C^2; a conductance bounds it at s_i / 4GC."""
    values = np.array([s_i, c_node, g_node, slew, swing], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[[1, 3, 4]] <= 0) or s_i < 0 or g_node < 0:
        raise ValueError(f"a stage's noise, capacitance, conductance, slew or swing is not usable: {values}")
    t_transition = swing / slew
    rate = 2 * g_node / c_node
    window = t_transition if rate * t_transition < 1e-9 else -np.expm1(-rate * t_transition) / rate
    sigma_v = np.sqrt(s_i / 2 * window) / c_node
    return sigma_v / slew


def crossing_near(t, v, t_at):
    """The crossing of v at the middle of its range nearest t_at, either direction, and the slew there."""
    level = (np.max(v) + np.min(v)) / 2
    both = np.concatenate([spicelib.crossings(t, v, level), spicelib.crossings(t, v, level, rising=False)])
    if not both.size:
        raise spicelib.SimError("no crossing")
    tx = both[np.argmin(np.abs(both - t_at))]
    k = np.searchsorted(t, tx)
    return tx, abs((v[k] - v[k - 1]) / (t[k] - t[k - 1])), float(np.max(v) - np.min(v))


def edge_noise(b, raw, name, t_from):
    """rms time jitter of a block's output edge: for each stage node at its own crossing ahead of the output's last
    rising edge, the block's every other node held at its value then, the node's short-circuit noise current and
    capacitance from .noise and .ac, integrated over the node's transition."""
    c = b.c
    inst, (out_p, out_n), signals, stages = EDGE_BLOCKS[name]
    t = raw["time"]
    v_out = raw[f"v({out_p})"] - (raw[f"v({out_n})"] if out_n else c.vdd / 2)
    rise = spicelib.crossings(t, v_out)
    rise = rise[rise > t_from]
    if not rise.size:
        raise spicelib.SimError(f"{name}: no rising edge after {t_from * 1e9:.1f} ns")
    t_out = rise[-1]
    window = t > t_from
    t_w = t[window]

    # hold the block's ports and signal nodes; its bias and emitter nodes find their own level
    prefix = inst.split()[0] + "."
    ports = [n for n in inst.split()[1:] if "=" not in n and n not in ("vcc", "vdd", "0")][:-1]
    nodes = ports + [prefix + n for n in signals]
    free = [k for k in raw if k.startswith("v(" + prefix) and k[2:-1].count(".") == 1 and k[2:-1] not in nodes]
    tag = {n: n.replace(".", "_") for n in nodes}
    lines = [inst]
    for n in nodes:
        lines += [f"vh_{tag[n]} {n} 0 dc 0 ac 0", f"hs_{tag[n]} s_{tag[n]} 0 vh_{tag[n]} 1"]
    for n in ports:
        if n in EDGE_LOADS or n in (out_p, out_n):
            lines.append(f"cl_{n} {n} 0 {params.route_capacitance(n) + EDGE_LOADS.get(n, NEXT_STAGE_F):.4e}")
    control = [".control"]
    found = []
    for k, (node, weight) in enumerate(stages):
        if f"v({node})" not in raw:
            raise spicelib.SimError(f"{name}: node {node} is not in the edges run")
        tx, slew, swing = crossing_near(t_w, raw[f"v({node})"][window], t_out)
        found.append((node, weight, slew, swing))
        for n in nodes:
            control.append(f"alter vh_{tag[n]} dc={float(np.interp(tx, t, raw[f'v({n})'])):.5f}")
        if k == 0:
            sets = [f"v({key[2:-1]})={float(np.interp(tx, t, raw[key])):.5f}" for key in free]
            lines += [".nodeset " + " ".join(sets[j:j + 8]) for j in range(0, len(sets), 8)]
        control += [f"alter vh_{tag[node]} acmag=1",
                    "ac lin 1 5g 5g", f"let cap = abs(imag(i(vh_{tag[node]})))/(2*pi*5e9)",
                    f"echo cap_{k} = $&cap",
                    f"let cond = abs(real(i(vh_{tag[node]})))", f"echo cond_{k} = $&cond", "destroy all",
                    f"noise v(s_{tag[node]}) vh_{tag[node]} lin 10 {STAGE_NOISE_F[0]:.3e} {STAGE_NOISE_F[1]:.3e}",
                    "setplot noise1", f"let sn = mean(onoise_spectrum^2)", f"echo sn_{k} = $&sn", "destroy all",
                    f"alter vh_{tag[node]} acmag=0"]
    # Where an operating point meets an off HBT's internal node as a singular matrix, the deck is run once more
    # going straight to gmin stepping (noopiter); where both converge they give the same figures.
    deck = f"edge_{name.replace(' ', '_')}"
    try:
        log = b.run(deck, lines + [".options rshunt=1e12"] + control + [".endc"])
    except spicelib.SimError as e:
        if "singular matrix" not in str(e):
            raise
        say(f"{name}: the operating point met a singular matrix; run again with noopiter")
        log = b.run(deck + "_noopiter", lines + [".options rshunt=1e12 noopiter"] + control + [".endc"])
    variance = 0.0
    for k, (node, weight, slew, swing) in enumerate(found):
        cap, cond, s_i = (params.echoed(log, f"{q}_{k}") for q in ("cap", "cond", "sn"))
        sigma = stage_jitter(s_i, cap, cond, slew, swing)
        say(f"{name} {node}: {np.sqrt(s_i) * 1e12:.2f} pA/rtHz on {cap * 1e15:.1f} fF and {cond * 1e3:.2f} mS, "
            f"slew {slew * 1e-9:.2f} V/ns "
            f"over {swing:.3f} V: {sigma * 1e15:.1f} fs (estimate), weight {weight}")
        variance += weight * sigma ** 2
    return np.sqrt(variance)


def main():
    b = Bench()
    c = b.c
    f_axis = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), 241)
    say(f"corner {c.name}, reference {b.fref / 1e6:.2f} MHz: an estimate of random jitter from .noise and the ISF; "
        "ngspice has no periodic noise analysis and its devices are silent in transient")
    pool = ThreadPoolExecutor(max_workers=2)

    # filter and vmid, the loop's band and lock point
    lpf, vmid = params.measure_filter(c)
    band, f_vmid = find_band(b, vmid, pool)
    v_lock, kvco, levels, f_levels = find_lock(b, band, vmid, f_vmid)

    # current stage and the oscillator's port
    v_sweep, up, dn, c_pd = params.measure_pd(c)
    c_vco = params.port_capacitance(c, "vco_cap", [f"ven en 0 {c.vdd}"] + [
        f"vb{i} b{i} 0 {c.vdd if (band >> i) & 1 else 0}" for i in range(4)] + [
        f"vct vctrl 0 dc {v_lock:.4f} ac 1", params.VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f"], "vct")
    route = params.route_capacitance
    p = {"n": N, "fref_hz": b.fref, "kvco_hz_per_v": kvco,
         "i_up_a": float(np.interp(v_lock, v_sweep, up)), "i_dn_a": float(np.interp(v_lock, v_sweep, dn)),
         "r1_ohm": lpf["r1_ohm"], "c1_f": lpf["c1_f"], "r3_ohm": lpf["r3_ohm"],
         "c2_f": lpf["c2_f"] + c_pd + route("icp"), "c3_f": lpf["c3_f"] + c_vco + route("vctrl")}
    say(f"loop: band {band}, vctrl {v_lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, I {p['i_up_a'] * 1e3:.4f} / "
        f"{p['i_dn_a'] * 1e3:.4f} mA, R1 {p['r1_ohm']:.0f}, C1 {p['c1_f'] * 1e12:.2f}p, C2 {p['c2_f'] * 1e12:.3f}p, "
        f"R3 {p['r3_ohm']:.0f}, C3 {p['c3_f'] * 1e12:.3f}p; bandwidth {loop.bandwidth_hz(p) / 1e6:.2f} MHz, "
        f"phase margin {loop.phase_margin_deg(p):.1f} deg")
    if not loop.phase_margin_deg(p) > 0:
        raise spicelib.SimError("the loop is not stable, so its transfer functions shape no noise")

    # ISF at 200 and at 100 steps a cycle, beside the edges run
    main_run = pool.submit(isf_run, b, "isf", band, v_lock, b.target, KICKS, STEPS_PER_CYCLE, True)
    check = pool.submit(isf_run, b, "isf_check", band, v_lock, b.target, KICKS_CHECK, STEPS_PER_CYCLE // 2, False)
    edges = pool.submit(edges_run, b, band, v_lock, c_vco)
    raw, cross, rising, kicks, step = main_run.result()
    phase, h = isf_from_crossings(cross, rising, kicks, KICK_Q)
    coef = fit_isf(phase, h)
    _, cross2, rising2, kicks2, step2 = check.result()
    phase2, h2 = isf_from_crossings(cross2, rising2, kicks2, KICK_Q)
    rms_main, rms_check = isf_rms(fit_isf(phase, h, 2)), isf_rms(fit_isf(phase2, h2, 2))
    isf_err = abs(rms_check / rms_main - 1) * 100
    f_osc = 1 / np.median(np.diff(cross[rising][cross[rising] > T_RUN_IN]))
    f_step = float(np.interp(v_lock, levels, f_levels))
    band_err = abs(f_step / f_osc - 1) * 100
    say(f"ISF: rms {rms_main * 1e-12:.4f} rad/pC at {step * 1e12:.3f} ps, {rms_check * 1e-12:.4f} at "
        f"{step2 * 1e12:.3f} ps ({isf_err:.2f}%); mean {coef[0] * 1e-12:+.4f} rad/pC")
    say(f"step: the oscillator at {f_osc / 1e9:.5f} GHz at {step * 1e12:.3f} ps, {f_step / 1e9:.5f} GHz from the "
        f"small steps at {params.STEP * 1e12:.0f} ps ({band_err:.3f}%)")
    if isf_err > ISF_STEP_MAX_PCT:
        raise spicelib.SimError(f"the ISF's rms moves {isf_err:.1f}% from 100 to 200 steps a cycle")
    if band_err > params.STEP_ERR_MAX_PCT:
        raise spicelib.SimError(f"the small steps' frequency is {band_err:.3f}% from the run at {step * 1e12:.2f} ps")

    # oscillator noise through the ISF
    bias_phase, points = bias_points(raw, cross, rising, kicks[0])
    s_white, f_base, s_base = oscillator_noise(b, band, v_lock, f_osc, points)
    h_bias = isf_at(coef, bias_phase)
    sphi = {"oscillator": oscillator_sphi(f_axis, h_bias, s_white, f_base, s_base)}
    say("oscillator: differential noise current at the carrier " +
        ", ".join(f"{np.sqrt(s) * 1e12:.1f}" for s in s_white) + " pA/rtHz over the cycle")

    # detector, filter
    f_pd, s_pd = pd_noise(b, v_lock)
    f_lpf, s_lpf = filter_noise(b, v_lock, c_pd, c_vco)
    kpd = (p["i_up_a"] + p["i_dn_a"]) / np.pi
    sphi["pd and current stage"] = np.exp(np.interp(np.log(f_axis), np.log(f_pd), np.log(s_pd))) / kpd ** 2 * N ** 2
    s_v = np.exp(np.interp(np.log(f_axis), np.log(f_lpf), np.log(s_lpf)))
    sphi["filter resistors"] = s_v * (kvco / f_axis) ** 2

    # edges: dividers, refrx, output converter
    raw_edges = edges.result()
    pool.shutdown()
    t_from = params.T_LOCK_IN - 2e-9
    sigma = {}
    for name in EDGE_BLOCKS:
        sigma[name] = edge_noise(b, raw_edges, name, t_from)
        say(f"estimate: {name} {sigma[name] * 1e15:.1f} fs rms an edge")
    div_sigma = np.sqrt(sum(sigma[k] ** 2 for k in EDGE_BLOCKS if k.startswith("div2")))
    sphi["dividers"] = edge_sphi(f_axis, div_sigma, 2 * b.fref, b.target)
    sphi["refrx"] = edge_sphi(f_axis, sigma["refrx"], 2 * b.fref, b.target)
    sphi["output converter"] = edge_sphi(f_axis, sigma["output converter"], f_osc, b.target)

    # shape by the loop
    s = 2j * np.pi * f_axis
    g = loop.open_loop(p, s)
    error, passed = np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2
    shape = {"oscillator": error, "filter resistors": error, "pd and current stage": passed, "dividers": passed,
             "refrx": passed, "output converter": np.ones_like(f_axis)}
    l_db = {k: 10 * np.log10(sphi[k] * shape[k] / 2) for k in SOURCES}
    total = 10 * np.log10(sum(10 ** (l_db[k] / 10) for k in SOURCES))

    # write the spectra
    with open(os.path.join(c.dir, "phase_noise.csv"), "w") as f:
        f.write("# estimate: phase noise L(f) in dBc/Hz by source, corner " + c.name + "\n")
        f.write("f_hz," + ",".join(k.replace(" ", "_") for k in SOURCES) + ",total\n")
        for i, fx in enumerate(f_axis):
            f.write(f"{fx:.5e}," + ",".join(f"{l_db[k][i]:.3f}" for k in SOURCES) + f",{total[i]:.3f}\n")

    # integrate
    print(f"# estimate, each source alone, {BAND_HZ[0] / 1e3:.0f} kHz to {BAND_HZ[1] / 1e6:.0f} MHz at "
          f"{b.target / 1e9:.2f} GHz, corner {c.name}:")
    for k in SOURCES:
        print(f"# estimate: {k} {rms_jitter_ps(f_axis, l_db[k], b.target):.4f} ps rms")
    print("# supply noise is left out: the oscillator's pushing (osc bench) states it apart")
    rms = rms_jitter_ps(f_axis, total, b.target)
    print("# rms_ps is an estimate from .noise and the ISF, reference noise excluded, never a noiseless run's jitter")
    print(f"rms_ps = {rms:.4f}")
    print(f"cpu_min = {cpu_min():.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimError, ValueError) as e:
        sys.exit(f"jitter bench: {e}")
