# ----------------------------------------------------------------------
# test_block.py    The routed block's netlists, checks, report and run
# ----------------------------------------------------------------------

import copy
import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from glean import block
from glean import flow
from glean import platform as flow_platform

ROOT        = pathlib.Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases"
WORK        = ROOT / "build" / "block"
RESULTS     = WORK / "results" / "ihp-sg13g2" / "glean_block" / "base"
LOGS        = WORK / "logs" / "ihp-sg13g2" / "glean_block" / "base"
FLOW_HOME   = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT    = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_VERILOG = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

DRAWN = ["glean_fill_1", "glean_decap_4", "glean_tiehl", "glean_xor2_1", "glean_fa_1"]
FILL  = ["glean_fill_1", "glean_decap_4"]
LOGIC = ["glean_tiehl", "glean_xor2_1", "glean_fa_1"]


def load_netlist_generator():
    spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "block" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["glean", "kit"])
def test_committed_netlist_is_the_generators(kind):
    generator = load_netlist_generator()
    committed = (ROOT / "block" / f"{kind}_block.v").read_text()
    assert committed == generator.netlist(kind)


def test_glean_netlist_instantiates_every_logic_cell_it_should():
    text = (ROOT / "block" / "glean_block.v").read_text()
    counts = {cell: len(re.findall(rf"^\s*{cell} ", text, re.M)) for cell in LOGIC}
    # 16 adders, 15 XORs of the parity tree and one with H, one tie cell
    assert counts == {"glean_tiehl": 1, "glean_xor2_1": 16, "glean_fa_1": 16}
    assert len(re.findall(r"^\s*sg13g2_dfrbp_1 ", text, re.M)) == 50


def test_kit_netlist_replaces_each_adder_and_xor():
    text = (ROOT / "block" / "kit_block.v").read_text()
    assert "glean_fa_1" not in text and "glean_xor2_1" not in text
    assert len(re.findall(r"^\s*sg13g2_xor2_1 ", text, re.M)) == 2 * 16 + 16
    assert len(re.findall(r"^\s*sg13g2_and2_1 ", text, re.M)) == 16
    assert len(re.findall(r"^\s*sg13g2_a21o_1 ", text, re.M)) == 16
    assert len(re.findall(r"^\s*glean_tiehl ", text, re.M)) == 1


