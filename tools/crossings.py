#!/usr/bin/env python3
"""Crossings run of each block's shortest bench (make crossings).

Runs, unchanged, the short benches of the shifter (benches/shift.sp), the bias cell
(benches/bias.sp), the guard (benches/guard.sp) and the whole regulator (benches/loop.sp at
0.1 and 3 mA, benches/step.sp) once per crossing that the specification's ranges allow beyond
the three project corners: slow and cold (with the slow NMOS against the fast PMOS and the
reverse), fast and hot at low VIN, and passives against transistors. vdig is free in its range
at any process and temperature, so each cold crossing (vdig 1.08 V) is run again at 1.32 V and
each hot one (vdig 1.32 V) again at 1.08 V. Outside CI; run by hand before the corners count as
closed.

For each bench, crossing and load it writes build/crossings/<bench>/<crossing>[_iload<A>]/
<bench>.sp: the bench's title line, the kit .lib lines (absolute paths from $PDK_ROOT), .temp,
.param of what the bench reads (vdd = VIN, vdig, vref = 1.2, iload), .include of the ip/ leaf
cells the bench needs and of the kit's sg13g2_stdcell.spice, `.options method=gear
reltol=1e-4` (the sign-off's [spice] options), then the bench from its second line on (the title
line of an .include'd file would be read as a device), with a relative .include (the whole
regulator's ../ip/ldo.sp) rewritten to its absolute path. Beside it goes the kit's .spiceinit
with `set num_threads=1`. ngspice runs there in batch mode, two at a time, with
PDK=ihp-sg13g2. The figures are read from the log as 'name = value' lines; for loop and step,
from what `python3 -m rutile_wake.post loop|step <run folder>/loop.txt|step.txt` prints.
Each bench gets its own table in docs/crossings.md.

A row passes when ngspice exits 0 and stops no analysis ('timestep too small'), the post
command (if any) exits 0, each figure appears exactly once as a finite number, and each meets
its limit (LIMITS below; a limit with a temperature is judged only at that temperature).
Anything else, a run that cannot start included, is a FAIL row, and the script exits 1 after
writing every table.

    python3 tools/crossings.py [BENCH ...]     (default: every bench)

Python 3.11, standard library only (the post command needs numpy).
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = "build/crossings"
DOC = "docs/crossings.md"
JOBS = 2  # ngspice processes at a time
OPTIONS = "method=gear reltol=1e-4"  # signoff/ldo.toml [spice] options
ALL_CELLS = ("ip/ls.sp", "ip/guard.sp", "ip/bias.sp", "ip/ea.sp", "ip/comp.sp", "ip/pass.sp",
             "ip/boost.sp")

T_MAX_NS = 20.0  # ls delay limit, up and down (architecture, block table)
FIGURES = ("t_up_ns", "t_dn_ns", "hold_ok")  # the shifter's, read by default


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
BASE_CROSSINGS = (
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
VDIG_COLD, VDIG_HOT = 1.32, 1.08  # the other end of vdig's range at the cold and hot crossings


def with_vdig_swapped(base):
    """Each crossing followed by its copy at the other end of vdig's range (1.32 V cold, 1.08 V hot)."""
    out = []
    for c in base:
        out.append(c)
        vdig = VDIG_COLD if c.temp < 27 else VDIG_HOT
        out.append(replace(c, name=f"{c.name}_vd{vdig:g}".replace(".", "v"), vdig=vdig,
                           why=f"{c.why}, vdig {vdig:g} V (free in its range)"))
    return tuple(out)


CROSSINGS = with_vdig_swapped(BASE_CROSSINGS)


