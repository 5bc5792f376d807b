"""plot_datasheet: its parsers on small logs as the benches write them, and inputs that must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet as pd  # noqa: E402


def trips_log(trips, head="Index   trips           "):
    rule = "-" * 80
    rows = "".join(f"{i}\t{x:.10e}\t\n" for i, x in enumerate(trips))
    return (f"lsb_avg_mv = 1.37\n                                Constant values\n{rule}\n{head}\n{rule}\n"
            f"{rows}Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nidd_ua = 2.57\n")


TRIPS = 3.0 + 1.4 * np.arange(32)


def noise_log(enc="6.0660927461e+01", dec="4.6800396937e+01"):
    return (f"sh_base             =  3.027130e-01\npower_uw = 1.5171648000e+01\n"
            f"enc_e = {enc}\nenc_decision_e = {dec}\n")


def trace(t_end=4.45e-6, t_start=3e-6):
    """A CR-RC dip of 37 mV from t_start, its peak 100 ns later."""
    t = np.linspace(0, t_end, 2000)
    x = np.clip((t - t_start) / 100e-9, 0, None)
    v = 0.3 - 0.037 * x * np.exp(1 - x)
    return "".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(t, v))


def test_trips_read_in_order():
    x = pd.parse_trips(trips_log(TRIPS))
    assert len(x) == 32 and x[0] == pytest.approx(3.0) and x[31] == pytest.approx(3.0 + 1.4 * 31)


@pytest.mark.parametrize("garble", [
    lambda s: s.replace("17\t", "18\t", 1),                      # a row out of order
    lambda s: s.replace("31\t", "x1\t", 1),                      # the last row broken
    lambda s: s.replace("\n5\t", "\n5\t0x", 1),                  # a value that is not a number
    lambda s: s.replace("Index   trips", "Index   trops"),        # no table
    lambda s: s + s,                                             # two tables
    lambda s: s.replace("\n30\t", "\nnan\t", 1),                 # a row gone
])
def test_garbled_trips_fail(garble):
    with pytest.raises(pd.PlotError):
        pd.parse_trips(garble(trips_log(TRIPS)))


def test_short_table_fails():
    with pytest.raises(pd.PlotError):
        pd.parse_trips(trips_log(TRIPS[:31]))
    cut = trips_log(TRIPS)
    with pytest.raises(pd.PlotError):                            # a log that ends inside the table
        pd.parse_trips(cut[:cut.index("\n31\t") + 1])


def test_noise_figures():
    assert pd.parse_figure(noise_log(), "enc_e") == pytest.approx(60.660927461)
    assert pd.parse_figure(noise_log(), "enc_decision_e") == pytest.approx(46.800396937)
    assert pd.parse_figure(noise_log() + "enc_e = 70.5\n", "enc_e") == 70.5      # the last line wins
    for bad in (noise_log(enc="nan"), noise_log(enc="6.0e+01x"), noise_log().replace("enc_e =", "enc_f =")):
        with pytest.raises(pd.PlotError):
            pd.parse_figure(bad, "enc_e")


DECK = ".param cal_code=94\n.param q_det=1000 t_det=3u\n.param ipk={q_det*1.602177e-19/2n}\n"


def test_t_det_from_the_deck():
    assert pd.deck_t_det(DECK) == 3e-6
    assert pd.deck_t_det(DECK.replace("3u", "2.3u")) == 2.3e-6
    assert pd.spice_number("10meg") == 1e7 and pd.spice_number("5n") == 5e-9
    for bad in (DECK.replace("t_det=3u", "t_dot=3u"), DECK + ".param t_det=2u\n", DECK.replace("3u", "3x-u")):
        with pytest.raises(pd.PlotError):
            pd.deck_t_det(bad)


def test_trace_and_pulse(tmp_path):
    p = tmp_path / "sh_out.dat"
    p.write_text(trace())
    tp, dv = pd.pulse(*pd.read_trace(str(p), 3e-6), 3e-6)
    assert tp[0] >= pd.WINDOW[0] - 1e-12 and tp[-1] <= pd.WINDOW[1] + 1e-12
    assert dv.min() == pytest.approx(-0.037, rel=1e-3)          # below the baseline, in volts
    assert tp[np.argmin(dv)] == pytest.approx(100e-9, abs=5e-9)
    p.write_text(trace(t_end=3.75e-6, t_start=2.3e-6))           # the pulse where the deck puts it
    tp, dv = pd.pulse(*pd.read_trace(str(p), 2.3e-6), 2.3e-6)
    assert tp[np.argmin(dv)] == pytest.approx(100e-9, abs=5e-9)


def test_bad_traces_fail(tmp_path):
    p = tmp_path / "sh_out.dat"
    for text in (trace(t_end=4.0e-6),                            # ends before the window's end
                 trace(t_start=3.5e-6),                          # the dip is not the pulse's
                 trace().replace("e-01", "e-01 1.0", 1),          # three columns
                 trace().replace("e-01", "e-0l", 3),              # not a number
                 ""):
        p.write_text(text)
        with pytest.raises(pd.PlotError):
            pd.pulse(*pd.read_trace(str(p), 3e-6), 3e-6)
    with pytest.raises(pd.PlotError):
        pd.read_trace(str(tmp_path / "none.dat"), 3e-6)


def make_run(root, skip=None):
    for c in pd.CORNERS:
        n = root / "spec" / "noise" / c
        t = root / "spec" / "thresh" / c
        n.mkdir(parents=True)
        t.mkdir(parents=True)
        files = {n / "run.log": noise_log(), n / "sh_out.dat": trace(), n / "run.sp": DECK,
                 t / "run.log": trips_log(TRIPS)}
        for path, text in files.items():
            if skip != (c, path.parent.parent.name, path.name):
                path.write_text(text)
    return str(root)


def test_load_reads_every_corner(tmp_path):
    data = pd.load(make_run(tmp_path))
    assert sorted(data) == sorted(pd.CORNERS)
    assert data["ff_hot"]["enc_decision_e"] == pytest.approx(46.800396937)


@pytest.mark.parametrize("skip", [("ss_hot", "noise", "sh_out.dat"), ("ff_hot", "thresh", "run.log"),
                                  ("tt", "noise", "run.log"), ("ss_cold", "noise", "run.sp")])
def test_a_missing_file_fails(tmp_path, skip, capsys):
    run = make_run(tmp_path, skip)
    with pytest.raises(pd.PlotError):
        pd.load(run)
    assert pd.main([run, str(tmp_path)]) == 1
    assert skip[0] in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
