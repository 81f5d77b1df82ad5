"""tools.datasheet: the parts that compute (grouping, status, folders, figures), not the pictures."""

import numpy as np
import pytest

from tools import datasheet as ds

CORNERS = ["tt", "ss_cold", "ff_hot"]
CSV = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(CSV + text)
    return ds.read_values(path, CORNERS)


def test_min_typ_max_both_orders(tmp_path):
    up = ("pm,tt iload=0.0001,71,deg,schematic\npm,tt iload=0.003,115,deg,schematic\n"
          "pm,ss_cold iload=0.0001,80,deg,schematic\npm,ff_hot iload=0.003,60,deg,schematic\n")
    down = "".join(reversed(up.splitlines(keepends=True)))
    for text in (up, down):
        lo, typ, hi, where = ds.summary(values(tmp_path, text)["pm"], CORNERS)
        assert (lo, hi) == ("60", "115")
        assert "71 (0.1 mA)" in typ and "115 (3 mA)" in typ
        assert where == "tt, ss_cold, ff_hot; " + "; ".join(
            ("0.1 mA", "3 mA") if text is up else ("3 mA", "0.1 mA"))


def test_typ_is_the_tt_value_not_the_least(tmp_path):
    rows = values(tmp_path, "t,ff_hot,1.0,us,schematic\nt,tt,2.5,us,schematic\nt,ss_cold,3.0,us,schematic\n")
    assert ds.summary(rows["t"], CORNERS) == ("1", "2.5", "3", "tt, ss_cold, ff_hot")