@dataclass(frozen=True)
class Limit:
    figure: str
    lo: float | None = None  # figure >= lo
    hi: float | None = None  # figure <= hi
    equal: float | None = None  # figure == equal (flags)
    positive: bool = False  # figure > 0 (a delay)
    temp: float | None = None  # judged only at this temperature (C)

    def text(self):
        parts = []
        if self.equal is not None:
            parts.append(f"= {self.equal:g}")
        if self.positive:
            parts.append("> 0")
        if self.lo is not None:
            parts.append(f">= {self.lo:g}")
        if self.hi is not None:
            parts.append(f"<= {self.hi:g}")
        at = f" (at {self.temp:g} C only)" if self.temp is not None else ""
        return f"{self.figure} {' and '.join(parts)}{at}"


@dataclass(frozen=True)
class Bench:
    name: str  # table, folder and deck name
    deck: str
    what: str
    cells: tuple  # ip/ leaves to .include
    figures: tuple  # (name, format) in table order, each read exactly once
    limits: tuple
    params: tuple  # .param names the bench reads
    loads: tuple = (None,)  # iload (A): a run each
    post: str | None = None  # rutile_wake.post bench; its file is <post>.txt in the run folder


SHIFT = Bench(
    "shift", "benches/shift.sp", "enable level shifter (ls)", ("ip/ls.sp",),
    (("t_up_ns", "{:.2f}"), ("t_dn_ns", "{:.2f}"), ("hold_ok", "{:g}")),
    (Limit("t_up_ns", hi=T_MAX_NS, positive=True), Limit("t_dn_ns", hi=T_MAX_NS, positive=True),
     Limit("hold_ok", equal=1)),
    ("vdd", "vdig"))
BIAS = Bench(
    "bias", "benches/bias.sp", "bias cell alone (beta multiplier)", ("ip/bias.sp",),
    (("t_start_ns", "{:.1f}"), ("iref_ua", "{:.3f}"), ("ramp_ua", "{:.3f}")),
    (Limit("t_start_ns", hi=500, positive=True), Limit("ramp_ua", lo=1.0)),
    ("vdd",))
GUARD = Bench(
    "guard", "benches/guard.sp", "guard alone", ("ip/guard.sp",),
    (("hold_low_ok_a", "{:g}"), ("hold_low_ok_b", "{:g}"), ("vdig_on_ok", "{:g}"),
     ("vin_dn_v", "{:.3f}"), ("vin_up_v", "{:.3f}"), ("iq_guard_on_na", "{:.1f}")),
    (Limit("hold_low_ok_a", equal=1), Limit("hold_low_ok_b", equal=1), Limit("vdig_on_ok", equal=1),
     Limit("vin_up_v", hi=2.7), Limit("iq_guard_on_na", hi=50, temp=85)),
    ("vdd", "vdig"))
LOOP = Bench(
    "loop", "benches/loop.sp", "whole regulator, loop gain (enables held on)", ALL_CELLS,
    (("pm_deg", "{:.1f}"), ("gm_db", "{:.1f}"), ("f_unity_hz", "{:.3g}")),
    (Limit("pm_deg", lo=50), Limit("gm_db", lo=10)),
    ("vdd", "vdig", "vref", "iload"), loads=(1e-4, 3e-3), post="loop")
STEP = Bench(
    "step", "benches/step.sp", "whole regulator, 0.1 to 3 mA load step", ALL_CELLS,
    (("undershoot_mv", "{:.1f}"),),
    (Limit("undershoot_mv", hi=250),),
    ("vdd", "vdig", "vref"), post="step")
BENCHES = (SHIFT, BIAS, GUARD, LOOP, STEP)


@dataclass
class Result:
    crossing: Crossing
    bench: Bench = SHIFT
    iload: float | None = None
    figures: dict = field(default_factory=dict)  # name -> float, only those read cleanly
    problems: list = field(default_factory=list)  # why the row fails
    notes: list = field(default_factory=list)  # 'note: ...' lines of the post command
    op_fallback: bool = False  # the operating point came from ngspice's transient fallback

    @property
    def ok(self):
        return not self.problems

    @property
    def label(self):
        return self.crossing.name + ("" if self.iload is None else f" {self.iload * 1e3:g} mA")


