"""Parameters of the Goatrim Verilog-A front end (model/*.va) from one corner and sample's extraction run.

The run is benches/model_extract.sp's, in one folder: model_dc.dat (V1, sh_out, disc, in over its DC
selector sweep), model_resp.dat (V1 and sh_out at trim 31: a 1000 e- detector pulse at 50 ns, the
injector's hole and electron pulses at 1.05 and 2.05 us) and its log (`name = number` lines: trip and
fall, codes, taps, the pulse thresholds at trims 4 and 16). The model's equations are the .va files',
sampled every 0.5 ns: filter, injector and first stage fitted to the waveforms (least squares), the
trim table and half read from the sweep, trip and fall from it, and the decision's band limit with
the first stage's pulse gain fitted to the two pulse thresholds.
Usage: python3 benches/model_fit.py FOLDER  (writes FOLDER/model_params.inc, prints the fit's figures).
"""
import os
import re
import sys

import numpy as np

Q_E = 1.602177e-19
C_NOM = 2.1497e-15        # the injector's nominal capacitance (one cap_cmim unit at the typical corner)
DT = 0.5e-9
T_DET, T_UP, T_DN, T_END = 50e-9, 1.05e-6, 2.05e-6, 3.45e-6
Q_DET = 1000.0
TRIAL_GAP = 1e-6          # hole pulse to electron pulse, as in the search
FIRE_WINDOW = 0.75e-6     # the extraction's: a trial fires if disc rises within this of its electrons
DECISION_SPAN = 0.45e-6   # the model's decision is simulated this long after the electrons
VS1 = 0.3                 # V, the first stage's input range (fixed, not fitted)
ZW = 0.02                 # the decision's output range (fixed)
TSW = 2e-9                # s, the plate's switching time in the model
NAMES = ["v1up_v", "v1dn_v", "code_cal", "code_1060", "code_940", "tap_hi_cal", "tap_lo_cal",
         "tap_hi_1060", "tap_lo_1060", "tap_hi_940", "tap_lo_940", "dv_cal_v", "thr4_e", "thr16_e",
         "thr4_fired", "thr4_missed", "thr16_fired", "thr16_missed", "hole_fired", "extract_done"]


class FitError(Exception):
    pass


def read_values(text, names=NAMES):
    """The log's `name = number` lines (the last wins); a missing or garbled name fails."""
    found = {}
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*(\S*)\s*$", text, re.M):
        if name in names:
            try:
                found[name] = float(number)
            except ValueError:
                raise FitError(f"{name} = '{number}' is not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise FitError(f"the extraction log has no {', '.join(missing)}")
    bad = [n for n in names if not np.isfinite(found[n])]
    if bad:
        raise FitError(f"{', '.join(bad)} not finite")
    return found


def read_columns(path, vectors, rows=2):
    """A wrdata file of `vectors` vectors: the scale and each vector (x y pairs)."""
    if not os.path.exists(path):
        raise FitError(f"{path} is missing")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} can't be read: {error}") from None
    if raw.shape[1] != 2 * vectors or raw.shape[0] < rows:
        raise FitError(f"{path} has shape {raw.shape}, expected {2 * vectors} columns, {rows}+ rows")
    if not np.all(np.isfinite(raw)):
        raise FitError(f"{path} holds values that are not finite")
    return raw[:, 0], [raw[:, 2 * i + 1] for i in range(vectors)]


# ---- the model's equations, sampled ----

def lp(u, tau, dt=DT):
    """First-order low-pass of unit gain, from rest, exact for u linear between samples (u starting at
    zero)."""
    u = np.asarray(u, float)
    n = u.shape[-1]
    e = np.exp(-dt / tau)
    c2 = 1 - tau / dt * (1 - e)
    kernel = e ** np.maximum(np.arange(n) - 1, 0) * (e * c2 + 1 - e - c2)
    kernel[0] = c2
    size = 1 << int(np.ceil(np.log2(2 * n)))
    out = np.fft.irfft(np.fft.rfft(u, size) * np.fft.rfft(kernel, size), size)
    return out[..., :n]


