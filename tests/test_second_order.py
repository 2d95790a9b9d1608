import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wralin import second_order
from wralin.second_order import (DIFFERENCE_FILTER, HARMONIC_FILTER, bracketed_optimum, idealise, remove_capacitors,
                                 response, split_terminal)

CASE = (Path(__file__).parent / "cases" / "second_order_core.spice").read_text()


def instance(text, name):
    return next(line.split() for line in text.split("\n") if line.split() and line.split()[0] == name)


# NETLIST EDITS

def test_a_split_moves_one_terminal_of_one_instance():
    edited = split_terminal(CASE, "wralin_core", "X0", 1, "xstage_x", "xstage_xd")
    assert instance(edited, "X0")[:5] == ["X0", "xstage_xd", "gm", "vss", "vss"]
    assert instance(edited, "X16")[1] == "xstage_x"
    assert instance(edited, "X2")[3] == "xstage_x"
    assert len(edited.split("\n")) == len(CASE.split("\n"))


@pytest.mark.parametrize("instance_name, position, net", [
    ("X0", 2, "xstage_x"),     # the gate is gm
    ("X99", 1, "xstage_x"),    # no such instance
    ("X0", 9, "xstage_x"),     # past the nodes
])
def test_a_split_of_the_wrong_terminal_fails(instance_name, position, net):
    with pytest.raises(ValueError):
        split_terminal(CASE, "wralin_core", instance_name, position, net, "new")


def test_a_garbled_subcircuit_fails():
    with pytest.raises(ValueError):
        split_terminal(CASE.replace(".ends wralin_core", ""), "wralin_core", "X0", 1, "xstage_x", "new")
    with pytest.raises(ValueError):
        split_terminal(CASE + CASE, "wralin_core", "X0", 1, "xstage_x", "new")
    with pytest.raises(ValueError):
        split_terminal(CASE.replace("X0 xstage_x gm vss vss", "X0 xstage_x gm\n+ vss vss"), "wralin_core", "X0", 1,
                       "xstage_x", "new")


@pytest.mark.parametrize("nets", [("rfout", "xstage_x"), ("xstage_x", "rfout")])
def test_the_coupling_capacitor_alone_is_removed(nets):
    edited, removed = remove_capacitors(CASE, "wralin_core", *nets)
    assert removed == [("Cw33", pytest.approx(224.27e-15))]
    assert "Cw33" not in edited
    assert all(name in edited for name in ("Cw17", "Cw19", "Cw35", "X2"))


def test_no_capacitor_to_remove_fails():
    with pytest.raises(ValueError):
        remove_capacitors(CASE, "wralin_core", "rfout", "ga")


def test_the_baseline_is_the_text_itself():
    assert idealise(CASE, "baseline") == (CASE, [])


def test_node_x_is_split_at_the_drains_of_the_main_and_auxiliary_devices():
    edited, _ = idealise(CASE, "x_2f")
    assert instance(edited, "X0")[1] == instance(edited, "X16")[1] == "xstage_xd"
    assert instance(edited, "X2")[3] == "xstage_x"
    assert instance(edited, "enx1_s")[1:5] == ["xstage_xd", "xstage_x", "nx1_h", "0"]
    assert instance(edited, "enx1_in")[1:5] == ["nx1_0", "0", "xstage_x", "vss"]


def test_the_return_is_split_at_the_cores_vss_port_against_ground():
    edited, _ = idealise(CASE, "return_2f")
    assert instance(edited, "xcore")[7] == "core_port"
    assert instance(edited, "eret1_s")[1:3] == ["core_port", "core_vss"]
    assert instance(edited, "eret1_in")[3:5] == ["core_vss", "0"]
    # the series source lies inside the macro, not inside the core
    core = edited[:edited.index(".ends wralin_core")]
    assert "eret1_s" not in core


def test_the_gates_and_the_cascode_gate_are_split_from_their_nets():
    edited, _ = idealise(CASE, "gates_10m")
    assert instance(edited, "X0")[2] == "gm_device" and instance(edited, "X16")[2] == "ga_device"
    assert instance(edited, "X174")[1] == "gm"
    edited, _ = idealise(CASE, "cascode_gate_2f")
    assert instance(edited, "X2")[2] == "gc_device"
    assert instance(edited, "X235")[1] == "gc"


def test_suspects_combine_and_an_unknown_one_fails():
    edited, notes = idealise(CASE, "x_2f+coupling")
    assert instance(edited, "X0")[1] == "xstage_xd" and "Cw33" not in edited
    assert notes == ["removed Cw33 (224.3 fF)"]
    with pytest.raises(ValueError):
        idealise(CASE, "x_2f+node_y")


# FILTERS

def test_the_harmonic_filter_removes_its_band_and_keeps_the_tones():
    band = np.linspace(*second_order.SECOND_HARMONIC, 81)
    assert np.max(np.abs(1 - response(HARMONIC_FILTER, band))) < 0.1
    assert abs(1 - response(HARMONIC_FILTER, 0.9e9)) == pytest.approx(1, abs=0.006)
    assert abs(response(HARMONIC_FILTER, 1.0)) < 1e-9
    # a single notch of the same Q would leave its band edges at -3 dB or so
    assert np.max(np.abs(1 - response({"kind": "stop", "sections": [("notch", 1.81e9, 30)]}, band))) > 0.5


