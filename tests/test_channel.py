"""Known answers for the channel bench's measurement."""
import numpy as np
import pytest

from measure import channel
from measure.waves import MeasureError
from tests import synthetic


def figures(**kwargs):
    w, plan = synthetic.record(**kwargs)
    return channel.analyse(w, plan)


def test_ideal_channel_with_known_delay_and_pedestal():
    f = figures(t_ap=1.3e-9, pedestal=4e-3)
    assert f["reads"] == 21
    assert f["edge_reads"] == 3
    assert f["addr_errors"] == 0
    assert f["t_ap_ns"] == pytest.approx(1.3, abs=0.1)
    assert f["pedestal_mv"] == pytest.approx(4.0, abs=0.05)
    assert f["match_mv"] < 0.2
    assert f["inl_mv"] < 0.05
    assert f["settle_mv"] < 1e-6
    assert f["run_mw"] == pytest.approx(3.3 * 1.0 + 1.2 * 0.1, rel=1e-6)


def test_negative_delay_is_found_too():
    f = figures(t_ap=-2.0e-9, pedestal=-3e-3)
    assert f["t_ap_ns"] == pytest.approx(-2.0, abs=0.1)
    assert f["pedestal_mv"] == pytest.approx(-3.0, abs=0.05)
    assert f["match_mv"] < 0.2


def test_latency_slip_of_one_cycle_fails_match():
    f = figures(slip=1)
    assert f["match_mv"] > 20.0
    assert abs(f["t_ap_ns"]) > 5.0


def test_bowed_transfer_gives_its_endpoint_inl():
    # y = x + a (x - 1.1)^2 over 0.6..1.6 has endpoint INL a * 0.25 at x = 1.1
    a = 4e-3
    f = figures(transfer=lambda x: x + a * (x - 1.1) ** 2)
    assert f["inl_mv"] == pytest.approx(a * 0.25 * 1e3, rel=0.05)


def test_gain_of_two_is_not_a_match():
    f = figures(transfer=lambda x: 2 * (x - 0.6) + 0.6)
    assert f["match_mv"] > 100


@pytest.mark.parametrize("first,second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_match_takes_the_worst_read_in_either_order(first, second):
    # reads 10 and 20 are pulse reads away from the edges that set t_ap and the staircase that
    # sets the pedestal
    f = figures(read_errors={10: first, 20: second})
    assert f["match_mv"] == pytest.approx(5.0, abs=0.2)


@pytest.mark.parametrize("up,down", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_settle_takes_the_worse_step_in_either_order(up, down):
    f = figures(settle_errors={"up": up, "down": down})
    assert f["settle_mv"] == pytest.approx(0.8, abs=0.01)


def test_value_is_taken_where_rd_valid_falls():
    f = figures(value_late=True)
    assert f["match_mv"] < 0.2


def test_power_sign_follows_the_supplies():
    w, plan = synthetic.record()
    w["i(vdd)"] = -w["i(vdd)"]
    assert channel.analyse(w, plan)["run_mw"] < 0


def test_refused_trigger_fails():
    w, plan = synthetic.record()
    first = plan["triggers"][0]["time_ns"] * 1e-9
    w["trig_lost"][(w["time"] > first + 2e-9) & (w["time"] < first + 25e-9)] = synthetic.VDDL
    with pytest.raises(MeasureError, match="refused"):
        channel.analyse(w, plan)


def test_missing_read_fails():
    w, plan = synthetic.record()
    last = plan["triggers"][-1]["time_ns"] * 1e-9
    w["rd_valid"][w["time"] > last] = 0.0
    with pytest.raises(MeasureError, match="reads"):
        channel.analyse(w, plan)


def test_missing_wave_fails():
    w, plan = synthetic.record()
    del w["pt"]
    with pytest.raises(KeyError):
        channel.analyse(w, plan)


def test_wrong_cell_is_counted():
    w, plan = synthetic.record()
    first = plan["triggers"][0]["time_ns"] * 1e-9
    window = (w["time"] > first) & (w["time"] < first + 100e-9)
    w["rd_addr0"][window] = synthetic.VDDL - w["rd_addr0"][window]
    assert channel.analyse(w, plan)["addr_errors"] == 1


def test_settling_prints_each_cells_old_and_new_value():
    f = figures()
    # the up step's cell held the bottom of the span and is written at the top (plates against
    # the 1.1 V reference); its reference held the top and is written there again
    assert f["settle_up_cell_old_v"] == pytest.approx(-0.5, abs=1e-3)
    assert f["settle_up_cell_new_v"] == pytest.approx(0.5, abs=1e-3)
    assert f["settle_up_reference_old_v"] == pytest.approx(0.5, abs=1e-3)
    assert f["settle_down_cell_old_v"] == pytest.approx(0.5, abs=1e-3)
    assert f["settle_down_reference_new_v"] == pytest.approx(-0.5, abs=1e-3)


def test_settling_cell_that_did_not_hold_the_other_end_fails():
    w, plan = synthetic.record()
    plan["settle_steps"][0]["held_v"] = 1.1
    with pytest.raises(MeasureError, match="up step's cell changed"):
        channel.analyse(w, plan)


def test_too_few_edge_reads_fail():
    # the shaper flat from before the pulses on: no read lies on an edge
    w, plan = synthetic.record()
    w["shaper"] = np.where(w["time"] > plan["triggers"][3]["time_ns"] * 1e-9 - 250e-9, 0.6, w["shaper"])
    with pytest.raises(MeasureError, match="edges of 30 mV/ns"):
        channel.analyse(w, plan)
