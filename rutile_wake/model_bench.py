"""The model bench: the regulator model fitted at one corner, then held against the transistors.

    python3 -m rutile_wake.model_bench

The sign-off tool runs it as the command bench `model`, once a corner, from the project's root,
with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the corner's models, temperature and
parameters), SIGNOFF_NETLIST (the cells: the drawn ones extracted), SIGNOFF_VDD and SIGNOFF_TEMP.
In SIGNOFF_DIR it

  1. runs the block decks model/pass.sp, amp.sp, comp.sp, boost.sp and bias.sp on the
     transistors (kit.inc includes the header and the cells; .spiceinit loads the kit's OSDI
     models and build/model/ldo.osdi, one thread);
  2. fits the model's parameters to them (rutile_wake.model_fit) and writes params.inc, the
     `.model ldo_fit ldo (...)` line;
  3. runs model/step.sp, the fitted model through the step bench's load step, and, in tr/,
     benches/step.sp itself on the transistors (its include of the top cell pointed at ip/ldo.sp
     and the corner's kit.inc);
  4. measures both undershoots as the step bench does (rutile_wake.transient.undershoot).

It prints 'note:' lines and then 'name = number' lines: undershoot_err_pct (|model - transistors|
over transistors), both undershoots, the fitted parameters in readable units, and speedup, the
ratio of the two steps' transient analysis times in this run, as ngspice's rusage prints them (a
record, not a limit; the whole runs' wall times, which include reading the kit, are a note). Any failed run,
missing file, unread figure or failed fit exits 1 with the reason on stderr.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from rutile_wake import MeasurementError, model_fit, transient
from rutile_wake.readers import read_table
from rutile_wake.spice import BenchError, ngspice, write_spiceinit

BLOCKS = ("pass", "amp", "comp", "boost", "bias")
OSDI = Path("build/model/ldo.osdi")
STEP_BENCH = Path("benches/step.sp")
TOP = Path("ip/ldo.sp")
T_ENABLE_BIAS = 110e-9          # model/bias.sp: the enable's edge runs from 100 to 120 ns
I_GATE_AC = 1e-3                # model/amp.sp measures the gate's capacitance where the pass carries 1 mA
PULLUP_VSG = 0.1                # model/pass.sp: the pull-up's current at vsg = 0.1 V
OUT_LEVELS = (1.2, 1.5)         # model/pass.sp: the two drain voltages of the vsg sweep
TRIODE_VSG = 1.2                # model/pass.sp: vsg of the drain sweep
_ECHO = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (the sign-off tool sets it for a command bench)")
    return value


def write_setup(run, header, netlist, pdk_root, osdi):
    """kit.inc and .spiceinit in folder run."""
    write_spiceinit(run, pdk_root, osdi)
    (run / "kit.inc").write_text(f".include {header}\n.include {netlist}\n")


def echoed(text, name, where):
    """The number printed as 'name = number' in a log; refuses a missing or garbled one."""
    for line in text.splitlines():
        m = _ECHO.match(line)
        if m and m.group(1) == name:
            try:
                value = float(m.group(2))
            except ValueError:
                raise BenchError(f"{where}: '{line.strip()}' is not a number") from None
            if not np.isfinite(value):
                raise BenchError(f"{where}: {name} is not finite")
            return value
    raise BenchError(f"{where}: no '{name} = ...' line")


def fit_blocks(run, vdd, temp):
    """Run the block decks in folder run and return the model's parameters (SI units)."""
    ut = model_fit.thermal_voltage(temp)
    text, _ = ngspice(run, "pass.sp")
    dc = read_table(run / "pass_dc.txt", "v-sweep", ("real", "real"))
    p = model_fit.pass_device(dc.x, dc.vectors[0], vdd - OUT_LEVELS[0],
                              dc.vectors[1], vdd - OUT_LEVELS[1], ut)
    tri = read_table(run / "pass_tri.txt", "v-sweep", ("real", "real"))
    order = np.argsort(tri.vectors[1])
    p.update(model_fit.triode_edge(tri.vectors[1][order], tri.vectors[0][order], TRIODE_VSG, p, ut))
    p["rpu"] = PULLUP_VSG / echoed(text, "pullup_a", "pass.log")

    i_a = dc.vectors[0]
    if not i_a.min() < I_GATE_AC < i_a.max():
        raise BenchError("pass.sp: the sweep does not reach 1 mA")
    vsg_ac = float(np.interp(I_GATE_AC, i_a, dc.x))
    (run / "block.inc").write_text(f".param vsg_ac={vsg_ac:.6g}\n")

    text, _ = ngspice(run, "amp.sp")
    p["iq"] = echoed(text, "iq_a", "amp.log")
    p["cgate"] = echoed(text, "cgate_f", "amp.log")
    vd = read_table(run / "amp_vd.txt", "v-sweep", ("real",))
    p.update(model_fit.amplifier_transfer(vd.x, vd.vectors[0]))
    ac = read_table(run / "amp_ac.txt", "frequency", ("complex",))
    p.update(model_fit.transconductance_pole(ac.x, ac.vectors[0]))
    vs = read_table(run / "amp_vsg.txt", "v-sweep", ("real",))
    p.update(model_fit.amplifier_output(vs.x, vs.vectors[0], p["islew"]))

    ngspice(run, "comp.sp")
    z = read_table(run / "comp_z.txt", "frequency", ("complex", "complex"))
    p.update(model_fit.series_rc(z.x, z.vectors[0]))
    p["csub"] = model_fit.shunt_capacitance(z.x, z.vectors[1])

    ngspice(run, "boost.sp")
    b = read_table(run / "boost_vsg.txt", "v-sweep", ("real",))
    p.update(model_fit.boost_clamp(b.x, b.vectors[0]))

    ngspice(run, "bias.sp")
    s = read_table(run / "bias_t.txt", "time", ("real",))
    p.update(model_fit.start_time(s.x, s.vectors[0], T_ENABLE_BIAS))
    p["vsg_ac"] = vsg_ac
    return p


