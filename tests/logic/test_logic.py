# Logic scenarios on the loop model
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, Timer, ValueChange, with_timeout
from cocotb.utils import get_sim_time

from model.loop import fvco_hz
from plant import Plant, load, reach_hz, top_hz

ROOT = Path(__file__).resolve().parents[2]
PARAMS = os.environ.get("LOGIC_PARAMS", str(ROOT / "tests" / "cases" / "plant_typ.json"))
OUT = os.environ.get("LOGIC_OUT")

COLDSTART_US = 10.0     # the specification's cold-start limit
EDGE_V = 0.03           # a window end's band: vwin's 20 mV hysteresis and its threshold's spread
WINDOW_REF = 4 * 84     # one lock window in reference cycles
APERTURE_SEED = 5       # the synchronisers' resolution in the aperture scenario
APERTURE_STARTS = 8
S_QUAL = 4              # grelock_seq's qualifying state
A_CTRL, A_BAND, A_STATUS, A_WINLEN, A_DIFF = range(5)
ST_LOST, ST_REF, ST_OOR, ST_DRIFT, ST_DONE = (1 << k for k in range(1, 6))
OUTPUTS = ["ack", "rdata", "b0", "b1", "b2", "b3", "pd_en", "hold", "fb_rst", "fb_en",
           "locked", "ref_lost", "out_of_range"]


def figure(name, value):
    cocotb.log.info(f"{name} = {value:.4g}")
    if OUT:
        with open(OUT, "a") as f:
            f.write(f"{name} = {value:.4g}\n")


def now_us():
    return get_sim_time("ps") * 1e-6


class Watch:
    """Times of every change of one pin."""

    def __init__(self, sig):
        self.sig = sig
        self.changes = []
        cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await ValueChange(self.sig)
            self.changes.append((now_us(), str(self.sig.value)))

    def rose(self, since_us=0.0):
        return any(v == "1" and t >= since_us for t, v in self.changes)

    def fell(self, since_us=0.0):
        return any(v == "0" and t >= since_us for t, v in self.changes)


async def start(dut, fref_hz=None, en=1):
    p = load(PARAMS)
    plant = Plant(dut, p, fref_hz or p["fref_hz"])
    plant.idle()
    dut.en.value = en
    dut.rst_n.value = 0
    dut.req.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    await Timer(10, "ns")
    cocotb.start_soon(plant.run())
    await plant.wait(16)
    dut.rst_n.value = 1
    return plant


async def access(dut, addr, data=None):
    """One four-phase access; returns the read data."""
    dut.addr.value = addr
    dut.we.value = 0 if data is None else 1
    dut.wdata.value = data or 0
    dut.req.value = 1
    await with_timeout(RisingEdge(dut.ack), 2, "us")
    await Timer(1, "ps")
    value = int(dut.rdata.value)
    dut.req.value = 0
    await with_timeout(FallingEdge(dut.ack), 2, "us")
    return value


async def lock(dut, plant, limit_us=COLDSTART_US):
    t0 = now_us()
    await with_timeout(RisingEdge(dut.locked), limit_us, "us")
    return now_us() - t0


def check(cond, what):
    assert cond, what


def pins(dut, **want):
    for name, value in want.items():
        got = int(getattr(dut, name).value)
        check(got == value, f"{name} is {got}, expected {value} at {now_us():.3f} us")


@cocotb.test()
async def coldstart(dut):
    """Start-up to locked, then held locked over four windows."""
    plant = await start(dut)
    t = await lock(dut, plant)
    figure("coldstart_us", t)
    pins(dut, hold=0, pd_en=1, fb_rst=0, out_of_range=0)
    locked = Watch(dut.locked)
    await plant.wait(4 * WINDOW_REF)
    check(not locked.fell(), "locked fell while the loop held")
    lo_v, hi_v = plant.p["window_v"]
    check(lo_v < plant.sim.vctrl < hi_v, f"vctrl {plant.sim.vctrl:.3f} V outside the window at lock")


