"""Write docs/datasheet.md and its plots from a whole run of the sign-off.

    python -m tools.datasheet [RUN]        (make datasheet; RUN defaults to build/signoff/ldo)

RUN is the folder that `signoff run signoff/ldo.toml` left: report.json, spec/table.md,
spec/values.csv and one folder a run under spec/BENCH/CORNER[_key_value...][_sample_N]/.
Nothing is simulated here. The row table takes each row's words, limit and status from
table.md as the sign-off wrote them, its figures from values.csv (min and max over every
corner and condition, typ at tt), and the pending reasons from signoff/pending. The plots read
the files the benches wrote in their run folders:

    docs/ds_loop.png   loop gain T(f), 0.1 and 3 mA, each corner      loop/*/loop.txt
    docs/ds_wake.png   enable to regulation, 3 and 0.1 mA               wake/*/wake.txt, gate.txt
    docs/ds_step.png   0.1 to 3 mA load step, each corner               step/*/step.txt
    docs/ds_psrr.png   PSRR against frequency, 0.1 and 3 mA             psrr/*/psrr.txt
    docs/ds_vout.png   out of every mismatch sample, each condition     vout/*_sample_*/run.log
    docs/ds_model.png  the model against the transistors, load step     model/*/step.txt, tr/step.txt

A missing run folder, file, column or figure stops the script with exit 1 and a message:
no plot or row is silently left out.
"""

import csv
import datetime
import fnmatch
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rutile_wake import MeasurementError
from rutile_wake import transient
from rutile_wake.readers import read_table

CONFIG = Path("signoff/ldo.toml")
PENDING = Path("signoff/pending")
TEMPLATE = Path("tools/datasheet_template.md")
DOCS = Path("docs")
OUT = DOCS / "datasheet.md"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = (("0.0001", "0.1 mA"), ("0.003", "3 mA"))
CSV_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class DatasheetError(Exception):
    """A run, file, column or figure that the datasheet needs and cannot have."""


# --- The configuration, the run's tables and the pending list -------------------------

def load_config(path=CONFIG):
    """The configuration with its included file: (rows in order, corner names, drawn cells, cells)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    top = tomllib.loads(path.read_text(encoding="utf-8"))
    parts = [top]
    if "include" in top:
        parts.insert(0, tomllib.loads(Path(top["include"]).read_text(encoding="utf-8")))
    rows = [r for p in parts for r in p.get("spec", [])]
    corners = [c["name"] for p in parts for c in p.get("corner", [])]
    # a cell is drawn where its [[cell]] entry, or the [library] default it takes, has a layout
    lib_cells = [c for p in parts for c in p.get("library", {}).get("cells", [])]
    lib_drawn = any("layout" in p.get("library", {}) for p in parts)
    extra = [c for p in parts for c in p.get("cell", [])]
    cells = lib_cells + [c["name"] for c in extra if c["name"] not in lib_cells]
    with_layout = {c["name"] for c in extra if "layout" in c}
    drawn = [c for c in cells if c in with_layout or (lib_drawn and c in lib_cells)]
    return rows, corners, drawn, cells


def split_where(where, corners):
    """A values.csv place as (corner, condition, statistic).

    'ss_cold iload=0.0001 vdd=3.6, 3sigma of 30 samples' -> ('ss_cold', 'iload=0.0001 vdd=3.6',
    '3sigma of 30 samples'); 'tt sample 4' -> ('tt', '', 'sample'); 'tt' -> ('tt', '', '').
    """
    head, _, stat = where.partition(",")
    corner, _, rest = head.strip().partition(" ")
    if corner not in corners:
        raise DatasheetError(f"values.csv: '{where}' names no corner of the configuration")
    if re.search(r"\bsample \d+\b", rest):
        rest, stat = re.sub(r"\s*sample \d+\s*", " ", rest), "sample"
    return corner, rest.strip(), stat.strip()


def read_values(path, corners):
    """values.csv grouped by row: {row: [(corner, condition, value, unit, statistic)]}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing (run `signoff run signoff/ldo.toml` first)")
    with path.open(newline="", encoding="utf-8") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != CSV_COLUMNS:
            raise DatasheetError(f"{path}: columns {header}, expected {CSV_COLUMNS}")
        groups = {}
        for lineno, fields in enumerate(reader, start=2):
            if len(fields) != len(CSV_COLUMNS):
                raise DatasheetError(f"{path}: line {lineno}: {len(fields)} fields, expected 5")
            row, where, value, unit, _ = fields
            try:
                number = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: line {lineno}: '{value}' is not a number") from None
            if not np.isfinite(number):
                raise DatasheetError(f"{path}: line {lineno}: '{value}' is not finite")
            corner, cond, stat = split_where(where, corners)
            groups.setdefault(row, []).append((corner, cond, number, unit, stat))
    if not groups:
        raise DatasheetError(f"{path}: header only, no values")
    return groups


