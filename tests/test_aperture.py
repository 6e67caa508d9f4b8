"""Known answers for the aperture bench's measurement (measure/aperture.py)."""
import numpy as np
import pytest

from measure import aperture, stimulus
from measure.waves import MeasureError
from tests import synthetic

PEDESTAL = {0: 2.0e-3, 1: -1.0e-3, 2: 0.5e-3}


def run(t_ap_of):
    """Reads of an ideal channel: each cell's pedestal, plus the shaper at t_n - t_ap, where
    t_ap_of(read) gives the delay in ns of each sample on a slope."""
    vin, _, _ = stimulus.aperture()
    times = np.array([p[0] for p in vin.points])
    levels = np.array([p[1] for p in vin.points])

    def value(number, read):
        if read["kind"] == "dc":
            return read["level"] + PEDESTAL[read["cell"]]
        return float(np.interp(read["sampled_ns"] - t_ap_of(read), times, levels)) + PEDESTAL[read["cell"]]
    return synthetic.cells_record("aperture", value)


def test_a_constant_delay_on_every_slope():
    rows = aperture.analyse(*run(lambda read: 0.3))
    assert len(rows) == 9
    for row in rows:
        assert row["t_ap_ns"] == pytest.approx(0.3, abs=2e-3)
    f = aperture.figures(rows)
    assert f["t_ap_spread_ns"] == pytest.approx(0.0, abs=4e-3)


def test_a_delay_that_grows_with_slope():
    def delay(read):
        slope = abs(read.get("slope_v_ns", 0.05))
        return 0.2 + 1.0 * slope                    # 0.1 ns more at 100 mV/ns
    rows = {row["name"]: row for row in aperture.analyse(*run(delay))}
    assert rows["up10"]["t_ap_ns"] == pytest.approx(0.21, abs=2e-3)
    assert rows["up100"]["t_ap_ns"] == pytest.approx(0.30, abs=2e-3)
    assert rows["down100"]["t_ap_ns"] == pytest.approx(0.30, abs=2e-3)
    assert rows["up100"]["slope_mv_ns"] == pytest.approx(100.0, rel=1e-3)
    assert rows["down10"]["slope_mv_ns"] == pytest.approx(-10.0, rel=1e-3)


def test_pulse_slopes_are_those_of_the_edge():
    rows = {row["name"]: row for row in aperture.analyse(*run(lambda read: 0.3))}
    slopes = [rows[f"pulse{n}"]["slope_mv_ns"] for n in (2, 6, 11)]
    assert 95 < slopes[0] < 125 and 55 < slopes[1] < 85 and 25 < slopes[2] < 50


def test_a_read_off_the_ramp_fails():
    w, plan = run(lambda read: 0.3)
    number = next(k for k, r in enumerate(plan["reads"]) if r["kind"] == "ramp" and r["slope_v_ns"] == 0.01)
    read = plan["reads"][number]
    window = (w["time"] >= read["rsel_ns"][0] * 1e-9) & (w["time"] < (read["read_ns"] + 1.0) * 1e-9)
    w["vout"][window] += 0.08                      # 8 ns off a 10 mV/ns ramp: outside it
    with pytest.raises(MeasureError):
        aperture.analyse(w, plan)


def test_a_missing_pedestal_read_fails():
    w, plan = run(lambda read: 0.3)
    plan["reads"] = [r for r in plan["reads"] if not (r["kind"] == "dc" and r["cell"] == 1)]
    with pytest.raises(MeasureError, match="pedestal"):
        aperture.analyse(w, plan)


def test_a_missing_wave_fails():
    w, plan = run(lambda read: 0.3)
    del w["shaper"]
    with pytest.raises(KeyError):
        aperture.analyse(w, plan)


def test_the_curve_of_each_corner_is_collected(tmp_path):
    rows = aperture.analyse(*run(lambda read: 0.3))
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        aperture.write_curve(rows, tmp_path / corner / "aperture_curve.csv", corner)
    assert aperture.collect(tmp_path, tmp_path / "curve.csv") == ["ss", "tt"]
    lines = (tmp_path / "curve.csv").read_text().splitlines()
    assert len(lines) == 1 + 2 * len(rows)


def test_no_curve_fails(tmp_path):
    with pytest.raises(MeasureError, match="no aperture curve"):
        aperture.collect(tmp_path, tmp_path / "curve.csv")


def test_plot(tmp_path):
    """The datasheet's plot needs every corner's curve, and writes a PNG."""
    import csv
    from measure import aperture
    from measure.waves import MeasureError
    path = tmp_path / "curve.csv"
    rows = [["corner", "sample", "kind", "cell", "slope_mv_ns", "t_ap_ns", "read_v", "pedestal_mv"]]
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        rows += [[corner, "up10", "ramp", 0, 10.0, 0.3, 1.1, 0.1], [corner, "up100", "ramp", 1, 100.0, 0.4, 1.1, 0.1],
                 [corner, "down100", "ramp", 2, -100.0, 0.2, 1.1, 0.1], [corner, "pulse2", "pulse", 0, 110.0, 0.45, 1.0, 0.1]]
    with open(path, "w", newline="") as f:
        csv.writer(f).writerows(rows)
    out = tmp_path / "plot.png"
    aperture.plot(path, out, "a test run")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with open(path, "w", newline="") as f:
        csv.writer(f).writerows([r for r in rows if r[0] != "sf"])
    with pytest.raises(MeasureError):
        aperture.plot(path, out, "a test run")