@cocotb.test()
async def ref_loss(dut):
    """Loss of the reference: locked low during the outage and during fb_rst."""
    plant = await start(dut)
    await lock(dut, plant)
    plant.ref_stop()
    await with_timeout(FallingEdge(dut.ref_ok), 1, "us")
    await Timer(1, "ps")
    pins(dut, locked=0, ref_lost=1, pd_en=0, fb_rst=1, hold=0)
    for _ in range(12):
        await plant.wait(50)
        pins(dut, locked=0, ref_lost=1, pd_en=0, fb_rst=1, hold=0)
    plant.ref_start()
    await with_timeout(RisingEdge(dut.ref_ok), 1, "us")
    # check locked while the logic holds fb_rst
    seen = False
    for _ in range(64):
        await plant.wait(1)
        if int(dut.fb_rst.value):
            pins(dut, locked=0)
            seen = True
        else:
            break
    check(seen, "fb_rst not held after the reference returned")
    # lose the reference again during a hold of the dividers
    await lock(dut, plant, 6.0)
    plant.ref_stop()
    await with_timeout(FallingEdge(dut.ref_ok), 1, "us")
    plant.ref_start()
    await with_timeout(RisingEdge(dut.ref_ok), 1, "us")
    await with_timeout(RisingEdge(dut.clk_ref), 1, "us")
    seen = False
    for _ in range(16):
        await plant.wait(1)
        if int(dut.fb_rst.value) and not int(dut.ref_lost.value):
            seen = True
            break
    check(seen, "no hold of the dividers after the second return")
    plant.ref_stop()
    await with_timeout(FallingEdge(dut.ref_ok), 1, "us")
    await Timer(1, "ps")
    pins(dut, locked=0, ref_lost=1, pd_en=0, fb_rst=1)
    await plant.wait(100)
    pins(dut, locked=0, ref_lost=1)
    plant.ref_start()
    await lock(dut, plant, 6.0)
    check(await access(dut, A_STATUS) & ST_REF, "status ref lost not set")


@cocotb.test()
async def relock_holdover(dut):
    """Relock from holdover: same band, held vctrl, hold never applied."""
    plant = await start(dut)
    await lock(dut, plant)
    await access(dut, A_STATUS, 0x3E)
    band = await access(dut, A_BAND)
    v_lock = plant.sim.vctrl
    hold = Watch(dut.hold)
    plant.ref_stop()
    await plant.wait(306)
    v_held = plant.sim.vctrl
    plant.ref_start()
    t = await lock(dut, plant, 5.0)
    figure("relock_flag_us", t)
    check(not hold.rose(), "hold applied during the outage or the relock")
    check(await access(dut, A_BAND) == band, "band changed at the relock")
    status = await access(dut, A_STATUS)
    check(not status & ST_DONE, "a new search ran at the relock")
    check(status & ST_REF, "status ref lost not set")
    check(abs(v_held - v_lock) < 0.05, f"vctrl moved from {v_lock:.3f} to {v_held:.3f} V in holdover")


@cocotb.test()
async def relock_search(dut):
    """The oscillator moved three bands during an outage: the relock fails, a new search locks."""
    plant = await start(dut)
    await lock(dut, plant)
    await access(dut, A_STATUS, 0x3E)
    band = await access(dut, A_BAND)
    hold = Watch(dut.hold)
    plant.ref_stop()
    await plant.wait(100)
    plant.ramp(-150e6, -150e6)
    await plant.wait(206)
    plant.ref_start()
    await lock(dut, plant, 14.0)
    check(hold.rose(), "no search at vmid after the failed relock")
    check(await access(dut, A_STATUS) & ST_DONE, "no new search")
    new = await access(dut, A_BAND)
    check(new > band, f"band {new} after the search, {band} before")


@cocotb.test()
async def temp_ramp(dut):
    """Warming moves vctrl below the window while locked: locked stays, drift rises."""
    plant = await start(dut)
    await lock(dut, plant)
    await access(dut, A_STATUS, 0x3E)
    locked = Watch(dut.locked)
    p = plant.p
    dv = plant.sim.vctrl - (p["window_v"][0] - 0.08)
    shift = p["kvco_hz_per_v"] * dv
    plant.ramp(shift / 6000, shift)
    await plant.wait(7000)
    check(int(dut.vwin_lo.value) == 1, f"vctrl {plant.sim.vctrl:.3f} V did not leave the window")
    await plant.wait(2 * WINDOW_REF)
    check(not locked.fell(), "locked fell on a window exit")
    pins(dut, locked=1)
    check(await access(dut, A_STATUS) & ST_DRIFT, "status drift not set")


