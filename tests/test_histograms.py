"""histograms: the fit and draw of 256 channels, their thresholds, and inputs that must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import histograms as h  # noqa: E402
import offsets_post as op  # noqa: E402

D0 = (0.0, 0.0, 0.0)


def sample(star=-100.0, lsb_mv=-4.0, rest0=-60.0, a=100.0, q=1000.0, noise=0.0):
    """As in test_offsets_post: 10 e- per mV of V1; untrimmed = 10 x (star - rest0 - 16 lsb_mv) e-."""
    return {"code_cal": 96, "q_cal_e": q, "v1_rest0_mv": rest0, "v1_step31_mv": 31 * lsb_mv,
            "v1_stephalf_mv": lsb_mv / 2, "v1_noise_mv": noise, "a_v1_mv": a, "v1_star_mv": star,
            "v1_rest16_mv": rest0 + 16 * lsb_mv, "power_uw": 15.0}


def write_run(root, corner, samples):
    for n, v in enumerate(samples, 1):
        d = root / "spec" / "offsets" / f"{corner}_sample_{n}"
        d.mkdir(parents=True)
        (d / "run.log").write_text("".join(f"{k} = {x}\n" for k, x in v.items()))
    return str(root)


def stars(n, mean, sigma, seed=3):
    """n values of V1* with exactly this mean and sample sigma (ddof 1)."""
    x = np.random.default_rng(seed).normal(size=n)
    return mean + sigma * (x - x.mean()) / x.std(ddof=1)


def test_fit_and_draw_give_back_a_known_sigma():
    # 32 samples whose V1* spreads 5 mV (50 e-): 256 drawn channels spread 50 e- untrimmed
    samples = [sample(star=s) for s in stars(32, -100.0, 5.0)]
    chans, source = h.channels({n: v for n, v in enumerate(samples, 1)}, seed=1)
    assert source == "fit of 32 samples" and len(chans) == 256
    res = h.emulate(chans, D0)
    assert np.std(res["thr_untrimmed_e"], ddof=1) == pytest.approx(50.0, rel=0.15)
    # untrimmed = 10 x (-100 + 124) = 240 e- at the mean
    assert np.mean(res["thr_untrimmed_e"]) == pytest.approx(240.0, abs=10.0)
    # the parameters that did not vary stay put
    assert np.std([v["a_v1_mv"] for v in chans]) < 1e-6


def test_fit_of_a_known_covariance():
    rng = np.random.default_rng(9)
    mean = np.array([sample()[k] for k in h.FIT])
    scale = np.abs(mean) * 0.02 + 0.1
    x = mean + rng.normal(size=(4000, len(mean))) * scale
    m, c = h.fit([dict(zip(h.FIT, row)) for row in x])
    assert np.sqrt(np.diag(c)) == pytest.approx(scale, rel=0.05)
    assert np.all(np.abs(m - mean) < 4 * scale / np.sqrt(len(x)))


def test_256_samples_are_used_as_they_are():
    samples = {n: sample(star=-60.0 + 0.01 * n, noise=3.0) for n in range(1, 257)}
    chans, source = h.channels(samples, seed=1)
    assert source == "256 samples"
    res = h.emulate(chans, D0)
    # channel k is sample k, searched with seed k as the bench's post does
    for k in (1, 100, 256):
        f = dict(op.figures(samples[k], D0, k))
        assert res["thr_untrimmed_e"][k - 1] == f["thr_untrimmed_e"]
        assert res["thr_trimmed_e"][k - 1] == f["thr_trimmed_e"]
    # the decision noise acts (30 e- against a 40 e- LSB): a search with other seeds ends elsewhere
    other = [dict(op.figures(samples[k], D0, k + 1))["thr_trimmed_e"] for k in range(1, 257)]
    assert np.any(np.array(other) != res["thr_trimmed_e"])


def test_a_sample_shifted_up_gives_a_higher_untrimmed_threshold():
    low = h.emulate([sample(star=-100.0)], D0)
    high = h.emulate([sample(star=-90.0)], D0)
    # 10 mV of V1 at 10 e-/mV
    assert high["thr_untrimmed_e"][0] - low["thr_untrimmed_e"][0] == pytest.approx(100.0)
    # the overdrive adds: 6 mV at trim 16 is 60 e-
    od = h.emulate([sample(star=-100.0)], (6.0, 6.0, 6.0))
    assert od["thr_untrimmed_e"][0] - low["thr_untrimmed_e"][0] == pytest.approx(60.0)


def test_trim_pulls_the_spread_to_the_target():
    samples = [sample(star=s, noise=0.0) for s in stars(32, -60.0, 5.0)]
    chans, _ = h.channels({n: v for n, v in enumerate(samples, 1)}, seed=1)
    res = h.emulate(chans, D0)
    s = h.summary("tt", res, "fit of 32 samples")
    assert s["untrimmed_sigma_e"] > 40.0
    # noiseless, the search leaves each channel within half an LSB (20 e-) of 1000 e-
    assert np.all(np.abs(res["thr_trimmed_noiseless_e"] - 1000.0) <= 20.0 + 1e-9)
    assert s["trimmed_sigma_e"] < 15.0 and s["saturated_share"] == 0.0


def test_main_writes_the_summary(tmp_path, monkeypatch):
    run = write_run(tmp_path / "run", "tt", [sample(star=s, noise=2.0) for s in stars(32, -60.0, 5.0)])
    table = tmp_path / "d.csv"
    table.write_text("corner,d0_mv,d16_mv,d31_mv\ntt,0,0,0\n")
    monkeypatch.setattr(op, "D_TABLE", str(table))
    out = tmp_path / "h.csv"
    assert h.main(["--csv", str(out), "--expect", "32", f"tt={run}"]) == 0
    lines = [l for l in out.read_text().splitlines() if not l.startswith("#")]
    assert lines[0].split(",") == h.COLUMNS
    row = dict(zip(h.COLUMNS, lines[1].split(",")))
    assert row["corner"] == "tt" and row["n"] == "256" and row["source"] == "fit of 32 samples"
    assert float(row["untrimmed_sigma_e"]) == pytest.approx(50.0, rel=0.15)
    first = out.read_text()
    assert h.main(["--csv", str(out), f"tt={run}"]) == 0
    assert out.read_text() == first                      # fixed seeds: the same answer again


def test_inputs_that_must_fail(tmp_path, monkeypatch):
    table = tmp_path / "d.csv"
    table.write_text("corner,d0_mv,d16_mv,d31_mv\ntt,0,0,0\n")
    monkeypatch.setattr(op, "D_TABLE", str(table))
    out = str(tmp_path / "h.csv")
    good = [sample(star=s) for s in stars(20, -60.0, 5.0)]

    assert h.main(["--csv", out, f"tt={tmp_path / 'nothing'}"]) == 1           # no run folder
    empty = tmp_path / "empty"
    (empty / "spec" / "offsets").mkdir(parents=True)
    assert h.main(["--csv", out, f"tt={empty}"]) == 1                          # no samples
    run = write_run(tmp_path / "few", "tt", good[:8])
    assert h.main(["--csv", out, f"tt={run}"]) == 1                            # too few to fit
    run = write_run(tmp_path / "short", "tt", good)
    assert h.main(["--csv", out, "--expect", "21", f"tt={run}"]) == 1          # a sample short
    run = write_run(tmp_path / "gap", "tt", good)
    os.rename(os.path.join(run, "spec/offsets/tt_sample_7"), os.path.join(run, "spec/offsets/tt_sample_77"))
    assert h.main(["--csv", out, f"tt={run}"]) == 1                            # a gap in the samples
    run = write_run(tmp_path / "garbled", "tt", good)
    log = os.path.join(run, "spec/offsets/tt_sample_5/run.log")
    with open(log) as f:
        text = f.read()
    with open(log, "w") as f:
        f.write(text.replace("a_v1_mv = 100.0", "a_v1_mv = 1o0"))
    assert h.main(["--csv", out, f"tt={run}"]) == 1                            # a garbled value
    with open(log, "w") as f:
        f.write(text.replace("v1_star_mv", "v1_stat_mv"))
    assert h.main(["--csv", out, f"tt={run}"]) == 1                            # a missing value
    run = write_run(tmp_path / "ok", "nokit_corner", good)
    assert h.main(["--csv", out, f"nokit_corner={run}"]) == 1                  # no overdrive for it
    assert h.main(["--csv", out, "tt"]) == 1                                   # no run folder named
    assert not os.path.exists(out)


def test_a_drawn_channel_that_breaks_the_checks_fails_the_draw():
    # V1's noise about zero with a wide spread: some draws are negative
    samples = [sample(noise=x) for x in stars(32, 0.1, 1.0)]
    with pytest.raises(h.HistError):
        h.channels({n: v for n, v in enumerate(samples, 1)}, seed=1)
