# ------------------------------------------------------------------------------
# datasheet.py   Cell datasheets from the committed Liberty and LEF
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import characterise  # noqa: E402
import lef  # noqa: E402
import liberty  # noqa: E402


class DatasheetError(Exception):
    pass


CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")

# run folders of signoff's sleep_leakage bench: corner, temperature, folder
LEAKAGE_RUNS = [("typ_3p30V_25C", 25, "typ_3p30V_25C"), ("typ_3p30V_25C", 125, "typ_3p30V_25C_temp_125"),
                ("slow_3p00V_125C", 25, "slow_3p00V_125C_temp_25"), ("slow_3p00V_125C", 125, "slow_3p00V_125C")]
COLOURS = ("#1f4e79", "#c55a11", "#548235", "#7030a0", "#bf9000", "#2e75b6", "#843c0c", "#375623",
           "#5b2c6f", "#7f6000")


# ---- Plot --------------------------------------------------------------------

def ticks(high):
    """Round axis ticks from 0 to at least high."""
    magnitude = 10 ** math.floor(math.log10(high / 5))
    for factor in (1, 2, 5, 10):
        step = factor * magnitude
        if high / step <= 6:
            break
    count = math.ceil(high / step - 1e-9)
    return [round(step * index, 12) for index in range(count + 1)]


def svg_plot(series, title, x_label, y_label):
    """series: [(label, xs, ys)] -> SVG text of a line plot from the origin."""
    width, height, left, right, top, bottom = 640, 400, 70, 190, 40, 50
    x_ticks = ticks(max(max(xs) for _, xs, _ in series))
    y_ticks = ticks(max(max(ys) for _, _, ys in series))
    plot_w, plot_h = width - left - right, height - top - bottom

    def x_of(value):
        return left + plot_w * value / x_ticks[-1]

    def y_of(value):
        return top + plot_h * (1 - value / y_ticks[-1])

    out = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="12">'
           % (width, height),
           '<rect width="%d" height="%d" fill="white"/>' % (width, height),
           '<text x="%d" y="22" font-size="14">%s</text>' % (left, title)]
    for value in x_ticks:
        out.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#d9d9d9"/>' % (x_of(value), top, x_of(value),
                                                                                    top + plot_h))
        out.append('<text x="%.1f" y="%d" text-anchor="middle">%g</text>' % (x_of(value), top + plot_h + 16, value))
    for value in y_ticks:
        out.append('<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#d9d9d9"/>' % (left, y_of(value), left + plot_w,
                                                                                    y_of(value)))
        out.append('<text x="%d" y="%.1f" text-anchor="end">%g</text>' % (left - 6, y_of(value) + 4, value))
    out.append('<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="black"/>' % (left, top, plot_w, plot_h))
    out.append('<text x="%.1f" y="%d" text-anchor="middle">%s</text>' % (left + plot_w / 2, height - 12, x_label))
    out.append('<text x="16" y="%.1f" text-anchor="middle" transform="rotate(-90 16 %.1f)">%s</text>'
               % (top + plot_h / 2, top + plot_h / 2, y_label))
    for number, (label, xs, ys) in enumerate(series):
        colour = COLOURS[number % len(COLOURS)]
        dash = ' stroke-dasharray="6 3"' if "fall" in label else ""
        points = " ".join("%.1f,%.1f" % (x_of(x), y_of(y)) for x, y in zip(xs, ys))
        out.append('<polyline points="%s" fill="none" stroke="%s" stroke-width="1.5"%s/>' % (points, colour, dash))
        legend_y = top + 10 + 18 * number
        out.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="1.5"%s/>'
                   % (left + plot_w + 12, legend_y, left + plot_w + 36, legend_y, colour, dash))
        out.append('<text x="%d" y="%d">%s</text>' % (left + plot_w + 42, legend_y + 4, label))
    out.append("</svg>")
    return "\n".join(out) + "\n"


# ---- Liberty figures ---------------------------------------------------------

def cell_of(library, name, path):
    for cell in liberty.children(library, "cell"):
        if cell["name"] == name:
            return cell
    raise DatasheetError("%s has no cell %s" % (path, name))