def filter_drop(p, current, dt=DT):
    """sh_out's fall below its baseline (V) for a current drawn out of `in` (A), goatrim_fe.va."""
    a0 = p["gain"] * p["tau1"] * lp(current, p["tau0"], dt)
    m1 = lp(a0, p["tau1"], dt)
    mb = lp(m1, p["tau1"], dt)
    ms = p["taus"] / p["tau1"] * lp(a0, p["taus"], dt)
    d = (1 - p["rhos"]) * (m1 - p["beta"] * mb) + p["rhos"] * ms
    return lp(lp(d, p["tau2"], dt), p["tau2"], dt)


def first_stage(p, drop, dt=DT):
    """V1's rise over its code's rest for sh_out's fall, goatrim_disc.va."""
    return lp(lp(p["a1"] * VS1 * np.tanh(drop / VS1), p["taud"], dt), p["taud2"], dt)


def triangle(t, t0, electrons):
    """A 4 ns triangle carrying `electrons` (signed) drawn out of `in`, as the extraction deck's."""
    return electrons * Q_E / 2e-9 * np.interp(t - t0, [0, 2e-9, 4e-9], [0, 1, 0], left=0, right=0)


def plate(t, up, down, volts, cinj):
    """The current drawn out of `in` (electrons) as the model's plate rises by `volts` over 1 ns at
    `up` and falls back at `down`."""
    level = volts * (np.interp(t - up, [0, 1e-9], [0, 1], left=0, right=1)
                     - np.interp(t - down, [0, 1e-9], [0, 1], left=0, right=1))
    return -cinj * np.gradient(lp(level, TSW), DT)


def lm(residual, z0, iterations=60, dz_fd=1e-6):
    """Levenberg-Marquardt on residual(z), numerical Jacobian (steps dz_fd); returns z and the
    squared sum."""
    z = np.array(z0, float)
    r = residual(z)
    cost = r @ r
    lam = 1e-3
    for _ in range(iterations):
        jac = np.empty((len(r), len(z)))
        for j in range(len(z)):
            dz = np.zeros(len(z))
            dz[j] = dz_fd
            jac[:, j] = (residual(z + dz) - r) / dz_fd
        h, g = jac.T @ jac, jac.T @ r
        for _ in range(12):
            step = np.linalg.solve(h + lam * np.diag(np.diag(h)) + 1e-12 * np.eye(len(z)), g)
            rn = residual(z - step)
            if np.all(np.isfinite(rn)) and rn @ rn < cost:
                gain = cost - rn @ rn
                z, r, cost = z - step, rn, rn @ rn
                lam = max(lam / 5, 1e-9)
                break
            lam *= 10
        else:
            break
        if gain < 1e-9 * cost:
            break
    return z, cost


def _bounded(value, low, high):
    return float(np.exp(np.clip(value, np.log(low), np.log(high))))


FILTER_KEYS = ["gain", "tau0", "tau1", "tau2", "beta", "cinj"]


