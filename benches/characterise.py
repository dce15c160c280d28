"""grelock characterisation across corners and references"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicelib  # noqa: E402
from model import params  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast")
REFERENCES_MHZ = (300.0, 306.25, 312.5)
POWER_CYCLES = 4             # reference cycles of the power run after the release
T_HOLD = 1e-6                # the holdover's lost reference
R_RX, R_FB, R_LOGIC = 500.0, 6.25e3, 1000.0   # refrx's output inverters, the last divider's loads, a logic pin
C_VWIN_OUT = 10e-15          # a logic input on vwin's outputs


def reference_mhz(text):
    """One of the three references, given in MHz."""
    try:
        f = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a reference in MHz")
    for r in REFERENCES_MHZ:
        if abs(f - r) < 1e-6:
            return r
    raise ValueError(f"{text} MHz is not one of the references 300, 306.25 and 312.5")


def is_hardest(corner, fref_mhz):
    """True where the CI run's benches already run this corner at this reference."""
    if corner not in params.FREF_HZ:
        raise ValueError(f"no corner {corner!r}")
    return abs(params.FREF_HZ[corner] / 1e6 - reference_mhz(fref_mhz)) < 1e-6


def lock_phase_deg(ci_run, corner):
    """The model bench's measured lock phase at the corner's hardest reference in the CI run, else quadrature."""
    path = os.path.join(ci_run, "spec", "model", corner, "params.json")
    if not os.path.exists(path):
        return 90.0, "quadrature (no model run at the corner)"
    with open(path) as f:
        return float(json.load(f)["lock_phase_deg"]), f"the model bench's lock phase ({path})"


def stage_power(fref_text, ci_run):
    """Power per supply from grelock_core whole on transistors: the loop bench's own preset and pre-run at this
    reference, then one run released at the lock phase, read over its whole cycles from the second after release."""
    import loop
    c = loop.Corner()
    c.fref = reference_mhz(fref_text) * 1e6
    tref = 1 / c.fref
    loop.say(f"corner {c.name}, reference {c.fref / 1e6:.2f} MHz: power of grelock_core in lock")
    band, v_lock, kvco, _ = loop.transistor_preset(c)
    pre, nodesets = loop.core_prerun(c, band, v_lock, loop.T_REL + 0.5e-9)
    aim, source = lock_phase_deg(ci_run, c.name)
    loop.say(f"aim at {aim:.1f} deg, {source}")
    shift = loop.place_reference(c, pre, aim / 360 * tref)
    tstop = loop.T_REL + (POWER_CYCLES + 1.5) * tref
    loop.say(f"power run: 0 to {tstop * 1e9:.1f} ns")
    raw, _ = loop.core_run(c, "power", band, v_lock, tstop, shift=shift, t_pd_en=loop.T_REL, nodesets=nodesets)
    fig = loop.pair_run_figures(c, raw)
    lags = [x * c.fref * 360 for x in fig["lags"]]
    print(f"# run power: grelock_core whole on transistors (pd extracted), gear {loop.STEP * 1e12:.0f} ps, band {band}, "
          f"vctrl preset {v_lock:.4f} V, over {fig['judged'][0] * 1e9:.1f} to {fig['judged'][-1] * 1e9:.1f} ns")
    print(f"# lags of the judged cycles: {' '.join(f'{x:.1f}' for x in lags)} deg")
    print(f"band = {band}")
    print(f"counts_ok = {int(fig['counts']['ok'])}")
    print(f"power_vcc_mw = {fig['p_vcc']:.3f}")
    print(f"power_vdd_mw = {fig['p_vdd']:.3f}")
    print(f"power_mw = {fig['p_vcc'] + fig['p_vdd']:.3f}")
    loop.report_cost()


def stage_coldstart(ci_run, out):
    """Cold start from the logic's own run on the model at the references that the CI run's model bench does not
    start from: each corner's parameters from that run, taken at the reference."""
    import re
    import subprocess
    for corner in CORNERS:
        plant = os.path.join(ci_run, "spec", "model", corner, "params.json")
        if not os.path.exists(plant):
            raise OSError(f"no model run at {corner} in {ci_run}")
        p = params.load(plant)
        for fref in REFERENCES_MHZ:
            if is_hardest(corner, fref):
                continue
            case = os.path.abspath(os.path.join(out, f"coldstart_{corner}_{fref:g}"))
            os.makedirs(case, exist_ok=True)
            q = params.at_reference(p, fref * 1e6)
            q["generated_by"] = f"benches/characterise.py coldstart from {plant} at {fref:g} MHz"
            params.save(q, os.path.join(case, "params.json"))
            print(f"# coldstart at {corner}, {fref:g} MHz: band {q['lock_band']}", flush=True)
            run = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "logic", "run.py"), "--scenario",
                                  "coldstart", "--params", os.path.join(case, "params.json")], cwd=ROOT,
                                 capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": case})
            with open(os.path.join(case, "coldstart.log"), "w") as f:
                f.write(run.stdout + run.stderr)
            m = re.search(r"^coldstart_us = (\S+)", run.stdout, re.M)
            if run.returncode != 0 or not m:
                print(f"# coldstart at {corner}, {fref:g} MHz failed (exit {run.returncode}): {case}/coldstart.log")
                continue
            print(f"coldstart_us {corner} {fref:g} = {float(m.group(1)):.3f}", flush=True)


