# grelock model parameters from block runs at the corner
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spicelib  # noqa: E402

N = 16
FREF_HZ = {"typ": 306.25e6, "slow": 312.5e6, "slow_cold": 312.5e6, "fast": 300e6}
REFERENCES_HZ = (300e6, 306.25e6, 312.5e6)
WINDOW_V = [0.7, 1.7]
GRID_V = [0.7, 0.95, 1.2, 1.45, 1.7]
COARSE_V = [0.7, 1.7]               # every band, after its section at vmid
T_START, T_COARSE, T_SETTLE = 4e-9, 4e-9, 10e-9
T_RAMP = 0.2e-9
T_MEASURE = 4e-9                    # tail of a settled section that is counted
DV_KVCO = 0.05                      # half the small step that reads the local Kvco

# One method and step for every run that picks a band or reads Kvco. Trap's frequency error is (w h)^2 / 12:
# 0.03% at 2 ps and 4.9 GHz, so a run at half the step moves the frequency by about 0.025%.
METHOD = "trap"
STEP = 2e-12
STEP_ERR_MAX_PCT = 0.05
FB_CM, FB_SWING = 0.9, 0.15         # the feedback's MOS CML level at the detector
R_REF_DRIVE, T_REF_EDGE = 200, 100e-12  # the reference's CMOS driver
T_CHAIN_RST = 3e-9                  # the divider chain's reset released once the tank runs
T_LOCK_IN = 12e-9                   # lock-phase run: chain and tank running
LOCK_SWEEP_DEG, LOCK_CYCLES = 3.5, 12   # the lock-phase run's lag sweep a cycle, and its cycles
LOCK_CENTRE_DEG = 90                # the first sweep's centre, at ref_p: quadrature
LOCK_SWEEPS = 3                     # sweeps at most, each moved past the last where the current kept its sign
LOCK_FIT_DEG = 8                    # the line's reach either side of the zero: the characteristic curves
LOCK_SLOPE_SPAN = 4                 # the line's slope within this factor of the static XOR's 2I/180 a degree
# The lock-phase runs read the lag from edges, never the oscillator's frequency, so they take twice the step.
LOCK_STEP = 2 * STEP
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "blocks", "grelock_core.spice")
VCO = "xvco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd 0 vco"


class Corner:
    def __init__(self, workdir):
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dir = workdir


def run_deck(c, name, lines, title="grelock model parameters"):
    path = os.path.join(c.dir, f"{name}.sp")
    head = [f"* {title}, {name}, corner {c.name}",
            f".include {c.header}", f".include {c.netlist}",
            f"vcc vcc 0 {c.vcc}", f"vdd vdd 0 {c.vdd}"]
    with open(path, "w") as f:
        f.write("\n".join(head + lines + [".end"]) + "\n")
    print(f"# run {name}", flush=True)
    return spicelib.run_ngspice(path, c.dir)


def read_wrdata(path, n_vec, complex_=False):
    a = np.loadtxt(path, ndmin=2)
    width = 3 if complex_ else 2
    x = a[:, 0]
    cols = [a[:, k * width + 1] + (1j * a[:, k * width + 2] if complex_ else 0) for k in range(n_vec)]
    return x, cols


def echoed(log, name):
    m = re.search(rf"^{name} = (\S+)", log, re.M)
    if not m:
        raise spicelib.SimError(f"{name} missing from the log")
    return float(m.group(1))


# fit the filter's elements to an AC run of lpf
def measure_filter(c):
    log = run_deck(c, "lpf", [
        "vhold hold 0 0",
        "iac 0 icp dc 0 ac 1",
        "rbias icp vb 1e9",
        "vb vb 0 1.2",
        "xlpf icp vctrl hold vcc 0 lpf",
        ".control",
        "op",
        "ac dec 10 1meg 100meg",
        "wrdata lpf_ac.txt v(icp) v(vctrl) v(xlpf.c1t)",
        f"alter vhold dc={c.vdd}",
        "op",
        "let vmid = v(xlpf.vmid)",
        "echo vmid_v = $&vmid",
        ".endc"])
    f, (v_icp, v_ctrl, v_c1) = read_wrdata(os.path.join(c.dir, "lpf_ac.txt"), 3, True)
    return fit_filter(2 * np.pi * f, v_icp, v_ctrl, v_c1), echoed(log, "vmid_v")


