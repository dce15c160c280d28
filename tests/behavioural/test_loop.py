"""Behavioural loop tests (architecture: Loop (design point))."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
DECK = HERE / "loop.sp"

SETTLE_PS = 5.0          # settle band around the final phase (relock row: 5 ps)
HOLD_NS = 100.0          # the phase must stay in that band this long
WINDOW_NS = 100.0        # final phase, ripple and mean vctrl are taken over the run's last 100 ns

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix: 3.0k, 34p, 306.25meg."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def deck_values():
    """Numeric .param values and the filter's element values, read from loop.sp."""
    vals = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        m = re.match(r"\.param\s+(\w+)\s*=\s*([^{}\s]+)\s*$", line, re.I)
        if m:
            try:
                vals[m.group(1).lower()] = spice_number(m.group(2))
            except ValueError:
                pass
        elif words[0].upper() in ("R1", "C1", "C2", "R3", "C3"):
            vals[words[0].upper()] = spice_number(words[3])
    need = ["R1", "C1", "C2", "R3", "C3", "ipd", "fref", "ndiv", "kvco", "vmid", "foffset"]
    missing = [k for k in need if k not in vals]
    assert not missing, f"loop.sp lacks values the tests need: {missing}"
    return vals


def filter_impedances(v, f):
    """Exact Z(s) of the filter: icp node to ground, and the transimpedance icp current -> vctrl."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zc = lambda c: 1.0 / (s * c)
    par = lambda a, b: a * b / (a + b)
    z_icp = par(par(v["R1"] + zc(v["C1"]), zc(v["C2"])), v["R3"] + zc(v["C3"]))
    z_t = z_icp * zc(v["C3"]) / (v["R3"] + zc(v["C3"]))
    return z_icp, z_t


def loop_numbers(v, with_xor_lag=True):
    """Open-loop crossover, phase margin; closed-loop peaking and bandwidth (fb phase / ref phase)."""
    f = np.logspace(5, 9, 200001)
    s = 2j * np.pi * f
    kpd = 2 * v["ipd"] / np.pi                                  # A/rad, XOR with +-I output
    _, z_t = filter_impedances(v, f)
    lag = np.exp(-s / (4 * v["fref"])) if with_xor_lag else 1.0  # XOR's mean delay, 1/(4 fref)
    gain = kpd * z_t * 2 * np.pi * v["kvco"] / s / v["ndiv"] * lag
    ic = np.argmax(np.abs(gain) < 1.0)
    closed = np.abs(gain / (1 + gain))
    ib = np.argmax(closed < 1 / np.sqrt(2))
    return {"fc_mhz": f[ic] / 1e6, "pm_deg": 180 + np.degrees(np.angle(gain[ic])),
            "peaking_db": 20 * np.log10(closed.max()), "bw_mhz": f[ib] / 1e6,
            "zero_mhz": 1 / (2 * np.pi * v["R1"] * v["C1"]) / 1e6}


def ngspice(folder, deck_text, name):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the behavioural loop cannot run (a check that can't run fails)")
    (folder / name).write_text(deck_text)
    env = dict(os.environ, HOME=str(folder))   # no user .spiceinit
    res = subprocess.run([exe, "-b", name], cwd=folder, capture_output=True, text=True, timeout=300, env=env)
    log = res.stdout + res.stderr
    if res.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.I | re.M):
        pytest.fail(f"ngspice failed on {name} (rc {res.returncode}):\n{log[-3000:]}")
    return log


def read_raw(path):
    """ngspice binary raw file (real) -> dict of vectors by name."""
    if not path.exists():
        pytest.fail(f"ngspice wrote no {path.name}")
    data = path.read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode().splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
    i0 = head.index("Variables:")
    names = [head[i0 + 1 + j].split()[1] for j in range(nvar)]
    arr = np.frombuffer(data[k + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


def set_param(text, name, value):
    new, n = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
    assert n == 1, f"loop.sp must hold exactly one line '.param {name} = ...' (found {n})"
    return new


def rising_edges(t, x):
    i = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def analyse(w, v):
    """Lag of each fb rising edge after the ref rising edge before it; settling, ripple, polarity."""
    t = w["time"]
    tref = 1 / v["fref"]
    tr = rising_edges(t, w["v(ref)"])
    tf = rising_edges(t, w["v(fb)"])
    k = np.searchsorted(tr, tf) - 1
    tf, lag = tf[k >= 0], (tf - tr[np.maximum(k, 0)])[k >= 0]
    last = tf > t[-1] - WINDOW_NS * 1e-9
    assert last.sum() > 20, f"too few fb edges in the last {WINDOW_NS} ns ({last.sum()}): fb is not running"
    ref_lag = np.median(lag[last])
    dev = (lag - ref_lag + tref / 2) % tref - tref / 2           # wrap-safe deviation
    final = ref_lag + dev[last].mean()
    dev = dev - dev[last].mean()
    out = np.nonzero(np.abs(dev) > SETTLE_PS * 1e-12)[0]
    if len(out) == 0:
        settle = tf[0]
    elif out[-1] + 1 < len(tf):
        settle = tf[out[-1] + 1]
    else:
        settle = np.inf
    period = np.diff(tf)
    fout = np.nonzero(np.abs(period - tref) > 1e-4 * tref)[0]     # 100 ppm of the fb frequency
    fsettle = tf[fout[-1] + 2] if len(fout) and fout[-1] + 2 < len(tf) else (tf[1] if not len(fout) else np.inf)
    lw = t > t[-1] - WINDOW_NS * 1e-9
    early = t < 5e-9
    vc, icp = w["v(vctrl)"], w["v(icp)"]
    return {
        "lag_deg": final / tref * 360,
        "lag_thx_deg": np.degrees(-w["v(thx)"][lw].mean() / v["ndiv"]) % 360,
        "settle_ns": settle * 1e9,
        "held_ns": (t[-1] - settle) * 1e9,
        "freq_settle_ns": fsettle * 1e9,
        "vctrl_mean_v": vc[lw].mean(),
        "vctrl_ripple_v": (vc[lw].max() - vc[lw].min()) / 2,
        "icp_ripple_v": (icp[lw].max() - icp[lw].min()) / 2,
        "vctrl_slope0_v_per_us": np.polyfit(t[early], vc[early], 1)[0] * 1e-6,
        "lag0_deg": np.degrees(-w["v(thx)"][0] / v["ndiv"]),      # the phase state at t = 0
        "lag_10ns_deg": lag[np.searchsorted(tf, 10e-9)] / tref * 360,
        "lag_trace": (tf, lag / tref * 360),
    }


CASES = {"start_plus45": (45, 1), "start_minus45": (-45, 1), "pd_inverted": (45, -1)}


@pytest.fixture(scope="module")
def values():
    return deck_values()


@pytest.fixture(scope="module")
def runs(tmp_path_factory, values):
    base = DECK.read_text()
    res = {}
    for name, (err, sign) in CASES.items():
        folder = tmp_path_factory.mktemp(name)
        text = set_param(set_param(base, "err_deg", err), "pd_sign", sign)
        ngspice(folder, text, "loop.sp")
        res[name] = analyse(read_raw(folder / "loop.raw"), values)
        r = res[name]
        print(f"{name}: lag {r['lag_deg']:.3f} deg (thx {r['lag_thx_deg']:.3f}), settle {r['settle_ns']:.1f} ns "
              f"(5 ps), freq settle {r['freq_settle_ns']:.1f} ns (100 ppm), held {r['held_ns']:.1f} ns, "
              f"vctrl {r['vctrl_mean_v']:.4f} V, ripple vctrl +-{r['vctrl_ripple_v']:.4f} V, "
              f"icp +-{r['icp_ripple_v']:.4f} V")
    return res


def test_filter_impedance_matches_ngspice_ac(tmp_path, values):
    """Z(s) in numpy equals an ngspice AC run of the filter's element lines copied from loop.sp."""
    lines = [l for l in DECK.read_text().splitlines() if l.split()[:1] and l.split()[0] in ("R1", "C1", "C2", "R3", "C3")]
    assert len(lines) == 5, f"expected the five filter element lines in loop.sp, found {lines}"
    deck = "\n".join(["* filter AC, 1 A into icp", "Iin 0 icp dc 0 ac 1", *lines, ".ac dec 20 100k 1g",
                      ".control", "set num_threads=1", "run", "set filetype=binary",
                      "write ac.raw v(icp) v(vctrl)", ".endc", ".end", ""])
    ngspice(tmp_path, deck, "ac.sp")
    data = tmp_path.joinpath("ac.raw").read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode()
    assert "Flags: complex" in head, "AC raw file is not complex"
    npts = int(re.search(r"No. Points:\s*(\d+)", head).group(1))
    arr = np.frombuffer(data[k + 8:], dtype="<f8", count=3 * 2 * npts).reshape(npts, 3, 2)
    f = arr[:, 0, 0]
    z_sp_icp = arr[:, 1, 0] + 1j * arr[:, 1, 1]
    z_sp_t = arr[:, 2, 0] + 1j * arr[:, 2, 1]
    z_icp, z_t = filter_impedances(values, f)
    err = max(np.max(np.abs(z_sp_icp / z_icp - 1)), np.max(np.abs(z_sp_t / z_t - 1)))
    print(f"Z(s) numpy vs ngspice AC, 100 kHz-1 GHz: worst relative difference {err:.2e}")
    assert err < 1e-3, f"numpy Z(s) differs from the ngspice AC run of the same filter by {err:.2%}"


