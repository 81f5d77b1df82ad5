"""The sequencer's self-check: its outputs, clock edge by clock edge, against the wake-up sequence.

The reference is the sequence as architecture.md (section 3) states it, written here on its own:

  - The enable is en & vin_ok, taken through two flops: the level sampled at clock edge j reaches
    the sequence at edge j + 2, so that sync[k] = (en & vin_ok at edge k - 2), and it is 0 if
    rst_n or vin_ok was low at any time from edge k - 2 up to edge k (either clears both flops
    at once, however short it is: a vin_ok pulse that spans no clock edge counts, R-10).
  - Cycle n is the n-th consecutive edge with sync = 1 (cycle 0 is the first). After the edge of
    cycle n: en_bias = 1; boost = 1 while n < B; en_amp = 1 from n = A; ready = 1 from n = READY.
  - After an edge with sync = 0 every output is 0, and the next sync = 1 is cycle 0 again. So an
    enable fall clears every output on one clock edge of the synchronised enable, and a new rise
    restarts from cycle 0.
  - rst_n low or vin_ok low (a clear): every output is 0 at once, between clock edges too, and
    the sequence restarts from cycle 0, with the boost, two or three edges after the clear ends.

From an asynchronous en edge to en_bias this gives 2 to 3 clock periods, and no other latency
passes. The design's values are A = 3 and B = 4 (DESIGN.md) and READY = 24 (the specification).

The check reads one wrdata table (time, then v(clk) v(rst_n) v(en) v(vin_ok) v(en_bias)
v(en_amp) v(boost) v(ready) v(vdig) v(vin) v(out) v(vref)) and counts these checks:

  edge      at each clock edge k, each output read 5 ns before edge k + 1 against the reference
            (4 a edge), and the order, read from the outputs alone (4 a edge): en_amp only with
            en_bias; boost only with en_bias; boost off while en_bias is on only with en_amp on;
            ready only with en_bias and en_amp on and boost off. A level between 20 % and 80 %
            of vdig is neither 0 nor 1 and fails.
  clear     each rst_n or vin_ok fall clear of the next clock edge: every output below 20 % of
            vdig 20 ns after it (4 a fall).
  coverage  the trace holds a run of the sequence ended by an enable fall at each cycle
            0 .. READY; runs ended by a vin_ok low that spans a clock edge before and after
            ready; runs ended by a vin_ok pulse between two clock edges at a cycle before A,
            from A to B - 1, from B to READY - 1, and from READY on; runs ended by rst_n before
            and after ready; an rst_n pulse between two clock edges (one check each; left out
            with cover=False, for a trace that holds only some cases).
  regulate  in the first run that reaches ready: out within 2 % of vref at every edge from
            ready on (one check).

A case is a run of the sequence (consecutive edges with sync = 1), ended by an enable fall, by
vin_ok ("vin_ok": low at a clock edge; "vin_ok pulse": low only between two edges), by rst_n or
by the end of the trace. An input (en, vin_ok, rst_n) that crosses vdig/2 within 5 ns of a
clock edge, or stands between 20 % and 80 % of vdig at one, is a bench that cannot be judged,
and raises MeasurementError, as do a trace with fewer than three clock edges and a table not in
the layout above.
"""

from dataclasses import dataclass, field

import numpy as np

from rutile_wake import MeasurementError
from rutile_wake.readers import read_table

A = 3          # en_amp at cycle A (DESIGN.md)
B = 4          # boost released at cycle B > A (DESIGN.md)
READY = 24     # ready after 24 clock cycles (specification)

VECTORS = ("v(clk)", "v(rst_n)", "v(en)", "v(vin_ok)", "v(en_bias)", "v(en_amp)", "v(boost)",
           "v(ready)", "v(vdig)", "v(vin)", "v(out)", "v(vref)")
OUTPUTS = ("en_bias", "en_amp", "boost", "ready")
MARGIN = 5e-9            # an input edge this close to a clock edge cannot be judged
READ_BEFORE = 5e-9       # outputs are read this long before the next clock edge
RESET_DELAY = 20e-9      # every output low this long after rst_n falls
LOW, HIGH = 0.2, 0.8     # logic levels, as fractions of vdig
REGULATION = 0.02        # out within 2 % of vref once ready
MAX_NOTES = 8


@dataclass
class Trace:
    t: np.ndarray
    clk: np.ndarray
    rst_n: np.ndarray
    en: np.ndarray
    vin_ok: np.ndarray
    outputs: dict          # name -> voltage, OUTPUTS
    vdig: np.ndarray
    out: np.ndarray
    vref: np.ndarray


