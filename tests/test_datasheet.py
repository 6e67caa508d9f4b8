"""Known answers for the figures behind the datasheet's curves."""
import math

import numpy as np
import pytest

from measure import channel, plot_datasheet
from measure.waves import MeasureError
from tests import synthetic


def stair_reads(levels, transfer, pedestal_mv):
    """Reads as channel_reads.json holds them: expected_v carries the fitted pedestal."""
    return [{"kind": "stair", "expected_v": x + pedestal_mv * 1e-3, "read_v": transfer(x)} for x in levels] + \
        [{"kind": "pulse", "expected_v": 2.0, "read_v": 0.0}]


def test_staircase_of_a_bowed_transfer():
    # y = x + 2 mV + a (x - 1.1)^2: read less written is 2 mV plus the bow, INL -a/4 at 1.1 V
    a = 4e-3
    levels = [0.6 + 0.125 * i for i in range(9)]
    written, offset, inl = plot_datasheet.staircase(
        stair_reads(levels[::-1], lambda x: x + 2e-3 + a * (x - 1.1) ** 2, 2.0), 2.0)
    assert written == pytest.approx(levels)
    assert offset[0] == pytest.approx(2.0 + a * 0.25e3)
    assert offset[4] == pytest.approx(2.0)
    assert inl[4] == pytest.approx(-a * 0.25e3)
    assert inl[0] == pytest.approx(0.0, abs=1e-9) and inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_staircase_agrees_with_the_channel_figure():
    a = -6e-3
    w, plan = synthetic.record(transfer=lambda x: x + a * (x - 1.1) ** 2)
    f = channel.analyse(w, plan)
    _, _, inl = plot_datasheet.staircase(f["table"], f["pedestal_mv"])
    assert np.max(np.abs(inl)) == pytest.approx(f["inl_mv"], rel=1e-6)
    assert np.max(np.abs(inl)) == pytest.approx(abs(a) * 0.25e3, rel=0.05)


def test_staircase_needs_nine_levels():
    with pytest.raises(MeasureError, match="staircase"):
        plot_datasheet.staircase(stair_reads([0.6, 1.1, 1.6], lambda x: x, 0.0), 0.0)


def test_white_density_integrates_to_its_band():
    f = np.logspace(3, 9, 121)
    rms = plot_datasheet.band_rms(f, np.full_like(f, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_one_over_f_density_integrates_to_its_decades():
    # S = K / f over six decades: K ln(1e6)
    f = np.logspace(3, 9, 121)
    k = 1e-12
    rms = plot_datasheet.band_rms(f, np.sqrt(k / f))
    assert rms == pytest.approx(math.sqrt(k * math.log(1e6)), rel=1e-9)


def test_band_needs_rising_frequencies():
    with pytest.raises(MeasureError, match="rising"):
        plot_datasheet.band_rms([1e6, 1e3], [1e-9, 1e-9])


def write_raw(path, names, table):
    header = ("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{i}\t{n}\tnotype\n" for i, n in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(table, "<f8").tobytes())


def test_spectra_are_read(tmp_path):
    names = plot_datasheet.SPECTRA
    write_raw(tmp_path / "s.raw", names, [[1e3, 1e-8, 4e-9, 2e-8], [1e4, 5e-9, 4e-9, 1e-8]])
    waves = plot_datasheet.spectra(tmp_path / "s.raw")
    assert list(waves["read_density"]) == [2e-8, 1e-8]


def test_spectra_missing_a_vector_fail(tmp_path):
    write_raw(tmp_path / "s.raw", ["frequency", "track_density"], [[1e3, 1e-8], [1e4, 5e-9]])
    with pytest.raises(MeasureError, match="read_density"):
        plot_datasheet.spectra(tmp_path / "s.raw")


def test_spectra_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="older deck"):
        plot_datasheet.spectra(tmp_path / "none.raw")


def test_post_figures(tmp_path):
    (tmp_path / "post.log").write_text("match_mv = 2.5\npedestal_mv = -1.25\n")
    assert plot_datasheet.post_figures(tmp_path / "post.log")["pedestal_mv"] == -1.25
    with pytest.raises(MeasureError):
        plot_datasheet.post_figures(tmp_path / "other.log")


def test_missing_run_folder_exits_with_an_error(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["plot_datasheet", str(tmp_path / "run"), str(tmp_path / "out")])
    assert "no run folder" in str(stop.value.code)


def test_missing_reads_exit_with_an_error(tmp_path):
    for corner in plot_datasheet.CORNERS:
        (tmp_path / "run" / "channel" / corner).mkdir(parents=True)
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["plot_datasheet", str(tmp_path / "run"), str(tmp_path / "out")])
    assert "channel_reads.json" in str(stop.value.code)