def arcs(cell, library):
    """[(related pin, output, edge, loads, delays at every slew)] of a cell's
    outputs. A register's timing groups each hold one edge, and a gate's both."""
    found = []
    register = bool(liberty.children(cell, "latch"))
    for pin in liberty.children(cell, "pin"):
        if pin["attributes"].get("direction") != "output":
            continue
        for timing in liberty.children(pin, "timing"):
            edges = 0
            for edge in ("rise", "fall"):
                tables = liberty.children(timing, "cell_" + edge)
                if len(tables) > 1 or not tables and not register:
                    raise DatasheetError("%s %s has %d cell_%s tables" % (cell["name"], pin["name"], len(tables), edge))
                if not tables:
                    continue
                edges += 1
                loads = liberty.index_of(tables[0], library, "index_2")
                found.append((timing["attributes"]["related_pin"], pin["name"], edge, loads,
                              liberty.values(tables[0])))
            if not edges:
                raise DatasheetError("%s %s has a timing group with no delay table" % (cell["name"], pin["name"]))
    return found


def slews_of(cell, library):
    for pin in liberty.children(cell, "pin"):
        for timing in liberty.children(pin, "timing"):
            for edge in ("rise", "fall"):
                for table_group in liberty.children(timing, "cell_" + edge):
                    return liberty.index_of(table_group, library, "index_1")
    return []


# ---- Datasheet ---------------------------------------------------------------

def rule(title):
    return [title, "=" * len(title), ""]