def note(text):
    cocotb.log.info(text)
    if OUT:
        with open(OUT, "a") as f:
            f.write(f"# {text}\n")


async def never_locks(dut, plant, ref_cycles, name):
    locked = Watch(dut.locked)
    oor = Watch(dut.out_of_range)
    await plant.wait(ref_cycles)
    check(not locked.rose(), "locked rose")
    band = await access(dut, A_BAND)
    t_oor = min((t for t, v in oor.changes if v == "1"), default=float("nan"))
    note(f"{name}: out of range at {t_oor:.2f} us "
         f"in band {band}, vctrl {plant.sim.vctrl:.3f} V")
    pins(dut, locked=0, out_of_range=1)
    check(await access(dut, A_STATUS) & ST_OOR, "status out of range not set")


@cocotb.test()
async def slow_slip(dut):
    """A reference just beyond band 15's reach, slipping about one count in 5 us."""
    p = load(PARAMS)
    fref = top_hz(p) / p["n"] + 1 / 5e-6
    plant = await start(dut, fref)
    await never_locks(dut, plant, 12000, "slow_slip")


async def far(dut, fref, name):
    p = load(PARAMS)
    f_lo, f_hi = reach_hz(p)
    f_in_lo, f_in_hi = reach_hz(p, EDGE_V)
    fvco = p["n"] * fref
    plant = await start(dut, fref)
    if f_in_lo <= fvco <= f_in_hi:
        note(f"{name}: {fvco / 1e9:.3f} GHz lies within the bands' reach "
             f"({f_lo / 1e9:.3f} to {f_hi / 1e9:.3f} GHz): a lock is expected")
        await lock(dut, plant)
        pins(dut, out_of_range=0)
    elif f_lo <= fvco <= f_hi:
        # within vwin's hysteresis of a window end: a lock or the flag, never locked outside the window
        note(f"{name}: {fvco / 1e9:.3f} GHz lies within {EDGE_V * 1e3:.0f} mV of the window's end "
             f"({f_lo / 1e9:.3f} to {f_hi / 1e9:.3f} GHz): a lock or out_of_range is expected")
        oor = Watch(dut.out_of_range)
        locked = Watch(dut.locked)
        await plant.wait(12000)
        check(locked.rose() != oor.rose(), "neither a lock nor the flag, or both")
        if locked.rose():
            lo_v, hi_v = p["window_v"]
            check(lo_v < plant.sim.vctrl < hi_v, f"locked with vctrl {plant.sim.vctrl:.3f} V outside the window")
    else:
        await never_locks(dut, plant, 12000, name)


@cocotb.test()
async def far_280(dut):
    """A 280 MHz reference."""
    await far(dut, 280e6, "far_280")


@cocotb.test()
async def far_330(dut):
    """A 330 MHz reference."""
    await far(dut, 330e6, "far_330")


@cocotb.test()
async def half_rate(dut):
    """A half-rate reference, 156.25 MHz."""
    await far(dut, 156.25e6, "half_rate")


@cocotb.test()
async def beyond_low(dut):
    """A reference 3% below band 0's reach."""
    p = load(PARAMS)
    f_lo, _ = reach_hz(p)
    await far(dut, 0.97 * f_lo / p["n"], "beyond_low")


@cocotb.test()
async def beyond_high(dut):
    """A reference 3% above band 15's reach."""
    p = load(PARAMS)
    _, f_hi = reach_hz(p)
    await far(dut, 1.03 * f_hi / p["n"], "beyond_high")


@cocotb.test()
async def edge_300(dut):
    """The lowest legal reference, 300 MHz, locks."""
    plant = await start(dut, 300e6)
    await lock(dut, plant)
    pins(dut, out_of_range=0)


@cocotb.test()
async def edge_312(dut):
    """The highest legal reference, 312.5 MHz, locks."""
    plant = await start(dut, 312.5e6)
    await lock(dut, plant)
    pins(dut, out_of_range=0)


@cocotb.test()
async def slip_loss(dut):
    """A frequency jump beyond the loop's hold: lost lock, then a lock again."""
    plant = await start(dut)
    await lock(dut, plant)
    await access(dut, A_STATUS, 0x3E)
    plant.ramp(-150e6, -150e6)
    await with_timeout(FallingEdge(dut.locked), 4, "us")
    check(await access(dut, A_STATUS) & ST_LOST, "status lost lock not set")
    await lock(dut, plant, 12.0)


