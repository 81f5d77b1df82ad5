"""The design note's two checks of the Miller loop on IHP SG13G2, at typical (make design-checks).

    python3 tools/design_checks.py

1. GBW against gm1/(2 pi Cc), with ip/comp.sp as it stands (the design's Cc). gm1 is the error
   amplifier's degenerated transconductance, taken on ip/ea.sp alone at its operating point in
   the loop: the bias cell supplies nb, fb sits at the loop's v(out) and ref at vref, and a DC
   source at the loop's v(gate) holds the output (an ideal AC short); gm1 = |i_out / (v(fb) -
   v(ref))| at 10 kHz. Cc is the cap_cmim of ip/comp.sp, its capacitance taken by AC at the same
   corner. GBW is the unity-gain frequency of the loop bench (benches/loop.sp) at 0.1, 1 and 3 mA.
2. Phase margin, gain margin and unity frequency from the loop bench with Cc = 4, 6 and 8 pF
   (cap_cmim w = l = 48u, 64u, 73u; Rz as in ip/comp.sp) at 0.1 and 3 mA.

Each case is a deck under build/design/<case>/: copies of ip/*.sp and of the bench keep the
bench's relative include (../ip/ldo.sp); the header holds the kit's tt corner, the kit standard
cells, the parameters and the leaf cells. ngspice runs there (two at a time, one thread each, the
kit's .spiceinit). Figures come from rutile_wake.readers and rutile_wake.loop. The table goes to
docs/design_checks.md; any failed run or missing figure makes the exit status 1, after the
table is written with what there is.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rutile_wake import MeasurementError  # noqa: E402
from rutile_wake.loop import margins  # noqa: E402
from rutile_wake.readers import read_table  # noqa: E402

BUILD = ROOT / "build" / "design"
DOC = ROOT / "docs" / "design_checks.md"
COMMAND = "make design-checks"
SCRIPT = "tools/design_checks.py"

PDK = "ihp-sg13g2"
KIT_LIBS = [("cornerMOShv.lib", "mos_tt"), ("cornerMOSlv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
TEMP = 27
PARAMS = {"vdd": 3.3, "vdig": 1.2, "vref": 1.2}
CORNER_TEXT = "tt: mos_tt, 27 C, VIN 3.3 V, vdig 1.2 V, vref 1.2 V, res_typ, cap_typ"

SWEEP = {"48u": 3.5, "64u": 6, "73u": 8}  # Miller cap_cmim w = l: nominal Cc (pF)
LOADS_GBW = (1e-4, 1e-3, 3e-3)  # A, check 1
LOADS_PM = (1e-4, 3e-3)  # A, check 2
F_GM1 = 1e4  # Hz, gm1 is read here
JOBS = 2  # ngspice processes at a time
VOUT_TOL = 0.1  # V: a loop case whose v(out) is further than this from vref is not in regulation

# Names that are kit devices or kit cells, not project cells
KIT_MODEL = re.compile(r"(sg13_|sg13g2_|rsil$|rppd$|rhigh$|cap_cmim$|cparasitic$)", re.I)


def ma(iload):
    return f"{iload * 1e3:g} mA"


def case_tag(iload):
    return f"{iload * 1e3:g}mA"


# ---------------------------------------------------------------- project cells


def spice_lines(text):
    """Logical lines of a SPICE file: '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def cell_files():
    """{subckt name: file} and {file: set of subckt names it instantiates}, over ip/*.sp."""
    defines, uses = {}, {}
    for path in sorted((ROOT / "ip").glob("*.sp")):
        uses[path] = set()
        for line in spice_lines(path.read_text(encoding="utf-8")):
            tokens = line.split()
            if tokens[0].lower() == ".subckt" and len(tokens) > 1:
                defines[tokens[1].lower()] = path
            elif tokens[0][0] in "xX":
                plain = [t for t in tokens[1:] if "=" not in t]
                if plain:
                    uses[path].add(plain[-1].lower())
    return defines, uses


def project_cells():
    """(leaf files, missing cells): a leaf instantiates no project cell; a missing cell is one
    that an ip/ file instantiates and no ip/ file defines."""
    defines, uses = cell_files()
    leaves, missing = [], set()
    for path, used in uses.items():
        project = {u for u in used if not KIT_MODEL.match(u)}
        missing |= {u for u in project if u not in defines}
        if not project:
            leaves.append(path)
    return leaves, sorted(missing)


