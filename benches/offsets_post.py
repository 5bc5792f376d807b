"""Threshold of one mismatch sample before and after trim, from the offsets bench's run.log.

The bench prints V1 (the discriminator's first-stage differential output) at rest for trim 0, its
step to trim 31 (a code's step is its binary share of that) and the step of `half`, the rise A of V1 for the calibration charge q_cal_e, the V1 at
which the disc fires, and V1's noise. A code's threshold in injector-nominal electrons is
q_cal x (V1* - V1_rest(code)) / A. The search runs as goatrim_ctrl runs it: from code 16, bit 4 down to
bit 0, set the bit, inject q_cal, keep the bit if the disc fired; then half adds its step. Each
decision carries a Gaussian error of the sample's decision noise, q_cal x noise / A, drawn from a
generator seeded with the sample's seed (SIGNOFF_SEED).
"""
import os
import re
import sys

import numpy as np

NEEDED = ["code_cal", "q_cal_e", "v1_rest0_mv", "v1_step31_mv", "v1_stephalf_mv", "v1_noise_mv",
          "a_v1_mv", "v1_star_mv"]


class PostError(Exception):
    pass


def parse(text):
    """The bench's `name = number` lines; the last value of a name wins. A missing name fails."""
    values = {}
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if name in NEEDED:
            try:
                values[name] = float(number)
            except ValueError:
                raise PostError(f"{name} = {number} is not a number") from None
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise PostError(f"{', '.join(bad)} not finite")
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise PostError(f"run.log has no {', '.join(missing)}")
    if values["a_v1_mv"] <= 0:
        raise PostError(f"the calibration charge gave no rise of V1 (A = {values['a_v1_mv']} mV)")
    return values


def threshold(v, code, half):
    """Threshold (injector-nominal electrons) at a trim code and half."""
    v1 = v["v1_rest0_mv"] + half * v["v1_stephalf_mv"]
    v1 += v["v1_step31_mv"] * code / 31
    return v["q_cal_e"] * (v["v1_star_mv"] - v1) / v["a_v1_mv"]


def search(v, sigma_e, rng):
    """The final trim code of goatrim_ctrl's search; sigma_e = 0 (or rng None) is noiseless."""
    code = 16
    for b in range(4, -1, -1):
        code |= 1 << b
        noise = rng.normal(0.0, sigma_e) if (rng is not None and sigma_e > 0) else 0.0
        fired = v["q_cal_e"] + noise > threshold(v, code, 0)
        if not fired:
            code &= ~(1 << b)
    return code


def figures(v, seed):
    sigma = v["q_cal_e"] * v["v1_noise_mv"] / v["a_v1_mv"]
    code = search(v, sigma, np.random.default_rng(seed))
    quiet = search(v, 0.0, None)
    return [
        ("thr_untrimmed_e", threshold(v, 16, 0)),
        ("thr_trimmed_e", threshold(v, code, 1)),
        ("thr_trimmed_noiseless_e", threshold(v, quiet, 1)),
        ("decision_noise_e", sigma),
        ("trim_code", code),
        ("trim_code_noiseless", quiet),
        ("saturated", int(code in (0, 31))),
        ("lsb_e", threshold(v, 1, 0) - threshold(v, 0, 0)),
    ]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        with open(os.path.join(run, "run.log")) as log:
            values = parse(log.read())
    except (PostError, OSError) as error:
        print(f"offsets_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values, seed):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
