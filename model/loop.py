# grelock loop model
import math

import control
import numpy as np

SPREAD_POINTS = 7          # release phases over the spread, ends included
OFFSET = 0.005             # frequency offset of a relock start
TOL_S = 5e-12              # relock: within 5 ps of the final phase
TOL_PPM = 100.0            # relock: within 100 ppm of the reference
RELOCK_RUN_S = 1.5e-6      # relock run after the release
FINAL_S = 100e-9           # final phase: mean over the run's last 100 ns
STEPS_PER_REF = 64         # fixed steps a reference cycle


# form the filter
def icp_impedance(p, s):
    z1 = p["r1_ohm"] + 1 / (s * p["c1_f"])
    z3 = p["r3_ohm"] + 1 / (s * p["c3_f"])
    return 1 / (1 / z1 + s * p["c2_f"] + 1 / z3)


def filter_impedance(p, s):
    return icp_impedance(p, s) / (1 + s * p["r3_ohm"] * p["c3_f"])


# form the open loop
def open_loop(p, s):
    kpd = (p["i_up_a"] + p["i_dn_a"]) / np.pi
    t_sample = 1 / (2 * p["fref_hz"])
    z = filter_impedance(p, s)
    return kpd * z * 2 * np.pi * p["kvco_hz_per_v"] / (p["n"] * s) * np.exp(-s * t_sample / 2)


# form the open loop as a rational function, the delay by Pade
def open_loop_tf(p, pade_order=4):
    s = control.tf("s")
    kpd = (p["i_up_a"] + p["i_dn_a"]) / np.pi
    t_sample = 1 / (2 * p["fref_hz"])
    delay = control.tf(*control.pade(t_sample / 2, pade_order))
    z = filter_impedance(p, s)
    return control.minreal(kpd * z * 2 * np.pi * p["kvco_hz_per_v"] / (p["n"] * s) * delay, verbose=False)


# close the loop
def closed_loop(p, s):
    g = open_loop(p, s)
    return p["n"] * g / (1 + g)


def _omega(p):
    return 2 * np.pi * np.logspace(5, np.log10(p["fref_hz"]), 4000)


def bandwidth_hz(p):
    w = _omega(p)
    h = np.abs(closed_loop(p, 1j * w) / p["n"])
    below = np.nonzero(h < 1 / np.sqrt(2))[0]
    k = below[0]
    # interpolate the -3 dB point in log frequency
    x = np.log(w[k - 1:k + 1])
    y = 20 * np.log10(h[k - 1:k + 1])
    return float(np.exp(np.interp(-3.0103, y[::-1], x[::-1])) / (2 * np.pi))


def peaking_db(p):
    w = _omega(p)
    return float(20 * np.log10(np.max(np.abs(closed_loop(p, 1j * w) / p["n"]))))


def phase_margin_deg(p):
    w = _omega(p)
    g = control.frd(open_loop(p, 1j * w), w)
    _, pm, _, _, _, _ = control.stability_margins(g)
    return float(pm)


# tune the oscillator by band curve, carried on with its end slopes
def curve_hz(v_grid, f_band, vctrl):
    if vctrl < v_grid[0]:
        return f_band[0] + (vctrl - v_grid[0]) * (f_band[1] - f_band[0]) / (v_grid[1] - v_grid[0])
    if vctrl > v_grid[-1]:
        return f_band[-1] + (vctrl - v_grid[-1]) * (f_band[-1] - f_band[-2]) / (v_grid[-1] - v_grid[-2])
    return float(np.interp(vctrl, v_grid, f_band))


def fvco_hz(p, band, vctrl):
    return curve_hz(p["band_vctrl_v"], p["band_f_hz"][band], vctrl)


def vctrl_for(p, band, f_hz):
    return float(np.interp(f_hz, p["band_f_hz"][band], p["band_vctrl_v"]))


