import os
import shutil
import subprocess

import gdstk
import pytest

from optal import ROOT

FLOW = ROOT / "flow"

INVERTERS = """module top (A, Y);
  input A;
  output Y;
  wire n1;
  op12_inv_1 first (.A(A), .Y(n1));
  {cell} second (.A(n1), .{pin}(Y));
endmodule
"""

ONE = """module one (A, Y);
  input A;
  output Y;
  {cell} u (.A(A), .Y(Y));
endmodule
"""

# A pin whose mcon pad is closed in by met1 on every side, so the router has no planar way out of it.
BOXED_LEF = """VERSION 5.7 ;
MACRO op12_boxed_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.715 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 2.375 1.465 2.725 ;
    END
  END Y
  OBS
    LAYER met1 ;
      RECT 0.005 1.115 0.145 1.945 ;
      RECT 0.775 1.115 0.915 1.945 ;
      RECT 0.005 1.115 0.915 1.255 ;
      RECT 0.005 1.805 0.915 1.945 ;
  END
END op12_boxed_1
END LIBRARY
"""

PIN_ACCESS = """source {flow}/common.tcl
read_lef {folder}/boxed.lef
read_netlist {folder}/one.v one
initialize_floorplan -site op12 -die_area {{0 0 5.52 12.24}} -core_area {{1.38 4.08 4.14 8.16}}
source {flow}/tracks.tcl
place_inst -name u -location {{1.38 4.08}} -orientation R0
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met4
check_pin_access
puts "flow: every pin reached"
"""

ROUTER_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = {first_violations}.
Total wire length = {first_length} um.
Total wire length on LAYER met1 = {first_met1} um.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last_violations}.
[INFO DRT-0198] Complete detail routing.
Total wire length = {last_length} um.
Total wire length on LAYER li1 = 0 um.
Total wire length on LAYER met1 = {last_met1} um.
"""

FIGURES = """source {flow}/common.tcl
set file [open {folder}/route.log]
set route [route_figures [read $file]]
puts "flow: [dict get $route violations] / [dict get $route wirelength] / [dict get $route met1]"
"""

PLACED_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 4080 ) ;
COMPONENTS 1 ;
    - u op12_inv_1 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
"""


def openroad(script, **settings):
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          env=os.environ | settings, timeout=300)


def read_netlist(path):
    return read_netlist_with(FLOW, path)


def read_netlist_with(flow, path):
    return openroad(flow / "netlist.tcl", FLOW_NETLIST=str(path), FLOW_TOP="top")


def flow_lines(run):
    return [line for line in run.stdout.splitlines() + run.stderr.splitlines() if line.startswith("flow:")]