@dataclass
class Result:
    failures: int = 0
    checks: int = 0
    cases: int = 0
    out_err_pct: float = float("nan")
    notes: list = field(default_factory=list)
    runs: list = field(default_factory=list)   # (first edge, last cycle, ended by)

    def check(self, ok, note):
        self.checks += 1
        if not ok:
            self.failures += 1
            if len(self.notes) < MAX_NOTES:
                self.notes.append(f"note: {note}")


def read_trace(path):
    """The bench's wrdata table as a Trace; refuses a missing, garbled or differently laid out one."""
    table = read_table(path, "time", ("real",) * len(VECTORS))
    if table.names != VECTORS:
        raise MeasurementError(f"{path}: vectors {list(table.names)}, expected {list(VECTORS)}")
    v = dict(zip(VECTORS, table.vectors))
    return Trace(table.x, v["v(clk)"], v["v(rst_n)"], v["v(en)"], v["v(vin_ok)"],
                 {name: v[f"v({name})"] for name in OUTPUTS}, v["v(vdig)"], v["v(out)"],
                 v["v(vref)"])


def crossings(t, y, level, rising):
    """Times at which y crosses level upwards (rising) or downwards, by linear interpolation."""
    above = y > level
    k = np.nonzero(above[1:] != above[:-1] if rising is None else
                   (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def _low_intervals(t, y, level):
    """The intervals [start, end] over which y is below level."""
    falls = list(crossings(t, y, level, False))
    rises = list(crossings(t, y, level, True))
    if y[0] <= level:
        falls.insert(0, t[0])
    if len(rises) < len(falls):
        rises.append(t[-1])
    return list(zip(falls, rises))


def _low_in(intervals, t0, t1):
    """Whether one of the intervals meets [t0, t1]."""
    return any(a <= t1 and b >= t0 for a, b in intervals)


def _spans_no_edge(interval, edges):
    """Whether the interval [start, end] holds no clock edge."""
    a, b = interval
    return not np.any((edges >= a) & (edges <= b))


def _level(v, vdd):
    """1, 0, or None for a level between LOW and HIGH of vdd."""
    if v >= HIGH * vdd:
        return 1
    if v <= LOW * vdd:
        return 0
    return None


def expected(sync_run, a=A, b=B, ready=READY):
    """The outputs after an edge at which the synchronised enable has been 1 for sync_run
    consecutive edges (0: it is 0 at this edge)."""
    if sync_run == 0:
        return dict.fromkeys(OUTPUTS, 0)
    n = sync_run - 1
    return {"en_bias": 1, "en_amp": int(n >= a), "boost": int(n < b), "ready": int(n >= ready)}


def check(trace, a=A, b=B, ready=READY, cover=True):
    """Every check above on trace (the coverage checks only with cover); returns a Result."""
    t = trace.t
    vdd = float(np.median(trace.vdig))
    if not vdd > 0.5:
        raise MeasurementError(f"vdig is {vdd:.3g} V: no logic supply in the trace")
    half = 0.5 * vdd
    edges = crossings(t, trace.clk, half, True)
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising clock edges in the trace, at least 3 needed")
    for name, y in (("en", trace.en), ("vin_ok", trace.vin_ok), ("rst_n", trace.rst_n)):
        moves = crossings(t, y, half, None)
        for e in edges:
            near = moves[np.abs(moves - e) < MARGIN]
            if near.size:
                raise MeasurementError(f"{name} crosses vdig/2 at {near[0] * 1e6:.4f} us, within "
                                       f"{MARGIN * 1e9:.0f} ns of the clock edge at {e * 1e6:.4f} us")
            if _level(np.interp(e, t, y), vdd) is None:
                raise MeasurementError(f"{name} is neither 0 nor 1 at the clock edge at {e * 1e6:.4f} us")

    resets = _low_intervals(t, trace.rst_n, half)
    trips = _low_intervals(t, trace.vin_ok, half)
    clears = resets + trips                 # each clears every flop at once
    en_k = np.interp(edges, t, trace.en) > half
    ok_k = np.interp(edges, t, trace.vin_ok) > half
    enable = en_k & ok_k
    r = Result()

    # the reference, edge by edge: sync, its run length, and what ended each run
    run_len = np.zeros(len(edges), dtype=int)
    first = None
    for k in range(len(edges)):
        sync = k >= 2 and enable[k - 2] and not _low_in(clears, edges[k - 2], edges[k])
        run_len[k] = run_len[k - 1] + 1 if sync and k > 0 else int(sync)
        if sync and first is None:
            first = k
        if first is not None and not sync:
            hit = [iv for iv in trips if _low_in([iv], edges[k - 2], edges[k])]
            if _low_in(resets, edges[k - 2], edges[k]):
                cause = "rst_n"
            elif hit and all(_spans_no_edge(iv, edges) for iv in hit):
                cause = "vin_ok pulse"
            elif hit:
                cause = "vin_ok"
            else:
                cause = "en"
            r.runs.append((first, int(run_len[k - 1]) - 1, cause))
            first = None
    if first is not None:
        r.runs.append((first, int(run_len[-1]) - 1, "end"))
    r.cases = len(r.runs)

    # each edge that has a next one: outputs against the reference, then their order
    for k in range(len(edges) - 1):
        read_at = edges[k + 1] - READ_BEFORE
        if _low_in(clears, edges[k], read_at):
            want = expected(0)
        elif k < 2:
            continue                       # no reset yet and no history: nothing is known
        else:
            want = expected(run_len[k], a, b, ready)
        got = {name: _level(np.interp(read_at, t, trace.outputs[name]), vdd) for name in OUTPUTS}
        where = f"edge {k} ({edges[k] * 1e6:.3f} us), " + (
            f"cycle {run_len[k] - 1}" if run_len[k] else "enable off")
        for name in OUTPUTS:
            shown = "mid-level" if got[name] is None else got[name]
            r.check(got[name] == want[name], f"{where}: {name} = {shown}, expected {want[name]}")
        bias, amp, boost, rdy = (got[name] for name in OUTPUTS)
        known = None not in got.values()
        r.check(known and (not amp or bias), f"{where}: en_amp on without en_bias")
        r.check(known and (not boost or bias), f"{where}: boost on without en_bias")
        r.check(known and (not (bias and not boost) or amp), f"{where}: boost off before en_amp on")
        r.check(known and (not rdy or (bias and amp and not boost)),
                f"{where}: ready without en_bias and en_amp on and boost off")

    # rst_n and vin_ok act at once: each fall clear of the next clock edge
    between = 0
    for source, intervals in (("rst_n", resets), ("vin_ok", trips)):
        for fall, rise in intervals:
            if fall == t[0]:
                continue                  # low from the start: power-up, judged at the edges
            later = edges[edges > fall]
            if later.size and later[0] < fall + RESET_DELAY + MARGIN:
                continue
            if source == "rst_n" and (later.size == 0 or rise < later[0]):
                between += 1
            at = fall + RESET_DELAY
            for name in OUTPUTS:
                level = np.interp(at, t, trace.outputs[name])
                r.check(level <= LOW * vdd, f"{source} fall at {fall * 1e6:.3f} us: {name} is "
                        f"{level:.3g} V {RESET_DELAY * 1e9:.0f} ns later")

    # coverage: the cases that the bench must hold
    if cover:
        ended = [(c, cause) for _, c, cause in r.runs]
        for c in range(ready + 1):
            r.check(any(x == "en" and last == c for last, x in ended),
                    f"no run ended by an enable fall at cycle {c}")
        for cause in ("vin_ok", "rst_n"):
            r.check(any(x == cause and last < ready for last, x in ended),
                    f"no run ended by {cause} before ready")
            r.check(any(x == cause and last >= ready for last, x in ended),
                    f"no run ended by {cause} after ready")
        for lo, hi, what in ((0, a, "before en_amp"), (a, b, "from en_amp to the boost's release"),
                             (b, ready, "from the boost's release to ready"),
                             (ready, None, "from ready on")):
            r.check(any(x == "vin_ok pulse" and last >= lo and (hi is None or last < hi)
                        for last, x in ended),
                    f"no run ended by a vin_ok pulse between two clock edges {what}")
        r.check(between > 0, "no rst_n pulse between two clock edges")

    # the model regulates once ready, in the first run that reaches it
    full = [(k0, last) for k0, last, _ in r.runs if last >= ready]
    errs = []
    if full:
        k0, last = full[0]
        for k in range(k0 + ready, min(k0 + last, len(edges) - 2) + 1):
            read_at = edges[k + 1] - READ_BEFORE
            vref = np.interp(read_at, t, trace.vref)
            errs.append(abs(np.interp(read_at, t, trace.out) - vref) / vref)
    if errs:
        r.out_err_pct = 100.0 * max(errs)
        r.check(max(errs) <= REGULATION, f"out {r.out_err_pct:.3g} % from vref while ready "
                f"(edges {k0 + ready} .. {k0 + last})")
    else:
        r.check(False, "no run reached ready: the regulation was not checked")
    return r
