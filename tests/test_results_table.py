"""What the results table says each row's runs simulated."""
from measure import results_table

BENCHES = {"noise": {"deck": "benches/noise.sp"}, "bias_start": {"deck": "benches/bias_start.sp"},
           "ctrl_unit": {"command": "make -s ctrl-unit"},
           "model": {"command": "python3 -m measure.model agreement", "cell": ["sca_array"]}}


def runs(tmp_path, bench, heads):
    for corner, head in zip(["tt", "ss"], heads):
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{head}\n.subckt x a b\n.ends\n")


def test_netlist_follows_the_cells_each_run_simulated(tmp_path):
    runs(tmp_path, "noise", ["* sca_array, extracted by Magic"] * 2)
    runs(tmp_path, "bias_start", ["* sca_bias"] * 2)
    assert results_table.netlist_of(tmp_path, "noise", BENCHES) == "extracted"
    assert results_table.netlist_of(tmp_path, "bias_start", BENCHES) == "schematic"
    assert results_table.netlist_of(tmp_path, "ctrl_unit", BENCHES) == "logic"


def test_runs_that_differ_are_mixed(tmp_path):
    runs(tmp_path, "noise", ["* sca_array, extracted by Magic", "* sca_buffer"])
    assert results_table.netlist_of(tmp_path, "noise", BENCHES) == "mixed"


def test_no_runs_say_nothing(tmp_path):
    assert results_table.netlist_of(tmp_path, "noise", BENCHES) == ""
    assert results_table.netlist_of(tmp_path, "model", BENCHES) == ""


def test_a_command_that_simulates_cells_says_which(tmp_path):
    """The model's command benches simulate the array's extraction in decks of their own."""
    runs(tmp_path, "model", ["* sca_array, extracted by Magic"] * 2)
    assert results_table.netlist_of(tmp_path, "model", BENCHES) == "extracted"
