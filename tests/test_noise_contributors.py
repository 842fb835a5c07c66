# ------------------------------------------------------------------------------
# test_noise_contributors.py  grouping and ranking of device noise
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from puktunedfilter.__main__ import noise_devices, rank_contributors
from puktunedfilter.ngspice import SimulationError

NAMES = [
    "frequency",
    "inoise_spectrum",
    "onoise_spectrum",
    "onoise.m.xcore.xota1.xtopp1.msky130_fd_pr__pfet_01v8",
    "onoise.m.xcore.xota1.xtopp1.msky130_fd_pr__pfet_01v8.id",
    "onoise.m.xcore.xota1.xtopp1.msky130_fd_pr__pfet_01v8.1overf",
    "onoise_r.xcore.xota1.xrsp.rbody",
    "onoise_r.xcore.xota1.xrsp.rbody_thermal",
    "onoise_r.xcore.xota1.xrsp.rhead",
    "onoise_r.xcore.xota1.xrsp.rhead_thermal",
    "onoise_r.xmaster.rtop",
    "onoise_r.xmaster.rtop_thermal",
    "onoise_rsigp",
]


def test_devices_fold_kit_internals_and_drop_parts():
    devices = noise_devices(NAMES)
    assert devices == {
        "xcore.xota1.xtopp1": ["onoise.m.xcore.xota1.xtopp1.msky130_fd_pr__pfet_01v8"],
        "xcore.xota1.xrsp": ["onoise_r.xcore.xota1.xrsp.rbody",
                             "onoise_r.xcore.xota1.xrsp.rhead"],
        "xmaster.rtop": ["onoise_r.xmaster.rtop"],
        "rsigp": ["onoise_rsigp"],
    }


def test_plot_without_devices_fails():
    with pytest.raises(SimulationError, match="no device"):
        noise_devices(["frequency", "onoise_spectrum", "inoise_spectrum"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ranking_largest_first_with_power_shares(order):
    frequency = np.logspace(4, 7.4, 200)
    small = np.full(frequency.size, 3e-9)
    large = np.full(frequency.size, 4e-9)
    total = np.full(frequency.size, 5e-9)
    pairs = [("small", [small]), ("large", [large])]
    contributions = dict(pairs[index] for index in order)
    total_rms, ranked = rank_contributors(frequency, total, contributions, 1e4, 2e7)
    assert total_rms == pytest.approx(5e-9 * np.sqrt(2e7 - 1e4), rel=1e-6)
    assert [name for name, _, _ in ranked] == ["large", "small"]
    assert ranked[0][2] == pytest.approx(0.64, rel=1e-6)
    assert ranked[1][2] == pytest.approx(0.36, rel=1e-6)


def test_parts_of_one_instance_add_in_power():
    frequency = np.logspace(4, 7.4, 200)
    part = np.full(frequency.size, 3e-9)
    total = np.full(frequency.size, 5e-9)
    _, ranked = rank_contributors(frequency, total, {"pair": [part, part]}, 1e4, 2e7)
    assert ranked[0][2] == pytest.approx(0.72, rel=1e-6)