def simulate(netlist, tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    sources = [CASES / "block_tb.v", netlist, *sorted((ROOT / "verilog").glob("glean_*.v")),
               KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    compiled = subprocess.run(["iverilog", "-g2005", "-o", "bench.vvp", *map(str, sources)],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("kind", ["glean", "kit"])
def test_netlist_adds_and_keeps_odd_parity(kind, tmp_path):
    out = simulate(ROOT / "block" / f"{kind}_block.v", tmp_path)
    assert "block_tb: 306 vectors, 0 errors" in out, out


def test_testbench_catches_a_wrong_carry(tmp_path):
    text = (ROOT / "block" / "glean_block.v").read_text()
    broken = text.replace(".CI(carry[5])", ".CI(carry[0])")
    assert broken != text
    netlist = tmp_path / "broken.v"
    netlist.write_text(broken)
    out = simulate(netlist, tmp_path)
    assert re.search(r"block_tb: 306 vectors, [1-9]\d* errors", out), out


# ----------------------------------------------------------------------
# Checks on made-up facts
# ----------------------------------------------------------------------

def inst(name, master, x, y=0.0, width=1.92, kind="CORE", status="PLACED", dont_touch=True):
    return {"name": name, "master": master, "type": kind, "box": [x, y, x + width, y + 3.78],
            "orient": "R0", "status": status, "dont_touch": dont_touch}


def made_up(core_width=60.0):
    """One stage's facts: a core from x = 20 um, with a VSS stripe from 39 um, a VDD one from
    58 um and a side of the ring at 10 um."""
    return {"die": [0, 0, core_width + 40, 100], "core": [20, 20, 20 + core_width, 80],
            "rows": 15, "wire_um": 100.0,
            "tracks": {"Metal2": {"x": [[0.42, 10, 0.42]], "y": [[0.42, 10, 0.42]]}},
            "instances": [inst("dp_tie", "glean_tiehl", 22),
                          inst("dp_xor_0_0", "glean_xor2_1", 25, width=3.84),
                          inst("dp_fa_0", "glean_fa_1", 30, width=15.36, status="FIRM"),
                          inst("ra_0", "sg13g2_dfrbp_1", 50, width=13.92, dont_touch=False),
                          inst("FILLER_0", "glean_fill_1", 64, kind="CORE_SPACER", width=0.48),
                          inst("FILLER_1", "glean_decap_4", 65, kind="CORE_SPACER")],
            "stripes": [{"net": "VSS", "box": [39.0, 10, 41.2, 90]},
                        {"net": "VDD", "box": [58.0, 10, 60.2, 90]},
                        {"net": "VDD", "box": [10.0, 10, 15.0, 90]}]}


def stages(final=None):
    final = final or made_up()
    placement = copy.deepcopy(final)
    placement["instances"] = [item for item in placement["instances"]
                              if item["type"] != "CORE_SPACER"]
    # 132.45 um2 of cells in a core of 189.2 um2 at floorplan, 70 %
    floorplan = copy.deepcopy(placement)
    floorplan["core"] = [20, 20, 38.92, 30.0]
    return {"floorplan": floorplan, "placement": placement, "routing": placement, "final": final}


def test_made_up_block_passes():
    assert block.check_block(stages(), DRAWN, LOGIC, 53.6) == []


def test_a_logic_cell_missing_from_the_first_placement_is_a_miss():
    facts = stages()
    facts["placement"]["instances"] = [item for item in facts["placement"]["instances"]
                                       if item["master"] != "glean_xor2_1"]
    misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
    assert misses == ["glean_xor2_1 is not in the first placement (3_1_place_gp_skip_io.odb)"]


def test_a_fill_cell_missing_from_the_final_database_is_a_miss():
    facts = stages()
    facts["final"]["instances"] = [item for item in facts["final"]["instances"]
                                   if item["master"] != "glean_decap_4"]
    misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
    assert misses == ["glean_decap_4 is not in the final database (6_final.odb)"]


def test_a_glean_instance_that_is_not_dont_touch_is_a_miss():
    facts = stages()
    facts["final"]["instances"][1]["dont_touch"] = False
    misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
    assert misses == ["1 GLEAN instances are not dont_touch, first dp_xor_0_0"]


def test_core_width_just_at_and_just_past_the_stripes_need():
    at = stages(made_up(core_width=53.6))
    assert any("not wider than the 53.60 um" in miss
               for miss in block.check_block(at, DRAWN, LOGIC, 53.6))
    past = stages(made_up(core_width=53.61))
    past["final"]["stripes"][1]["box"] = [50.0, 10, 52.2, 90]
    assert block.check_block(past, DRAWN, LOGIC, 53.6) == []


def test_a_core_with_stripes_of_one_net_is_a_miss():
    facts = stages()
    facts["final"]["stripes"][1]["net"] = "VSS"
    misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
    assert misses == ["the core holds TopMetal1 stripes of ['VSS'], not of both VDD and VSS"]


def test_the_ring_is_not_a_core_stripe():
    facts = made_up()
    assert [stripe["net"] for stripe in block.core_stripes(facts)] == ["VSS", "VDD"]


def test_a_fixed_adder_must_hold_a_stripes_whole_width():
    facts = stages()
    adder = facts["final"]["instances"][2]
    # the VSS stripe runs from 39 to 41.2 um: held at its left edge, then 0.01 um short
    adder["box"] = [39.0, 0, 54.36, 3.78]
    assert block.check_block(facts, DRAWN, LOGIC, 53.6) == []
    adder["box"] = [39.01, 0, 54.37, 3.78]
    misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
    assert misses == ["no glean_fa_1 is fixed under the whole width of a TopMetal1 stripe"]


def test_an_adder_the_placer_put_under_a_stripe_is_not_the_fixed_one():
    facts = stages()
    facts["final"]["instances"][2]["status"] = "PLACED"
    misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
    assert misses == ["no glean_fa_1 is fixed under the whole width of a TopMetal1 stripe"]
    assert block.under_stripes(facts["final"], "glean_fa_1") == [("dp_fa_0", "VSS")]


def test_utilisation_just_under_and_at_its_least():
    facts = stages()
    cells = sum(block.area(item["box"]) for item in block.placed_cells(facts["floorplan"]))
    # a core 10 um high whose width puts the cells at 64.9 % and then at 65 %
    for share, missed in ((0.649, True), (0.65, False)):
        width = cells / share / 10.0
        facts["floorplan"]["core"] = [20, 20, 20 + width, 30]
        misses = block.check_block(facts, DRAWN, LOGIC, 53.6)
        assert any("utilisation at floorplan" in miss for miss in misses) is missed


def test_utilisation_by_hand():
    facts = made_up()
    # tiehl 1.92, xor 3.84, fa 15.36, flop 13.92 um wide, all 3.78 um tall, over 60 by 60
    by_hand = (1.92 + 3.84 + 15.36 + 13.92) * 3.78 / (60 * 60)
    assert block.utilisation(facts) == pytest.approx(by_hand, rel=1e-9)


def test_under_stripes_sorts_names_as_numbers():
    facts = made_up()
    facts["instances"] = [inst(f"dp_fa_{index}", "glean_fa_1", 30, width=15.36)
                          for index in (10, 2, 1)]
    assert [name for name, _ in block.under_stripes(facts, "glean_fa_1")] == \
        ["dp_fa_1", "dp_fa_2", "dp_fa_10"]


def test_router_violations_end_the_run():
    assert block.check_router(0) == []
    assert block.check_router(1) == ["the detailed router ends with 1 violations"]


# ----------------------------------------------------------------------
# The flow's metrics, the platform's grid and the run record
# ----------------------------------------------------------------------

def route_metrics(**changes):
    data = {"detailedroute__route__drc_errors__iter:0": 43,
            "detailedroute__route__drc_errors__iter:1": 5,
            "detailedroute__route__drc_errors__iter:2": 0,
            "detailedroute__route__drc_errors": 0,
            "detailedroute__route__wirelength": 3898}
    data.update(changes)
    return {key: value for key, value in data.items() if value is not None}


def test_router_iterations_in_order():
    assert block.router_iterations(route_metrics(), "m") == ([[0, 43], [1, 5], [2, 0]], 0, 3898)


def test_router_iterations_may_skip_numbers():
    data = route_metrics(**{"detailedroute__route__drc_errors__iter:1": None,
                            "detailedroute__route__drc_errors__iter:7": 1,
                            "detailedroute__route__drc_errors__iter:12": 0})
    assert block.router_iterations(data, "m")[0] == [[0, 43], [2, 0], [7, 1], [12, 0]]


@pytest.mark.parametrize("changes, message", [
    ({"detailedroute__route__drc_errors__iter:0": None}, "without iteration 0"),
    ({"detailedroute__route__drc_errors": 2}, "differs from the last iteration's 0"),
    ({"detailedroute__route__drc_errors__iter:0": "many"}, "no number for"),
    ({"detailedroute__route__wirelength": None}, "no number for"),
])
def test_garbled_router_metrics_fail(changes, message):
    with pytest.raises(block.BlockError, match=message):
        block.router_iterations(route_metrics(**changes), "m")


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 37 violations.
[INFO DRT-0199]   Number of violations = 43.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 21st stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_iteration_kinds_from_the_log():
    kinds = block.iteration_kinds(ROUTE_LOG, "log")
    assert kinds == {0: ("optimization", 43), 3: ("guides tiles", 5), 21: ("stubborn tiles", 0)}
    assert block.checked_iterations([[0, 43], [3, 5], [21, 0]], kinds, "log") == \
        [[0, "optimization", 43], [3, "guides tiles", 5], [21, "stubborn tiles", 0]]


def test_log_and_metrics_that_differ_fail():
    kinds = block.iteration_kinds(ROUTE_LOG, "log")
    with pytest.raises(block.BlockError, match="the log gives the iterations"):
        block.checked_iterations([[0, 43], [3, 6], [21, 0]], kinds, "log")


def test_an_iteration_without_its_count_fails():
    cut = ROUTE_LOG.replace("[INFO DRT-0199]   Number of violations = 5.\n", "")
    with pytest.raises(block.BlockError, match="iteration 3 reports no violations"):
        block.iteration_kinds(cut, "log")
    with pytest.raises(block.BlockError, match="no detailed routing iteration is logged"):
        block.iteration_kinds("[INFO DRT-0198] Complete detail routing.\n", "log")


def test_no_router_iteration_fails():
    with pytest.raises(block.BlockError, match="no detailed routing iteration"):
        block.router_iterations({"detailedroute__route__drc_errors": 0}, "m")


def test_metrics_that_are_not_json_fail(tmp_path):
    (tmp_path / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(block.BlockError, match="is not JSON"):
        block.metrics(tmp_path, "5_2_route")
    with pytest.raises(block.BlockError, match="cannot read"):
        block.metrics(tmp_path, "6_report")


def test_stripe_reach_by_hand():
    reach = block.stripe_reach(FLOW_HOME)
    # the first stripe's centre 13.6 um in, the second's half of the 75.6 um pitch further,
    # and its far edge half of the 2.2 um width beyond
    assert reach["reach"] == pytest.approx(13.6 + 75.6 / 2 + 2.2 / 2)
    assert reach["reach"] == pytest.approx(52.5)


def fake_platform(tmp_path, pdn_text):
    folder = tmp_path / "platforms" / "ihp-sg13g2"
    folder.mkdir(parents=True)
    (folder / "config.mk").write_text("export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl\n")
    (folder / "pdn.tcl").write_text(pdn_text)
    return tmp_path


def test_a_grid_without_the_stripe_layer_fails(tmp_path):
    home = fake_platform(tmp_path, "add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44}\n")
    with pytest.raises(block.BlockError, match="no add_pdn_stripe on TopMetal1"):
        block.stripe_reach(home)


def test_a_stripe_without_a_number_fails(tmp_path):
    home = fake_platform(tmp_path, "add_pdn_stripe -grid {grid} -layer {TopMetal1} "
                                   "-width {wide} -pitch {75.6} -offset {13.6}\n")
    with pytest.raises(block.BlockError, match="numeric -width, -pitch and -offset"):
        block.stripe_reach(home)


def test_clock_period_from_ps(tmp_path):
    path = tmp_path / "clock_period.txt"
    path.write_text("10000\n")
    assert block.clock_period(path) == pytest.approx(10.0)
    for text in ("", "ten", "-5", "nan"):
        path.write_text(text)
        with pytest.raises(block.BlockError, match="is not a period in ps"):
            block.clock_period(path)


def test_clock_period_by_hand():
    # block/constraint.sdc sets 10.0 ns, which the flow writes as 10000 ps
    assert block.clock_period(RESULTS / "clock_period.txt") == pytest.approx(10.0)


RECORD = "\"date\": \"2026-12-20\", \"commit\": \"abc1234\""


def test_run_record_reads(tmp_path):
    (tmp_path / flow.RECORD).write_text("{\"seconds\": 10, \"cores\": 2, " + RECORD + "}")
    assert block.flow_record(tmp_path)["commit"] == "abc1234"


@pytest.mark.parametrize("record, message", [
    ("{\"seconds\": 10, " + RECORD + "}", "needs a whole number"),
    ("{\"seconds\": 10, \"cores\": 0, " + RECORD + "}", "needs a whole number"),
    ("{\"seconds\": 1.5, \"cores\": 2, " + RECORD + "}", "needs a whole number"),
    ("{\"seconds\": 10, \"cores\": 2, \"date\": \"2026-12-20\"}", "needs the run's commit"),
    ("not json", "is not JSON"),
])
def test_garbled_run_records_fail(tmp_path, record, message):
    (tmp_path / flow.RECORD).write_text(record)
    with pytest.raises(block.BlockError, match=message):
        block.flow_record(tmp_path)


def test_missing_run_record_fails(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read the flow's run record"):
        block.flow_record(tmp_path)


def test_facts_without_a_field_fail():
    facts = made_up()
    del facts["instances"][0]["dont_touch"]
    with pytest.raises(block.BlockError, match="an instance lacks"):
        block.checked_facts(facts, "f")
    facts = made_up()
    facts["core"] = [20, 20, 10, 80]
    with pytest.raises(block.BlockError, match="'core' is not a box"):
        block.checked_facts(facts, "f")
    facts = made_up()
    facts["tracks"] = {}
    with pytest.raises(block.BlockError, match="'tracks' holds no track grid"):
        block.checked_facts(facts, "f")


@pytest.mark.parametrize("cells", [[], ["--cells", "glean_fill_1", "--fill", "glean_fill_1"]])
def test_a_report_without_logic_cells_is_refused(tmp_path, cells, capsys):
    with pytest.raises(SystemExit) as stop:
        block.main(["report", "--work", str(tmp_path), "--nickname", "glean_block",
                    "--flow-home", FLOW_HOME, "--command", "make block", "--out",
                    str(tmp_path / "block.md"), *cells])
    assert stop.value.code == 2
    assert "report needs --cells" in capsys.readouterr().err


def test_a_run_that_does_not_exist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="the block has not been run"):
        block.run_folders(tmp_path, "glean_block")


def test_a_database_that_does_not_exist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="does not exist"):
        block.database_facts(tmp_path / "6_final.odb", tmp_path / "facts")


# ----------------------------------------------------------------------
# Kit summary
# ----------------------------------------------------------------------

def summary(**block_changes):
    data = {"run": {"command": "make block-kit", "commit": "abc1234", "date": "2026-12-20",
                    "cores": 8, "flow_seconds": 100},
            "die": [0, 0, 100, 100], "core": [17.76, 18.9, 93.6, 90.72], "rows": 19,
            "cells_area_um2": 4000.0, "utilisation_floorplan": 0.7,
            "utilisation_routing": 0.8, "wire_um": 4000, "final_violations": 0,
            "iterations": [[0, "optimization", 40], [1, "optimization", 2],
                           [3, "guides tiles", 0]],
            "masters": {"sg13g2_xor2_1": 48}}
    data.update(block_changes)
    return data


def test_summary_round_trip(tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text(block.summary_toml(summary()))
    data = block.read_summary(path)
    assert data["block"]["iterations"][-1] == [3, "guides tiles", 0]
    assert data["run"]["command"] == "make block-kit"
    assert data["masters"] == {"sg13g2_xor2_1": 48}
    assert path.read_text().startswith("# Generated by glean/block.py")


def test_summary_without_a_figure_fails(tmp_path):
    path = tmp_path / "kit.toml"
    text = block.summary_toml(summary())
    path.write_text("\n".join(line for line in text.splitlines()
                              if not line.startswith("wire_um")))
    with pytest.raises(block.BlockError, match=r"\[block\] lacks wire_um"):
        block.read_summary(path)


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text("[run\ncommand = ")
    with pytest.raises(block.BlockError, match="not TOML"):
        block.read_summary(path)


def test_committed_kit_summary_reads():
    data = block.read_summary(ROOT / "reports" / "block_kit.toml")
    assert data["run"]["command"] == "make block-kit"
    assert "glean_fa_1" not in data["masters"] and "glean_xor2_1" not in data["masters"]
    assert data["masters"]["sg13g2_a21o_1"] == 16


# ----------------------------------------------------------------------
# Flow runner
# ----------------------------------------------------------------------

def fake_flow(tmp_path, recipe):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    return home


def test_flow_home_without_a_makefile_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="is not the flow scripts' flow folder"):
        flow.run_flow(tmp_path, tmp_path / "config.mk", tmp_path / "work", 1, {},
                      tmp_path / "flow.log")


def test_a_failing_flow_names_its_exit_code_and_log(tmp_path):
    home = fake_flow(tmp_path, "@echo 'Running floorplan.tcl, stage 2_1_floorplan'; exit 3")
    lines = []
    with pytest.raises(flow.FlowError, match=r"exit code 2 .*flow\.log") as error:
        flow.run_flow(home, tmp_path / "config.mk", tmp_path / "work", 1, {},
                      tmp_path / "flow.log", progress=lines.append)
    assert "Running floorplan.tcl" in str(error.value)
    assert lines == ["flow: stage 2_1_floorplan starts at 0 s"]


def test_a_flow_gets_its_cores_and_variables_and_not_makes_flags(tmp_path, monkeypatch):
    home = fake_flow(tmp_path, "@echo cores=$$NUM_CORES variant=$(BLOCK_VARIANT) "
                               "flags=[$$MAKEFLAGS]")
    monkeypatch.setenv("MAKEFLAGS", "-k DRAWN=glean_fill_1")
    log = tmp_path / "flow.log"
    flow.run_flow(home, tmp_path / "config.mk", tmp_path / "work", 3, {"BLOCK_VARIANT": "kit"},
                  log, progress=lambda line: None)
    text = log.read_text()
    assert "cores=3 variant=kit" in text
    assert "DRAWN" not in text.split("\n", 1)[1]


def test_git_state_of_a_tree_with_and_without_changes(tmp_path):
    assert flow.git_state(tmp_path) == "unknown (not a git work tree)"

    def run(*words):
        subprocess.run(["git", "-C", str(tmp_path), *words], check=True, capture_output=True)

    run("init", "-q")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "r.md").write_text("a\n")
    (tmp_path / "source.txt").write_text("a\n")
    run("add", ".")
    run("-c", "user.name=glean", "-c", "user.email=glean@localhost", "commit", "-q", "-m", "m")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    (tmp_path / "reports" / "r.md").write_text("b\n")
    assert flow.git_state(tmp_path) == head
    assert flow.git_state(tmp_path / "reports") == head
    (tmp_path / "source.txt").write_text("b\n")
    assert flow.git_state(tmp_path) == head + " with uncommitted changes to its sources"
    assert flow.git_state(tmp_path / "reports") == head + " with uncommitted changes to its sources"


def test_flow_command_line_refuses_bad_input(capsys):
    assert flow.main(["--flow-home", "x", "--config", "c", "--work", "w", "--cores", "0"]) == 2
    assert "--cores must be at least 1" in capsys.readouterr().err
    assert flow.main(["--flow-home", "x", "--config", "c", "--work", "w", "--cores", "1",
                      "--set", "NOEQUALS"]) == 2
    assert "--set needs NAME=VALUE" in capsys.readouterr().err


# ----------------------------------------------------------------------
# The block as built by make block
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    facts = {}
    for stage in block.STAGES:
        path = WORK / "facts" / stage / "facts.json"
        assert path.is_file(), f"{path} is not written; run 'make block'"
        facts[stage] = block.checked_facts(json.loads(path.read_text()), path)
    return facts


def test_every_row_cell_is_in_the_first_placement_and_the_final_database(built):
    for cell in LOGIC:
        assert cell in block.census(built["placement"]), cell
    for cell in DRAWN:
        assert cell in block.census(built["final"]), cell


def test_instances_of_the_netlist_by_hand(built):
    counts = block.census(built["final"])
    assert (counts["glean_fa_1"], counts["glean_xor2_1"], counts["glean_tiehl"]) == (16, 16, 1)


def test_core_is_wider_than_two_stripes_need(built):
    core = built["final"]["core"]
    assert core[2] - core[0] > 53.6


def test_the_built_block_meets_every_check(built):
    assert block.check_block(built, DRAWN, LOGIC) == []
    assert block.utilisation(built["floorplan"]) >= 0.65
    nets = [stripe["net"] for stripe in block.core_stripes(built["final"])]
    assert sorted(nets) == ["VDD", "VSS"]


def test_stripes_by_hand(built):
    # the first stripe's centre lies the platform's offset from the core's edge, the
    # second half a pitch further, each 2.2 um wide
    core = built["final"]["core"]
    stripes = block.core_stripes(built["final"])
    centres = [(stripe["box"][0] + stripe["box"][2]) / 2 for stripe in stripes]
    assert centres[:2] == pytest.approx([core[0] + 13.6, core[0] + 13.6 + 75.6 / 2], abs=0.01)
    assert [stripe["box"][2] - stripe["box"][0] for stripe in stripes] == \
        pytest.approx([2.2] * len(stripes))
    assert stripes[1]["box"][2] - core[0] == \
        pytest.approx(block.stripe_reach(FLOW_HOME)["reach"], abs=0.01)


def test_the_block_uses_the_platforms_tracks(built):
    platform = flow_platform.read_tracks(pathlib.Path(FLOW_HOME) / "platforms" / "ihp-sg13g2"
                                         / "make_tracks.tcl")
    tracks = built["final"]["tracks"]
    assert sorted(tracks) == sorted(platform)
    for layer, values in platform.items():
        for axis in ("x", "y"):
            (origin, _, step), = tracks[layer][axis]
            pitch = values[f"{axis}_pitch"]
            assert step == pytest.approx(pitch), (layer, axis)
            assert (origin - values[f"{axis}_offset"]) / pitch == \
                pytest.approx(round((origin - values[f"{axis}_offset"]) / pitch)), (layer, axis)


def test_the_block_has_no_track_file_or_power_grid_of_its_own():
    config = (ROOT / "block" / "config.mk").read_text()
    for name in ("PDN_TCL", "TAPCELL_TCL", "TRACKS_INFO_FILE", "MAKE_TRACKS", "PLATFORM_DIR",
                 "TECH_LEF", "SC_LEF", "FASTROUTE_TCL", "ADDITIONAL_LIBS"):
        assert not re.search(rf"^\s*(export\s+)?{name}\s*[:?+]?=", config, re.M), name
    for path in (ROOT / "block").glob("*.tcl"):
        text = path.read_text()
        for command in ("make_tracks", "add_pdn_", "define_pdn_grid", "pdngen", "tapcell",
                        "cut_rows"):
            assert command not in text, (path.name, command)


def test_the_fixed_adder_lies_under_a_stripe_on_the_middle_row(built):
    final = built["final"]
    adder = next(item for item in final["instances"] if item["name"] == "dp_fa_8")
    assert adder["status"] == "FIRM"
    assert block.fixed_under_stripe(final) == ["dp_fa_8"]
    assert adder["box"][1] == pytest.approx(final["core"][1] + final["rows"] // 2 * 3.78)


def test_every_glean_logic_instance_is_dont_touch(built):
    loose = [item["name"] for item in built["final"]["instances"]
             if item["master"] in LOGIC and not item["dont_touch"]]
    assert loose == []


def test_utilisation_agrees_with_the_flows(built):
    floorplan = block.metrics(LOGS, "2_1_floorplan")["floorplan__design__instance__utilization"]
    final = block.metrics(LOGS, "6_report")["finish__design__instance__utilization"]
    assert block.utilisation(built["floorplan"]) == pytest.approx(floorplan, abs=0.005)
    assert block.utilisation(built["routing"]) == pytest.approx(final, abs=0.005)


def test_wire_length_agrees_with_the_databases(built):
    _, _, wire = block.router_iterations(block.metrics(LOGS, "5_2_route"), "5_2_route.json")
    assert built["final"]["wire_um"] == pytest.approx(wire, rel=0.03)


def test_router_iterations_agree_with_its_log():
    iterations, final, _ = block.router_iterations(block.metrics(LOGS, "5_2_route"), "m")
    logged = [int(count) for count in re.findall(r"Number of violations = (\d+)\.",
                                                 (LOGS / "5_2_route.log").read_text())]
    assert logged == [count for _, count in iterations]
    assert final == 0


def supply_nets(order, tmp_path):
    environment = dict(os.environ, GLEAN_BLOCK_ODB=str(RESULTS / "1_synth.odb"),
                       GLEAN_ORDER=order, GLEAN_HOOK=str(ROOT / "block" / "dont_touch.tcl"))
    run = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1",
                          str(CASES / "block_supply.tcl")], cwd=tmp_path, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    nets = re.findall(r"^supply (\S+) (VDD|VSS) (\S+)$", run.stdout, re.M)
    assert len(nets) == 2 * 33, run.stdout[-2000:]
    return {(name, pin): net for name, pin, net in nets}


def test_dont_touch_alone_leaves_the_supplies_open(tmp_path):
    assert set(supply_nets("alone", tmp_path).values()) == {"none"}


def test_the_hook_joins_the_supplies_before_dont_touch(tmp_path):
    nets = supply_nets("hook", tmp_path)
    assert all(net == pin for (_, pin), net in nets.items())


def test_antenna_counts_agree_with_the_log():
    data = block.metrics(LOGS, "5_2_route")
    text = (LOGS / "5_2_route.log").read_text()
    nets = [int(count) for count in re.findall(r"ANT-0002\] Found (\d+) net violations", text)]
    pins = [int(count) for count in re.findall(r"ANT-0001\] Found (\d+) pin violations", text)]
    assert nets and pins
    assert data["detailedroute__antenna__violating__nets"] == nets[-1]
    assert data["detailedroute__antenna__violating__pins"] == pins[-1]


def test_routed_netlist_adds(tmp_path):
    out = simulate(RESULTS / "6_final.v", tmp_path)
    assert "block_tb: 306 vectors, 0 errors" in out, out


def test_report_names_its_run_and_the_kit_run():
    text = (ROOT / "reports" / "block.md").read_text()
    assert re.search(r"come from the run `make block` at commit \S+.* on \d+ cores", text)
    assert "## 5 Against the kit's cells" in text
    assert "`make block-kit` at commit" in text