MODEL_PARAMETERS = ("gm1", "tau1", "ro1", "vsg_m", "vdm", "islew", "ispec", "vt_p", "n_p", "lambda", "vdx",
                    "cgate", "cc", "rz", "csub", "tau_b", "iq", "iboost", "vsg_pre", "vbs", "rpu")


def model_line(p):
    """The .model line of the fitted model (every fitted parameter; the rest keep ldo.va's)."""
    missing = [k for k in MODEL_PARAMETERS if k not in p]
    if missing:
        raise BenchError(f"fit: no value for {', '.join(missing)}")
    body = " ".join(f"{k}={p[k]:.6g}" for k in MODEL_PARAMETERS)
    return f".model ldo_fit ldo ({body})\n"


def transistor_step_deck(root):
    """benches/step.sp with its include of the top cell pointed at the corner's kit.inc and at
    ip/ldo.sp (the leaves come from the sign-off's netlist in kit.inc)."""
    text = (root / STEP_BENCH).read_text()
    include = ".include ../ip/ldo.sp"
    if text.count(include) != 1:
        raise BenchError(f"{STEP_BENCH}: expected one line '{include}'")
    text = text.replace(include, f".include ../kit.inc\n.include {(root / TOP).resolve()}")
    lines = text.splitlines()
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(tran) != 1:
        raise BenchError(f"{STEP_BENCH}: expected one 'tran' line")
    lines.insert(tran[0] + 1, "rusage trantime")
    return "\n".join(lines) + "\n"