def fit_filter(t, sh, v1, dv_cal):
    """Filter, injector and first stage from the transient's first 3.45 us (trim 31): a 1000 e-
    detector pulse at 50 ns, the plate up at 1.05 us and down at 2.05 us. The hole pulse's own
    response is left out of the fit (it runs about 2 % above the electrons' on the transistors),
    its tail is not."""
    grid = np.arange(0, T_END, DT)
    drop = np.interp(grid[0], t, sh) - np.interp(grid, t, sh)
    rise = np.interp(grid, t, v1) - np.interp(grid[0], t, v1)
    det = triangle(grid, T_DET, Q_DET)
    det_at = (grid >= T_DET) & (grid < T_UP)
    peak = grid[det_at][np.argmax(drop[det_at])] - T_DET
    if not 20e-9 < peak < 500e-9 or drop[det_at].max() <= 0:
        raise FitError(f"sh_out did not fall for the detector pulse (peak at {peak * 1e9:.0f} ns)")
    scale = peak / 100e-9
    gain0 = drop[det_at].max() / (Q_DET * Q_E * 0.28)

    # the preamplifier's rise is held equal to the integrator's poles (fitted apart, the three poles
    # only traded places)
    def params(z, rhos=0.0, taus=1e-6):
        return {"gain": float(np.exp(z[0])), "tau0": _bounded(z[2], 2e-9, 1e-6),
                "tau1": _bounded(z[1], 2e-9, 2e-6), "tau2": _bounded(z[2], 2e-9, 1e-6),
                "beta": float(z[3]), "cinj": _bounded(z[4], 0.2e-15, 20e-15), "rhos": rhos, "taus": taus}

    def model(p):
        return filter_drop(p, det + plate(grid, T_UP, T_DN, dv_cal, p["cinj"]))

    main = ((grid > T_DET) & (grid < T_DET + 500e-9)) | ((grid > T_DN) & (grid < T_DN + 500e-9))
    fitted = (grid < T_UP) | (grid > T_DN)
    z0 = [np.log(gain0), np.log(45e-9 * scale), np.log(43e-9 * scale), 0.7, np.log(C_NOM * 1.1)]
    z, _ = lm(lambda z: (model(params(z)) - drop)[main] / 1e-3, z0)
    # the residue: the tails after each pulse's first 600 ns
    tails = ((grid > T_DET + 600e-9) & (grid < T_UP)) | (grid > T_DN + 600e-9)
    zr, _ = lm(lambda r: (model(params(z, r[0], _bounded(r[1], 100e-9, 20e-6))) - drop)[tails] / 1e-3,
               [0.0, np.log(2e-6)])
    # then all of them together
    z, _ = lm(lambda z: (model(params(z[:5], z[5], _bounded(z[6], 100e-9, 20e-6))) - drop)[fitted] / 1e-3,
              np.concatenate([z, zr]))
    p = params(z[:5], float(z[5]), _bounded(z[6], 100e-9, 20e-6))
    s = model(p)
    def stage(a):
        return {"a1": float(np.exp(a[0])), "taud": _bounded(a[1], 1e-9, 1e-6),
                "taud2": _bounded(a[2], 0.2e-9, 1e-6)}

    za, _ = lm(lambda a: (first_stage(stage(a), s) - rise)[fitted] / 1e-3,
               [np.log(3.4), np.log(65e-9 * scale), np.log(6e-9 * scale)])
    p.update(stage(za))
    v = first_stage(p, s)
    p["rms_sh_mv"] = float(np.sqrt(np.mean((s - drop)[fitted] ** 2)) * 1e3)
    p["rms_v1_mv"] = float(np.sqrt(np.mean((v - rise)[fitted] ** 2)) * 1e3)
    p["peak_err_v1"] = float(v[det_at].max() / rise[det_at].max() - 1)
    return p


# ---- the decision stage ----

def decision_fires(v1, v1up, hyst, vz, tauz, start, dt=DT):
    """goatrim_disc.va's decision on V1 (rows: cases, samples dt apart), from its rest at sample
    `start`: True where the output passes its middle (disc at vdd/2)."""
    a = np.exp(-dt / tauz)
    z = np.tanh((v1[:, start] - v1up) / vz)
    for _ in range(20):
        z = np.tanh((v1[:, start] - v1up + hyst * 0.5 * (1 + np.tanh(z / ZW))) / vz)
    fired = z > 0
    for k in range(start + 1, v1.shape[1]):
        target = np.tanh((v1[:, k] - v1up + hyst * 0.5 * (1 + np.tanh(z / ZW))) / vz)
        z = target + (z - target) * a
        fired |= z > 0
    return fired