def fit_filter(w, v_icp, v_ctrl, v_c1):
    # solve 1 A = jw C2 v_icp + (v_icp - v_c1)/R1 + (v_icp - v_ctrl)/R3
    m = np.column_stack([1j * w * v_icp, v_icp - v_c1, v_icp - v_ctrl])
    lhs = np.concatenate([m.real, m.imag])
    rhs = np.concatenate([np.ones_like(w), np.zeros_like(w)])
    c2, g1, g3 = np.linalg.lstsq(lhs, rhs, rcond=None)[0]
    # the branch currents charge C1 and C3
    c1 = np.mean((g1 * (v_icp - v_c1) / (1j * w * v_c1)).real)
    c3 = np.mean((g3 * (v_icp - v_ctrl) / (1j * w * v_ctrl)).real)
    return {"r1_ohm": 1 / g1, "c1_f": c1, "c2_f": c2, "r3_ohm": 1 / g3, "c3_f": c3}


def section_pwl(levels, first, each):
    pts, t = [(0.0, levels[0]), (first, levels[0])], first
    for v in levels[1:]:
        pts += [(t + T_RAMP, v), (t + each, v)]
        t += each
    return " ".join(f"{a:.4e} {b}" for a, b in pts), t


# run one band over flat vctrl sections
def logic_lines(c, band):
    """en and the band code from the logic's outputs, 1 kOhm."""
    lines = [f"ven en_src 0 {c.vdd}", "ren en_src en 1k"]
    for k in range(4):
        lines += [f"vb{k} b{k}_src 0 {c.vdd if (band >> k) & 1 else 0}", f"rb{k} b{k}_src b{k} 1k"]
    return lines


def filter_lines(source, tag=""):
    """vctrl from the filter (lpf, hold low), its input icp set by the source: C2 holds icp at the tank's
    frequencies as the detector's current stage does not, so R3 and C3 are vctrl's driver."""
    return [f"vct icp{tag} 0 {source}", f"vhold{tag} hold{tag} 0 0",
            f"xlpf{tag} icp{tag} vctrl{tag} hold{tag} vcc 0 lpf",
            f"cl_vctrl{tag} vctrl{tag} 0 {route_capacitance('vctrl') + 10.5e-15:.4e}"]     # route and vwin's gates


def band_run(c, band, levels, first, each, t_meas, step=STEP, name=None):
    pwl, tstop = section_pwl(levels, first, each)
    name = name or f"band{band:02d}_{len(levels)}"
    run_deck(c, name, logic_lines(c, band) + filter_lines(f"pwl({pwl})") + [
        VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        "ikick 0 out_p pwl(0 0 20p 1m 80p 1m 100p 0)",
        f".options method={METHOD} rshunt=1e12",
        ".control",
        f"tran {step:.3e} {tstop:.4e} 0 {step:.3e}",
        f"write {name}.raw time v(out_p) v(out_n)",
        ".endc"])
    raw = spicelib.read_raw(os.path.join(c.dir, f"{name}.raw"))
    edges = spicelib.crossings(raw["time"], raw["v(out_p)"] - raw["v(out_n)"])
    return section_freqs(edges, band, levels, first, each, t_meas)


def section_freqs(edges, band, levels, first, each, t_meas):
    """The mean frequency over the last t_meas of each held section, from the oscillator's rising crossings."""
    freqs = []
    for k in range(len(levels)):
        t_end = first + k * each
        e = edges[(edges > t_end - t_meas) & (edges <= t_end)]
        if len(e) < 4:
            raise spicelib.SimError(f"band {band}: the oscillator did not run at vctrl {levels[k]}")
        freqs.append((len(e) - 1) / (e[-1] - e[0]))
    return np.array(freqs)


def band_search(target_hz, trial_run, say=print):
    """The logic's search at vmid: b3..b0 set in turn (a bit stays where the band runs slow), then the nearer of
    the last trial and its neighbour. trial_run(band) gives the band's frequency; returns the band and the runs."""
    runs = {}

    def error(b):
        if b not in runs:
            runs[b] = trial_run(b)
            say(f"band {b}: {runs[b] / 1e9:.4f} GHz")
        return runs[b] - target_hz

    res, trial = 0, 8
    for step in range(4):
        if error(trial) < 0:
            res = trial
        if step < 3:
            trial = res | (4 >> step)
    if error(trial) < 0 and trial == 15:
        return 15, runs
    other = trial + 1 if error(trial) < 0 else trial - 1
    return (trial if abs(error(other)) >= abs(error(trial)) else other), runs


