"""grelock jitter bench: the integration and the ISF extraction"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import jitter  # noqa: E402

F0 = 4.9e9
F = np.logspace(3, 9, 61)


def flat(level_dbc):
    return np.full(F.size, float(level_dbc))


# integrate known spectra
def test_flat_spectrum():
    print("a flat -110 dBc/Hz: rms phase sqrt(2 L (f2 - f1))")
    expect = np.sqrt(2 * 1e-11 * (1e8 - 1e4)) / (2 * np.pi * F0) * 1e12
    assert jitter.rms_jitter_ps(F, flat(-110), F0) == pytest.approx(expect, rel=1e-6)


def test_slope_spectrum():
    print("-20 dB a decade from -80 dBc/Hz at 100 kHz: exact on a coarse grid")
    level = -80 - 20 * np.log10(F / 1e5)
    expect = np.sqrt(2 * 1e-8 * 1e10 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * F0) * 1e12
    assert jitter.rms_jitter_ps(F, level, F0) == pytest.approx(expect, rel=1e-6)


def test_slope_minus_ten():
    print("-10 dB a decade: the logarithmic segment")
    level = -100 - 10 * np.log10(F / 1e4)
    expect = np.sqrt(2 * 1e-10 * 1e4 * np.log(1e4)) / (2 * np.pi * F0) * 1e12
    assert jitter.rms_jitter_ps(F, level, F0) == pytest.approx(expect, rel=1e-6)


def test_factor_of_two_shows():
    print("twice the noise power gives sqrt(2) the jitter; twice the carrier half of it")
    base = jitter.rms_jitter_ps(F, flat(-110), F0)
    assert jitter.rms_jitter_ps(F, flat(-110 + 10 * np.log10(2)), F0) == pytest.approx(base * np.sqrt(2), rel=1e-6)
    assert jitter.rms_jitter_ps(F, flat(-110), 2 * F0) == pytest.approx(base / 2, rel=1e-6)


def test_band_edges_show():
    print("the band's edges: a wrong upper edge and a wrong lower edge move the answer")
    level = -80 - 20 * np.log10(F / 1e5)
    base = jitter.rms_jitter_ps(F, level, F0)
    assert jitter.rms_jitter_ps(F, flat(-110), F0, 1e4, 1e7) < 0.4 * jitter.rms_jitter_ps(F, flat(-110), F0)
    assert jitter.rms_jitter_ps(F, level, F0, 1e5, 1e8) < 0.4 * base
    assert jitter.rms_jitter_ps(F, level, F0, 1e3, 1e8) > 2.5 * base


def test_edges_between_points():
    print("band edges between grid points are interpolated")
    level = -80 - 20 * np.log10(F / 1e5)
    expect = np.sqrt(2 * 1e-8 * 1e10 * (1 / 1.5e4 - 1 / 7e7)) / (2 * np.pi * F0) * 1e12
    assert jitter.rms_jitter_ps(F, level, F0, 1.5e4, 7e7) == pytest.approx(expect, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "unsorted", "short", "band", "length", "carrier"])
def test_bad_input_fails(case):
    print(f"a garbled input fails: {case}")
    f, level, f0, band = F.copy(), flat(-110), F0, (1e4, 1e8)
    if case == "nan":
        level[5] = np.nan
    elif case == "unsorted":
        f[[10, 11]] = f[[11, 10]]
    elif case == "short":
        f, level = f[:2], level[:2]
    elif case == "band":
        band = (1e4, 2e9)
    elif case == "length":
        level = level[:-1]
    elif case == "carrier":
        f0 = float("nan")
    with pytest.raises(ValueError):
        jitter.rms_jitter_ps(f, level, f0, *band)


# extract a known ISF from synthetic crossings
def synthetic(isf, kick_times, q, f0=F0, t_end=20e-9):
    """Crossings of a sine at f0 whose phase steps by isf(phase) * q at each kick."""
    period = 1 / f0
    cross, rising, phase_offset, t = [], [], 0.0, 0.0
    n = 0
    kicks = list(kick_times)
    while True:
        t = (n / 2) * period - phase_offset / (2 * np.pi * f0)
        while kicks and kicks[0] < t:
            tk = kicks.pop(0)
            theta = (2 * np.pi * f0 * tk + phase_offset) % (2 * np.pi)
            phase_offset += isf(theta) * q
            t = (n / 2) * period - phase_offset / (2 * np.pi * f0)
        if t > t_end:
            break
        cross.append(t)
        rising.append(n % 2 == 0)
        n += 1
    return np.array(cross), np.array(rising)


def test_isf_known():
    print("an ISF of 2e11 cos + 5e10 rad/C read back from 20 kicks, sign and size")
    isf = lambda th: 2e11 * np.cos(th) + 5e10   # noqa: E731
    kicks = 2e-9 + 7.382 / F0 * np.arange(20)
    cross, rising = synthetic(isf, kicks, 10e-15, t_end=kicks[-1] + 2e-9)
    phase, h = jitter.isf_from_crossings(cross, rising, kicks, 10e-15)
    assert np.allclose(h, isf(phase), atol=2e9)
    coef = jitter.fit_isf(phase, h)
    assert coef[0] == pytest.approx(5e10, rel=0.05)
    assert coef[1] == pytest.approx(2e11, rel=0.02)
    assert jitter.isf_rms(coef) == pytest.approx(np.sqrt(5e10 ** 2 + 2e11 ** 2 / 2), rel=0.02)


def test_isf_sign():
    print("a lag (crossings later after the kick) reads as a negative step")
    kicks = 2e-9 + 7.382 / F0 * np.arange(12)
    cross, rising = synthetic(lambda th: -1e11, kicks, 10e-15, t_end=kicks[-1] + 2e-9)
    _, h = jitter.isf_from_crossings(cross, rising, kicks, 10e-15)
    assert np.allclose(h, -1e11, rtol=0.01)
    _, h2 = jitter.isf_from_crossings(cross, rising, kicks, 20e-15)
    assert np.allclose(h2, -0.5e11, rtol=0.01)


def test_isf_bad_input_fails():
    print("too few crossings around a kick, or crossings out of order, fail")
    kicks = 2e-9 + 7.382 / F0 * np.arange(4)
    cross, rising = synthetic(lambda th: 1e11, kicks, 10e-15, t_end=kicks[-1] + 2e-9)
    with pytest.raises(ValueError):
        jitter.isf_from_crossings(cross, rising, list(kicks) + [cross[-1] + 1e-9], 10e-15)
    with pytest.raises(ValueError):
        jitter.isf_from_crossings(cross[::-1], rising[::-1], kicks, 10e-15)
    with pytest.raises(ValueError):
        jitter.isf_from_crossings(cross, rising, kicks, 0.0)
    with pytest.raises(ValueError):
        jitter.fit_isf([0.1, 0.2], [1.0, np.nan])


def test_oscillator_white():
    print("white noise through a constant ISF: S_phi = h^2 S_i / (2 pi f)^2; the baseband's flat part adds nothing")
    f = np.array([1e4, 1e6, 1e8])
    h = np.full(4, 1e11)
    s = np.full(4, 1e-22)
    base = np.tile(np.full(3, 5e-22), (4, 1))
    out = jitter.oscillator_sphi(f, h, s, f, base)
    assert np.allclose(out, 1e22 * 1e-22 / (2 * np.pi * f) ** 2)


def test_edge_phase_noise():
    print("edge jitter of 100 fs at 612.5 MHz: white at 2 sigma^2 / rate, times (2 pi f_out)^2")
    out = jitter.edge_sphi(np.array([1e4, 1e8]), 100e-15, 612.5e6, 4.9e9)
    assert np.allclose(out, (2 * np.pi * 4.9e9) ** 2 * 2 * 1e-26 / 612.5e6)


def test_stage_jitter():
    print("1 pA/rtHz on 10 fF over a 100 ps transition at 10 V/ns: sqrt(S t / 2) / C / slew; a conductance bounds it")
    expect = np.sqrt(1e-24 / 2 * 100e-12) / 10e-15 / 10e9
    assert jitter.stage_jitter(1e-24, 10e-15, 0.0, 10e9, 1.0) == pytest.approx(expect, rel=1e-9)
    assert jitter.stage_jitter(4e-24, 10e-15, 0.0, 10e9, 1.0) == pytest.approx(2 * expect, rel=1e-9)
    assert jitter.stage_jitter(1e-24, 10e-15, 0.0, 20e9, 1.0) == pytest.approx(expect / 2 ** 1.5, rel=1e-9)
    bounded = np.sqrt(1e-24 / (4 * 1e-2 * 10e-15)) / 10e9
    assert jitter.stage_jitter(1e-24, 10e-15, 1e-2, 10e9, 1.0) == pytest.approx(bounded, rel=1e-6)
    for bad in [(np.nan, 10e-15, 0, 10e9, 1), (1e-24, 0, 0, 10e9, 1), (1e-24, 10e-15, -1, 10e9, 1),
                (1e-24, 10e-15, 0, 0, 1)]:
        with pytest.raises(ValueError):
            jitter.stage_jitter(*bad)
