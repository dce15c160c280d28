"""grelock characterisation: the readings and the arithmetic of its tables"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise as ch  # noqa: E402
import spur  # noqa: E402

MODEL_LOG = """# run lpf
band_step_err_pct = 0.0255
# reference 300.00 MHz
band_300 = 6
kvco_mhz_per_v_300 = 123.312
vctrl_lock_v_300 = 1.2566
bw_mhz = 12.231
peaking_db = 1.544
pm_deg = 60.770
relock_ns = 264.158
band_306p25 = 8
kvco_mhz_per_v_306p25 = 133.423
vctrl_lock_v_306p25 = 1.2553
bw_mhz = 13.303
peaking_db = 1.472
pm_deg = 60.552
relock_ns = 380.5
band_312p5 = 10
kvco_mhz_per_v_312p5 = 143.611
vctrl_lock_v_312p5 = 1.2516
bw_mhz = 14.396
peaking_db = 1.409
pm_deg = 60.225
relock_ns = 259.991
coldstart_us = 8.258
"""


def test_model_log_by_reference():
    print("reading a model bench log at three references")
    m = ch.model_by_reference(MODEL_LOG)
    assert m[306.25]["relock_ns"] == 380.5
    assert m[300.0]["band"] == 6 and m[312.5]["kvco_mhz_per_v"] == 143.611
    assert m[312.5]["vctrl_lock_v"] == 1.2516 and m[300.0]["bw_mhz"] == 12.231


def test_model_log_missing_or_garbled():
    print("a model log with a reference missing, a figure garbled or a reference twice must fail")
    with pytest.raises(ValueError):
        ch.model_by_reference(MODEL_LOG.replace("relock_ns = 259.991\n", ""))
    with pytest.raises(ValueError):
        ch.model_by_reference(MODEL_LOG.replace("pm_deg = 60.552", "pm_deg = 6o.552"))
    with pytest.raises(ValueError):
        ch.model_by_reference(MODEL_LOG.replace("band_312p5 = 10", "band_306p25 = 10"))
    with pytest.raises(ValueError):
        ch.model_by_reference("")


def test_worst_both_orders():
    print("the worst spur and the worst margin, in both orders")
    a, b = (-46.2, "fast"), (-50.2, "slow")
    assert ch.worst([a, b], "max") == a and ch.worst([b, a], "max") == a
    assert ch.worst([a, b], "min") == b and ch.worst([b, a], "min") == b
    with pytest.raises(ValueError):
        ch.worst([], "max")
    with pytest.raises(ValueError):
        ch.worst([(float("nan"), "x"), a], "max")


def test_figures_one():
    print("one figure from a log, and a repeated or missing one")
    figs = ch.figures("power_vcc_mw = 23.489\npower_mw = 29.258\npower_mw = 29.242\n")
    assert ch.one(figs, "power_vcc_mw") == 23.489
    with pytest.raises(ValueError):
        ch.one(figs, "power_mw")
    with pytest.raises(ValueError):
        ch.one(figs, "power_vdd_mw")


def test_pushing_tone_known():
    print("a 10 mV tone at 20 MHz on 10 MHz/V of pushing: 5 mrad, sidebands against an FFT of the carrier")
    beta, dbc = ch.pushing_tone(10e6, 10e-3, 20e6, 1.0)
    assert beta == pytest.approx(5e-3, rel=1e-9)
    periods, samples = 8, 4096
    t = np.arange(periods * samples) / (samples * 20e6)
    carrier = np.exp(1j * beta * np.sin(2 * np.pi * 20e6 * t))
    spectrum = np.abs(np.fft.fft(carrier))
    assert dbc == pytest.approx(20 * np.log10(spectrum[periods] / spectrum[0]), abs=0.01)
    # the loop's suppression scales the phase, and the pushing's sign does not matter
    assert ch.pushing_tone(-10e6, 10e-3, 20e6, 0.5)[0] == pytest.approx(2.5e-3, rel=1e-9)


def test_pushing_tone_bad_input():
    print("no ripple, no frequency or a pushing that is not a number must fail")
    for args in ((10e6, 0.0, 20e6, 1.0), (10e6, 10e-3, 0.0, 1.0), (float("nan"), 10e-3, 20e6, 1.0)):
        with pytest.raises(ValueError):
            ch.pushing_tone(*args)


PLANT = {"i_up_a": 0.5e-3, "i_dn_a": 0.5e-3, "r1_ohm": 3240.0, "c1_f": 27.4e-12, "c2_f": 0.94e-12,
         "r3_ohm": 2000.0, "c3_f": 0.43e-12, "kvco_hz_per_v": 133e6, "n": 16, "fref_hz": 306.25e6}


def by_hand(f):
    s = 2j * np.pi * f
    z1 = PLANT["r1_ohm"] + 1 / (s * PLANT["c1_f"])
    z3 = PLANT["r3_ohm"] + 1 / (s * PLANT["c3_f"])
    zin = 1 / (1 / z1 + s * PLANT["c2_f"] + 1 / z3)
    z = zin / (1 + s * PLANT["r3_ohm"] * PLANT["c3_f"])
    g = 1e-3 / np.pi * z * 2 * np.pi * 133e6 / (16 * s) * np.exp(-s / (4 * 306.25e6))
    return abs(1 / (1 + g))


def test_error_transfer_known():
    print("the loop's 1-H against the open loop written out by hand, below and above crossover")
    for f in (1e6, 20e6, 100e6):
        assert ch.error_transfer(PLANT, f) == pytest.approx(by_hand(f), rel=1e-9)
    assert ch.error_transfer(PLANT, 0.1e6) < 0.01
    assert ch.error_transfer(PLANT, 150e6) == pytest.approx(1.0, abs=0.1)


def test_drift_ppm():
    print("10 mV through 100 MHz/V at 5 GHz is 200 ppm, with its sign")
    assert ch.drift_ppm(10e-3, 100e6, 5e9) == pytest.approx(200.0)
    assert ch.drift_ppm(-10e-3, 100e6, 5e9) == pytest.approx(-200.0)
    for args in ((10e-3, 0.0, 5e9), (10e-3, 100e6, -5e9), (float("nan"), 100e6, 5e9)):
        with pytest.raises(ValueError):
            ch.drift_ppm(*args)


def test_references(tmp_path):
    print("references, the corner's hardest, and a run's recorded commit")
    assert ch.reference_mhz("306.25") == 306.25
    assert ch.is_hardest("typ", "306.25") and not ch.is_hardest("typ", "300")
    assert ch.is_hardest("fast", "300") and ch.is_hardest("slow_cold", "312.5")
    for text in ("305", "abc"):
        with pytest.raises(ValueError):
            ch.reference_mhz(text)
    with pytest.raises(ValueError):
        ch.is_hardest("nominal", "300")
    txt = tmp_path / "run.txt"
    txt.write_text("SIGNOFF OPEN\nexit 1 commit 391f71d\n")
    assert ch.run_commit(str(txt)) == (1, "391f71d")
    txt.write_text("SIGNOFF OPEN\n")
    with pytest.raises(ValueError):
        ch.run_commit(str(txt))
    with pytest.raises(OSError):
        ch.run_commit(str(tmp_path / "none.txt"))


def test_spur_reference():
    print("the spur bench's reference override: one of the three references, else it stops")
    assert spur.reference_hz("312.5") == 312.5e6
    for text in ("299", "fast"):
        with pytest.raises(SystemExit):
            spur.reference_hz(text)


def test_filter_level():
    print("the filter's level is its charge over its whole capacitance")
    assert ch.filter_level((27e-12, 0.78e-12, 0.43e-12), 1.2, 1.2, 1.2) == pytest.approx(1.2)
    assert ch.filter_level((2e-12, 1e-12, 1e-12), 1.0, 0.0, 0.0) == pytest.approx(0.5)
    assert ch.filter_level((2e-12, 1e-12, 1e-12), 0.0, 0.0, 1.0) == pytest.approx(0.25)
    assert ch.filter_level((2e-12, 1e-12, 1e-12), 0.0, 1.0, 0.0) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        ch.filter_level((2e-12, 0.0, 1e-12), 1.0, 1.0, 1.0)


def test_reference_lost_at_either_level():
    print("the lost reference ends at its level, after its last edge")
    tref = 1 / 300e6
    for high, level, t_last in ((True, 1.2, 2 * tref + 100e-12), (False, 0.0, 2.5 * tref + 100e-12)):
        text, t_end = ch.reference_pwl(300e6, 1.2, high, cycles=2)
        values = [float(x) for x in text.split()]
        times, levels = values[0::2], values[1::2]
        assert t_end == pytest.approx(t_last)
        assert times[-1] == pytest.approx(t_last) and levels[-1] == level
        assert all(b > a for a, b in zip(times, times[1:]))
        assert sum(1 for a, b in zip(levels, levels[1:]) if b > a) == 3
