"""offsets_post: thresholds and the emulated search against answers worked by hand."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offsets_post as op  # noqa: E402


D0 = (0.0, 0.0, 0.0)


def sample(lsb_mv=-4.0, rest0=-60.0, star=-100.0, a=100.0, q=1000.0, noise=0.0, half=None):
    """A sample whose V1 at rest falls lsb_mv per trim LSB. With A = 100 mV for 1000 e- and no
    overdrive, 1 mV of V1 is 10 e-: a code's threshold is 10 e-/mV x (V1* - V1_rest(code))."""
    v1_16 = rest0 + 16 * lsb_mv
    v = {"code_cal": 96, "q_cal_e": q, "v1_rest0_mv": rest0, "v1_noise_mv": noise,
         "a_v1_mv": a, "v1_star_mv": star, "v1_rest16_mv": v1_16,
         "v1_stephalf_mv": lsb_mv / 2 if half is None else half, "power_uw": 15.0}
    v["v1_step31_mv"] = 31 * lsb_mv
    return v


def log_of(v):
    return "\n".join(f"{name} = {value}" for name, value in v.items()) + "\n"


def test_threshold_worked_by_hand():
    # V1* - V1_rest(16) = -100 - (-60 - 64) = 24 mV -> 240 e-; each code adds 40 e-
    v = sample(star=-100.0)
    assert op.threshold(v, 16, 0, D0) == pytest.approx(240.0)
    assert op.threshold(v, 17, 0, D0) - op.threshold(v, 16, 0, D0) == pytest.approx(40.0)
    assert op.threshold(v, 16, 1, D0) - op.threshold(v, 16, 0, D0) == pytest.approx(20.0)


def test_threshold_through_the_overdrive():
    v = sample(star=-100.0)
    # 6 mV of overdrive at 10 e-/mV: 60 e- more at every code
    assert op.threshold(v, 16, 0, (6.0, 6.0, 6.0)) == pytest.approx(300.0)
    assert op.threshold(v, 3, 0, (6.0, 6.0, 6.0)) - op.threshold(v, 3, 0, D0) == pytest.approx(60.0)
    # d at trim 0, 16 and 31, linear in the code between them
    d = (2.0, 6.0, 12.0)
    assert op.threshold(v, 0, 0, d) - op.threshold(v, 0, 0, D0) == pytest.approx(20.0)
    assert op.threshold(v, 8, 0, d) - op.threshold(v, 8, 0, D0) == pytest.approx(40.0)
    assert op.threshold(v, 16, 0, d) - op.threshold(v, 16, 0, D0) == pytest.approx(60.0)
    assert op.threshold(v, 26, 0, d) - op.threshold(v, 26, 0, D0) == pytest.approx(100.0)
    # half: its own V1 step (half a code here), and the overdrive of code + 1/2, past trim 31 too
    assert op.threshold(v, 31, 1, d) - op.threshold(v, 31, 0, d) == pytest.approx(20.0 + 2.0)
    # the overdrive adds; a sample with a larger DC trip keeps the same overdrive in electrons
    w = sample(star=-80.0)
    assert (op.threshold(w, 16, 0, d) - op.threshold(w, 16, 0, D0)
            == pytest.approx(op.threshold(v, 16, 0, d) - op.threshold(v, 16, 0, D0)))


def test_overdrive_table_read_by_corner():
    text = "# generated\ncorner,d0_mv,d16_mv,d31_mv\ntt,7.6,16.5,28.5\nff_hot,10.7,25.2,36.8\n"
    assert op.overdrive_of(text, "ff_hot") == (10.7, 25.2, 36.8)
    with pytest.raises(op.PostError):
        op.overdrive_of(text, "ss_cold")


def test_threshold_scales_with_the_charge_over_a():
    v = sample()
    w = sample(a=50.0)
    assert op.threshold(w, 10, 0, D0) == pytest.approx(2 * op.threshold(v, 10, 0, D0))


