# Liberty text
from driverslice.characterise.thresholds import NAMES

NANOSECOND, PICOFARAD, PICOJOULE, PICOWATT = 1e-9, 1e-12, 1e-12, 1e-12
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))


def number(value):
    """Six digits, and no negative zero."""
    return f"{value + 0.0:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, rows, scale, indent):
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\"]
    text = [f'{indent}    "' + ", ".join(number(value / scale) for value in row) + '"' for row in rows]
    lines += [line + ", \\" for line in text[:-1]] + [text[-1] + " \\", f"{indent}  );", f"{indent}}}"]
    return lines


def templates(transitions, loads):
    size = f"{len(transitions)}x{len(loads)}"
    return f"delay_{size}", f"energy_{size}"


def header(name, corner, thresholds, transitions, loads):
    lines = [
        f"/* {name}: written by driverslice.characterise from ngspice runs on the netlists of signoff extract; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
    ]
    lines += [f"  {key} : {number(thresholds[key])};" for key in NAMES]
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temperature)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temperature)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
    ]
    delay, energy = templates(transitions, loads)
    for kind, template, variable in (("lu_table_template", delay, "input_net_transition"),
                                     ("power_lut_template", energy, "input_transition_time")):
        lines += [
            f"  {kind} ({template}) {{",
            f"    variable_1 : {variable};",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({index(transitions)});",
            f"    index_2 ({index(loads)});",
            "  }",
        ]
    return lines


def cell_text(cell, delay, energy):
    lines = [f"  cell ({cell['name']}) {{", f"    area : {number(cell['area'])};",
             f"    cell_leakage_power : {number(cell['cell_leakage'] / PICOWATT)};"]
    for when, watts in cell["leakage"]:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(watts / PICOWATT)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in cell["pins"]:
        lines += [f"    pin ({pin['name']}) {{", f"      direction : {pin['direction']};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        for key, farads in pin.get("capacitance", {}).items():
            lines.append(f"      {key} : {number(farads / PICOFARAD)};")
        if "function" in pin:
            lines += [f'      function : "{pin["function"]}";',
                      f"      max_capacitance : {number(pin['max_capacitance'] / PICOFARAD)};"]
        for arc in pin.get("timing", []):
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for kind, edge, figure in TABLES:
                lines += table(kind, delay, arc["tables"][edge][figure], NANOSECOND, "        ")
            lines.append("      }")
        for arc in pin.get("timing", []):
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", energy, arc["tables"][edge]["energy"], PICOJOULE, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(name, corner, thresholds, transitions, loads, cells):
    """The whole library; index values in ns and pF, figures in seconds, farads, joules and watts."""
    lines = header(name, corner, thresholds, transitions, loads)
    delay, energy = templates(transitions, loads)
    for cell in cells:
        lines += cell_text(cell, delay, energy)
    lines.append("}")
    return "\n".join(lines) + "\n"
