# ----------------------------------------------------------------------------
# test_line_model.py   Tests of the line model and its block decks
# ----------------------------------------------------------------------------
import pytest

from benches import line_blocks
from benches.spice import values
from measure.linearity import MeasureError, dnl_inl_from_histogram, read_histogram, worst
from measure.model_figures import read_columns

ROWS = [(0.475, 286.352, 355.120), (0.525, 175.550, 244.398), (0.575, 118.553, 187.404),
        (0.625, 92.493, 161.341), (0.675, 81.165, 150.011)]

IDEAL = {"period_ps": 5000.0, "offset_ps": 130.0, "capture_ps": 35.0, "threshold_ps": 130.0,
         "threshold_last_ps": 130.0, "pump_up_v": 0.25e-3, "pump_down_v": 0.25e-3, "follower_gain": 0.95,
         "follower_tau_ps": 700.0, "shrink_sigma_ps": 0.0, "threshold_sigma_ps": 0.0, "idle_shift_ps": 0.0,
         "seed": 1, "sweep_seeds": 2, "stops_per_lsb": 8, "average_targets": 8, "average_shots": 64,
         "slots_between": 8, "photon_spread_ps": 425.0}


def agree(tmp_path, vbias, width=8000.0, last=32):
    settings = {"vbias_v": vbias, "width_ps": width, "first_tap": 1, "last_tap": last}
    log = line_blocks.run_model({"folder": tmp_path}, "agree_tb", ROWS, settings,
                                sources=("line_table.sv", "shrink_line_model.sv"))
    return values(log)["model_shrink_ps"][-1]


# Line model

def test_model_line_at_a_table_point(tmp_path):
    assert agree(tmp_path, 0.575) == pytest.approx(118.553, abs=1e-3)


def test_model_line_between_points(tmp_path):
    middle = agree(tmp_path, 0.600)
    assert 92.493 < middle < 118.553
    assert middle == pytest.approx((118.553 * 92.493) ** 0.5, rel=0.02)


def test_model_pulse_that_dies_fails(tmp_path):
    with pytest.raises(MeasureError, match="agree_tb"):
        agree(tmp_path, 0.575, width=2000.0)


def test_ideal_column_is_linear(tmp_path):
    log = values(line_blocks.run_model({"folder": tmp_path}, "model_tb", ROWS, IDEAL))
    assert log["model_done"] == [1.0]
    assert log["dither_ps"][-1] < 20.0
    counts = read_histogram(tmp_path / "density.txt")
    dnl, inl = dnl_inl_from_histogram(counts[1:-1])
    assert worst(dnl) <= 2 / 8 + 1e-9
    assert worst(inl) <= 0.3
    assert len(read_columns(tmp_path / "seeds.txt", 33)) == 2


def test_missing_setting_fails(tmp_path):
    settings = dict(IDEAL)
    del settings["capture_ps"]
    with pytest.raises(MeasureError, match="model_tb"):
        line_blocks.run_model({"folder": tmp_path}, "model_tb", ROWS, settings)


# Block decks

def test_stage_table_measures_the_third_stage():
    run = {"header": "h.spice", "netlist": "c.spice", "vdd": 1.2}
    text = line_blocks.stage_table_deck(run, (0.5, 0.6))
    assert text.count("sg13g2_buf_1") == 3
    assert "xs2_3 t2_2 t2_3 vbias2 vdd 0 shrink_stage" in text
    assert "trig v(t1_2) val=0.6 rise=1 targ v(t1_3) val=0.6 rise=1" in text


def test_mismatch_header_swaps_the_mos_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
                      ".lib /kit/cornerRES.lib res_wcs\n.option seed=3\n")
    path = line_blocks.mismatch_header({"header": str(header), "folder": tmp_path})
    text = path.read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text and "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "res_wcs\n" in text and ".option seed=3" in text


def test_header_of_another_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nokit/models.lib tt\n")
    with pytest.raises(MeasureError, match="MOS sections"):
        line_blocks.mismatch_header({"header": str(header), "folder": tmp_path})