# ---------------------------------------------------------------- decks


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit(f"{SCRIPT}: PDK_ROOT is not set")
    kit = Path(pdk_root) / PDK
    models = kit / "libs.tech" / "ngspice" / "models"
    stdcell = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    for p in [models / lib for lib, _ in KIT_LIBS] + [stdcell, spiceinit]:
        if not p.is_file():
            raise SystemExit(f"{SCRIPT}: kit file {p} not found")
    return models, stdcell, spiceinit


def header(title, iload, leaves, extra_params=None):
    models, stdcell, _ = kit_paths()
    params = dict(PARAMS, iload=iload, **(extra_params or {}))
    lines = [f"* {title}", f"* generated by {SCRIPT} ({COMMAND}); {CORNER_TEXT}"]
    lines += [f".lib {models / lib} {section}" for lib, section in KIT_LIBS]
    lines += [f".include {stdcell}", f".temp {TEMP}",
              ".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()),
              ".options method=gear reltol=1e-4  $ as signoff/ldo.toml's [spice] options"]
    lines += [f".include ../ip/{leaf.name}" for leaf in leaves]
    return "\n".join(lines) + "\n"


def xcc_line(lines):
    """Index of comp.sp's Miller capacitor line (instance XCC, a cap_cmim)."""
    hits = [i for i, ln in enumerate(lines)
            if re.match(r"\s*XCC\s", ln, re.I) and re.search(r"\bcap_cmim\b", ln, re.I)]
    if len(hits) != 1:
        raise SystemExit(f"{SCRIPT}: ip/comp.sp: {len(hits)} 'XCC ... cap_cmim' lines, expected one")
    return hits[0]


def design_side():
    """The w = l of the Miller cap_cmim in ip/comp.sp as it stands."""
    lines = (ROOT / "ip" / "comp.sp").read_text(encoding="utf-8").splitlines()
    line = lines[xcc_line(lines)]
    w = re.search(r"\bw=(\S+)", line, re.I)
    l = re.search(r"\bl=(\S+)", line, re.I)
    if not (w and l and w.group(1) == l.group(1)):
        raise SystemExit(f"{SCRIPT}: ip/comp.sp: XCC is not square (w = l): {line.strip()}")
    return w.group(1)


def cc_label(side):
    return f"{SWEEP[side]} pF" if side in SWEEP else side


def set_cc(comp_text, side):
    """Return comp.sp's text with the Miller cap_cmim (instance XCC) at w = l = side."""
    lines = comp_text.splitlines(keepends=True)
    i = xcc_line(lines)
    new, nw = re.subn(r"\bw=\S+", f"w={side}", lines[i], flags=re.I)
    new, nl = re.subn(r"\bl=\S+", f"l={side}", new, flags=re.I)
    if nw != 1 or nl != 1:
        raise SystemExit(f"{SCRIPT}: ip/comp.sp: XCC does not give w= and l= once each: {lines[i].strip()}")
    lines[i] = new
    return "".join(lines)


def make_case(name, cc_side=None):
    """Fresh case folder with copies of ip/*.sp (comp.sp edited for cc_side) and benches/."""
    case = BUILD / name
    shutil.rmtree(case, ignore_errors=True)
    (case / "ip").mkdir(parents=True)
    (case / "benches").mkdir()
    for path in sorted((ROOT / "ip").glob("*.sp")):
        text = path.read_text(encoding="utf-8")
        if path.name == "comp.sp" and cc_side is not None:
            text = set_cc(text, cc_side)
        (case / "ip" / path.name).write_text(text, encoding="utf-8")
    _, _, spiceinit = kit_paths()
    text = spiceinit.read_text(encoding="utf-8")
    (case / "benches" / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n",
                                                 encoding="utf-8")
    return case


