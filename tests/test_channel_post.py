"""channel_post: figures from synthetic waveforms with known answers, and inputs that must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel_post as cp  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
TIMES = {"t_ramp": 2e-6, "t_rel": 6e-6, "t_s0": 17.3e-6, "t_sp": 1.8e-6, "t_sh": 1.0e-6,
         "t_d0": 31.7e-6, "t_d1": 39.7e-6, "t_dp": 2e-6, "t_pw0": 16.4e-6, "t_pw1": 17e-6}
VDD = 1.2
DT = 5e-9


def pulse(t, start, width):
    return ((t >= start) & (t < start + width)).astype(float) * VDD


def waves(hit_starts, done_at=16.15e-6, trim=23, gclk_after=(), trim_flip_at=None, sh=None,
          inj_step=0.03975, det_step=0.06):
    """A channel.dat's waveforms: hit pulses of 100 ns at hit_starts, cal_done rising at done_at,
    pa_out stepping by inj_step at each 1060 e- strobe's fall and det_step at each 1600 e- pulse."""
    t = np.arange(0.0, 47e-6, DT)
    w = {name: np.zeros_like(t) for name in cp.NAMES}
    w["t"] = t
    w["vdd"] = np.full_like(t, VDD)
    w["cal_done"] = (t >= done_at) * VDD
    for s in hit_starts:
        w["hit"] += pulse(t, s, 100e-9)
    for s in gclk_after:
        w["gclk"] += pulse(t, s, 50e-9)
    for k in range(5):
        w[f"trim{k}"] = np.full_like(t, VDD * ((trim >> k) & 1))
    if trim_flip_at is not None:
        w["trim0"] = np.where(t >= trim_flip_at, VDD - w["trim0"], w["trim0"])
    w["sh_out"] = np.full_like(t, 0.3) if sh is None else sh(t)
    strobes, big, _ = electron_edges()
    w["pa_out"] = np.full_like(t, 0.6)
    for s, height in [(e, inj_step) for e in strobes[:4]] + [(e, det_step) for e in big]:
        w["pa_out"] += height * ((t >= s + 20e-9) & (t < s + 600e-9))
    return w


def electron_edges():
    strobes = [TIMES["t_s0"] + k * TIMES["t_sp"] + TIMES["t_sh"] for k in range(8)]
    big = [TIMES["t_d0"] + k * TIMES["t_dp"] for k in range(4)]
    small = [TIMES["t_d1"] + k * TIMES["t_dp"] for k in range(4)]
    return strobes, big, small


def as_dict(w, q_cal=None, q_1060=None):
    return dict(cp.figures(w, TIMES, q_cal, q_1060))


def test_the_ideal_channel():
    strobes, big, small = electron_edges()
    f = as_dict(waves([s + 200e-9 for s in strobes[:4]] + [s + 150e-9 for s in big]))
    assert f["hits_1060"] == 4 and f["hits_940"] == 0
    assert f["hits_1600"] == 4 and f["hits_500"] == 0
    assert f["early_hits"] == 0 and f["stray_hits"] == 0
    assert f["trim_moves"] == 0 and f["clock_edges"] == 0
    assert f["cal_time_us"] == pytest.approx(10.15, abs=0.01)


def test_each_charge_is_counted_in_its_own_windows():
    strobes, big, small = electron_edges()
    f = as_dict(waves([strobes[5] + 300e-9, small[2] + 100e-9, small[3] + 100e-9]))
    assert (f["hits_1060"], f["hits_940"], f["hits_1600"], f["hits_500"]) == (0, 1, 0, 2)


def test_a_double_edge_counts_twice_and_a_hole_edge_is_stray():
    strobes, big, small = electron_edges()
    # two rising edges after one strobe; one edge while the strobe is still high (a hole pulse)
    f = as_dict(waves([strobes[0] + 100e-9, strobes[0] + 400e-9, strobes[1] - 500e-9]))
    assert f["hits_1060"] == 2
    assert f["stray_hits"] == 1


def test_falling_edges_are_not_hits():
    strobes, _, _ = electron_edges()
    # a hit that rose before the window and falls inside it is no hit of that strobe
    t = np.arange(0.0, 47e-6, DT)
    w = waves([])
    w["hit"] = pulse(t, strobes[0] - 300e-9, 500e-9)
    f = as_dict(w)
    assert f["hits_1060"] == 0 and f["stray_hits"] == 1


