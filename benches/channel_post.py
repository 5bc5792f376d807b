"""Figures of the channel bench, from the waveforms that benches/channel.sp writes (channel.dat).

A hit is one rising edge of the hit output. Each injection or detector pulse has a window from its
electron edge (strobe's fall, or the detector pulse) to just before the next pulse; hits_N is the
number of rising edges inside the four windows of that charge, so one edge for each of four pulses
reads 4, a miss reads less and a double edge more. Edges after cal_done outside every window are
stray_hits. The invariants count from cal_done + 50 ns. The times repeat the deck's parameters.
"""
import os
import sys

import numpy as np

# Times of benches/channel.sp (its .param lines), in seconds.
T_REL = 0.5e-6
T_S0, T_SP, T_SH = 11.8e-6, 1.8e-6, 1.0e-6
T_D0, T_D1, T_DP = 26.2e-6, 34.2e-6, 2e-6
STROBE_WINDOW = 0.78e-6    # from the strobe's fall to just before the next strobe rises
DETECTOR_WINDOW = 1.5e-6
NAMES = ["hit", "cal_done", "gclk", "inj", "strobe", "half",
         "trim4", "trim3", "trim2", "trim1", "trim0", "idd", "sh_out", "vref"]


def rising(t, v, level):
    """Times of the rising crossings of `level`."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx + 1]


def any_edges(t, v, level):
    above = v > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    return t[idx + 1]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "channel.dat")
    if not os.path.exists(path):
        print(f"channel_post: {path} is missing", file=sys.stderr)
        return 1
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(NAMES):
        print(f"channel_post: {path} has {raw.shape} columns, expected {2 * len(NAMES)}", file=sys.stderr)
        return 1
    t = raw[:, 0]
    w = {name: raw[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    vdd = max(np.max(w["cal_done"]), np.max(w["gclk"]))
    half_level = vdd / 2

    done = rising(t, w["cal_done"], half_level)
    if len(done) != 1:
        print(f"channel_post: cal_done rose {len(done)} times", file=sys.stderr)
        print("cal_time_us = 1000")
        return 1
    t_done = done[0]
    hits = rising(t, w["hit"], half_level)

    def count(starts, width):
        return int(sum(np.count_nonzero((hits >= s) & (hits < s + width)) for s in starts))

    falls = [T_S0 + k * T_SP + T_SH for k in range(8)]
    det_big = [T_D0 + k * T_DP for k in range(4)]
    det_small = [T_D1 + k * T_DP for k in range(4)]
    windows = ([(s, STROBE_WINDOW) for s in falls] + [(s, DETECTOR_WINDOW) for s in det_big + det_small])
    in_window = np.zeros(len(hits), dtype=bool)
    for s, width in windows:
        in_window |= (hits >= s) & (hits < s + width)

    watch = t_done + 50e-9
    trim_moves = sum(np.count_nonzero(any_edges(t, w[b], half_level) > watch)
                     for b in ["trim4", "trim3", "trim2", "trim1", "trim0"])
    trim_code = sum(int(w[f"trim{k}"][-1] > half_level) << k for k in range(5))

    print(f"cal_time_us = {(t_done - T_REL) * 1e6:.4f}")
    print(f"early_hits = {int(np.count_nonzero(hits < t_done))}")
    print(f"trim_moves = {int(trim_moves)}")
    print(f"clock_edges = {int(np.count_nonzero(rising(t, w['gclk'], half_level) > watch))}")
    print(f"hits_1060 = {count(falls[:4], STROBE_WINDOW)}")
    print(f"hits_940 = {count(falls[4:], STROBE_WINDOW)}")
    print(f"hits_1600 = {count(det_big, DETECTOR_WINDOW)}")
    print(f"hits_500 = {count(det_small, DETECTOR_WINDOW)}")
    print(f"stray_hits = {int(np.count_nonzero(~in_window & (hits > t_done)))}")
    print(f"trim_code = {trim_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
