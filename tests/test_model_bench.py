"""The model bench's readers of ngspice's logs, and the decks it writes."""

from pathlib import Path

import pytest

from rutile_wake import model_bench as mb

ROOT = Path(__file__).resolve().parents[1]


def test_echoed_reads_one_figure_and_refuses_garbage():
    log = "iq_a = 3.26103E-05\ncgate_f = 4.3e-13\n"
    assert mb.echoed(log, "iq_a", "amp.log") == pytest.approx(3.26103e-5)
    assert mb.echoed(log, "cgate_f", "amp.log") == pytest.approx(4.3e-13)
    with pytest.raises(mb.BenchError, match="no 'pullup_a"):
        mb.echoed(log, "pullup_a", "pass.log")
    with pytest.raises(mb.BenchError, match="not a number"):
        mb.echoed("iq_a = 3.2e-05x\n", "iq_a", "amp.log")
    with pytest.raises(mb.BenchError, match="not finite"):
        mb.echoed("iq_a = nan\n", "iq_a", "amp.log")


def test_transient_time_one_line_only():
    assert mb.transient_time("x\nTransient analysis time = 0.0142\n", "s") == pytest.approx(0.0142)
    with pytest.raises(mb.BenchError, match="found 0"):
        mb.transient_time("no such line\n", "s")
    with pytest.raises(mb.BenchError, match="found 2"):
        mb.transient_time("Transient analysis time = 1\nTransient analysis time = 2\n", "s")
    with pytest.raises(mb.BenchError, match="not a number"):
        mb.transient_time("Transient analysis time = fast\n", "s")


def test_transistor_step_deck_is_the_step_bench():
    deck = mb.transistor_step_deck(ROOT)
    step = (ROOT / "benches/step.sp").read_text()
    assert ".include ../ip/ldo.sp" not in deck
    assert ".include ../kit.inc" in deck
    assert f".include {(ROOT / 'ip/ldo.sp').resolve()}" in deck
    # the bench's own lines are all there, in order, with one rusage line after tran
    kept = [ln for ln in deck.splitlines()
            if ln not in (".include ../kit.inc", f".include {(ROOT / 'ip/ldo.sp').resolve()}",
                          "rusage trantime")]
    assert kept == [ln for ln in step.splitlines() if ln != ".include ../ip/ldo.sp"]
    lines = deck.splitlines()
    assert lines[lines.index("rusage trantime") - 1].startswith("tran ")


def test_model_line_needs_every_parameter():
    p = {k: 1.0 for k in mb.MODEL_PARAMETERS}
    line = mb.model_line(p)
    assert line.startswith(".model ldo_fit ldo (") and "gm1=1" in line and "rz=1" in line
    del p["cc"]
    with pytest.raises(mb.BenchError, match="cc"):
        mb.model_line(p)