def read_status(path):
    """table.md as {row words: {column: text}}, the sign-off's own words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [ln for ln in path.read_text(encoding="utf-8").splitlines() if ln.startswith("|")]
    cells = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in lines]
    if len(cells) < 3 or cells[0] != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: header {cells[0] if cells else None}, expected {TABLE_COLUMNS}")
    table = {}
    for lineno, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: table line {lineno}: {len(row)} columns, expected 8")
        table[row[0]] = dict(zip(TABLE_COLUMNS, row))
    return table


def read_pending(path=PENDING):
    """signoff/pending as [(key, reason)]."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    entries = []
    for line in path.read_text(encoding="utf-8").splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries.append((key, reason.strip()))
    return entries


def pending_for(row, entries, name="ldo"):
    """The reason of the pending entry on ldo:spec:ROW (or ROW/..., * allowed), else None."""
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) >= 3 and fnmatch.fnmatch(name, parts[0]) and parts[1] == "spec":
            item = ":".join(parts[2:])
            if fnmatch.fnmatch(row, item) or fnmatch.fnmatch(row, item.split("/")[0]):
                return reason
    return None


def first_words(reason, count=6):
    """A reason's first clause, at most count words."""
    clause = re.split(r"[:;,(]", reason, maxsplit=1)[0]
    return " ".join(clause.split()[:count])


# --- The row table ----------------------------------------------------------------------

def fmt(x):
    return f"{x:.4g}"


CONDITION_WORDS = {"iload": lambda v: f"{float(v) * 1e3:g} mA", "rload": lambda v: f"{float(v):g} Ohm",
                   "vdd": lambda v: f"VIN {float(v):g} V",
                   "tr": lambda v: f"VIN ramp {float(v) * 1e6:g} us",
                   "den": lambda v: f"en {float(v) * 1e6:g} us after VIN 2.7 V",
                   "toff": lambda v: f"{float(v) * 1e6:g} us off"}


def words(cond):
    """'iload=0.0001 vdd=2.7' -> '0.1 mA, VIN 2.7 V'."""
    out = []
    for item in cond.split():
        key, _, value = item.partition("=")
        out.append(CONDITION_WORDS[key](value) if key in CONDITION_WORDS else item)
    return ", ".join(out)