def loop_case(cc, iload, leaves):
    name = f"loop_cc{cc}_{case_tag(iload)}"
    case = make_case(name, cc)
    bench = (ROOT / "benches" / "loop.sp").read_text(encoding="utf-8")
    shutil.copy(ROOT / "benches" / "loop.sp", case / "benches" / "loop.sp")
    first, _, rest = bench.partition("\n")
    title = f"design check: loop gain, Miller cap_cmim w=l={cc}, {ma(iload)}"
    deck = header(title, iload, leaves) + "\n* benches/loop.sp follows\n* " + first + "\n" + rest
    (case / "benches" / "deck.sp").write_text(deck, encoding="utf-8")
    return {"name": name, "kind": "loop", "cc": cc, "iload": iload, "dir": case}


EA_BENCH = """\
* Error amplifier alone at the loop's operating point: the bias cell supplies nb, the enables
* are at their on levels, fb at the loop's v(out), ref at vref, and the output held at the
* loop's v(gate) by a DC source (an ideal AC short). Differential AC drive of 1 V on fb - ref.
Vvin vin 0 {vdd}
Xbias vin 0 vin 0 nb bias
Xea vin 0 fb ref gate nb vin 0 ea
Vfb fb 0 dc {vfb} ac 0.5
Vrf ref 0 dc {vref} ac 0.5 180
Vout gate 0 dc {vgate}

.control
set num_threads=1
op
print v(nb) v(gate) i(vout)
ac dec 10 1k 100k
let gm1 = i(vout)/(v(fb)-v(ref))
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata gm1.txt gm1
.endc
.end
"""


def ea_case(iload, vout, vgate, leaves):
    name = f"gm1_{case_tag(iload)}"
    case = make_case(name)
    title = f"design check: error amplifier gm1 at the loop's operating point, {ma(iload)}"
    deck = header(title, iload, leaves, {"vfb": vout, "vgate": vgate}) + "\n" + EA_BENCH
    (case / "benches" / "deck.sp").write_text(deck, encoding="utf-8")
    return {"name": name, "kind": "gm1", "iload": iload, "dir": case}


def cc_case(sides, leaves):
    """The Miller cap_cmim alone at each w = l, driven by 1 V AC: Cc at this corner."""
    case = make_case("cc")
    title = "design check: the Miller cap_cmim alone at each size"
    lines = ["* Each capacitor alone, driven by 1 V AC: Cc = |i| / (2 pi f)"]
    for n, side in enumerate(sides):
        lines += [f"Vc{n} c{n} 0 dc 0 ac 1", f"XC{n} c{n} 0 cap_cmim w={side} l={side}"]
    lines += ["", ".control", "set num_threads=1", "ac dec 10 1k 100k"]
    lines += [f"let ic{n} = i(vc{n})" for n in range(len(sides))]
    lines += ["set numdgt=15", "set wr_singlescale", "set wr_vecnames",
              "wrdata cc.txt " + " ".join(f"ic{n}" for n in range(len(sides))), ".endc", ".end", ""]
    deck = header(title, LOADS_GBW[0], leaves) + "\n" + "\n".join(lines)
    (case / "benches" / "deck.sp").write_text(deck, encoding="utf-8")
    return {"name": "cc", "kind": "cc", "dir": case, "sides": sides}


# ---------------------------------------------------------------- runs


def run(case):
    """Run the case's deck in its benches/ folder; keep the log; return the case."""
    deck = "deck.sp"
    cwd = case["dir"] / "benches"
    env = dict(os.environ, PDK=PDK)
    with open(cwd / "ngspice.log", "w", encoding="utf-8") as log:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=cwd, env=env, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    case["rc"] = proc.returncode
    case["log"] = (cwd / "ngspice.log").read_text(encoding="utf-8", errors="replace")
    return case


def run_all(cases):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(run, cases))


