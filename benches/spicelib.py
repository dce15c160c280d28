"""Shared helpers of the command benches."""
import os
import re
import shutil
import subprocess

import numpy as np

LV_LIMIT = 1.32
HV_LIMIT = 3.6
SUB_LIMIT = 2.625
HBT_LIMITS = {  # vce_max, vbe_max (reverse), vbc_max (reverse), from the kit model cards
    "npn13g2": (1.6, 1.6, 5.1),
    "npn13g2l": (1.6, 1.6, 5.1),
    "npn13g2v": (2.2, 1.6, 7.0),
}
MOS_MODELS = {"sg13_lv_nmos": ("n", LV_LIMIT), "sg13_lv_pmos": ("p", LV_LIMIT),
              "sg13_hv_nmos": ("n", HV_LIMIT), "sg13_hv_pmos": ("p", HV_LIMIT)}
GROUND = {"0", "gnd"}


class SimError(RuntimeError):
    pass


def read_raw(path):
    """Binary ngspice raw file (one real plot) -> dict of lower-case vector names ('time', 'v(x1.n)', ...)."""
    with open(path, "rb") as f:
        data = f.read()
    pos = data.find(b"Binary:\n")
    if pos < 0:
        raise SimError(f"{path}: not a binary raw file")
    header = data[:pos].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise SimError(f"{path}: unreadable header")
    arr = np.frombuffer(data[pos + 8:pos + 8 + 8 * nvars * npoints], dtype="<f8")
    if arr.size != nvars * npoints:
        raise SimError(f"{path}: truncated data ({arr.size} of {nvars * npoints} values)")
    arr = arr.reshape(npoints, nvars)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def with_progress(lines, every):
    """Control lines with a stop every `every` seconds of the first tran, each echoing 'progress_ns = T' and
    resuming: the sign-off's start-up file sets norefvalue, which silences ngspice's own progress lines."""
    k = next(i for i, l in enumerate(lines) if l.split()[:1] == ["tran"])
    tstop = float(lines[k].split()[2])
    marks = [every * j for j in range(1, int(tstop / every - 1e-9) + 1)]
    stops = [f"stop when time > {t:.4e}" for t in marks]
    after = []
    for j, t in enumerate(marks, start=1):
        after += [f"echo progress_ns = {t * 1e9:.1f}", f"delete {j}", "resume"]
    return lines[:k] + stops + [lines[k]] + after + lines[k + 1:]


def run_ngspice(deck_path, folder, log_name=None, progress=None, usage=None):
    """Run `ngspice -b deck` in folder; raise SimError on a non-zero exit or an error line in the log.
    With progress set, print '# progress: T ns simulated' for each 'progress_ns = T' line of the run (see
    with_progress); with usage (a dict) given, store the run's CPU seconds in usage["cpu_s"]."""
    log_name = log_name or os.path.basename(deck_path) + ".log"
    log_path = os.path.join(folder, log_name)
    command = ["ngspice", "-b", os.path.basename(deck_path)]
    # unbuffer ngspice's output so that its progress lines arrive as they are printed
    if progress is not None and shutil.which("stdbuf"):
        command = ["stdbuf", "-o0"] + command
    proc = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(log_path, "wb") as log:
        for line in iter(proc.stdout.readline, b""):
            log.write(line)
            m = re.match(rb"progress_ns = (\S+)", line) if progress is not None else None
            if m:
                print(f"# {progress}: {m.group(1).decode()} ns simulated", flush=True)
    # reap the run here to read its own CPU time
    _, status, rusage = os.wait4(proc.pid, 0)
    proc.returncode = rc = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = rusage.ru_utime + rusage.ru_stime
    text = open(log_path, errors="replace").read()
    bad = [l for l in re.split(r"[\r\n]+", text)
           if re.search(r"^\s*(error|fatal)|timestep too small|singular matrix|no such vector", l, re.I)]
    if rc != 0 or bad:
        raise SimError(f"ngspice failed on {deck_path} (exit {rc}): {' | '.join(bad[:3])}; log {log_path}")
    return text


def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level, rising or falling (linear interpolation between time points)."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def _join_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def parse_subckts(text):
    """-> {name: (ports, [instance token lists])} for every .subckt in text (lower case)."""
    subs = {}
    cur = None
    for line in _join_lines(text):
        low = line.lower()
        toks = low.split()
        if toks[0] == ".subckt":
            ports = [t for t in toks[2:] if "=" not in t and t != "params:"]
            cur = (toks[1], ports, [])
            subs[toks[1]] = (ports, cur[2])
        elif toks[0] == ".ends":
            cur = None
        elif cur is not None and toks[0][0] == "x":
            cur[2].append(toks)
    return subs