@cocotb.test()
async def en_regs(dut):
    """ctrl.enable written low then high through the handshake."""
    plant = await start(dut)
    await lock(dut, plant)
    await access(dut, A_CTRL, 0x00)
    await plant.wait(8)
    pins(dut, locked=0, hold=1, pd_en=0, fb_rst=1, fb_en=0)
    check(await access(dut, A_CTRL) == 0x00, "ctrl did not read back")
    check(await access(dut, A_WINLEN) == 84, "window length did not read back")
    await plant.wait(300)
    pins(dut, locked=0, hold=1, pd_en=0)
    await access(dut, A_CTRL, 0x01)
    await lock(dut, plant)
    pins(dut, out_of_range=0)


@cocotb.test()
async def rst_mid_search(dut):
    """rst_n asserted in the middle of the band search."""
    plant = await start(dut)
    await plant.wait(400)
    check(int(dut.hold.value) == 1 and int(dut.fb_rst.value) == 0, "not searching at the reset")
    dut.rst_n.value = 0
    await Timer(1, "ps")
    pins(dut, hold=1, pd_en=0, fb_rst=1, fb_en=0, locked=0, out_of_range=0)
    await plant.wait(8)
    dut.rst_n.value = 1
    await lock(dut, plant)


@cocotb.test()
async def en_low_start(dut):
    """Start-up with en low; the registers answer; en acts at once."""
    plant = await start(dut, en=0)
    await plant.wait(1000)
    pins(dut, hold=1, pd_en=0, fb_rst=1, fb_en=0, locked=0)
    check(await access(dut, A_WINLEN) == 84, "registers do not answer with en low")
    dut.en.value = 1
    await lock(dut, plant)
    dut.en.value = 0
    await Timer(1, "ps")
    pins(dut, hold=1, pd_en=0, locked=0, fb_rst=1)


@cocotb.test()
async def reset_x(dut):
    """No X or Z on any output in reset or after it."""
    p = load(PARAMS)
    plant = Plant(dut, p, p["fref_hz"])
    plant.idle()
    dut.en.value = 1
    dut.req.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.rst_n.value = 0
    await Timer(1, "ns")

    def resolved(when):
        for name in OUTPUTS:
            value = getattr(dut, name).value
            check(value.is_resolvable, f"{name} is {value} {when}")

    resolved("in reset, before any clock")
    cocotb.start_soon(plant.run())
    await plant.wait(16)
    resolved("in reset")
    dut.rst_n.value = 1
    for _ in range(200):
        await plant.wait(5)
        resolved(f"after reset, at {now_us():.3f} us")



def search_path(p, f_hz):
    """The binary search's last trial band and the neighbour it is compared with, on the plant's curves at vmid."""
    def slow(band):
        return fvco_hz(p, band, p["vmid_v"]) < f_hz
    result = 0
    for bit in (8, 4, 2):
        if slow(result | bit):
            result |= bit
    trial = result | 1
    if slow(trial):
        return trial, min(trial + 1, 15)
    return trial, trial - 1


def nearest_band(p, f_hz):
    return min(range(16), key=lambda band: abs(fvco_hz(p, band, p["vmid_v"]) - f_hz))


async def searched_band(dut, fraction, nearer):
    """Place 16 fref at a fraction of the way from an odd band to the next at vmid; check the band searched."""
    p = load(PARAMS)
    low = p["lock_band"] - 1 + p["lock_band"] % 2
    f_low, f_high = (fvco_hz(p, band, p["vmid_v"]) for band in (low, low + 1))
    f_target = f_low + fraction * (f_high - f_low)
    trial, neighbour = search_path(p, f_target)
    want = nearest_band(p, f_target)
    check((trial, neighbour) == (low, low + 1), f"the search's last two bands are {trial} and {neighbour}")
    check(want == (neighbour if nearer == "neighbour" else trial), f"band {want} is not the {nearer}")
    note(f"search towards {f_target / 1e9:.4f} GHz: last trial {trial} at "
         f"{f_low / 1e9:.4f} GHz, neighbour {neighbour} at {f_high / 1e9:.4f} GHz, nearest {want}")

    plant = await start(dut, f_target / p["n"])
    await with_timeout(RisingEdge(dut.pd_en), COLDSTART_US, "us")
    band = (int(dut.b3.value) << 3) | (int(dut.b2.value) << 2) | (int(dut.b1.value) << 1) | int(dut.b0.value)
    check(band == want, f"the search ended in band {band}, the nearest at vmid is {want}")
    check(await access(dut, A_STATUS) & ST_DONE, "status search done not set")
    await lock(dut, plant)


