"""measure/model.py: the model's parameters from path-deck waves with known answers."""
import numpy as np
import pytest

from measure import model
from measure.waves import MeasureError

MID = 1.1
RAMP = 0.01                    # V/ns
KNOWN = {"gain": 0.998, "curvature_per_v": 0.002, "pedestal_mv": 1.5, "t_ap_ns": 0.3,
         "droop_mv_per_us": -0.4, "tau_read_ns": 3.0}


def plan():
    """Four triggers of three reads, as the path deck has them: 1.1, 1.6, 0.6 V and the ramp."""
    reads = []
    for j, level in enumerate((1.1, 1.6, 0.6, "ramp")):
        for slot in range(3):
            sampled = 600.0 + 325.0 * j + 25.0 * slot
            read = 825.0 + 325.0 * j + 100.0 * slot
            reads.append({"cell": 3 * j + slot, "slot": slot, "level": level,
                          "ramp_ns": 25.0 * (slot - 1), "sampled_ns": sampled, "read_ns": read,
                          "release_ns": read - 62.5})
    return {"mid": MID, "ramp": {"v_per_ns": RAMP}, "reads": reads,
            "hold_probe": {"cell": 0, "ns": [624.0, 760.0]}}


def waves(known, the_plan):
    """vout resets to v_mid and settles to each read's value with tau from its release; cell 0's
    plates droop at the known rate."""
    t = np.arange(0.0, 2400.0, 0.05) * 1e-9
    vout = np.full_like(t, MID)
    for r in the_plan["reads"]:
        x = RAMP * (r["ramp_ns"] - known["t_ap_ns"]) if r["level"] == "ramp" else r["level"] - MID
        hold_us = (r["read_ns"] - r["sampled_ns"]) * 1e-3
        value = (MID + known["pedestal_mv"] * 1e-3 + known["gain"] * x + known["curvature_per_v"] * x * x
                 + known["droop_mv_per_us"] * 1e-3 * hold_us)
        after = t >= r["release_ns"] * 1e-9
        vout[after] = value + (MID - value) * np.exp(-(t[after] - r["release_ns"] * 1e-9)
                                                     / (known["tau_read_ns"] * 1e-9))
    top = 0.5 + known["droop_mv_per_us"] * 1e-3 * t * 1e6
    return {"time": t, "vout": vout, "t0": MID + top, "b0": np.full_like(t, MID - 0.5)}


def test_known_answers():
    the_plan = plan()
    found = model.path_params(waves(KNOWN, the_plan), the_plan)
    assert found["gain"] == pytest.approx(KNOWN["gain"], abs=1e-5)
    assert found["curvature_per_v"] == pytest.approx(KNOWN["curvature_per_v"], abs=1e-4)
    assert found["pedestal_mv"] == pytest.approx(KNOWN["pedestal_mv"], abs=0.01)
    assert found["t_ap_ns"] == pytest.approx(KNOWN["t_ap_ns"], abs=0.01)
    assert found["droop_mv_per_us"] == pytest.approx(KNOWN["droop_mv_per_us"], rel=0.01)
    assert found["tau_read_ns"] == pytest.approx(KNOWN["tau_read_ns"], rel=0.02)
    assert found["fit_mv"] < 1e-3


def test_sign_and_scale():
    """A negative pedestal, a late aperture and a doubled time constant come back as such."""
    other = dict(KNOWN, pedestal_mv=-1.5, t_ap_ns=-0.6, tau_read_ns=6.0)
    the_plan = plan()
    found = model.path_params(waves(other, the_plan), the_plan)
    assert found["pedestal_mv"] == pytest.approx(-1.5, abs=0.05)
    assert found["t_ap_ns"] == pytest.approx(-0.6, abs=0.02)
    assert found["tau_read_ns"] == pytest.approx(6.0, rel=0.02)


def test_missing_plate_fails():
    the_plan = plan()
    w = waves(KNOWN, the_plan)
    del w["b0"]
    with pytest.raises(KeyError):
        model.path_params(w, the_plan)


def test_no_ramp_fails():
    the_plan = plan()
    w = waves(KNOWN, the_plan)
    the_plan["reads"] = [r for r in the_plan["reads"] if r["level"] != "ramp"]
    with pytest.raises(MeasureError):
        model.path_params(w, the_plan)


def test_one_level_fails():
    """Reads at a single level cannot give a gain."""
    the_plan = plan()
    w = waves(KNOWN, the_plan)
    for r in the_plan["reads"]:
        if r["level"] != "ramp":
            r["level"] = 1.1
    with pytest.raises(MeasureError):
        model.path_params(w, the_plan)


def test_release_error():
    """The largest difference of read values over the span, in either order."""
    base = dict(KNOWN, v_mid=MID, slot_mv=0.0, slot_gain=0.0, slot_curvature_per_v=0.0)
    moved = dict(base, pedestal_mv=base["pedestal_mv"] + 0.7, gain=base["gain"] + 0.002)
    assert model.release_error_mv(base, moved) == pytest.approx(0.7 + 0.002 * 500, abs=1e-6)
    assert model.release_error_mv(moved, base) == pytest.approx(0.7 + 0.002 * 500, abs=1e-6)
    assert model.release_error_mv(base, base) == 0.0


def test_failed_deck_fails(tmp_path):
    """A deck that ngspice cannot run fails the bench, with its partner stopped."""
    good = "* rc\nr1 a 0 1k\nc1 a 0 1n\ni1 0 a dc 1m\n.control\ntran 1n 50u\nrusage time\n.endc\n.end\n"
    bad = "* bad\nr1 a 0 1k\nxq a b nosuch\n.control\ntran 1n 1u\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model.simulate([("good", good), ("bad", bad)], tmp_path)
    assert sorted(model.simulate([("good", good)], tmp_path / "again")) == ["good"]


def test_few_cell_plan():
    """The few-cell deck of the parameters: ramps first, then every DC level once in each of
    cells 0 to 2, none of them a comparison level, and last a longer hold whose droop probe
    opens after every other read has closed and closes before its own read opens."""
    from measure import stimulus
    _, controls, the_plan = stimulus.model_cells()
    reads = the_plan["reads"]
    assert [r["level"] for r in reads[:3]] == ["ramp"] * 3
    for cell in (0, 1, 2):
        levels = sorted(r["level"] for r in reads[3:-1] if r["cell"] == cell)
        assert levels == sorted(stimulus.PARAM_LEVELS)
    assert reads[-1]["level"] in stimulus.PARAM_LEVELS
    assert not set(stimulus.PARAM_LEVELS) & set(stimulus.MODEL_LEVELS)
    start, end = the_plan["hold_probe"]["ns"]
    assert the_plan["hold_probe"]["cell"] == reads[-1]["cell"]
    assert max(r["rsel_ns"][1] for r in reads[:-1]) < start < end < reads[-1]["rsel_ns"][0]
    assert end - start > 150.0
    assert {"a_wsel0", "a_rsel2", "a_ro_rst"} <= set(controls)


def test_singular_matrix():
    """A singular matrix fails a run unless gmin stepping then found the operating point."""
    resolved = "Warning: singular matrix:  check node n.x1\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert not model.unresolved_singular(resolved)
    assert model.unresolved_singular("Warning: singular matrix:  check node n.x1\n\nNote: Starting dynamic gmin stepping\n")
    assert model.unresolved_singular("doAnalyses: TRAN: singular matrix at 3.2e-07\n")
    assert not model.unresolved_singular("Total analysis time (seconds) = 1.0\n")
