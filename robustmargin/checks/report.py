# ==============================================================================
# report.py
# Short timing report from the written tables
# ==============================================================================

import json

from robustmargin import arcs, cells
from robustmargin.liberty import writer
from robustmargin.methods import pins

CHECKS = {"full": "every grid cell", "ci": "the fixed CI subset of grid cells", "none": "no point"}


class ReportError(ValueError):
    pass


def gather(corner_names, build=cells.BUILD, names=cells.BUILT):
    """The table results of every built cell at the given corners."""
    found = []
    for corner in corner_names:
        for name in names:
            path = build / "tables" / corner / f"{name}.json"
            if not path.is_file():
                raise ReportError(f"{path} is missing; characterise {name} at {corner} first")
            found.append(json.loads(path.read_text()))
    return found


def worst_table(arc):
    """(table, miss) of an arc's table nearest its bound."""
    if not arc["unseen"]:
        raise ReportError(f"arc {arc['related']}-{arc['output']} has no unseen-point result")
    return max(arc["unseen"].items(), key=lambda item: abs(item[1]["error"]) / item[1]["allowed"])


def render(results, command):
    runs = sorted({result["run"] for result in results})
    checks = sorted({CHECKS[result["unseen_check"]] for result in results})
    lines = ["# Timing report",
             "",
             "This report is written by `robustmargin report` (robustmargin/checks/report.py) from the tables of the run "
             f"{' and '.join(runs)}, made by `{command}`. The unseen-point check simulated {' and '.join(checks)}, "
             "each at its centre and at a third and two thirds of its diagonal.",
             "",
             "## 1 Grids and unseen points",
             "",
             "The table below gives, for each timing group, the size of its index lists and the table of the group "
             "that lies nearest its bound of 5 % or 2 ps at the unseen points, with the signed error of the table "
             "against the fresh run. A pin with several side states has one group for each, named by its condition.",
             "",
             "| corner | cell | arc | grid | worst table | error (ps) | error (%) | share of bound | kept |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        grid = f"{len(result['slews'])} x {len(result['loads'])}"
        senses = {}
        for arc in result["arcs"]:
            if arc.get("timing_type", arcs.COMBINATIONAL) == arcs.COMBINATIONAL:
                senses.setdefault(arc["related"], set()).add(arc["sense"])
        for arc in result["arcs"]:

            # A non-unate pin has one arc for each sense, and a pin with several
            # side states one group for each, named by its condition
            name = f"{arc['related']}-{arc['output']}"
            timing_type = arc.get("timing_type", arcs.COMBINATIONAL)
            if timing_type != arcs.COMBINATIONAL:
                name += f" {timing_type}"
            elif len(senses[arc["related"]]) > 1:
                name += f" {arc['sense'].split('_')[0]}"
            if arc["when"]:
                name += f" when {arc['when']}"
            if arc.get("failure"):
                lines.append(f"| {result['corner']} | {result['cell'].removeprefix(cells.PREFIX)} | "
                             f"{name} | {grid} | run failed | | | | no |")
                continue
            table, miss = worst_table(arc)
            lines.append(f"| {result['corner']} | {result['cell'].removeprefix(cells.PREFIX)} | "
                         f"{name} | {grid} | {table} | {1000 * miss['error']:+.2f} | "
                         f"{100 * miss['error'] / abs(miss['simulated']):+.2f} | "
                         f"{abs(miss['error']) / miss['allowed']:.2f} | {'yes' if arc['kept'] else 'no'} |")
    lines += ["",
              "## 2 Pin capacitance",
              "",
              f"The table below gives the pin capacitances written, in fF. Copies of the pin fill a net of about "
              f"{pins.NET_FF:g} fF on {pins.DRIVER}, and each value is the capacitor that gives {pins.DRIVER} the same "
              f"20 to 80 % transition, divided by the number of copies. It is the middle of the least and greatest "
              f"over {pins.LOAD_POINTS} loads on each copy's output, from the first load index to "
              f"{pins.LOAD_SHARE:g} of the cell's max_capacitance, and the largest over the pin's side states.",
              "",
              "| corner | cell | pin | rise (fF) | fall (fF) |",
              "|---|---|---|---|---|"]
    for result in results:
        for pin, value in result["capacitance"].items():
            lines.append(f"| {result['corner']} | {result['cell'].removeprefix(cells.PREFIX)} | {pin} | "
                         f"{1000 * value['rise']:.4f} | {1000 * value['fall']:.4f} |")
    outputs = [result for result in results if result.get("output")]
    if outputs:
        lines += ["",
                  "The table below gives the capacitance of each three-state output with its driver off, in fF, "
                  "under each state of its data inputs. The written capacitance is the mean of the larger rise and "
                  "the larger fall, and each run's load capacitor is the table's total-load index less it.",
                  "",
                  "| corner | cell | pin | state | rise (fF) | fall (fF) | written (fF) |",
                  "|---|---|---|---|---|---|---|"]
        for result in outputs:
            output = result["output"]
            for state, value in output["states"].items():
                lines.append(f"| {result['corner']} | {result['cell'].removeprefix(cells.PREFIX)} | {output['pin']} | "
                             f"{state} | {1000 * value['rise']:.4f} | {1000 * value['fall']:.4f} | "
                             f"{1000 * output['capacitance']:.4f} |")
    left = [row for result in results for row in writer.left_out_rows(result)]
    lines += ["",
              "## 3 Arcs left out",
              "",
              ("Every arc passed the unseen-point check, and none was left out." if not left else
               "The arcs below were left out of the written Liberty files and stand on the pending list."),
              ""]
    lines += [f"- `{row}`" for row in left]
    return "\n".join(lines).rstrip() + "\n"