# measure the small-signal capacitance of a port
def port_capacitance(c, name, lines, source):
    run_deck(c, name, lines + [
        ".options rshunt=1e12",
        ".control",
        "op",
        "ac lin 1 10meg 10meg",
        f"wrdata {name}.txt i({source})",
        ".endc"])
    f, (i,) = read_wrdata(os.path.join(c.dir, f"{name}.txt"), 1, True)
    return float(abs(i[0].imag) / (2 * np.pi * f[0]))


def route_capacitance(node):
    total = 0.0
    for line in open(CORE):
        w = line.split(";")[0].split()
        if len(w) >= 4 and w[0].lower().startswith("c") and node in w[1:3] and "gnd" in w[1:3]:
            total += spice_number(w[3])
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    return float(m.group(1)) * scale.get(m.group(2).lower(), 1.0)


# sweep the current stage at each XOR state
def measure_pd(c):
    fb = {"high": (FB_CM - FB_SWING, FB_CM + FB_SWING), "low": (FB_CM + FB_SWING, FB_CM - FB_SWING)}
    lines = [
        f"vrp ref_p 0 {c.vdd}", "vrn ref_n 0 0",
        f"vfp fb_p 0 {fb['high'][0]}", f"vfn fb_n 0 {fb['high'][1]}",
        f"ven en 0 {c.vdd}",
        "vicp icp 0 dc 1.2 ac 1",
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        ".control",
        "dc vicp 0.3 2.2 0.02",
        "wrdata pd_high.txt i(vicp)",
        "op", "ac lin 1 10meg 10meg", "wrdata pd_cap_high.txt i(vicp)",
        f"alter vfp dc={fb['low'][0]}", f"alter vfn dc={fb['low'][1]}",
        "dc vicp 0.3 2.2 0.02",
        "wrdata pd_low.txt i(vicp)",
        "op", "ac lin 1 10meg 10meg", "wrdata pd_cap_low.txt i(vicp)",
        ".endc"]
    run_deck(c, "pd", lines)
    v, (up,) = read_wrdata(os.path.join(c.dir, "pd_high.txt"), 1)
    _, (dn,) = read_wrdata(os.path.join(c.dir, "pd_low.txt"), 1)
    dn = -dn
    caps = []
    for s in ("high", "low"):
        f, (i,) = read_wrdata(os.path.join(c.dir, f"pd_cap_{s}.txt"), 1, True)
        caps.append(abs(i[0].imag) / (2 * np.pi * f[0]))
    return v, up, dn, float(np.mean(caps))


def compliance(v, i, v_lock, direction):
    # the last point from the lock voltage on where the current holds within 5%
    i_lock = np.interp(v_lock, v, i)
    order = np.argsort(v) if direction > 0 else np.argsort(v)[::-1]
    edge = v_lock
    for k in order:
        if (v[k] - v_lock) * direction < 0:
            continue
        if i[k] < 0.95 * i_lock:
            break
        edge = v[k]
    return float(edge)


# run the release deck: the first feedback rise after a release, over the oscillator's phases
def measure_release(c):
    deck = os.path.join(ROOT, "benches", "release.sp")
    lines = open(deck).read().splitlines()[1:]
    body = [x for x in lines if x.strip() != ".end" and not x.lower().startswith(("vvcc ", "vvdd "))]
    log = run_deck(c, "release", body)
    return {"release_error_deg": echoed(log, "release_error_deg"),
            "release_phase_deg": [echoed(log, "release_phase_min_deg"), echoed(log, "release_phase_max_deg")]}


def reference_lines(c, fref_hz, delay_s):
    """ref_in from a CMOS driver, 200 Ohm, 100 ps edges, low until delay_s, and refrx with the top's loads on its
    outputs."""
    tref = 1 / fref_hz
    return [
        f"vref ref_src 0 pulse(0 {c.vdd} {delay_s:.5e} {T_REF_EDGE} {T_REF_EDGE} {tref / 2 - T_REF_EDGE:.5e} {tref:.6e})",
        f"rref ref_src ref_in {R_REF_DRIVE}",
        "xrefrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx",
        # start the receiver at its low-reference state: with the detector on ref_p and ref_n, the operating point
        # failed at slow without it
        f".nodeset v(xrefrx.x)={c.vdd} v(xrefrx.y)={c.vdd} v(xrefrx.ya)=0 v(xrefrx.yb)={c.vdd} v(ref_p)=0 v(ref_e)=0",
        f".nodeset v(xrefrx.z)=0 v(xrefrx.za)={c.vdd} v(xrefrx.zb)=0 v(ref_n)={c.vdd} v(xrefrx.ed)={c.vdd}",
        f"cl_refp ref_p 0 {route_capacitance('ref_p') + 3e-15:.4e}",      # route and the reference div4's clock
        f"cl_refn ref_n 0 {route_capacitance('ref_n'):.4e}",
        f"cl_refe ref_e 0 {route_capacitance('ref_e') + 4e-15:.4e}",      # route and the retime's clock buffer
        f"cl_ok ref_ok 0 {route_capacitance('ref_ok') + 10e-15:.4e}",     # route and a logic input
    ]


