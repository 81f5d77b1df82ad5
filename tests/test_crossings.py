"""tools/crossings.py: figures read from the log exactly, and every bad log a FAIL row.

No ngspice is run: run_one is driven with a stand-in for subprocess.run that writes a given log.
"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "crossings.py"
_spec = importlib.util.spec_from_file_location("crossings", TOOL)
crossings = importlib.util.module_from_spec(_spec)
sys.modules["crossings"] = crossings  # dataclasses look the module up by name
_spec.loader.exec_module(crossings)

GOOD = {"t_up_ns": 3.52341, "t_dn_ns": 1.0873e+01, "hold_ok": 1.0}


def log(t_up="3.52341", t_dn="1.0873e+01", hold="1", extra=""):
    """A log laid out as ngspice -b prints the bench's measures and echo lines."""
    lines = ["Circuit: shift.sp: enable level shifter", "",
             "ta_up               =  5.02500e-07 targ=  5.02500e-07 trig=  0.00000e+00",
             "ty_up               =  5.06023e-07 targ=  5.06023e-07 trig=  0.00000e+00"]
    for name, value in (("t_up_ns", t_up), ("t_dn_ns", t_dn), ("hold_ok", hold)):
        if value is not None:
            lines.append(f"{name} = {value}")
    lines += ["iq_hi_na = 41.2", "iq_lo_na = 0.8", extra]
    return "\n".join(lines) + "\n"


