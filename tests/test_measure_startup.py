# ============================================================================
# test_measure_startup.py  Start-up time against the operating point
# ============================================================================

import numpy as np
import pytest

from figures import run_script
from measure.rawfile import Plot, write

TIME = np.linspace(0, 100e-3, 5001)
TARGETS = {"vmid": 0.25, "xcm": 0.05}

# The figures judge a trailing 1 ms mean, which lags the signal by half a
# window: a node that enters the 5 mV band at t reads as settled at t + 0.5 ms.
LAG = 0.5


def measure(*args):
    return run_script("measure.startup", *args)


def files(tmp_path, vmid, xcm):
    op = tmp_path / "op.raw"
    tran = tmp_path / "tran.raw"
    write(op, [Plot("op", "Operating Point",
                    {name: np.array([value]) for name, value in TARGETS.items()})])
    write(tran, [Plot("tran", "Transient Analysis",
                      {"time": TIME, "vmid": vmid, "xcm": xcm})])
    return op, tran


def settle(target, start, tau):
    return target + (start - target) * np.exp(-TIME / tau)


# ---- Normal operation -------------------------------------------------------

def test_each_figure_judges_its_nodes(tmp_path):
    # vmid enters the 5 mV band at tau ln(50), xcm at tau ln(30)
    vmid = settle(0.25, 0.0, 1e-3)
    xcm = settle(0.05, 0.20, 4e-3)
    status, figures = measure(*files(tmp_path, vmid, xcm))

    assert status == 0
    assert figures["x_settle_ms"] == pytest.approx(4 * np.log(30) + LAG, abs=0.1)
    assert figures["startup_ms"] == pytest.approx(4 * np.log(30) + LAG, abs=0.1)


def test_slowest_node_sets_startup(tmp_path):
    vmid = settle(0.25, 0.0, 8e-3)
    xcm = settle(0.05, 0.20, 1e-3)
    status, figures = measure(*files(tmp_path, vmid, xcm))

    assert status == 0
    assert figures["x_settle_ms"] == pytest.approx(np.log(30) + LAG, abs=0.1)
    assert figures["startup_ms"] == pytest.approx(8 * np.log(50) + LAG, abs=0.1)


# ---- Failures ---------------------------------------------------------------

def test_stuck_node_is_not_settled(tmp_path):
    # X drifts under 1 mV over the record, 150 mV from its operating point:
    # flat at the end, and still no figure.
    vmid = settle(0.25, 0.0, 1e-3)
    xcm = 0.20 - 1e-3 * TIME / TIME[-1]
    status, figures = measure(*files(tmp_path, vmid, xcm))

    assert status == 1
    assert figures == {}


def test_other_node_off_keeps_x_figure(tmp_path):
    # a figure without a value is left out, and the others stay printed
    vmid = np.full(len(TIME), 0.20)
    xcm = settle(0.05, 0.20, 2e-3)
    status, figures = measure(*files(tmp_path, vmid, xcm))

    assert status == 0
    assert set(figures) == {"x_settle_ms"}
    assert figures["x_settle_ms"] == pytest.approx(2 * np.log(30) + LAG, abs=0.1)


def test_node_missing_from_record(tmp_path):
    op, _ = files(tmp_path, TIME, TIME)
    tran = tmp_path / "short.raw"
    write(tran, [Plot("tran", "Transient Analysis", {"time": TIME, "vmid": TIME})])

    assert measure(op, tran) == (1, {})


# ---- Latched starts ---------------------------------------------------------

def latched(tmp_path, name, vmid, xcm):
    path = tmp_path / name
    write(path, [Plot("tran", "Transient Analysis", {"time": TIME, "vmid": vmid, "xcm": xcm})])
    return path


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_latched_record_sets_latch(tmp_path, order):
    op, tran = files(tmp_path, settle(0.25, 0.0, 1e-3), settle(0.05, 0.20, 1e-3))
    records = [latched(tmp_path, "low.raw", settle(0.25, 0.0, 1e-3), settle(0.05, 0.02, 2e-3)),
               latched(tmp_path, "high.raw", settle(0.25, 0.0, 1e-3), settle(0.05, 0.20, 6e-3))]
    status, figures = measure(op, tran, "--latched", *[records[index] for index in order])

    assert status == 0
    assert figures["latch_ms"] == pytest.approx(6 * np.log(30) + LAG, abs=0.1)
    assert figures["startup_ms"] == pytest.approx(np.log(50) + LAG, abs=0.1)


def test_latched_record_stuck_has_no_latch(tmp_path):
    op, tran = files(tmp_path, settle(0.25, 0.0, 1e-3), settle(0.05, 0.20, 1e-3))
    stuck = latched(tmp_path, "low.raw", settle(0.25, 0.0, 1e-3), np.full(len(TIME), 0.03))
    status, figures = measure(op, tran, "--latched", stuck)

    assert status == 0
    assert "latch_ms" not in figures
    assert set(figures) == {"startup_ms", "x_settle_ms"}


def test_latched_record_missing_has_no_latch(tmp_path):
    op, tran = files(tmp_path, settle(0.25, 0.0, 1e-3), settle(0.05, 0.20, 1e-3))
    status, figures = measure(op, tran, "--latched", tmp_path / "none.raw")

    assert status == 0
    assert set(figures) == {"startup_ms", "x_settle_ms"}


def test_garbled_latched_record_has_no_latch(tmp_path):
    op, tran = files(tmp_path, settle(0.25, 0.0, 1e-3), settle(0.05, 0.20, 1e-3))
    garbled = tmp_path / "low.raw"
    garbled.write_text("Title: cut\nPlotname: Transient Analysis\nNo. Variables: 3\n")
    status, figures = measure(op, tran, "--latched", garbled)

    assert status == 0
    assert "latch_ms" not in figures


# ---- Supply cases -----------------------------------------------------------

def supply(tmp_path, back, tau):
    """The rail dips to 0.2 V from 5 ms until back; xcm is knocked 100 mV
    off at the dip and returns with tau once the rail is back."""
    rail = np.where((TIME > 5e-3) & (TIME < back), 0.2, 0.5)
    xcm = np.where(TIME < back, 0.15, 0.05 + 0.10 * np.exp(-(TIME - back) / tau))
    xcm[TIME < 5e-3] = 0.05
    op = tmp_path / "op.raw"
    tran = tmp_path / "supply.raw"
    write(op, [Plot("op", "Operating Point",
                    {name: np.array([value]) for name, value in TARGETS.items()})])
    write(tran, [Plot("tran", "Transient Analysis",
                      {"time": TIME, "rail": rail, "vmid": np.full(len(TIME), 0.25),
                       "xcm": xcm})])
    return op, tran


@pytest.mark.parametrize("back, tau", [(7e-3, 2e-3), (20e-3, 4e-3)])
def test_supply_case_counts_from_the_rail(tmp_path, back, tau):
    # xcm enters the 5 mV band tau ln(20) after the rail is back
    status, figures = measure(*supply(tmp_path, back, tau), "--rail", "rail")

    assert status == 0
    assert set(figures) == {"settle_ms"}
    assert figures["settle_ms"] == pytest.approx(1e3 * tau * np.log(20) + LAG, abs=0.1)


def test_supply_case_without_a_rail_vector_fails(tmp_path):
    assert measure(*supply(tmp_path, 7e-3, 2e-3), "--rail", "vdd") == (1, {})


def test_supply_case_rail_still_down_fails(tmp_path):
    assert measure(*supply(tmp_path, 2.0, 2e-3), "--rail", "rail") == (1, {})
