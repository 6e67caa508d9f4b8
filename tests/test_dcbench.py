"""Known answers for the pedestal, droop and wake measurements."""
import numpy as np
import pytest

from measure import dcbench
from measure.waves import MeasureError
from tests import synthetic

LEVEL = 1.1


def pedestals(values):
    return synthetic.dc_record("pedestal", lambda r: r % 16, lambda r, c, t: LEVEL + values[c])


def test_pedestal_sigma_of_known_cells():
    values = np.linspace(-1e-3, 1e-3, 16) + 5e-3
    w, plan = pedestals(values)
    f = dcbench.pedestal(w, plan)
    assert f["sigma_mv"] == pytest.approx(np.std(values, ddof=1) * 1e3, rel=1e-3)
    assert f["mean_mv"] == pytest.approx(5.0, abs=1e-3)


def test_cell_pedestals_in_cell_order():
    values = np.linspace(-1e-3, 1e-3, 16)[::-1] + 2e-3
    assert dcbench.cell_pedestals(*pedestals(values)) == pytest.approx(values, abs=1e-6)


def test_pedestal_scales_with_the_spread():
    values = np.linspace(-1e-3, 1e-3, 16)
    single = dcbench.pedestal(*pedestals(values))["sigma_mv"]
    double = dcbench.pedestal(*pedestals(2 * values))["sigma_mv"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_pedestal_needs_every_cell():
    w, plan = synthetic.dc_record("pedestal", lambda r: r % 15, lambda r, c, t: LEVEL)
    with pytest.raises(MeasureError, match="sixteen"):
        dcbench.pedestal(w, plan)


def droop_run(rate_per_us):
    # reads 3..5 hold 1.0 us longer than reads 0..2
    return synthetic.dc_record("droop", lambda r: 11 + r % 3,
                               lambda r, c, t: LEVEL - (rate_per_us[r % 3] if r >= 3 else 0.0))


@pytest.mark.parametrize("rates", [(0.1e-3, -0.4e-3, 0.2e-3), (-0.4e-3, 0.1e-3, 0.2e-3)])
def test_droop_takes_the_worst_cell_either_order(rates):
    f = dcbench.droop(*droop_run(rates))
    assert f["droop_mv"] == pytest.approx(0.4, abs=0.02)
    assert f["droop_signed_mv"] == pytest.approx(0.4, abs=0.02)


def test_droop_fails_when_the_cells_differ():
    w, plan = synthetic.dc_record("droop", lambda r: r, lambda r, c, t: LEVEL)
    with pytest.raises(MeasureError, match="second trigger"):
        dcbench.droop(w, plan)


def wake_run(tau, start_mv=10.0, sleep=0.5e-6):
    _, _, plan = synthetic.stimulus.wake()
    run_at = plan["run_ns"] * 1e-9
    return synthetic.dc_record("wake", lambda r: r % 16,
                               lambda r, c, t: LEVEL + 2e-3 + start_mv * 1e-3 * np.exp(-(t - run_at) / tau),
                               sleep_current=sleep)


def test_wake_time_of_an_exponential_settling():
    w, plan = wake_run(0.25e-6)
    f = dcbench.wake(w, plan)
    # 10 mV decays to 1 mV after tau ln 10 = 0.576 us; the first sample after that counts
    assert 0.576 < f["t_us"] < 0.576 + 0.075 + 0.3
    assert f["sleep_ua"] == pytest.approx(0.5, rel=1e-3)
    assert f["settled_mv"] == pytest.approx(2.0, abs=0.1)  # the tail of the decay is still in the last reads
    # run rises 10.5 ns before edge 4, which takes it; the shipped logic accepts samples from edge
    # 4 + 74 + 1, and the third of them is two edges later
    assert f["t_ship_us"] == pytest.approx((77 * 25 + 10.5) * 1e-3, abs=1e-3)
    assert f["ship_lead_us"] == pytest.approx(f["t_ship_us"] - 0.05 - f["t_us"], abs=1e-3)


def test_slower_wake_reads_longer():
    fast = dcbench.wake(*wake_run(0.2e-6))["t_us"]
    slow = dcbench.wake(*wake_run(0.4e-6))["t_us"]
    assert slow > 1.5 * fast


def test_wake_that_never_settles_fails():
    w, plan = wake_run(5e-6, start_mv=50.0)
    with pytest.raises(MeasureError, match="settled"):
        dcbench.wake(w, plan)
