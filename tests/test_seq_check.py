"""The sequencer's check against clocked traces whose right outputs are worked out by hand."""

import numpy as np
import pytest

from rutile_wake import MeasurementError
from rutile_wake.seq_check import VECTORS, Trace, check, read_trace

NS = 1e-9
VDD = 1.2


def edge(k):
    """Rising clock edge k crosses vdig/2 at 51 ns + k * 100 ns."""
    return (51 + 100 * k) * NS


def after(k):
    """An output that a clock edge sets moves 2 ns after it."""
    return edge(k) + 2 * NS


def wave(t, moves, start=0):
    """A logic level that starts at start and toggles at each time in moves, over 1 ns."""
    xs, ys, level = [t[0]], [start * VDD], start
    for m in sorted(moves):
        xs += [m, m + NS]
        ys += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    xs.append(t[-1])
    ys.append(level * VDD)
    return np.interp(t, xs, ys)


# The trace, by hand (A = 3, B = 4, READY = 24). en sampled high first at edge j reaches the
# sequence at edge j + 2: cycle 0.
#   rst_n low from 0 to 290 ns (edges 0 .. 2 in reset)
#   en up 480 ns (first sampled at edge 5): cycle 0 at edge 7, en_amp at 10, boost off at 11,
#     ready at 31; en down 4080 ns (last sampled high at 40): last cycle 35 at edge 42, all off
#     after edge 43
#   en up 4680 ns (edge 47): cycle 0 at 49, en_amp 52, boost off 53; down 5580 ns (last high at
#     55): last cycle 8 at edge 57, off after 58
#   en up 6080 ns (edge 61): cycle 0 at 63, en_amp 66, boost off 67, ready 87; an rst_n pulse
#     9060 .. 9120 ns between edges 90 and 91: all off at once; cycle 0 again at 93, en_amp 96,
#     boost off 97; the trace ends 60 ns after edge 100
EN = [480, 4080, 4680, 5580, 6080]
RST = [290, 9060, 9120]
RIGHT = {
    "en_bias": [after(7), after(43), after(49), after(58), after(63), 9062 * NS, after(93)],
    "en_amp": [after(10), after(43), after(52), after(58), after(66), 9062 * NS, after(96)],
    "boost": [after(7), after(11), after(49), after(53), after(63), after(67), after(93),
              after(97)],
    "ready": [after(31), after(43), after(87), 9062 * NS],
}
JUDGED_EDGES = 100                 # edges 0 .. 99: in reset, or past edge 1
CHECKS = 8 * JUDGED_EDGES + 4 + 1  # each edge; the rst_n pulse; the regulation


def trace(outputs=None, en=EN, rst=RST, out=None, clk=True, vin_ok=None):
    t = np.arange(0, 10111, 0.5) * NS
    outputs = {**RIGHT, **(outputs or {})}
    clock = (np.interp(np.mod(t - 50 * NS, 100 * NS), [0, 2 * NS, 50 * NS, 52 * NS, 100 * NS],
                       [0, VDD, VDD, 0, 0]) if clk else np.zeros_like(t))
    return Trace(t=t, clk=clock, rst_n=wave(t, [m * NS for m in rst]),
                 en=wave(t, [m * NS for m in en]),
                 vin_ok=np.full_like(t, VDD) if vin_ok is None else vin_ok,
                 outputs={name: wave(t, moves) for name, moves in outputs.items()},
                 vdig=np.full_like(t, VDD), out=np.full_like(t, 1.2) if out is None else out,
                 vref=np.full_like(t, 1.2))


def moved(name, old, new):
    return {name: sorted(new if m == old else m for m in RIGHT[name])}


def test_right_sequence_passes_every_check():
    r = check(trace(), cover=False)
    assert (r.failures, r.checks, r.cases) == (0, CHECKS, 4), r.notes
    assert r.runs == [(7, 35, "en"), (49, 8, "en"), (63, 27, "rst_n"), (93, 7, "end")]
    assert r.out_err_pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("new, failures", [(after(30), 1), (after(32), 1)])