class LoopSim:
    """The switched loop in time, fixed steps: XOR, current stage, filter, oscillator, /N, release retimed by ref_p."""

    def __init__(self, p, fref_hz, step_s=None):
        self.p = p
        self.fref = fref_hz
        self.n = p["n"]
        self.step = step_s or 1 / (STEPS_PER_REF * fref_hz)
        self.vmid = p["vmid_v"]
        self.band = p["lock_band"]
        self.fvco_offset_hz = 0.0
        self.ref_on = True
        self.release_offset_deg = 0.0
        # filter state: C1, icp (C2), vctrl (C3)
        self.v = np.full(3, self.vmid)
        self.t_s = 0.0
        self.theta_ref = 0.0
        self.theta_fb = self._rst_phase()
        self.theta_rel = self.theta_fb
        # requests, and what the retiming flop passes on
        self.req = {"pd_en": False, "hold": True, "fb_rst": True}
        self.act = dict(self.req)
        self.curve_v = np.asarray(p["band_vctrl_v"], dtype=float)
        self.curve_f = np.asarray(p["band_f_hz"], dtype=float)
        self.t_release = float("nan")
        self.edges_t, self.edges_lag = [], []
        self._state_space()

    def _rst_phase(self):
        return (0.75 - self.release_offset_deg / 360.0) % 1.0

    # form the filter's state equations
    def _state_space(self):
        p = self.p
        r1, c1, c2, r3, c3 = p["r1_ohm"], p["c1_f"], p["c2_f"], p["r3_ohm"], p["c3_f"]
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                      [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                      [0, 1 / (r3 * c3), -1 / (r3 * c3)]])
        self.lam, self.vec = np.linalg.eig(a)
        self.lam, self.vec = self.lam.real, self.vec.real
        self.vec_inv = np.linalg.inv(self.vec)
        self.b = np.array([0, 1 / c2, 0])
        self._disc = {}

    def _discrete(self, h):
        if h not in self._disc:
            e = np.exp(self.lam * h)
            g = np.where(np.abs(self.lam * h) < 1e-12, h, (e - 1) / np.where(self.lam == 0, 1, self.lam))
            ad = self.vec @ np.diag(e) @ self.vec_inv
            bd = self.vec @ np.diag(g) @ self.vec_inv @ self.b
            if len(self._disc) > 64:
                self._disc.clear()
            self._disc[h] = (ad, bd)
        return self._disc[h]

    # set the band, the requests and the bench's conditions
    def set(self, band=None, pd_en=None, hold=None, fb_rst=None, ref_on=None, fvco_offset_hz=None):
        if band is not None:
            self.band = band
        if ref_on is not None:
            self.ref_on = ref_on
        if fvco_offset_hz is not None:
            self.fvco_offset_hz = fvco_offset_hz
        for name, value in (("pd_en", pd_en), ("hold", hold), ("fb_rst", fb_rst)):
            if value is not None:
                self.req[name] = bool(value)
        # assert at once
        if not self.req["pd_en"]:
            self.act["pd_en"] = False
        if self.req["hold"]:
            self.act["hold"] = True
        if self.req["fb_rst"]:
            self.act["fb_rst"] = True
            self.theta_fb = self._rst_phase()

    # start from holdover: C1 and vctrl at vctrl, pd off, feedback held
    def holdover(self, vctrl):
        self.req = {"pd_en": False, "hold": False, "fb_rst": True}
        self.act = dict(self.req)
        self.theta_fb = self._rst_phase()
        self.v[:] = vctrl

    def step_reference(self, step_deg):
        self.theta_ref += step_deg / 360.0

    def _release_pending(self):
        return any(self.act[k] != self.req[k] for k in self.act)

    def _release(self):
        if self.act["fb_rst"] and not self.req["fb_rst"]:
            self.theta_fb = self._rst_phase()
            self.theta_rel = self.theta_fb
            self.t_release = self.t_s
        self.act = dict(self.req)

    @property
    def vctrl(self):
        return float(self.v[2])

    def _fvco(self, vctrl):
        return curve_hz(self.curve_v, self.curve_f[self.band], vctrl) + self.fvco_offset_hz

    @property
    def fvco_hz(self):
        return self._fvco(self.v[2])

    @property
    def fb_cycles(self):
        return int(math.floor(self.theta_fb) - math.floor(self.theta_rel))

    @property
    def ref_cycles(self):
        return int(math.floor(self.theta_ref))

    @property
    def lag_s(self):
        return self.edges_lag[-1] if self.edges_lag else float("nan")

    @property
    def vwin_lo(self):
        return self.v[2] < self.p["window_v"][0]

    @property
    def vwin_hi(self):
        return self.v[2] > self.p["window_v"][1]

    # run fixed steps, then the remainder
    def advance(self, dt_s):
        t_end = self.t_s + dt_s
        while t_end - self.t_s > 1e-18:
            self._step(min(self.step, t_end - self.t_s))

    def _step(self, h):
        # split at the ref_p edge that releases
        if self._release_pending() and self.ref_on:
            to_edge = (math.floor(self.theta_ref) + 1 - self.theta_ref) / self.fref
            if to_edge <= h:
                if to_edge > 0:
                    self._substep(to_edge)
                self._release()
                h -= to_edge
        if h > 0:
            self._substep(h)

    def _substep(self, h):
        p = self.p
        f_old = self._fvco(self.v[2])
        fb_rate = 0.0 if self.act["fb_rst"] else f_old / self.n
        # time the XOR is high within the step
        xor_high = self._xor_high_time(h, fb_rate) if self.act["pd_en"] else 0.0
        # drive the filter with the current stage's mean current
        v_icp = self.v[1]
        i_up = p["i_up_a"] if v_icp < p["icp_max_v"] else 0.0
        i_dn = p["i_dn_a"] if v_icp > p["icp_min_v"] else 0.0
        i_mean = (xor_high * i_up - (h - xor_high) * i_dn) / h if self.act["pd_en"] else 0.0
        if self.act["hold"]:
            # tie C1 and vctrl to vmid
            g = 1 / p["r1_ohm"] + 1 / p["r3_ohm"]
            v_inf = self.vmid + i_mean / g
            self.v[1] = v_inf + (v_icp - v_inf) * math.exp(-h * g / p["c2_f"])
            self.v[0] = self.v[2] = self.vmid
        else:
            ad, bd = self._discrete(h)
            self.v = ad @ self.v + bd * i_mean
        # advance the divided phase
        theta0 = self.theta_fb
        if not self.act["fb_rst"]:
            self.theta_fb += (f_old + self._fvco(self.v[2])) / 2 / self.n * h
        # log each feedback rising edge's lag behind ref_p
        for k in range(int(math.floor(theta0)) + 1, int(math.floor(self.theta_fb)) + 1):
            dt_edge = (k - theta0) / (self.theta_fb - theta0) * h
            lag_cycles = (self.theta_ref + self.fref * dt_edge) % 1.0
            self.edges_t.append(self.t_s + dt_edge)
            self.edges_lag.append(lag_cycles / self.fref)
        self.theta_ref += self.fref * h
        self.t_s += h

    def _xor_high_time(self, h, fb_rate):
        # cut the step at every edge of ref_p and fb
        cuts = [0.0, h]
        for theta, rate in ((self.theta_ref, self.fref if self.ref_on else 0.0), (self.theta_fb, fb_rate)):
            if rate > 0:
                k0, k1 = int(math.floor(2 * theta)) + 1, int(math.floor(2 * (theta + rate * h)))
                cuts += [(k / 2 - theta) / rate for k in range(k0, k1 + 1)]
        cuts.sort()
        high = 0.0
        for a, b in zip(cuts[:-1], cuts[1:]):
            tm = (a + b) / 2
            ref = self.ref_on and ((self.theta_ref + self.fref * tm) % 1.0) < 0.5
            fb = ((self.theta_fb + fb_rate * tm) % 1.0) < 0.5
            high += (b - a) * (ref != fb)
        return high