def summary(values, corners):
    """min, typ and max of one row's values, and where it ran.

    values: [(corner, condition, value, unit, statistic)]. min and max are over every corner and
    condition; typ is the tt value, each tt condition named where there are two or three, and
    the range at tt where there are more values (mismatch samples, mean -+ 3 sigma).
    """
    numbers = [v[2] for v in values]
    tt = [(cond, v, stat) for c, cond, v, _, stat in values if c == "tt"]
    conds = list(dict.fromkeys(cond for cond, _, _ in tt))
    stats = {stat for _, _, _, _, stat in values}
    if not tt:
        typ = "(not run at tt)"
    elif len(tt) == 1:
        typ = fmt(tt[0][1])
    elif len(tt) == len(conds) <= 3:
        typ = "; ".join(f"{fmt(v)} ({words(cond)})" for cond, v, _ in tt)
    else:
        what = (f"{len(tt)} samples" if stats == {"sample"} else
                f"mean -+ 3 sigma at {len(conds)} conditions" if any("3sigma" in s for s in stats)
                else f"{len(tt)} values")
        typ = f"{fmt(min(v for _, v, _ in tt))} to {fmt(max(v for _, v, _ in tt))} ({what})"
    ran = [c for c in corners if any(v[0] == c for v in values)]
    all_conds = list(dict.fromkeys(v[1] for v in values if v[1]))
    where = ", ".join(ran) + "".join("; " + words(c) for c in all_conds)
    samples = sorted({s for s in stats if s})
    if samples == ["sample"]:
        where += f"; {sum(1 for v in values if v[0] == ran[0])} samples a corner"
    elif samples:
        where += "; " + ", ".join(samples)
    return fmt(min(numbers)), typ, fmt(max(numbers)), where


def bench_cells(run, bench, cells):
    """The library cells that a bench's runs simulate: the .subckt lines of its cells.spice."""
    found = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not found:
        raise DatasheetError(f"{run}/spec/{bench}: no run folder with cells.spice")
    names = re.findall(r"^\.subckt\s+(\S+)", found[0].read_text(encoding="utf-8"), re.M | re.I)
    return [c for c in cells if c in names]


