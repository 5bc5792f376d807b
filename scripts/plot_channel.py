"""Draws the channel bench's run as doc/channel_tt.png (committed; made by this script).

Usage: python3 scripts/plot_channel.py RUN_FOLDER [OUT.png]
RUN_FOLDER holds channel.dat, written by benches/channel.sp (for `make sim`:
build/signoff/goatrim.sim.channel/spec/channel/tt). Needs numpy and matplotlib.
Panels: sh_out below vref (mV), the trim code, and the hit and cal_done outputs.
"""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from channel_post import load  # noqa: E402


def main():
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/channel_tt.png"
    w = load(os.path.join(run, "channel.dat"))
    t = w["t"] * 1e6
    level = np.max(w["cal_done"]) / 2
    code = sum((w[f"trim{k}"] > level).astype(int) << k for k in range(5))

    fig, ax = plt.subplots(3, 1, sharex=True, figsize=(8, 5.2),
                           gridspec_kw={"height_ratios": [3, 1.2, 1]})
    ax[0].plot(t, (w["sh_out"] - w["vref"]) * 1e3, lw=0.7)
    ax[0].set_ylabel("sh_out - vref (mV)")
    ax[0].set_title("Goatrim channel at tt: calibration, 4 x 1060 e-, 4 x 940 e-, 4 x 1600 e-, 4 x 500 e-",
                    fontsize=9)
    ax[1].step(t, code, where="post", lw=0.9)
    ax[1].set_ylabel("trim")
    ax[2].plot(t, w["hit"] / (2 * level), lw=0.8, label="hit")
    ax[2].plot(t, w["cal_done"] / (2 * level) * 0.5, lw=0.8, label="cal_done (x0.5)")
    ax[2].set_ylabel("logic")
    ax[2].legend(loc="upper left", fontsize=7, ncol=2)
    ax[2].set_xlabel("time (us)")
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
