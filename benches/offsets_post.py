"""Threshold of one mismatch sample before and after trim, from the offsets bench's run.log.

A code's DC trip at sh_out is the trim-16 trip (sh_out's rest less its value where the disc fires)
scaled by that code's V1 distance to V1* over trim 16's (the DAC currents add into the loads: a code's
V1 at rest is trim 0's plus its binary share of trim 31's step). It becomes a pulse trip with k at this
corner (benches/offsets_k.csv, from the latency bench's pulse thresholds; linear in the code between
trim 0, 16 and 31), and
electrons with the sample's own sh_out drop for its calibration charge: thr = q_cal x trip / (k x A_sh).
The search runs as goatrim_ctrl runs it: from code 16, bit 4 down to bit 0, set the bit, inject q_cal,
keep the bit if the disc fired; then half adds its step. Each decision carries a Gaussian error of the
sample's decision noise, q_cal x (V1's noise) / (V1's rise for q_cal), from a generator seeded with the
sample's seed (SIGNOFF_SEED). The supply power at rest (trim 16, iref from its own source) passes through.
"""
import os
import re
import sys

import numpy as np

NEEDED = ["code_cal", "q_cal_e", "v1_rest0_mv", "v1_step31_mv", "v1_stephalf_mv", "v1_noise_mv",
          "a_v1_mv", "a_sh_mv", "v1_star_mv", "v1_rest16_mv", "sh_rest_mv", "sh_star_mv", "power_uw"]
K_TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "offsets_k.csv")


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
    for name in ("a_v1_mv", "a_sh_mv"):
        if values[name] <= 0:
            raise PostError(f"the calibration charge gave no swing ({name} = {values[name]})")
    if values["v1_star_mv"] <= values["v1_rest16_mv"] or values["sh_rest_mv"] <= values["sh_star_mv"]:
        raise PostError("the DC trip at trim 16 is not beyond the rest")
    return values


def k_of(table_text, corner):
    """(k0, k16, k31), k at trim 0, 16 and 31, of a corner from the k table; a missing corner fails."""
    for line in table_text.splitlines():
        if line.startswith("#") or line.startswith("corner,") or not line.strip():
            continue
        name, k0, k16, k31 = line.split(",")
        if name == corner:
            return float(k0), float(k16), float(k31)
    raise PostError(f"the k table has no corner {corner}")


def k_at(k, code):
    """k at a (fractional) trim code, linear between trim 0, 16 and 31."""
    return float(np.interp(code, [0, 16, 31], k))


def threshold(v, code, half, k):
    """Threshold (injector-nominal electrons) at a trim code and half; k = (k0, k16, k31)."""
    v1 = v["v1_rest0_mv"] + half * v["v1_stephalf_mv"] + v["v1_step31_mv"] * code / 31
    trip_sh = (v["sh_rest_mv"] - v["sh_star_mv"]) * (v["v1_star_mv"] - v1) / (v["v1_star_mv"] - v["v1_rest16_mv"])
    return v["q_cal_e"] * trip_sh / (k_at(k, code + 0.5 * half) * v["a_sh_mv"])


def search(v, k, sigma_e, rng):
    """The final trim code of goatrim_ctrl's search; sigma_e = 0 (or rng None) is noiseless."""
    code = 16
    for b in range(4, -1, -1):
        code |= 1 << b
        noise = rng.normal(0.0, sigma_e) if (rng is not None and sigma_e > 0) else 0.0
        fired = v["q_cal_e"] + noise > threshold(v, code, 0, k)
        if not fired:
            code &= ~(1 << b)
    return code


def figures(v, k, seed):
    sigma = v["q_cal_e"] * v["v1_noise_mv"] / v["a_v1_mv"]
    code = search(v, k, sigma, np.random.default_rng(seed))
    quiet = search(v, k, 0.0, None)
    return [
        ("thr_untrimmed_e", threshold(v, 16, 0, k)),
        ("thr_trimmed_e", threshold(v, code, 1, k)),
        ("thr_trimmed_noiseless_e", threshold(v, quiet, 1, k)),
        ("decision_noise_e", sigma),
        ("trim_code", code),
        ("trim_code_noiseless", quiet),
        ("saturated", int(code in (0, 31))),
        ("lsb_e", (threshold(v, 31, 0, k) - threshold(v, 0, 0, k)) / 31),
        ("power_uw", v["power_uw"]),
    ]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        with open(os.path.join(run, "run.log")) as log:
            values = parse(log.read())
        with open(K_TABLE) as table:
            k = k_of(table.read(), os.environ.get("SIGNOFF_CORNER", ""))
    except (PostError, OSError, ValueError) as error:
        print(f"offsets_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values, k, seed):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
