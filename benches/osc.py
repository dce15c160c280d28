#!/usr/bin/env python3
"""Oscillator bench: band sweep, enable and pushing."""
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spicelib  # noqa: E402
from model import params  # noqa: E402

VSECT = [0.3, 0.7, 1.2, 1.7, 2.2]               # vctrl sections, V (tuning is monotonic: the window's ends bound it)
WINDOW = (0.7, 1.7)                            # settled control window
T_FIRST = 3.0e-9      # first section: start-up and settling, s
T_SECT = 2.0e-9       # every later section, s (0.2 ns ramp, then flat)
T_RAMP = 0.2e-9
TSTEP = params.STEP   # the model's method and step, shown to converge by a run at half the step
NCYC = 5              # cycles averaged at the end of each section
C_OUT, C_BUF = 40e-15, 30e-15
TOP = "xvco vctrl b0 b1 b2 b3 en out_p out_n buf_p buf_n vcc vdd 0 vco"
T_EN = 1.0e-9         # enable transient: en rises here (100 ps edge)
T_KICK = 1.0e-9       # enable transient: the tank's kick after en rises (the tail is on by then)
T_ENABLE = 10e-9      # enable transient's length
VC_PUSH = 1.2         # vctrl of the pushing runs
DV_STATIC = 0.025     # vcc step of the static pushing, V
A_TONE, F_TONE = 5e-3, 20e6   # vcc tone of the dynamic pushing
T_SETTLE = 4e-9       # pushing runs: start of the measured span
T_STATIC = 8e-9       # static pushing runs' end
T_TONE = T_SETTLE + 1 / F_TONE  # tone run's end: one tone period measured


def section_edges():
    """(start, end) of each flat section's span (the ramp into it included in the span)."""
    edges, t = [], 0.0
    for i in range(len(VSECT)):
        d = T_FIRST if i == 0 else T_SECT
        edges.append((t, t + d))
        t += d
    return edges


def vctrl_pwl():
    pts, t = [(0.0, VSECT[0])], 0.0
    for i, (t0, t1) in enumerate(section_edges()):
        if i > 0:
            pts.append((t0 + T_RAMP, VSECT[i]))
        pts.append((t1, VSECT[i]))
    return " ".join(f"{t:.4e} {v}" for t, v in pts)


def logic_bits(bits):
    """The band code from the logic's outputs, 1 kOhm."""
    return [x for k in range(4) for x in (f"vb{k} b{k}_src 0 {'vdd' if bits[k] else '0'}", f"rb{k} b{k}_src b{k} 1k")]


def write_deck(folder, band, header, netlist, nodes, step=TSTEP, name=None):
    bits = [(band >> k) & 1 for k in range(4)]
    name = name or f"band_{band:02d}"
    tstop = section_edges()[-1][1]
    lines = [f"* osc bench: band {band}",
             f".include {header}",
             f".include {netlist}",
             "vcc vcc 0 'vcc'",
             "vdd vdd 0 'vdd'",
             "ven en_src 0 'vdd'", "ren en_src en 1k"]
    lines += logic_bits(bits)
    lines += params.filter_lines(f"pwl({vctrl_pwl()})") + [
              TOP,
              f"cl_outp out_p 0 {C_OUT}", f"cl_outn out_n 0 {C_OUT}",
              f"cl_bufp buf_p 0 {C_BUF}", f"cl_bufn buf_n 0 {C_BUF}",
              "* start-up kick: 1 mA for 60 ps into out_p",
              "ikick 0 out_p pwl(0 0 20p 1m 80p 1m 100p 0)",
              f".tran {step:.3e} {tstop:.4e} 0 {step:.3e}",
              f".options method={params.METHOD} rshunt=1e12",
              ".control",
              "save time " + " ".join(f"v({n})" for n in nodes),
              "run",
              f"write {name}.raw",
              ".endc",
              ".end"]
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def write_plain(folder, name, header, netlist, nodes, band, vctrl, tstop=None, vcc="'vcc'", en="'vdd'",
                kick="pwl(0 0 20p 1m 80p 1m 100p 0)"):
    """One deck: a band at a fixed vctrl; an operating point (tstop None) or a transient from t = 0."""
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [f"* osc bench: {name}",
             f".include {header}",
             f".include {netlist}",
             f"vcc vcc 0 {vcc}",
             "vdd vdd 0 'vdd'",
             f"ven en_src 0 {en}", "ren en_src en 1k"]
    lines += logic_bits(bits)
    lines += params.filter_lines(vctrl) + [
              TOP,
              f"cl_outp out_p 0 {C_OUT}", f"cl_outn out_n 0 {C_OUT}",
              f"cl_bufp buf_p 0 {C_BUF}", f"cl_bufn buf_n 0 {C_BUF}"]
    if tstop is None:
        lines += [".options rshunt=1e12", ".control", "op"]
    else:
        lines += [f"ikick 0 out_p {kick}",
                  f".tran {TSTEP:.3e} {tstop:.4e} 0 {TSTEP:.3e}",
                  f".options method={params.METHOD} rshunt=1e12",
                  ".control",
                  "save time i(vcc) " + " ".join(f"v({n})" for n in nodes),
                  "run"]
    lines += [f"write {name}.raw", ".endc", ".end"]
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def run_plain(folder, name, *args, **kw):
    deck = write_plain(folder, name, *args, **kw)
    spicelib.run_ngspice(deck, folder)
    return spicelib.read_raw(os.path.join(folder, f"{name}.raw"))


