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
