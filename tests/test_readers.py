"""The wrdata reader: the exact layout of ngspice 45, and loud refusal of anything else."""

import numpy as np
import pytest

from rutile_wake import MeasurementError
from rutile_wake.readers import read_table, read_wrdata


def ngspice_text(names, rows, digits=8):
    """Text laid out byte for byte as ngspice 45 writes it with wr_singlescale and wr_vecnames
    (checked against its output for an .ac with a complex vector and a .tran with three)."""
    head = "".join(f" {n:<{digits + 7}}" for n in names)
    return "\n".join([head] + ["".join(f"{v: .{digits}e} " for v in r) for r in rows]) + "\n"


AC_NAMES = ["frequency", "tl", "tl"]
AC_ROWS = [[f, 1000 / (1 + (f / 1e3) ** 2), -1000 * (f / 1e3) / (1 + (f / 1e3) ** 2)]
           for f in np.logspace(1, 7, 13)]
TRAN_NAMES = ["time", "v(in)", "v(out)", "v(fb)"]
TRAN_ROWS = [[k * 1e-7, 1.0, 1 - np.exp(-k / 10), 1 - np.exp(-k / 20)] for k in range(12)]


def write(tmp_path, text, name="t.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_ac_complex_vector(tmp_path):
    table = read_table(write(tmp_path, ngspice_text(AC_NAMES, AC_ROWS)), "frequency", ["complex"])
    assert table.names == ("tl",)
    t = table.vectors[0]
    assert np.iscomplexobj(t) and t[0] == pytest.approx(complex(AC_ROWS[0][1], AC_ROWS[0][2]))
    assert table.x[-1] == pytest.approx(1e7)


def test_tran_three_real_vectors_at_15_digits(tmp_path):
    table = read_table(write(tmp_path, ngspice_text(TRAN_NAMES, TRAN_ROWS, digits=15)),
                       "time", ["real"] * 3)
    assert table.names == ("v(in)", "v(out)", "v(fb)")
    assert table.vectors[1][5] == pytest.approx(1 - np.exp(-0.5), abs=1e-15)


def test_mixed_real_and_complex(tmp_path):
    rows = [[r[0], abs(r[1]), r[1], r[2]] for r in AC_ROWS]
    table = read_wrdata(write(tmp_path, ngspice_text(["frequency", "m", "tl", "tl"], rows)))
    assert not np.iscomplexobj(table.vectors[0]) and np.iscomplexobj(table.vectors[1])


GARBLED = {
    "empty": ("", "empty file"),
    "blank": ("\n\n", "empty file"),
    "header only": (ngspice_text(TRAN_NAMES, []), "no data rows"),
    "nan": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace(" 1.00000000e+00", " nan", 1),
            "not a finite number"),
    "minus nan": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace(" 1.00000000e+00", " -nan", 1),
                  "not a finite number"),
    "inf": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace(" 1.00000000e+00", " inf", 1),
            "not a finite number"),
    "overflow": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace("1.00000000e+00", "1.0e+999", 1),
                 "non-finite"),
    "cut column": (ngspice_text(TRAN_NAMES, TRAN_ROWS).rsplit("\n", 2)[0].rsplit(" ", 2)[0] + "\n",
                   "a cut or extra column"),
    "extra column": (ngspice_text(TRAN_NAMES, TRAN_ROWS) + " 0.0" * 5 + "\n",
                     "a cut or extra column"),
    "text in a field": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace("1.00000000e+00", "1.0e+0O", 1),
                        "not a number"),
    "comma decimal": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace("1.00000000e+00", "1,0", 1),
                      "not a number"),
    "blank line inside": (ngspice_text(TRAN_NAMES, TRAN_ROWS).replace("\n", "\n\n", 3),
                          "0 fields"),
    "no wr_vecnames": (ngspice_text(TRAN_NAMES, TRAN_ROWS).split("\n", 1)[1], "set wr_vecnames"),
    "no wr_singlescale": (ngspice_text(["time", "v(out)", "time", "v(fb)"],
                                       [[r[0], r[2], r[0], r[3]] for r in TRAN_ROWS]),
                          "set wr_singlescale"),
    "scale alone": (ngspice_text(["time"], [[r[0]] for r in TRAN_ROWS]), "no vector"),
    "three columns of one name": (ngspice_text(["time", "a", "a", "a"], TRAN_ROWS), "more than two"),
    "name twice apart": (ngspice_text(["time", "a", "b", "a"], TRAN_ROWS), "written twice"),
    "repeated time": (ngspice_text(TRAN_NAMES, TRAN_ROWS[:5] + [TRAN_ROWS[4]] + TRAN_ROWS[5:]),
                      "repeats"),
    "time goes back": (ngspice_text(TRAN_NAMES, TRAN_ROWS[:5] + [TRAN_ROWS[6], TRAN_ROWS[5]]
                                    + TRAN_ROWS[7:]), "goes back"),
    "not text": (b"\xff\xfe\x00 time", "cannot be read as text"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_raises(tmp_path, case):
    content, message = GARBLED[case]
    path = tmp_path / "t.txt"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "loop.txt")


def test_line_number_is_named(tmp_path):
    text = ngspice_text(TRAN_NAMES, TRAN_ROWS).splitlines()
    text[4] = text[4].replace("1.00000000e+00", "x", 1)
    with pytest.raises(MeasurementError, match="line 5:"):
        read_wrdata(write(tmp_path, "\n".join(text) + "\n"))


def test_too_few_points_raises(tmp_path):
    with pytest.raises(MeasurementError, match="at least 10 needed"):
        read_table(write(tmp_path, ngspice_text(TRAN_NAMES, TRAN_ROWS[:9])), "time", ["real"] * 3)


def test_wrong_scale_raises(tmp_path):
    with pytest.raises(MeasurementError, match="expected 'frequency'"):
        read_table(write(tmp_path, ngspice_text(TRAN_NAMES, TRAN_ROWS)), "frequency", ["complex"])


@pytest.mark.parametrize("kinds", [["real"] * 2, ["real"] * 4, ["complex"]])
def test_wrong_vectors_raise(tmp_path, kinds):
    with pytest.raises(MeasurementError, match="expected"):
        read_table(write(tmp_path, ngspice_text(TRAN_NAMES, TRAN_ROWS)), "time", kinds)
