"""grelock loop model against block runs at typ (design review DR-1 and DR-14)"""
import os
import re
import subprocess
import sys

import control
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop, params  # noqa: E402

PLANT = os.path.join(ROOT, "tests", "cases", "plant_typ.json")
CONFIG = "signoff/grelock.toml"
KVCO_CONFIG = "tests/cases/kvco.toml"   # the kvco bench, which no row judges
KVCO_BAND = 8                       # the band benches/kvco.sp holds
KVCO_LEVELS = (1.0, 1.25)           # its two vctrl sections


@pytest.fixture(scope="module")
def plant():
    return params.load(PLANT)


def bench_figures(bench, config=CONFIG):
    """Run one bench at typ with the sign-off tool and read its printed figures."""
    out = subprocess.run(["signoff", "sim", config, bench, "--corner", "typ"], cwd=ROOT,
                         capture_output=True, text=True)
    name = os.path.splitext(os.path.basename(config))[0]
    log_path = os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}", "spec", bench, "typ", "run.log")
    assert out.returncode == 0 and os.path.exists(log_path), out.stdout + out.stderr
    text = open(log_path, errors="replace").read()
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def test_filter_impedance_matches_ngspice(plant):
    # the model's Z(s) of lpf alone against the lpf_ac bench's AC run
    fig = bench_figures("lpf_ac")
    lpf = plant["lpf"]
    for name, f in (("z1m_ohm", 1e6), ("z10m_ohm", 10e6), ("z100m_ohm", 100e6)):
        z_model = abs(loop.icp_impedance(lpf, 2j * np.pi * f))
        print(f"{name}: model {z_model:.1f}, ngspice {fig[name]:.1f}")
        assert z_model == pytest.approx(fig[name], rel=0.02)


def test_kvco_matches_settled_run(plant):
    # the model's band curve and Kvco against settled oscillator sections
    assert plant["lock_band"] == KVCO_BAND, "benches/kvco.sp holds another band than the plant locks in"
    fig = bench_figures("kvco", KVCO_CONFIG)
    for key, v in zip(("f_a_ghz", "f_b_ghz"), KVCO_LEVELS):
        f_model = loop.fvco_hz(plant, KVCO_BAND, v)
        print(f"{key}: model {f_model / 1e9:.4f}, ngspice {fig[key]:.4f}")
        assert f_model / 1e9 == pytest.approx(fig[key], rel=0.003)
    kvco_run = (fig["f_b_ghz"] - fig["f_a_ghz"]) * 1e9 / (KVCO_LEVELS[1] - KVCO_LEVELS[0])
    print(f"kvco: model {plant['kvco_hz_per_v'] / 1e6:.1f}, ngspice {kvco_run / 1e6:.1f} MHz/V")
    assert plant["kvco_hz_per_v"] == pytest.approx(kvco_run, rel=0.05)


def test_time_domain_matches_transfer(plant):
    # a small reference step in LoopSim against the continuous loop's error response
    t = np.linspace(0, 300e-9, 301)
    lag = loop.phase_step(plant, 2.0, t)
    step_s = 2.0 / 360 / plant["fref_hz"]
    g = loop.open_loop_tf(plant)
    _, err = control.step_response(control.feedback(1, g), t)
    diff = np.sqrt(np.mean((lag / step_s - err) ** 2))
    print(f"RMS difference {diff * 100:.1f}% of the step")
    assert diff < 0.1


def test_pick_band_nearest_at_vmid():
    # the search's end: the nearest band at vmid, whichever side of the target
    f_vmid = {7: 4.860e9, 8: 4.915e9, 9: 4.970e9}
    assert params.pick_band(f_vmid, 4.900e9) == 8
    assert params.pick_band(f_vmid, 4.950e9) == 9
    assert params.pick_band(dict(reversed(list(f_vmid.items()))), 4.880e9) == 7
    assert params.pick_band({3: 5.0e9, 4: 4.8e9}, 4.81e9) == 4
    assert params.pick_band({4: 4.8e9, 3: 5.0e9}, 4.99e9) == 3


def test_pick_band_garbled_fails():
    with pytest.raises(ValueError):
        params.pick_band({}, 4.9e9)
    with pytest.raises(ValueError):
        params.pick_band({7: float("nan"), 8: 4.9e9}, 4.9e9)
    with pytest.raises(ValueError):
        params.pick_band({7: -4.9e9, 8: 4.9e9}, 4.9e9)


def test_step_error_known_answer():
    # 0.1% high at the step, then twice that: the reading doubles
    f_half = np.array([4.90e9, 4.95e9])
    one = params.step_error_pct(f_half * (1 + 1e-3), f_half)
    two = params.step_error_pct(f_half * (1 - 2e-3), f_half)
    assert one == pytest.approx(0.1, rel=1e-6)
    assert two == pytest.approx(0.2, rel=1e-6)
    # the worst section counts
    assert params.step_error_pct([4.90e9, 4.95e9 * 1.0004], f_half) == pytest.approx(0.04, rel=1e-6)
    assert params.step_error_pct([4.90e9 * 1.0004, 4.95e9], f_half) == pytest.approx(0.04, rel=1e-6)


def test_step_check_limit():
    f_half = np.array([4.9e9])
    assert params.check_step(f_half * (1 + 2.5e-4), f_half) == pytest.approx(0.025, rel=1e-6)
    with pytest.raises(params.spicelib.SimError):
        params.check_step(f_half * (1 + 1e-3), f_half)


