"""Running ngspice from the project's command benches (model, seq_tb).

write_spiceinit  the run folder's .spiceinit: one thread, the kit's OSDI models and one of ours
ngspice          ngspice -b on a deck in the run folder, refusing a non-zero exit or an error line
"""

import re
import subprocess
import time
from pathlib import Path


class BenchError(RuntimeError):
    """A run that failed or left nothing to read."""


def write_spiceinit(run, pdk_root, osdi):
    """.spiceinit in folder run: one thread, the kit's OSDI models, then osdi (a path)."""
    kit_osdi = sorted((Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not kit_osdi:
        raise BenchError(f"no OSDI models under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    run.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {p}" for p in kit_osdi] + [f"osdi {Path(osdi).resolve()}"]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(run, deck):
    """Run deck (a file in folder run) in batch into DECK.log; return (log text, wall seconds)."""
    log = run / (Path(deck).stem + ".log")
    t0 = time.perf_counter()
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    seconds = time.perf_counter() - t0
    text = log.read_text(errors="replace")
    errors = [ln for ln in text.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
    if rc != 0 or errors:
        raise BenchError(f"{log}: ngspice exit {rc}" + (f", {errors[0].strip()}" if errors else ""))
    return text, seconds