def chain_lines(c, band, vctrl):
    """The oscillator on the band at a held vctrl, driving the divider chain as in the top."""
    route = route_capacitance
    lines = logic_lines(c, band) + filter_lines(f"{vctrl:.5f}", "_osc") + [
        "xvco vctrl_osc b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd 0 vco",
        "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",                       # the output converter
        "ikick 0 xvco.tp pwl(0 0 20p 1m 80p 1m 100p 0)",
        # the retime flop's reset output, 500 Ohm, 100 ps ramp
        f"vrst rst_src 0 pwl(0 {c.vdd} {T_CHAIN_RST:.4e} {c.vdd} {T_CHAIN_RST + 100e-12:.4e} 0)",
        "rrst rst_src fb_rst 500",
        f"cw_rst fb_rst 0 {route('fb_rst_q'):.4e}",
        "xd1 out_p out_n fb_rst d1_p d1_n vcc 0 div2_hbt",
        "xd2 d1_p d1_n fb_rst d2_p d2_n vdd 0 div2_cml s=1",
        "xd3 d2_p d2_n fb_rst d3_p d3_n vdd 0 div2_cml s=0.5",
        "xd4 d3_p d3_n fb_rst fb_n fb_p vdd 0 div2_cml s=0.4",
        "cl_cfb_p fb_p 0 17f", "cl_cfb_n fb_n 0 17f",                   # the feedback converter (c2c_fb bench)
    ]
    for node in ("d1_p", "d1_n", "d2_p", "d2_n", "d3_p", "d3_n", "fb_p", "fb_n"):
        lines.append(f"cw_{node} {node} 0 {route(node):.4e}")
    return lines


def xor_zero(lag_deg, i_mean, i_unit):
    """The lag where the detector's mean current crosses zero: a straight line through the cycles within
    LOCK_FIT_DEG of the first sign change. The slope must lie within LOCK_SLOPE_SPAN of the XOR's 2I/180 a degree,
    which rejects a dead, reversed or misread detector: the measured slope at the zero departs from the static one
    (0.9 to 1.2 times at the four corners, 2.5 times with the current halved at slow)."""
    lag_deg = np.asarray(lag_deg, dtype=float)
    i_mean = np.asarray(i_mean, dtype=float)
    if lag_deg.shape != i_mean.shape or not (np.all(np.isfinite(lag_deg)) and np.all(np.isfinite(i_mean))):
        raise ValueError("lags and currents must be finite vectors of one length")
    order = np.argsort(lag_deg)
    lag_deg, i_mean = lag_deg[order], i_mean[order]
    change = np.nonzero((i_mean[:-1] < 0) & (i_mean[1:] >= 0))[0]
    if not len(change):
        raise ValueError(f"the mean current does not cross zero rising over {lag_deg.min():.1f} to "
                         f"{lag_deg.max():.1f} degrees")
    k = change[0]
    guess = lag_deg[k] - i_mean[k] * (lag_deg[k + 1] - lag_deg[k]) / (i_mean[k + 1] - i_mean[k])
    use = np.abs(lag_deg - guess) <= LOCK_FIT_DEG
    if np.count_nonzero(use) < 4:
        raise ValueError(f"only {np.count_nonzero(use)} cycles within {LOCK_FIT_DEG} degrees of the zero")
    slope, offset = np.polyfit(lag_deg[use], i_mean[use], 1)
    if not 1 / LOCK_SLOPE_SPAN < slope / (2 * i_unit / 180) < LOCK_SLOPE_SPAN:
        raise ValueError(f"the mean current moves {slope * 1e6:.2f} uA a degree, not near the XOR's "
                         f"{2 * i_unit / 180 * 1e6:.2f}")
    return float(-offset / slope)