def _split_instance(toks):
    """x-line tokens -> (name, nodes, model, params)."""
    body = [t for t in toks[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
    return toks[0], body[:-1], body[-1], params


class Device:
    def __init__(self, path, model, nodes):
        self.path, self.model, self.nodes = path, model, nodes

    def __repr__(self):
        return f"{self.path} ({self.model})"


def kit_devices(netlist_text, top_lines):
    """Flatten the top-level x-lines through the subcircuits in netlist_text to kit MOS and HBT devices.
    Node names are those of ngspice's raw file: 'xcore.xvco.tank_p' inside, plain at the top, '0' for ground."""
    subs = parse_subckts(netlist_text)
    devices = []

    def walk(toks, prefix, nodemap):
        name, nodes, model, _ = _split_instance(toks)
        mapped = [nodemap.get(n, n) for n in nodes]
        mapped = ["0" if m in GROUND else m for m in mapped]
        path = f"{prefix}{name}"
        if model in MOS_MODELS:
            devices.append(Device(path, model, dict(zip("dgsb", mapped))))
        elif model in HBT_LIMITS:
            devices.append(Device(path, model, dict(zip(["c", "b", "e", "bn"], mapped))))
        elif model in subs:
            ports, insts = subs[model]
            if len(ports) != len(mapped):
                raise SimError(f"{path}: {len(mapped)} nodes for subcircuit {model} of {len(ports)} ports")
            inner = dict(zip(ports, mapped))

            def local(n, inner=inner, path=path):
                if n in inner:
                    return inner[n]
                return "0" if n in GROUND else f"{path}.{n}"
            for t in insts:
                n2, nodes2, model2, p2 = _split_instance(t)
                walk([n2] + [local(n) for n in nodes2] + [model2] + [f"{k}={v}" for k, v in p2.items()],
                     path + ".", {})
        # other kit cells (rppd, cap_cmim) carry no stress rule here

    for line in top_lines:
        walk(line.lower().split(), "", {})
    return devices


def _v(raw, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in raw:
        raise SimError(f"node {node} is not in the raw file (save all node voltages)")
    return raw[key]


def stress_checks(devices):
    """The stress rules as (expression, limit, text) for ngspice's own vector arithmetic, so a long run need not
    write every node to disk: `let` each vecmax(expression) after tran and echo it (see stress_control)."""
    out = []

    def v(node):
        return "0" if node == "0" else f"v({node})"

    for d in devices:
        n = {k: v(x) for k, x in d.nodes.items()}
        if d.model in MOS_MODELS:
            kind, lim = MOS_MODELS[d.model]
            for a in "dsb":
                out.append((f"abs({n['g']}-{n[a]})", lim, f"{d.path} {d.model} |g-{a}|"))
            out.append((f"abs({n['d']}-{n['s']})", lim, f"{d.path} {d.model} |d-s|"))
            if kind == "n" and d.nodes["b"] == "0":
                out.append((f"{n['d']}", SUB_LIMIT, f"{d.path} {d.model} drain to substrate"))
                out.append((f"{n['s']}", SUB_LIMIT, f"{d.path} {d.model} source to substrate"))
            if kind == "p":
                out.append((f"{n['b']}", SUB_LIMIT, f"{d.path} {d.model} n-well to substrate"))
        else:
            vce, vbe, vbc = HBT_LIMITS[d.model]
            out.append((f"{n['c']}-{n['e']}", vce, f"{d.path} {d.model} c-e"))
            out.append((f"{n['e']}-{n['b']}", vbe, f"{d.path} {d.model} e-b reverse"))
            out.append((f"{n['c']}-{n['b']}", vbc, f"{d.path} {d.model} c-b reverse"))
            out.append((f"{n['c']}-{n['bn']}", SUB_LIMIT, f"{d.path} {d.model} collector to substrate"))
    # a check whose expression is a constant (both nodes ground) says nothing: drop it
    return [c for c in out if "v(" in c[0]]


def stress_control(checks):
    """ngspice control lines that echo 'stress_k = peak' for each check."""
    lines = []
    for k, (expr, _, _) in enumerate(checks):
        lines.append(f"let stress_{k} = vecmax({expr})")
        lines.append(f"echo stress_{k} = $&stress_{k}")
    return lines


def stress_from_log(checks, log_text):
    """Least margin and its text from the echoed peaks; a missing peak is an error, never a pass."""
    peaks = dict(re.findall(r"^stress_(\d+) = (\S+)", log_text, re.M))
    worst = (np.inf, "")
    for k, (_, lim, what) in enumerate(checks):
        if str(k) not in peaks:
            raise SimError(f"stress peak {k} ({what}) was not printed")
        peak = float(peaks[str(k)])
        if lim - peak < worst[0]:
            worst = (lim - peak, f"{what} peak {peak:.3f} V, limit {lim} V")
    return worst


def stress_margin(devices, raw, mask=None):
    """Least margin (V) of any device to its limit over the run (or over the samples where mask is true),
    and a text naming the worst device and pair."""
    if not devices:
        raise SimError("no kit device to judge")
    worst = (np.inf, "")

    def judge(dev, what, v, limit):
        nonlocal worst
        v = np.asarray(v, dtype=float)
        if v.ndim and mask is not None:
            v = v[mask]
        peak = float(np.max(v)) if v.ndim else float(v)
        m = limit - peak
        if m < worst[0]:
            worst = (m, f"{dev.path} {dev.model} {what} peak {peak:.3f} V, limit {limit} V")

    for d in devices:
        n = {k: _v(raw, x) for k, x in d.nodes.items()}
        if d.model in MOS_MODELS:
            kind, lim = MOS_MODELS[d.model]
            for a in "dsb":
                judge(d, f"|g-{a}|", np.abs(n["g"] - n[a]), lim)
            judge(d, "|d-s|", np.abs(n["d"] - n["s"]), lim)
            if kind == "n" and d.nodes["b"] == "0":
                judge(d, "drain to substrate", n["d"], SUB_LIMIT)
                judge(d, "source to substrate", n["s"], SUB_LIMIT)
            if kind == "p":
                judge(d, "n-well to substrate", n["b"], SUB_LIMIT)
        else:
            vce, vbe, vbc = HBT_LIMITS[d.model]
            judge(d, "c-e", n["c"] - n["e"], vce)
            judge(d, "e-b reverse", n["e"] - n["b"], vbe)
            judge(d, "c-b reverse", n["c"] - n["b"], vbc)
            judge(d, "collector to substrate", n["c"] - n["bn"], SUB_LIMIT)
    return worst
