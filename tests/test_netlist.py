import pytest

from gleam import measure, netlist

# A level shift and a feedback chain as the schematic names them ...
SCHEMATIC = """
.subckt gl_rx VDD VSS IIN OUT
XTIA VDD VSS IIN IIN TOUT gl_tia
.ends gl_rx
.subckt gl_tia VDD VSS IIN RFI TOUT
XMN TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1
XMLS TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ; a load unit, not the level shift
XMLSA IIN VLS LS LS sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1
XRLS1 LSW rls1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS2 rls1 LS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XMSW LSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25 nf=1
XRF1 TOUT rf1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF3 rf2 RFI VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD1 TOUT rpd1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD2 rpd1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
.ends gl_tia
"""

# ... and as extraction writes them: renumbered, reordered, with wiring capacitors
EXTRACTED = """
.subckt gl_rx VDD VSS IIN OUT
XTIA VDD VSS IIN IIN TOUT gl_tia
.ends gl_rx
.subckt gl_tia VDD VSS IIN RFI TOUT
X0 rf2 RFI VSS sky130_fd_pr__res_high_po_1p41 l=3.13
X1 LS VLS IIN LS sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=22.5 l=0.5
X2 rpd1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=3.13
X3 TOUT PB VDD VDD sky130_fd_pr__pfet_01v8
+ w=10 l=0.5
X4 LSW rls1 VSS sky130_fd_pr__res_high_po_1p41 l=3.13
X5 rf1 rf2 VSS sky130_fd_pr__res_high_po_1p41 l=3.13
X6 VDD PD LSW VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25
X7 TOUT rf1 VSS sky130_fd_pr__res_high_po_1p41 l=3.13
X8 rls1 LS VSS sky130_fd_pr__res_high_po_1p41 l=3.13
X9 TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15
X10 TOUT rpd1 VSS sky130_fd_pr__res_high_po_1p41 l=3.13
C0 rf1 VSS 0.4f
C1 rls1 VSS 0.3f
C2 LS VSS 2.1f
.ends gl_tia
"""


def test_feedback_chain_from_its_input_end():
    cells = netlist.subcircuits(SCHEMATIC)
    assert netlist.devices_on(cells, "gl_tia", ["RFI"]) == ["XRF1", "XRF2", "XRF3"]


def test_level_shift_by_its_nets_leaves_the_load_unit_out():
    cells = netlist.subcircuits(SCHEMATIC)
    group = netlist.devices_on(cells, "gl_tia", ["LS", "LSW"])
    assert group == ["XMLSA", "XMSW", "XRLS1", "XRLS2"]
    assert "XMLS" not in group


def test_extracted_netlist_gives_the_same_groups():
    cells = netlist.subcircuits(EXTRACTED)
    assert netlist.devices_on(cells, "gl_tia", ["RFI"]) == ["X0", "X5", "X7"]
    assert netlist.devices_on(cells, "gl_tia", ["LS", "LSW"]) == ["X1", "X4", "X6", "X8"]


def test_net_patterns_name_the_bench_instance():
    assert netlist.net_patterns(EXTRACTED, "gl_rx", "xtia/RFI") == [
        "xdut.xtia.x0.", "xdut.xtia.x5.", "xdut.xtia.x7."]


@pytest.mark.parametrize("selector", ["xtia/NOSUCH", "xbias/LS", "xtia", "/LS"])
def test_a_selector_that_finds_nothing_fails(selector):
    with pytest.raises(netlist.NetlistError):
        netlist.net_patterns(SCHEMATIC, "gl_rx", selector)


def test_noise_group_by_net_without_the_run_netlist_fails(tmp_path):
    from tests.cases.rawgen import write_raw
    import numpy as np
    freq = np.logspace(4, 8.5, 5)
    ones = np.ones_like(freq)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_r.xdut.xtia.xrf1.rbody"], [freq, ones, ones, ones])
    with pytest.raises(measure.MeasureError, match="run.sp"):
        measure.measure_noise(str(tmp_path), {"rf": ["xtia/RFI"]})