def detector_lines(c, v_lock, c_vco):
    """pd into lpf, its current read at icp; C1, icp and vctrl preset at the lock voltage. The operating point
    needs gmin 1e-11 and refrx's start state (reference_lines) at slow, as the release deck does."""
    return [
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        "vicp icp icpl 0",
        f"cw_icp icpl 0 {route_capacitance('icp'):.4e}",
        "vhold hold 0 0",
        "xlpf icpl vctrl hold vcc 0 lpf",
        f"cl_vctrl vctrl 0 {route_capacitance('vctrl') + 10.5e-15 + c_vco:.4e}",   # vwin and the varactors
        f".ic v(xlpf.c1t)={v_lock:.4f} v(icpl)={v_lock:.4f} v(vctrl)={v_lock:.4f}",
    ]


def crossing_side(i_mean):
    """Where the rising zero lies from a sweep without one: +1 above its lags (the current is negative
    throughout), -1 below (positive throughout), 0 where the current changes sign and the sweep should have held it."""
    i_mean = np.asarray(i_mean, dtype=float)
    if not i_mean.size or not np.all(np.isfinite(i_mean)):
        raise ValueError("the sweep gave no finite currents")
    if np.all(i_mean < 0):
        return 1
    if np.all(i_mean > 0):
        return -1
    return 0


def lock_prerun(c, band, v_lock, fref_hz, c_vco):
    """A run of the whole deck at fref for the chain's and the receiver's edges: the last feedback rise and the
    receiver's delay, which place the sweep's reference."""
    t_pre = T_LOCK_IN + 3e-9
    run_deck(c, "lockphase_pre", chain_lines(c, band, v_lock) + reference_lines(c, fref_hz, 0.0) +
             detector_lines(c, v_lock, c_vco) + [
        f".options method={METHOD} rshunt=1e12 gmin=1e-11",
        ".control",
        f"tran {LOCK_STEP:.3e} {t_pre:.4e} 0 {LOCK_STEP:.3e}",
        "write lockphase_pre.raw time v(fb_p) v(fb_n) v(ref_p)",
        ".endc"])
    pre = spicelib.read_raw(os.path.join(c.dir, "lockphase_pre.raw"))
    fb = spicelib.crossings(pre["time"], pre["v(fb_p)"] - pre["v(fb_n)"])
    fb = fb[fb > T_CHAIN_RST + 3e-9]
    rp = spicelib.crossings(pre["time"], pre["v(ref_p)"], c.vdd / 2)
    if len(fb) < 3 or len(rp) < 3:
        raise spicelib.SimError(f"the pre-run gave {len(fb)} feedback and {len(rp)} ref_p rises, too few")
    # the chain still starts up here, so the sweep takes fref as the feedback's frequency (vctrl is at lock)
    f_start = 1 / np.mean(np.diff(fb[-3:]))
    if abs(f_start / fref_hz - 1) > 0.02:
        raise spicelib.SimError(f"the feedback runs at {f_start / 1e6:.2f} MHz, not near {fref_hz / 1e6:.2f}")
    return fb[-1], rp[-1] - np.round(rp[-1] * fref_hz) / fref_hz


def lock_sweep(c, name, band, v_lock, fref_hz, c_vco, fb_last, rx_delay, centre_deg):
    """One sweep: the reference runs LOCK_SWEEP_DEG a cycle slower than the feedback, from half the sweep above
    centre_deg down through it; each cycle's lag and mean detector current."""
    f_fb = fref_hz
    f_run = f_fb * (1 - LOCK_SWEEP_DEG / 360)
    t_run = 1 / f_run
    lag0 = (centre_deg + LOCK_SWEEP_DEG * LOCK_CYCLES / 2) / 360 / f_fb
    fb_at = fb_last + np.ceil((T_LOCK_IN - fb_last) * f_fb) / f_fb
    ref_rise = fb_at - lag0 - rx_delay
    delay = ref_rise - np.ceil(ref_rise / t_run) * t_run + t_run
    tstop = T_LOCK_IN + (LOCK_CYCLES + 1.5) * t_run
    run_deck(c, name, chain_lines(c, band, v_lock) + reference_lines(c, f_run, delay) +
             detector_lines(c, v_lock, c_vco) + [
        f".options method={METHOD} rshunt=1e12 gmin=1e-11",
        ".control",
        f"tran {LOCK_STEP:.3e} {tstop:.4e} 0 {LOCK_STEP:.3e}",
        f"write {name}.raw time v(ref_p) v(fb_p) v(fb_n) i(vicp)",
        ".endc"])
    raw = spicelib.read_raw(os.path.join(c.dir, f"{name}.raw"))
    t = raw["time"]
    rp = spicelib.crossings(t, raw["v(ref_p)"], c.vdd / 2)
    fp = spicelib.crossings(t, raw["v(fb_p)"] - raw["v(fb_n)"])
    rp = rp[rp > T_LOCK_IN - t_run / 2]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (raw["i(vicp)"][1:] + raw["i(vicp)"][:-1]) / 2)])
    lags, means = [], []
    for a, b in zip(rp[:-1], rp[1:]):
        fa, fb_ = fp[(fp > a) & (fp <= b)], fp[fp > b]
        if len(fa) != 1 or not len(fb_):
            continue
        # lag at the cycle's middle; current out of pd into the filter
        lags.append(((fa[0] - a) + (fb_[0] - b)) / 2 / (b - a) * 360)
        means.append((np.interp(b, t, charge) - np.interp(a, t, charge)) / (b - a))
    return lags, means


