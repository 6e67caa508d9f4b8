"""Known answers for the pedestal, droop and wake measurements."""
import numpy as np
import pytest

from measure import dcbench, stimulus
from measure.waves import MeasureError
from tests import synthetic

LEVEL = 1.1


def pedestals(values):
    return synthetic.cells_record("pedestal", lambda number, read: LEVEL + values[read["cell"]])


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
    w, plan = synthetic.cells_record("pedestal", lambda number, read: LEVEL)
    plan["reads"] = [r for r in plan["reads"] if r["cell"] != 5]
    with pytest.raises(MeasureError, match="sixteen"):
        dcbench.pedestal(w, plan)


def test_pedestal_read_of_another_cell_fails():
    w, plan = synthetic.cells_record("pedestal", lambda number, read: LEVEL)
    plan["reads"][3]["cell"] = (plan["reads"][3]["cell"] + 1) % 16
    with pytest.raises(MeasureError, match="on rsel"):
        dcbench.pedestal(w, plan)


def droop_run(low_per_us, high_per_us, pedestal=3e-3):
    """The few-cell droop record: each cell reads its level plus a pedestal, and after the long
    hold its droop over the planned 1.0 us more."""
    def value(number, read):
        rate = low_per_us if read["level"] < 1.1 else high_per_us
        return read["level"] + pedestal + (rate if read["hold"] == "long" else 0.0)
    return synthetic.cells_record("droop", value)


@pytest.mark.parametrize("low, high", [(-0.1e-3, 0.3e-3), (-0.3e-3, 0.1e-3)])
def test_droop_takes_the_worse_cell_with_its_sign(low, high):
    f = dcbench.droop(*droop_run(low, high))
    assert f["droop_low_mv"] == pytest.approx(low * 1e3, abs=1e-6)
    assert f["droop_high_mv"] == pytest.approx(high * 1e3, abs=1e-6)
    assert f["droop_mv"] == pytest.approx(0.3, abs=1e-6)


def test_droop_plan_reads_each_level_after_both_holds():
    _, _, plan = stimulus.droop()
    for level in (0.6, 1.6):
        reads = [r for r in plan["reads"] if r["level"] == level]
        assert [r["hold"] for r in reads] == ["short", "long"] and {r["cell"] for r in reads} == {plan["cell"]}
        holds = [r["read_ns"] - r["sampled_ns"] for r in reads]
        assert holds[1] - holds[0] == pytest.approx(1000.0)


def test_droop_reads_see_no_write_select_or_bus_change():
    vin, controls, plan = stimulus.droop()
    waves = [vin] + [controls[f"a_wsel{c}"] for c in stimulus.CELLS]
    for read in plan["reads"]:
        # from the readout's release (rsel, then ro_rst) to the ADC's instant nothing else moves
        for wave in waves:
            times = np.array([p[0] for p in wave.points])
            assert not np.any((times > read["rsel_ns"][0] - 5.0) & (times < read["read_ns"]))


def test_droop_bus_is_at_the_other_end_while_a_cell_holds():
    vin, _, plan = stimulus.droop()
    times = np.array([p[0] for p in vin.points])
    levels = np.array([p[1] for p in vin.points])
    for read in plan["reads"]:
        # from 5 ns after the cell's sample to its read, the bus is at the other end
        span = np.linspace(read["sampled_ns"] + 5.0, read["read_ns"], 200)
        bus = np.interp(span, times, levels)
        assert np.all(np.abs(bus - (2.2 - read["level"])) < 1e-9)


def test_droop_fails_without_a_select_wave():
    w, plan = droop_run(0.0, 0.0)
    del w["a_rsel0"]
    with pytest.raises(KeyError):
        dcbench.droop(w, plan)


def test_droop_fails_when_a_read_is_missing():
    w, plan = droop_run(0.0, 0.0)
    w["vout"][w["time"] > 2.0e-6] = 0.0           # vout lost before cell 1's long read
    with pytest.raises(MeasureError, match="read"):
        dcbench.droop(w, plan)


def test_droop_fails_on_a_short_record():
    w, plan = droop_run(0.0, 0.0)
    keep = w["time"] < 2.5e-6
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(MeasureError, match="record ends"):
        dcbench.droop(w, plan)


def test_droop_fails_when_the_wrong_cell_is_selected():
    w, plan = droop_run(0.0, 0.0)
    w["a_rsel0"], w["a_rsel2"] = w["a_rsel2"].copy(), w["a_rsel0"].copy()
    with pytest.raises(MeasureError, match="rsel"):
        dcbench.droop(w, plan)


def test_droop_fails_when_the_clock_is_shifted():
    w, plan = droop_run(0.0, 0.0)
    w["clk"] = np.roll(w["clk"], 50)                # 5 ns late
    with pytest.raises(MeasureError, match="clock"):
        dcbench.droop(w, plan)


def test_droop_fails_when_the_holds_do_not_differ_by_the_plan():
    w, plan = droop_run(0.0, 0.0)
    plan["extra_hold_ns"] = 500.0
    with pytest.raises(MeasureError, match="longer"):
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
