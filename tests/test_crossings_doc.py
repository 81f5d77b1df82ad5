"""tools.crossings_doc: the record of the crossings run is written only from a whole run."""

from pathlib import Path

from tools import crossings_doc

ROOT = Path(__file__).resolve().parents[1]


def test_writes_header_and_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| row | tt |\n|---|---|\n| pm | 70 |\n")
    log = tmp_path / "run.log"
    log.write_text("PASS  spec\nSIGNOFF FAIL crossings: 1 failed\n")
    out = tmp_path / "crossings.md"
    assert crossings_doc.main([str(table), str(log), str(out)]) == 0
    text = out.read_text()
    assert "`SIGNOFF FAIL crossings: 1 failed`" in text
    assert text.endswith("| pm | 70 |\n")


def test_header_names_the_configuration_in_signoff():
    # the crossings are a configuration in signoff/, which CI's loop runs
    assert crossings_doc.CONFIG == "signoff/crossings.toml"
    assert (ROOT / crossings_doc.CONFIG).is_file()
    header = crossings_doc.HEADER.format(config=crossings_doc.CONFIG, date="d", verdict="v")
    header = " ".join(header.split())
    assert "`signoff run signoff/crossings.toml`" in header
    assert "crossings/crossings.toml" not in header.replace("signoff/crossings.toml", "")


def test_missing_table_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("SIGNOFF PASS x\n")
    out = tmp_path / "crossings.md"
    assert crossings_doc.main([str(tmp_path / "none.md"), str(log), str(out)]) == 1
    assert not out.exists()


def test_log_without_verdict_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| row |\n")
    log = tmp_path / "run.log"
    log.write_text("ngspice crashed\n")
    assert crossings_doc.main([str(table), str(log), str(tmp_path / "o.md")]) == 1
