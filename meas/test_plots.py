# ==============================================================================================
# test_plots.py: tests of the plot scripts' inputs
# ==============================================================================================
"""meas/plots.py and meas/records.py: the inputs they refuse."""
import pytest

import plots
import records
from figures import MeasError


def test_values_reads_rows_and_refuses_an_empty_table(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "stress_64_ones,fast vdd=3.465,1.25,V,extracted\n"
                                         "stress_64_ones,tt vdd=3.465,1.20,V,extracted\n")
    assert plots.values(str(tmp_path)) == {("stress_64_ones", "fast vdd=3.465"): 1.25,
                                           ("stress_64_ones", "tt vdd=3.465"): 1.20}
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasError):
        plots.values(str(tmp_path))


def test_one_file_or_an_error(tmp_path):
    (tmp_path / "a.raw").write_text("")
    (tmp_path / "b.raw").write_text("")
    assert plots.one(str(tmp_path / "a.raw")).endswith("a.raw")
    with pytest.raises(MeasError):
        plots.one(str(tmp_path / "*.raw"))
    with pytest.raises(MeasError):
        plots.one(str(tmp_path / "c.raw"))


def test_post_log_figures(tmp_path):
    (tmp_path / "post.log").write_text("swing_1_vpp = 0.37\nnote without a figure\nreading_1_vpp = 0.36\n")
    assert plots.figures_of(str(tmp_path / "post.log")) == {"swing_1_vpp": 0.37, "reading_1_vpp": 0.36}


def test_model_card_is_read_or_refused(tmp_path):
    (tmp_path / "model.inc").write_text("* fitted\n.model ms_driver_fit ms_driver gain=3.2 fp1=4e+09 "
                                        "fp2=4e+09 fz=2e+09 vknee=0.41 vos=-0.002 vcm=1.584\n")
    card = records.card(str(tmp_path))
    assert card["gain"] == 3.2 and card["vos"] == -0.002 and card["fz"] == 2e9
    (tmp_path / "model.inc").write_text("* nothing\n")
    with pytest.raises(MeasError):
        records.card(str(tmp_path))


def test_trim_table_reads_every_code_or_refuses(tmp_path):
    lines = [f" {k:.6e}  {0.25 * k + 0.01:.6e}" for k in range(-31, 32)]
    (tmp_path / "t.txt").write_text("\n".join(lines) + "\n")
    code, vg = plots.trim_table(str(tmp_path / "t.txt"))
    assert code[0] == -31 and code[-1] == 31 and abs(vg[62] - vg[0] - 15.5) < 1e-9
    (tmp_path / "t.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasError):
        plots.trim_table(str(tmp_path / "t.txt"))
    (tmp_path / "t.txt").write_text("\n".join(lines[::-1]) + "\n")
    with pytest.raises(MeasError):
        plots.trim_table(str(tmp_path / "t.txt"))
    (tmp_path / "t.txt").write_text("\n".join(lines[:5] + [" -2.6e+01 garbled"] + lines[6:]) + "\n")
    with pytest.raises(MeasError):
        plots.trim_table(str(tmp_path / "t.txt"))