def measure_lock_phase(c, band, v_lock, fref_hz, i_unit, c_vco):
    """The lag at which the detector's mean current is zero, on its real drive: refrx from the reference's
    driver and the divider chain from the oscillator. A sweep that finds the current of one sign throughout is
    followed by one moved that way by its span, at most LOCK_SWEEPS in all; a line through the cycles gives the zero."""
    fb_last, rx_delay = lock_prerun(c, band, v_lock, fref_hz, c_vco)
    span = LOCK_SWEEP_DEG * (LOCK_CYCLES - 2)
    centre = LOCK_CENTRE_DEG
    for k in range(LOCK_SWEEPS):
        name = "lockphase" if k == 0 else f"lockphase_{k + 1}"
        lags, means = lock_sweep(c, name, band, v_lock, fref_hz, c_vco, fb_last, rx_delay, centre)
        try:
            side = crossing_side(means)
        except ValueError as e:
            raise spicelib.SimError(f"lock phase: {e}")
        if side == 0 or k == LOCK_SWEEPS - 1:
            break
        print(f"# lock phase: the current keeps its sign over {min(lags):.1f} to {max(lags):.1f} degrees; "
              f"the next sweep is centred {span * side:+.0f} degrees away", flush=True)
        centre += span * side
    try:
        return xor_zero(lags, means, i_unit), lags, means
    except ValueError as e:
        raise spicelib.SimError(f"lock phase: {e}")


def step_error_pct(f_step, f_half):
    """Largest change of the frequencies from a run at the step to a run at half the step, in % of the latter."""
    f_step = np.asarray(f_step, dtype=float)
    f_half = np.asarray(f_half, dtype=float)
    if f_step.shape != f_half.shape or f_step.size == 0:
        raise ValueError("the two runs must give the same number of frequencies")
    if not (np.all(np.isfinite(f_step)) and np.all(np.isfinite(f_half)) and np.all(f_step > 0) and np.all(f_half > 0)):
        raise ValueError("a frequency is missing, not a number or not positive")
    return float(np.max(np.abs(f_step / f_half - 1)) * 100)


def check_step(f_step, f_half, limit_pct=STEP_ERR_MAX_PCT):
    """The step's error, raising when it is over the limit."""
    err = step_error_pct(f_step, f_half)
    if err > limit_pct:
        raise spicelib.SimError(f"{METHOD} at {STEP * 1e12:g} ps moves the frequency {err:.3f}% from the run at "
                                f"half the step, over {limit_pct}%")
    return err


def pick_band(f_vmid, target_hz):
    """The band that the logic's search ends on: the nearest N fref with vctrl held at vmid."""
    if not f_vmid:
        raise ValueError("no band frequencies to pick from")
    for b, f in f_vmid.items():
        if not (np.isfinite(f) and f > 0):
            raise ValueError(f"band {b}: frequency {f} is not a frequency")
    return int(min(sorted(f_vmid), key=lambda b: abs(f_vmid[b] - target_hz)))


def small_step(c, band, v_lock, step=STEP, name=None):
    """Two settled sections DV_KVCO either side of the lock voltage: their frequencies and the local Kvco."""
    levels = [v_lock - DV_KVCO, v_lock + DV_KVCO]
    f = band_run(c, band, levels, T_START + T_SETTLE, T_SETTLE, T_MEASURE, step,
                 name or f"kvco{band:02d}_{int(round(v_lock * 1e4)):05d}")
    return levels, f, float((f[1] - f[0]) / (2 * DV_KVCO))


