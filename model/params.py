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
WINDOW_V = [0.7, 1.7]
GRID_V = [0.7, 0.95, 1.2, 1.45, 1.7]
COARSE_V = [0.7, 1.2, 1.7]          # every band
T_START, T_COARSE, T_SETTLE = 4e-9, 3e-9, 10e-9
T_RAMP = 0.2e-9
STEP = 4e-12
FB_CM, FB_SWING = 0.9, 0.15         # the feedback's MOS CML level at the detector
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
def band_run(c, band, levels, first, each, t_meas):
    pwl, tstop = section_pwl(levels, first, each)
    name = f"band{band:02d}_{len(levels)}"
    run_deck(c, name, [
        f"ven en 0 {c.vdd}"] + [f"vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}" for k in range(4)] + [
        f"vct vctrl 0 pwl({pwl})",
        VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        "ikick 0 out_p pwl(0 0 20p 1m 80p 1m 100p 0)",
        ".options method=trap rshunt=1e12",
        ".control",
        f"tran {STEP} {tstop:.4e} 0 {STEP}",
        f"write {name}.raw time v(out_p) v(out_n)",
        ".endc"])
    raw = spicelib.read_raw(os.path.join(c.dir, f"{name}.raw"))
    edges = spicelib.crossings(raw["time"], raw["v(out_p)"] - raw["v(out_n)"])
    freqs = []
    for k in range(len(levels)):
        t_end = first + k * each
        e = edges[(edges > t_end - t_meas) & (edges <= t_end)]
        if len(e) < 4:
            raise spicelib.SimError(f"band {band}: the oscillator did not run at vctrl {levels[k]}")
        freqs.append((len(e) - 1) / (e[-1] - e[0]))
    return np.array(freqs)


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


# run the release deck: the first feedback rise's distance from quadrature
def measure_release(c):
    deck = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "release.sp")
    lines = open(deck).read().splitlines()[1:]
    body = [x for x in lines if x.strip() != ".end" and not x.lower().startswith(("vvcc ", "vvdd "))]
    log = run_deck(c, "release", body)
    return echoed(log, "release_error_deg")


def measure(workdir, release=True, workers=2):
    """The model's parameters at the corner; release=False leaves out the release spread (relock's only input).
    Up to `workers` ngspice runs at a time: the release deck beside the band runs."""
    c = Corner(workdir)
    fref = FREF_HZ[c.name]
    p = {"corner": c.name, "fref_hz": fref, "n": N, "window_v": WINDOW_V}
    pool = ThreadPoolExecutor(max_workers=workers)
    rel = pool.submit(measure_release, c) if release else None

    # filter and vmid
    lpf, vmid = measure_filter(c)
    p["vmid_v"] = vmid
    p["lpf"] = lpf

    # coarse curves of every band
    coarse = np.array(list(pool.map(lambda b: band_run(c, b, COARSE_V, T_START, T_COARSE, 1.5e-9), range(16))))
    curves = np.array([np.interp(GRID_V, COARSE_V, coarse[b]) for b in range(16)])
    # pick the band as the search does: held at vmid, nearest N fref
    f_vmid = np.array([np.interp(vmid, COARSE_V, coarse[b]) for b in range(16)])
    band = int(np.argmin(np.abs(f_vmid - N * fref)))
    # settled curves of the bands that serve
    fine = [b for b in (band - 1, band, band + 1) if 0 <= b <= 15]
    for b in fine:
        levels = GRID_V if b == band else COARSE_V
        f = band_run(c, b, levels, T_START + T_SETTLE, T_SETTLE, 2e-9)
        curves[b] = f if b == band else np.interp(GRID_V, COARSE_V, f)
    v_lock = float(np.interp(N * fref, curves[band], GRID_V))
    # take Kvco across one grid step centred on the lock voltage
    half = (GRID_V[1] - GRID_V[0]) / 2
    kvco = float((np.interp(v_lock + half, GRID_V, curves[band]) - np.interp(v_lock - half, GRID_V, curves[band])) / (2 * half))
    p.update(lock_band=band, band_vctrl_v=GRID_V, band_f_hz=curves.tolist(), kvco_hz_per_v=kvco,
             vctrl_lock_v=v_lock, settled_bands=fine)

    # current stage at the lock point
    v, up, dn, c_pd = measure_pd(c)
    p["i_up_a"] = float(np.interp(v_lock, v, up))
    p["i_dn_a"] = float(np.interp(v_lock, v, dn))
    p["icp_max_v"] = compliance(v, up, v_lock, +1)
    p["icp_min_v"] = compliance(v, dn, v_lock, -1)

    # node totals: the filter's own, the pd's output, the varactors, the routes
    c_vco = port_capacitance(c, "vco_cap", [f"ven en 0 {c.vdd}"] + [
        f"vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}" for k in range(4)] + [
        f"vct vctrl 0 dc {v_lock:.4f} ac 1", VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f"], "vct")
    p["c_pd_f"], p["c_vco_f"] = c_pd, c_vco
    p["r1_ohm"], p["c1_f"], p["r3_ohm"] = lpf["r1_ohm"], lpf["c1_f"], lpf["r3_ohm"]
    p["c2_f"] = lpf["c2_f"] + c_pd + route_capacitance("icp")
    p["c3_f"] = lpf["c3_f"] + c_vco + route_capacitance("vctrl")

    # release spread about quadrature, at most the whole cycle
    if rel is not None:
        p["release_spread_deg"] = min(rel.result(), 180.0)
    pool.shutdown()
    return p


def save(p, path):
    with open(path, "w") as f:
        json.dump(p, f, indent=1)
        f.write("\n")


def load(path):
    with open(path) as f:
        return json.load(f)