def verdict(text, returncode=0, tmp_path=None, monkeypatch=None):
    """The Result that run_one builds for one crossing whose ngspice run printed text."""
    pdk = tmp_path / "pdk"
    init = pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("set ngbehavior=hsa\n")

    def fake_run(args, cwd, env, stdout, stderr, stdin):
        assert args == ["ngspice", "-b", "shift.sp"] and "num_threads=1" in (Path(cwd) / ".spiceinit").read_text()
        stdout.write(text)
        return subprocess.CompletedProcess(args, returncode)

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    return crossings.run_one(crossings.CROSSINGS[0], str(pdk), "* title\nV1 a 0 1\n.end\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    return lambda text, returncode=0: verdict(text, returncode, tmp_path, monkeypatch)


def test_known_figures_parsed_exactly():
    figures, problems = crossings.read_figures(log())
    assert problems == [] and figures == GOOD
    assert crossings.judge(figures) == []


def test_good_log_passes(run):
    r = run(log())
    assert r.ok and r.figures == GOOD


@pytest.mark.parametrize("t_up,t_dn,bad", [(25.0, 3.0, "t_up_ns"), (3.0, 25.0, "t_dn_ns"),
                                           (20.5, 19.5, "t_up_ns"), (19.5, 20.5, "t_dn_ns")])
def test_delay_over_limit_fails_whichever_is_larger(t_up, t_dn, bad):
    problems = crossings.judge({"t_up_ns": t_up, "t_dn_ns": t_dn, "hold_ok": 1.0})
    assert len(problems) == 1 and problems[0].startswith(bad)


@pytest.mark.parametrize("t_up,t_dn", [(20.0, 0.5), (0.5, 20.0)])
def test_delays_at_limit_pass(t_up, t_dn):
    assert crossings.judge({"t_up_ns": t_up, "t_dn_ns": t_dn, "hold_ok": 1.0}) == []


@pytest.mark.parametrize("t_up", ["0", "-1.5"])
def test_delay_not_positive_fails(run, t_up):
    assert not run(log(t_up=t_up)).ok


BAD_LOGS = {
    "t_up missing": log(t_up=None),
    "t_dn missing": log(t_dn=None),
    "hold_ok missing": log(hold=None),
    "empty file": "",
    "t_up nan": log(t_up="nan"),
    "t_dn nan": log(t_dn="NaN"),
    "t_up inf": log(t_up="inf"),
    "t_dn printed twice, same value": log(extra="t_dn_ns = 1.0873e+01"),
    "t_up printed twice, other value": log(extra="t_up_ns = 2.0"),
    "t_up garbled": log(t_up="3.52.341"),
    "t_dn garbled exponent": log(t_dn="1.0873e+"),
    "t_up with unit": log(t_up="3.5ns"),
    "t_dn empty value": log(t_dn=""),
    "t_up two words": log(t_up="3.5 ns"),
    "hold_ok garbled": log(hold="1x"),
    "hold_ok = 0": log(hold="0"),
    "hold_ok = 0.5": log(hold="0.5"),
}


@pytest.mark.parametrize("name", BAD_LOGS)
def test_bad_log_is_a_fail_row(run, name):
    r = run(BAD_LOGS[name])
    assert not r.ok and r.problems


def test_hold_ok_zero_fails():
    assert crossings.judge({"t_up_ns": 3.0, "t_dn_ns": 3.0, "hold_ok": 0.0}) == ["hold_ok = 0, not 1"]


def test_nonzero_exit_fails_even_with_good_figures(run):
    r = run(log(), returncode=1)
    assert not r.ok and r.figures == GOOD


def test_underscore_in_number_fails(run):
    assert not run(log(t_up="1_0")).ok


# --- the crossing list ------------------------------------------------------------------------

def test_each_crossing_followed_by_its_other_vdig():
    base, full = crossings.BASE_CROSSINGS, crossings.CROSSINGS
    assert full[0::2] == base and len(full) == 2 * len(base)
    assert len({c.name for c in full}) == len(full)
    for b, x in zip(full[0::2], full[1::2]):
        assert (x.mos, x.passives, x.temp, x.vin) == (b.mos, b.passives, b.temp, b.vin)
        assert (b.vdig, x.vdig) == ((1.08, 1.32) if b.temp < 0 else (1.32, 1.08))


# --- limits of the benches added ------------------------------------------------------------

LOOP_OK = {"pm_deg": 60.0, "gm_db": 15.0, "f_unity_hz": 1.5e6}


@pytest.mark.parametrize("pm,gm,bad", [(49.9, 15.0, "pm_deg"), (60.0, 9.9, "gm_db")])
def test_loop_margin_below_limit_fails_whichever(pm, gm, bad):
    problems = crossings.judge(dict(LOOP_OK, pm_deg=pm, gm_db=gm), crossings.LOOP, 27)
    assert len(problems) == 1 and problems[0].startswith(bad)


def test_loop_margins_at_limit_pass():
    assert crossings.judge(dict(LOOP_OK, pm_deg=50.0, gm_db=10.0), crossings.LOOP, -40) == []


@pytest.mark.parametrize("figures,bad", [({"t_start_ns": 501.0, "ramp_ua": 1.4}, "t_start_ns"),
                                         ({"t_start_ns": -3.0, "ramp_ua": 1.4}, "t_start_ns"),
                                         ({"t_start_ns": 100.0, "ramp_ua": 0.0}, "ramp_ua")])
def test_bias_limits(figures, bad):
    problems = crossings.judge(dict(figures, iref_ua=1.4), crossings.BIAS, 27)
    assert len(problems) == 1 and problems[0].startswith(bad)


GUARD_OK = {"hold_low_ok_a": 1.0, "hold_low_ok_b": 1.0, "vdig_on_ok": 1.0, "vin_dn_v": 1.9,
            "vin_up_v": 2.2, "iq_guard_on_na": 20.0}


def test_guard_current_judged_only_at_85c():
    hot = dict(GUARD_OK, iq_guard_on_na=60.0)
    assert crossings.judge(hot, crossings.GUARD, -40) == []
    assert crossings.judge(hot, crossings.GUARD, 85) == ["iq_guard_on_na = 60 > 50"]


@pytest.mark.parametrize("name,value", [("hold_low_ok_a", 0.0), ("hold_low_ok_b", 0.0),
                                        ("vdig_on_ok", 0.0), ("vin_up_v", 2.71)])
def test_guard_row_fails(name, value):
    problems = crossings.judge(dict(GUARD_OK, **{name: value}), crossings.GUARD, -40)
    assert len(problems) == 1 and problems[0].startswith(name)


def row(name, **figures):
    c = next(c for c in crossings.CROSSINGS if c.name == name)
    return crossings.Result(c, crossings.GUARD, figures=figures)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_both_orders(order):
    rows = [row("ss_m40_3v6", vin_up_v=2.31, iq_guard_on_na=90.0),
            row("ff_85_3v6", vin_up_v=2.05, iq_guard_on_na=30.0),
            row("ff_85_2v7", vin_up_v=2.52, iq_guard_on_na=41.0)][::order]
    limits = {lim.figure: lim for lim in crossings.GUARD.limits}
    value, r = crossings.worst(rows, limits["vin_up_v"])  # upper limit: the largest
    assert (value, r.crossing.name) == (2.52, "ff_85_2v7")
    value, r = crossings.worst(rows, limits["iq_guard_on_na"])  # judged at 85 C only
    assert (value, r.crossing.name) == (41.0, "ff_85_2v7")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_smallest(order):
    c = crossings.CROSSINGS
    rows = [crossings.Result(c[0], crossings.LOOP, 1e-4, figures={"pm_deg": 71.0}),
            crossings.Result(c[0], crossings.LOOP, 3e-3, figures={"pm_deg": 48.0}),
            crossings.Result(c[5], crossings.LOOP, 1e-4, figures={})][::order]
    value, r = crossings.worst(rows, crossings.LOOP.limits[0])
    assert value == 48.0 and r.label == f"{c[0].name} 3 mA"


# --- runs of the benches added, with ngspice and the post command stood in for -------------

def post_run(tmp_path, monkeypatch, bench, log_text, post_text="", returncode=0, post_code=0, iload=None):
    """The Result of run_one for bench when ngspice prints log_text and the post command post_text."""
    pdk = tmp_path / "pdk"
    init = pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    init.parent.mkdir(parents=True, exist_ok=True)
    init.write_text("set ngbehavior=hsa\n")
    calls = []

    def fake_run(args, cwd, env, stdout, stderr, stdin):
        calls.append(args)
        if args[0] == "ngspice":
            assert args == ["ngspice", "-b", f"{bench.name}.sp"] and env["PDK"] == "ihp-sg13g2"
            stdout.write(log_text)
            return subprocess.CompletedProcess(args, returncode)
        assert args[1:4] == ["-m", "rutile_wake.post", bench.post]
        assert args[4] == str(Path(cwd) / crossings.BUILD / bench.name / Path(args[4]).parent.name
                              / f"{bench.post}.txt")
        stdout.write(post_text)
        return subprocess.CompletedProcess(args, post_code)

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    r = crossings.run_one(crossings.CROSSINGS[0], str(pdk), "* title\n.include ../ip/ldo.sp\n.end\n", bench, iload)
    assert len(calls) == (2 if bench.post else 1)
    return r


LOOP_POST = "note: phase never reaches -180 deg up to 1e+09 Hz; gm_db is a lower bound\n" \
            "pm_deg = 78.477\ngm_db = 34.687\nf_unity_hz = 1.50863e+06\n"


def test_loop_figures_from_the_post_command(tmp_path, monkeypatch):
    r = post_run(tmp_path, monkeypatch, crossings.LOOP, "Transient op started\n", LOOP_POST, iload=1e-4)
    assert r.ok and r.figures == {"pm_deg": 78.477, "gm_db": 34.687, "f_unity_hz": 1.50863e6}
    assert r.op_fallback and r.notes and r.label.endswith("0.1 mA")


@pytest.mark.parametrize("missing", ["pm_deg", "gm_db", "f_unity_hz"])
def test_loop_figure_missing_fails(tmp_path, monkeypatch, missing):
    text = "".join(line + "\n" for line in LOOP_POST.splitlines() if not line.startswith(missing))
    r = post_run(tmp_path, monkeypatch, crossings.LOOP, "", text, iload=3e-3)
    assert not r.ok and r.problems == [f"{missing} missing from the log"]


def test_post_command_failing_fails(tmp_path, monkeypatch):
    r = post_run(tmp_path, monkeypatch, crossings.STEP, "", "rutile_wake.post step: no file\n", post_code=1)
    assert not r.ok and "exit 1" in r.problems[0] and "undershoot_mv missing from the log" in r.problems


def test_step_over_limit_fails(tmp_path, monkeypatch):
    r = post_run(tmp_path, monkeypatch, crossings.STEP, "", "undershoot_mv = 251\novershoot_mv = 90\n")
    assert r.problems == ["undershoot_mv = 251 > 250"]


def test_stopped_analysis_fails_even_with_good_figures(tmp_path, monkeypatch):
    r = post_run(tmp_path, monkeypatch, crossings.STEP, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n",
                 "undershoot_mv = 70\n")
    assert not r.ok and r.figures == {"undershoot_mv": 70.0}


GUARD_LOG = "".join(f"{k} = {v:g}\n" for k, v in GUARD_OK.items()) + "iq_guard_off_na = 9\nidig_guard_na = 1\n"
BIAS_LOG = "t_start_ns = 98.6\niref_ua = 1.394\nibias_ua = 4.2\nioff_na = 0.1\nramp_ua = 1.394\n"


@pytest.mark.parametrize("bench,text", [("GUARD", GUARD_LOG), ("BIAS", BIAS_LOG)])
def test_block_log_passes(tmp_path, monkeypatch, bench, text):
    assert post_run(tmp_path, monkeypatch, getattr(crossings, bench), text).ok


@pytest.mark.parametrize("bench,text,name", [("GUARD", GUARD_LOG, n) for n in GUARD_OK]
                         + [("BIAS", BIAS_LOG, n) for n in ("t_start_ns", "iref_ua", "ramp_ua")])
def test_block_figure_missing_fails(tmp_path, monkeypatch, bench, text, name):
    text = "".join(line + "\n" for line in text.splitlines() if not line.startswith(name + " "))
    r = post_run(tmp_path, monkeypatch, getattr(crossings, bench), text)
    assert not r.ok and r.problems == [f"{name} missing from the log"]


def test_wrapper_deck_of_the_whole_regulator(tmp_path):
    c = crossings.CROSSINGS[1]
    deck = crossings.wrapper_deck(c, "/pdk", (crossings.ROOT / "benches/loop.sp").read_text(),
                                  tmp_path, crossings.LOOP, 3e-3)
    lines = deck.splitlines()
    assert lines[0].startswith("rutile-wake loop bench")
    assert f".param vdd={c.vin:g} vdig=1.32 vref=1.2 iload=0.003" in lines
    assert ".options method=gear reltol=1e-4" in lines and ".temp -40" in lines
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in lines
    assert f".include {crossings.ROOT / 'ip/ldo.sp'}" in lines
    for cell in crossings.ALL_CELLS:
        assert sum(line.startswith(".include") and line.endswith(cell) for line in lines) == 1