def curve_lock_voltage(band, target_hz, v_grid, f_band):
    """The lock voltage on the band's settled curve."""
    if not f_band[0] < target_hz < f_band[-1]:
        raise spicelib.SimError(f"band {band} spans {f_band[0] / 1e9:.4f}-{f_band[-1] / 1e9:.4f} GHz over the "
                                f"window, not {target_hz / 1e9:.4f}")
    return float(np.interp(target_hz, f_band, v_grid))


def lock_point(c, band, target_hz, v_grid, f_band, v_lock=None):
    """The lock voltage on the band's settled curve, unless given, and the local Kvco from a small step there."""
    if v_lock is None:
        v_lock = curve_lock_voltage(band, target_hz, v_grid, f_band)
    levels, f, kvco = small_step(c, band, v_lock)
    if not kvco > 0:
        raise spicelib.SimError(f"band {band}: Kvco {kvco / 1e6:.1f} MHz/V at {v_lock:.3f} V does not rise")
    return v_lock, kvco, levels, f


def merged_curve(v_grid, f_band, levels, f_levels):
    """The band's curve with the small step's points in it, so the curve's slope at lock is the local Kvco."""
    keep = [k for k, v in enumerate(v_grid) if all(abs(v - x) > 1.5 * DV_KVCO for x in levels)]
    v = np.concatenate([np.asarray(v_grid, dtype=float)[keep], levels])
    f = np.concatenate([np.asarray(f_band, dtype=float)[keep], f_levels])
    order = np.argsort(v)
    return v[order], f[order]