def test_open_loop_numbers(values):
    """Kpd 2I/pi, Kvco, N 16, exact Z(s), XOR lag 1/(4 fref): fc near 7.1 MHz, PM near 61 deg."""
    n = loop_numbers(values)
    n0 = loop_numbers(values, with_xor_lag=False)
    print(f"loop: zero {n['zero_mhz']:.3f} MHz, fc {n['fc_mhz']:.3f} MHz, PM {n['pm_deg']:.2f} deg "
          f"(without the XOR lag {n0['pm_deg']:.2f}), peaking {n['peaking_db']:.2f} dB, bandwidth {n['bw_mhz']:.2f} MHz")
    assert abs(n["fc_mhz"] - 7.1) < 0.2, f"crossover {n['fc_mhz']:.3f} MHz, plan 7.1 MHz"
    assert abs(n["pm_deg"] - 61.0) < 1.5, f"phase margin {n['pm_deg']:.2f} deg, plan 61 deg"
    assert 1.0 < n0["pm_deg"] - n["pm_deg"] < 4.0, "the XOR's lag of 1/(4 fref) should cost about 2 deg at fc"
    assert abs(n["peaking_db"] - 1.46) < 0.2, f"peaking {n['peaking_db']:.2f} dB, plan 1.46 dB"
    assert abs(n["bw_mhz"] - 11.5) < 0.5, f"bandwidth {n['bw_mhz']:.2f} MHz, plan 11.5 MHz"