def table(caption, header, rows):
    lines = [".. list-table:: " + caption, "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += ["     - " + str(value) for value in row[1:]]
    return lines + [""]


def stage_lines(name, library, slew, point):
    """The S arcs beside hvinv_x1: both switch Z through one output stage."""
    load_index = point["stage_load_index"]
    gate = {(related, edge): (loads, table) for related, _, edge, loads, table in arcs(cell_of(library, name, ""),
                                                                                      library)}
    inverter = {edge: (loads, table) for _, _, edge, loads, table in arcs(cell_of(library, "hvinv_x1", ""), library)}
    slew_index = point["slew_index"]
    load = gate[("S", "rise")][0][load_index]
    rows = []
    for edge, path in (("rise", "two series PMOS, S and X"), ("fall", "sleep NMOS")):
        ours = gate[("S", edge)][1][slew_index][load_index]
        theirs = inverter[edge][1][slew_index][load_index]
        rows.append(["Z %s" % edge, path, "%.1f" % (ours * 1000), "%.1f" % (theirs * 1000), "%.2f" % (ours / theirs)])
    lines = ["The gates are sized so that the worst pull-down and pull-up of each stage match the strength of the "
             "x1 inverter within 20%%. The S arcs switch Z through the output stage alone, so the table below sets "
             "them beside hvinv_x1 at %s, %g ns input slew and %g fF load. Their delays also carry the stage's own "
             "larger output capacitance." % (CORNERS[0], slew, load * 1000), ""]
    return lines + table("Output stage beside hvinv_x1 (ps)", ["Edge", "Path", name + " from S", "hvinv_x1 from A",
                                                               "Ratio"], rows)


def post_figures(path):
    """Figures that a bench's post script printed, name to value."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise DatasheetError("cannot read the bench figures %s: %s" % (path, error))
    found = {}
    for line in lines:
        if line.startswith("#"):
            continue
        parts = line.split("=")
        try:
            value = float(parts[1]) if len(parts) == 2 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise DatasheetError("%s: cannot read '%s'" % (path, line))
        found[parts[0].strip()] = value
    return found


def bench_figure(figures, name, path):
    if name not in figures:
        raise DatasheetError("%s gives no %s" % (path, name))
    return figures[name]


def sleep_lines(name, spec, bench_run, register=False):
    """Sleep and awake currents and the NULL phase, from signoff's bench runs."""
    rows = []
    for corner, temperature, folder in LEAKAGE_RUNS:
        path = os.path.join(spec, "sleep_leakage", folder, "post.log")
        figures = post_figures(path)
        awake, asleep, ratio = (bench_figure(figures, "%s_%s" % (name, figure), path)
                                for figure in ("awake_pa", "sleep_pa", "ratio"))
        rows.append([corner, "%d" % temperature, "%.3g" % awake, "%.3g" % asleep, "%.3f" % ratio])
    lines = ["The current into VDD, which also feeds the NWell, is taken at the DC operating point with NULL inputs, "
             "with S low (awake) and high (asleep). The figures are from the sleep_leakage bench of %s, on the "
             "netlist that signoff extracts." % bench_run, ""]
    lines += table("Supply current with NULL inputs", ["Corner", "Temperature (C)", "Awake (pA)", "Asleep (pA)",
                                                        "Ratio"], rows)
    rows = []
    for corner in CORNERS:
        path = os.path.join(spec, "null_phase", corner, "post.log")
        figures = post_figures(path)
        residual = bench_figure(figures, name + "_residual", path)
        rows.append([corner, "%.3f" % bench_figure(figures, name + "_fall", path),
                     "%.4f" % residual if residual >= 0.00005 else "under 0.0001"])
    if register:
        lines += ["After a reset, the data inputs are held at each vector that leaves an output high, with 20 fF on "
                  "every output, and S rises. The fall is the time from S at 50%% to that output below 10%% of VDD, "
                  "and the residual is the output 50 ns after S, each the worst of the vectors and outputs, from the "
                  "null_phase bench of %s." % bench_run, ""]
    else:
        lines += ["With the inputs held at each DATA vector that drives Z high and 20 fF on Z, S rises. The fall is "
                  "the time from S at 50%% to Z below 10%% of VDD, and the residual is Z 50 ns after S, each the worst "
                  "of the vectors, from the null_phase bench of %s." % bench_run, ""]
    lines += table("NULL phase", ["Corner", "Fall (ns)", "Residual (% of VDD)"], rows)
    return lines


def constant_leakage_lines(name, libraries, run, floor):
    """The one state of a constant cell, at each corner."""
    rows = []
    for corner in CORNERS:
        cell = cell_of(libraries[corner], name, corner)
        rows.append([corner, "%.3g" % float(cell["attributes"]["cell_leakage_power"])])
    lines = rule("4 Leakage")
    lines += ["Leakage is the supply power of the cell's one state at the DC operating point of its extracted netlist "
              "in ngspice, from the Liberty made by %s." % run, ""]
    if any(float(row[1]) == 0 for row in rows):
        lines += ["A supply current within the characteriser's floor of %g A is given as 0." % floor, ""]
    return lines + table("Leakage (pW)", ["Corner", "Leakage"], rows)


# Liberty timing types as the datasheets name them
KINDS = {"rising_edge": "enable", "falling_edge": "enable", "clear": "clear", "preset": "preset",
         "combinational_rise": "release", "combinational_fall": "release", "combinational": "combinational"}


def arc_kinds(cell):
    """{(related pin, output, edge): kind} of a cell's timing groups."""
    found = {}
    for pin in liberty.children(cell, "pin"):
        for timing in liberty.children(pin, "timing"):
            kind = KINDS.get(timing["attributes"].get("timing_type", "combinational"))
            for edge in ("rise", "fall"):
                if kind and liberty.children(timing, "cell_" + edge):
                    found[(timing["attributes"]["related_pin"], pin["name"], edge)] = kind
    return found


def delay_lines(name, libraries, point, run, out, kinds=False):
    """The delay table at the Verilog model's point and one plot per corner;
    kinds adds the control that each register arc asserts."""
    slew_index, load_index = point["slew_index"], point["load_index"]
    typical = cell_of(libraries[CORNERS[0]], name, CORNERS[0])
    slew = slews_of(typical, libraries[CORNERS[0]])[slew_index]
    found = {corner: arcs(cell_of(libraries[corner], name, corner), libraries[corner]) for corner in CORNERS}
    loads = found[CORNERS[0]][0][3]
    kind_of = arc_kinds(typical)
    rows = []
    # match the corners' arcs by name, not by their order in each file
    keyed = {corner: {arc[:3]: arc[4] for arc in found[corner]} for corner in CORNERS}
    for related, output, edge, _, _ in found[CORNERS[0]]:
        if (related, output, edge) not in keyed[CORNERS[1]]:
            raise DatasheetError("%s has no %s to %s %s arc at %s" % (name, related, output, edge, CORNERS[1]))
        rows.append(["%s to %s" % (related, output), "%s %s" % (output, edge)]
                    + [kind_of[(related, output, edge)]] * kinds
                    + ["%.1f" % (keyed[corner][(related, output, edge)][slew_index][load_index] * 1000)
                       for corner in CORNERS])
    if kinds:
        lines = ["Each arc's delay is taken at the slowest state from which its edge can be made. An enable arc "
                 "sets the rail, a clear or preset arc asserts that control, and a release arc lets the rail follow "
                 "its enable when a clear is taken away. The table gives the delays at %g ns input slew (10%% to "
                 "90%%) and %g fF load, the point that the Verilog model's specify block takes from the typical "
                 "Liberty." % (slew, loads[load_index] * 1000), ""]
    else:
        lines = ["Each arc's delay is taken at the slowest side state that its Liberty table allows. The table gives "
                 "the delays at %g ns input slew (10%% to 90%%) and %g fF load, the point that the Verilog model's "
                 "specify block takes from the typical Liberty." % (slew, loads[load_index] * 1000), ""]
    lines += table("Delays (ps)", ["Arc", "Edge"] + ["Kind"] * kinds + ["%s" % corner for corner in CORNERS], rows)
    lines += ["The figures below give the delay of every arc against the load at %g ns input slew. Both were "
              "drawn from the committed Liberty, made by %s." % (slew, run), ""]
    for corner in CORNERS:
        series = [("%s to %s %s" % (related, output, edge), [load * 1000 for load in loads_],
                   [row * 1000 for row in table_[slew_index]])
                  for related, output, edge, loads_, table_ in found[corner]]
        image = "%s_%s.svg" % (name, corner)
        with open(os.path.join(out, image), "w") as stream:
            stream.write(svg_plot(series, "%s at %s, input slew %g ns" % (name, corner, slew), "load (fF)",
                                  "delay (ps)"))
        lines += [".. figure:: %s" % image, "",
                  "   Delay against load of %s at %s, from %s." % (name, corner, run), ""]
    return lines, slew


def leakage_lines(name, libraries, text):
    rows = []
    for corner in CORNERS:
        cell = cell_of(libraries[corner], name, corner)
        values = [float(group["attributes"]["value"]) for group in liberty.children(cell, "leakage_power")]
        rows.append([corner, "%.3g" % float(cell["attributes"]["cell_leakage_power"]), "%.3g" % min(values),
                     "%.3g" % max(values)])
    return [text, ""] + table("Leakage (pW)", ["Corner", "Mean of the states", "Least", "Greatest"], rows)


def rail_lines(entry):
    """The rails of a register as a priority table, from char.toml."""
    rows = []
    for latch in entry["latches"]:
        output = latch["output"]
        if latch.get("preset"):
            rows.append([output, latch["preset"], "1"])
        rows += [[output, latch["clear"], "0"], [output, latch["enable"], "1"], [output, "otherwise", "holds"]]
    lines = ["Each rail is a latch whose data is 1. For each rail the first row of the table below whose condition "
             "holds decides the output, so a preset wins over a clear and a clear over the enable. The Liberty gives "
             "each rail as a latch group and the Verilog model as an always block, and both leave the output unknown "
             "from power-up until a row other than the last has applied.", ""]
    return lines + table("Rails", ["Output", "Condition", "Output becomes"], rows)


def constraint_lines(name, libraries, resolution):
    """Recovery and removal of each clear and preset pin at the first slews of
    the constraint grid, at its lightest and heaviest load."""
    found = {}
    for corner in CORNERS:
        cell = cell_of(libraries[corner], name, corner)
        for pin in liberty.children(cell, "pin"):
            for timing in liberty.children(pin, "timing"):
                kind = timing["attributes"].get("timing_type", "")
                if not kind.startswith(("recovery", "removal")):
                    continue
                for edge in ("rise", "fall"):
                    for group in liberty.children(timing, edge + "_constraint"):
                        loads = liberty.index_of(group, libraries[corner], "index_3")
                        slews = liberty.index_of(group, libraries[corner], "index_1")
                        rows = liberty.values(group)
                        count = len(loads)
                        key = (kind.split("_")[0], pin["name"], edge,
                               "%s %s" % (timing["attributes"]["related_pin"], kind.split("_")[1]),
                               timing["attributes"].get("related_output_pin", ""))
                        found.setdefault(key, {})[corner] = (slews, loads, rows[0][:count])
    if not found:
        raise DatasheetError("%s has no recovery or removal" % name)
    slews, loads, _ = next(iter(found.values()))[CORNERS[0]]
    rows = []
    for (kind, pin, edge, related, output), by_corner in found.items():
        if set(by_corner) != set(CORNERS):
            raise DatasheetError("%s has no %s of %s against %s at every corner" % (name, kind, pin, related))
        for at in (0, len(loads) - 1):
            rows.append([kind, "%s %s" % (pin, edge), related, output, "%g" % (loads[at] * 1000)]
                        + ["%.1f" % (by_corner[corner][2][at] * 1000) for corner in CORNERS])
    lines = ["Recovery is the least time from a clear or preset pin's release to the closing edge of the rail's "
             "enable for the rail to keep the level that its enable gave, and removal the least time from that "
             "closing edge to the release for the rail to keep its cleared or preset level. A negative removal "
             "lets the release come that much before the enable closes. Both were bisected in ngspice to %g ps "
             "and hold the gap found plus a margin. The load is on every output, as the rail's own output "
             "feeds it back. The table gives them at %g ns slew on both pins." % (resolution, slews[0]), ""]
    return lines + table("Recovery and removal (ps)", ["Check", "Pin", "Against", "Rail", "Load (fF)"]
                         + list(CORNERS), rows)


def datasheet(name, entry, libraries, lef_path, run, point, out, spec=None, bench_run=None, floor=None,
              constraint=None):
    width, height = lef.size(lef_path, name)
    title = "%s datasheet" % name
    lines = [
        ".. " + "-" * 76,
        ".. %s.rst   Datasheet of %s" % (name, name),
        ".. " + "-" * 76,
        ".. Generated by char/datasheet.py from lib/onset_*.lib, %s and char/char.toml." % lef_path,
        ".. Do not edit.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
    ]
    kind = characterise.entry_kind(name, entry, "char.toml")
    lines += rule("1 Function")
    lines += [entry["about"], ""]
    if kind == "physical":
        lines += ["The cell has no logic, so it has no timing arcs, no Verilog delays and no delay figure.", ""]
        if entry.get("filler"):
            lines += ["Its Liberty entry is marked is_filler_cell, dont_use and dont_touch, as the kit marks its fill "
                      "cells.", ""]
    elif kind == "constant":
        levels = " and ".join("%s = %s" % item for item in entry["outputs"].items())
        lines += ["Its outputs are constant, %s, as in its Liberty and Verilog model. It has no input, so it has no "
                  "timing arcs, no Verilog delays and no delay figure." % levels, ""]
    elif kind == "register":
        lines += rail_lines(entry)
    else:
        lines += ["Its function is %s = %s, as in its Liberty and Verilog model." % (entry["output"], entry["function"]),
                  ""]

    lines += rule("2 Ports")
    rows = []
    caps = {}
    for corner in CORNERS:
        cell = cell_of(libraries[corner], name, corner)
        for pin in liberty.children(cell, "pin"):
            if pin["attributes"].get("direction") == "input":
                caps.setdefault(pin["name"], {})[corner] = float(pin["attributes"]["capacitance"]) * 1000
    for pin in entry.get("inputs", []):
        rows.append([pin, "input", "%.2f" % caps[pin][CORNERS[0]], "%.2f" % caps[pin][CORNERS[1]]])
    if kind == "constant":
        rows += [[pin, "output", "", ""] for pin in entry["outputs"]]
    elif kind == "logic":
        rows.append([entry["output"], "output", "", ""])
    elif kind == "register":
        rows += [[latch["output"], "output", "", ""] for latch in entry["latches"]]
    rows += [["VDD", "supply, 3.3 V", "", ""], ["VSS", "ground", "", ""]]
    lines += ["The ports are listed below with the input capacitance of each corner's Liberty.", ""]
    lines += table("Ports", ["Port", "Direction", "Capacitance, %s (fF)" % CORNERS[0],
                             "Capacitance, %s (fF)" % CORNERS[1]], rows)

    lines += rule("3 Area")
    sites = int(round(width / 0.48))
    lines += ["The cell is %d %s of 0.48 um, %.2f um by %.2f um, so its area is %.2f um²."
              % (sites, "site" if sites == 1 else "sites", width, height, width * height), ""]

    if kind == "constant":
        lines += constant_leakage_lines(name, libraries, run, floor)

    if kind == "logic":
        lines += rule("4 Delay")
        delays, slew = delay_lines(name, libraries, point, run, out)
        lines += delays
        if "S" in entry.get("inputs", []):
            lines += stage_lines(name, libraries[CORNERS[0]], slew, point)

        lines += rule("5 Leakage")
        states = "at each input state, with S low and high" if "S" in entry["inputs"] else "at each input state"
        lines += leakage_lines(name, libraries, "Leakage is the supply power %s, from the same run." % states)

        if "S" in entry.get("inputs", []):
            lines += rule("6 Sleep")
            lines += sleep_lines(name, spec, bench_run)

    if kind == "register":
        lines += rule("4 Layout")
        image = name + ".png"
        if not os.path.exists(os.path.join(out, image)):
            raise DatasheetError("%s has no layout picture %s in %s" % (name, image, out))
        lines += ["The layout is shown below.", "",
                  ".. figure:: %s" % image, "", "   Layout of %s." % name, ""]

        lines += rule("5 Delay")
        lines += delay_lines(name, libraries, point, run, out, kinds=True)[0]

        lines += rule("6 Recovery and removal")
        lines += constraint_lines(name, libraries, constraint["resolution_ps"])

        lines += rule("7 Leakage")
        lines += leakage_lines(name, libraries, "Leakage is the supply power at each input state, and where a "
                                                "rail holds, at each level that it stores, from the same run.")

        lines += rule("8 Sleep")
        lines += sleep_lines(name, spec, bench_run, register=True)
    with open(os.path.join(out, name + ".rst"), "w") as stream:
        stream.write("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cell datasheets from the committed Liberty and LEF")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--settings", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "char.toml"))
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--run", required=True, help="the run that made the committed Liberty")
    parser.add_argument("--out", required=True)
    parser.add_argument("--spec", default=os.path.join("build", "signoff", "onset", "spec"),
                        help="signoff's spec folder, whose bench runs give the sleep figures")
    parser.add_argument("--bench-run", default="", help="the signoff run that made the bench figures")
    arguments = parser.parse_args(argv)
    try:
        for label, text in (("run", arguments.run), ("bench run", arguments.bench_run)):
            if "\n" in text or "\r" in text:
                raise DatasheetError("the %s's name holds a line break" % label)
        if not arguments.run.strip():
            raise DatasheetError("no run is named (RUN=...)")
        with open(arguments.settings, "rb") as stream:
            settings = tomllib.load(stream)
        libraries = {corner: liberty.read(os.path.join(arguments.lib, "onset_%s.lib" % corner)) for corner in CORNERS}
        os.makedirs(arguments.out, exist_ok=True)
        for name in arguments.cells:
            entry = settings["cell"].get(name)
            if entry is None:
                raise DatasheetError("%s has no entry in %s" % (name, arguments.settings))
            if "S" in entry.get("inputs", []) and not arguments.bench_run.strip():
                raise DatasheetError("%s is sleep-gated, and no bench run is named (BENCH_RUN=...)" % name)
            datasheet(name, entry, libraries, os.path.join(arguments.lef, name + ".lef"), arguments.run,
                      settings["verilog"], arguments.out, arguments.spec, arguments.bench_run,
                      settings["run"]["leakage_floor_a"], settings.get("constraint"))
    except (DatasheetError, characterise.CharError, lef.LefError, liberty.LibertyError, KeyError,
            IndexError) as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