def test_early_hits_and_invariants_after_cal_done():
    f = as_dict(waves([10e-6, 12e-6], gclk_after=[16.18e-6, 20e-6, 21e-6], trim_flip_at=25e-6))
    assert f["early_hits"] == 2
    # the gated clock's edge 30 ns after cal_done is inside the 50 ns allowance; two later ones count
    assert f["clock_edges"] == 2
    assert f["trim_moves"] == 1


@pytest.mark.parametrize("code,margin", [(3, 3), (28, 3), (6, 6), (25, 6), (16, 15), (0, 0), (31, 0)])
def test_trim_margin_from_either_end(code, margin):
    f = as_dict(waves([], trim=code))
    assert f["trim_code"] == code and f["trim_margin"] == margin


def test_settling_time_of_a_known_ramp():
    # sh_out = vref + 20 mV falling linearly to vref from 2 us to 5 us, then flat: within 1 mV of its
    # rest after calibration from 2 us + 0.95 x 3 us = 4.85 us on
    def sh(t):
        return 0.3 + 0.02 * np.clip(1 - (t - 2e-6) / 3e-6, 0, 1)
    f = as_dict(waves([], sh=sh))
    assert f["sh_settle_us"] == pytest.approx(4.85, abs=0.01)


def test_a_channel_still_drifting_through_calibration_is_unsettled():
    # flat before release, then 2 mV lower after calibration: the reference is the later rest
    def sh(t):
        return 0.3 - 0.002 * (t > 8e-6)
    f = as_dict(waves([], sh=sh))
    assert f["sh_settle_us"] == pytest.approx(6.0, abs=0.01)


def test_settling_of_a_signal_that_never_settles_is_the_release():
    def sh(t):
        return 0.3 + 0.01 * np.sin(t / 0.2e-6)
    f = as_dict(waves([], sh=sh))
    assert f["sh_settle_us"] == pytest.approx(6.0, abs=0.01)


def test_actual_charge_from_the_preamplifier_steps():
    # 1060 e- strobe step over 1600 e- pulse step = 0.6625: 1060 actual electrons at the 1060 e- code,
    # scaled to the calibration code by the nominal charges 1000 / 1053
    f = as_dict(waves([]), q_cal=1000.0, q_1060=1053.0)
    assert f["qinj_actual_e"] == pytest.approx(1060.0 * 1000.0 / 1053.0, rel=1e-6)
    f = as_dict(waves([], inj_step=0.06, det_step=0.03975), q_cal=1000.0, q_1060=1053.0)
    assert f["qinj_actual_e"] == pytest.approx(1600.0 / 0.6625 * 1000.0 / 1053.0, rel=1e-6)


def test_step_ignores_a_drifting_baseline():
    t = np.arange(0.0, 2e-6, DT)
    v = 0.5 + 0.065e6 * t + 0.03 * (t >= 1e-6 + 20e-9)      # 65 mV/us of drift and a 30 mV step
    assert cp.step(t, v, 1e-6) == pytest.approx(0.03, abs=1e-4)
    assert cp.step(t, -v, 1e-6) == pytest.approx(-0.03, abs=1e-4)


def test_charges_read_from_the_log_and_missing_ones_fail():
    assert cp.charges("q_cal_e = 1001.1\nq_1060_e = 1053.3\n") == (1001.1, 1053.3)
    with pytest.raises(cp.PostError):
        cp.charges("q_cal_e = 1001.1\n")


def test_cal_done_must_rise_once():
    w = waves([])
    w["cal_done"] = np.zeros_like(w["t"])
    with pytest.raises(cp.PostError):
        cp.figures(w, TIMES)


def test_deck_times_read_from_the_bench_itself():
    with open(os.path.join(ROOT, "benches", "channel.sp")) as deck:
        times = cp.deck_times(deck.read())
    assert times["t_rel"] > times["t_ramp"]
    assert times["t_sp"] == pytest.approx(1.8e-6)
    assert times["t_sh"] == pytest.approx(1.0e-6)


def test_deck_without_plain_times_fails():
    with pytest.raises(cp.PostError):
        cp.deck_times(".param t_rel={2*t_en}\n")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(cp.PostError):
        cp.load(str(tmp_path / "channel.dat"))
    bad = tmp_path / "bad.dat"
    bad.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(cp.PostError):
        cp.load(str(bad))
    text = tmp_path / "text.dat"
    text.write_text("time hit\nnot numbers\n")
    with pytest.raises(cp.PostError):
        cp.load(str(text))


def test_main_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp.main() == 1
