"""The datasheet's main curves at the four corners, from a signoff run folder of the channel's configuration.

Usage: python3 scripts/plot_datasheet.py RUN [OUTDIR]
RUN holds spec/noise/CORNER/{run.sp,run.log,sh_out.dat} and spec/thresh/CORNER/run.log (`make test`:
build/signoff/goatrim). Writes into OUTDIR (doc): sh_out_corners.png, threshold_vs_trim.png and
noise_vs_corner.png. Every input is read before any plot; a missing file or value fails.
Needs numpy; matplotlib for the plots.
"""
import os
import re
import sys
from decimal import Decimal

import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
WINDOW = (-0.2e-6, 1.4e-6)     # about the noise bench's detector pulse (its deck's t_det)
TRIM_CODES = 32
ENC_LIMIT_E = 120.0


class PlotError(Exception):
    pass


SUFFIX = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise PlotError(f"{text} is not a number")
    return float(Decimal(m.group(1)).scaleb(SUFFIX[m.group(2) or ""]))


def deck_t_det(text):
    """t_det, the detector pulse's time, from the deck's .param lines; missing or twice fails."""
    found = [v for line in text.splitlines() if re.match(r"\s*\.param\b", line, re.I)
             for v in re.findall(r"\bt_det\s*=\s*([^\s{}]+)", line, re.I)]
    if len(found) != 1:
        raise PlotError(f"the deck sets t_det {len(found)} times, not once")
    return spice_number(found[0])


def read_trace(path, t_det):
    """wrdata of one vector: time and volts a line. Fewer than 10 rows, other columns, a non-number,
    a time that runs back, or a trace that ends before the pulse's window fails."""
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} rows")
    if any(len(r) != 2 for r in rows):
        raise PlotError(f"{path}: not two columns a line")
    try:
        x = np.array(rows, dtype=float)
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    t, v = x[:, 0], x[:, 1]
    if not np.all(np.isfinite(x)) or np.any(np.diff(t) < 0):
        raise PlotError(f"{path}: a value not finite, or a time that runs back")
    if t[0] > t_det + WINDOW[0] or t[-1] < t_det + WINDOW[1]:
        raise PlotError(f"{path}: covers {t[0] * 1e6:.2f} to {t[-1] * 1e6:.2f} us, not the pulse's window "
                        f"about {t_det * 1e6:g} us")
    return t, v


def pulse(t, v, t_det):
    """Time from the pulse (s) and sh_out less its baseline (V, its last point at or before the pulse),
    over the window; the dip must come within 400 ns of the pulse."""
    base = v[t <= t_det][-1]
    keep = (t >= t_det + WINDOW[0]) & (t <= t_det + WINDOW[1])
    tp, dv = t[keep] - t_det, v[keep] - base
    t_min = tp[np.argmin(dv)]
    if not 0 < t_min < 400e-9:
        raise PlotError(f"sh_out's dip is at {t_min * 1e9:.0f} ns from {t_det * 1e6:g} us, not the pulse's")
    return tp, dv


def parse_trips(text):
    """The thresh bench's `print trips` table: 32 rows `code<TAB>mV`, codes 0..31 in order, once."""
    heads = [m.end() for m in re.finditer(r"^Index\s+trips\s*$", text, re.M)]
    if len(heads) != 1:
        raise PlotError(f"the log has {len(heads)} tables of trips, not one")
    lines = text[heads[0]:].splitlines()[1:]
    if not lines or not re.fullmatch(r"-+", lines[0].strip()):
        raise PlotError("the table of trips has no rule under its head")
    trips = []
    for line in lines[1:1 + TRIM_CODES]:
        m = re.fullmatch(r"(\d+)\s+(\S+)", line.strip())
        if not m or int(m.group(1)) != len(trips):
            raise PlotError(f"row {len(trips)} of the table of trips is '{line.strip()}'")
        try:
            trips.append(float(m.group(2)))
        except ValueError:
            raise PlotError(f"trip {len(trips)} = {m.group(2)} is not a number") from None
    if len(trips) != TRIM_CODES:
        raise PlotError(f"the table of trips has {len(trips)} rows, not {TRIM_CODES}")
    x = np.array(trips)
    if not np.all(np.isfinite(x)):
        raise PlotError("a trip is not finite")
    return x