def transient_time(text, where):
    """The seconds of 'Transient analysis time = X' that rusage trantime prints."""
    found = re.findall(r"^Transient analysis time\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one 'Transient analysis time' line, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise BenchError(f"{where}: 'Transient analysis time = {found[0]}' is not a number") from None
    if not seconds > 0:
        raise BenchError(f"{where}: transient analysis time {seconds} s")
    return seconds


def undershoot_mv(path):
    table = read_table(path, "time", ("real", "real"))
    figures, _ = transient.undershoot(table.x, *table.vectors)
    return figures["undershoot_mv"]


def run(root, run_dir, header, netlist, pdk_root, vdd, temp):
    """The whole bench in run_dir; returns (figures, notes)."""
    osdi = root / OSDI
    if not osdi.is_file():
        raise BenchError(f"{OSDI} is missing: build it with make (OpenVAF)")
    write_setup(run_dir, header, netlist, pdk_root, osdi)
    for name in BLOCKS + ("step",):
        (run_dir / f"{name}.sp").write_text((root / "model" / f"{name}.sp").read_text())
    p = fit_blocks(run_dir, vdd, temp)
    (run_dir / "params.inc").write_text(model_line(p))

    text, wall_model = ngspice(run_dir, "step.sp")
    t_model = transient_time(text, "step.log")
    us_model = undershoot_mv(run_dir / "step.txt")
    tr = run_dir / "tr"
    tr.mkdir(exist_ok=True)
    (tr / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
    (tr / "step.sp").write_text(transistor_step_deck(root))
    text, wall_tr = ngspice(tr, "step.sp")
    t_tr = transient_time(text, "tr/step.log")
    us_tr = undershoot_mv(tr / "step.txt")
    if us_tr <= 0:
        raise BenchError(f"transistor step: undershoot {us_tr:.3g} mV, nothing to compare with")

    ut = model_fit.thermal_voltage(temp)
    gm = [model_fit.pass_gm(i, vdd - 1.2, p["ispec"], p["vt_p"], p["n_p"], p["lambda"], ut)
          for i in (1e-4, 3e-3)]
    figures = {
        "undershoot_err_pct": 100.0 * abs(us_model - us_tr) / us_tr,
        "undershoot_model_mv": us_model,
        "undershoot_transistors_mv": us_tr,
        "speedup": t_tr / t_model,
        "gm1_us": 1e6 * p["gm1"],
        "ro1_mohm": 1e-6 * p["ro1"],
        "vsg_m_v": p["vsg_m"],
        "vdm_v": p["vdm"],
        "islew_ua": 1e6 * p["islew"],
        "tau1_ns": 1e9 * p["tau1"],
        "gm_pass_100u_ms": 1e3 * gm[0],
        "gm_pass_3m_ms": 1e3 * gm[1],
        "vt_p_v": p["vt_p"],
        "n_p": p["n_p"],
        "lambda_per_v": p["lambda"],
        "cgate_pf": 1e12 * p["cgate"],
        "cc_pf": 1e12 * p["cc"],
        "rz_kohm": 1e-3 * p["rz"],
        "csub_pf": 1e12 * p["csub"],
        "cgate_cc": p["cgate"] / p["cc"],
        "iq_ua": 1e6 * p["iq"],
        "tau_b_ns": 1e9 * p["tau_b"],
        "iboost_ua": 1e6 * p["iboost"],
        "vsg_pre_v": p["vsg_pre"],
    }
    notes = [f"note: pass device fit, rms {p['rms_log']:.3g} in log current (50 uA .. 4 mA)",
             f"note: gate capacitance taken at vsg {p['vsg_ac']:.3f} V (the pass device at 1 mA)",
             f"note: the same step's transient analysis: model {t_model:.3g} s, transistors "
             f"{t_tr:.3g} s; whole ngspice runs (with reading the kit): {wall_model:.3g} s and "
             f"{wall_tr:.3g} s",
             "note: not fitted (ldo.va's values): ioff, vok_up, vok_dn, vok_fast, vok_w, tau_ok, tau_ls, vdig_on, rok, vlog"]
    return figures, notes


def main():
    try:
        root = Path.cwd()
        figures, notes = run(root, Path(_env("SIGNOFF_DIR")), _env("SIGNOFF_HEADER"),
                             _env("SIGNOFF_NETLIST"), _env("PDK_ROOT"),
                             float(_env("SIGNOFF_VDD")), float(_env("SIGNOFF_TEMP")))
    except (BenchError, MeasurementError, OSError, ValueError) as err:
        print(f"rutile_wake.model_bench: {err}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
