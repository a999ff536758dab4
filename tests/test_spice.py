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


# Sequencer timing and the held loop node

@pytest.mark.parametrize("release, slot", [(1e-9, 34), (100e-9, 54)])
def test_first_slot_after_the_preset_hold(release, slot):
    # edge n rises at 2.5 ns + 5 n ns, and preset falls on the 34th edge after rst_n
    assert column.first_slot(release, 5e-9) == slot
    assert column.probe_cycle(release, 5e-9, 15) == slot + 28


def test_held_loop_node_ties_the_column_preset_low():
    held = column.column_control(held=True)
    driven = column.column_control(held=False)
    assert "vpreset preset_col 0 0" in held
    assert "vpreset preset_col preset_d 0" in driven
    assert held.count("\nvpreset") == driven.count("\nvpreset") == 1
    assert "xcol    clkcol stop preset_col " in held
