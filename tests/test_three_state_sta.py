# ==============================================================================
# test_three_state_sta.py
# OpenSTA through the written ebufn_2 against ngspice at the first load
# ==============================================================================

import pytest

from robustmargin import arcs, cells, kit
from robustmargin.checks import paths
from robustmargin.liberty import writer
from robustmargin.methods import refine, timing
from robustmargin.spice import runner

EBUFN   = cells.cell("ebufn_2")
CORNERS = ("tt_025C_1v80", "ss_150C_1v60")

# The first and last slews of the kit's list, since the writer holds the
# input's max_transition of 1.5 ns inside the axis
SLEWS  = (0.01, 1.5)

VERILOG = """module top (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__ebufn_2 u1 (.A(in), .TE_B(1'b0), .Z(out));
endmodule
"""


def run_points(bench, work, chosen, pairs):
    """{(set, (slew, load)): Edges} of one arc, each point with a window long enough to settle."""
    points = []
    for slew, load in pairs:
        ramp = bench.ramp(slew)
        points.append(timing.Point(slew, load, (ramp + 2e-9, ramp + 2e-9), (ramp / 50, ramp / 50)))
    files = work.run([bench.deck(chosen, points, f"robustmargin sta test {chosen.label}")], "test")[0]
    found = {(chosen, (point.slew, point.load)): timing.measure_point(path, chosen, point, bench)
             for point, path in zip(points, files)}
    assert all(edges.settled for edges in found.values())
    return found


@pytest.fixture(scope="module", params=CORNERS)
def library(tmp_path_factory, request):
    build = tmp_path_factory.mktemp("three_state_sta")
    corner = kit.corner(request.param)
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = timing.Bench(corner, header, build)
    work = runner.Runner(build=build, jobs=2, echo=lambda text: None)
    output = timing.output_capacitance(EBUFN, timing.PIN_SLEW_NS, bench, work)
    bench.offsets[EBUFN.name] = output["capacitance"]
    loads = tuple(refine.shipped_lists(EBUFN, corner, output["capacitance"])[1][:2])

    # The data arc on a two by two grid
    data = arcs.arcs(EBUFN)[0]
    chosen = timing.Set(data, data.side_states[0])
    found = run_points(bench, work, chosen, [(slew, load) for slew in SLEWS for load in loads])
    point = (SLEWS[0], loads[0])

    # The input capacitances are stand-ins here, since only the A to Z path
    # is timed, from an ideal input port
    capacitance = {"rise": 0.0015, "fall": 0.0015}
    result = {"cell": EBUFN.name, "corner": corner.name, "run": "test run", "slews": list(SLEWS), "loads": list(loads),
              "grid": "refined", "unseen_check": "none", "output": output,
              "capacitance": {"A": capacitance, "TE_B": capacitance},
              "arcs": [{"related": "A", "output": "Z", "sense": "positive_unate", "timing_type": arcs.COMBINATIONAL,
                        "when": "", "side_state": chosen.side.text, "unseen": {}, "kept": True,
                        "tables": timing.tables_of(chosen, SLEWS, loads, found, header.time_unit)}]}
    path = writer.write(build / f"{cells.PREFIX}{corner.name}.lib", corner, header, [result], "test run")

    # The same point run again with the whole index as the deck's capacitor,
    # the convention that the tables must not follow
    external = timing.Bench(corner, header, build)
    external.offsets[EBUFN.name] = 0.0
    wrong = run_points(external, work, chosen, [point])[chosen, point]
    return path, build, point, output["capacitance"], found[chosen, point], wrong


def test_opensta_reads_the_first_load_where_ngspice_ran_it(library):
    path, build, (slew, load), own, simulated, wrong = library
    netlist_path = build / "top.v"
    netlist_path.write_text(VERILOG)

    # OpenSTA adds Z's capacitance to the external load before the look-up
    output = paths.run_sta(path, netlist_path, "top", slew, load - own, build / "sta.log")
    for edge, text in paths.split_reports(output).items():
        report = paths.read_report(text)
        assert (report.input_edge, report.output_edge) == (edge, edge)
        assert report.instances == (("u1", "Z", EBUFN.name),)
        delay = simulated.delay[edge] / 1e-9
        assert report.arrival == pytest.approx(delay, abs=2e-5)

        # The whole index on the capacitor is well apart, so the check above
        # would catch tables indexed the other way
        assert abs(wrong.delay[edge] / 1e-9 - report.arrival) > 0.05 * report.arrival