def merge(folder, layouts):
    lefs = [f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
            str(ROOT / "lef" / "op12_site.lef"), str(ROOT / "lef" / "op12_inv_1.lef")]
    (folder / "placed.def").write_text(PLACED_DEF)
    layer_map = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/klayout/tech/sky130A.map"
    command = ["klayout", "-zz", "-r", str(FLOW / "gds.py"), "-rd", f"def_file={folder / 'placed.def'}",
               "-rd", "top=top", "-rd", f"lefs={','.join(lefs)}", "-rd", f"layouts={','.join(layouts)}",
               "-rd", f"layer_map={layer_map}", "-rd", f"out={folder / 'placed.gds'}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


# LIBRARY

def test_a_lef_warning_stops_the_flow(tmp_path):
    # the flow reads the LEF views beside its own folder, so a copy of both holds the planted view
    shutil.copytree(FLOW, tmp_path / "flow")
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    path = tmp_path / "lef" / "op12_inv_1.lef"
    path.write_text(path.read_text().replace("    PORT\n      LAYER li1 ;", "    PORT\n      LAYER met1 ;\n      LAYER li1 ;", 1))
    run = read_netlist_with(tmp_path / "flow", tmp_path / "absent.v")
    assert run.returncode != 0
    [line] = flow_lines(run)
    assert line.startswith("flow: reading the LEF views: ") and "LEFPARS-2065" in line and "op12_inv_1.lef" in line


def test_the_lef_views_are_read_without_warning(tmp_path):
    run = read_netlist_with(FLOW, tmp_path / "absent.v")
    assert flow_lines(run) == [f"flow: no netlist at {tmp_path / 'absent.v'}"]


# NETLIST

def test_a_cell_without_a_lef_stops_the_flow_by_name(tmp_path):
    path = tmp_path / "nokit.v"
    path.write_text(INVERTERS.format(cell="op12_nokit_1", pin="Y"))
    run = read_netlist(path)
    assert run.returncode != 0
    assert flow_lines(run) == [f"flow: netlist {path}: cell op12_nokit_1 of instance second has no LEF"]


def test_a_pin_that_its_cell_lacks_stops_the_flow_by_cell_and_pin(tmp_path):
    path = tmp_path / "pin.v"
    path.write_text(INVERTERS.format(cell="op12_inv_1", pin="Z"))
    run = read_netlist(path)
    assert run.returncode != 0
    assert flow_lines(run) == [f"flow: netlist {path}: cell op12_inv_1 has no pin Z (instance second)"]


def test_a_missing_netlist_stops_the_flow(tmp_path):
    run = read_netlist(tmp_path / "absent.v")
    assert run.returncode != 0
    assert flow_lines(run) == [f"flow: no netlist at {tmp_path / 'absent.v'}"]


def test_a_garbled_netlist_stops_the_flow(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text(INVERTERS.format(cell="op12_inv_1", pin="Y").replace(");\n  input", ";\n  input", 1))
    run = read_netlist(path)
    assert run.returncode != 0
    assert flow_lines(run)[0].startswith(f"flow: netlist {path}")


def test_a_netlist_of_library_cells_is_read(tmp_path):
    path = tmp_path / "good.v"
    path.write_text(INVERTERS.format(cell="op12_inv_1", pin="Y"))
    run = read_netlist(path)
    assert run.returncode == 0, run.stdout
    assert flow_lines(run) == ["flow: netlist read, 2 instances"]


# PIN ACCESS

@pytest.mark.parametrize("cell, message", [
    ("op12_boxed_1", "flow: pin A of op12_boxed_1 (instance u) has no access point, so the router cannot reach it"),
    ("op12_inv_1", "flow: every pin reached"),
])
def test_pin_access(tmp_path, cell, message):
    (tmp_path / "boxed.lef").write_text(BOXED_LEF)
    (tmp_path / "one.v").write_text(ONE.format(cell=cell))
    script = tmp_path / "access.tcl"
    script.write_text(PIN_ACCESS.format(flow=FLOW, folder=tmp_path))
    run = openroad(script)
    assert flow_lines(run) == [message]
    assert (run.returncode == 0) == (cell == "op12_inv_1")


# ROUTER LOG

@pytest.mark.parametrize("first, last", [(12, 3), (3, 12)])
def test_the_router_figures_are_its_last(tmp_path, first, last):
    (tmp_path / "route.log").write_text(ROUTER_LOG.format(
        first_violations=first, last_violations=last, first_length=100 * first, last_length=100 * last,
        first_met1=10 * first, last_met1=10 * last))
    script = tmp_path / "figures.tcl"
    script.write_text(FIGURES.format(flow=FLOW, folder=tmp_path))
    run = openroad(script)
    assert run.returncode == 0, run.stdout
    assert flow_lines(run) == [f"flow: {first} {last} / {100 * last} / {10 * last}"]


def test_a_router_log_that_stops_before_its_summary_stops_the_flow(tmp_path):
    log = ROUTER_LOG.format(first_violations=5, last_violations=0, first_length=100, last_length=120,
                            first_met1=10, last_met1=12)
    (tmp_path / "route.log").write_text(log[:log.index("[INFO DRT-0198]")])
    script = tmp_path / "figures.tcl"
    script.write_text(FIGURES.format(flow=FLOW, folder=tmp_path))
    run = openroad(script)
    assert run.returncode != 0
    assert flow_lines(run) == ["flow: the detailed router's log has no violation count or no final wire length"]


# GDS

def test_a_cell_without_its_gds_stops_the_merge(tmp_path):
    run = merge(tmp_path, [str(ROOT / "build" / "gds" / "op12_tap_1.gds")])
    assert run.returncode != 0
    assert "gds: cell op12_inv_1 has no GDS" in run.stderr
    assert not (tmp_path / "placed.gds").exists()


def test_the_merged_block_holds_the_cells_own_gds(tmp_path):
    run = merge(tmp_path, [str(ROOT / "build" / "gds" / "op12_inv_1.gds")])
    assert run.returncode == 0, run.stderr
    library = gdstk.read_gds(tmp_path / "placed.gds")
    cells = {cell.name: cell for cell in library.cells}
    assert [reference.cell.name for reference in cells["top"].references] == ["op12_inv_1"]
    assert any(polygon.layer == 66 for polygon in cells["op12_inv_1"].polygons)  # poly, which no LEF holds
