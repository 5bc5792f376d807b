"""Threshold of one mismatch sample before and after trim, from the offsets bench's run.log.

V1 is the disc's first-stage differential output; the disc fires at V1* at DC. A pulse of q electrons
lifts V1 by A x q / q_cal at its peak (A: the sample's own rise for its calibration charge), and fires
the disc when that peak reaches V1* plus an overdrive d, the V1 that the later stages need in the time
the pulse gives them. So a code's threshold is q_cal x (V1* + d - V1_rest(code)) / A, with V1_rest(code)
= trim 0's rest plus the code's binary share of trim 31's step (the DAC currents add into the loads),
and `half` its own step. d is the corner's, without mismatch, at trim 0, 16 and 31 (benches/
offsets_overdrive.csv, from the latency bench's pulse thresholds), linear in the code between them
(half counts as the fraction of a code that its step is). An overdrive added in mV, not a factor on
the DC trip: a sample whose DC trip is larger needs no larger overdrive (with a factor, the emulated
codes of CI's two tt samples were one below the channel's; with d they are the channel's, 11 and 10).
The search runs as goatrim_ctrl runs it: from code 16, bit 4 down to bit 0, set the bit, inject q_cal,
keep the bit if the disc fired; then half adds its step. Each decision carries a Gaussian error of the
sample's decision noise, q_cal x (V1's noise) / A, from a generator seeded with the sample's seed
(SIGNOFF_SEED). The supply power at rest (trim 16, iref from its own source) passes through.
"""
import os
import re
import sys

import numpy as np

NEEDED = ["code_cal", "q_cal_e", "v1_rest0_mv", "v1_step31_mv", "v1_stephalf_mv", "v1_noise_mv",
          "a_v1_mv", "v1_star_mv", "v1_rest16_mv", "power_uw"]
D_TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "offsets_overdrive.csv")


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
        raise PostError(f"the calibration charge gave no swing (a_v1_mv = {values['a_v1_mv']})")
    if values["v1_star_mv"] <= values["v1_rest16_mv"]:
        raise PostError("the DC trip at trim 16 is not beyond the rest")
    if values["v1_step31_mv"] >= 0 or values["v1_stephalf_mv"] >= 0:
        raise PostError("the trim steps do not lower V1")
    return values


def overdrive_of(table_text, corner):
    """(d0, d16, d31), the overdrive in mV at trim 0, 16 and 31 of a corner; a missing corner fails."""
    for line in table_text.splitlines():
        if line.startswith("#") or line.startswith("corner,") or not line.strip():
            continue
        name, d0, d16, d31 = line.split(",")
        if name == corner:
            return float(d0), float(d16), float(d31)
    raise PostError(f"the overdrive table has no corner {corner}")


ANCHORS = (0, 16, 31)


def v1_rest(v, code, half=0):
    return v["v1_rest0_mv"] + half * v["v1_stephalf_mv"] + v["v1_step31_mv"] * code / 31


def overdrive(d, v, code, half):
    """d at a trim code and half, linear between trim 0, 16 and 31 (extended past 31 for half)."""
    c = code + half * 31 * v["v1_stephalf_mv"] / v["v1_step31_mv"]
    i = 0 if c < ANCHORS[1] else 1
    c0, c1 = ANCHORS[i], ANCHORS[i + 1]
    return d[i] + (d[i + 1] - d[i]) * (c - c0) / (c1 - c0)


def threshold(v, code, half, d):
    """Pulse threshold (injector-nominal electrons) at a trim code and half; d = (d0, d16, d31) in mV."""
    return v["q_cal_e"] * (v["v1_star_mv"] + overdrive(d, v, code, half) - v1_rest(v, code, half)) / v["a_v1_mv"]


def search(v, d, sigma_e, rng):
    """The final trim code of goatrim_ctrl's search; sigma_e = 0 (or rng None) is noiseless."""
    code = 16
    for b in range(4, -1, -1):
        code |= 1 << b
        noise = rng.normal(0.0, sigma_e) if (rng is not None and sigma_e > 0) else 0.0
        fired = v["q_cal_e"] + noise > threshold(v, code, 0, d)
        if not fired:
            code &= ~(1 << b)
    return code


def figures(v, d, seed):
    sigma = v["q_cal_e"] * v["v1_noise_mv"] / v["a_v1_mv"]
    code = search(v, d, sigma, np.random.default_rng(seed))
    quiet = search(v, d, 0.0, None)
    return [
        ("thr_untrimmed_e", threshold(v, 16, 0, d)),
        ("thr_trimmed_e", threshold(v, code, 1, d)),
        ("thr_trimmed_noiseless_e", threshold(v, quiet, 1, d)),
        ("decision_noise_e", sigma),
        ("trim_code", code),
        ("trim_code_noiseless", quiet),
        ("saturated", int(code in (0, 31))),
        ("lsb_e", (threshold(v, 31, 0, d) - threshold(v, 0, 0, d)) / 31),
        ("power_uw", v["power_uw"]),
    ]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        with open(os.path.join(run, "run.log")) as log:
            values = parse(log.read())
        with open(D_TABLE) as table:
            d = overdrive_of(table.read(), os.environ.get("SIGNOFF_CORNER", ""))
    except (PostError, OSError, ValueError) as error:
        print(f"offsets_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values, d, seed):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
