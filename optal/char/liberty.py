import re
from pathlib import Path

from ..logic import evaluate
from .grid import LOADS, SLEWS
from .simulate import ABSTOL

HEADER = "/* written by optal.char from ngspice runs on the netlists that signoff extract writes */"
SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

# A leakage under abstol drawn at VPWR, or a negative one, is written as that floor, because the DC solution
# meets each supply current only to abstol.
LEAKAGE_FLOOR = ABSTOL  # A


class LibertyError(ValueError):
    pass


def numbers(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def table(kind, template, grid, scale, indent):
    pad = " " * indent
    rows = [f'"{numbers([grid[slew, load] for load in range(len(LOADS))], scale)}"' for slew in range(len(SLEWS))]
    separator = ", \\\n" + pad + "    "
    return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{numbers(SLEWS, 1e9)}");',
            f'{pad}  index_2 ("{numbers(LOADS, 1e12)}");',
            f"{pad}  values ({separator.join(rows)});", f"{pad}}}"]


def library_head(corner):
    name = f"op12_{corner.name}"
    lines = [HEADER, f"library ({name}) {{", "  delay_model : table_lookup;", '  time_unit : "1ns";',
             '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({corner.name}) {{",
             f"    process : 1;", f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
             f"  default_operating_conditions : {corner.name};"]
    for supply in SUPPLIES:
        lines.append(f"  voltage_map ({supply}, {corner.vdd if supply in ('VPWR', 'VPB') else 0:g});")
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", f"  default_max_transition : {SLEWS[-1] * 1e9:g};",
              "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;"]
    for kind, name_ in (("lu_table_template", "delay_7x7"), ("power_lut_template", "energy_7x7")):
        variable = "input_net_transition" if kind == "lu_table_template" else "input_transition_time"
        lines += [f"  {kind} ({name_}) {{", f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{numbers(SLEWS, 1e9)}");',
                  f'    index_2 ("{numbers(LOADS, 1e12)}");', "  }"]
    return lines


def heaviest(result, pin):
    """A pin's max_capacitance: the load at which its slowest output slew reaches default_max_transition, or
    the largest table load for a pin that no arc reaches."""
    if not result or not any(output == pin for output, _, _ in result.timing):
        return LOADS[-1]
    return result.heaviest(pin, SLEWS[-1])


def condition(vector):
    return "&".join(pin if level else f"!{pin}" for pin, level in vector) or "1"


def read_condition(text, inputs):
    """{input: level} of a when string such as "A&!B"; a term that is no input, or a garbled one, fails."""
    found = {}
    for term in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not match or match.group(2) not in inputs or match.group(2) in found:
            raise LibertyError(f"when {text!r} is not a product of distinct inputs of {', '.join(inputs)}")
        found[match.group(2)] = 0 if match.group(1) else 1
    return found


def sdf_condition(vector):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in vector)


def state_sense(function, related, state):
    """The timing sense that an output takes from related with the other inputs at state; a state that leaves
    the output unmoved is refused."""
    low, high = (evaluate(function, dict(state) | {related: level}) for level in (0, 1))
    if low == high:
        raise LibertyError(f"{function} does not pass {related} with {condition(sorted(dict(state).items()))}")
    return "positive_unate" if high else "negative_unate"


def state_groups(pin, arc, result, function):
    """One timing and one internal power group of an arc for each side state, with its when and sdf_cond; an arc
    of one state keeps one group with no condition."""
    lines = []
    for state, sense in zip(arc.states, arc.senses):
        vector = sorted(state.items())
        if state_sense(function, arc.related, vector) != f"{sense}_unate":
            raise LibertyError(f"{pin} from {arc.related} with {condition(vector)} is not {sense}_unate")
        if len(arc.states) == 1:
            found = {edge: result.timing.get((pin, arc.related, edge)) for edge in ("rise", "fall")}
            conditions = []
        else:
            found = {edge: result.state_timing(pin, arc.related, edge, vector) for edge in ("rise", "fall")}
            conditions = [f'        when : "{condition(vector)}";', f'        sdf_cond : "{sdf_condition(vector)}";']
        if None in found.values():
            raise LibertyError(f"{result.name}: no tables from {arc.related} to {pin}")
        lines += ["      timing () {", f'        related_pin : "{arc.related}";', *conditions,
                  f"        timing_sense : {sense}_unate;", "        timing_type : combinational;"]
        for edge in ("rise", "fall"):
            lines += table(f"cell_{edge}", "delay_7x7", found[edge].delay, 1e9, 8)
            lines += table(f"{edge}_transition", "delay_7x7", found[edge].slew, 1e9, 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{arc.related}";', *conditions[:1]]
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_power", "energy_7x7", found[edge].energy, 1e12, 8)
        lines.append("      }")
    return lines


def cell_group(name, area, ports, inputs, outputs, functions, result, kind, floor):
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};"]
    if kind == "welltap":
        lines += ["    is_tap_cell : true;", "    dont_touch : true;", "    dont_use : true;"]
    elif kind == "spacer":
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if result and result.leakage:
        leakage = {vector: max(watts, floor) for vector, watts in result.leakage.items()}
        mean = sum(leakage.values()) / len(leakage)
        lines.append(f"    cell_leakage_power : {mean * 1e9:.6g};")
        for vector, watts in leakage.items():
            if vector:
                lines += ["    leakage_power () {", f'      when : "{condition(vector)}";',
                          f"      value : {watts * 1e9:.6g};", "    }"]
    for supply in (port for port in ports if port in SUPPLIES):
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {SUPPLIES[supply]};",
                  f"      voltage_name : {supply};", "    }"]
    for pin in inputs:
        capacitance = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {max(capacitance.values()) * 1e12:.6g};",
                  f"      rise_capacitance : {capacitance['rise'] * 1e12:.6g};",
                  f"      fall_capacitance : {capacitance['fall'] * 1e12:.6g};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]
    for pin in outputs:
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{functions[pin]}";',
                  f"      max_capacitance : {heaviest(result, pin) * 1e12:.6g};", '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";']
        for arc in (arc for arc in (result.arcs if result else []) if arc.pin == pin):
            lines += state_groups(pin, arc, result, functions[pin])
        lines.append("    }")
    lines.append("  }")
    return lines