# find the time to relock from one release
def settle_time_s(t, lag, t0, fref):
    final = np.mean(lag[t > t[-1] - FINAL_S])
    period = np.diff(t, prepend=np.nan)
    ok = (np.abs(lag - final) <= TOL_S) & (np.abs(period * fref - 1) <= TOL_PPM * 1e-6)
    bad = np.nonzero(~ok)[0]
    if len(bad) and bad[-1] == len(t) - 1:
        return float("inf")
    return (t[bad[-1] + 1] if len(bad) else t[0]) - t0


def relock_run(p, offset_deg, sign):
    fref = p["fref_hz"]
    band = p["lock_band"]
    sim = LoopSim(p, fref)
    sim.release_offset_deg = offset_deg
    sim.set(band=band)
    # start 0.5% off the lock frequency
    sim.holdover(vctrl_for(p, band, p["n"] * fref * (1 + sign * OFFSET)))
    sim.set(pd_en=True, fb_rst=False)
    sim.advance(RELOCK_RUN_S)
    t, lag = np.array(sim.edges_t), np.array(sim.edges_lag)
    return settle_time_s(t, lag, sim.t_release, fref)


def start_errors_deg(p):
    """The release's start errors against the lock phase: the release bench's first feedback rises less the
    detector's measured lock phase, else the spread about quadrature."""
    if "lock_phase_deg" in p and "release_phase_deg" in p:
        lo, hi = (x - p["lock_phase_deg"] for x in p["release_phase_deg"])
    else:
        lo, hi = -p["release_spread_deg"], p["release_spread_deg"]
    return np.linspace(lo, hi, SPREAD_POINTS)


def relock_ns(p):
    # the model's XOR balances at 180 I_dn / (I_up + I_dn) degrees, so the start is set against that
    model_lock = 180 * p["i_dn_a"] / (p["i_up_a"] + p["i_dn_a"])
    offsets = start_errors_deg(p) + model_lock - 90
    times = [relock_run(p, off, sign) for off in offsets for sign in (1, -1)]
    return float(max(times) * 1e9)


# run a reference phase step from lock
def phase_step(p, step_deg, t, settle_s=600e-9):
    fref = p["fref_hz"]
    band = p["lock_band"]
    sim = LoopSim(p, fref)
    sim.set(band=band)
    sim.holdover(vctrl_for(p, band, p["n"] * fref))
    sim.set(pd_en=True, fb_rst=False)
    sim.advance(settle_s)
    t0 = sim.t_s
    before = np.array(sim.edges_t) > t0 - FINAL_S
    final = np.mean(np.array(sim.edges_lag)[before])
    k = len(sim.edges_t)
    sim.step_reference(step_deg)
    sim.advance(float(np.max(t)) + 2 / fref)
    te = np.array(sim.edges_t[k:]) - t0
    err = np.array(sim.edges_lag[k:]) - final
    return np.interp(t, te, err)
