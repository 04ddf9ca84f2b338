from pathlib import Path

import pytest

from sudyn.verilog import VerilogError, read_ports

MODEL = Path(__file__).resolve().parents[1] / "cells" / "sudyn_sfld_or8_1.v"


def test_cell_model_ports():
    module, ports, directions = read_ports(MODEL)
    assert module == "sudyn_sfld_or8_1"
    assert ports == ["Y", "CLK"] + [f"A{i}" for i in range(8)] + ["VDD", "VSS"]
    assert directions["Y"] == "OUTPUT"
    assert {directions[p] for p in ports[1:10]} == {"INPUT"}
    assert directions["VDD"] == directions["VSS"] == "INOUT"


@pytest.mark.parametrize("text, message", [
    ("module half (Y, A);\n  output Y;\nendmodule\n", r"without a direction.*'A'"),
    ("// nothing here\nassign Y = A;\n", "no module"),
    ("module garbled (Y, 2A);\n  output Y;\n  input 2A;\nendmodule\n", "cannot read port '2A'"),
])
def test_bad_models_are_refused(tmp_path, text, message):
    path = tmp_path / "model.v"
    path.write_text(text)
    with pytest.raises(VerilogError, match=message):
        read_ports(path)