def test_ready_one_cycle_early_or_late(new, failures):
    r = check(trace(moved("ready", after(31), new)), cover=False)
    assert r.failures == failures and "ready" in r.notes[0]


def test_boost_released_before_the_amplifier():
    # boost off after edge 9 (cycle 2): wrong at edges 9 and 10, and off before en_amp at 9
    r = check(trace(moved("boost", after(11), after(9))), cover=False)
    assert r.failures == 3
    assert sum("boost off before en_amp on" in n for n in r.notes) == 1


def test_amplifier_not_cleared_on_an_enable_fall():
    # en_amp off one edge late (after 44): wrong at edge 43, and on without en_bias there
    r = check(trace(moved("en_amp", after(43), after(44))), cover=False)
    assert r.failures == 2
    assert "edge 43" in r.notes[0] and "en_amp on without en_bias" in r.notes[1]


def test_missed_restart():
    # the second run goes on from where the first stopped: en_amp at its cycle 0 (edge 49)
    r = check(trace(moved("en_amp", after(52), after(49))), cover=False)
    assert r.failures == 3 and all("en_amp = 1, expected 0" in n for n in r.notes)


@pytest.mark.parametrize("new", [after(6), after(8)])
def test_synchroniser_latency_is_exact(new):
    # en_bias one edge early (a stage skipped) or late (a third stage)
    r = check(trace(moved("en_bias", after(7), new)), cover=False)
    assert r.failures >= 1 and "edge" in r.notes[0]


def test_reset_that_waits_for_the_clock():
    # cleared at edge 91 instead of at once: en_bias, en_amp and ready wrong at edge 90 and at
    # the pulse (boost is already off)
    late = {name: sorted(after(91) if m == 9062 * NS else m for m in RIGHT[name])
            for name in ("en_bias", "en_amp", "ready")}
    r = check(trace(late), cover=False)
    assert r.failures == 6 and sum("rst_n fall" in n for n in r.notes) == 3


def test_output_at_mid_level_fails():
    tr = trace()
    tr.outputs["ready"][(tr.t > 5 * 1e-6) & (tr.t < 5.2e-6)] = 0.6
    r = check(tr, cover=False)
    assert r.failures >= 1 and "mid-level" in r.notes[0]


# vin_ok low (the guard's trip) clears every flop at once, however short it is, and the sequence
# restarts from cycle 0 with the boost two or three edges after vin_ok returns. Each case: vin_ok
# low from LOW_NS[0] to LOW_NS[1], the right outputs worked out by hand, and the runs.
#   pulse_a    1080 .. 1100 ns, between edge 10 (cycle 3: en_amp on, boost still on) and edge
#              11: all off at 1082 ns; edges 11 and 12 see the cleared synchroniser; cycle 0
#              again at edge 13, en_amp 16, boost off 17, ready 37; off after 43 (en)
#   pulse_ready 3570 .. 3590 ns, between edge 35 (cycle 28, ready on) and 36: all off at 3572
#              ns, ready with them; cycle 0 at 38, en_amp 41, boost off 42 (cycle 4, the last);
#              off after 43
#   long       2080 .. 2380 ns, across edges 21 .. 23: all off at 2082 ns (edge 20, cycle 13,
#              is the last, before ready); edges 21 .. 25 see a clear within their two edges;
#              cycle 0 at 26, en_amp 29, boost off 30; off after 43 at cycle 16, before ready
REST = {"en_bias": [after(49), after(58), after(63), 9062 * NS, after(93)],
        "en_amp": [after(52), after(58), after(66), 9062 * NS, after(96)],
        "boost": [after(49), after(53), after(63), after(67), after(93), after(97)],
        "ready": [after(87), 9062 * NS]}
