from notrect import rectifier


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
