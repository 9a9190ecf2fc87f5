import math

import pytest

from rxmeas import noiseshare

VALUES = {
    "onoise_total": math.sqrt(3e-6 ** 2 + 4e-6 ** 2),
    "onoise_total_m.xdut.xcore.xtia.xm2.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
    "onoise_total_m.xdut.xcore.xtia.xm2.msky130_fd_pr__nfet_01v8_lvt_id": 2.9e-6,
    "onoise_total_m.xdut.xcore.xtia.xm2.msky130_fd_pr__nfet_01v8_lvt_1overf": 0.5e-6,
    "onoise_total.m.xdut.xcore.xocl.xm5.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
    "onoise_total.m.xdut.xcore.xocl.xm5.msky130_fd_pr__nfet_01v8_lvt.id": 4e-6,
    "onoise_total.m.xdut.xcore.xocl.xm5.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.1e-6,
}


def test_split_by_block():
    shares = noiseshare.split(VALUES, 1e4)
    assert shares["xtia"] == pytest.approx(3e-10)
    assert shares["xocl"] == pytest.approx(4e-10)


def test_partials_are_not_counted_twice():
    devices = noiseshare.device_totals(VALUES)
    assert len(devices) == 2


def test_missing_contribution_fails():
    values = dict(VALUES)
    for key in list(values):
        if ".xocl." in key:
            del values[key]
    with pytest.raises(noiseshare.NoiseError, match="add to"):
        noiseshare.split(values, 1e4)


def test_no_contributions_fail():
    with pytest.raises(noiseshare.NoiseError):
        noiseshare.split({"onoise_total": 1e-6}, 1e4)
