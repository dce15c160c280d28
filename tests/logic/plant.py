# Plant of the logic bench: the analog loop around the logic
import json
import random

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.loop import LoopSim, fvco_hz

REF_OK_NS = 20.0        # refrx's missing-pulse detector, each way
HYST_V = 0.02           # vwin's hysteresis
READ_AT = 0.25          # requests read a quarter cycle after the reference edge
EDGE_AT = (0.70, 0.95)  # feedback edges placed within each half of a reference cycle
STEPS_PER_REF = 8       # model steps a reference cycle
APERTURE_PS = 1         # a feedback edge this far before or after the reference edge, in aperture mode


def load(path):
    with open(path) as f:
        return json.load(f)


def reach_hz(p, inset_v=0.0):
    """Lowest and highest oscillator frequency that the control window, less inset_v at each end, reaches."""
    lo_v, hi_v = p["window_v"]
    return fvco_hz(p, 0, lo_v + inset_v), fvco_hz(p, 15, hi_v - inset_v)


def top_hz(p):
    """Band 15's frequency at the current stage's upper compliance."""
    return fvco_hz(p, 15, p["icp_max_v"])


class Plant:
    def __init__(self, dut, p, fref_hz):
        self.dut = dut
        self.p = p
        self.fref = fref_hz
        self.tref_ps = 1e12 / fref_hz
        self.sim = LoopSim(p, fref_hz, step_s=1 / (STEPS_PER_REF * fref_hz))
        self.ref_on = True
        self.ref_ok = 1
        self.ref_div = 0
        self.fb_div = 0
        self.fb_prev = 0
        self.cycle = 0
        self.t0_ps = 0.0
        self.last_edge_ps = 0.0
        self.first_edge_ps = 0.0
        self.lo = 0
        self.hi = 0
        self.offset_hz = 0.0
        self.offset_step_hz = 0.0
        self.offset_limit_hz = 0.0
        self.icp_zero = False
        self.resolve = None
        self.pending = 0

    # drive the pins to their idle levels
    def idle(self):
        d = self.dut
        d.clk_ref.value = 0
        d.fb_q0.value = 0
        d.fb_q1.value = 0
        d.ref_ok.value = 1
        d.vwin_lo.value = 0
        d.vwin_hi.value = 0

    def ref_stop(self):
        self.ref_on = False

    def ref_start(self):
        self.ref_on = True

    def ramp(self, step_hz_per_cycle, limit_hz):
        """Move the oscillator's frequency by a step each reference cycle, up to a limit (temperature)."""
        self.offset_step_hz = step_hz_per_cycle
        self.offset_limit_hz = limit_hz

    def aperture(self, seed):
        """Place every feedback edge on the next reference edge, 1 ps before or after it as a seeded generator draws.

        One reference edge in four is a clk_ref rise, so the synchronisers take the new count or the old one at
        random, as a locked loop whose feedback edge sits in their aperture would make them."""
        self.resolve = random.Random(seed)

    async def _feedback(self, n):
        for k in range(n):
            if k:
                await Timer(100, "ps")
            self.fb_div = (self.fb_div + 1) % 4
            self.dut.fb_q0.value = 1 if self.fb_div in (1, 2) else 0
            self.dut.fb_q1.value = 1 if self.fb_div in (2, 3) else 0

    async def wait(self, ref_cycles):
        await Timer(round(ref_cycles * self.tref_ps), "ps")

    async def _at(self, t_ps):
        delta = round(t_ps) - round(get_sim_time("ps"))
        if delta > 0:
            await Timer(delta, "ps")

    def _bit(self, sig):
        return int(sig.value)

    async def run(self):
        d = self.dut
        t_ref = self.tref_ps
        self.t0_ps = get_sim_time("ps") + t_ref
        while True:
            t = self.t0_ps + self.cycle * t_ref

            # pass the feedback edges held for this reference edge, before it or after it
            late = self.pending and self.resolve.random() < 0.5
            if self.pending and not late:
                await self._at(t - APERTURE_PS)
                await self._feedback(self.pending)
                self.pending = 0
            await self._at(t)

            # step the reference divider
            if self.ref_on:
                if t - self.last_edge_ps > 1.5 * t_ref:
                    self.first_edge_ps = t
                self.last_edge_ps = t
                self.ref_div = (self.ref_div + 1) % 4
                d.clk_ref.value = 1 if self.ref_div in (1, 2) else 0

            # detect the missing reference
            if self.ref_on and t - self.first_edge_ps >= REF_OK_NS * 1e3:
                self.ref_ok = 1
            if not self.ref_on and t - self.last_edge_ps >= REF_OK_NS * 1e3:
                self.ref_ok = 0
            d.ref_ok.value = self.ref_ok
            if late:
                await self._at(t + APERTURE_PS)
                await self._feedback(self.pending)
                self.pending = 0

            # read the logic's requests
            await self._at(t + READ_AT * t_ref)
            band = (self._bit(d.b3) << 3) | (self._bit(d.b2) << 2) | (self._bit(d.b1) << 1) | self._bit(d.b0)
            fb_en = self._bit(d.fb_en)
            fb_rst = self._bit(d.fb_rst)
            if self.offset_step_hz:
                self.offset_hz += self.offset_step_hz
                if abs(self.offset_hz) >= abs(self.offset_limit_hz):
                    self.offset_hz = self.offset_limit_hz
                    self.offset_step_hz = 0.0
            pd_en = 0 if self.icp_zero else self._bit(d.pd_en)
            self.sim.set(band=band, pd_en=pd_en, hold=self._bit(d.hold), fb_rst=fb_rst,
                         ref_on=self.ref_on, fvco_offset_hz=self.offset_hz)

            # compare vctrl with the window
            v = self.sim.vctrl
            lo_v, hi_v = self.p["window_v"]
            if self._bit(d.en):
                self.lo = 1 if v < lo_v else 0 if v > lo_v + HYST_V else self.lo
                self.hi = 1 if v > hi_v else 0 if v < hi_v - HYST_V else self.hi
            else:
                self.lo = self.hi = 0
            d.vwin_lo.value = self.lo
            d.vwin_hi.value = self.hi

            # run the loop and pass its feedback edges
            for frac in EDGE_AT:
                self.sim.advance(0.5 / self.fref)
                cur = self.sim.fb_cycles
                n = cur - self.fb_prev if cur > self.fb_prev else 0
                self.fb_prev = cur
                if n and fb_en and self.resolve:
                    self.pending += n
                elif n and fb_en:
                    await self._at(t + frac * t_ref)
                    await self._feedback(n)
            self.cycle += 1
