import sys
from pathlib import Path

import pytest

from flow import STAGE, FlowError, corner_slacks, derate_pct, figures, route_violations, worst_slack

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from input_caps import INPUTS, CapacitanceError, pin_capacitances, port_loads, spice_block  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reports():
    return {(corner, delay): case(f"{corner}_{delay}.rpt") for corner in ("slow", "fast") for delay in ("max", "min")}


def swapped(texts):
    """The same reports with the slow and fast figures exchanged."""
    return {(corner, delay): texts["fast" if corner == "slow" else "slow", delay]
            .replace("Corner: fast", "Corner: other").replace("Corner: slow", "Corner: fast")
            .replace("Corner: other", "Corner: slow")
            for corner, delay in texts}


def test_clean_route_has_no_violation():
    assert route_violations(case("route_clean.log"), "") == 0


def test_dirty_route_counts_markers_and_antenna_nets():
    assert route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 3


@pytest.mark.parametrize("log, report", [
    ("", ""),
    (case("route_clean.log"), case("route_dirty_drc.rpt")),
    (case("route_dirty.log"), ""),
    (case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", ""), ""),
    (case("route_clean.log").replace("Number of violations", "Number of errors"), ""),
    (case("route_clean.log").replace("[INFO ANT-0002]", "[INFO ANT-0003]"), ""),
    (case("route_clean.log")[:200], ""),
])
def test_garbled_route_raises(log, report):
    with pytest.raises(FlowError):
        route_violations(log, report)


def test_worst_slack_is_the_least_path():
    assert worst_slack(case("slow_max.rpt"), "slow", "max") == 137.0912
    assert worst_slack(case("fast_min.rpt"), "fast", "min") == 0.17


def test_worst_slack_in_either_path_order():
    header, *paths = case("slow_max.rpt").split("Startpoint:")
    reordered = header + "".join("Startpoint:" + path for path in reversed(paths))
    assert worst_slack(reordered, "slow", "max") == 137.0912


def test_corners_give_the_worst_of_slow_and_fast():
    assert corner_slacks(reports()) == (137.0912, 0.17)


def test_corners_in_the_other_order():
    texts = swapped(reports())
    assert worst_slack(texts["slow", "min"], "slow", "min") == 0.17
    assert corner_slacks(texts) == (137.0912, 0.17)


def test_violated_slack_stays_negative():
    text = case("fast_min.rpt").replace("0.1700   slack (MET)", "-0.0000   slack (VIOLATED)")
    assert worst_slack(text, "fast", "min") == pytest.approx(-0.0001)
    text = case("fast_min.rpt").replace("0.1700   slack (MET)", "-0.2500   slack (VIOLATED)")
    assert worst_slack(text, "fast", "min") == -0.25


@pytest.mark.parametrize("text", [
    "",
    case("slow_max.rpt").split("Startpoint:")[0],
    case("slow_max.rpt").replace(" time 1ns", " time 1ps"),
    case("slow_max.rpt").replace("Corner: slow", "Corner: fast", 1),
    case("slow_max.rpt").replace("Path Type: max", "Path Type: min", 1),
    case("slow_max.rpt").replace("137.0912   slack (MET)", "137.0912   slack (VIOLATED)"),
    case("slow_max.rpt").replace("137.0912   slack", "137,0912   slack"),
    case("slow_max.rpt").replace("137.0912   slack (MET)", ""),
    case("slow_max.rpt")[:-200],
])
def test_garbled_timing_report_raises(text):
    with pytest.raises(FlowError):
        worst_slack(text, "slow", "max")


def test_written_derate_is_five_percent():
    assert derate_pct(case("final.sdc")) == pytest.approx(5)


def test_derate_split_by_kind_and_edge():
    sdc = "\n".join(f"set_timing_derate {kind} {edge} {side} {factor}"
                    for kind in ("-cell_delay", "-net_delay") for edge in ("-rise", "-fall")
                    for side, factor in (("-early", 0.93), ("-late", 1.06)))
    assert derate_pct(sdc) == pytest.approx(6)


def test_least_derate_wins_in_either_order():
    early = "set_timing_derate -early 0.97\n"
    late = "set_timing_derate -late 1.08\n"
    assert derate_pct(early + late) == pytest.approx(3)
    assert derate_pct(late + early) == pytest.approx(3)
    assert derate_pct("set_timing_derate -early 0.9\nset_timing_derate -late 1.04\n") == pytest.approx(4)


def test_later_derate_replaces_earlier():
    sdc = case("final.sdc") + "set_timing_derate -net_delay -early 0.99\n"
    assert derate_pct(sdc) == pytest.approx(1)


def test_instance_derate_counts():
    sdc = case("final.sdc") + "set_timing_derate -cell_delay -late 1.0200 [get_cells {_161_}]\n"
    assert derate_pct(sdc) == pytest.approx(2)


def test_check_derate_is_left_out():
    assert derate_pct(case("final.sdc") + "set_timing_derate -cell_check -early 1.0\n") == pytest.approx(5)


@pytest.mark.parametrize("sdc", [
    "",
    case("final.sdc").replace("set_timing_derate -late 1.0500\n", ""),
    case("final.sdc").replace("-early 0.9500", "-cell_delay -early 0.9500"),
    case("final.sdc").replace("-late 1.0500", "-data -late 1.0500"),
    case("final.sdc").replace("-late 1.0500", "-late"),
    case("final.sdc").replace("-late 1.0500", "-early -late 1.0500"),
    case("final.sdc").replace("-late 1.0500", "-late -corner slow 1.0500"),
])
def test_incomplete_derate_raises(sdc):
    with pytest.raises(FlowError):
        derate_pct(sdc)


def finished_run(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("route_dirty.log"))
    (reports / "5_route_drc.rpt").write_text(case("route_dirty_drc.rpt"))
    for corner in ("slow", "fast"):
        for delay in ("max", "min"):
            (reports / f"6_final_{corner}_{delay}.rpt").write_text(case(f"{corner}_{delay}.rpt"))
    (work / "6_1_fill.sdc").write_text(case("final.sdc"))
    (logs / "6_report.log").write_text(f"read_db 6_1_fill.odb\nread_sdc {work / '6_1_fill.sdc'}\nsource setRC.tcl\n")
    return logs, reports


def test_finished_run_gives_all_figures(tmp_path):
    finished_run(tmp_path)
    assert figures(tmp_path) == (3, 137.0912, 0.17, pytest.approx(5))


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "6_final_fast_min.rpt",
                                     "6_report.log", "6_1_fill.sdc"])