def span_crossings(raw, t0, t1, what):
    t = raw["time"]
    tc = spicelib.crossings(t, raw["v(out_p)"] - raw["v(out_n)"])
    c = tc[(tc > t0) & (tc <= t1)]
    if len(c) < NCYC + 1 or t1 - c[-1] > 2 * (c[-1] - c[0]) / (len(c) - 1):
        raise spicelib.SimError(f"{what}: oscillator not running over {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    return c


def tone_swing_hz(c0, c1, f0):
    """Frequency swing at F_TONE from the tone run's crossing times c1 against c0."""
    n = min(len(c0), len(c1))
    if n < 100 or abs(len(c0) - len(c1)) > 1:
        raise spicelib.SimError(f"tone runs: {len(c0)} and {len(c1)} crossings do not pair")
    d = c1[:n] - c0[:n]
    k = np.arange(n, dtype=float)
    w = 2 * np.pi * F_TONE
    a = np.column_stack([np.ones_like(k), k, k * k, np.cos(w * c0[:n]), np.sin(w * c0[:n])])
    coef, *_ = np.linalg.lstsq(a, d, rcond=None)
    return float(np.hypot(coef[3], coef[4])) * w * f0


def measure(raw, band):
    t = raw["time"]
    vd = raw["v(out_p)"] - raw["v(out_n)"]
    tc = spicelib.crossings(t, vd)
    freqs, levels = [], []
    for (t0, t1), vc in zip(section_edges(), VSECT):
        c = tc[(tc > t0) & (tc <= t1)]
        if len(c) < NCYC + 1:
            raise spicelib.SimError(f"band {band}, vctrl {vc}: {len(c)} crossings, oscillator not running")
        c = c[-(NCYC + 1):]
        if t1 - c[-1] > 2 * (c[-1] - c[0]) / NCYC:
            raise spicelib.SimError(f"band {band}, vctrl {vc}: oscillation stopped before the section's end")
        freqs.append(NCYC / (c[-1] - c[0]))
        m = (t >= c[0]) & (t <= c[-1])
        lv = []
        for n in ("out_p", "out_n", "buf_p", "buf_n"):
            x = raw[f"v({n})"][m]
            lv += [float(x.mean()), float(min(x.max() - x.mean(), x.mean() - x.min()))]
        levels.append(lv)
    return np.array(freqs), levels


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    net_text = open(netlist).read()
    devices = spicelib.kit_devices(net_text, [TOP])
    # every node of the block's kit devices (all of the block's own nodes) and the ports
    nodes = sorted({n for d in devices for n in d.nodes.values() if n != "0"}
                   | {"out_p", "out_n", "buf_p", "buf_n", "vctrl"})

    f = np.zeros((16, len(VSECT)))
    margin, worst = np.inf, ""
    level_rows = []
    for band in range(16):
        deck = write_deck(folder, band, header, netlist, nodes)
        spicelib.run_ngspice(deck, folder)
        raw = spicelib.read_raw(os.path.join(folder, f"band_{band:02d}.raw"))
        f[band], levels = measure(raw, band)
        m, text = spicelib.stress_margin(devices, raw)
        if m < margin:
            margin, worst = m, f"band {band}: {text}"
        level_rows += [[band, vc] + lv for vc, lv in zip(VSECT, levels)]
        print(f"# band {band} done", flush=True)

    with open(os.path.join(folder, "bands.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(16):
            for vc, fv in zip(VSECT, f[b]):
                fh.write(f"{b},{vc},{fv / 1e9:.5f}\n")
    with open(os.path.join(folder, "levels.csv"), "w") as fh:
        fh.write("band,vctrl,out_p_cm_v,out_p_pk_v,out_n_cm_v,out_n_pk_v,buf_p_cm_v,buf_p_pk_v,buf_n_cm_v,buf_n_pk_v\n")
        for r in level_rows:
            fh.write(",".join(f"{x:.4f}" if isinstance(x, float) else str(x) for x in r) + "\n")
    win = [i for i, v in enumerate(VSECT) if WINDOW[0] <= v <= WINDOW[1]]
    i12 = VSECT.index(VC_PUSH)
    lock = int(np.argmin(np.abs(f[:, i12] - 4.9e9)))
    print(f"# lock band {lock}: {f[lock, i12] / 1e9:.4f} GHz at vctrl {VC_PUSH} V", flush=True)

    # rerun the lock band at half the step
    deck = write_deck(folder, lock, header, netlist, ["out_p", "out_n", "buf_p", "buf_n"], TSTEP / 2,
                      f"band_{lock:02d}_half")
    spicelib.run_ngspice(deck, folder)
    f_half, _ = measure(spicelib.read_raw(os.path.join(folder, f"band_{lock:02d}_half.raw")), lock)
    step_err = params.check_step(f[lock], f_half)
    print(f"band_step_err_pct = {step_err:.4f}", flush=True)

    def judge(raw, what):
        nonlocal margin, worst
        m, text = spicelib.stress_margin(devices, raw)
        if m < margin:
            margin, worst = m, f"{what}: {text}"

    # hold en low
    i_off = None
    for band in (0, 15):
        for vc in (VSECT[0], VSECT[-1]):
            raw = run_plain(folder, f"off_b{band:02d}_v{vc}", header, netlist, nodes, band, vc, en="0")
            judge(raw, f"en low, band {band}, vctrl {vc}")
            if band == 0 and i_off is None:
                i_off = -float(raw["i(vcc)"][0])
    print("# en low: operating points done", flush=True)

    # raise en with the tank starting
    en_pwl = f"pwl(0 0 {T_EN:.4e} 0 {T_EN + 100e-12:.4e} 'vdd')"
    t_k = T_EN + T_KICK
    kick = f"pwl(0 0 {t_k:.4e} 0 {t_k + 20e-12:.4e} 1m {t_k + 80e-12:.4e} 1m {t_k + 100e-12:.4e} 0)"
    for band in (15,):
        raw = run_plain(folder, f"enable_b{band:02d}", header, netlist, nodes, band, VC_PUSH, tstop=T_ENABLE,
                        en=en_pwl, kick=kick)
        span_crossings(raw, T_ENABLE - 2e-9, T_ENABLE, f"enable, band {band}")
        judge(raw, f"en rising, band {band}")
        print(f"# en rising: band {band} done", flush=True)

    # push: vcc step between settled runs, then a 20 MHz tone against the run without it
    fpush, cpush = [], []
    for name, vcc, tstop in (("push_nom", "'vcc'", T_TONE), ("push_step", f"'vcc+{DV_STATIC}'", T_STATIC),
                             ("push_tone", f"sin('vcc' {A_TONE} {F_TONE:.4e})", T_TONE)):
        raw = run_plain(folder, name, header, netlist, nodes, lock, VC_PUSH, tstop=tstop, vcc=vcc)
        c = span_crossings(raw, T_SETTLE, tstop, name)
        cpush.append(c)
        cs = c[c <= T_STATIC]
        fpush.append((len(cs) - 1) / (cs[-1] - cs[0]))
        if name == "push_nom":
            m = (raw["time"] >= T_SETTLE) & (raw["time"] <= T_STATIC)
            i_on = -float(np.trapezoid(raw["i(vcc)"][m], raw["time"][m]) / (raw["time"][m][-1] - raw["time"][m][0]))
        judge(raw, name)
    swing = tone_swing_hz(cpush[0], cpush[2], fpush[0])
    print("# pushing runs done", flush=True)

    with open(os.path.join(folder, "stress.txt"), "w") as fh:
        fh.write(f"least margin {margin:.4f} V at {worst}\n")
    print(f"# least stress margin at {worst}", flush=True)

    fw = f[:, win]
    lo, hi = fw.min(axis=1), fw.max(axis=1)
    overlap = min((min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])) / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1])
                  for b in range(15)) * 100
    i07, i17 = VSECT.index(0.7), VSECT.index(1.7)
    kvco = (f[:, i17] - f[:, i07]) / 1.0
    figures = {
        "f_low_ghz": lo[0] / 1e9,
        "f_high_ghz": hi[15] / 1e9,
        "overlap_pct": overlap,
        "stress_margin_v": margin,
        "reach_max_ghz": f.max() / 1e9,
        "reach_min_ghz": f.min() / 1e9,
        "kvco_min_mhz_per_v": kvco.min() / 1e6,
        "kvco_max_mhz_per_v": kvco.max() / 1e6,
        "lock_band": lock,
        "kvco_lock_mhz_per_v": kvco[lock] / 1e6,
        "pushing_mhz_per_v_static": (fpush[1] - fpush[0]) / DV_STATIC / 1e6,
        "pushing_mhz_per_v_20mhz": swing / A_TONE / 1e6,
        "i_vcc_ma": i_on * 1e3,
        "i_vcc_off_ma": i_off * 1e3,
    }
    for k, v in figures.items():
        if not np.isfinite(v):
            raise spicelib.SimError(f"{k} is not a number")
    for k, v in figures.items():
        print(f"{k} = {v:.4f}")
    use = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = use.ru_utime + use.ru_stime + kids.ru_utime + kids.ru_stime
    print(f"# cpu {cpu:.0f} s ({cpu / 60:.1f} min) for the corner")


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimError, KeyError, OSError, ValueError) as e:
        print(f"osc: failed: {e}", file=sys.stderr)
        sys.exit(1)
