"""The command that the sign-off tool runs after a bench: figures on stdout, refusal by exit code."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def ngspice_text(names, rows, digits=8):
    """Text laid out as ngspice 45's wrdata writes it with wr_singlescale and wr_vecnames."""
    head = "".join(f" {n:<{digits + 7}}" for n in names)
    return "\n".join([head] + ["".join(f"{v: .{digits}e} " for v in r) for r in rows]) + "\n"


def post(*args, signoff_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "rutile_wake.post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {m[1]: float(m[2]) for m in map(FIGURE.match, stdout.splitlines()) if m}


def loop_text(fp, a0=1000.0):
    f = np.logspace(1, 9, 161)
    t = a0 / np.prod([1 + 1j * f / p for p in fp], axis=0)
    return ngspice_text(["frequency", "tl", "tl"], np.column_stack((f, t.real, t.imag)))


def test_loop_good_file(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(loop_text((1e3, 2e6, 20e6)))
    run = post("loop", str(path))
    assert run.returncode == 0, run.stderr
    assert [FIGURE.match(line)[1] for line in run.stdout.splitlines()] == ["pm_deg", "gm_db", "f_unity_hz"]
    got = figures(run.stdout)
    # closed form for A0 = 1000 and poles at 1 kHz, 2 MHz, 20 MHz (see test_loop)
    assert got["pm_deg"] == pytest.approx(63.009, abs=0.5)
    assert got["gm_db"] == pytest.approx(26.853, abs=0.2)
    assert got["f_unity_hz"] == pytest.approx(909377, rel=0.01)


def test_default_file_is_in_signoff_dir(tmp_path):
    (tmp_path / "loop.txt").write_text(loop_text((1e3, 2e6, 20e6)))
    run = post("loop", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert set(figures(run.stdout)) == {"pm_deg", "gm_db", "f_unity_hz"}


def test_two_pole_loop_prints_note_and_bound(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(loop_text((1e3, 3e6)))
    run = post("loop", str(path))
    assert run.returncode == 0, run.stderr
    assert "note: phase never reaches -180 deg up to 1e+09 Hz; gm_db is a lower bound" in run.stdout
    assert figures(run.stdout)["gm_db"] > 0


@pytest.mark.parametrize("garble, reason", [("cut", "a cut or extra column"),
                                             ("nan", "not a finite number"), ("empty", "empty file")])
def test_loop_garbled_file_fails(tmp_path, garble, reason):
    lines = loop_text((1e3, 2e6, 20e6)).splitlines()
    if garble == "cut":
        lines[40] = lines[40].rsplit(None, 1)[0]  # the imaginary part of row 40 is cut off
    elif garble == "nan":
        lines[40] = " ".join(lines[40].split()[:2] + ["nan"])
    else:
        lines = []
    path = tmp_path / "loop.txt"
    path.write_text("".join(line + "\n" for line in lines))
    run = post("loop", str(path))
    assert run.returncode == 1
    assert run.stderr.startswith("rutile_wake.post loop:") and reason in run.stderr
    assert figures(run.stdout) == {}


def test_missing_file_fails(tmp_path):
    run = post("step", signoff_dir=tmp_path)
    assert run.returncode == 1 and "no such file" in run.stderr


def test_step_and_wake_files(tmp_path):
    t = np.linspace(0, 10e-6, 2001)
    i = np.interp(t, [2e-6, 3e-6], [0, 2.9e-3])
    x = np.clip(t - 2.05e-6, 0, None) / 0.3e-6
    v = 1.2 - 0.1 * x * np.exp(1 - x)
    (tmp_path / "step.txt").write_text(ngspice_text(["time", "v(out)", "i_step"],
                                                    np.column_stack((t, v, i)), digits=15))
    en = np.interp(t, [1e-6, 1.001e-6], [0, 1.2])
    vout = 1.2 * (1 - np.exp(-np.clip(t - 1.0005e-6, 0, None) / 0.4e-6))
    ready = np.interp(t, [4e-6, 4.001e-6], [0, 1.2])
    (tmp_path / "wake.txt").write_text(ngspice_text(["time", "v(en)", "v(out)", "v(ready)"],
                                                    np.column_stack((t, en, vout, ready)), digits=15))
    step = post("step", signoff_dir=tmp_path)
    assert step.returncode == 0, step.stderr
    assert figures(step.stdout)["undershoot_mv"] == pytest.approx(100, abs=0.1)
    wake = post("wake", signoff_dir=tmp_path)
    assert wake.returncode == 0, wake.stderr
    got = figures(wake.stdout)
    assert list(got) == ["t_settle_us", "vout_max_v", "t_ready_us", "ready_late_us"]
    assert got["t_settle_us"] == pytest.approx(0.4 * np.log(50), abs=0.01)
    assert got["t_ready_us"] == pytest.approx(3.0, abs=0.01)


def test_step_file_in_place_of_wake_fails(tmp_path):
    t = np.linspace(0, 10e-6, 101)
    path = tmp_path / "wake.txt"
    path.write_text(ngspice_text(["time", "v(out)", "i_step"], np.column_stack((t, t, t))))
    run = post("wake", str(path))
    assert run.returncode == 1 and "expected" in run.stderr


@pytest.mark.parametrize("args", [(), ("bode",), ("loop", "a", "b")])
def test_wrong_command_line(args):
    run = post(*args, signoff_dir="/nonexistent")
    assert run.returncode == 2 and "usage" in run.stderr


def test_no_signoff_dir_and_no_file():
    run = post("loop")
    assert run.returncode == 2 and "SIGNOFF_DIR" in run.stderr