LATER_RUNS = [(49, 8, "en"), (63, 27, "rst_n"), (93, 7, "end")]
TRIPS = {
    "pulse_a": ((1080, 1100), {
        "en_bias": [after(7), 1082 * NS, after(13), after(43)],
        "en_amp": [after(10), 1082 * NS, after(16), after(43)],
        "boost": [after(7), 1082 * NS, after(13), after(17)],
        "ready": [after(37), after(43)]},
        [(7, 3, "vin_ok pulse"), (13, 29, "en")]),
    "pulse_ready": ((3570, 3590), {
        "en_bias": [after(7), 3572 * NS, after(38), after(43)],
        "en_amp": [after(10), 3572 * NS, after(41), after(43)],
        "boost": [after(7), after(11), after(38), after(42)],
        "ready": [after(31), 3572 * NS]},
        [(7, 28, "vin_ok pulse"), (38, 4, "en")]),
    "long": ((2080, 2380), {
        "en_bias": [after(7), 2082 * NS, after(26), after(43)],
        "en_amp": [after(10), 2082 * NS, after(29), after(43)],
        "boost": [after(7), after(11), after(26), after(30)],
        "ready": []},
        [(7, 13, "vin_ok"), (26, 16, "en")]),
}


def tripped(case, outputs=None):
    """The trace of a TRIPS case, with its right outputs unless others are given."""
    (low, high), right, _ = TRIPS[case]
    right = {name: right[name] + REST[name] for name in right}
    tr = trace({**right, **(outputs or {})})
    tr.vin_ok = VDD - wave(tr.t, [low * NS, high * NS])
    return tr


@pytest.mark.parametrize("case", sorted(TRIPS))
def test_vin_ok_trip_restarts_from_cycle_0_with_the_boost(case):
    r = check(tripped(case), cover=False)
    assert (r.failures, r.checks, r.cases) == (0, CHECKS + 4, 5), r.notes
    assert r.runs == TRIPS[case][2] + LATER_RUNS


def test_short_trip_missed_by_the_sequencer_is_caught():
    # the outputs of a sequencer that only samples vin_ok at the clock: the pulse in
    # cycle 3 is not seen. Wrong: edge 10 (3 outputs on), 11 and 12 (en_bias, en_amp), 13 .. 15
    # (en_amp on, boost off: 2 each), 16 (boost off), ready at edges 31 .. 36 (6), and the 3
    # outputs still on 20 ns after the fall
    r = check(tripped("pulse_a", RIGHT), cover=False)
    assert r.failures == 23
    assert sum("vin_ok fall" in n for n in r.notes) == 0 and "edge 10" in r.notes[0]


def test_trip_cleared_only_at_the_next_edge_is_caught():
    # a clear of the synchroniser alone: the outputs fall after edge 11, not at once: wrong at
    # edge 10 (3) and 20 ns after the fall (3)
    late = {name: sorted(after(11) if m == 1082 * NS else m for m in
                         TRIPS["pulse_a"][1][name] + REST[name])
            for name in ("en_bias", "en_amp", "boost")}
    r = check(tripped("pulse_a", late), cover=False)
    assert r.failures == 6
    assert sum("vin_ok fall at 1.081 us" in n for n in r.notes) == 3


def test_restart_without_the_boost_is_caught():
    # cycle 0 again at edge 13 but the boost stays off: wrong at edges 13 .. 16, and boost off
    # before en_amp on at 13 .. 15
    boost = [after(7), 1082 * NS] + REST["boost"]
    r = check(tripped("pulse_a", {"boost": boost}), cover=False)
    assert r.failures == 7
    assert sum("boost off before en_amp on" in n for n in r.notes) == 3


def test_ready_that_stays_up_through_a_trip_is_caught():
    # ready on from edge 31 to 43: wrong at edges 35 .. 42 (8), out of order at 35 .. 41 (7:
    # without en_bias, then with boost on or en_amp off), and on 20 ns after the fall (1)
    r = check(tripped("pulse_ready", {"ready": [after(31), after(43)] + REST["ready"]}),
              cover=False)
    assert r.failures == 16
    assert "edge 35" in r.notes[0] and "ready = 1, expected 0" in r.notes[0]


