import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "mk"))

import netlist_check  # noqa: E402

SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 300 0 0 {name=RT[3:0]
L=15.82}
C {devices/lab_pin.sym} -200 270 0 1 {name=l1 sig_type=std_logic lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M1
W=2}
C {strongarm.sym} 0 700 0 0 {name=xlow}
"""

NETLIST = """** sch_path: cell.sch
.subckt cell vdd top
*.iopin vdd
XRT[3] n3 top vss sky130_fd_pr__res_high_po_1p41 L=15.82 m=1
XRT[2] n2 n3 vss sky130_fd_pr__res_high_po_1p41 L=15.82 m=1
XRT[1] n1 n2 vss sky130_fd_pr__res_high_po_1p41 L=15.82 m=1
XRT[0] ramp n1 vss sky130_fd_pr__res_high_po_1p41 L=15.82 m=1
XM1 ramp d vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
+ nf=1
xlow vdd vss clk ramp t low lowb strongarm
.ends
"""


def write(tmp_path, schematic, netlist):
    (tmp_path / "cell.sch").write_text(schematic)
    (tmp_path / "cell.spice").write_text(netlist)
    return tmp_path / "cell.sch", tmp_path / "cell.spice"


def test_bus_and_subcircuit_instances_count(tmp_path):
    assert netlist_check.check(*write(tmp_path, SCHEMATIC, NETLIST)) == 6


def test_dropped_device_fails(tmp_path):
    dropped = NETLIST.replace("XM1 ramp d vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2\n+ nf=1\n", "")
    with pytest.raises(netlist_check.NetlistError, match="holds 5 devices"):
        netlist_check.check(*write(tmp_path, SCHEMATIC, dropped))


def test_missing_symbol_fails(tmp_path):
    missing = NETLIST.replace("xlow vdd", "**** strongarm.sym IS MISSING\nxlow vdd")
    with pytest.raises(netlist_check.NetlistError, match="IS MISSING"):
        netlist_check.check(*write(tmp_path, SCHEMATIC, missing))


def test_broken_instance_line_fails(tmp_path):
    broken = SCHEMATIC.replace("C {sky130_fd_pr/nfet_01v8.sym} 600 300", "C {sky130_fd_pr/nfet_01v8.sym 600 300")
    with pytest.raises(netlist_check.NetlistError, match="cannot read"):
        netlist_check.check(*write(tmp_path, broken, NETLIST))


def test_netlist_without_subcircuit_fails(tmp_path):
    with pytest.raises(netlist_check.NetlistError, match="subckt"):
        netlist_check.check(*write(tmp_path, SCHEMATIC, "XM1 a b c d nfet\n"))
