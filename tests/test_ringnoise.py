import pytest

from benches import ringnoise

SCHEMATIC = """* two-stage toy ring
.subckt ring vdd vss vtm vtx b0 b1 b2 b3 op on
Xs1 vdd vss vtm vtx b0 b1 b2 b3 on op n1p n1n ring_stage
Xs2 vdd vss vtm vtx b0 b1 b2 b3 n1p n1n op on ring_stage
.ends ring
.subckt ring_stage vdd vss vtm vtx b0 b1 b2 b3 inp inn op on
XRp vdd op vss sky130_fd_pr__res_high_po w=5.73 l=5.3
.ends ring_stage
"""

FLAT = """* extracted, flat
.subckt ring vdd vss vtm vtx b0 b1 b2 b3 op on
X0 n1p vtm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
C0 op vss 1f
.ends
"""


def test_stage_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    name, ports, wiring, schematic = ringnoise.driving_stage(netlist, tmp_path / "unused.spice")
    assert (name, wiring["inp"], wiring["inn"], schematic) == ("ring_stage", "n1p", "n1n", None)


def test_flat_ring_takes_its_stage_from_the_schematic(tmp_path):
    netlist, schematic = tmp_path / "cells.spice", tmp_path / "ring.spice"
    netlist.write_text(FLAT)
    schematic.write_text(SCHEMATIC)
    name, _, wiring, source = ringnoise.driving_stage(netlist, schematic)
    assert (name, wiring["inp"], source) == ("ring_stage", "n1p", schematic)
    lines = ringnoise.stage_cells(schematic)
    assert lines[0] == ".subckt ring_stage vdd vss vtm vtx b0 b1 b2 b3 inp inn op on"
    assert not any(line.startswith(".subckt ring ") for line in lines)


def test_no_stage_anywhere_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    with pytest.raises(ringnoise.BenchError, match="drives op and on"):
        ringnoise.driving_stage(netlist, netlist)