@pytest.mark.parametrize("case", ["start_plus45", "start_minus45"])
def test_locks_at_quadrature(runs, case):
    r = runs[case]
    assert abs(r["lag0_deg"] - (90 + CASES[case][0])) < 2, (
        f"{case}: run started at a lag of {r['lag0_deg']:.1f} deg (phase state at t = 0), not 90{CASES[case][0]:+d}: the start is wrong")
    assert abs(r["lag_deg"] - 90) < 2, f"{case}: fb locks {r['lag_deg']:.2f} deg behind ref, not at quadrature (90)"
    assert abs(r["lag_thx_deg"] - r["lag_deg"]) < 0.5, (
        f"{case}: lag from edges {r['lag_deg']:.2f} deg and from the phase state {r['lag_thx_deg']:.2f} deg disagree")


@pytest.mark.parametrize("case", ["start_plus45", "start_minus45"])
def test_polarity_is_negative_feedback(runs, case):
    """Too much lag (fb late) must raise vctrl and speed the oscillator, and the reverse."""
    r, err = runs[case], CASES[case][0]
    assert np.sign(r["vctrl_slope0_v_per_us"]) == np.sign(err), (
        f"{case}: vctrl starts moving at {r['vctrl_slope0_v_per_us']:+.1f} V/us for a {err:+d} deg lag error: "
        "the pd's sign fights the correction")
    assert abs(r["lag_10ns_deg"] - 90) < abs(r["lag0_deg"] - 90), (
        f"{case}: after 10 ns the lag is {r['lag_10ns_deg']:.1f} deg, further from 90 than at the start "
        f"({r['lag0_deg']:.1f}): positive feedback")


def test_inverted_pd_does_not_hold_quadrature(runs):
    """Negative control: with icp = -I while the XOR is high the loop must leave 90 deg (for 270)."""
    r = runs["pd_inverted"]
    assert abs(r["lag_deg"] - 90) > 45, (
        f"with the pd's sign inverted fb still sits {r['lag_deg']:.1f} deg behind ref: the lock test cannot tell polarity")
    assert abs(r["lag_deg"] - 270) < 5, f"inverted pd settled at {r['lag_deg']:.1f} deg, expected the mirror point 270"


@pytest.mark.parametrize("case", ["start_plus45", "start_minus45"])
def test_settles_within_5ps_and_holds(runs, case):
    r = runs[case]
    assert np.isfinite(r["settle_ns"]), f"{case}: phase never settles to within {SETTLE_PS} ps of its final value"
    assert r["held_ns"] >= HOLD_NS, (
        f"{case}: settled at {r['settle_ns']:.1f} ns but held only {r['held_ns']:.1f} ns (needs {HOLD_NS})")
    assert r["settle_ns"] < 400, f"{case}: settling to {SETTLE_PS} ps takes {r['settle_ns']:.1f} ns (relock limit 400)"


def test_settle_time_in_plan_range(runs):
    """The slower of the two 45 deg starts (with the 0.5% offset) lands within a few hundred ns."""
    worst = max(runs["start_plus45"]["settle_ns"], runs["start_minus45"]["settle_ns"])
    assert 150 < worst < 400, f"slower 45 deg start settles in {worst:.1f} ns; plan: relock 279 ns nominal, < 355 worst"


@pytest.mark.parametrize("case", ["start_plus45", "start_minus45"])
def test_ripple_and_operating_point(runs, values, case):
    r = runs[case]
    expect = values["vmid"] + values["foffset"] / values["kvco"]
    assert abs(r["vctrl_mean_v"] - expect) < 0.01, (
        f"{case}: locked vctrl {r['vctrl_mean_v']:.4f} V, the offset needs {expect:.4f} V (Kvco or f0 wrong)")
    assert 0.02 < r["vctrl_ripple_v"] < 0.06, f"{case}: vctrl ripple +-{r['vctrl_ripple_v']:.4f} V, plan +-0.04 V"
    assert 0.10 < r["icp_ripple_v"] < 0.30, f"{case}: icp ripple +-{r['icp_ripple_v']:.4f} V, plan +-0.2 V"
