from .constraints import KINDS
from .decks import INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_HIGH, SLEW_LOW


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def grid_table(name, template, index_1, index_2, grid, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({row(index_1)});",
             f"{pad}  index_2 ({row(index_2)});",
             f"{pad}  values ( \\"]
    lines += [f"{pad}    {row(r)}" + (", \\" if k < len(grid) - 1 else " \\") for k, r in enumerate(grid)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def table(name, template, slews, loads, points, field, indent):
    """A slew by load table; points are in slew-major order."""
    grid = [[getattr(points[i * len(loads) + j], field) for j in range(len(loads))] for i in range(len(slews))]
    return grid_table(name, template, slews, loads, grid, indent)


def constraint_table(name, slews, values, indent):
    """A data slew by clock slew table of a constraint; values maps (data, clock) to ns."""
    grid = [[values[(data, clock)] for clock in slews] for data in slews]
    return grid_table(name, "constraint_template", slews, slews, grid, indent)


def header(name, corner, slews, loads, constraint_slews):
    t = lambda share: f"{share * 100:g}"
    return [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  input_threshold_pct_fall : {t(INPUT_THRESHOLD)};",
        f"  input_threshold_pct_rise : {t(INPUT_THRESHOLD)};",
        f"  output_threshold_pct_fall : {t(OUTPUT_THRESHOLD)};",
        f"  output_threshold_pct_rise : {t(OUTPUT_THRESHOLD)};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {t(SLEW_LOW)};",
        f"  slew_lower_threshold_pct_rise : {t(SLEW_LOW)};",
        f"  slew_upper_threshold_pct_fall : {t(SLEW_HIGH)};",
        f"  slew_upper_threshold_pct_rise : {t(SLEW_HIGH)};",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews)});",
        f"    index_2 ({row(loads)});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews)});",
        f"    index_2 ({row(loads)});",
        "  }",
        "  power_lut_template (pin_energy_template) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({row(slews)});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({row(constraint_slews)});",
        f"    index_2 ({row(constraint_slews)});",
        "  }",
    ]


def any_of(pins):
    return "|".join(pins)


def none_of(pins):
    return "&".join(f"!{pin}" for pin in pins)


def cell_group(result, slews, loads, constraint_slews):
    """Liberty text of one characterised domino cell."""
    cell = result.cell
    clock, data = cell.clock, cell.data
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};"]
    states = result.leakage
    lines.append(f"    cell_leakage_power : {number(sum(states.values()) / len(states))};")
    for when, value in states.items():
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]

    # INPUTS
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        if pin in result.pin_energy:
            # CLK moves with every input low, a data input rises while another holds Y high
            when = none_of(data) if pin == clock else f"{clock}&({any_of(p for p in data if p != pin)})"
            lines += ["      internal_power () {", f'        when : "{when}";']
            for edge, energy in zip(("rise", "fall"), result.pin_energy[pin]):
                if energy:
                    lines.append(f"        {edge}_power (pin_energy_template) {{ index_1 ({row(slews)}); "
                                 f"values ({row(energy)}); }}")
            lines.append("      }")
        # one group per timing type, so a late rise and a late fall share their setup_rising group
        groups = {}
        for name, (_, values) in result.constraints.items() if pin in data else ():
            kind = KINDS[name]
            groups.setdefault(kind.timing_type, {})[kind.data_edge] = values
        for timing_type, tables in groups.items():
            lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {timing_type};"]
            for edge in ("rise", "fall"):
                if edge in tables:
                    lines += constraint_table(f"{edge}_constraint", constraint_slews, tables[edge], 8)
            lines.append("      }")
        lines.append("    }")
    for pin in cell.bias:
        rise, fall = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((rise + fall) / 2)};", "    }"]

    # OUTPUT
    lines += [f"    pin ({cell.output}) {{", '      direction : "output";',
              f'      function : "{cell.function}";',
              f"      max_capacitance : {number(loads[-1])};"]
    for pin in cell.inputs:
        arcs = result.arcs.get(pin, {})
        if not arcs:
            continue
        lines += ["      timing () {", f'        related_pin : "{pin}";',
                  "        timing_sense : positive_unate;", "        timing_type : combinational;"]
        for edge in ("rise", "fall"):
            if edge in arcs:
                lines += table(f"cell_{edge}", "delay_template", slews, loads, arcs[edge], "delay", 8)
                lines += table(f"{edge}_transition", "delay_template", slews, loads, arcs[edge], "transition", 8)
        lines.append("      }")
        # CLK falls with Y high; a data input rises alone with CLK high
        when = any_of(data) if pin == clock else f"{clock}&{none_of(p for p in data if p != pin)}"
        lines += ["      internal_power () {", f'        related_pin : "{pin}";', f'        when : "{when}";']
        for edge in ("rise", "fall"):
            if edge in arcs:
                lines += table(f"{edge}_power", "energy_template", slews, loads, arcs[edge], "energy", 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def reference_group(name, area, outputs, leakage):
    """A bias cell: its output pins have no function and no arc."""
    lines = [f"  cell ({name}) {{", f"    area : {area:g};", f"    cell_leakage_power : {number(leakage)};"]
    for pin in outputs:
        lines += [f"    pin ({pin}) {{", '      direction : "output";', "    }"]
    return lines + ["  }"]


def library_text(name, corner, slews, loads, constraint_slews, results, references=()):
    lines = ["/* Written by sudyn.characterize from the extracted netlists; do not edit. */"]
    lines += header(name, corner, slews, loads, constraint_slews)
    for result in results:
        lines += cell_group(result, slews, loads, constraint_slews)
    for reference in references:
        lines += reference_group(*reference)
    lines.append("}")
    return "\n".join(lines) + "\n"


def inputs_high_text(results):
    """VDD current of the gates that tolerate an input high through precharge."""
    lines = ["# Written by python3 -m sudyn.characterize from the extracted netlists; do not edit.",
             "cell,inputs_high,current_ua"]
    for result in results:
        lines += [f"{result.cell.name},{count},{number(current)}" for count, current in result.inputs_high.items()]
    return "\n".join(lines) + "\n"


def late_input_text(results, arrival, slew, load):
    """Whether one input still switches Y once the conditional keepers are on, and how slowly; None where
    no cell has a conditional keeper."""
    if not any(result.late for result in results):
        return None
    lines = ["# Written by python3 -m sudyn.characterize from the extracted netlists; do not edit.",
             f"# One input rises {arrival:g} ns after CLK, at {slew:g} ns and {load * 1000:g} fF; delay_ns is "
             "empty where Y stays below 90 % of VDD.",
             "cell,pin,y_highest_v,delay_ns"]
    for result in results:
        if result.late:
            pin, highest, delay = result.late
            lines.append(f"{result.cell.name},{pin},{number(highest)},{'' if delay is None else number(delay)}")
    return "\n".join(lines) + "\n"