def trial_threshold(p, rest, v1up, hyst, vz, tauz, low=100.0, high=5000.0):
    """The model's pulse threshold (detector electrons) at a code's V1 rest, in the extraction's trial:
    a hole pulse, then the electron pulse 1 us later; fired within 0.75 us of it."""
    dt = 2 * DT     # (the triangles' corners still fall on samples)
    grid = np.arange(0, TRIAL_GAP + DECISION_SPAN, dt)
    unit = triangle(grid, TRIAL_GAP, 1.0) - triangle(grid, 0.0, 1.0)
    drop = filter_drop(p, unit, dt)
    start = int(round((TRIAL_GAP - 50e-9) / dt))
    for points in (33, 17, 17):
        q = np.linspace(low, high, points)
        v1 = rest + first_stage(p, np.outer(q, drop), dt)
        # the decision from 50 ns before the electrons
        fires = decision_fires(v1[:, start:], v1up, hyst, vz, tauz, 0, dt)
        if fires.all() or not fires.any():
            raise FitError(f"the model's threshold is outside {low:.0f}..{high:.0f} e-")
        j = int(np.argmax(fires))
        if not fires[j:].all():
            raise FitError("the model fires at a charge and not at a larger one")
        low, high = q[j - 1], q[j]
    return (low + high) / 2


VZ = 0.018   # V: the decision's input range, held (seven pulse thresholds at tt, trims 0 to 24, gave it)


def fit_decision(p, rests, thresholds, v1up, hyst):
    """The decision's band limit tauz and a factor g on the first stage's gain for pulses (the pulse
    run takes a1 at trim 31, one pulse), least squares on the model's pulse thresholds at the two
    codes against the transistors'. With vz and g held, the single-pole decision could not meet both
    (12 to 31 e- apart at tt and ff_hot); with g free it meets them at tt and ss_cold, and comes
    within about 17 e- at ff_hot. Returns g, tauz and the misses (e-)."""
    scale = p["tau2"] / 43e-9

    def misses(z):
        q = dict(p, a1=p["a1"] * np.exp(z[0]))
        return np.array([trial_threshold(q, r, v1up, hyst, VZ, np.exp(z[1]), 0.5 * t, 2.0 * t) - t
                         for r, t in zip(rests, thresholds)])

    def residual(z):
        try:
            return misses(z)
        except FitError:
            return np.full(2, np.inf)

    z, cost = lm(residual, [np.log(1.1), np.log(90e-9 * scale)], 20, 0.01)
    if not np.isfinite(cost):
        raise FitError("the decision stage's fit failed")
    miss = misses(z)
    lsb = abs(thresholds[1] - thresholds[0]) / 12
    if np.max(np.abs(miss)) > lsb / 2:
        raise FitError(f"the decision stage misses the thresholds by {np.max(np.abs(miss)):.1f} e- "
                       f"(half an LSB is {lsb / 2:.1f} e-)")
    return float(np.exp(z[0])), float(np.exp(z[1])), miss


# ---- one run ----

def fit_run(folder):
    """All the model's parameters from one extraction folder, as a dict."""
    with open(os.path.join(folder, "extract.log")) as log:
        v = read_values(log.read())
    if v["extract_done"] != 1:
        raise FitError("the extraction did not finish")
    for code in ("4", "16"):
        if v[f"thr{code}_fired"] < 1 or v[f"thr{code}_missed"] < 1:
            raise FitError(f"the trials at trim {code} did not bracket the threshold")
    if v["hole_fired"] != 0:
        raise FitError("a hole pulse fired the disc")
    _, (v1p, v1n, sh, disc, vin) = read_columns(os.path.join(folder, "model_dc.dat"), 5, 134)
    table = v1p[:32] - v1n[:32]
    if not np.all(np.diff(table) < 0):
        raise FitError("V1's rest does not fall with every trim code")
    t, (rp, rn, rsh) = read_columns(os.path.join(folder, "model_resp.dat"), 3, 100)
    if t[-1] < T_END - 10e-9:
        raise FitError(f"the response run ends at {t[-1] * 1e6:.2f} us")
    p = fit_filter(t, rsh, rp - rn, v["dv_cal_v"])
    p.update(vin=float(vin[0]), baseline=float(np.mean(sh[:33])), table=table,
             vhalf=float((v1p[32] - v1n[32]) - table[16]), v1up=v["v1up_v"],
             hyst=v["v1up_v"] - v["v1dn_v"])
    if not 0 < p["hyst"] < 0.05:
        raise FitError(f"the disc's hysteresis reads {p['hyst'] * 1e3:.2f} mV")
    p["a1_pulse"] = p["a1"]
    g, p["tauz"], miss = fit_decision(p, [table[4], table[16]], [v["thr4_e"], v["thr16_e"]],
                                      p["v1up"], p["hyst"])
    p["a1"], p["a1_gain"], p["vz"] = p["a1"] * g, g, VZ
    p["decision_miss_e"] = float(np.max(np.abs(miss)))
    p.update({k: v[k] for k in NAMES if k.startswith(("code_", "tap_", "thr"))})
    return p