def test_samples_and_sigma_at_tt(tmp_path):
    text = "".join(f"b,tt sample {k},{v},ns,configured\n" for k, v in ((1, 200), (2, 150), (3, 180)))
    text += "b,ss_cold sample 1,260,ns,configured\n"
    text += ("v,\"tt iload=0.0001 vdd=2.7, 3sigma of 30 samples\",1.19,V,schematic\n"
             "v,\"tt iload=0.0001 vdd=2.7, 3sigma of 30 samples\",1.21,V,schematic\n"
             "v,\"tt iload=0.003 vdd=2.7, 3sigma of 30 samples\",1.18,V,schematic\n"
             "v,\"tt iload=0.003 vdd=2.7, 3sigma of 30 samples\",1.20,V,schematic\n")
    rows = values(tmp_path, text)
    assert ds.summary(rows["b"], CORNERS)[:3] == ("150", "150 to 200 (3 samples)", "260")
    lo, typ, hi, _ = ds.summary(rows["v"], CORNERS)
    assert (lo, hi) == ("1.18", "1.21")
    assert typ == "1.18 to 1.21 (mean -+ 3 sigma at 2 conditions)"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ds.DatasheetError, match="not a number"):
        values(tmp_path, "pm,tt,seventy,deg,schematic\n")
    with pytest.raises(ds.DatasheetError, match="names no corner"):
        values(tmp_path, "pm,nokit_hot,70,deg,schematic\n")
    (tmp_path / "bad.csv").write_text("row,value\npm,70\n")
    with pytest.raises(ds.DatasheetError, match="columns"):
        ds.read_values(tmp_path / "bad.csv", CORNERS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.read_values(tmp_path / "values.csv", CORNERS)
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.read_status(tmp_path / "table.md")
    assert ds.main([str(tmp_path / "no_run")]) == 1
    (tmp_path / "run").mkdir()
    assert ds.main([str(tmp_path / "run")]) == 1


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 50 | 71.5 | deg | tt | 71.5 | 117 | met on the schematic |
| Dip overshoot | at most 1.236 | 1.57 | V | ff_hot | 1.32 | 1.57 | missed on the schematic |
"""


def test_status_and_pending(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    status = ds.read_status(tmp_path / "table.md")
    assert status["Dip overshoot"]["Status"] == "missed on the schematic"
    assert status["Phase margin"]["Limit"] == "at least 50"
    (tmp_path / "pending").write_text(
        "ldo:spec:dip_deep_vout   unmet after three recorded attempts (guard): out 1.57 V\n"
        "ldo:spec:vout/schematic  held to the schematic until drawn\n"
        "seq_tb                   not built yet\n")
    entries = ds.read_pending(tmp_path / "pending")
    assert ds.pending_for("dip_deep_vout", entries).startswith("unmet after")
    assert ds.pending_for("vout", entries) == "held to the schematic until drawn"
    assert ds.pending_for("dip_deep", entries) is None
    assert ds.pending_for("seq_tb", entries) is None
    assert ds.first_words("unmet after three recorded attempts (guard): out") == \
        "unmet after three recorded attempts"


def test_condition_words():
    # each key in its unit, in the order given; an unknown key stays as written
    assert ds.words("iload=0.0001 vdd=2.7") == "0.1 mA, VIN 2.7 V"
    assert ds.words("den=6e-06 tr=2e-06") == "en 6 us after VIN 2.7 V, VIN ramp 2 us"
    assert ds.words("tr=0.0001 den=2e-06") == "VIN ramp 100 us, en 2 us after VIN 2.7 V"
    assert ds.words("toff=5e-07") == "0.5 us off"
    assert ds.words("toff=2e-06 rload=12000") == "2 us off, 12000 Ohm"
    assert ds.words("up=1") == "up=1"


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE.replace(" Status |", " State |", 1))
    with pytest.raises(ds.DatasheetError, match="header"):
        ds.read_status(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(TABLE + "| cut | line |\n")
    with pytest.raises(ds.DatasheetError, match="columns"):
        ds.read_status(tmp_path / "table.md")


def test_run_folder_names():
    assert ds.parse_run_folder("ss_cold_iload_0.0001_vdd_2.7_sample_12", CORNERS) == \
        ("ss_cold", "iload=0.0001 vdd=2.7", 12)
    assert ds.parse_run_folder("tt", CORNERS) == ("tt", "", None)
    assert ds.normal("vdd=2.7 iload=1e-4") == "iload=0.0001 vdd=2.7"
    with pytest.raises(ds.DatasheetError):
        ds.parse_run_folder("nokit_iload_0.0001", CORNERS)
    with pytest.raises(ds.DatasheetError):
        ds.parse_run_folder("tt_iload", CORNERS)


def test_one_figure_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_v              =  1.203359e+00 from=  8.0e-06 to=  1.0e-05\n"
                   "vout_v = 1.2033590000e+00\n")
    assert ds.one_figure(log, "vout_v") == pytest.approx(1.203359)
    log.write_text("vout_v = 1.2\nvout_v = 1.3\n")
    with pytest.raises(ds.DatasheetError, match="2 lines"):
        ds.one_figure(log, "vout_v")
    log.write_text("note: no figure\n")
    with pytest.raises(ds.DatasheetError, match="0 lines"):
        ds.one_figure(log, "vout_v")
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.one_figure(tmp_path / "none.log", "vout_v")


def test_step_level_is_the_level_before_the_rise():
    t = np.linspace(0, 20e-6, 2001)
    i = np.interp(t, [0, 10e-6, 11e-6, 20e-6], [0, 0, 2.9e-3, 2.9e-3])
    # 1.0 V until 8 us (outside the 1 us before the edge), 1.2 V up to the edge, then 1.1 V
    v = np.select([t < 8e-6, t < 10.2e-6], [1.0, 1.2], 1.1)
    assert ds.step_level(t, v, i) == pytest.approx(1.2, abs=1e-3)


def wake_folders(run, cases):
    """Wake run folders as the sign-off leaves them, each with a wake.txt and a gate.txt of
    a small made-up wake-up (en at 1 us, out rising to 1.2 V, gate falling to VIN - 1 V)."""
    t = np.linspace(0, 5e-6, 60)
    en = np.where(t > 1e-6, 1.2, 0.0)
    out = 1.2 * np.clip((t - 1.3e-6) / 0.5e-6, 0, 1)
    step = lambda at: np.where(t > at, 1.2, 0.0)
    for name in cases:
        d = run / "spec" / "wake" / name
        d.mkdir(parents=True)
        wake = np.column_stack([t, en, out, step(3.6e-6)])
        np.savetxt(d / "wake.txt", wake, header="time v(en) v(out) v(ready)", comments="")
        gate = np.column_stack([t, 3.3 - np.clip((t - 1.2e-6) / 0.3e-6, 0, 1),
                                step(1.2e-6), step(1.5e-6), step(1.2e-6) - step(1.6e-6),
                                np.full_like(t, 3.3)])
        np.savetxt(d / "gate.txt", gate, comments="",
                   header="time v(xdut.gate) v(en_bias) v(en_amp) v(boost) v(vin)")


def test_wake_plot_reads_the_default_run_and_keeps_titles_inside(tmp_path, monkeypatch):
    # 400 Ohm is the wake bench's default load: its runs are the corner's folder alone
    wake_folders(tmp_path, [c + s for c in CORNERS for s in ("", "_rload_12000")])
    seen = []
    close = ds.plt.close

    def look_then_close(fig):                # the figure as saved, laid out and drawn
        renderer = fig.canvas.get_renderer()
        for ax in fig.axes:
            box = ax.title.get_window_extent(renderer)
            seen.append((ax.get_title(), box.x0, box.x1, fig.bbox.x1))
        close(fig)

    monkeypatch.setattr(ds.plt, "close", look_then_close)
    ds.wake_plot(tmp_path, CORNERS, tmp_path / "ds_wake.png", "a test")
    assert (tmp_path / "ds_wake.png").is_file()
    assert len(seen) == 6
    for title, x0, x1, right in seen:
        assert title and 0 <= x0 and x1 <= right, f"title '{title}' leaves the figure"


def test_wake_plot_missing_run_fails(tmp_path):
    # the runs of a former form (400 Ohm as a condition) are not the default run
    wake_folders(tmp_path, [c + s for c in CORNERS for s in ("_rload_400", "_rload_12000")])
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.wake_plot(tmp_path, CORNERS, tmp_path / "ds_wake.png", "a test")


def test_not_met_lists_misses_and_pending_or_says_none():
    from tools.datasheet import not_met
    rows = [{"name": "pm", "about": "Phase margin"}, {"name": "iq", "about": "Quiescent"}]
    met = {"Status": "met", "Worst": "71", "Unit": "deg", "Where": "tt", "Limit": "at least 50"}
    miss = {"Status": "not met", "Worst": "65", "Unit": "uA", "Where": "ff_hot", "Limit": "at most 60"}
    text = not_met(rows, {"Phase margin": met, "Quiescent": met}, [])
    assert "Every row is met" in text and "signoff/pending is empty" in text
    text = not_met(rows, {"Phase margin": met, "Quiescent": miss}, [("ldo:spec:iq", "over at ff_hot")])
    assert "`iq` (at most 60): not met, worst 65 uA at ff_hot." in text
    assert "`pm`" not in text and "Every row is met" not in text
    assert "- `ldo:spec:iq`: over at ff_hot" in text and "is empty" not in text


def test_load_config_drawn_cells_from_library_default_and_cell_entries(tmp_path):
    limits = tmp_path / "lim.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "pm"\nfigure = "loop.pm_deg"\nmin = 50\n')
    cfg = tmp_path / "cfg.toml"
    cfg.write_text(f'include = "{limits}"\n[library]\ncells = ["ea", "pass"]\nlayout = "x/{{cell}}.gds"\n'
                   '[[cell]]\nname = "ldo"\nlayout = "x/ldo.gds"\n[[cell]]\nname = "sg13g2_buf_1"\n')
    rows, corners, drawn, cells = ds.load_config(cfg)
    assert [r["name"] for r in rows] == ["pm"] and corners == ["tt"]
    assert cells == ["ea", "pass", "ldo", "sg13g2_buf_1"]
    assert drawn == ["ea", "pass", "ldo"]
    cfg.write_text(f'include = "{limits}"\n[library]\ncells = ["ea", "pass"]\n'
                   '[[cell]]\nname = "ea"\nlayout = "x/ea.gds"\n')
    assert ds.load_config(cfg)[2:] == (["ea"], ["ea", "pass"])
