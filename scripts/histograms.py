"""Untrimmed and trimmed threshold histograms of 256 channels a corner, from the offsets bench's samples.

Usage: python3 scripts/histograms.py [--csv OUT] [--png OUT] [--seed S] [--expect N] CORNER=RUN ...
RUN: a signoff run folder with spec/offsets/CORNER_sample_N/run.log, N = 1, 2, ... without gaps.
256 samples or more: samples 1 to 256 are the channels. Fewer (N with --expect N; at least MIN_FIT):
the values that offsets_post reads, fitted with a multivariate normal, and 256 channels drawn with
seed S. Channel k: offsets_post's search with the corner's overdrive, its decision noise and seed k
(as the bench seeds sample k), and the noiseless search. Electrons injector-nominal; sigma ddof 1.
Needs numpy; matplotlib for --png.
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import offsets_post as op  # noqa: E402

CHANNELS = 256
MIN_FIT = 16
# fitted: every value that offsets_post reads but the calibration code (an integer; q_cal_e carries it)
FIT = [name for name in op.NEEDED if name != "code_cal"]
TARGET_E = 1000.0


class HistError(Exception):
    pass


def load_corner(run, corner):
    """{N: values} of every CORNER_sample_N under RUN/spec/offsets; a gap, a bad log or none fails."""
    base = os.path.join(run, "spec", "offsets")
    if not os.path.isdir(base):
        raise HistError(f"{base} is not a folder")
    found = {}
    for name in os.listdir(base):
        m = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", name)
        if m:
            found[int(m.group(1))] = os.path.join(base, name, "run.log")
    if not found:
        raise HistError(f"{base} has no {corner}_sample_N")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise HistError(f"{base}: the samples of {corner} are not 1 to {len(found)} without gaps")
    values = {}
    for n, path in sorted(found.items()):
        try:
            with open(path) as log:
                values[n] = op.parse(log.read())
        except op.PostError as error:
            raise HistError(f"{path}: {error}") from None
    return values


def fit(samples):
    """Mean and covariance (ddof 1) of the samples' FIT vectors."""
    x = np.array([[v[name] for name in FIT] for v in samples])
    if len(x) < MIN_FIT:
        raise HistError(f"{len(x)} samples are too few to fit (at least {MIN_FIT})")
    return x.mean(axis=0), np.cov(x, rowvar=False, ddof=1)


def checked(v):
    """A drawn channel through offsets_post's own checks, and a decision noise that is not negative."""
    v = op.parse("".join(f"{name} = {value!r}\n" for name, value in v.items()))
    if v["v1_noise_mv"] < 0:
        raise op.PostError(f"v1_noise_mv = {v['v1_noise_mv']} is negative")
    return v


def draw(mean, cov, n, seed, code_cal):
    """n channels from the multivariate normal (a stream apart from the searches' seeds 1..n); a channel
    that fails the checks fails the draw."""
    x = np.random.default_rng([1000, seed]).multivariate_normal(mean, cov, size=n)
    out = []
    for k, row in enumerate(x, 1):
        v = {"code_cal": code_cal, **{name: float(value) for name, value in zip(FIT, row)}}
        try:
            out.append(checked(v))
        except op.PostError as error:
            raise HistError(f"drawn channel {k}: {error}") from None
    return out


def channels(values, seed, expect=None):
    """256 channels of a corner and their source; a short run must hold `expect` samples if given."""
    samples = [values[n] for n in sorted(values)]
    if len(samples) >= CHANNELS:
        return samples[:CHANNELS], f"{CHANNELS} samples"
    if expect is not None and len(samples) != expect:
        raise HistError(f"{len(samples)} samples, not {expect}")
    mean, cov = fit(samples)
    codes = [v["code_cal"] for v in samples]
    code_cal = max(set(codes), key=codes.count)
    return draw(mean, cov, CHANNELS, seed, code_cal), f"fit of {len(samples)} samples"


def emulate(chans, d):
    """Per channel: untrimmed, trimmed (search with decision noise, seed k) and noiseless trimmed."""
    rows = [dict(op.figures(v, d, k)) for k, v in enumerate(chans, 1)]
    out = {key: np.array([r[key] for r in rows], dtype=float)
           for key in ("thr_untrimmed_e", "thr_trimmed_e", "thr_trimmed_noiseless_e",
                       "trim_code", "saturated", "decision_noise_e")}
    bad = [key for key, x in out.items() if not np.all(np.isfinite(x))]
    if bad:
        raise HistError(f"not finite: {', '.join(bad)}")
    return out


