# ----------------------------------------------------------------------------
# test_spice.py   Tests of the bench runner and the control link
# ----------------------------------------------------------------------------
import pytest

from benches import column
from benches.spice import FAILED, values
from measure.linearity import MeasureError


@pytest.mark.parametrize("line", ["Error: no such vector v(tap33)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "/tmp/Work/build/rtl/tdc_control.vvp: Unable to open input file."])
def test_failed_run_is_seen(line):
    assert FAILED.search(f"Circuit: frame\n{line}\nNo. of Data Rows : 10\n")


def test_clean_run_passes():
    assert not FAILED.search("Circuit: frame\nconversion1_error_lsb = 0.3\nNo. of Data Rows : 10\n")


def test_values_in_order():
    assert values("a = 1\nb_q = 2.5e-3\na = 3\n") == {"a": [1.0, 3.0], "b_q": [2.5e-3]}
    assert values("a = 1\nbisect_q32 = 0\n", "bisect") == {"bisect_q32": [0.0]}


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        values("vlock = 0.5x\n")


def test_control_link_has_a_lower_case_name(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "tdc_control.vvp").write_text("")
    folder = tmp_path / "Run"
    folder.mkdir()
    monkeypatch.setattr(column, "ROOT", root)
    run = {"folder": folder}
    assert column.link_control(run, "tdc_control.vvp") == "tdc_control.vvp"
    assert column.link_control(run, "tdc_control.vvp") == "tdc_control.vvp"
    assert (folder / "tdc_control.vvp").resolve() == (root / "build" / "rtl" / "tdc_control.vvp").resolve()


def test_control_not_built_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(column, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="not built"):
        column.link_control({"folder": tmp_path}, "tdc_control.vvp")
