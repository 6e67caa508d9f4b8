"""Known answers for the model's records and its replay bench."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_records as mr
from measure import stimulus
from measure.stimulus import rise
from measure.waves import MeasureError

ROOT = Path(__file__).parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"


def test_stimulus_is_in_time_order_with_each_input():
    text, levels, triggers = mr.linearity_stimulus(n_levels=10)
    rows = [line.split() for line in text.splitlines()]
    times = [float(r[0]) for r in rows]
    assert times == sorted(times)
    assert {r[1] for r in rows} == {"vin", "rst_n", "run", "trig", "lat", "rd_en"}
    assert triggers == 4 and len(levels) == 12
    assert sum(1 for r in rows if r[1] == "trig" and r[2] == "1") == 4


def test_reads_are_parsed_and_garbage_fails():
    reads = mr.parse_reads("read 862.7500 6 0 1.101342\nread 962.7500 7 1 1.101378\n"
                           "tb.sv:72: $finish called at 3062750 (1ps)\n")
    assert reads.shape == (2, 4) and reads[1, 1] == 7 and reads[0, 3] == pytest.approx(1.101342)
    with pytest.raises(MeasureError):
        mr.parse_reads("read 862.7500 6 0\n")
    with pytest.raises(MeasureError):
        mr.parse_reads("")


def test_reads_must_come_three_to_a_trigger():
    reads = np.array([[0, 1, k % 3, 1.0] for k in range(6)], float)
    assert mr.per_trigger(reads, 2).shape == (2, 3)
    with pytest.raises(MeasureError):
        mr.per_trigger(reads, 3)
    reads[[1, 2], 2] = [2, 1]
    with pytest.raises(MeasureError):
        mr.per_trigger(reads, 2)


def test_latency_is_found_from_the_levels_read():
    values = np.array([mr.latency_level(n) for n in (93, 94, 95)]) + 1.5e-3
    assert mr.latency_of(100, values) == 6
    assert mr.latency_of(102, values) == 8
    with pytest.raises(MeasureError):
        mr.latency_of(100, values[::-1])
    with pytest.raises(MeasureError):
        mr.latency_of(100, values + 0.025)


def test_rms_leaves_out_each_cells_pedestal():
    # two cells 10 mV apart, each read 1.0e-4 V above and below its mean in turn
    reads = np.array([[0, k % 2, 0, 1.0 + 0.01 * (k % 2) + (1e-4 if (k // 2) % 2 else -1e-4)]
                      for k in range(100)])
    assert mr.rms_about_cell_means(reads) == pytest.approx(1e-4 * np.sqrt(100 / 98), rel=1e-6)
    with pytest.raises(MeasureError):
        mr.rms_about_cell_means(reads[:3])


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog is not installed")
    out = tmp_path_factory.mktemp("replay") / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", "turnstile_model_replay.N_READY=22", "-o", str(out),
                    str(ROOT / "rtl" / "sca_ctrl.sv"), str(ROOT / "model" / "turnstile_model.sv"),
                    str(ROOT / "tb" / "turnstile_model_replay.sv")], check=True)
    return out


def dc_stimulus(level, triggers):
    stim = mr.Stimulus(level)
    for t in triggers:
        stim.trigger(t, 4)
    return stim.text(rise(triggers[-1] + 14))


def test_replay_reads_a_dc_level_with_its_pedestal(replay, tmp_path):
    reads = mr.replay(replay, PARAMS, tmp_path / "dc.stim", dc_stimulus(1.1, [40, 53]), "+noiseless")
    values = mr.per_trigger(reads, 2)
    # v_mid 1.1 V, so the read is v_mid plus the 1.5 mV pedestal and no gain error
    assert values == pytest.approx(1.1015, abs=2e-6)
    # each read 4, 8 and 12 cycles after its trigger's rising edge
    assert list(reads[:, 0]) == pytest.approx([rise(t + k) for t in (40, 53) for k in (4, 8, 12)])


def test_replay_samples_a_ramp_that_starts_after_a_flat_stretch(replay, tmp_path):
    # 4 mV/ns from 1 ns before rising edge 36: the samples at edges 35, 36 and 37 (trigger 40,
    # L = 4) see vin 0.84 ns before each edge
    stim = mr.Stimulus(1.1)
    stim.point(rise(36) - 1.0, 1.1)
    stim.point(rise(36) + 99.0, 1.5)
    stim.trigger(40, 4)
    reads = mr.replay(replay, PARAMS, tmp_path / "ramp.stim", stim.text(rise(54)), "+noiseless")
    x = np.array([0.0, 0.004 * 0.16, 0.004 * 25.16])
    expected = 1.1 + 1.5e-3 + 0.9985 * x + 0.0002 * x * x
    # less what 2.5 cycles of settling at tau_read leave of the step from reset (3 uV)
    assert mr.per_trigger(reads, 1)[0] == pytest.approx(expected, abs=5e-6)


def test_replay_runs_the_channel_deck_stimulus(replay, tmp_path):
    text, plan = mr.deck_stimulus("channel")
    reads = mr.replay(replay, PARAMS, tmp_path / "channel.stim", text, "+noiseless")
    mr.per_trigger(reads, len(plan["triggers"]))
    # the peak read of the largest pulse, 3 ns ahead of its 1.6 V peak
    assert 1.55 < reads[-2, 3] < 1.6


def test_pedestal_deck_reads_every_cell():
    # the pedestal deck's reads are the logic's own, replayed: eighteen, covering every cell
    _, _, plan = stimulus.pedestal()
    assert len(plan["reads"]) == 18
    assert sorted({r["cell"] for r in plan["reads"]}) == list(range(16))


def test_replay_fails_on_a_garbled_parameter_file(replay, tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(PARAMS.read_text().replace("tau_read_ns", "tau_read"))
    with pytest.raises(MeasureError):
        mr.replay(replay, bad, tmp_path / "dc.stim", dc_stimulus(1.1, [40]))
