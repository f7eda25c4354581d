# Hold rule of the footless cell against direct runs

import re
import subprocess

import pytest

from obkeep import template as tmpl
from obkeep.build import ROOT, cell_dir
from obkeep.char import cell as cells, constraints, corners
from obkeep.kit import MODELS, check_kit, model_header
from obkeep.ngspice import run as run_deck
from obkeep.views.liberty_read import read, table

CELL = "obk_dor4_4"
SIDE = (("B", 0), ("C", 0), ("D", 0))
SLEW = 0.15
FINE_STEP = 1e-12

# the input rises at this share of its committed hold_rising before CLK, with this load on Z
SHARE = 0.9
LOAD_ON_Z = 0.015


def committed_hold(corner):
    library = read(ROOT / "lib" / corner / f"{CELL}.lib")
    timing = next(t for t in library.child("cell", CELL).child("pin", "A").children("timing") if t.simple["timing_type"] == "hold_rising")
    return table(timing.children("rise_constraint")[0], library).lookup(constrained_pin_transition=SLEW, related_pin_transition=SLEW)


def direct_run(vdd, rise):
    """Control lines of one transient: B, C and D low, CLK rising at constraints.RISE and A rising at rise ns from it."""
    clock = constraints.ramp(SLEW)
    at = constraints.RISE + rise * 1e-9
    return [f"alter cload = {LOAD_ON_Z * 1e-12:.6g}", *(f"alter @v{constraints.node(pin)}[pwl] = [ 0 0 1 0 ]" for pin in "BCD"),
            f"alter @v{constraints.node('CLK')}[pwl] = [ 0 0 {constraints.RISE - clock / 2:.6g} 0 {constraints.RISE + clock / 2:.6g} {vdd:g} ]",
            f"alter @v{constraints.node('A')}[pwl] = [ 0 0 {at - clock / 2:.6g} 0 {at + clock / 2:.6g} {vdd:g} ]",
            f"tran 1p {constraints.RISE + 2e-9:.6g} 0 {FINE_STEP:.6g}",
            f"meas tran zt when v({constraints.node('Z')})={vdd / 2:g} rise=1", f"echo \"{constraints.TAG} direct $&zt\"", "destroy all"]


@pytest.fixture(scope="module", params=["tt", "ss", "sf"])
def hold_runs(request, tmp_path_factory):
    """One ngspice process at a corner: the characteriser's own search for hold_rising of A at a 1 ps step ceiling,
    then A rising at SHARE of the committed entry before CLK with LOAD_ON_Z on Z."""
    cell = cells.load(CELL, cell_dir(CELL), ROOT / "build" / "extracted", tmpl.load())
    corner = corners.choose([request.param], corners.load(ROOT / "signoff" / "obkeep.limits.toml"))[0]
    header = model_header(check_kit("sky130A") / MODELS, corner.process) + f".temp {corner.temp:g}"
    committed = committed_hold(corner.name)
    unit = constraints.Unit("hold_rising", "A", SIDE, SLEW, SLEW)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraints, "MAX_STEP", FINE_STEP)
        text = constraints.deck(cell, [unit], header, corner.vdd, f"{CELL} hold_rising of A at {corner.name}, fine step")
    done = f"echo \"{constraints.TAG} done\""
    text = text.replace(done, "\n".join(direct_run(corner.vdd, SHARE * committed) + [done]))
    print(f"running {CELL} at {corner.name}: the search for hold_rising of A at a {FINE_STEP * 1e12:g} ps step, "
          f"then A rising {-SHARE * committed * 1e3:.1f} ps before CLK")
    tagged = run_deck(tmp_path_factory.mktemp(f"hold_{corner.name}") / "run", "hold.sp", text, constraints.TAG, AssertionError, "hold runs")
    result = next(words for words in tagged if words[0] == "result")
    direct = next(words for words in tagged if words[0] == "direct")
    return corner, committed, float(result[2]) * 1e9, float(direct[1]) * 1e9


def test_committed_hold_rising_against_a_fine_step_search(hold_runs):
    corner, committed, fine, _ = hold_runs
    print(f"hold_rising of A at {corner.name}, {SLEW} ns slews: committed {committed * 1e3:.1f} ps, fine step {fine * 1e3:.1f} ps")
    assert abs(committed - fine) <= max(0.05 * abs(fine), 0.002)