def source(row, run, drawn, cells):
    """Where a row's figure comes from, by its bench."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return ("model against transistors" if row["figure"] == "model.undershoot_err_pct"
                else "the model's fit")
    named = {"seq_tb": "logic: Verilator and Icarus", "seq_flow": "OpenROAD flow",
             "rules": "drawn layout"}
    if bench in named:
        return named[bench]
    used = bench_cells(run, bench, cells)
    parts = [f"{', '.join(c for c in drawn if c in used)} extracted",
             f"{', '.join(c for c in used if c not in drawn)} schematic"]
    return "transistors: " + "; ".join(p for p in parts if not p.startswith(" "))


def row_table(rows, values, status, pending, corners, run, drawn, cells):
    """The datasheet's row table: one line a row of the configuration, in its order."""
    lines = ["| row | limit | min | typ (tt) | max | unit | runs at | status | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        text = row.get("about", row["name"])
        if text not in status:
            raise DatasheetError(f"table.md has no line for row {row['name']} ('{text[:40]}...')")
        st = status[text]["Status"]
        reason = pending_for(row["name"], pending)
        if reason:
            st += f"; pending: {first_words(reason)}"
        if row["name"] in values:
            lo, typ, hi, where = summary(values[row["name"]], corners)
            unit = values[row["name"]][0][3]
        else:
            lo = typ = hi = where = ""
            unit = row.get("unit", "")
        name = ("stretch: " if row.get("stretch") else "") + f"`{row['name']}`"
        lines.append(f"| {name}: {text} | {status[text]['Limit']} | {lo} | {typ} | {hi} | {unit} "
                     f"| {where} | {st} | {source(row, run, drawn, cells)} |")
    return "\n".join(lines)


def not_met(rows, status, pending):
    """The rows whose status is not 'met...', then every entry of signoff/pending."""
    lines = []
    for row in rows:
        line = status[row.get("about", row["name"])]
        if not line["Status"].startswith("met"):
            worst = f"worst {line['Worst']} {line['Unit']} at {line['Where']}" if line["Worst"] else "no figure"
            lines.append(f"- `{row['name']}` ({line['Limit']}): {line['Status']}, {worst}.")
    if not lines:
        lines.append("Every row is met in this run.")
    lines.append("")
    if pending:
        lines.append("Open items, as signoff/pending lists them:")
        lines.append("")
        lines += [f"- `{key}`: {reason}" for key, reason in pending]
    else:
        lines.append("signoff/pending is empty: no open item.")
    return "\n".join(lines)


# --- The run that made it ------------------------------------------------------------------

def git(*args):
    done = subprocess.run(["git", *args], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def run_name(run):
    """'the signoff run of DATE at commit HASH[, with local changes][ (the runs of B made after it...)]'.

    The date is report.json's time; local changes means that a file the run read (report.json's
    inputs, those that git tracks) differs from the commit's copy; a bench whose run.log is newer
    than report.json was run again into the folder afterwards, and is named.
    """
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing: {run} is not the folder of a whole sign-off run")
    data = json.loads(report.read_text(encoding="utf-8"))
    if "inputs" not in data or "verdict" not in data:
        raise DatasheetError(f"{report}: no inputs or verdict")
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    head = git("rev-parse", "--short", "HEAD").strip()
    tracked = set(git("ls-files").splitlines())
    changed = []
    for name, digest in data["inputs"].items():
        path = os.path.normpath(name)
        if path in tracked:
            blob = subprocess.run(["git", "show", f"HEAD:{path}"], capture_output=True).stdout
            if hashlib.sha256(blob).hexdigest() != digest:
                changed.append(path)
    text = f"the signoff run of {when:%Y-%m-%d %H:%M} UTC at commit {head}"
    if changed:
        text += ", with local changes"
    later = sorted({f.parent.parent.name for f in (Path(run) / "spec").glob("*/*/run.log")
                    if f.stat().st_mtime > report.stat().st_mtime})
    if later:
        text += f" (the runs of {', '.join(later)} made after it, by signoff sim)"
    return text, data["verdict"], changed


# --- Plots, one function each ------------------------------------------------------------

def columns(path, scale, names, kinds=None):
    """One table's scale and its named vectors (real unless kinds says), checked by rutile_wake.readers."""
    try:
        t = read_table(path, scale, kinds or ("real",) * len(names))
    except MeasurementError as err:
        raise DatasheetError(f"{err} (this plot needs {scale} and {', '.join(names)})") from None
    if tuple(t.names) != tuple(names):
        raise DatasheetError(f"{path}: vectors {list(t.names)}, expected {list(names)}")
    return t.x, dict(zip(t.names, t.vectors))


def figures_of(path):
    """The 'name = number' lines of a command's log or a deck's run.log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                found.setdefault(m.group(1), []).append(float(m.group(2)))
            except ValueError:
                raise DatasheetError(f"{path}: '{line}' is not a figure") from None
    return found


def one_figure(path, name):
    found = figures_of(path).get(name, [])
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    return found[0]


def folder(run, bench, name):
    path = Path(run) / "spec" / bench / name
    if not path.is_dir():
        raise DatasheetError(f"{path} is missing (bench {bench} did not run there)")
    return path


def finish(fig, out, foot):
    fig.text(0.01, 0.005, f"generated by make datasheet (tools/datasheet.py) from {foot}",
             fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def loop_plot(run, corners, out, foot):
    fig, axes = plt.subplots(2, 2, figsize=(7, 4.6), dpi=100, sharex=True)
    for k, (iload, label) in enumerate(LOADS):
        am, ph = axes[0][k], axes[1][k]
        for c in corners:
            f, v = columns(folder(run, "loop", f"{c}_iload_{iload}") / "loop.txt", "frequency", ["tl"],
                           kinds=("complex",))
            am.semilogx(f, 20 * np.log10(np.abs(v["tl"])), color=COLOURS.get(c), label=c)
            ph.semilogx(f, np.unwrap(np.angle(v["tl"])) * 180 / np.pi, color=COLOURS.get(c))
        am.axhline(0, color="0.5", lw=0.8)
        am.axhline(-10, color="k", ls="--", lw=0.8, label="GM limit (-10 dB at -180 deg)")
        ph.axhline(-130, color="k", ls="--", lw=0.8, label="PM limit (50 deg: -130 deg at 0 dB)")
        ph.axhline(-180, color="0.5", lw=0.8)
        am.set_title(f"{label}, 100 pF", fontsize=9)
        ph.set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("|T| (dB)")
    axes[1][0].set_ylabel("phase of T (deg)")
    axes[0][0].legend(fontsize=6)
    axes[1][0].legend(fontsize=6, loc="lower left")
    fig.suptitle("Loop gain T = -v(out)/v(fb)", fontsize=10)
    finish(fig, out, foot)


# The wake bench's runs: its default load (400 Ohm, the locked t_enable row's case, run with no
# condition) and the 12 kOhm rows' case; each the suffix of its run folders after the corner.
WAKE_CASES = (("400", "", "3 mA (400 Ohm)"), ("12000", "_rload_12000", "0.1 mA (12 kOhm)"))


def wake_plot(run, corners, out, foot):
    fig, axes = plt.subplots(3, 2, figsize=(7, 5.6), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": (3, 2, 2)})
    logic = ("v(en)", "v(en_bias)", "v(en_amp)", "v(boost)", "v(ready)")
    for k, (rload, suffix, label) in enumerate(WAKE_CASES):
        top, mid, bot = axes[0][k], axes[1][k], axes[2][k]
        for c in corners:
            d = folder(run, "wake", c + suffix)
            t, w = columns(d / "wake.txt", "time", ["v(en)", "v(out)", "v(ready)"])
            top.plot(t * 1e6, w["v(out)"], color=COLOURS.get(c), lw=1.5 if c == "tt" else 0.9, label=c)
            if c != "tt":
                continue
            high = w["v(en)"].max()
            t_en = t[np.argmax(w["v(en)"] > 0.5 * high)] * 1e6
            gt, g = columns(d / "gate.txt", "time",
                            ["v(xdut.gate)", "v(en_bias)", "v(en_amp)", "v(boost)", "v(vin)"])
            mid.plot(gt * 1e6, g["v(vin)"], color="0.6", lw=1, label="VIN")
            mid.plot(gt * 1e6, g["v(xdut.gate)"], "m", lw=1.2, label="pass gate")
            for n, name in enumerate(logic):
                x, y = (t, w[name]) if name in w else (gt, g[name])
                bot.plot(x * 1e6, n + 0.7 * y / high, "k", lw=0.9)
        top.axhspan(1.2 * 0.98, 1.2 * 1.02, color="0.85", label="1.2 V +-2 %")
        if rload == "400":
            top.axvline(t_en + 3, color="k", ls="--", lw=0.8, label="en + 3 us (limit)")
        else:
            top.axhline(1.236, color="k", ls="--", lw=0.8, label="1.236 V (limit)")
        top.set_title(f"{label}: out, each corner", fontsize=9)
        mid.set_title("tt: pass gate and VIN", fontsize=8)
        bot.set_title("tt: logic, 0 to vdig (enables at buffer outputs)", fontsize=8)
        bot.set_yticks(range(len(logic)))
        bot.set_yticklabels([n[2:-1] for n in logic], fontsize=7)
        bot.set_xlabel("time (us)")
        top.set_ylim(-0.05, 1.35)
        mid.set_ylim(1.5, 3.8)
    axes[0][0].set_ylabel("out (V)")
    axes[1][0].set_ylabel("V")
    axes[0][0].legend(fontsize=6, loc="upper left")
    axes[0][1].legend(fontsize=6, loc="upper left")
    axes[1][0].legend(fontsize=6, loc="lower left")
    fig.suptitle("Enable to regulation, sequencer acting", fontsize=10)
    finish(fig, out, foot)


def step_level(t, v, i):
    """out's level before the step, as rutile_wake.transient.undershoot takes it."""
    swing = i.max() - i[0]
    t_rise = transient._first_above(t, i, i[0] + transient.EDGE_FRACTION * swing)
    return transient._time_mean(t, v, t_rise - transient.PRE_WINDOW_S, t_rise)


def step_plot(run, corners, out, foot):
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    cur = ax.twinx()
    for c in corners:
        t, s = columns(folder(run, "step", c) / "step.txt", "time", ["v(out)", "istep"])
        fig_s = transient.undershoot(t, s["v(out)"], s["istep"])[0]
        dv = 1000 * (s["v(out)"] - step_level(t, s["v(out)"], s["istep"]))
        ax.plot(t * 1e6, dv, color=COLOURS.get(c),
                label=f"{c}: undershoot {fig_s['undershoot_mv']:.1f} mV, release "
                      f"{fig_s['overshoot_mv']:.1f} mV (peak {fig_s['release_peak_v']:.3f} V)")
        if c == "tt":
            cur.plot(t * 1e6, s["istep"] * 1e3, color="0.6", lw=0.9)
    ax.axhline(-250, color="k", ls="--", lw=0.8, label="limits: 250 mV from the level before")
    ax.axhline(250, color="k", ls="--", lw=0.8)
    ax.set_xlim(8, 30)
    ax.set_ylim(-280, 280)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("out less its level before the step (mV)")
    cur.set_ylabel("step current, grey (mA)")
    cur.set_ylim(-1, 12)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("Load step 0.1 to 3 mA and back, 1 us edges, 100 pF", fontsize=10)
    finish(fig, out, foot)


def psrr_plot(run, corners, out, foot):
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    for c in corners:
        for iload, label in LOADS:
            f, p = columns(folder(run, "psrr", f"{c}_iload_{iload}") / "psrr.txt", "frequency",
                           ["psrr_db"])
            ax.semilogx(f, p["psrr_db"], color=COLOURS.get(c), ls="-" if iload == "0.003" else ":",
                        label=f"{c}, {label}")
    ax.plot([300, 3e3], [45, 45], "k--", lw=1, label="45 dB at 1 kHz (limit)")
    ax.plot([3e4, 3e5], [25, 25], "k--", lw=1, alpha=0.5, label="25 dB at 100 kHz (stretch)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.set_title("PSRR, VIN to out, 100 pF", fontsize=10)
    ax.legend(fontsize=6, ncol=2)
    finish(fig, out, foot)


def parse_run_folder(name, corners):
    """'ss_cold_iload_0.0001_vdd_2.7_sample_12' -> ('ss_cold', 'iload=0.0001 vdd=2.7', 12)."""
    m = re.fullmatch(r"(.*?)(?:_sample_(\d+))?", name)
    head, sample = m.group(1), m.group(2)
    for c in sorted(corners, key=len, reverse=True):
        if head == c or head.startswith(c + "_"):
            rest = head[len(c) + 1:].split("_") if head != c else []
            if len(rest) % 2:
                raise DatasheetError(f"run folder {name}: keys and values do not pair")
            pairs = sorted(zip(rest[0::2], rest[1::2]))
            cond = " ".join(f"{k}={float(v):g}" for k, v in pairs)
            return c, cond, int(sample) if sample else None
    raise DatasheetError(f"run folder {name} names no corner of the configuration")


def normal(cond):
    """A condition with its keys sorted and its numbers printed alike, to match folders to rows."""
    return " ".join(sorted(f"{k}={float(v):g}" for k, v in (i.split("=") for i in cond.split())))


def vout_samples(run, corners):
    """vout_v of every sample: {(corner, condition): [values]}, conditions in run-folder words."""
    base = Path(run) / "spec" / "vout"
    if not base.is_dir():
        raise DatasheetError(f"{base} is missing")
    found = {}
    for d in sorted(base.iterdir()):
        corner, cond, sample = parse_run_folder(d.name, corners)
        if sample is None:
            raise DatasheetError(f"{d}: a vout run without a sample number")
        found.setdefault((corner, cond), []).append(one_figure(d / "run.log", "vout_v"))
    if not found:
        raise DatasheetError(f"{base} holds no run")
    return found


def vout_plot(run, corners, values, out, foot):
    samples = vout_samples(run, corners)
    keys = sorted(samples, key=lambda k: (corners.index(k[0]), k[1]))
    rng = np.random.default_rng(1)
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    for x, key in enumerate(keys):
        y = np.array(samples[key])
        ax.plot(x + rng.uniform(-0.2, 0.2, len(y)), y, ".", ms=3, color=COLOURS.get(key[0]))
        ends = [v for c, cond, v, _, _ in values["vout"] if c == key[0] and normal(cond) == key[1]]
        if len(ends) != 2:
            raise DatasheetError(f"values.csv: {len(ends)} vout values at {key}, expected mean -+ 3 sigma")
        ax.plot([x - 0.3, x + 0.3, None, x - 0.3, x + 0.3], [ends[0], ends[0], None, ends[1], ends[1]],
                "k-", lw=1)
    for lim in (1.164, 1.236):
        ax.axhline(lim, color="k", ls="--", lw=0.8)
    ax.set_xticks(range(len(keys)))
    ax.set_xticklabels([f"{c}\n{words(cond)}".replace(", ", "\n") for c, cond in keys], fontsize=5.5)
    ax.set_ylabel("out (V)")
    n = sorted({len(v) for v in samples.values()})
    ax.set_title(f"Output over {'/'.join(map(str, n))} mismatch samples each (dots); mean -+ 3 sigma "
                 "(bars); 1.2 V -+ 3 % (dashed)", fontsize=9)
    ax.set_ylim(1.155, 1.245)
    finish(fig, out, foot)


def model_plot(run, corners, out, foot):
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    for c in corners:
        d = folder(run, "model", c)
        log = {k: one_figure(d / "command.log", k)
               for k in ("undershoot_model_mv", "undershoot_transistors_mv", "undershoot_err_pct")}
        t, m = columns(d / "step.txt", "time", ["v(out)", "istep"])
        tt, r = columns(d / "tr" / "step.txt", "time", ["v(out)", "istep"])
        ax.plot(tt * 1e6, 1000 * (r["v(out)"] - step_level(tt, r["v(out)"], r["istep"])),
                color=COLOURS.get(c), lw=1.3,
                label=f"{c} transistors: {log['undershoot_transistors_mv']:.1f} mV")
        ax.plot(t * 1e6, 1000 * (m["v(out)"] - step_level(t, m["v(out)"], m["istep"])),
                color=COLOURS.get(c), ls=":", lw=1.5,
                label=f"{c} model: {log['undershoot_model_mv']:.1f} mV "
                      f"({log['undershoot_err_pct']:.1f} %)")
    ax.set_xlim(8, 30)
    ax.set_ylim(-120, 120)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("out less its level before the step (mV)")
    ax.set_title("Verilog-A model against the transistors: load step 0.1 to 3 mA "
                 "(undershoot, limit 15 % apart)", fontsize=9)
    ax.legend(fontsize=6, ncol=2, loc="lower right")
    finish(fig, out, foot)


MODEL_FIGURES = (  # (figure in the model bench's log, words, unit)
    ("undershoot_transistors_mv", "undershoot, transistors", "mV"),
    ("undershoot_model_mv", "undershoot, model", "mV"),
    ("undershoot_err_pct", "model against transistors", "%"),
    ("speedup", "transient time, transistors over model", "x"),
    ("gm1_us", "gm1", "uS"), ("ro1_mohm", "ro1", "MOhm"), ("islew_ua", "islew (tail)", "uA"),
    ("tau1_ns", "tau1", "ns"), ("vsg_m_v", "vsg_m", "V"), ("vdm_v", "vdm", "V"),
    ("gm_pass_100u_ms", "gm of the pass device at 0.1 mA", "mS"),
    ("gm_pass_3m_ms", "gm of the pass device at 3 mA", "mS"), ("vt_p_v", "vt_p", "V"),
    ("cgate_pf", "cgate", "pF"), ("cc_pf", "cc", "pF"), ("rz_kohm", "rz", "kOhm"),
    ("csub_pf", "csub", "pF"), ("iq_ua", "iq", "uA"), ("tau_b_ns", "tau_b", "ns"),
    ("iboost_ua", "iboost", "uA"), ("vsg_pre_v", "vsg_pre", "V"))


def model_table(run, corners):
    """The model bench's figures, side by side at each corner, from its command.log."""
    logs = {c: folder(run, "model", c) / "command.log" for c in corners}
    lines = ["| figure | " + " | ".join(corners) + " | unit |",
             "|---" * (len(corners) + 2) + "|"]
    for name, text, unit in MODEL_FIGURES:
        cells = [fmt(one_figure(logs[c], name)) for c in corners]
        lines.append(f"| {text} (`{name}`) | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


# --- The whole datasheet -------------------------------------------------------------------

def fill(template, parts):
    """The template with each {{marker}} replaced; a missing or unknown marker fails."""
    for key, text in parts.items():
        if "{{" + key + "}}" not in template:
            raise DatasheetError(f"{TEMPLATE} has no {{{{{key}}}}} marker")
        template = template.replace("{{" + key + "}}", text)
    left = re.findall(r"\{\{(\w+)\}\}", template)
    if left:
        raise DatasheetError(f"{TEMPLATE}: unknown markers {left}")
    return template


def make(run):
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"{run} is missing: no sign-off run to make the datasheet from")
    rows, corners, drawn, cells = load_config()
    values = read_values(run / "spec" / "values.csv", corners)
    status = read_status(run / "spec" / "table.md")
    pending = read_pending()
    name, verdict, changed = run_name(run)
    # every plot is drawn before any file in docs/ is replaced, so a failed run leaves none
    pngs = tempfile.TemporaryDirectory(prefix="datasheet")
    tmp = Path(pngs.name)
    loop_plot(run, corners, tmp / "ds_loop.png", name)
    wake_plot(run, corners, tmp / "ds_wake.png", name)
    step_plot(run, corners, tmp / "ds_step.png", name)
    psrr_plot(run, corners, tmp / "ds_psrr.png", name)
    vout_plot(run, corners, values, tmp / "ds_vout.png", name)
    model_plot(run, corners, tmp / "ds_model.png", name)
    header = (f"<!-- generated by make datasheet (tools/datasheet.py) from {name}; do not edit, "
              f"edit tools/datasheet_template.md -->")
    run_text = (f"Generated by `make datasheet` (tools/datasheet.py) from {name}. "
                f"Verdict of the run: `SIGNOFF {verdict}`.")
    if changed:
        run_text += (" Files that the run read and that differ from that commit: "
                     + ", ".join(f"`{p}`" for p in changed) + ".")
    text = fill(TEMPLATE.read_text(encoding="utf-8"), {
        "header": header, "run": run_text,
        "rows": row_table(rows, values, status, pending, corners, run, drawn, cells),
        "not_met": not_met(rows, status, pending),
        "model": model_table(run, corners)})
    DOCS.mkdir(exist_ok=True)
    for png in sorted(tmp.iterdir()):
        shutil.copyfile(png, DOCS / png.name)
    pngs.cleanup()
    OUT.write_text(text, encoding="utf-8")
    return changed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m tools.datasheet [RUN]", file=sys.stderr)
        return 2
    run = argv[0] if argv else "build/signoff/ldo"
    try:
        changed = make(run)
    except (DatasheetError, MeasurementError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {OUT} and docs/ds_*.png from {run}")
    if changed:
        print(f"datasheet: the run read files that differ from HEAD: {', '.join(changed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
