#!/usr/bin/env python3
"""Crossings run of the enable level shifter (make crossings).

Runs benches/shift.sp, unchanged, once per crossing that the specification's ranges allow
beyond the three project corners: slow NMOS cold at high VIN with low vdig (the shifter's
worst case, with the fast-PMOS crossing), fast and hot at low VIN, and passives against
transistors. Outside CI; run by hand before the corners count as closed.

For each crossing it writes build/crossings/<name>/shift.sp: the bench's title line, the kit
.lib lines (absolute paths from $PDK_ROOT), .temp, .param vdd/vdig/vref, .include of ip/ls.sp
and of the kit's sg13g2_stdcell.spice, then the bench from its second line on (the title line
of an .include'd file would be read as a device). Beside it goes the kit's .spiceinit with
`set num_threads=1`. ngspice runs there in batch mode, two at a time, with PDK=ihp-sg13g2.
t_up_ns, t_dn_ns and hold_ok are read from the log; the table goes to docs/crossings.md.

A row passes when ngspice exits 0, each figure appears exactly once as a finite number,
0 < t_up_ns, t_dn_ns <= 20 and hold_ok = 1. Anything else, a run that cannot start included,
is a FAIL row, and the script exits 1 after writing the table.

Python 3.11, standard library only.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "benches/shift.sp"
CELL = "ip/ls.sp"
BUILD = "build/crossings"
DOC = "docs/crossings.md"

T_MAX_NS = 20.0  # ls delay limit, up and down (architecture, block table)
FIGURES = ("t_up_ns", "t_dn_ns", "hold_ok")
JOBS = 2  # ngspice processes at a time


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str  # mos_<mos> in cornerMOShv.lib and cornerMOSlv.lib
    passives: str  # res_<passives>, cap_<passives>
    temp: float  # C
    vin: float  # V
    vdig: float  # V
    why: str


# The -40 C rows carry the slow corner's passives (wcs), the 85 C rows the fast corner's (bcs),
# as ss_cold and ff_hot do; the last two swap them against the transistors.
CROSSINGS = (
    Crossing("ss_m40_3v6", "ss", "wcs", -40, 3.6, 1.08, "worst case: slow NMOS, 1.08 V gate vs 3.6 V latch"),
    Crossing("sf_m40_3v6", "sf", "wcs", -40, 3.6, 1.08, "slow NMOS against fast PMOS"),
    Crossing("fs_m40_3v6", "fs", "wcs", -40, 3.6, 1.08, "fast NMOS, slow PMOS"),
    Crossing("ss_m40_2v7", "ss", "wcs", -40, 2.7, 1.08, "slow and cold at low VIN"),
    Crossing("ff_85_3v6", "ff", "bcs", 85, 3.6, 1.32, "fast and hot at high VIN"),
    Crossing("sf_85_2v7", "sf", "bcs", 85, 2.7, 1.32, "hot, low VIN, slow NMOS"),
    Crossing("fs_85_2v7", "fs", "bcs", 85, 2.7, 1.32, "hot, low VIN, slow PMOS"),
    Crossing("ff_85_2v7", "ff", "bcs", 85, 2.7, 1.32, "fast and hot at low VIN"),
    Crossing("ff_wcs_85_2v7", "ff", "wcs", 85, 2.7, 1.32, "passives against transistors"),
    Crossing("ss_bcs_m40_3v6", "ss", "bcs", -40, 3.6, 1.08, "passives against transistors"),
)


@dataclass
class Result:
    crossing: Crossing
    figures: dict = field(default_factory=dict)  # name -> float, only those read cleanly
    problems: list = field(default_factory=list)  # why the row fails

    @property
    def ok(self):
        return not self.problems


# a plain decimal number as ngspice prints it (nan and inf pass here and are refused below)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf)", re.IGNORECASE)


def read_figures(log_text):
    """Figures echoed by the bench as 'name = value', each expected exactly once.

    Returns (figures, problems): a figure missing, written more than once, or not a finite
    number is left out of figures and named in problems.
    """
    figures, problems = {}, []
    for name in FIGURES:
        hits = re.findall(rf"^\s*{name}\s*=\s*(\S*)\s*$", log_text, flags=re.MULTILINE)
        if not hits:
            problems.append(f"{name} missing from the log")
            continue
        if len(hits) > 1:
            problems.append(f"{name} written {len(hits)} times")
            continue
        if not NUMBER.fullmatch(hits[0]):
            problems.append(f"{name} = '{hits[0]}' is not a number")
            continue
        value = float(hits[0])
        if not math.isfinite(value):
            problems.append(f"{name} = {hits[0]} is not finite")
            continue
        figures[name] = value
    return figures, problems


def judge(figures):
    """Problems with figures read cleanly: delays in (0, T_MAX_NS], hold_ok exactly 1."""
    problems = []
    for name in ("t_up_ns", "t_dn_ns"):
        if name in figures:
            t = figures[name]
            if t <= 0:
                problems.append(f"{name} = {t:.3g} is not a positive delay")
            elif t > T_MAX_NS:
                problems.append(f"{name} = {t:.3g} > {T_MAX_NS:g}")
    if "hold_ok" in figures and figures["hold_ok"] != 1:
        problems.append(f"hold_ok = {figures['hold_ok']:g}, not 1")
    return problems


def wrapper_deck(c, pdk_root, bench_text, run_dir):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    stdcell = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cell = os.path.relpath(ROOT / CELL, run_dir)
    title, _, body = bench_text.partition("\n")
    return "\n".join((
        title,
        f"* crossing {c.name}: mos_{c.mos}, res/cap {c.passives}, {c.temp:g} C, "
        f"VIN {c.vin:g} V, vdig {c.vdig:g} V (written by tools/crossings.py)",
        f".lib {models}/cornerMOShv.lib mos_{c.mos}",
        f".lib {models}/cornerMOSlv.lib mos_{c.mos}",
        f".lib {models}/cornerRES.lib res_{c.passives}",
        f".lib {models}/cornerCAP.lib cap_{c.passives}",
        f".temp {c.temp:g}",
        f".param vdd={c.vin:g} vdig={c.vdig:g} vref=1.2",
        f".include {cell}",
        f".include {stdcell}",
        f"* {BENCH} from its second line, unchanged",
        body,
    ))


def run_one(c, pdk_root, bench_text):
    result = Result(c)
    run_dir = ROOT / BUILD / c.name
    try:
        if not pdk_root:
            raise RuntimeError("PDK_ROOT is not set")
        spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        init_text = spiceinit.read_text(encoding="utf-8")
        (run_dir / ".spiceinit").write_text(init_text.rstrip("\n") + "\nset num_threads=1\n", encoding="utf-8")
        (run_dir / "shift.sp").write_text(wrapper_deck(c, pdk_root, bench_text, run_dir), encoding="utf-8")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
        with open(run_dir / "shift.log", "w", encoding="utf-8") as log:
            proc = subprocess.run(["ngspice", "-b", "shift.sp"], cwd=run_dir, env=env,
                                  stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        log_text = (run_dir / "shift.log").read_text(encoding="utf-8", errors="replace")
    except (OSError, RuntimeError) as err:
        result.problems.append(f"did not run: {err}")
        return result
    if proc.returncode != 0:
        result.problems.append(f"ngspice exit {proc.returncode}")
    result.figures, problems = read_figures(log_text)
    result.problems += problems + judge(result.figures)
    return result


def cell_text(figures, name, fmt):
    return fmt.format(figures[name]) if name in figures else "-"


def write_doc(results):
    lines = [
        "# Crossings: enable level shifter (ls)",
        "",
        "Generated by `make crossings` (tools/crossings.py); do not edit by hand.",
        "",
        f"`{BENCH}`, unchanged, with `{CELL}`, run once per crossing by ngspice in batch mode from a",
        f"wrapper deck under `{BUILD}/<crossing>/` that sets the kit corners (MOS hv and lv, RES, CAP),",
        "`.temp` and `vdd` (VIN), `vdig`, `vref = 1.2`. Pass: ngspice exits 0, each figure appears once",
        f"in the log as a finite number, 0 < t_up_ns, t_dn_ns <= {T_MAX_NS:g} and hold_ok = 1.",
        "",
        "| crossing | process | res/cap | T (C) | VIN (V) | vdig (V) | t_up_ns | t_dn_ns | hold_ok | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        c, f = r.crossing, r.figures
        lines.append(
            f"| {c.name} | mos_{c.mos} | {c.passives} | {c.temp:g} | {c.vin:g} | {c.vdig:g} | "
            f"{cell_text(f, 't_up_ns', '{:.2f}')} | {cell_text(f, 't_dn_ns', '{:.2f}')} | "
            f"{cell_text(f, 'hold_ok', '{:g}')} | {'pass' if r.ok else 'FAIL'} |"
        )
    lines += ["", "Why each crossing is run:", ""]
    lines += [f"- {r.crossing.name}: {r.crossing.why}." for r in results]
    failed = [r for r in results if not r.ok]
    lines += ["", f"{len(results) - len(failed)} of {len(results)} crossings pass."]
    if failed:
        lines += ["", "Failures:", ""]
        lines += [f"- {r.crossing.name}: {'; '.join(r.problems)}." for r in failed]
    doc = ROOT / DOC
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    try:
        bench_text = (ROOT / BENCH).read_text(encoding="utf-8")
    except OSError as err:
        bench_text = None
        bench_error = str(err)
    if bench_text is None:
        results = [Result(c, problems=[f"did not run: {bench_error}"]) for c in CROSSINGS]
    else:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(lambda c: run_one(c, pdk_root, bench_text), CROSSINGS))
    write_doc(results)
    for r in results:
        f = r.figures
        print(f"{r.crossing.name:16s} t_up_ns={cell_text(f, 't_up_ns', '{:.2f}'):>7s} "
              f"t_dn_ns={cell_text(f, 't_dn_ns', '{:.2f}'):>7s} hold_ok={cell_text(f, 'hold_ok', '{:g}')} "
              f"{'pass' if r.ok else 'FAIL: ' + '; '.join(r.problems)}")
    failed = sum(not r.ok for r in results)
    print(f"{len(results) - failed} of {len(results)} crossings pass; table in {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