def model_point(ci_run, corner):
    """The model bench's lock band, lock voltage, Kvco and reference at the corner's hardest reference."""
    path = os.path.join(ci_run, "spec", "model", corner, "params.json")
    if not os.path.exists(path):
        raise OSError(f"no model run at {corner} in {ci_run}")
    p = params.load(path)
    return p, path


RELEASE_DECK = os.path.join(ROOT, "benches", "release.sp")
LOSS_CYCLES = 6              # reference cycles before the loss
T_LOSS_RUN = 25e-9           # the loss run after the last reference edge: ref_ok's fall, the stop and the settling
LOSS_STEP = 4e-12
# icp's offsets from its value for an operating point that stops in the detector's HBTs: the run itself starts
# from .ic at the value, so the operating point serves only as its node set (typ stopped at 1.2553 V and converged
# at 1.241 V)
OP_SHIFTS_V = (0.0, -0.015, 0.015)
# retime's hold flop released: with its clock stopped it holds either state, and gmin stepping at the operating
# point found it set (hold high, the filter tied to vmid) with the reference held high
HOLD_RELEASED = ".ic v(xrt.q2)=0 v(xrt.xf2.ma)={vdd}"
HOLD_FORCED = ["vfq2 xrt.q2 0 0", "vfma xrt.xf2.ma 0 {vdd}"]


def chain_node(name):
    """The nodes of the divider chain, refrx and the reference div4, which the release deck's node set covers."""
    return name.startswith(("xd1.", "xd2.", "xd3.", "xd4.", "d1", "d2", "d3", "fb_", "xdref.", "xrx."))


def release_nodesets(keep):
    """The release deck's .nodeset terms for the nodes whose names pass keep(name)."""
    import re
    terms = []
    for line in open(RELEASE_DECK):
        if line.startswith(".nodeset"):
            terms += [t for t in re.findall(r"v\(([a-z_0-9.]+)\)=(\S+)", line) if keep(t[0])]
    if not terms:
        raise OSError(f"no node set in {RELEASE_DECK}")
    return [".nodeset " + " ".join(f"v({n})={v}" for n, v in terms[k:k + 6]) for k in range(0, len(terms), 6)]


