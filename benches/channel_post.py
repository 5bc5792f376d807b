"""Figures of the channel bench, from the waveforms that benches/channel.sp writes (channel.dat).

A hit is one rising edge of the hit output. Each injection or detector pulse has a window from its
electron edge (strobe's fall, or the detector pulse) to just before the next pulse; hits_N is the
number of rising edges inside the four windows of that charge, so one edge for each of four pulses
reads 4, a miss reads less and a double edge more. Edges after cal_done outside every window are
stray_hits. The invariants count from cal_done + 50 ns. The times are the deck's own .param lines.
The actual injected charge at the calibration code is 1600 e- times pa_out's mean step at the four
1060 e- strobes over its mean step at the four 1600 e- detector pulses, times the deck's q_cal_e over
q_1060_e (the two codes' steps, read from run.log).
"""
import os
import re
import sys

import numpy as np

STROBE_WINDOW = 0.78e-6    # from the strobe's fall to just before the next strobe rises
DETECTOR_WINDOW = 1.5e-6
SETTLE_BAND = 1e-3         # sh_out settled: within 1 mV (about 25 e-) of its rest after calibration
NAMES = ["hit", "cal_done", "gclk", "inj", "strobe", "half",
         "trim4", "trim3", "trim2", "trim1", "trim0", "idd", "sh_out", "vref", "vdd", "pa_out"]
Q_BIG = 1600.0
STEP_FIT, STEP_AT = 300e-9, 120e-9   # pa_out: a line through the 300 ns before an edge, read 120 ns after
TIMES = ["t_ramp", "t_rel", "t_s0", "t_sp", "t_sh", "t_d0", "t_d1", "t_dp", "t_pw0", "t_pw1"]
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class PostError(Exception):
    pass


def deck_times(text):
    """The bench's times (seconds) from its `.param name=NUMBER[unit]` lines."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number, unit in re.findall(r"(\w+)=([0-9.]+(?:e-?\d+)?)([munp]?)(?=\s|$)", line):
            found[name] = float(number) * SCALE[unit]
    missing = [name for name in TIMES if name not in found]
    if missing:
        raise PostError(f"the deck has no plain .param for {', '.join(missing)}")
    return {name: found[name] for name in TIMES}


def load(path):
    """The waveforms of channel.dat as a dict of arrays, with the time under 't'."""
    if not os.path.exists(path):
        raise PostError(f"{path} is missing")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path} can't be read: {error}") from None
    if raw.shape[1] != 2 * len(NAMES) or raw.shape[0] < 10:
        raise PostError(f"{path} has shape {raw.shape}, expected {2 * len(NAMES)} columns")
    waves = {name: raw[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    waves["t"] = raw[:, 0]
    return waves


def rising(t, v, level):
    """Times of the rising crossings of `level`."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx + 1]


def any_edges(t, v, level):
    above = v > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    return t[idx + 1]


def settle_time(t, v, t_from, t_to, band, ref_from, ref_to):
    """Last time in [t_from, t_to) at which v is outside +-band of its mean over [ref_from, ref_to) (the
    quiet window after calibration, so a channel still drifting through calibration reads unsettled)."""
    ref_win = (t >= ref_from) & (t < ref_to)
    if not np.any(ref_win):
        raise PostError("no samples in the reference window")
    ref = np.mean(v[ref_win])
    win = (t >= t_from) & (t < t_to)
    outside = win & (np.abs(v - ref) > band)
    if not np.any(outside):
        return t_from
    return float(np.max(t[outside]))


def charges(text):
    """q_cal_e and q_1060_e from the deck's log."""
    found = dict(re.findall(r"^(q_cal_e|q_1060_e)\s*=\s*([0-9.eE+-]+)\s*$", text, re.M))
    if set(found) != {"q_cal_e", "q_1060_e"}:
        raise PostError("run.log has no q_cal_e or q_1060_e")
    return float(found["q_cal_e"]), float(found["q_1060_e"])


def step(t, v, edge):
    """Rise of v at an edge: v STEP_AT after it, less the line fitted to v over STEP_FIT before it
    (the preamplifier's output may still drift or decay from an earlier pulse)."""
    before = (t >= edge - STEP_FIT) & (t < edge)
    if np.count_nonzero(before) < 3 or edge + STEP_AT > t[-1]:
        raise PostError(f"no samples around {edge * 1e6:.3f} us")
    slope, offset = np.polyfit(t[before] - edge, v[before], 1)
    return float(np.interp(edge + STEP_AT, t, v) - (offset + slope * STEP_AT))


def figures(w, times, q_cal=None, q_1060=None):
    """The bench's figures, as (name, value) pairs."""
    t = w["t"]
    vdd = float(np.max(w["vdd"]))
    half_level = vdd / 2
    done = rising(t, w["cal_done"], half_level)
    if len(done) != 1:
        raise PostError(f"cal_done rose {len(done)} times")
    t_done = float(done[0])
    hits = rising(t, w["hit"], half_level)

    def count(starts, width):
        return int(sum(np.count_nonzero((hits >= s) & (hits < s + width)) for s in starts))

    falls = [times["t_s0"] + k * times["t_sp"] + times["t_sh"] for k in range(8)]
    det_big = [times["t_d0"] + k * times["t_dp"] for k in range(4)]
    det_small = [times["t_d1"] + k * times["t_dp"] for k in range(4)]
    windows = [(s, STROBE_WINDOW) for s in falls] + [(s, DETECTOR_WINDOW) for s in det_big + det_small]
    in_window = np.zeros(len(hits), dtype=bool)
    for s, width in windows:
        in_window |= (hits >= s) & (hits < s + width)

    watch = t_done + 50e-9
    bits = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    trim_moves = sum(np.count_nonzero(any_edges(t, w[b], half_level) > watch) for b in bits)
    trim_code = sum(int(w[f"trim{k}"][-1] > half_level) << k for k in range(5))
    settle = settle_time(t, w["sh_out"], times["t_ramp"], times["t_rel"], SETTLE_BAND,
                         times["t_pw0"], times["t_pw1"])
    step_inj = np.mean([step(t, w["pa_out"], s) for s in falls[:4]])
    step_det = np.mean([step(t, w["pa_out"], s) for s in det_big])
    if step_det <= 0:
        raise PostError("pa_out did not rise at the detector pulses")
    q_actual = []
    if q_cal is not None:
        q_actual = [("qinj_actual_e", Q_BIG * step_inj / step_det * q_cal / q_1060)]
    return q_actual + [
        ("cal_time_us", (t_done - times["t_rel"]) * 1e6),
        ("early_hits", int(np.count_nonzero(hits < t_done))),
        ("trim_moves", int(trim_moves)),
        ("clock_edges", int(np.count_nonzero(rising(t, w["gclk"], half_level) > watch))),
        ("hits_1060", count(falls[:4], STROBE_WINDOW)),
        ("hits_940", count(falls[4:], STROBE_WINDOW)),
        ("hits_1600", count(det_big, DETECTOR_WINDOW)),
        ("hits_500", count(det_small, DETECTOR_WINDOW)),
        ("stray_hits", int(np.count_nonzero(~in_window & (hits > t_done)))),
        ("trim_code", trim_code),
        ("trim_margin", min(trim_code, 31 - trim_code)),
        ("sh_settle_us", settle * 1e6),
    ]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(run, "run.sp")) as deck:
            times = deck_times(deck.read())
        with open(os.path.join(run, "run.log")) as log:
            q_cal, q_1060 = charges(log.read())
        result = figures(load(os.path.join(run, "channel.dat")), times, q_cal, q_1060)
    except (PostError, OSError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
