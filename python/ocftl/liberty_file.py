# ---------------------------------------------------------------------------
# liberty_file.py  Liberty files from the characterisation results
# ---------------------------------------------------------------------------
import argparse
import json
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    __package__ = "ocftl"

from ocftl import cells as library


class LibertyError(Exception):
    pass


LIBRARY = "ocftl"


def number(value):
    return f"{value:.7g}" if abs(value) >= 1e-4 or value == 0 else f"{value:.4e}"


def row(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, index_1, values, index_2=None, indent=4):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1("{row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}    index_2("{row(index_2)}");')
        body = [f'"{row(line)}"' for line in values]
        lines.append(f'{pad}    values({(", " + chr(92) + chr(10) + pad + "           ").join(body)});')
    else:
        lines.append(f'{pad}    values("{row(values)}");')
    lines.append(f"{pad}}}")
    return lines


def grid(arc, edge, figure):
    """A slew-by-load table of one figure of one output edge."""
    try:
        return [[point[edge][figure] for point in line] for line in arc]
    except (KeyError, TypeError) as error:
        raise LibertyError(f"table without {edge} {figure}: {error}") from error


# ===========================================================================
# Header
# ===========================================================================
def header(corner, result):
    name = corner["name"]
    vdd = corner["vdd"]
    limits = [found for entry in result["cells"].values() for found in entry["limits"].values()
              if "window_ns" in found]
    if not limits:
        window = "No EE-FTL cell, so no window."
    elif all(found["window_measured"] for found in limits):
        window = (f"EE-FTL max_capacitance keeps the window ({limits[0]['window_ns']:g} ns, window bench) "
                  f"{library.WINDOW_MARGIN:g} times the C-Q rise.")
    else:
        window = (f"No window bench runs at this corner: EE-FTL max_capacitance takes tt's window "
                  f"({limits[0]['window_ns']:g} ns).")
    lines = f'''/* ---------------------------------------------------------------------------
 * {LIBRARY}__{name}.lib  OCFTL cells at {name}
 * ---------------------------------------------------------------------------
 * Written by python/ocftl/liberty_file.py from the results of python/ocftl/char.py
 * ({result["trials"]} ngspice transients on the netlists of signoff extract, with
 * the models of libs.tech/combined section {corner["process"]} that the cells use).
 * Do not edit; run make lib.
 * Driver: a straight ramp whose 20% to 80% part is the table's slew.
 * Delays 50% to 50%, slews 20% to 80%. Energies are supply energy less the
 * settled power after the edge and half the load's CV2 on either output edge.
 * EE-FTL cells hold a clock-gated function: a stage output is 0 in reset
 * (CLK high), an output behind an inverter 1, and each follows the evaluate
 * function while CLK is low. CLK and CLKB are high together only briefly
 * at the start of reset (doc/window_driver.md, section 2).
 * {window} The max_capacitance of an
 * output behind an inverter comes from max_transition alone. At every
 * max_capacitance each arc of the output, in every state and phase that
 * its when allows, stays within max_transition at every input slew.
 * Each delay entry is the slowest of those states and phases at that
 * entry, and each slew entry the largest.
 */
library ("{LIBRARY}__{name}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : {number(library.MAX_TRANSITION_NS)};
    default_operating_conditions : "{name}";
    operating_conditions ("{name}") {{
        voltage : {number(vdd)};
        process : 1.0;
        temperature : {number(corner["temp"])};
        tree_type : "balanced_tree";
    }}
    nom_process : 1.0;
    nom_temperature : {number(corner["temp"])};
    nom_voltage : {number(vdd)};
    voltage_map ("VPWR", {number(vdd)});
    voltage_map ("VPB", {number(vdd)});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_7_7") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }}
    lu_table_template ("constraint_3_3") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    power_lut_template ("power_outputs_7_7") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }}
    power_lut_template ("power_inputs_7") {{
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }}
'''
    return lines.splitlines()


# ===========================================================================
# Cells
# ===========================================================================
PG_PINS = '''    pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
    }
    pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
    }
    pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
    }'''


def indent(lines, count):
    return [" " * count + line if line else line for line in lines]


def cell_lines(name, entry):
    spec = library.cell(name)
    slews = entry["slews"]
    leakage = entry["leakage"]
    if not leakage:
        raise LibertyError(f"{name}: no leakage states")
    lines = [f'cell ("{name}") {{', f"    area : {number(entry['area'])};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for when, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f'        when : "{when}";', f"        value : {number(value)};", "    }"]
    lines += PG_PINS.splitlines()

    # Inputs
    for pin in spec.inputs:
        lines += indent(input_pin_lines(spec, pin, entry, slews), 4)

    # Outputs
    for output in spec.pins:
        try:
            max_capacitance, loads = entry["max_capacitance"][output], entry["loads"][output]
        except (KeyError, TypeError) as error:
            raise LibertyError(f"{name}: no load grid of {output}") from error
        lines += [f'    pin ("{output}") {{', '        direction : "output";',
                  f'        function : "{spec.function(output)}";',
                  f"        max_capacitance : {number(max_capacitance)};",
                  f"        max_transition : {number(library.MAX_TRANSITION_NS)};",
                  '        related_ground_pin : "VGND";', '        related_power_pin : "VPWR";']
        for group in output_arcs(spec, entry, output, slews, loads):
            lines += indent(group, 8)
        lines += ["    }"]
    lines.append("}")
    return lines


def input_pin_lines(spec, pin, entry, slews):
    states = entry["inputs"].get(pin)
    if not states:
        raise LibertyError(f"{spec.name}: no measurements of pin {pin}")
    rise = max(point["rise"]["capacitance"] for points in states.values() for point in points)
    fall = max(point["fall"]["capacitance"] for points in states.values() for point in points)
    lines = [f'pin ("{pin}") {{', '    direction : "input";',
             f"    capacitance : {number(max(rise, fall))};",
             f"    rise_capacitance : {number(rise)};", f"    fall_capacitance : {number(fall)};",
             f"    max_transition : {number(library.MAX_TRANSITION_NS)};",
             '    related_ground_pin : "VGND";', '    related_power_pin : "VPWR";']
    for when, points in sorted(states.items()):
        if points[0]["rise"]["energy"] is None:
            continue
        lines += ["    internal_power () {"]
        if when != "1":
            lines.append(f'        when : "{when}";')
        lines += table_lines("rise_power", "power_inputs_7", slews, [point["rise"]["energy"] for point in points], indent=8)
        lines += table_lines("fall_power", "power_inputs_7", slews, [point["fall"]["energy"] for point in points], indent=8)
        lines += ["    }"]
    if spec.kind == "eeftl" and pin in spec.data:
        found = entry.get("setup", {}).get(pin)
        if not found:
            raise LibertyError(f"{spec.name}: no window setup of pin {pin}")
        setup_slews = list(library.SETUP_SLEWS_NS)
        lines += ["    timing () {", '        related_pin : "CLKB";', '        timing_type : "setup_rising";',
                  '        when : "!CLK";', '        sdf_cond : "!CLK";']
        for constraint in ("rise_constraint", "fall_constraint"):
            if constraint in found:
                lines += table_lines(constraint, "constraint_3_3", setup_slews, found[constraint]["table"],
                                     setup_slews, indent=8)
        lines += ["    }"]
    lines.append("}")
    return lines


def output_arcs(spec, entry, output, slews, loads):
    """Timing groups, then internal power groups, of one output."""
    arcs = [arc for arc in entry.get("arcs", []) if arc.get("output") == output]
    if not arcs:
        raise LibertyError(f"{spec.name}: no arcs to {output}")
    timings, powers = [], []
    for arc in arcs:
        related, when, edges = arc["related"], arc["when"], arc["edges"]
        if related not in spec.inputs:
            raise LibertyError(f"{spec.name}: arc from unknown pin {related}")
        order = [edge for edge in ("rise", "fall") if edge in edges]
        if not order:
            raise LibertyError(f"{spec.name}: arc {related} to {output} has no edge")
        lines = ["timing () {", f'    related_pin : "{related}";', f'    timing_sense : "{arc["sense"]}";',
                 '    timing_type : "combinational";']
        if when:
            lines += [f'    when : "{when}";', f'    sdf_cond : "{when}";']
        for edge in order:
            lines += table_lines(f"cell_{edge}", "delay_7_7", slews, grid(edges[edge], edge, "delay"), loads)
            lines += table_lines(f"{edge}_transition", "delay_7_7", slews, grid(edges[edge], edge, "slew"), loads)
        timings.append(lines + ["}"])

        lines = ["internal_power () {", f'    related_pin : "{related}";']
        if when:
            lines.append(f'    when : "{when}";')
        for edge in order:
            lines += table_lines(f"{edge}_power", "power_outputs_7_7", slews, grid(edges[edge], edge, "energy"), loads)
        powers.append(lines + ["}"])
    return timings + powers


# ===========================================================================
# Whole file
# ===========================================================================
def write(result):
    if "cells" not in result or "corner" not in result:
        raise LibertyError("results without cells or corner")
    lines = header(result["corner"], result)
    for name in library.CELLS:
        if name not in result["cells"]:
            raise LibertyError(f"results have no cell {name}")
        lines += indent(cell_lines(name, result["cells"][name]), 4)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Liberty file from characterisation results.")
    parser.add_argument("results", help="results.json of one corner")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    args = parser.parse_args(argv)
    try:
        result = json.loads(pathlib.Path(args.results).read_text())
        text = write(result)
    except (OSError, ValueError, LibertyError, library.CellError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