def test_step_error_garbled_fails():
    for a, b in (([4.9e9], [4.9e9, 4.95e9]), ([], []), ([float("nan")], [4.9e9]), ([0.0], [4.9e9]),
                 ([4.9e9], [-4.9e9])):
        with pytest.raises(ValueError):
            params.step_error_pct(a, b)


def test_merged_curve_slope_is_local_kvco():
    # a chord of 120 MHz/V on the grid, 150 MHz/V in the small step about 1.31 V
    grid = params.GRID_V
    f_grid = [4.80e9 + 120e6 * (v - 0.7) for v in grid]
    levels = [1.26, 1.36]
    f_step = [4.80e9 + 120e6 * 0.61 - 7.5e6, 4.80e9 + 120e6 * 0.61 + 7.5e6]
    v, f = params.merged_curve(grid, f_grid, levels, f_step)
    assert np.all(np.diff(v) > 0)
    slope = np.interp(1.32, v, f) - np.interp(1.30, v, f)
    assert slope / 0.02 == pytest.approx(150e6, rel=1e-6)
    assert 1.2 not in list(v) and 1.45 in list(v)


def test_at_reference():
    p = {"n": 16, "fref_hz": 306.25e6, "references": [{"fref_hz": 300e6, "lock_band": 7},
                                                      {"fref_hz": 312.5e6, "lock_band": 10}]}
    assert params.at_reference(p, 312.5e6)["lock_band"] == 10
    assert params.at_reference(p, 300e6)["fref_hz"] == 300e6
    with pytest.raises(KeyError):
        params.at_reference(p, 306.25e6)


def test_lock_phase_known_answer():
    # the XOR's line, 2I/180 a degree, zero at 78.6 degrees, swept downwards as the bench sweeps it
    i_unit = 0.5e-3
    lags = np.arange(106.0, 62.0, -3.0)
    means = 2 * i_unit / 180 * (lags - 78.6)
    assert params.xor_zero(lags, means, i_unit) == pytest.approx(78.6, abs=1e-6)
    assert params.xor_zero(lags[::-1], means[::-1], i_unit) == pytest.approx(78.6, abs=1e-6)


def test_lock_phase_wrong_gain_or_sign_fails():
    i_unit = 0.5e-3
    lags = np.arange(106.0, 62.0, -3.0)
    means = 2 * i_unit / 180 * (lags - 78.6)
    # a slope of twice the static one still reads its zero; a current misread by a factor of five fails
    assert params.xor_zero(lags, means * 2, i_unit) == pytest.approx(78.6, abs=1e-6)
    with pytest.raises(ValueError):
        params.xor_zero(lags, means / 5, i_unit)
    with pytest.raises(ValueError):
        params.xor_zero(lags, means * 5, i_unit)
    # a dead detector: the current barely moves with the lag
    with pytest.raises(ValueError):
        params.xor_zero(lags, means / 100, i_unit)
    # a reversed detector: the current falls with the lag
    with pytest.raises(ValueError):
        params.xor_zero(lags, -means, i_unit)


def test_lock_phase_garbled_fails():
    i_unit = 0.5e-3
    lags = np.arange(106.0, 62.0, -3.0)
    means = 2 * i_unit / 180 * (lags - 78.6)
    with pytest.raises(ValueError):
        params.xor_zero(lags[:-1], means, i_unit)
    bad = means.copy()
    bad[3] = float("nan")
    with pytest.raises(ValueError):
        params.xor_zero(lags, bad, i_unit)
    # no zero in the sweep
    with pytest.raises(ValueError):
        params.xor_zero(lags, means + 1e-3, i_unit)


def test_lock_phase_sweep_side():
    # a sweep below the zero reads a negative current throughout, so the next sweep moves up; above it, down
    i_unit = 0.5e-3
    lags = np.arange(98.0, 60.0, -3.5)
    assert params.crossing_side(2 * i_unit / 180 * (lags - 99.5)) == 1
    assert params.crossing_side(2 * i_unit / 180 * (lags - 55.0)) == -1
    assert params.crossing_side(2 * i_unit / 180 * (lags - 78.6)) == 0
    with pytest.raises(ValueError):
        params.crossing_side([])
    with pytest.raises(ValueError):
        params.crossing_side([-1e-6, float("nan")])


def test_relock_start_errors_against_lock_phase():
    p = {"release_phase_deg": [77.5, 102.5], "lock_phase_deg": 78.6, "release_spread_deg": 12.5}
    e = loop.start_errors_deg(p)
    assert e[0] == pytest.approx(-1.1) and e[-1] == pytest.approx(23.9)
    assert len(e) == loop.SPREAD_POINTS
    q = {"release_spread_deg": 12.5}
    assert loop.start_errors_deg(q)[0] == pytest.approx(-12.5)


def test_measure_given_band_serves_one_reference():
    with pytest.raises(ValueError):
        params.measure("/nonexistent", references=params.REFERENCES_HZ, band=8)
    with pytest.raises(ValueError):
        params.measure("/nonexistent", references=(300e6, 312.5e6), v_lock=1.2)


def test_band_search_nearest_either_side():
    # bands 50 MHz apart from 4.5 GHz: the search ends on the nearest band on either side of the target
    f = {b: 4.5e9 + 50e6 * b for b in range(16)}
    quiet = lambda text: None  # noqa: E731
    assert params.band_search(4.93e9, f.get, quiet)[0] == 9
    assert params.band_search(4.92e9, f.get, quiet)[0] == 8
    assert params.band_search(4.0e9, f.get, quiet)[0] == 0
    assert params.band_search(5.9e9, f.get, quiet)[0] == 15
    # five runs at the most, never all sixteen
    assert len(params.band_search(4.93e9, f.get, quiet)[1]) <= 5