def model_cards(p):
    """The .model cards of the four Verilog-A blocks and the deck's .param lines."""
    trim = " ".join(f"v{c}={p['table'][c]:.6g}" for c in range(32))
    return "\n".join([
        "* Goatrim model parameters, written by benches/model_fit.py",
        f".model goatrim_fe_p goatrim_fe vin={p['vin']:.6g} rin=1e3 gain={p['gain']:.6g} "
        f"tau0={p['tau0']:.6g} tau1={p['tau1']:.6g} tau2={p['tau2']:.6g} beta={p['beta']:.6g} "
        f"rhos={p['rhos']:.6g} taus={p['taus']:.6g} baseline={p['baseline']:.6g} ileak=10e-12",
        f".model goatrim_disc_p goatrim_disc shrest={p['baseline']:.6g} a1={p['a1']:.6g} vs1={VS1} "
        f"taud={p['taud']:.6g} taud2={p['taud2']:.6g} v1up={p['v1up']:.6g} hyst={p['hyst']:.6g} vz={p['vz']:.6g} "
        f"tauz={p['tauz']:.6g} zw={ZW} tauo=1e-9",
        f".model goatrim_trim_p goatrim_trim {trim} vhalf={p['vhalf']:.6g}",
        f".model goatrim_inj_p goatrim_inj cinj={p['cinj']:.6g} tsw={TSW}",
        f".param code_cal={int(p['code_cal'])} code_1060={int(p['code_1060'])} code_940={int(p['code_940'])}",
        f".param th_cal={p['tap_hi_cal']:.6g} tl_cal={p['tap_lo_cal']:.6g} th_1060={p['tap_hi_1060']:.6g} "
        f"tl_1060={p['tap_lo_1060']:.6g} th_940={p['tap_hi_940']:.6g} tl_940={p['tap_lo_940']:.6g}",
        ""])


def figures(p):
    """The fit's figures (the model's own, printed beside the bench's)."""
    grid = np.arange(0, 1e-6, DT)
    drop = filter_drop(p, triangle(grid, 0, 1000.0))
    return [("gain_mv_ke", drop.max() * 1e3),
            ("peak_ns", grid[np.argmax(drop)] * 1e9),
            ("cinj_ff", p["cinj"] * 1e15),
            ("v1_rest16_mv", p["table"][16] * 1e3),
            ("trim_lsb_mv", (p["table"][0] - p["table"][31]) / 31 * 1e3),
            ("v1_trip_mv", p["v1up"] * 1e3),
            ("taud_ns", p["taud"] * 1e9),
            ("tauz_ns", p["tauz"] * 1e9),
            ("a1_gain", p["a1_gain"]),
            ("fit_rms_sh_mv", p["rms_sh_mv"]),
            ("fit_rms_v1_mv", p["rms_v1_mv"]),
            ("decision_miss_e", p["decision_miss_e"]),
            ("thr4_e", p["thr4_e"]),
            ("thr16_e", p["thr16_e"])]


def main():
    if len(sys.argv) != 2:
        print("usage: model_fit.py FOLDER", file=sys.stderr)
        return 2
    try:
        p = fit_run(sys.argv[1])
    except (FitError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(sys.argv[1], "model_params.inc"), "w") as out:
        out.write(model_cards(p))
    for name, value in figures(p):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