# a plain decimal number as ngspice prints it (nan and inf pass here and are refused below)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf)", re.IGNORECASE)

# lines of an ngspice log that mean an analysis stopped early
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
# the line ngspice writes when gmin and source stepping failed and a transient finds the op
OP_FALLBACK = "Transient op started"


def read_figures(log_text, names=FIGURES):
    """Figures written as 'name = value', each expected exactly once.

    Returns (figures, problems): a figure missing, written more than once, or not a finite
    number is left out of figures and named in problems.
    """
    figures, problems = {}, []
    for name in names:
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


def judged(limit, temp):
    return limit.temp is None or temp is None or temp == limit.temp


def judge(figures, bench=SHIFT, temp=None):
    """Problems with figures read cleanly, against the bench's limits at temperature temp (C)."""
    problems = []
    for lim in bench.limits:
        if lim.figure not in figures or not judged(lim, temp):
            continue
        name, x = lim.figure, figures[lim.figure]
        if lim.equal is not None and x != lim.equal:
            problems.append(f"{name} = {x:g}, not {lim.equal:g}")
        if lim.positive and x <= 0:
            problems.append(f"{name} = {x:.4g} is not a positive delay")
        elif lim.hi is not None and x > lim.hi:
            problems.append(f"{name} = {x:.4g} > {lim.hi:g}")
        if lim.lo is not None and x < lim.lo:
            problems.append(f"{name} = {x:.4g} < {lim.lo:g}")
    return problems


def worst(results, limit):
    """(value, result) of the row nearest to failing limit among those it judges; None if none.

    Largest for an upper limit, smallest for a lower one (and for a flag or a delay's sign).
    """
    rows = [r for r in results if limit.figure in r.figures and judged(limit, r.crossing.temp)]
    if not rows:
        return None
    value = (lambda r: r.figures[limit.figure])
    r = max(rows, key=value) if limit.hi is not None else min(rows, key=value)
    return value(r), r


def include_line(line, bench_dir):
    """A relative .include of the bench rewritten to its absolute path; other lines unchanged."""
    m = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, flags=re.IGNORECASE)
    if not m or Path(m.group(2)).is_absolute():
        return line
    return f"{m.group(1)}{(bench_dir / m.group(2)).resolve()}{m.group(3)}"


def wrapper_deck(c, pdk_root, bench_text, run_dir, bench=SHIFT, iload=None):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    stdcell = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    values = {"vdd": f"{c.vin:g}", "vdig": f"{c.vdig:g}", "vref": "1.2",
              "iload": "" if iload is None else f"{iload:g}"}
    title, _, body = bench_text.partition("\n")
    bench_dir = (ROOT / bench.deck).parent
    body = "\n".join(include_line(line, bench_dir) for line in body.split("\n"))
    load = "" if iload is None else f", iload {iload:g} A"
    return "\n".join((
        title,
        f"* crossing {c.name}: mos_{c.mos}, res/cap {c.passives}, {c.temp:g} C, "
        f"VIN {c.vin:g} V, vdig {c.vdig:g} V{load} (written by tools/crossings.py)",
        f".lib {models}/cornerMOShv.lib mos_{c.mos}",
        f".lib {models}/cornerMOSlv.lib mos_{c.mos}",
        f".lib {models}/cornerRES.lib res_{c.passives}",
        f".lib {models}/cornerCAP.lib cap_{c.passives}",
        f".temp {c.temp:g}",
        ".param " + " ".join(f"{p}={values[p]}" for p in bench.params),
        *(f".include {os.path.relpath(ROOT / cell, run_dir)}" for cell in bench.cells),
        f".include {stdcell}",
        f".options {OPTIONS}",
        f"* {bench.deck} from its second line, unchanged but for absolute .include paths",
        body,
    ))


def run_dir_of(c, bench, iload):
    return ROOT / BUILD / bench.name / (c.name + ("" if iload is None else f"_iload{iload:g}"))