def summary(corner, res, source):
    u, t, q = res["thr_untrimmed_e"], res["thr_trimmed_e"], res["thr_trimmed_noiseless_e"]
    return {
        "corner": corner, "n": len(u),
        "untrimmed_mean_e": u.mean(), "untrimmed_sigma_e": u.std(ddof=1),
        "trimmed_mean_e": t.mean(), "trimmed_sigma_e": t.std(ddof=1),
        "noiseless_mean_e": q.mean(), "noiseless_sigma_e": q.std(ddof=1),
        "decision_noise_e": res["decision_noise_e"].mean(),
        "saturated_share": res["saturated"].mean(),
        "source": source,
    }


COLUMNS = ["corner", "n", "untrimmed_mean_e", "untrimmed_sigma_e", "trimmed_mean_e", "trimmed_sigma_e",
           "noiseless_mean_e", "noiseless_sigma_e", "decision_noise_e", "saturated_share", "source"]


def write_csv(path, rows):
    with open(path, "w") as f:
        f.write("# generated by `make histograms` (scripts/histograms.py): 256 channels a corner, thresholds in "
                "injector-nominal electrons, sigma with ddof 1\n")
        f.write(",".join(COLUMNS) + "\n")
        for r in rows:
            f.write(",".join(f"{r[c]:.4f}" if isinstance(r[c], float) else str(r[c]) for c in COLUMNS) + "\n")


def plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    allx = np.concatenate([np.concatenate([r["thr_untrimmed_e"], r["thr_trimmed_e"]]) for _, r, _, _ in results])
    bins = np.arange(np.floor(allx.min() / 20) * 20, allx.max() + 20, 20)
    cols = 2 if len(results) > 1 else 1
    rows = (len(results) + cols - 1) // cols
    fig, axes = plt.subplots(rows, cols, sharex=True, figsize=(4.2 * cols, 2.7 * rows), squeeze=False)
    for a, (corner, r, s, source) in zip(axes.flat, results):
        a.hist(r["thr_untrimmed_e"], bins=bins, alpha=0.45, color="C0",
               label=f"untrimmed, {s['untrimmed_sigma_e']:.0f} e-")
        a.hist(r["thr_trimmed_e"], bins=bins, alpha=0.6, color="C1",
               label=f"trimmed, {s['trimmed_sigma_e']:.0f} e-")
        a.hist(r["thr_trimmed_noiseless_e"], bins=bins, histtype="step", color="k", lw=0.8,
               label=f"trimmed, noiseless, {s['noiseless_sigma_e']:.0f} e-")
        a.axvline(TARGET_E, color="gray", lw=0.6, ls="--")
        a.set_title(f"{corner}: {source}, saturated {s['saturated_share'] * 100:.1f} %", fontsize=8)
        a.legend(fontsize=6, loc="upper right", title="sigma", title_fontsize=6)
        a.tick_params(labelsize=7)
        a.grid(alpha=0.3)
    for a in axes.flat[len(results):]:
        a.set_visible(False)
    for a in axes[-1]:
        a.set_xlabel("threshold (injector-nominal e-)", fontsize=8)
    for a in axes[:, 0]:
        a.set_ylabel("channels", fontsize=8)
    fig.suptitle("Threshold of 256 channels: untrimmed (trim 16) and trimmed (the search with decision noise)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", metavar="CORNER=RUN")
    ap.add_argument("--csv", default="doc/threshold_histograms.csv")
    ap.add_argument("--png", help="PNG of the histograms (none without it)")
    ap.add_argument("--seed", type=int, default=1, help="seed of the fitted draws")
    ap.add_argument("--expect", type=int, help="samples of each corner with fewer than 256")
    a = ap.parse_args(argv)
    try:
        pairs = []
        for item in a.runs:
            corner, sep, run = item.partition("=")
            if not sep or not corner or not run:
                raise HistError(f"{item}: expected CORNER=RUN")
            if corner in [c for c, _ in pairs]:
                raise HistError(f"corner {corner} named twice")
            pairs.append((corner, run))
        with open(op.D_TABLE) as table:
            table_text = table.read()
        results = []
        for corner, run in pairs:
            d = op.overdrive_of(table_text, corner)
            try:
                chans, source = channels(load_corner(run, corner), a.seed, a.expect)
                res = emulate(chans, d)
            except HistError as error:
                raise HistError(f"{corner}: {error}") from None
            results.append((corner, res, summary(corner, res, source), source))
    except (HistError, op.PostError, OSError, ValueError) as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 1
    write_csv(a.csv, [s for _, _, s, _ in results])
    for _, _, s, _ in results:
        print(f"{s['corner']}: {s['source']}: untrimmed {s['untrimmed_mean_e']:.1f} +- "
              f"{s['untrimmed_sigma_e']:.1f} e-, trimmed {s['trimmed_mean_e']:.1f} +- {s['trimmed_sigma_e']:.1f} e- "
              f"(noiseless {s['noiseless_sigma_e']:.1f}), saturated {s['saturated_share'] * 100:.1f} %")
    print(f"wrote {a.csv}")
    if a.png:
        plot(a.png, results)
        print(f"wrote {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