def test_vin_ok_pulse_at_a_clock_edge_raises():
    tr = tripped("pulse_a")
    tr.vin_ok = VDD - wave(tr.t, [1080 * NS, 1148 * NS])    # returns 3 ns before edge 11
    with pytest.raises(MeasurementError, match="vin_ok crosses vdig/2"):
        check(tr, cover=False)


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_regulation_takes_the_worst_edge_in_either_order(worst_first, sign):
    tr = trace()
    early = (tr.t > edge(33) - 10 * NS) & (tr.t < edge(33))    # read for edge 32
    late = (tr.t > edge(40) - 10 * NS) & (tr.t < edge(40))     # read for edge 39
    tr.out[early] = 1.2 * (1 + sign * (0.03 if worst_first else 0.01))
    tr.out[late] = 1.2 * (1 - sign * (0.01 if worst_first else 0.03))
    r = check(tr, cover=False)
    assert r.out_err_pct == pytest.approx(3.0, rel=1e-6)
    assert r.failures == 1 and "from vref" in r.notes[0]


def test_regulation_within_two_percent_passes():
    tr = trace()
    tr.out[:] = 1.2 * 1.015
    assert check(tr, cover=False).failures == 0


def test_coverage_counts_each_case_missing():
    # ended by en at cycles 35 and 8, by rst_n at 27: missing are 24 enable-fall cycles, vin_ok
    # before and after ready, rst_n before ready, and a vin_ok pulse in each of the 4 spans
    r = check(trace())
    assert (r.failures, r.checks) == (31, CHECKS + 34)


def test_coverage_counts_a_vin_ok_pulse_in_its_span():
    # pulse_a ends a run at cycle 3 (from A to B - 1): one pulse span fewer missing
    r = check(tripped("pulse_a"))
    assert (r.failures, r.checks) == (30, CHECKS + 4 + 34)
    assert not any("from en_amp to the boost's release" in n for n in r.notes)


def test_no_clock_edges_raises():
    with pytest.raises(MeasurementError, match="clock edges"):
        check(trace(clk=False), cover=False)


def test_input_at_a_clock_edge_raises():
    with pytest.raises(MeasurementError, match="within 5 ns"):
        check(trace(en=[480, 4049.5, 4680, 5580, 6080]), cover=False)


def wrdata_text(tr, names=("time",) + VECTORS):
    cols = [tr.t, tr.clk, tr.rst_n, tr.en, tr.vin_ok] + [tr.outputs[n] for n in
            ("en_bias", "en_amp", "boost", "ready")] + [tr.vdig, np.full_like(tr.t, 3.3), tr.out,
                                                       tr.vref]
    head = "".join(f" {n:<22}" for n in names)
    rows = np.column_stack(cols)
    return head + "\n" + "\n".join("".join(f"{v: .15e} " for v in row) for row in rows) + "\n"


def test_reads_the_bench_table(tmp_path):
    path = tmp_path / "seq_tb.txt"
    path.write_text(wrdata_text(trace()))
    assert check(read_trace(path), cover=False).failures == 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_trace(tmp_path / "seq_tb.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "seq_tb.txt"
    text = wrdata_text(trace()).splitlines()
    path.write_text("\n".join(text[:50] + [text[50][:40]] + text[51:]) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_trace(path)


def test_vectors_in_another_order_raise(tmp_path):
    names = ("time",) + VECTORS[:4] + (VECTORS[5], VECTORS[4]) + VECTORS[6:]
    path = tmp_path / "seq_tb.txt"
    path.write_text(wrdata_text(trace(), names))
    with pytest.raises(MeasurementError, match="expected"):
        read_trace(path)


# --- the bench command: a run that cannot be made fails ---------------------------------------

def test_bench_without_its_build_fails(tmp_path, monkeypatch, capsys):
    from rutile_wake import seq_bench
    monkeypatch.chdir(tmp_path)                 # a root with no deck, wrapper or model
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert seq_bench.main([str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err


def test_bench_without_a_folder_is_a_usage_error(monkeypatch):
    from rutile_wake import seq_bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_bench.main([]) == 2
