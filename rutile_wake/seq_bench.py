"""The sequencer's bench: its self-checking run around the regulator's model, and its reset test.

    python3 -m rutile_wake.seq_bench [RUN_FOLDER]

The sign-off tool runs it as the command bench `seq_tb`, once (no corners), from the project's
root, with SIGNOFF_DIR as the run folder; a folder given on the command line serves a hand run.
In the run folder it

  1. writes .spiceinit (one thread, ng_nomodcheck, the kit's OSDI models and build/model/ldo.osdi)
     and seq_tb.sp, benches/seq_tb.sp with $ROOT and $PDK_ROOT replaced, and runs it in ngspice:
     build/rtl/seq_wrap.so (Verilator, d_cosim) driving the model through kit buffers;
  2. checks what it wrote, seq_tb.txt, edge by edge against the sequence (rutile_wake.seq_check);
  3. compiles rtl/seq.sv with rtl/seq_reset_tb.sv in Icarus (iverilog -g2012) and runs it.

It prints 'note:' lines, then failures (failed checks of step 2), cases, checks, out_err_pct
(out from vref once ready, clean case) and unknown_outputs (step 3). A failed check is a figure;
a failed run, a missing file or tool, or an output that cannot be read exits 1 with the reason on
stderr, and a wrong command line exits 2.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rutile_wake import MeasurementError, seq_check
from rutile_wake.spice import BenchError, ngspice, write_spiceinit

DECK = Path("benches/seq_tb.sp")
WRAPPER = Path("build/rtl/seq_wrap.so")
OSDI = Path("build/model/ldo.osdi")
RTL = (Path("rtl/seq.sv"), Path("rtl/seq_reset_tb.sv"))
_COUNT = re.compile(r"^(unknown_outputs|samples) = (\d+)$")


def write_run(root, run, pdk_root):
    """.spiceinit and seq_tb.sp in folder run."""
    for path in (DECK, WRAPPER, OSDI) + RTL:
        if not (root / path).is_file():
            raise BenchError(f"{path} is missing" + (" (build it with make)" if "build" in
                                                     path.parts else ""))
    write_spiceinit(run, pdk_root, root / OSDI)
    deck = (root / DECK).read_text()
    deck = deck.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root.resolve()))
    (run / "seq_tb.sp").write_text(deck)


def reset_test(root, run):
    """The Icarus reset test; returns (unknown outputs, bits sampled, notes)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH: the reset test cannot run")
    vvp = run / "seq_reset.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(root / p) for p in RTL],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog exit {comp.returncode}: {comp.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (run / "seq_reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exit {sim.returncode} (seq_reset.log)")
    lines = sim.stdout.splitlines()
    counts = {}
    for line in lines:
        m = _COUNT.match(line.strip())
        if m:
            if m.group(1) in counts:
                raise BenchError(f"seq_reset.log: '{m.group(1)}' printed twice")
            counts[m.group(1)] = int(m.group(2))
    if set(counts) != {"unknown_outputs", "samples"} or "seq_reset_tb: done" not in lines:
        raise BenchError("seq_reset.log: no 'unknown_outputs', 'samples' or 'done' line: the "
                         "reset test did not finish")
    if counts["samples"] == 0:
        raise BenchError("seq_reset.log: the reset test sampled nothing")
    notes = [ln for ln in lines if ln.startswith("note: ")]
    return counts["unknown_outputs"], counts["samples"], notes


def run_bench(root, run, pdk_root):
    """The whole bench in folder run; returns (figures, notes)."""
    write_run(root, run, pdk_root)
    ngspice(run, "seq_tb.sp")
    result = seq_check.check(seq_check.read_trace(run / "seq_tb.txt"))
    unknown, samples, reset_notes = reset_test(root, run)
    ended = {}
    for _, _, cause in result.runs:
        ended[cause] = ended.get(cause, 0) + 1
    notes = result.notes + reset_notes + [
        "note: cases are runs of the sequence, ended by " +
        ", ".join(f"{cause} {n}" for cause, n in sorted(ended.items())),
        f"note: reset test (Icarus): {unknown} unknown of {samples} output bits sampled",
        "note: the model runs on ldo.va's own parameter values; typical kit corner, 27 C"]
    figures = {"failures": result.failures, "cases": result.cases, "checks": result.checks,
               "out_err_pct": result.out_err_pct, "unknown_outputs": unknown}
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m rutile_wake.seq_bench [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rutile_wake.seq_bench: SIGNOFF_DIR is not set and no folder is given", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        figures, notes = run_bench(Path.cwd(), Path(folder).resolve(), pdk_root)
    except (BenchError, MeasurementError, OSError) as err:
        print(f"rutile_wake.seq_bench: {err}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