def printed(log, name):
    """A value that the deck's `print` wrote as 'name = number'."""
    m = re.search(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if not m:
        raise MeasurementError(f"'{name}' not printed")
    try:
        return float(m.group(1))
    except ValueError:
        raise MeasurementError(f"'{name}' printed as '{m.group(1)}'") from None


def failure(case, err):
    lines = [ln.strip() for ln in case["log"].splitlines() if re.search(r"error|abort", ln, re.I)]
    where = f"; log: {lines[0]}" if lines else ""
    return f"{case['name']}: {err} (ngspice exit {case['rc']}{where})"


def run_notes(case):
    """What ngspice said that bears on the figures: how the operating point was found, and the
    distinct model warnings."""
    log = case["log"]
    notes = []
    if "Transient op started" in log:
        notes.append("operating point by transient op (gmin and source stepping failed)")
    warnings = sorted({re.sub(r"^OSDI\(debug\)\s*", "", ln.strip()) for ln in log.splitlines()
                       if re.search(r"warning", ln, re.I) and "stepping failed" not in ln})
    notes += warnings
    return notes


def measure_loop(case):
    case["vout"] = printed(case["log"], "v(out)")
    case["vgate"] = printed(case["log"], "v(xdut.gate)")
    case["vnb"] = printed(case["log"], "v(xdut.nb)")
    if abs(case["vout"] - PARAMS["vref"]) > VOUT_TOL:
        raise MeasurementError(f"v(out) = {case['vout']:.4g} V, not within {VOUT_TOL} V of vref:"
                               " the loop is not in regulation")
    case["regulated"] = True
    table = read_table(case["dir"] / "benches" / "loop.txt", "frequency", ("complex",))
    case["fig"], case["notes"] = margins(table.x, table.vectors[0])


def point(table, f):
    """Index of the sweep point at f (Hz)."""
    k = np.flatnonzero(np.isclose(table.x, f, rtol=1e-9))
    if len(k) != 1:
        raise MeasurementError(f"{table.path}: no point at {f:g} Hz")
    return k[0]


def measure_gm1(case):
    case["vnb"] = printed(case["log"], "v(nb)")
    case["idc"] = printed(case["log"], "i(vout)")
    table = read_table(case["dir"] / "benches" / "gm1.txt", "frequency", ("complex",))
    case["gm1"] = abs(table.vectors[0][point(table, F_GM1)])


def measure_cc(case):
    sides = case["sides"]
    table = read_table(case["dir"] / "benches" / "cc.txt", "frequency", ("complex",) * len(sides))
    k = point(table, F_GM1)
    case["cc_f"] = {s: abs(table.vectors[n][k]) / (2 * math.pi * F_GM1) for n, s in enumerate(sides)}


# ---------------------------------------------------------------- report


def fmt(value, scale=1.0, digits=3):
    return "-" if value is None else f"{value * scale:.{digits}g}"


def write_doc(design, loops, gm1s, ccs, problems, leaves):
    cc_f = ccs.get("cc_f", {})
    out = [f"Generated by `{COMMAND}` ({SCRIPT}); edit the script, not this file.", "",
           "# Design checks at typical", "",
           f"Schematic figures (ip/*.sp with estimated wire loads, no extraction) at {CORNER_TEXT};",
           "100 pF cap_cmim load. Each case is a deck under build/design/<case>/ (copies of ip/*.sp and",
           "benches/loop.sp, the kit's corner libraries and standard cells); made by "
           f"`{COMMAND}`. A loop case counts only with v(out) within {VOUT_TOL:g} V of vref.", ""]

    out += ["## 1. GBW against gm1/(2 pi Cc)", "",
            f"Cc: the design's Miller cap_cmim, w = l = {design} in ip/comp.sp, its capacitance by AC at",
            "the same corner. gm1: ip/ea.sp alone, nb from ip/bias.sp, fb at the loop's v(out), ref at",
            "vref, the output held at the loop's v(gate) by a DC source (an AC short);",
            f"gm1 = |i_out / (v(fb) - v(ref))| at {F_GM1 / 1e3:g} kHz. GBW: the unity-gain frequency of",
            "T = -v(out)/v(fb) (benches/loop.sp, rutile_wake.loop).", "",
            "| load | v(out) V | v(gate) V | gm1 uS | Cc pF | gm1/(2 pi Cc) MHz | GBW MHz | GBW / gm1/(2 pi Cc) |",
            "|---|---|---|---|---|---|---|---|"]
    for iload in LOADS_GBW:
        lc = loops.get((design, iload), {})
        gc = gm1s.get(iload, {})
        gm1 = gc.get("gm1")
        cc = cc_f.get(design)
        pred = gm1 / (2 * math.pi * cc) if gm1 and cc else None
        gbw = lc.get("fig", {}).get("f_unity_hz")
        ratio = gbw / pred if gbw and pred else None
        out.append(f"| {ma(iload)} | {fmt(lc.get('vout'), 1, 4)} | {fmt(lc.get('vgate'), 1, 4)} "
                   f"| {fmt(gm1, 1e6)} | {fmt(cc, 1e12)} | {fmt(pred, 1e-6)} | {fmt(gbw, 1e-6)} "
                   f"| {fmt(ratio, 1, 3)} |")
    out += [""]

    out += ["## 2. Phase margin at three Cc", "",
            "Only the Miller cap_cmim's w = l is changed; Rz and every other device are as in ip/.", "",
            "| Cc (cap_cmim w = l) | Cc pF | load | PM deg | GM dB | f_unity MHz |",
            "|---|---|---|---|---|---|"]
    notes = []
    for side in SWEEP:
        for iload in LOADS_PM:
            lc = loops.get((side, iload), {})
            fig = lc.get("fig", {})
            mark = ", the design" if side == design else ""
            out.append(f"| {cc_label(side)} ({side}{mark}) | {fmt(cc_f.get(side), 1e12)} | {ma(iload)} "
                       f"| {fmt(fig.get('pm_deg'), 1, 3)} | {fmt(fig.get('gm_db'), 1, 3)} "
                       f"| {fmt(fig.get('f_unity_hz'), 1e-6)} |")
            notes += [f"Cc {cc_label(side)}, {ma(iload)}: {n}" for n in lc.get("notes", [])]
    out += [""]
    if notes:
        out += ["Notes from rutile_wake.loop:", ""] + [f"- {n}" for n in notes] + [""]

    out += ["## Runs", "",
            "Leaf cells included: " + ", ".join(f"ip/{p.name}" for p in leaves) + ".", ""]
    said = {}
    ran = [c for c in list(loops.values()) + list(gm1s.values()) + [ccs] if "log" in c]
    for case in ran:
        for note in run_notes(case):
            said.setdefault(note, []).append(case["name"])
    if said:
        out += ["What ngspice reported:", ""]
        out += [f"- {note}: " + ("every run" if len(names) == len(ran) else ", ".join(names))
                for note, names in said.items()] + [""]
    if problems:
        out += ["Failed runs and missing figures (`-` in the tables):", ""]
        out += [f"- {p}" for p in problems] + [""]
    else:
        out += ["Every run finished and every figure was measured.", ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(out), encoding="utf-8")
    return "\n".join(out)


def main():
    kit_paths()
    design = design_side()
    leaves, missing = project_cells()
    problems = [f"cell '{m}' is instantiated in ip/ and defined in no ip/*.sp" for m in missing]
    shutil.rmtree(BUILD, ignore_errors=True)  # no case from an earlier run is left to be read
    BUILD.mkdir(parents=True)

    wanted = sorted({(design, i) for i in LOADS_GBW} | {(s, i) for s in SWEEP for i in LOADS_PM})
    sides = list(SWEEP) + ([design] if design not in SWEEP else [])
    cases = [cc_case(sides, leaves)] + [loop_case(side, iload, leaves) for side, iload in wanted]
    loops, ccs = {}, {}
    for case in run_all(cases):
        try:
            if case["kind"] == "cc":
                ccs = case
                measure_cc(case)
            else:
                loops[(case["cc"], case["iload"])] = case
                measure_loop(case)
        except MeasurementError as err:
            problems.append(failure(case, err))

    gm1_cases = []
    for iload in LOADS_GBW:
        lc = loops[(design, iload)]
        if lc.get("regulated"):
            gm1_cases.append(ea_case(iload, lc["vout"], lc["vgate"], leaves))
        else:
            problems.append(f"gm1 at {ma(iload)}: no operating point in regulation from {lc['name']}")
    gm1s = {}
    for case in run_all(gm1_cases):
        gm1s[case["iload"]] = case
        try:
            measure_gm1(case)
        except MeasurementError as err:
            problems.append(failure(case, err))

    print(write_doc(design, loops, gm1s, ccs, problems, leaves))
    for iload, case in gm1s.items():
        if "idc" in case:
            print(f"gm1 deck {ma(iload)}: v(nb) {case['vnb']:.4g} V (loop {loops[(design, iload)]['vnb']:.4g} V),"
                  f" DC output current {case['idc'] * 1e9:.3g} nA")
    print(f"written: {DOC.relative_to(ROOT)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