def test_noiseless_search_lands_one_lsb_below_the_target():
    # threshold(code) = 10 x (star + 60 + 4 code): with star = -140, -800 + 40 code stays below the
    # 1000 e- target up to code 44, past the range: the search ends at 31
    v = sample(star=-140.0)
    assert op.search(v, D0, 0.0, None) == 31
    v = sample(star=-50.0)
    # thr(code) = 10 x (-50 + 60 + 4 code) = 100 + 40 code; fires while 1000 > 100 + 40 code: code <= 22
    code = op.search(v, D0, 0.0, None)
    assert code == 22
    assert op.threshold(v, code, 0, D0) < 1000 < op.threshold(v, code + 1, 0, D0)


def test_search_direction_a_lower_threshold_gives_a_higher_code():
    low = op.search(sample(star=-70.0), D0, 0.0, None)
    high = op.search(sample(star=-30.0), D0, 0.0, None)
    assert low > high


def test_saturation_at_both_ends():
    f = dict(op.figures(sample(star=-200.0), D0, 1))     # threshold far below the target
    assert f["trim_code_noiseless"] == 31 and f["saturated"] == 1
    f = dict(op.figures(sample(star=100.0), D0, 1))      # threshold far above
    assert f["trim_code_noiseless"] == 0 and f["saturated"] == 1


def test_trimmed_sits_within_half_an_lsb_without_noise():
    for star in np.linspace(-80.0, -20.0, 25):
        f = dict(op.figures(sample(star=star), D0, 3))
        if 0 < f["trim_code_noiseless"] < 31:
            assert abs(f["thr_trimmed_noiseless_e"] - 1000.0) <= 20.0 + 1e-9


def test_decision_noise_in_electrons_and_its_effect():
    v = sample(star=-50.0, noise=6.0)          # 6 mV at 10 e-/mV: 60 e-
    f = dict(op.figures(v, D0, 5))
    assert f["decision_noise_e"] == pytest.approx(60.0)
    codes = [op.search(v, D0, 60.0, np.random.default_rng(s)) for s in range(200)]
    assert np.std(codes) > 0.5                 # noise moves the result
    assert abs(np.mean(codes) - 22.5) < 1.0    # about the noiseless answer


def test_the_seed_repeats():
    v = sample(star=-50.0, noise=6.0)
    assert dict(op.figures(v, D0, 11)) == dict(op.figures(v, D0, 11))


def test_parse_reads_the_log_and_fails_on_gaps(tmp_path):
    v = sample()
    assert op.parse(log_of(v))["v1_star_mv"] == -100.0
    partial = dict(v)
    del partial["v1_star_mv"]
    with pytest.raises(op.PostError):
        op.parse(log_of(partial))
    with pytest.raises(op.PostError):
        op.parse(log_of(v).replace("a_v1_mv = 100.0", "a_v1_mv = nan-ish"))
    with pytest.raises(op.PostError):
        op.parse(log_of(v).replace("a_v1_mv = 100.0", "a_v1_mv = nan"))
    with pytest.raises(op.PostError):
        op.parse(log_of(sample(a=0.0)))
    with pytest.raises(op.PostError):
        op.parse(log_of(sample(star=-200.0)))      # V1* below trim 16's rest: no trip
    with pytest.raises(op.PostError):
        op.parse(log_of(sample(lsb_mv=4.0, star=100.0)))   # a trim step that raises V1: a swapped sign


def test_main_fails_without_a_log_or_a_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert op.main() == 1
    (tmp_path / "run.log").write_text(log_of(sample(star=-50.0)))
    table = tmp_path / "d.csv"
    table.write_text("corner,d0_mv,d16_mv,d31_mv\ntt,8.0,16.0,28.0\n")
    monkeypatch.setattr(op, "D_TABLE", str(table))
    assert op.main() == 0
    monkeypatch.setenv("SIGNOFF_CORNER", "nowhere")
    assert op.main() == 1
