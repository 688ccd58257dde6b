"""Shares of the output noise by block"""

import pytest

from measure.post import noise_figures, noise_shares
from measure.waves import MeasureError

SUMMARY = """inoise_total = 1.0e-03
onoise_total = 5.0e-04
onoise_total.m.xbias.xmd.msky130_fd_pr__nfet_01v8 = 3.0e-04
onoise_total.m.xbias.xmd.msky130_fd_pr__nfet_01v8.id = 2.9e-04
onoise_total.m.xgmo1.xpa.msky130_fd_pr__pfet_01v8_lvt = 3.0e-04
onoise_total_r.xtune.xrc_1.rbody = 2.0e-04
onoise_total_r.xtune.xrc_1.rbody_thermal = 2.0e-04
onoise_total_r.xtune.xrc_1.rhead = 1.0e-04
onoise_total_r.xrz.x0.rbody = 1.0e-04
onoise_total_r.xrz.x0.rhead = 1.0e-04
"""


def test_shares_add_power_by_block():
    shares = noise_shares(SUMMARY)
    print(shares)
    assert shares["xbias"] == pytest.approx(36.0)
    assert shares["xgmo1"] == pytest.approx(36.0)
    assert shares["xtune"] == pytest.approx(20.0)
    assert shares["xrz"] == pytest.approx(8.0)


def test_a_missed_device_or_total_fails():
    with pytest.raises(MeasureError):
        noise_shares(SUMMARY.replace("onoise_total_r.xrz.x0.rbody = 1.0e-04\n", "onoise_total_q.xrz = 1.0e-04\n"))
    with pytest.raises(MeasureError):
        noise_shares(SUMMARY.replace("onoise_total = 5.0e-04\n", ""))
    with pytest.raises(MeasureError):
        noise_shares(SUMMARY.replace("nfet_01v8 = 3.0e-04", "nfet_01v8 = 3.0e-0x"))
    with pytest.raises(MeasureError):
        noise_shares(SUMMARY.replace("onoise_total = 5.0e-04", "onoise_total = 5.0e-0x"))


def test_figures_need_every_point(tmp_path):
    for point in ("top", "middle", "low"):
        (tmp_path / f"noise_summary_{point}.txt").write_text(SUMMARY)
    figures = noise_figures(tmp_path)
    assert figures["bias_share_low_pct"] == pytest.approx(36.0)
    assert figures["tune_share_top_pct"] == pytest.approx(20.0)
    (tmp_path / "noise_summary_middle.txt").unlink()
    with pytest.raises(MeasureError):
        noise_figures(tmp_path)