def write(corner, cells, path):
    """cells: [(name, area, ports, inputs, outputs, functions, result or None, kind)]"""
    lines = library_head(corner)
    for cell in cells:
        lines += cell_group(*cell, LEAKAGE_FLOOR * corner.vdd)
    lines += ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# READING

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse(text):
    """Liberty as nested groups: {"kind", "name", "attributes", "groups"}."""
    try:
        return _parse(text)
    except (ValueError, IndexError) as error:
        if isinstance(error, LibertyError):
            raise
        raise LibertyError(f"Liberty cannot be read: {error}") from None


def _parse(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens, position = TOKEN.findall(text), 0

    def group(kind, name):
        nonlocal position
        found = {"kind": kind, "name": name, "attributes": {}, "groups": []}
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return found
            position += 1
            if position >= len(tokens):
                break
            if tokens[position] == ":":
                value = tokens[position + 1] if position + 1 < len(tokens) else None
                if value is None or position + 2 >= len(tokens) or tokens[position + 2] != ";":
                    raise LibertyError(f"attribute {token} is not ended with ';'")
                found["attributes"][token] = value.strip('"')
                position += 3
            elif tokens[position] == "(":
                close = tokens.index(")", position)
                arguments = [word.strip('"') for word in tokens[position + 1:close] if word != ","]
                position = close + 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    found["groups"].append(group(token, ",".join(arguments)))
                elif position < len(tokens) and tokens[position] == ";":
                    position += 1
                    found["attributes"].setdefault(token, arguments)
                else:
                    raise LibertyError(f"{token} (...) is followed by neither '{{' nor ';'")
            else:
                raise LibertyError(f"unexpected {tokens[position]!r} after {token!r}")
        raise LibertyError(f"group {kind} ({name}) is not closed")

    if len(tokens) < 4 or tokens[1] != "(":
        raise LibertyError("no library group")
    close = tokens.index(")")
    position = close + 2
    if tokens[close + 1] != "{":
        raise LibertyError("no library group")
    library = group(tokens[0], tokens[2].strip('"'))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library


def children(group, kind):
    return [child for child in group["groups"] if child["kind"] == kind]


def table_values(group):
    try:
        slews = [float(value) for value in group["attributes"]["index_1"][0].split(",")]
        loads = [float(value) for value in group["attributes"]["index_2"][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group["attributes"]["values"]]
    except (KeyError, ValueError, IndexError) as error:
        raise LibertyError(f"table {group['kind']} cannot be read: {error}") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"table {group['kind']} is not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def delays(path, slew_index, load_index):
    """{cell: {(input, output): (rise ns, fall ns)}} at one table point of every timing arc."""
    library = parse(Path(path).read_text())
    found = {}
    for cell in children(library, "cell"):
        arcs = found.setdefault(cell["name"], {})
        for pin in children(cell, "pin"):
            for timing in children(pin, "timing"):
                related = timing["attributes"].get("related_pin")
                entries = {}
                for edge in ("rise", "fall"):
                    groups = children(timing, f"cell_{edge}")
                    if len(groups) != 1:
                        raise LibertyError(f"{cell['name']} {pin['name']} from {related}: no single cell_{edge}")
                    slews, loads, rows = table_values(groups[0])
                    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
                        raise LibertyError(f"table point ({slew_index}, {load_index}) is outside the table")
                    entries[edge] = rows[slew_index][load_index]
                before = arcs.get((related, pin["name"]), (entries["rise"], entries["fall"]))
                arcs[related, pin["name"]] = (max(before[0], entries["rise"]), max(before[1], entries["fall"]))
    return found


def senses(path):
    """{cell: {(input, output): timing_sense}}, non_unate where the groups of one arc differ."""
    library = parse(Path(path).read_text())
    found = {}
    for cell in children(library, "cell"):
        arcs = found.setdefault(cell["name"], {})
        for pin in children(cell, "pin"):
            for timing in children(pin, "timing"):
                key = (timing["attributes"].get("related_pin"), pin["name"])
                sense = timing["attributes"].get("timing_sense")
                arcs[key] = sense if arcs.get(key, sense) == sense else "non_unate"
    return found