def logic_gates():
    """The logic's asynchronous gating of ref_ok, in kit transistors: pd_en = pd_en_q and ref_ok, fb_rst = fb_rst_q
    or not ref_ok, each behind a logic pin's 1 kOhm; hold follows hold_q alone."""
    return [
        "xga1p pd_na pd_en_q vdd vdd sg13_lv_pmos w=1u l=0.13u", "xga2p pd_na ref_ok vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xga1n pd_na pd_en_q pd_nm 0 sg13_lv_nmos w=1u l=0.13u", "xga2n pd_nm ref_ok 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xga3p pd_out pd_na vdd vdd sg13_lv_pmos w=1u l=0.13u", "xga3n pd_out pd_na 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xgo1p rs_out fb_rst_qb vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xgo2p rs_out ref_ok vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xgo1n rs_out fb_rst_qb rs_nm 0 sg13_lv_nmos w=1u l=0.13u", "xgo2n rs_nm ref_ok 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"rpd pd_out pd_en_req {R_LOGIC}", f"rrs rs_out fb_rst_req {R_LOGIC}", f"rho hold_q hold_req {R_LOGIC}"]


def holdover_top(c, c_vco):
    """refrx, retime, the detector, the filter and vwin as in grelock_core, with the core's loads."""
    route = params.route_capacitance
    return [
        "xrx ref_in ref_p ref_n ref_e ref_ok vdd 0 refrx",
        "xdref ref_p clk_ref ref_q1 vdd 0 div4",
        "xrt ref_e pd_en_req hold_req fb_rst_req pd_en hold fb_rst vdd 0 retime",
        "xpd ref_p ref_n fb_p fb_n pd_en icp vdd vcc 0 pd",
        "xlpf icp vctrl hold vcc 0 lpf",
        "xvwin vctrl wen lo hi vdd vcc 0 vwin",
        f"vswen swen 0 {c.vdd}", f"rwen swen wen {R_LOGIC}",
        f"clo lo 0 {C_VWIN_OUT}", f"chi hi 0 {C_VWIN_OUT}",
        "cw_ref_p ref_p 0 20f", "cw_ref_n ref_n 0 12f", "cw_ref_e ref_e 0 12f", "cw_ok ref_ok 0 20f",
        "cw_hold hold 0 8f", "cw_rst fb_rst 0 30f",
        f"cl_icp icp 0 {route('icp'):.4e}",
        f"cl_vctrl vctrl 0 {route('vctrl') + c_vco:.4e}"]


def reference_pwl(fref, vdd, high, cycles=LOSS_CYCLES):
    """The reference with 100 ps edges, lost after `cycles` cycles: held high from its next rise or low from the
    fall after it. Returns the source's points and the time of the last edge's end."""
    tref, edge = 1 / fref, 100e-12
    points = []
    for k in range(cycles + 1):
        t = k * tref
        points += [(t, 0.0), (t + edge, vdd), (t + tref / 2, vdd), (t + tref / 2 + edge, 0.0)]
    points = points[:-2] if high else points
    return " ".join(f"{t:.5e} {v:g}" for t, v in points), points[-1][0]


def loss_deck(c, fref, v_lock, c_vco, high, nodesets=()):
    """The loss run: the loop released at a fixed phase as in the release deck, the detector on, then the reference
    lost; refrx's ref_ok falls, the logic's gates request the stop and retime switches the detector off and resets
    the divider chain. The filter starts at the lock voltage."""
    tref = 1 / fref
    ref, t_loss = reference_pwl(fref, c.vdd, high)
    t_rel = 1.5 * tref
    lines = [
        # drive the reference, the chain and the logic's internal states
        f"vref ref_src 0 pwl({ref})", "rref ref_src ref_in 200",
        f"vip src_p 0 sin(1.6 0.25 {16 * fref:.6e} 0 0 0)", f"vin src_n 0 sin(1.6 -0.25 {16 * fref:.6e} 0 0 0)",
        "rip src_p in_p 35", "rin src_n in_n 35",
        f"vpdq pd_en_q 0 pwl(0 0 {t_rel:.5e} 0 {t_rel + 100e-12:.5e} {c.vdd})",
        f"vrsq fb_rst_qb 0 pwl(0 0 {t_rel:.5e} 0 {t_rel + 100e-12:.5e} {c.vdd})",
        "vhoq hold_q 0 0",
        *logic_gates(), *holdover_top(c, c_vco),
        "xd1 in_p in_n fb_rst d1p d1n vcc 0 div2_hbt",
        "xd2 d1p d1n fb_rst d2p d2n vdd 0 div2_cml s=1",
        "xd3 d2p d2n fb_rst d3p d3n vdd 0 div2_cml s=0.5",
        "xd4 d3p d3n fb_rst fb_n fb_p vdd 0 div2_cml s=0.4",
        "cw_d1p d1p 0 8f", "cw_d1n d1n 0 8f", "cw_d2p d2p 0 4f", "cw_d2n d2n 0 4f", "cw_d3p d3p 0 4f", "cw_d3n d3n 0 4f",
        "cfb_p fb_p 0 42f", "cfb_n fb_n 0 42f",
        # start stopped with hold low, the retime flop of hold released and the filter at the lock voltage
        *nodesets, HOLD_RELEASED,
        f".ic v(vctrl)={v_lock:.5f} v(icp)={v_lock:.5f} v(xlpf.c1t)={v_lock:.5f}",
        ".options gmin=1e-11 method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".control",
        f"tran {LOSS_STEP:.0e} {t_loss + T_LOSS_RUN:.5e}",
        "meas tran vdd_v avg v(vdd)",
        "let v_lo = 0.1*vdd_v",
        "let vh = 0.5*vdd_v",
        "let t_ok = 0", "let t_off = 0",
        "meas tran t_ok when v(ref_ok)=$&vh fall=LAST",
        "meas tran t_off when v(pd_en)=$&v_lo fall=LAST",
        "meas tran c1_at_off find v(xlpf.c1t) when v(pd_en)=$&v_lo fall=LAST",
        "meas tran icp_at_off find v(icp) when v(pd_en)=$&v_lo fall=LAST",
        "meas tran vctrl_at_off find v(vctrl) when v(pd_en)=$&v_lo fall=LAST",
        f"meas tran c1_at_loss find v(xlpf.c1t) at={t_loss:.5e}",
        f"meas tran icp_at_loss find v(icp) at={t_loss:.5e}",
        f"meas tran vctrl_at_loss find v(vctrl) at={t_loss:.5e}",
        "let last = length(v(vctrl))-1",
        "let c1_end = v(xlpf.c1t)[last]", "let icp_end = v(icp)[last]", "let vctrl_end = v(vctrl)[last]",
        "let pd_en_end = v(pd_en)[last]", "let hold_end = v(hold)[last]",
        "let fb_diff_end = v(fb_p)[last]-v(fb_n)[last]",
        *[f"echo {k} = $&{k}" for k in (
            "t_ok", "t_off", "c1_at_loss", "icp_at_loss", "vctrl_at_loss", "c1_at_off", "icp_at_off", "vctrl_at_off",
            "c1_end", "icp_end", "vctrl_end",
            "pd_en_end", "hold_end", "fb_diff_end")],
        f"echo t_loss = {t_loss:.6e}",
        ".endc"]
    return lines


def hold_deck(c, level_high, start, c_vco, fb_high, t_run, nodesets=()):
    """The hold run: the reference held at its level, ref_ok low, the stop standing in retime, the divider chain's
    reset levels on fb_p and fb_n behind the last divider's 6.25 kOhm, the filter from the loss run's end."""
    fb = (params.FB_CM + params.FB_SWING, params.FB_CM - params.FB_SWING)
    if not fb_high:
        fb = fb[::-1]
    lines = [
        f"vref ref_src 0 {c.vdd if level_high else 0}", "rref ref_src ref_in 200",
        f"vpdq pd_en_q 0 {c.vdd}", f"vrsq fb_rst_qb 0 {c.vdd}", "vhoq hold_q 0 0",
        f"vsfp sfp 0 {fb[0]}", f"vsfn sfn 0 {fb[1]}", f"rfp sfp fb_p {R_FB}", f"rfn sfn fb_n {R_FB}",
        *logic_gates(), *holdover_top(c, c_vco),
        f".ic v(vctrl)={start['vctrl']:.6f} v(icp)={start['icp']:.6f} v(xlpf.c1t)={start['c1']:.6f}",
        *nodesets, HOLD_RELEASED,
        ".options gmin=1e-11" if c.name == "fast" else "* gmin at its default",
        ".options method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".control",
        f"tran 1e-9 {t_run:.4e} 0 10e-9",
        "let last = length(v(vctrl))-1",
        "let c1_end = v(xlpf.c1t)[last]", "let icp_end = v(icp)[last]", "let vctrl_end = v(vctrl)[last]",
        "let pd_en_max = vecmax(v(pd_en))",
        "echo c1_end = $&c1_end", "echo icp_end = $&icp_end", "echo vctrl_end = $&vctrl_end",
        "echo pd_en_max = $&pd_en_max",
        ".endc"]
    return lines


def operating_nodesets(c, name, lines, v_icp, keep=lambda n: True):
    """Every node of a deck's operating point with icp held at v_icp, as .nodeset for its run, and the current that
    the detector and vwin draw from icp there. The run's own operating point with the filter set by .ic failed in
    the detector's HBTs (typ), so the loop bench's core decks start the same way."""
    import re
    for shift in OP_SHIFTS_V:
        op = [x for x in lines if not x.startswith(".ic")]
        op[op.index(".control"):] = [f"vicp icp 0 {v_icp + shift:.6f}", *HOLD_FORCED, ".control", "op",
                                     f"print all > {name}.txt", "let ileak = i(vicp)", "echo ileak_a = $&ileak", ".endc"]
        try:
            log = params.run_deck(c, name, op, "grelock holdover")
            break
        except spicelib.SimError as e:
            if shift == OP_SHIFTS_V[-1]:
                raise
            print(f"# {name}: no operating point with icp at {v_icp + shift:.4f} V ({str(e)[:120]})", flush=True)
    if shift:
        print(f"# {name}: operating point taken with icp at {v_icp + shift:.4f} V", flush=True)
    text = open(os.path.join(c.dir, f"{name}.txt")).read()
    nodes = re.findall(r"^([a-z_0-9.]+) = (\S+)$", text, re.M)
    if sum(n.startswith("xpd.") for n, _ in nodes) < 50:
        raise OSError(f"the detector's operating point gave {len(nodes)} nodes (see {name}.sp.log)")
    sets = [f"v({n})={float(v):.4f}" for n, v in nodes if n not in ("icp", "vctrl", "xlpf.c1t") and keep(n)]
    leak = float(re.search(r"^ileak_a = (\S+)", log, re.M).group(1))
    return [".nodeset " + " ".join(sets[k:k + 8]) for k in range(0, len(sets), 8)], leak


def seed_deck(c, v_lock, c_vco):
    """The detector off with its inputs on sources at the lost reference's levels and the reset feedback's, the filter
    and vwin: the deck whose operating point converged in the former holdover characterisation."""
    fb = (params.FB_CM + params.FB_SWING, params.FB_CM - params.FB_SWING)
    route = params.route_capacitance
    return [
        "vsrp srp 0 0", f"vsrn srn 0 {c.vdd}", f"vsfp sfp 0 {fb[0]}", f"vsfn sfn 0 {fb[1]}",
        "vsen sen 0 0", "vshold shold 0 0", f"vswen swen 0 {c.vdd}",
        f"rrp srp ref_p {R_RX}", f"rrn srn ref_n {R_RX}", f"rfp sfp fb_p {R_FB}", f"rfn sfn fb_n {R_FB}",
        f"ren sen pd_en {R_LOGIC}", f"rhold shold hold {R_LOGIC}", f"rwen swen wen {R_LOGIC}",
        "xpd ref_p ref_n fb_p fb_n pd_en icp vdd vcc 0 pd",
        "xlpf icp vctrl hold vcc 0 lpf",
        "xvwin vctrl wen lo hi vdd vcc 0 vwin",
        f"clo lo 0 {C_VWIN_OUT}", f"chi hi 0 {C_VWIN_OUT}",
        f"cl_icp icp 0 {route('icp'):.4e}",
        f"cl_vctrl vctrl 0 {route('vctrl') + c_vco:.4e}",
        ".options gmin=1e-11" if c.name == "fast" else "* gmin at its default",
        ".options method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".control", ".endc"]


def filter_level(caps, c1, icp, vctrl):
    """The filter's charge over its whole capacitance: the level that vctrl settles to once the detector is off."""
    c1_f, c2_f, c3_f = caps
    if min(caps) <= 0:
        raise ValueError(f"the filter's capacitances must be positive, not {caps}")
    return (c1_f * c1 + c2_f * icp + c3_f * vctrl) / (c1_f + c2_f + c3_f)


def vco_draw_deck(c, band, v_lock):
    """The oscillator's DC current from vctrl at the lock voltage, at its operating point."""
    return [f"ven en 0 {c.vdd}"] + [f"vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}" for k in range(4)] + [
        f"vct vctrl 0 {v_lock:.5f}", params.VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        ".options rshunt=1e12", ".control", "op", "let ivct = -i(vct)", "echo ivct_a = $&ivct", ".endc"]


def drift_ppm(dv_v, kvco_hz_per_v, f_out_hz):
    """Output frequency drift in ppm from a move of vctrl through the oscillator's gain."""
    if not (kvco_hz_per_v > 0 and f_out_hz > 0):
        raise ValueError(f"Kvco and the output frequency must be positive, not {kvco_hz_per_v} and {f_out_hz}")
    if not np.isfinite(dv_v):
        raise ValueError("the vctrl move is not a number")
    return dv_v * kvco_hz_per_v / f_out_hz * 1e6


def echoed_all(log, names, where):
    import re
    out = {}
    for k in names:
        m = re.search(rf"^{k} = (\S+)", log, re.M)
        if not m:
            raise OSError(f"{k} missing from the {where}")
        out[k] = float(m.group(1))
    return out


def stage_holdover(ci_run):
    import re
    from concurrent.futures import ThreadPoolExecutor
    c = params.Corner(os.environ["SIGNOFF_DIR"])
    p, path = model_point(ci_run, c.name)
    v_lock, kvco, band, fref = p["vctrl_lock_v"], p["kvco_hz_per_v"], p["lock_band"], p["fref_hz"]
    caps = (p["c1_f"], p["c2_f"], p["c3_f"])
    print(f"# corner {c.name}: lock at {v_lock:.4f} V on band {band}, Kvco {kvco / 1e6:.1f} MHz/V at "
          f"{fref / 1e6:.2f} MHz (model bench, {path})", flush=True)

    # seed the detector's operating point from the hold deck's, reference low and feedback high: the loss deck's own
    # operating point stopped in the detector's HBTs at slow, and this one at typ, where the loss deck's converged
    at_lock = {"c1": v_lock, "icp": v_lock, "vctrl": v_lock}
    seed = []
    for name, deck in (("seed_op", hold_deck(c, False, at_lock, p["c_vco_f"], True, 0)),
                       ("seed_op_sources", seed_deck(c, v_lock, p["c_vco_f"]))):
        try:
            seed, _ = operating_nodesets(c, name, deck, v_lock, keep=lambda n: n.startswith(("xpd.", "xvwin.")))
            break
        except spicelib.SimError as e:
            print(f"# the seed {name} failed ({e})", flush=True)
    if not seed:
        print("# the decks start without a seed", flush=True)

    # lose the reference low and high, the stop through ref_ok and retime
    def loss(high):
        tag = "high" if high else "low"
        start = release_nodesets(chain_node)
        try:
            sets, _ = operating_nodesets(c, f"loss_op_{tag}", loss_deck(c, fref, v_lock, p["c_vco_f"], high,
                                                                        start + seed), v_lock)
        except spicelib.SimError as e:
            if not seed:
                raise
            print(f"# lost {tag}: the seeded operating point failed, once more without the seed ({e})", flush=True)
            sets, _ = operating_nodesets(c, f"loss_op_{tag}", loss_deck(c, fref, v_lock, p["c_vco_f"], high, start),
                                         v_lock)
        log = params.run_deck(c, f"loss_{tag}", loss_deck(c, fref, v_lock, p["c_vco_f"], high, sets),
                              "grelock holdover")
        r = echoed_all(log, ("t_loss", "t_ok", "t_off", "c1_at_loss", "icp_at_loss", "vctrl_at_loss", "c1_at_off",
                             "icp_at_off", "vctrl_at_off", "c1_end", "icp_end", "vctrl_end", "pd_en_end", "hold_end",
                             "fb_diff_end"), f"loss run {tag}")
        if not (r["t_ok"] > r["t_loss"] and r["t_off"] > r["t_ok"]) or r["pd_en_end"] > 0.1 * c.vdd:
            raise ValueError(f"lost {tag}: the detector was not switched off after the loss (ref_ok falls at "
                             f"{r['t_ok'] * 1e9:.2f} ns, pd_en at {r['t_off'] * 1e9:.2f} ns, ends at "
                             f"{r['pd_en_end']:.3f} V; the last reference edge at {r['t_loss'] * 1e9:.2f} ns)")
        if r["hold_end"] > 0.1 * c.vdd:
            raise ValueError(f"lost {tag}: hold ends at {r['hold_end']:.3f} V, the filter is not free")
        print(f"# lost {tag}: last edge at {r['t_loss'] * 1e9:.2f} ns, ref_ok low {(r['t_ok'] - r['t_loss']) * 1e9:.2f} "
              f"ns later, pd_en low {(r['t_off'] - r['t_ok']) * 1e9:.3f} ns after ref_ok", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=2) as pool:
        losses = dict(zip(("low", "high"), pool.map(loss, (False, True))))

    # hold each from the loss run's end to 1 us after the last edge
    def hold(tag):
        r = losses[tag]
        start = {"c1": r["c1_end"], "icp": r["icp_end"], "vctrl": r["vctrl_end"]}
        fb_high = r["fb_diff_end"] > 0
        t_run = T_HOLD - T_LOSS_RUN
        sets, leak = operating_nodesets(c, f"hold_op_{tag}", hold_deck(c, tag == "high", start, p["c_vco_f"], fb_high,
                                                                       t_run, seed), start["icp"])
        log = params.run_deck(c, f"hold_{tag}", hold_deck(c, tag == "high", start, p["c_vco_f"], fb_high, t_run, sets),
                              "grelock holdover")
        e = echoed_all(log, ("c1_end", "icp_end", "vctrl_end", "pd_en_max"), f"hold run {tag}")
        if e["pd_en_max"] > 0.1 * c.vdd:
            raise ValueError(f"lost {tag}: pd_en rises to {e['pd_en_max']:.3f} V in the hold run")
        return {"leak": leak, "fb_high": fb_high, **{k: e[k] for k in ("c1_end", "icp_end", "vctrl_end")}}

    with ThreadPoolExecutor(max_workers=2) as pool:
        holds = dict(zip(("low", "high"), pool.map(hold, ("low", "high"))))
    log = params.run_deck(c, "vco_draw", vco_draw_deck(c, band, v_lock), "grelock holdover")
    i_vco = float(re.search(r"^ivct_a = (\S+)", log, re.M).group(1))

    # the moves of the filter's level, the oscillator's draw on the filter's whole capacitance
    dv_vco = -i_vco * T_HOLD / sum(caps)
    f_out = params.N * fref
    print(f"vco_draw_na = {i_vco * 1e9:.4f}")
    print(f"vco_move_uv = {dv_vco * 1e6:.2f}")
    for tag in ("low", "high"):
        r, h = losses[tag], holds[tag]
        at_loss = filter_level(caps, r["c1_at_loss"], r["icp_at_loss"], r["vctrl_at_loss"])
        at_off = filter_level(caps, r["c1_at_off"], r["icp_at_off"], r["vctrl_at_off"])
        after = filter_level(caps, r["c1_end"], r["icp_end"], r["vctrl_end"])
        end = filter_level(caps, h["c1_end"], h["icp_end"], h["vctrl_end"])
        dv = end - at_loss + dv_vco
        print(f"# lost {tag}: the divider chain rests with fb_p {'high' if h['fb_high'] else 'low'}; the detector and "
              f"vwin draw {h['leak'] * 1e9:.4f} nA from icp held at the loss run's end (operating point)")
        print(f"stop_after_loss_ns_{tag} = {(r['t_off'] - r['t_loss']) * 1e9:.3f}")
        print(f"move_before_stop_uv_{tag} = {(at_off - at_loss) * 1e6:.2f}")
        print(f"move_at_stop_uv_{tag} = {(after - at_off) * 1e6:.2f}")
        print(f"hold_move_uv_{tag} = {(end - after) * 1e6:.2f}")
        print(f"holdover_move_uv_{tag} = {dv * 1e6:.2f}")
        print(f"holdover_ppm_{tag} = {drift_ppm(dv, kvco, f_out):.3f}")


# ---------------------------------------------------------------------------------------------------------------
# Reading the runs

def figures(text):
    """Every `name = number` line of a bench's log, in order, as (name, value) pairs."""
    import re
    out = []
    for m in re.finditer(r"^([a-z_0-9]+) = (\S+)\s*$", text, re.M):
        try:
            out.append((m.group(1), float(m.group(2))))
        except ValueError:
            raise ValueError(f"{m.group(1)} is not a number: {m.group(2)!r}")
    return out


def one(figs, name):
    """The only value of a figure; a missing or repeated figure fails."""
    values = [v for k, v in figs if k == name]
    if len(values) != 1:
        raise ValueError(f"{name}: {len(values)} values where one is expected")
    return values[0]


def model_by_reference(text):
    """The model bench's figures at each reference: each block starts with its band_<tag> line."""
    figs = figures(text)
    out, current = {}, None
    for k, v in figs:
        if k.startswith("band_") and k != "band_step_err_pct":
            tag = k[len("band_"):]
            current = reference_mhz(tag.replace("p", "."))
            if current in out:
                raise ValueError(f"the model log holds {current:g} MHz twice")
            out[current] = {"band": v}
        elif current is not None and k in ("kvco_mhz_per_v_" + tag, "vctrl_lock_v_" + tag):
            out[current][k.rsplit("_", 1)[0]] = v
        elif current is not None and k in ("bw_mhz", "peaking_db", "pm_deg", "relock_ns"):
            if k in out[current]:
                raise ValueError(f"{k} twice at {current:g} MHz")
            out[current][k] = v
    for f in REFERENCES_MHZ:
        need = ("band", "kvco_mhz_per_v", "vctrl_lock_v", "bw_mhz", "peaking_db", "pm_deg", "relock_ns")
        if f not in out or any(k not in out[f] for k in need):
            raise ValueError(f"the model log lacks a figure at {f:g} MHz")
    return out


def worst(values, sense):
    """The worst of (value, where) pairs: the largest where sense is 'max', the smallest where 'min'."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick a worst from")
    if any(not np.isfinite(v) for v, _ in values):
        raise ValueError("a value is not a number")
    if sense == "max":
        return max(values, key=lambda x: x[0])
    if sense == "min":
        return min(values, key=lambda x: x[0])
    raise ValueError(f"unknown sense {sense!r}")


def error_transfer(p, f_hz):
    """|1 / (1 + L)| of the model's loop at f_hz: how much of the oscillator's own phase reaches the output."""
    from model import loop as model_loop
    g = model_loop.open_loop(p, 2j * np.pi * f_hz)
    return float(abs(1 / (1 + g)))


def pushing_tone(push_hz_per_v, ripple_v, f_hz, suppression):
    """The output's phase modulation (rad peak) and its sidebands (dBc) from a supply ripple of ripple_v peak at f_hz,
    through the oscillator's pushing and the loop's error transfer."""
    if not (ripple_v > 0 and f_hz > 0 and suppression > 0):
        raise ValueError("ripple, frequency and suppression must be positive")
    if not np.isfinite(push_hz_per_v):
        raise ValueError("the pushing is not a number")
    beta = abs(push_hz_per_v) * ripple_v / f_hz * suppression
    return beta, 20 * np.log10(max(beta / 2, 1e-30))


def read(path):
    if not os.path.exists(path):
        raise OSError(f"missing run output {path}")
    with open(path) as f:
        return f.read()


# ---------------------------------------------------------------------------------------------------------------
# The tables

RIPPLE_V = 10e-3             # supply ripple of the pushing table, peak
F_RIPPLE = 20e6              # its frequency
STATIC_V = 0.05 * 2.5        # a static step of vcc: its whole tolerance


def run_commit(txt_path):
    """The commit that a make target recorded beside a run ('exit N commit X')."""
    import re
    m = re.search(r"^exit (\d+) commit (\S+)", read(txt_path), re.M)
    if not m:
        raise ValueError(f"{txt_path} records no exit and commit")
    return int(m.group(1)), m.group(2)


def case_log(char, bench, corner, fref=None):
    tag = f"{bench}_{corner}" + (f"_{fref:g}" if fref is not None else "")
    return (os.path.join(char, tag, "spec", bench, corner, "command.log"), os.path.join(char, f"{tag}.txt"))


def ci_log(ci_run, bench, corner):
    return os.path.join(ci_run, "spec", bench, corner, "command.log")


def case_run(char, bench, corner, fref, failed, label):
    """A make target's case: its log and run, or None and the reason, the failure recorded."""
    log, txt = case_log(char, bench, corner, fref)
    try:
        rc, commit = run_commit(txt)
    except (OSError, ValueError):
        failed.append(f"{label} at {corner}, {fref:g} MHz: not run")
        return None, "not run"
    where = f"make char-{bench} at {commit}"
    if rc != 0 or not os.path.exists(log):
        failed.append(f"{label} at {corner}, {fref:g} MHz: exit {rc} ({txt})")
        return None, f"failed, {where}"
    return log, where


def case_or_ci(ci_run, ci_commit, char, bench, corner, fref, failed, label, ci_bench=None, ci_run_name=""):
    """The CI run's log at the corner's hardest reference, else the make target's case."""
    if is_hardest(corner, fref):
        return ci_log(ci_run, ci_bench or bench, corner), f"{ci_run_name}CI run of {ci_commit}"
    return case_run(char, bench, corner, fref, failed, label)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return "\n".join(lines)


def relock_table(ci_run, ci_commit, char):
    import re
    cold = {}
    text = read(os.path.join(char, "coldstart.txt"))
    commit = re.search(r"^commit (\S+)", text, re.M)
    for m in re.finditer(r"^coldstart_us (\S+) (\S+) = (\S+)", text, re.M):
        cold[(m.group(1), reference_mhz(m.group(2)))] = float(m.group(3))
    rows, failed = [], []
    for corner in CORNERS:
        log = read(ci_log(ci_run, "model", corner))
        model = model_by_reference(log)
        for f in REFERENCES_MHZ:
            q = model[f]
            if is_hardest(corner, f):
                cs, where = one(figures(log), "coldstart_us"), f"CI run of {ci_commit}"
            elif (corner, f) in cold:
                cs, where = cold[(corner, f)], f"make char-coldstart at {commit.group(1) if commit else '?'}"
            else:
                cs, where = "failed", "make char-coldstart"
                failed.append(f"cold start at {corner}, {f:g} MHz")
            rows.append((corner, f"{f:g}", int(q["band"]), f"{q['kvco_mhz_per_v']:.1f}", f"{q['bw_mhz']:.2f}",
                         f"{q['peaking_db']:.2f}", f"{q['pm_deg']:.1f}", f"{q['relock_ns']:.1f}",
                         cs if isinstance(cs, str) else f"{cs:.3f}", where))
    head = ("corner", "fref (MHz)", "band", "Kvco (MHz/V)", "bandwidth (MHz)", "peaking (dB)", "phase margin (deg)",
            "relock (ns)", "cold start (us)", "cold start from")
    return table(head, rows), failed


def spur_table(ci_run, ci_commit, char):
    rows, failed, worst2 = [], [], []
    for corner in CORNERS:
        for f in REFERENCES_MHZ:
            log, where = case_or_ci(ci_run, ci_commit, char, "spur", corner, f, failed, "spur bench")
            if log is None:
                rows.append((corner, f"{f:g}") + ("-",) * 5 + (where,))
                continue
            figs = figures(read(log))
            s2, s1 = one(figs, "spur2_dbc"), one(figs, "spur1_dbc")
            worst2.append((s2, f"{corner}, {f:g} MHz"))
            rows.append((corner, f"{f:g}", int(one(figs, "lock_band")), f"{one(figs, 'kvco_mhz_per_v'):.1f}",
                         f"{s2:.2f}", f"{s1:.2f}", f"{one(figs, 'cpu_min'):.1f}", where))
    head = ("corner", "fref (MHz)", "band", "Kvco (MHz/V)", "spur at 2fref (dBc)", "spur at fref (dBc)",
            "CPU min", "run")
    text = table(head, rows)
    if worst2:
        v, where = worst(worst2, "max")
        text += f"\n\nThe worst spur at twice the reference is {v:.2f} dBc ({where}).\n"
    return text, failed


def power_table(ci_run, ci_commit, char):
    rows, failed = [], []
    for corner in CORNERS:
        for f in REFERENCES_MHZ:
            log, where = case_or_ci(ci_run, ci_commit, char, "power", corner, f, failed, "power run",
                                    ci_bench="loop", ci_run_name="loop bench, run tplus, ")
            if log is None:
                rows.append((corner, f"{f:g}") + ("-",) * 4 + (where,))
                continue
            text = read(log)
            figs = figures(text)
            p_vcc, p_vdd = one(figs, "power_vcc_mw"), one(figs, "power_vdd_mw")
            cost = one(figs, "cpu_min")
            if is_hardest(corner, f):
                # the loop bench's CPU minutes are the whole bench's: name its run tplus alone
                import re
                m = re.search(r"^# cost: tplus (\S+) CPU minutes", text, re.M)
                if not m:
                    raise ValueError(f"{log} gives no cost of its run tplus")
                cost = float(m.group(1))
            rows.append((corner, f"{f:g}", f"{p_vcc:.2f}", f"{p_vdd:.2f}", f"{p_vcc + p_vdd:.2f}", f"{cost:.1f}",
                         where))
    head = ("corner", "fref (MHz)", "vcc 2.5 V (mW)", "vdd 1.2 V (mW)", "total (mW)", "CPU min", "run")
    return table(head, rows), failed


def holdover_table(ci_run, ci_commit, char):
    rows, failed = [], []
    for corner in CORNERS:
        log, txt = case_log(char, "holdover", corner)
        try:
            rc, commit = run_commit(txt)
        except (OSError, ValueError):
            failed.append(f"holdover at {corner}: not run")
            rows.append((corner,) + ("-",) * 7 + ("not run",))
            continue
        if rc != 0 or not os.path.exists(log):
            failed.append(f"holdover at {corner}: exit {rc} ({txt})")
            rows.append((corner,) + ("-",) * 7 + (f"failed, make char-holdover at {commit}",))
            continue
        figs = figures(read(log))
        p = params.load(os.path.join(ci_run, "spec", "model", corner, "params.json"))
        def pair(name, scale, digits):
            return " / ".join(f"{one(figs, f'{name}_{tag}') * scale:.{digits}f}" for tag in ("low", "high"))
        rows.append((corner, f"{p['vctrl_lock_v']:.3f}", f"{p['kvco_hz_per_v'] / 1e6:.1f}",
                     pair("stop_after_loss_ns", 1, 2), pair("move_before_stop_uv", 1e-3, 2),
                     pair("move_at_stop_uv", 1e-3, 2), pair("hold_move_uv", 1, 1), pair("holdover_ppm", 1, 1),
                     f"make char-holdover at {commit}; lock point and Kvco from the model bench at {ci_commit}"))
    head = ("corner", "vctrl at lock (V)", "Kvco (MHz/V)", "pd_en low after the last edge (ns)",
            "move until pd_en falls (mV)", "move after pd_en falls, in the loss run (mV)",
            "move over the rest of 1 us (uV)", "drift over 1 us (ppm)", "run")
    return table(head, rows), failed


def pushing_table(ci_run, ci_commit):
    rows = []
    for corner in CORNERS:
        figs = figures(read(ci_log(ci_run, "osc", corner)))
        k_static = one(figs, "pushing_mhz_per_v_static") * 1e6
        k_tone = one(figs, "pushing_mhz_per_v_20mhz") * 1e6
        p = params.load(os.path.join(ci_run, "spec", "model", corner, "params.json"))
        for f in REFERENCES_MHZ:
            q = params.at_reference(p, f * 1e6)
            e = error_transfer(q, F_RIPPLE)
            beta, spur = pushing_tone(k_tone, RIPPLE_V, F_RIPPLE, e)
            dv = -k_static * STATIC_V / q["kvco_hz_per_v"]
            rows.append((corner, f"{f:g}", f"{k_static / 1e6:.1f}", f"{k_tone / 1e6:.2f}", f"{20 * np.log10(e):.2f}",
                         f"{beta * 1e3:.3f}", f"{spur:.1f}", f"{dv * 1e3:.1f}"))
    head = ("corner", "fref (MHz)", "static pushing (MHz/V)", "pushing at 20 MHz (MHz/V)", "loop's 1-H at 20 MHz (dB)",
            "phase modulation per 10 mV (mrad peak)", "sidebands at +-20 MHz per 10 mV (dBc)",
            "vctrl shift for +125 mV of vcc (mV)")
    return table(head, rows)


def stage_tables(ci_run, char, ci_commit):
    out, failed = [], []
    for title, make in (("Relock and cold start", lambda: relock_table(ci_run, ci_commit, char)),
                        ("Spurs", lambda: spur_table(ci_run, ci_commit, char)),
                        ("Power", lambda: power_table(ci_run, ci_commit, char)),
                        ("Holdover", lambda: holdover_table(ci_run, ci_commit, char)),
                        ("Supply pushing", lambda: (pushing_table(ci_run, ci_commit), []))):
        print(f"# {title}", file=sys.stderr, flush=True)
        text, miss = make()
        out.append(f"## {title}\n\n{text}\n")
        failed += miss
    out.append("## Failed and missing runs\n\n" + ("\n".join(f"- {x}" for x in failed) if failed else "None.") + "\n")
    print("\n".join(out))


def main():
    stage = sys.argv[1] if len(sys.argv) > 1 else ""
    if stage == "hardest":
        sys.exit(0 if is_hardest(sys.argv[2], sys.argv[3]) else 1)
    if stage == "coldstart":
        stage_coldstart(sys.argv[2], sys.argv[3])
        return
    if stage == "tables":
        try:
            stage_tables(sys.argv[2], sys.argv[3], sys.argv[4])
        except (ValueError, OSError, KeyError) as e:
            sys.exit(f"characterise: {e}")
        return
    if stage == "holdover":
        try:
            stage_holdover(sys.argv[2])
        except (ValueError, OSError, AttributeError, spicelib.SimError) as e:
            sys.exit(f"characterise: {e}")
        return
    if stage == "power":
        try:
            stage_power(sys.argv[2], sys.argv[3])
        except (ValueError, OSError) as e:
            sys.exit(f"characterise: {e}")
        return
    sys.exit(f"characterise: unknown stage {stage!r}")


if __name__ == "__main__":
    main()
