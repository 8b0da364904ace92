from pathlib import Path

import pytest

from notrect import rectifier
from notrect.spice import SimulationError


def test_defines_finds_the_cell_only_as_a_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* notrect, extracted\n.SUBCKT notrect ac1 ac2 vrec vss\n.ends\n"
                       ".subckt notrect_bridge ac1 ac2 vrec vss g1 g2 nw1 nw2\n.ends\n")
    assert rectifier.defines(netlist, "notrect")
    assert rectifier.defines(netlist, "notrect_bridge")
    assert not rectifier.defines(netlist, "notrect_buffer")


def test_defines_ignores_a_longer_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt notrect_comparator sense ref vss nw t0 t1 t2 t3 out\n.ends\n")
    assert not rectifier.defines(netlist, "notrect")


def test_defines_follows_an_include(tmp_path):
    (tmp_path / "macro.spice").write_text(".subckt notrect ac1 ac2 vrec vss\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* the cells\n.include "{tmp_path / "macro.spice"}"\n.subckt notrect_bridge a b\n.ends\n')
    assert rectifier.defines(netlist, "notrect")
    assert not rectifier.defines(netlist, "notrect_buffer")


def test_defines_fails_on_a_missing_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text('.include "missing.spice"\n')
    try:
        rectifier.defines(netlist, "notrect")
    except FileNotFoundError:
        return
    raise AssertionError("a missing include was read as empty")


def test_bits_tie_each_pin_to_a_rail():
    assert rectifier.bits(5) == ["vrec_m", "vss_m", "vrec_m", "vss_m"]


CASES = Path(__file__).parent / "cases"


def test_subcircuit_joins_continuations_and_follows_an_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* the cells\n.include "{CASES / "supply_macro.spice"}"\n')
    lines = rectifier.subcircuit(netlist, "notrect")
    assert len(lines) == 10
    assert "Xf3 vrec xcompa_g1 xcompa_g1  vrec sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=2 mult=2" in lines
    assert rectifier.subcircuit(netlist, "notrect_buffer") is None


def test_subcircuit_without_ends_fails(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(".subckt notrect ac1 ac2 vrec vss\nXf1 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1\n")
    with pytest.raises(SimulationError):
        rectifier.subcircuit(netlist, "notrect")


def test_supply_devices_pick_each_half_by_its_nets():
    lines = rectifier.subcircuit(CASES / "supply_macro.spice", "notrect")
    half_a = rectifier.supply_devices(lines, "a")
    assert half_a == [
        ("xf2", "sky130_fd_pr__pfet_01v8_lvt", None, "sense"),
        ("xf3", "sky130_fd_pr__pfet_01v8_lvt", "ref", None),
        ("xf4", "sky130_fd_pr__pfet_01v8", None, "ref"),
    ]
    half_b = rectifier.supply_devices(lines, "b")
    assert half_b == [
        ("xf6", "sky130_fd_pr__pfet_01v8_lvt", "sense", None),
        ("xf7", "sky130_fd_pr__pfet_01v8_lvt", "ref", None),
    ]


def test_supply_devices_of_a_hierarchical_macro_fail():
    lines = ["xcompa ac1 vrec vss nw1 ta0 ta1 ta2 ta3 outa notrect_comparator"]
    with pytest.raises(SimulationError):
        rectifier.supply_devices(lines, "a")


def test_supply_control_signs_follow_drain_and_source():
    devices = {"a": [("xf2", "sky130_fd_pr__pfet_01v8_lvt", None, "sense"),
                     ("xf3", "sky130_fd_pr__pfet_01v8_lvt", "ref", None),
                     ("xf5", "sky130_fd_pr__nfet_01v8", "ref", None)]}
    saved, lets = rectifier.supply_control(devices)
    assert "@m.xdut.xf2.msky130_fd_pr__pfet_01v8_lvt[id]" in saved
    assert "@m.xdut.xf2.msky130_fd_pr__pfet_01v8_lvt[vds]" in saved
    assert len(saved) == 6
    sense = [line for line in lets if line.startswith("let i_comp_a_sense = i_comp_a_sense")]
    ref = [line for line in lets if line.startswith("let i_comp_a_ref = i_comp_a_ref")]
    # current drawn through a p-channel source is +id sign(vds), through a p-channel drain -id sign(vds)
    assert len(sense) == 1 and sense[0].startswith("let i_comp_a_sense = i_comp_a_sense + @m.xdut.xf2.")
    assert ref[0].startswith("let i_comp_a_ref = i_comp_a_ref - @m.xdut.xf3.")
    assert ref[1].startswith("let i_comp_a_ref = i_comp_a_ref + @m.xdut.xf5.")