def opensta_arrival(tmp_path, corner, rise):
    """Z's rising arrival after CLK, and the hold slack at A, that OpenSTA computes from the committed Liberty."""
    (tmp_path / "top.v").write_text("module top (A, B, C, D, CLK, Z);\n  input A, B, C, D, CLK;\n  output Z;\n"
                                    f"  {CELL} u (.A(A), .B(B), .C(C), .D(D), .CLK(CLK), .Z(Z));\nendmodule\n")
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_liberty {ROOT / 'lib' / corner / f'{CELL}.lib'}", "read_verilog top.v", "link_design top",
        "create_clock -name clk -period 10 [get_ports CLK]", f"set_clock_transition {SLEW} [get_clocks clk]",
        f"set_input_transition {SLEW} [get_ports {{A B C D}}]", "set_case_analysis 0 [get_ports {B C D}]",
        f"set_input_delay -clock clk {rise:.6g} [get_ports A]", f"set_load {LOAD_ON_Z} [get_ports Z]",
        "set_output_delay -clock clk 0 [get_ports Z]",
        "report_checks -path_delay max -from [get_ports A] -rise_to [get_ports Z] -format full -digits 5",
        "report_checks -path_delay min -to [get_pins u/A] -format full -digits 5", ""]))
    result = subprocess.run(["sta", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    arrivals = re.findall(r"(-?[0-9.]+)\s+data arrival time", result.stdout)
    slacks = re.findall(r"(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)", result.stdout)
    assert len(arrivals) >= 2 and len(slacks) == 2, result.stdout + result.stderr
    return float(arrivals[0]), float(slacks[1][0])


def test_z_arrival_with_an_input_inside_the_hold_window(hold_runs, tmp_path):
    corner, committed, _, direct = hold_runs
    rise = SHARE * committed
    arrival, hold_slack = opensta_arrival(tmp_path, corner.name, rise)
    simulated = direct - constraints.RISE * 1e9
    print(f"A rises {-rise * 1e3:.1f} ps before CLK at {corner.name}: Z {simulated * 1e3:.1f} ps after CLK in ngspice, "
          f"{arrival * 1e3:.1f} ps from OpenSTA, hold slack {hold_slack * 1e3:.1f} ps")
    assert hold_slack >= 0, "OpenSTA accepts the input"
    assert abs(arrival - simulated) <= max(0.05 * abs(simulated), 0.002)


def liberty_rise(corner, pin):
    library = read(ROOT / "lib" / corner / f"{CELL}.lib")
    timing = next(t for t in library.child("cell", CELL).child("pin", "Z").children("timing") if t.simple["related_pin"] == pin)
    return table(timing.children("cell_rise")[0], library).lookup(input_net_transition=SLEW, total_output_net_capacitance=LOAD_ON_Z)


class ArrivalMiss(AssertionError):
    pass


# Listed miss plan:view:obk_dor4_4:verilog_clock_rise. The model's delays must come from the Liberty, which has no
# CLK-rising arc, so (CLK => Z) rises in 0 ns and Z rises with CLK when an input has risen within its hold. Only the
# comparison is expected to fail; a bench that does not compile or run fails the test.
@pytest.mark.xfail(strict=True, raises=ArrivalMiss,
                   reason="listed miss plan:view:obk_dor4_4:verilog_clock_rise: the Verilog model's (CLK => Z) rise delay is 0, "
                          "because its delays come from the Liberty, which has no CLK-rising arc")
def test_verilog_z_arrival_with_an_input_inside_the_hold_window(tmp_path):
    rise = SHARE * committed_hold("tt")
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns / 1ps", "module bench;", "    reg A = 0, CLK = 0;", "    wire Z;",
        f"    {CELL} u (.Z(Z), .A(A), .B(1'b0), .C(1'b0), .D(1'b0), .CLK(CLK), .VPWR(), .VGND(), .VPB(), .VNB());",
        "    always @(posedge Z) $display(\"zrise %0.4f\", $realtime);",
        f"    initial begin #{1 + rise:.4f} A = 1; #{-rise:.4f} CLK = 1; #1 $finish; end", "endmodule", ""]))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", "bench", "bench.v", str(ROOT / "verilog" / f"{CELL}.v")],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", "bench"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"zrise ([0-9.]+)", result.stdout)
    assert len(found) == 1, result.stdout + result.stderr
    model = float(found[0]) - 1
    stated = rise + liberty_rise("tt", "A")
    print(f"A rises {-rise * 1e3:.1f} ps before CLK at tt: Z {model * 1e3:.1f} ps after CLK in the Verilog model, "
          f"{stated * 1e3:.1f} ps from the Liberty")
    if abs(model - stated) > max(0.05 * abs(stated), 0.002):
        raise ArrivalMiss(f"Z {model * 1e3:.1f} ps after CLK in the model against {stated * 1e3:.1f} ps from the Liberty")
