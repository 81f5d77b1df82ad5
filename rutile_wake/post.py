"""Post-processing after a bench's ngspice run; the sign-off tool reads what it prints.

    python3 -m rutile_wake.post loop|step|wake [FILE]

FILE defaults to $SIGNOFF_DIR/loop.txt (step.txt, wake.txt). Prints 'note: ...' lines, then one
'name = number' line per figure on stdout. Exits 1, with the reason on stderr, on any input that
cannot be measured; 2 on a wrong command line.

    loop  frequency, T (complex)            pm_deg, gm_db, f_unity_hz
    step  time, v(out), i_step              undershoot_mv [, overshoot_mv, release_peak_v]
    wake  time, v(en), v(out), v(ready)     t_settle_us, vout_max_v [, t_ready_us, ready_late_us]
"""

import os
import sys

from rutile_wake import MeasurementError, loop, transient
from rutile_wake.readers import read_table

BENCHES = {
    # bench: (default file, scale, vectors in order, measurement)
    "loop": ("loop.txt", "frequency", ("complex",), lambda x, v: loop.margins(x, *v)),
    "step": ("step.txt", "time", ("real",) * 2, lambda x, v: transient.undershoot(x, *v)),
    "wake": ("wake.txt", "time", ("real",) * 3, lambda x, v: transient.wake(x, *v)),
}


def measure(bench, path):
    """Read path as the bench's table and return (figures, notes)."""
    _, scale, kinds, measurement = BENCHES[bench]
    table = read_table(path, scale, kinds)
    return measurement(table.x, table.vectors)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m rutile_wake.post {'|'.join(BENCHES)} [FILE]", file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], BENCHES[bench][0])
    else:
        print("rutile_wake.post: SIGNOFF_DIR is not set and no file is given", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(bench, path)
    except MeasurementError as err:
        print(f"rutile_wake.post {bench}: {err}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