def run_one(c, pdk_root, bench_text, bench=SHIFT, iload=None):
    result = Result(c, bench, iload)
    run_dir = run_dir_of(c, bench, iload)
    names = tuple(name for name, _ in bench.figures)
    try:
        if not pdk_root:
            raise RuntimeError("PDK_ROOT is not set")
        spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        init_text = spiceinit.read_text(encoding="utf-8")
        (run_dir / ".spiceinit").write_text(init_text.rstrip("\n") + "\nset num_threads=1\n", encoding="utf-8")
        deck = f"{bench.name}.sp"
        (run_dir / deck).write_text(wrapper_deck(c, pdk_root, bench_text, run_dir, bench, iload),
                                    encoding="utf-8")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
        with open(run_dir / f"{bench.name}.log", "w", encoding="utf-8") as log:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=env,
                                  stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        log_text = (run_dir / f"{bench.name}.log").read_text(encoding="utf-8", errors="replace")
        if bench.post:
            with open(run_dir / "post.log", "w", encoding="utf-8") as log:
                post = subprocess.run(
                    [sys.executable, "-m", "rutile_wake.post", bench.post, str(run_dir / f"{bench.post}.txt")],
                    cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            post_text = (run_dir / "post.log").read_text(encoding="utf-8", errors="replace")
    except (OSError, RuntimeError) as err:
        result.problems.append(f"did not run: {err}")
        return result
    if proc.returncode != 0:
        result.problems.append(f"ngspice exit {proc.returncode}")
    stops = sorted({m.group(0).lower() for m in ABORTED.finditer(log_text)})
    if stops:
        result.problems.append("ngspice: " + ", ".join(stops))
    result.op_fallback = OP_FALLBACK in log_text
    if bench.post:
        if post.returncode != 0:
            last = post_text.strip().splitlines()[-1:] or ["no output"]
            result.problems.append(f"rutile_wake.post {bench.post} exit {post.returncode}: {last[0]}")
        result.notes = [line.strip() for line in post_text.splitlines() if line.startswith("note:")]
        figures_text = post_text
    else:
        figures_text = log_text
    result.figures, problems = read_figures(figures_text, names)
    result.problems += problems + judge(result.figures, bench, c.temp)
    return result


def cell_text(figures, name, fmt):
    return fmt.format(figures[name]) if name in figures else "-"


def bench_section(bench, results):
    names = [name for name, _ in bench.figures]
    load_col = bench.loads != (None,)
    cells = ", ".join(f"`{cell}`" for cell in bench.cells)
    post = (f" The figures are what `python3 -m rutile_wake.post {bench.post} <run folder>/{bench.post}.txt`"
            " prints." if bench.post else "")
    lines = [
        f"## {bench.name}: {bench.what}",
        "",
        f"`{bench.deck}` with {cells}.{post} Pass: "
        + "; ".join(lim.text() for lim in bench.limits) + ".",
        "",
        "| crossing | process | res/cap | T (C) | VIN (V) | vdig (V) | "
        + ("iload (mA) | " if load_col else "") + " | ".join(names) + " | result |",
        "|" + "---|" * (7 + load_col + len(names)),
    ]
    for r in results:
        c, f = r.crossing, r.figures
        load = f"{r.iload * 1e3:g} | " if load_col else ""
        lines.append(
            f"| {c.name} | mos_{c.mos} | {c.passives} | {c.temp:g} | {c.vin:g} | {c.vdig:g} | {load}"
            + " | ".join(cell_text(f, name, fmt) for name, fmt in bench.figures)
            + f" | {'pass' if r.ok else 'FAIL'} |")
    worst_lines = []
    for lim in bench.limits:
        w = worst(results, lim) if lim.equal is None else None  # flags: the failures say it
        if w is not None:
            fmt = dict(bench.figures)[lim.figure]
            worst_lines.append(f"{lim.figure} {fmt.format(w[0])} ({w[1].label})")
    failed = [r for r in results if not r.ok]
    lines += ["", f"{len(results) - len(failed)} of {len(results)} runs pass."
              + (f" Worst: {'; '.join(worst_lines)}." if worst_lines else "")]
    if failed:
        lines += ["", "Failures:", ""]
        lines += [f"- {r.label}: {'; '.join(r.problems)}." for r in failed]
    fallback = sum(r.op_fallback for r in results)
    if fallback:
        lines += ["", f"In {fallback} of {len(results)} runs ngspice found an operating point only by its"
                  " transient fallback (gmin and source stepping failed); this is not judged."]
    noted = [r for r in results if r.notes]
    if noted:
        lines += ["", "Notes of the post command:", ""]
        lines += [f"- {r.label}: {'; '.join(n.removeprefix('note: ') for n in r.notes)}." for r in noted]
    return lines


def write_doc(results, benches=BENCHES):
    lines = [
        "# Crossings: each block's shortest bench",
        "",
        "Generated by `make crossings` (tools/crossings.py); do not edit by hand.",
        "",
        "Each bench, unchanged, runs once per crossing (and per load where it has one) by ngspice in",
        f"batch mode from a wrapper deck under `{BUILD}/<bench>/<crossing>/` that sets the kit corners",
        "(MOS hv and lv, RES, CAP), `.temp`, the bench's parameters (`vdd` = VIN, `vdig`, `vref` = 1.2,",
        f"`iload`), includes the leaf cells it needs and sets `.options {OPTIONS}`. A row passes when",
        "ngspice exits 0 and stops no analysis, the post command (if any) exits 0, each figure appears",
        "once as a finite number and each meets its limit; a dash is a figure that could not be read.",
        "",
    ]
    summary = []
    for bench in benches:
        rows = [r for r in results if r.bench is bench]
        lines += bench_section(bench, rows) + [""]
        summary.append(f"{bench.name} {sum(r.ok for r in rows)} of {len(rows)}")
    lines += ["## Crossings", "", "Why each crossing is run:", ""]
    lines += [f"- {c.name}: {c.why}." for c in CROSSINGS]
    failed = sum(not r.ok for r in results)
    lines += ["", f"{len(results) - failed} of {len(results)} runs pass ({', '.join(summary)})."]
    doc = ROOT / DOC
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    known = {b.name: b for b in BENCHES}
    if any(a not in known for a in argv):
        print(f"usage: python3 tools/crossings.py [{'|'.join(known)} ...]", file=sys.stderr)
        return 2
    benches = tuple(b for b in BENCHES if not argv or b.name in argv)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not argv:
        shutil.rmtree(ROOT / BUILD, ignore_errors=True)  # no run folder of an older layout stays
    jobs, results = [], {}
    for bench in benches:
        try:
            bench_text = (ROOT / bench.deck).read_text(encoding="utf-8")
        except OSError as err:
            for c in CROSSINGS:
                for iload in bench.loads:
                    results[(bench.name, c.name, iload)] = Result(c, bench, iload, problems=[f"did not run: {err}"])
            continue
        jobs += [(c, bench, iload, bench_text) for c in CROSSINGS for iload in bench.loads]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = pool.map(lambda j: run_one(j[0], pdk_root, j[3], j[1], j[2]), jobs)
        for (c, bench, iload, _), r in zip(jobs, done):
            results[(bench.name, c.name, iload)] = r
    ordered = [results[(b.name, c.name, iload)] for b in benches for c in CROSSINGS for iload in b.loads]
    write_doc(ordered, benches)
    for r in ordered:
        f = r.figures
        shown = " ".join(f"{name}={cell_text(f, name, fmt)}" for name, fmt in r.bench.figures)
        print(f"{r.bench.name:5s} {r.label:28s} {shown} "
              f"{'pass' if r.ok else 'FAIL: ' + '; '.join(r.problems)}")
    failed = sum(not r.ok for r in ordered)
    print(f"{len(ordered) - failed} of {len(ordered)} runs pass; tables in {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
