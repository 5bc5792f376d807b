"""Goatrim model bench (a command bench, one run a corner and sample, in $SIGNOFF_DIR).

1. benches/model_extract.sp on goatrim_afe (signoff's header and netlist): the model's figures.
2. benches/model_fit.py: the model's parameters (model_params.inc).
3. benches/model_cal.sp: the transistors of the same sample calibrate (trim code at cal_done).
4. benches/model_deck.sp: the Verilog-A model (model/*.va, compiled here by OpenVAF) with the same RTL
   calibrates, then 4 strobes at 1060 e- and 4 at 940 e-.
Prints the figures as `name = number`; a missing tool or file, a failed simulation or a missing value
exits non-zero. Each step's time goes to model_times.log in the run folder.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402

BLOCKS = ["goatrim_fe", "goatrim_disc", "goatrim_trim", "goatrim_inj"]
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
STROBE_WINDOW = 0.78e-6    # from a strobe's fall to just before the next strobe rises, as the channel's


class BenchError(Exception):
    pass


def deck_params(text, names):
    """Plain .param values (seconds) of a deck."""
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9}
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)=([0-9.]+)([un]?)(?=\s|$)", line):
                found[name] = float(number) * scale[unit]
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"the model deck has no plain .param for {', '.join(missing)}")
    return found


def rising(t, v, level):
    """Times where v crosses level upwards."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx + 1]


def code_at(waves, k, vdh):
    return int(sum((waves[f"trim{b}"][k] > vdh) << b for b in range(5)))


def load(path, names):
    t, cols = model_fit.read_columns(path, len(names), 10)
    waves = dict(zip(names, cols))
    waves["t"] = t
    return waves


def transistor_code(path, vdh):
    """The transistors' trim code at cal_done (the run stops at its first point past the middle)."""
    w = load(path, ["cal_done", "trim4", "trim3", "trim2", "trim1", "trim0", "inj", "disc",
                    "v1p", "v1n", "sh"])
    if w["cal_done"][-1] < vdh:
        raise BenchError(f"the transistor calibration did not reach cal_done by {w['t'][-1] * 1e6:.2f} us")
    return code_at(w, -1, vdh), w["t"][-1]


def model_figures(path, deck_text, vdh):
    """The model's trim code at cal_done and its hits at the 1060 e- and 940 e- strobes."""
    w = load(path, ["hit", "cal_done", "trim4", "trim3", "trim2", "trim1", "trim0", "inj", "strobe",
                    "disc", "sh"])
    p = deck_params(deck_text, ["t_s0", "t_sp", "t_sh", "t_stop"])
    done = rising(w["t"], w["cal_done"], vdh)
    if len(done) != 1:
        raise BenchError(f"the model run raised cal_done {len(done)} times")
    if w["t"][-1] < p["t_stop"] - 1e-9:
        raise BenchError(f"the model run ended at {w['t'][-1] * 1e6:.2f} us")
    k_done = int(np.searchsorted(w["t"], done[0] + 50e-9))
    code = code_at(w, k_done, vdh)
    moved = any(code_at(w, k, vdh) != code for k in range(k_done, len(w["t"])))
    hits = rising(w["t"], w["hit"], vdh)
    falls = [p["t_s0"] + k * p["t_sp"] + p["t_sh"] for k in range(8)]

    def count(starts):
        return int(sum(np.count_nonzero((hits >= s) & (hits < s + STROBE_WINDOW)) for s in starts))

    return code, done[0], count(falls[:4]), count(falls[4:]), int(moved)


def main():
    root = os.getcwd()
    try:
        run = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    times = []
    try:
        for tool in ("ngspice", "openvaf"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        for path in (header, netlist, os.path.join(root, "build/cosim/goatrim_cosim.so")):
            if not os.path.exists(path):
                raise BenchError(f"{path} is missing")
        start = time.time()
        # the model, compiled into the run folder
        osdi = []
        for block in BLOCKS:
            out = os.path.join(run, f"{block}.osdi")
            res = subprocess.run(["openvaf", os.path.join(root, "model", f"{block}.va"), "-o", out],
                                 capture_output=True, text=True)
            if res.returncode != 0 or not os.path.exists(out):
                raise BenchError(f"openvaf failed on model/{block}.va:\n{res.stdout}{res.stderr}")
            osdi.append(out)
        kit = [os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi", f"{name}.osdi") for name in KIT_OSDI]
        for path in kit:
            if not os.path.exists(path):
                raise BenchError(f"{path} is missing")
        with open(os.path.join(run, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
            init.write("".join(f"osdi {path}\n" for path in kit + osdi))
        times.append(("compile", time.time() - start))

        def deck(name, out, **fill):
            with open(os.path.join(root, "benches", name)) as src:
                text = src.read()
            for key, value in dict(HEADER=header, NETLIST=netlist, ROOT=root, **fill).items():
                text = text.replace(f"@{key}@", str(value))
            if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
                raise BenchError(f"{name} has a placeholder left")
            with open(os.path.join(run, out), "w") as dst:
                dst.write(text)
            return text

        def ngspice(sp, log, done):
            start = time.time()
            cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            with open(os.path.join(run, log), "w") as out:
                res = subprocess.run(["ngspice", "-b", sp], cwd=run, stdout=out,
                                     stderr=subprocess.STDOUT)
            with open(os.path.join(run, log)) as out:
                text = out.read()
            errors = [line for line in text.splitlines()
                      if re.match(r"\s*(Error|doAnalyses:.*(too small|aborted))", line)]
            if res.returncode != 0 or errors or not re.search(rf"^{done} = 1\s*$", text, re.M):
                raise BenchError(f"{sp} failed (exit {res.returncode}); see {log}:\n" + "\n".join(errors[:5]))
            times.append((sp, time.time() - start))
            times.append((f"{sp} cpu", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu))
            return text

        deck("model_extract.sp", "extract.sp")
        ngspice("extract.sp", "extract.log", "extract_done")
        start = time.time()
        params = model_fit.fit_run(run)
        with open(os.path.join(run, "model_params.inc"), "w") as out:
            out.write(model_fit.model_cards(params))
        times.append(("fit", time.time() - start))

        deck("model_cal.sp", "cal.sp", CODE_CAL=int(params["code_cal"]))
        ngspice("cal.sp", "cal.log", "cal_done_run")
        code_t, t_done_t = transistor_code(os.path.join(run, "model_cal.dat"), vdd / 2)

        text = deck("model_deck.sp", "model.sp", PARAMS=os.path.join(run, "model_params.inc"), VDD=vdd)
        ngspice("model.sp", "model.log", "model_done")
        code_m, t_done_m, hits_1060, hits_940, moved = model_figures(
            os.path.join(run, "model_run.dat"), text, vdd / 2)
    except (BenchError, model_fit.FitError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        with open(os.path.join(run, "model_times.log"), "w") as out:
            out.write("".join(f"{step} {seconds:.1f} s\n" for step, seconds in times))
            out.write(f"total {sum(s for step, s in times if not step.endswith('cpu')):.1f} s (wall), "
                      f"{resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f} s cpu in the fit and figures\n")
    figures = [("trim_code_model", code_m), ("trim_code_transistor", code_t),
               ("trim_diff_lsb", abs(code_m - code_t)), ("hits_1060_model", hits_1060),
               ("hits_940_model", hits_940), ("trim_moves_model", moved),
               ("cal_done_model_us", t_done_m * 1e6), ("cal_done_transistor_us", t_done_t * 1e6),
               ("code_cal", int(params["code_cal"]))] + model_fit.figures(params)
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