def parse_figure(text, name):
    """The last `name = number` line of a log; missing, not a number or not finite fails."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise PlotError(f"the log has no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise PlotError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{name} = {found[-1]} is not finite")
    return value


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def load(run):
    """{corner: {pulse, trips, enc_e, enc_decision_e}} for the four corners."""
    out = {}
    for c in CORNERS:
        noise = os.path.join(run, "spec", "noise", c)
        thresh = os.path.join(run, "spec", "thresh", c)
        try:
            log = read_text(os.path.join(noise, "run.log"))
            enc = parse_figure(log, "enc_e")
            dec = parse_figure(log, "enc_decision_e")
            if enc <= 0 or dec <= 0:
                raise PlotError(f"enc_e = {enc}, enc_decision_e = {dec}: not positive")
            t_det = deck_t_det(read_text(os.path.join(noise, "run.sp")))
            out[c] = {"pulse": pulse(*read_trace(os.path.join(noise, "sh_out.dat"), t_det), t_det),
                      "trips": parse_trips(read_text(os.path.join(thresh, "run.log"))),
                      "enc_e": enc, "enc_decision_e": dec}
        except PlotError as error:
            raise PlotError(f"{c}: {error}") from None
    return out


def plot(data, outdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []

    def save(fig, name):
        path = os.path.join(outdir, name)
        fig.tight_layout()
        fig.savefig(path, dpi=90)
        plt.close(fig)
        written.append(path)

    # sh_out for the detector's 1000 e- pulse
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c in CORNERS:
        tp, dv = data[c]["pulse"]
        ax.plot(tp * 1e9, dv * 1e3, lw=1.0, label=f"{c}: {-dv.min() * 1e3:.1f} mV")
    ax.set_xlabel("time from the detector pulse (ns)")
    ax.set_ylabel("sh_out - baseline (mV)")
    ax.set_title("sh_out for a 1000 e- detector pulse (noise bench)", fontsize=9)
    ax.legend(fontsize=7, title="peak", title_fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "sh_out_corners.png")

    # DC trip against the trim code
    fig, ax = plt.subplots(figsize=(6, 3.4))
    codes = np.arange(TRIM_CODES)
    for c in CORNERS:
        tr = data[c]["trips"]
        ax.plot(codes, tr, ".-", ms=3, lw=0.8, label=f"{c}: {(tr[-1] - tr[0]) / (TRIM_CODES - 1):.2f} mV/LSB")
    ax.set_xlabel("trim code")
    ax.set_ylabel("DC trip, sh_out below vref (mV)")
    ax.set_title("Discriminator's DC trip against the trim code (thresh bench)", fontsize=9)
    ax.legend(fontsize=7, title="average step", title_fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "threshold_vs_trim.png")

    # ENC and decision noise
    fig, ax = plt.subplots(figsize=(6, 3.4))
    x = np.arange(len(CORNERS))
    enc = [data[c]["enc_e"] for c in CORNERS]
    dec = [data[c]["enc_decision_e"] for c in CORNERS]
    b1 = ax.bar(x - 0.18, enc, 0.36, label="ENC at sh_out (detector e-)")
    b2 = ax.bar(x + 0.18, dec, 0.36, label="decision noise (injector-nominal e-)")
    ax.bar_label(b1, fmt="%.1f", fontsize=7)
    ax.bar_label(b2, fmt="%.1f", fontsize=7)
    ax.axhline(ENC_LIMIT_E, color="C3", lw=0.8, ls="--", label=f"ENC limit, {ENC_LIMIT_E:.0f} e-")
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("e- rms")
    ax.set_ylim(0, ENC_LIMIT_E * 1.15)
    ax.set_title("Noise at the four corners (noise bench)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3, axis="y")
    save(fig, "noise_vs_corner.png")
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    run, outdir = argv[0], (argv[1] if len(argv) > 1 else "doc")
    try:
        data = load(run)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for c in CORNERS:
        d = data[c]
        print(f"{c}: sh_out peak {-d['pulse'][1].min() * 1e3:.2f} mV, trip {d['trips'][0]:.2f} to "
              f"{d['trips'][-1]:.2f} mV, enc_e {d['enc_e']:.1f}, enc_decision_e {d['enc_decision_e']:.1f}")
    for path in plot(data, outdir):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
