# Cell sources, schematics and Verilog models

from pathlib import Path

import pytest

from epstick import netlist, verilog
from epstick.build import BuildError, CellSource, find_cells

CASES = Path(__file__).parent / "cases" / "sources"


def test_library_sources(sources):
    ports = {source.name: source.ports for source in sources}
    assert ports["ep12_tap"] == ["VDD", "VSS"]
    assert ports["ep12_fill_1"] == ["VDD", "VSS", "VPB", "VNB"]
    assert ports["ep12_inv_1"] == ["A", "Y", "VDD", "VSS", "VPB", "VNB"]
    assert ports["ep12_tie"] == ["HI", "LO", "VDD", "VSS", "VPB", "VNB"]


def test_schematic_keeps_port_order(sources):
    for source in sources:
        text = netlist.write(source.module)
        assert f".subckt {source.name} {' '.join(source.ports)}\n" in text
        assert text.rstrip().endswith(f".ends {source.name}")


def test_verilog_keeps_port_order(sources):
    for source in sources:
        text = verilog.write_model(source.module)
        assert f"module {source.name} ({', '.join(source.ports)});" in text
        assert "`celldefine" in text and "`endcelldefine" in text
        declared = [line.split()[1].rstrip(";") for line in text.splitlines()
                    if line.strip().startswith(("input ", "output ", "inout "))]
        assert declared == source.ports


@pytest.mark.parametrize("case, message", [
    ("ep12_supply_first", "not in the order"),
    ("ep12_swapped_rails", "not in the order"),
    ("ep12_misnamed", "no Hdl21 module named ep12_misnamed"),
    ("ep12_unknown_layout", "unknown LAYOUT"),
    ("ep12_broken", "ep12_broken.py"),
])
def test_bad_source_fails(case, message):
    with pytest.raises(BuildError, match=message):
        CellSource(CASES / f"{case}.py")


def test_not_a_module_fails():
    with pytest.raises(netlist.NetlistError, match="not an Hdl21 module"):
        netlist.write("ep12_tap")


def test_unknown_cell_name_fails():
    with pytest.raises(BuildError, match="ep12_none"):
        find_cells(Path(__file__).parent.parent / "cells", ["ep12_none"])


def test_functions_in_verilog(sources):
    models = {source.name: verilog.write_model(source.module, source.function)
              for source in sources}
    assert "assign Y = ~A;" in models["ep12_inv_1"]
    assert "assign HI = 1'b1;" in models["ep12_tie"] and "assign LO = 1'b0;" in models["ep12_tie"]


def test_garbled_function_fails(sources):
    inverter = next(source for source in sources if source.name == "ep12_inv_1")
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.write_model(inverter.module, {"Y": "!A ? 1"})
    with pytest.raises(verilog.VerilogError, match="no port"):
        verilog.write_model(inverter.module, {"Z": "!A"})