def test_the_difference_filter_removes_10_mhz_and_passes_dc_and_the_tones():
    band = np.linspace(*second_order.DIFFERENCE, 81)
    assert np.max(np.abs(1 - response(DIFFERENCE_FILTER, band))) < 0.1
    assert abs(response(DIFFERENCE_FILTER, 0.9e9)) < 0.006
    assert abs(response(DIFFERENCE_FILTER, 1.0)) < 1e-9


def test_check_figures_read_a_known_response():
    frequency = np.concatenate([np.linspace(1.79e9, 1.83e9, 81), [0.9e9]])
    seen = 1 - response(HARMONIC_FILTER, frequency)
    figures = second_order.check_figures("harmonic", frequency, seen)
    assert figures["stop_db"] == pytest.approx(-23.17, abs=0.05)
    assert figures["fundamental_db"] == pytest.approx(-0.0063, abs=0.001)
    assert figures["fundamental_deg"] == pytest.approx(-3.785, abs=0.01)
    assert figures["design_error"] < 1e-12
    # the other design's response read as this one
    swapped = second_order.check_figures("harmonic", frequency, 1 - response(DIFFERENCE_FILTER, frequency))
    assert swapped["stop_db"] > -1 and swapped["design_error"] > 0.5


def test_check_figures_without_the_band_fail():
    with pytest.raises(ValueError):
        second_order.check_figures("harmonic", [0.9e9, 1e9], [1, 1])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")
def test_the_netlist_builds_the_designed_response(tmp_path):
    deck = second_order.check_deck("filters", "reltol=1e-6")
    deck = deck.replace(".end\n", ".control\nset num_threads=1\nac lin 1 1.81e9 1.81e9\n"
                        "print vm(harmonic_device) vm(difference_device)\nac lin 1 10e6 10e6\n"
                        "print vm(harmonic_device) vm(difference_device)\n.endc\n.end\n")
    (tmp_path / "filters.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", str(tmp_path / "filters.sp")], capture_output=True, text=True,
                            timeout=60, cwd=tmp_path).stdout
    values = [float(line.split()[-1]) for line in output.split("\n") if line.startswith("vm(") and "=" in line]
    assert len(values) == 4
    expected = [abs(1 - response(HARMONIC_FILTER, 1.81e9)), abs(1 - response(DIFFERENCE_FILTER, 1.81e9)),
                abs(1 - response(HARMONIC_FILTER, 10e6)), abs(1 - response(DIFFERENCE_FILTER, 10e6))]
    assert values == pytest.approx(expected, abs=1e-4)


# BRACKETED OPTIMUM

def curve(optimum):
    return lambda code: -74 + 0.5 * (code - optimum) ** 2 + 0.01 * code


@pytest.mark.parametrize("start", [17, 13, 5])
def test_the_walk_finds_the_optimum_from_either_side(start):
    calls = []

    def measure(code):
        calls.append(code)
        return curve(13)(code)

    code, measured, bracketed = bracketed_optimum(measure, start)
    assert (code, bracketed) == (13, True)
    assert measured[12] > measured[13] < measured[14]
    assert len(calls) == len(set(calls)) == abs(start - 13) + 3


def test_unequal_neighbours_in_both_orders():
    values = {10: -70.0, 11: -72.0, 12: -71.0}
    assert bracketed_optimum(values.get, 10, codes=[10, 11, 12])[0] == 11
    values = {10: -71.0, 11: -72.0, 12: -70.0}
    assert bracketed_optimum(values.get, 12, codes=[10, 11, 12])[0] == 11


def test_an_optimum_at_the_end_of_the_range_is_not_bracketed():
    code, _, bracketed = bracketed_optimum(lambda code: -60 - code, 28)
    assert (code, bracketed) == (31, False)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_an_unread_figure_fails(bad):
    with pytest.raises(ValueError):
        bracketed_optimum(lambda code: bad if code == 12 else curve(13)(code), 13)


def test_a_start_outside_the_codes_fails():
    with pytest.raises(ValueError):
        bracketed_optimum(curve(13), 32)


def test_both_bands_of_the_return_share_one_split_and_the_devices_are_found_once():
    edited, _ = idealise(CASE, "return_2f+return_10m+x_2f+gates_10m")
    assert instance(edited, "xcore")[7] == "core_port"
    assert instance(edited, "eret1_s")[1:3] == ["ret_s1", "core_vss"]
    assert instance(edited, "eret2_s")[1:3] == ["core_port", "ret_s1"]
    assert instance(edited, "X0")[1:3] == ["xstage_xd", "gm_device"]
    assert instance(edited, "X16")[1:3] == ["xstage_xd", "ga_device"]
    with pytest.raises(ValueError):
        idealise(CASE, "x_2f+x_2f")
