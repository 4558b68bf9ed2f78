from pathlib import Path

import pytest

from cerise.formats import verilog

CASES = Path(__file__).parent / "cases"

SMALL = """// a comment
module top (\\a[0] , y);
  input \\a[0] ;
  output y;
  wire n1; /* a block
  comment */
  sg13g2_buf_8 r1 (.A(\\a[0] ),
    .X(n1));
  sg13g2_mux2_2 \\m/x  (.A0(n1), .A1(1'b1), .S(1'b0), .X(y));
endmodule
"""


def read(tmp_path, text):
    path = tmp_path / "t.v"
    path.write_text(text)
    return verilog.read(path)


def test_case_ties():
    netlist = verilog.read(CASES / "tree_b.v")
    assert netlist.module == "tree_b"
    assert netlist.ties()["s3"] == {"TE_B": 1}
    assert netlist.ties()["drv"] == {"A_N": 0}
    assert netlist.instances["s0"] == ("sg13g2_xnor2_1", {"Y": "out0", "A": "n0", "B": 1})


def test_escaped_names_and_comments(tmp_path):
    netlist = read(tmp_path, SMALL)
    assert netlist.ports == {"a[0]": "I", "y": "O"}
    assert netlist.instances["r1"] == ("sg13g2_buf_8", {"A": "a[0]", "X": "n1"})
    assert netlist.ties()["m/x"] == {"A1": 1, "S": 0}


@pytest.mark.parametrize("change, said", [
    (("endmodule\n", ""), r"t\.v: module top has no endmodule"),
    (("  wire n1;", "  assign y = n1;"), r"t\.v:5: assign is not read"),
    (("(.A0(n1),", "(.A0(n1), n2,"), r"t\.v:9: instance m/x has a connection that is not \.PIN\(NET\)"),
    (("sg13g2_buf_8 r1 (.A(\\a[0] ),", "sg13g2_buf_8 r1 .A(\\a[0] ),"), r"t\.v:7: cannot read"),
    (("  output y;", "  output y;\n  sg13g2_buf_8 r1 (.A(y));"), r"t\.v:8: instance r1 is declared again"),
    (("module top", "modul top"), r"t\.v:2: modul outside a module"),
])
def test_garbled_verilog_fails(tmp_path, change, said):
    with pytest.raises(verilog.VerilogError, match=said):
        read(tmp_path, SMALL.replace(*change))


def test_a_bus_port_is_its_bits(tmp_path):
    netlist = read(tmp_path, SMALL.replace("  output y;", "  output [2:0] y;"))
    assert netlist.ports == {"a[0]": "I", "y[2]": "O", "y[1]": "O", "y[0]": "O"}
    netlist = read(tmp_path, SMALL.replace("  output y;", "  output [0:1] y;"))
    assert [name for name in netlist.ports if name.startswith("y")] == ["y[0]", "y[1]"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="cannot be read"):
        verilog.read(tmp_path / "none.v")


def test_two_modules_fail(tmp_path):
    with pytest.raises(verilog.VerilogError, match="a second module"):
        read(tmp_path, SMALL + "module other (a);\n input a;\nendmodule\n")
