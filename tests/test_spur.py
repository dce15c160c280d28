"""grelock spur bench: its measurement against synthetic control voltages"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicelib  # noqa: E402
import spur  # noqa: E402

FREF = 306.25e6
KVCO = 130e6
VM1, VM2 = 0.6e-3, 30e-3          # tones at fref and 2fref, about -78 and -50 dBc
DRIFT = 1.7e5                     # V/s, 170 uV/ns: about 9 to 18 mV over the record


def fm_sideband_by_fft(kvco, vm, fm, periods=8, samples=4096):
    """Sideband over carrier of a carrier whose frequency moves Kvco Vm sin(2 pi fm t), from its spectrum."""
    t = np.arange(periods * samples) / (samples * fm)
    phase = -2 * np.pi * kvco * vm / (2 * np.pi * fm) * np.cos(2 * np.pi * fm * t)
    spectrum = np.abs(np.fft.fft(np.exp(1j * phase)))
    return 20 * np.log10(spectrum[periods] / spectrum[0])


def synthetic(drift=DRIFT, sign=1.0, length=40, seed=1):
    """A vctrl record as the simulator writes it: uneven steps, a mean, a drift, tones at fref, 2fref and 4fref."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(2e-12, 8e-12, int(length / FREF / 5e-12)))
    w = 2 * np.pi * FREF
    v = (1.2 + drift * t + sign * (VM1 * np.sin(w * t + 0.3) + VM2 * np.sin(2 * w * t + 1.1))
         + 5e-3 * np.sin(4 * w * t))
    return t, v


@pytest.fixture(scope="module")
def known():
    return fm_sideband_by_fft(KVCO, VM1, FREF), fm_sideband_by_fft(KVCO, VM2, 2 * FREF)


def test_known_tones_give_known_dbc(known):
    t, v = synthetic()
    fig = spur.spur_figures(t, v, FREF, KVCO, 4 / FREF)
    assert abs(fig["spur1_dbc"] - known[0]) < 0.5
    assert abs(fig["spur2_dbc"] - known[1]) < 0.5
    assert fig["vm_fref_v"] == pytest.approx(VM1, rel=0.02)
    assert fig["vm_2fref_v"] == pytest.approx(VM2, rel=0.01)
    assert fig["drift_v_per_s"] == pytest.approx(DRIFT, rel=0.01)


def test_formula_against_spectrum():
    # narrowband FM against the spectrum of the modulated carrier, small and larger tones
    for vm in (1e-4, 1e-3, 1e-2, 3e-2):
        assert spur.fm_sideband_dbc(KVCO, vm, 2 * FREF) == pytest.approx(fm_sideband_by_fft(KVCO, vm, 2 * FREF),
                                                                           abs=0.05)


def test_kvco_error_would_show(known):
    # a factor of two in Kvco moves both spurs 6 dB, far outside the 0.5 dB of the known-tone test
    t, v = synthetic()
    for k in (2 * KVCO, KVCO / 2):
        fig = spur.spur_figures(t, v, FREF, k, 4 / FREF)
        assert abs(fig["spur2_dbc"] - known[1]) > 5.5
        assert abs(fig["spur1_dbc"] - known[0]) > 5.5


def test_sign_of_kvco_tone_and_drift():
    # Kvco must be positive; a tone or a drift of either sign gives the same spurs, the drift keeps its sign
    t, v = synthetic()
    with pytest.raises(ValueError):
        spur.spur_figures(t, v, FREF, -KVCO, 4 / FREF)
    base = spur.spur_figures(t, v, FREF, KVCO, 4 / FREF)
    for drift, sign in ((-DRIFT, 1.0), (DRIFT, -1.0), (0.0, 1.0), (-3 * DRIFT, -1.0)):
        fig = spur.spur_figures(*synthetic(drift, sign), FREF, KVCO, 4 / FREF)
        assert fig["spur1_dbc"] == pytest.approx(base["spur1_dbc"], abs=0.05)
        assert fig["spur2_dbc"] == pytest.approx(base["spur2_dbc"], abs=0.01)
        assert fig["drift_v_per_s"] == pytest.approx(drift, abs=0.01 * DRIFT)


def test_drift_left_in_would_show():
    # the same record with the drift left in moves the fref tone by 1 dB or more, so the test above would catch a
    # drift that is not removed, or removed with its sign swapped
    t, v = synthetic()
    ts = 4 / FREF + np.arange(spur.M * spur.SAMPLES) / (spur.SAMPLES * FREF)
    vs = np.interp(ts, t, v)
    kept = np.abs(np.fft.rfft(vs - vs.mean()))[spur.M] * 2 / len(vs)
    assert abs(20 * np.log10(kept / VM1)) > 1.0
    assert spur.spur_figures(t, v, FREF, KVCO, 4 / FREF)["vm_fref_v"] == pytest.approx(VM1, rel=0.02)


def test_lock_check():
    lags = 80 + 0.01 * np.arange(16)
    spur.lock_check(lags)
    for bad in (lags + 45, lags - 60, 80 + 0.5 * np.arange(16), lags[:4]):
        with pytest.raises(spicelib.SimError):
            spur.lock_check(bad)


def test_lag_degrees():
    t_ref = np.arange(10) / FREF
    t_fb = t_ref + 0.25 / FREF + 5e-12
    _, lag = spur.lag_degrees(t_ref, t_fb, FREF)
    assert np.allclose(lag, 90 + 5e-12 * FREF * 360)


def test_missing_or_garbled_input_raises(tmp_path):
    t, v = synthetic()
    with pytest.raises(ValueError):
        spur.spur_figures(t[: len(t) // 4], v[: len(t) // 4], FREF, KVCO, 4 / FREF)     # too short
    with pytest.raises(ValueError):
        spur.spur_figures(t, v[:-1], FREF, KVCO, 4 / FREF)                               # lengths differ
    bad = v.copy()
    bad[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        spur.spur_figures(t, bad, FREF, KVCO, 4 / FREF)                                  # not a number
    with pytest.raises(ValueError):
        spur.spur_figures(t[::-1], v, FREF, KVCO, 4 / FREF)                              # time falls
    with pytest.raises(ValueError):
        spur.spur_figures(t, v, FREF, 0.0, 4 / FREF)                                     # no gain
    # a raw file that is missing or garbled
    with pytest.raises(FileNotFoundError):
        spicelib.read_raw(str(tmp_path / "spur.raw"))
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: spur\nNo. Variables: 3\nNo. Points: 10\nVariables:\n 0 time time\nBinary:\n\x00\x01")
    with pytest.raises(spicelib.SimError):
        spicelib.read_raw(str(garbled))


def test_bench_fails_without_the_corner():
    # run outside the sign-off tool: no corner, so the bench must stop with a non-zero exit
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "spur.py")], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert out.returncode != 0
    assert "SIGNOFF_" in out.stderr