@cocotb.test()
async def nearest_neighbour(dut):
    """16 fref three quarters of the way from the last trial band to its neighbour: the neighbour is chosen."""
    await searched_band(dut, 0.75, "neighbour")


@cocotb.test()
async def nearest_trial(dut):
    """16 fref a quarter of the way from the last trial band to its neighbour: the trial band is kept."""
    await searched_band(dut, 0.25, "trial")


async def dead_slip(dut, offset):
    """The detector's current held at zero and the oscillator off by offset at vmid in the lock band."""
    p = load(PARAMS)
    fref = p["fref_hz"]
    plant = await start(dut, fref)
    plant.icp_zero = True
    plant.offset_hz = p["n"] * fref * (1 + offset) - fvco_hz(p, p["lock_band"], p["vmid_v"])
    locked = Watch(dut.locked)
    oor = Watch(dut.out_of_range)
    vwin = [Watch(dut.vwin_lo), Watch(dut.vwin_hi)]
    lo_v, hi_v = p["window_v"]
    for _ in range(8):
        await plant.wait(1000)
        check(lo_v < plant.sim.vctrl < hi_v, f"vctrl {plant.sim.vctrl:.3f} V left the window")
    check(not locked.rose(), "locked rose on a slipping loop")
    check(not any(w.rose() for w in vwin), "vwin fired: the window, not the count, decided")
    band = await access(dut, A_BAND)
    t_oor = min((t for t, v in oor.changes if v == "1"), default=float("nan"))
    note(f"slip {offset * 100:+.1f}%: out of range at {t_oor:.2f} us in band {band}, vctrl {plant.sim.vctrl:.3f} V")
    check(band == p["lock_band"], f"band {band}, the oscillator is nearest in band {p['lock_band']}")
    pins(dut, locked=0, out_of_range=1)
    check(await access(dut, A_STATUS) & ST_OOR, "status out of range not set")


@cocotb.test()
async def slip_fast(dut):
    """Detector current at zero, oscillator 0.3% fast: vctrl inside the window, locked never rises."""
    await dead_slip(dut, 0.003)


@cocotb.test()
async def slip_slow(dut):
    """Detector current at zero, oscillator 0.3% slow: vctrl inside the window, locked never rises."""
    await dead_slip(dut, -0.003)


async def steady_moves(dut, moves):
    """Record how far the count moved over each steady span that ends."""
    seq = dut.u_seq
    while True:
        await RisingEdge(dut.clk_ref)
        if int(seq.st.value) == S_QUAL and int(seq.wend.value) and int(seq.qwin.value):
            moves.append(seq.acc.value.to_signed() - seq.acc_ref.value.to_signed())


@cocotb.test()
async def aperture(dut):
    """Feedback edges on the clk_ref edge, resolved either way: every start locks at its first release and holds."""
    plant = await start(dut)
    plant.aperture(APERTURE_SEED)
    oor = Watch(dut.out_of_range)
    pd_en = Watch(dut.pd_en)
    moves = []
    cocotb.start_soon(steady_moves(dut, moves))
    for attempt in range(1, APERTURE_STARTS + 1):
        t0 = now_us()
        try:
            await lock(dut, plant)
        except SimTimeoutError:
            check(False, f"start {attempt}: not locked within {COLDSTART_US:g} us")
        releases = sum(1 for t, v in pd_en.changes if v == "1" and t >= t0)
        check(releases == 1, f"start {attempt}: locked after {releases} releases")
        locked = Watch(dut.locked)
        await plant.wait(2 * WINDOW_REF)
        check(not locked.fell(), f"start {attempt}: locked fell")
        pins(dut, locked=1, out_of_range=0)
        await access(dut, A_CTRL, 0x05)
    check(not oor.rose(), "out_of_range rose")
    note(f"aperture: {APERTURE_STARTS} starts, the count moved by {moves} over the steady spans")