def test_missing_report_raises(tmp_path, missing):
    logs, reports = finished_run(tmp_path)
    next(path for path in (logs / missing, reports / missing, tmp_path / missing) if path.exists()).unlink()
    with pytest.raises(FlowError):
        figures(tmp_path)


def test_second_sdc_raises(tmp_path):
    logs, _ = finished_run(tmp_path)
    with open(logs / "6_report.log", "a") as log:
        log.write(f"read_sdc {tmp_path / '6_1_fill.sdc'}\n")
    with pytest.raises(FlowError):
        figures(tmp_path)



def full_netlist():
    """The loads case, with an inverter on every input that it leaves free."""
    text = case("loads.v")
    bits = [port if not width else f"{port}[{bit}]" for port, width in INPUTS.items()
            for bit in (range(width) if width else [None])]
    extra = "".join(f"  sg13g2_inv_1 _free{index}_ (\n    .A({bit}),\n    .Y(_n{index}_)\n  );\n"
                    for index, bit in enumerate(bits) if f"({bit})" not in text)
    return text.replace("endmodule", extra + "endmodule")


def test_liberty_gives_pin_capacitance_in_ff():
    capacitances = pin_capacitances(case("cells.lib"))
    assert capacitances["sg13g2_inv_1", "A"] == pytest.approx(2.87)
    assert capacitances["sg13g2_nor2_1", "B"] == pytest.approx(2.92)
    assert ("sg13g2_inv_1", "Y") not in capacitances


def test_liberty_in_other_units_raises():
    with pytest.raises(CapacitanceError):
        pin_capacitances(case("cells.lib").replace("(1,pf)", "(1,ff)"))


def test_netlist_gives_the_cells_on_each_input():
    loads = port_loads(full_netlist())
    assert loads["CLK"] == [("sg13g2_dfrbpq_1", "CLK")] * 2
    assert loads["START"] == [("sg13g2_nor2_1", "A")]
    assert loads["PD"] == [("sg13g2_nor2_1", "B")]
    assert loads["SIG39"] == [("sg13g2_dfrbpq_1", "D")]
    assert loads["TOL2"] == [("sg13g2_inv_1", "A")]


def test_spice_lines_sum_the_pins():
    block = spice_block(port_loads(full_netlist()), pin_capacitances(case("cells.lib")))
    assert "* sg13g2_dfrbpq_1 CLK x2\ncclk CLK VSS 5.54f\n" in block
    assert "cpd PD VSS 2.92f" in block
    assert "cstart START VSS 3.04f" in block
    assert block.count(" VSS ") == 48


@pytest.mark.parametrize("netlist", [
    case("loads.v"),
    full_netlist().replace(".A(TOL[2])", ".A(_999_)"),
    full_netlist().replace("endmodule", "  assign _n0_ = DATA;\nendmodule"),
])
def test_incomplete_netlist_raises(netlist):
    with pytest.raises(CapacitanceError):
        port_loads(netlist)


def test_unknown_pin_raises():
    with pytest.raises(CapacitanceError):
        spice_block(port_loads(full_netlist()), pin_capacitances(case("cells.lib").replace("pin (D)", "pin (DX)")))