def measure(workdir, release=True, workers=3, references=None, band=None, v_lock=None):
    """The model's parameters at the corner, for each reference in `references` (default: the corner's hardest).
    band and v_lock, where given, replace the search's band and the curve's lock voltage (one reference only).
    release=False leaves out the release spread (relock's only input). Up to `workers` ngspice runs at a time."""
    if (band is not None or v_lock is not None) and references is not None and len(references) != 1:
        raise ValueError("a given band or lock voltage serves one reference only")
    c = Corner(workdir)
    references = tuple(references or (FREF_HZ[c.name],))
    p = {"corner": c.name, "n": N, "window_v": WINDOW_V, "method": METHOD, "step_s": STEP}
    pool = ThreadPoolExecutor(max_workers=workers)

    # filter and vmid
    lpf, vmid = measure_filter(c)
    p["vmid_v"] = vmid
    p["lpf"] = lpf

    # every band at vmid, then the window's ends
    coarse = np.array(list(pool.map(
        lambda b: band_run(c, b, [vmid] + COARSE_V, T_START, T_COARSE, 1.5e-9), range(16))))
    v_coarse = [COARSE_V[0], vmid, COARSE_V[1]]
    curves = np.array([np.interp(GRID_V, v_coarse, coarse[b][[1, 0, 2]]) for b in range(16)])

    # settle the two bands nearest each reference at vmid
    targets = [N * f for f in references]
    near = set()
    for t in targets:
        near.update(int(b) for b in np.argsort(np.abs(coarse[:, 0] - t))[:2])
    if band is not None:
        near.add(int(band))
    near = sorted(near)
    f_vmid = dict(zip(near, (float(f[0]) for f in pool.map(
        lambda b: band_run(c, b, [vmid], T_START + T_SETTLE, T_SETTLE, T_MEASURE), near))))
    print("# settled at vmid: " + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, f in f_vmid.items()), flush=True)

    # pick each reference's band and settle its curve over the window
    picks = [int(band) if band is not None else pick_band(f_vmid, t) for t in targets]
    chosen = sorted(set(picks))
    for b, f in zip(chosen, pool.map(
            lambda b: band_run(c, b, GRID_V, T_START + T_SETTLE, T_SETTLE, T_MEASURE), chosen)):
        curves[b] = f

    # scale the other settled bands' coarse curves to their settled vmid, which the search compares
    for b in set(near) - set(chosen):
        curves[b] *= f_vmid[b] / np.interp(vmid, GRID_V, curves[b])

    # each reference's lock voltage on its curve
    v_locks = [v_lock if v_lock is not None else curve_lock_voltage(picks[k], targets[k], GRID_V, curves[picks[k]])
               for k in range(len(targets))]

    # current stage and the oscillator's port at each lock voltage (short runs)
    pd_run = pool.submit(measure_pd, c)
    c_vco = list(pool.map(lambda k: port_capacitance(c, f"vco_cap{k}", [f"ven en 0 {c.vdd}"] + [
        f"vb{i} b{i} 0 {c.vdd if (picks[k] >> i) & 1 else 0}" for i in range(4)] + [
        f"vct vctrl 0 dc {v_locks[k]:.4f} ac 1", VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f"], "vct"),
        range(len(targets))))
    v, up, dn, c_pd = pd_run.result()

    # the corner's hardest reference on top
    k_top = references.index(FREF_HZ[c.name]) if FREF_HZ[c.name] in references else 0
    i_top = (float(np.interp(v_locks[k_top], v, up)) + float(np.interp(v_locks[k_top], v, dn))) / 2

    # start the longest runs first: the lock phase's pre-run and sweep, then the release deck, the step's check and
    # the small steps beside them
    if release:
        phase_run = pool.submit(measure_lock_phase, c, picks[k_top], v_locks[k_top], references[k_top], i_top,
                                c_vco[k_top])
        rel = pool.submit(measure_release, c)
    k_mid = len(targets) // 2
    b_mid = picks[k_mid]
    half = pool.submit(small_step, c, b_mid, v_locks[k_mid], STEP / 2, f"step_half_band{b_mid:02d}")
    points = list(pool.map(lambda k: lock_point(c, picks[k], targets[k], GRID_V, curves[picks[k]], v_locks[k]),
                           range(len(targets))))
    p["c_pd_f"] = c_pd
    p["r1_ohm"], p["c1_f"], p["r3_ohm"] = lpf["r1_ohm"], lpf["c1_f"], lpf["r3_ohm"]
    p["c2_f"] = lpf["c2_f"] + c_pd + route_capacitance("icp")
    p["settled_bands"] = chosen
    p["f_vmid_hz"] = {str(b): f for b, f in f_vmid.items()}

    # one entry a reference
    p["references"] = []
    for k, fref in enumerate(references):
        b, (vl, kvco, lv, fl) = picks[k], points[k]
        v_curve, f_curve = merged_curve(GRID_V, curves[b], lv, fl)
        band_f = [list(np.interp(v_curve, GRID_V, curves[i])) for i in range(16)]
        band_f[b] = list(f_curve)
        p["references"].append({
            "fref_hz": fref, "lock_band": b, "vctrl_lock_v": vl, "kvco_hz_per_v": kvco,
            "kvco_step_v": lv, "kvco_step_f_hz": list(fl),
            "band_vctrl_v": list(v_curve), "band_f_hz": band_f,
            "i_up_a": float(np.interp(vl, v, up)), "i_dn_a": float(np.interp(vl, v, dn)),
            "icp_max_v": compliance(v, up, vl, +1), "icp_min_v": compliance(v, dn, vl, -1),
            "c_vco_f": c_vco[k], "c3_f": lpf["c3_f"] + c_vco[k] + route_capacitance("vctrl")})
    top = p["references"][k_top]

    # release spread about quadrature, and the lock phase it is taken against
    if release:
        phase, lags, means = phase_run.result()
        r = rel.result()
        p["release_spread_deg"] = min(r["release_error_deg"], 180.0)
        p["release_phase_deg"] = r["release_phase_deg"]
        p["lock_phase_deg"] = phase
        p["lock_phase_run"] = {"lag_deg": lags, "i_mean_a": means}

    # the step's check
    _, f_half, _ = half.result()
    f_mid = points[k_mid][3]
    p["band_step_err_pct"] = check_step(f_mid, f_half)
    p["step_check"] = {"band": b_mid, "vctrl_v": points[k_mid][2], "f_step_hz": list(f_mid), "f_half_hz": list(f_half)}
    pool.shutdown()
    p.update(top)
    return p


def at_reference(p, fref_hz):
    """The parameters at one reference of the corner."""
    for r in p["references"]:
        if abs(r["fref_hz"] - fref_hz) < 1.0:
            return {**p, **r}
    raise KeyError(f"no parameters at {fref_hz / 1e6:.2f} MHz")


def save(p, path):
    with open(path, "w") as f:
        json.dump(p, f, indent=1)
        f.write("\n")


def load(path):
    with open(path) as f:
        return json.load(f)
