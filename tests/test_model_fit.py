"""Tests of the model bench's fit (benches/model_fit.py) and its figures (benches/model_bench.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

Q = 1000 * model_fit.Q_E


def test_lp_step_at_tau():
    t = np.arange(0, 1e-6, model_fit.DT)
    y = model_fit.lp(np.where(t > 0, 1.0, 0.0), 100e-9)
    assert y[0] == pytest.approx(0.0, abs=1e-12)
    assert np.interp(100e-9 + model_fit.DT / 2, t, y) == pytest.approx(1 - np.exp(-1), rel=1e-3)
    assert np.interp(50e-9 + model_fit.DT / 2, t, y) == pytest.approx(1 - np.exp(-0.5), rel=1e-3)


def test_filter_drop_known_answer():
    # beta = 0, no residue, a fast preamplifier: charge Q gives K Q (t/tau)^2/2 e^(-t/tau) for
    # tau1 = tau2 = tau: peak 2 e^-2 K Q at 2 tau, area K Q tau1
    p = {"gain": 1e15, "tau0": 0.1e-9, "tau1": 50e-9, "tau2": 50e-9, "beta": 0.0, "rhos": 0.0, "taus": 1e-6}
    t = np.arange(0, 3e-6, model_fit.DT)
    drop = model_fit.filter_drop(p, model_fit.triangle(t, 0.0, 1000))
    assert drop.max() == pytest.approx(2 * np.exp(-2) * 1e15 * Q, rel=0.01)
    assert t[np.argmax(drop)] == pytest.approx(102e-9, abs=2e-9)
    assert np.trapezoid(drop, t) == pytest.approx(1e15 * Q * 50e-9, rel=0.01)
    # electrons pull sh_out down: the fall is positive, holes the other way
    holes = model_fit.filter_drop(p, model_fit.triangle(t, 0.0, -1000))
    assert holes.min() == pytest.approx(-drop.max(), rel=1e-9)


def test_fit_filter_recovers_parameters():
    truth = {"gain": 1.7e15, "tau0": 44e-9, "tau1": 48e-9, "tau2": 44e-9, "beta": 0.7, "rhos": -0.002,
             "taus": 3e-6, "cinj": 2.4e-15, "a1": 3.3, "taud": 65e-9, "taud2": 6e-9}
    grid = np.arange(0, model_fit.T_END, model_fit.DT)
    dv = 0.075
    current = (model_fit.triangle(grid, model_fit.T_DET, model_fit.Q_DET)
               + model_fit.plate(grid, model_fit.T_UP, model_fit.T_DN, dv, truth["cinj"]))
    drop = model_fit.filter_drop(truth, current)
    rise = model_fit.first_stage(truth, drop)
    p = model_fit.fit_filter(grid, 0.3 - drop, rise - 0.15, dv)
    for name in ("gain", "tau1", "tau2", "cinj", "a1", "taud"):
        assert p[name] == pytest.approx(truth[name], rel=0.02), name
    assert p["rms_sh_mv"] < 0.05 and p["rms_v1_mv"] < 0.2


def test_decision_fires_above_trip_only():
    v1up, hyst, vz, tauz = 0.02, 0.007, 0.018, 80e-9
    steps = np.arange(2000)
    v1 = np.vstack([np.where(steps > 100, 0.03, -0.08), np.where(steps > 100, 0.01, -0.08)])
    fired = model_fit.decision_fires(v1, v1up, hyst, vz, tauz, 0)
    assert list(fired) == [True, False]


def test_trial_threshold_falls_with_the_rest():
    p = {"gain": 1.7e15, "tau0": 40e-9, "tau1": 48e-9, "tau2": 44e-9, "beta": 0.7, "rhos": 0.0,
         "taus": 3e-6, "a1": 3.3, "taud": 65e-9, "taud2": 6e-9}
    low = model_fit.trial_threshold(p, -0.03, 0.02, 0.007, 0.018, 80e-9)
    high = model_fit.trial_threshold(p, -0.09, 0.02, 0.007, 0.018, 80e-9)
    # about (trip - rest) over V1's rise per electron, and more for a pulse than at DC
    assert 500 < low < 800 and 1100 < high < 1500
    assert high - low > 500


def test_read_values_missing_or_garbled():
    good = "\n".join(f"{name} = 1" for name in model_fit.NAMES)
    assert model_fit.read_values(good)["thr4_e"] == 1.0
    with pytest.raises(model_fit.FitError, match="thr16_e"):
        model_fit.read_values(good.replace("thr16_e = 1", ""))
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.read_values(good.replace("thr4_e = 1", "thr4_e = "))


def test_read_columns_shape(tmp_path):
    path = tmp_path / "x.dat"
    np.savetxt(path, np.ones((20, 6)))
    t, cols = model_fit.read_columns(str(path), 3)
    assert len(cols) == 3 and len(t) == 20
    with pytest.raises(model_fit.FitError, match="columns"):
        model_fit.read_columns(str(path), 4)
    with pytest.raises(model_fit.FitError, match="missing"):
        model_fit.read_columns(str(tmp_path / "none.dat"), 3)


def test_fit_run_needs_its_files(tmp_path):
    text = "\n".join(f"{n} = 1" for n in model_fit.NAMES)
    (tmp_path / "extract.log").write_text(text.replace("hole_fired = 1", "hole_fired = 0"))
    with pytest.raises(model_fit.FitError, match="missing"):
        model_fit.fit_run(str(tmp_path))


def test_fit_run_refuses_an_unbracketed_threshold(tmp_path):
    text = "\n".join(f"{n} = {0 if n == 'thr16_missed' else 1}" for n in model_fit.NAMES)
    (tmp_path / "extract.log").write_text(text.replace("hole_fired = 1", "hole_fired = 0"))
    with pytest.raises(model_fit.FitError, match="trim 16"):
        model_fit.fit_run(str(tmp_path))


def test_model_cards_hold_every_code():
    p = {"vin": 0.24, "gain": 1.7e15, "tau0": 4e-8, "tau1": 4.8e-8, "tau2": 4.4e-8, "beta": 0.7,
         "rhos": -0.001, "taus": 3e-6, "baseline": 0.3, "a1": 3.3, "taud": 6.5e-8, "taud2": 6e-9,
         "v1up": 0.023, "hyst": 0.008, "vz": 0.016, "tauz": 8.3e-8, "table": -0.005 * np.arange(1, 33),
         "vhalf": -0.0025, "cinj": 2.4e-15, "code_cal": 100, "code_1060": 106, "code_940": 95,
         "tap_hi_cal": 0.08, "tap_lo_cal": 0.008, "tap_hi_1060": 0.08, "tap_lo_1060": 0.004,
         "tap_hi_940": 0.07, "tap_lo_940": 0.001}
    text = model_fit.model_cards(p)
    assert "v0=-0.005 " in text and "v31=-0.16 " in text and "vhalf=-0.0025" in text
    assert ".param code_cal=100 code_1060=106 code_940=95" in text


def _waves(tmp_path, names, rows):
    data = np.zeros((len(rows), 2 * len(names)))
    for i, row in enumerate(rows):
        for j, value in enumerate(row[1:]):
            data[i, 2 * j], data[i, 2 * j + 1] = row[0], value
    path = tmp_path / "w.dat"
    np.savetxt(path, data)
    return str(path)


def test_transistor_code_at_cal_done(tmp_path):
    names = ["cal_done", "trim4", "trim3", "trim2", "trim1", "trim0", "inj", "disc", "v1p", "v1n", "sh"]
    rows = [(k * 1e-6, 0, 1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(10)]
    rows.append((10.5e-6, 1.2, 0, 1.2, 0, 1.2, 1.2, 0, 0, 0, 0, 0))
    assert model_bench.transistor_code(_waves(tmp_path, names, rows), 0.6)[0] == 11
    rows[-1] = (10.5e-6, 0.3, 0, 1.2, 0, 1.2, 1.2, 0, 0, 0, 0, 0)
    with pytest.raises(model_bench.BenchError, match="cal_done"):
        model_bench.transistor_code(_waves(tmp_path, names, rows), 0.6)


def test_model_figures_count_hits(tmp_path):
    deck = ".param t_rel=0.35u t_s0=11.65u t_sp=1.8u t_sh=1.0u t_code1=11.4u t_code2=18.25u t_stop=26.2u\n"
    names = ["hit", "cal_done", "trim4", "trim3", "trim2", "trim1", "trim0", "inj", "strobe", "disc", "sh"]
    times = np.arange(0, 26.3e-6, 10e-9)
    falls = [11.65e-6 + k * 1.8e-6 + 1e-6 for k in range(8)]
    rows = []
    for t in times:
        done = 1.2 if t > 10.5e-6 else 0
        code = (0, 1.2, 0, 1.2, 1.2) if t > 10.4e-6 else (1.2, 0, 0, 0, 0)
        # a hit 200 ns after each of the first four strobes' falls, and after the sixth
        hit = 1.2 if any(f + 0.2e-6 < t < f + 0.3e-6 for f in falls[:4] + falls[5:6]) else 0
        rows.append((t, hit, done) + code + (0, 0, 0, 0.3))
    code, t_done, h1060, h940, moved = model_bench.model_figures(_waves(tmp_path, names, rows), deck, 0.6)
    assert (code, h1060, h940, moved) == (11, 4, 1, 0)
    assert t_done == pytest.approx(10.5e-6, abs=20e-9)
