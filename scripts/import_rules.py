#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import yaml

KIT = "ihp-sg13g2"
TECH_FOLDER = pathlib.Path("libs.tech/klayout/tech")
RULE_VALUES = "drc/rule_decks/sg13g2_tech_default.json"
MAIN_DECK_FOLDERS = ("drc/rule_decks/feol", "drc/rule_decks/beol")
EXTRA_DECK = "drc/rule_decks/sg13g2_maximal.drc"
LAYER_PROPERTIES = "sg13g2.lyp"
STREAM_MAP = "sg13g2.map"
REPO = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_OUT = REPO / "rules" / "sg13g2_hv.yaml"

# The JSON keeps stale values for these keys. No deck reads the keys, and the
# extra deck checks the value given second, which is also the value in the kit's
# layout rules (libs.doc/doc/SG13G2_os_layout_rules.pdf, whose change log lists
# "change AFil.b to 0.42" and "change MFil.b to 0.42"). The entry only applies
# while both values are exactly as listed and no deck reads the key.
STALE_JSON_VALUES = {
    "AFil_b": (1.0, 0.42),
    "GFil_j": (20.0, 0.18),
    "MFil_a1": (2.0, 1.0),
    "MFil_b": (0.6, 0.42),
    "Seal_f": (3.0, 1.0),
}


class RuleImportError(Exception):
    pass


# FILE ACCESS

def read_text(tech, relative):
    path = tech / relative
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleImportError(f"{path}: deck file missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleImportError(f"{path}: cannot read ({error})") from None


def deck_files(tech, folder):
    directory = tech / folder
    files = sorted(directory.glob("*.drc"))
    if not files:
        raise RuleImportError(f"{directory}: deck folder missing or holds no .drc file")
    return files


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_rule_values(tech):
    text = read_text(tech, RULE_VALUES)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleImportError(f"{tech / RULE_VALUES}: garbled JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleImportError(f"{tech / RULE_VALUES}: no 'drc_rules' table")
    return data["drc_rules"]


def keys_read_by_decks(tech):
    found = set()
    for path in sorted((tech / "drc").rglob("*.drc")):
        found.update(re.findall(r"drc_rules\[['\"](\w+)['\"]\]", path.read_text(encoding="utf-8")))
    return found


# NAMES AND UNITS

def squash(name):
    return re.sub(r"[^0-9a-z]", "", name.lower())


def unit_of(description, value_text):
    # GFil.i gives a square, "400 um x 400 um", under an area heading.
    if re.search(re.escape(value_text) + r"\s*um\s*x\s*" + re.escape(value_text) + r"\s*um", description):
        return "um"
    if "µm²" in description or "um²" in description:
        return "um2"
    if "number of" in description:
        return "count"
    return "um"


def ruby_text(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def strip_heading(description, name):
    pattern = r"^\s*\d+(?:\.\d+)*\.?\s*" + re.escape(name) + r"\s*:?\s*"
    return re.sub(pattern, "", description, count=1, flags=re.IGNORECASE).strip()


# MAIN DECKS (FEOL, BEOL)

STRING = r"""(?:'([^'\\]*)'|"([^"\\]*)")"""
OUTPUT_CALL = re.compile(r"\.output\(\s*" + STRING + r"\s*,\s*" + STRING + r"\s*\)")
INTERPOLATION = re.compile(r"#\{(\w+)\}")


def last_match(pattern, text, end):
    found = None
    for match in re.finditer(pattern, text[:end], re.DOTALL | re.MULTILINE):
        found = match
    return found


def list_items(source):
    source = source.strip()
    if source.startswith("%w["):
        return source[3:-1].split()
    body = source[1:-1]
    items, depth, current = [], 0, ""
    for character in body:
        if character == "[":
            depth += 1
        elif character == "]":
            depth -= 1
        if character == "," and depth == 0:
            items.append(current.strip())
            current = ""
        else:
            current += character
    if current.strip():
        items.append(current.strip())
    return [list_items(item) if item.startswith("[") else item.strip("'\"") for item in items]


def list_literal(text, name, end):
    match = last_match(r"\b" + name + r"\s*=\s*(%w\[[^\]]*\]|\[(?:[^\[\]]|\[[^\[\]]*\])*\])", text, end)
    if not match:
        return None
    return list_items(match.group(1))


def loop_values(text, variable, end):
    """Values a loop variable takes at position end, or None when the loop is not understood."""
    counter = last_match(r"\b" + variable + r"\s*=\s*(?:(\w+)\s*\+\s*index|index\s*\+\s*(\w+))\b", text, end)
    if counter:
        start_name = counter.group(1) or counter.group(2)
        start = last_match(r"\b" + start_name + r"\s*=\s*(\d+)\s*$", text, counter.start())
        header = last_match(r"(\w+)(?:\.zip\(\w+\))?\.each_with_index\s+do", text, counter.start())
        items = header and list_literal(text, header.group(1), header.start())
        if not (start and items):
            return None
        return [str(int(start.group(1)) + index) for index in range(len(items))]

    block = last_match(r"(\w+)(?:\.zip\((\w+)\))?\.each\s+do\s*\|([^|]*)\|", text, end)
    if not block:
        return None
    parameters = [parameter.strip() for parameter in block.group(3).split(",")]
    if variable not in parameters:
        return None
    position = parameters.index(variable)
    if block.group(2):
        items = list_literal(text, (block.group(1), block.group(2))[position], block.start())
        return items if items and all(isinstance(item, str) for item in items) else None
    rows = list_literal(text, block.group(1), block.start())
    if not rows or not all(isinstance(row, list) and len(row) > position for row in rows):
        return None
    return [row[position] for row in rows]


ASSIGNMENT = r"\b{}\s*=\s*drc_rules\['(\w+)'\]\.to_([fi])(?:\s*([*/])\s*(\d+(?:\.\d+)?))?\s*$"
REGROWN = re.compile(r"\.sized\(\s*-\s*1\s*\*\s*(\w+)\.um\s*\)\.sized\(\s*\1\.um\s*\)")
RUN_LIMIT = re.compile(r"projection_limits\(\s*(\w+)\.um\s*(?:\+\s*(\d+(?:\.\d+)?)\.um\s*)?,\s*nil\s*\)")
WIDE_TEXT = "at least one line is wider than"


def json_number(tech, path, line, name, key, rule_values):
    if key not in rule_values:
        raise RuleImportError(f"{path}:{line}: rule {name} reads key {key}, absent from {RULE_VALUES}")
    raw = rule_values[key]
    if not is_number(raw):
        raise RuleImportError(f"{tech / RULE_VALUES}: key {key} (rule {name}) is not a number: {raw!r}")
    return raw


def spacing_conditions(tech, path, text, block_start, start, line, name, template, rule_values):
    """Width and parallel-run conditions of a wide-metal spacing rule, or [] for any other rule."""
    block = text[block_start:start]
    regrown = REGROWN.search(block)
    if not regrown and WIDE_TEXT not in template:
        return []
    if not regrown:
        raise RuleImportError(f"{path}:{line}: rule {name} has a width condition, but no shrink and regrow understood")
    limit = RUN_LIMIT.search(block)
    if not limit:
        raise RuleImportError(f"{path}:{line}: rule {name} shrinks and regrows, but no parallel-run limit understood")

    # keys bound inside the rule's own block
    width_bound = last_match(ASSIGNMENT.format(regrown.group(1)), text, start)
    if not width_bound or width_bound.start() < block_start or width_bound.group(3, 4) != ("/", "2"):
        raise RuleImportError(
            f"{path}:{line}: rule {name} sizes by {regrown.group(1)}, which is not a JSON key divided by 2")
    run_bound = last_match(ASSIGNMENT.format(limit.group(1)), text, start)
    if not run_bound or run_bound.start() < block_start or run_bound.group(3) is not None:
        raise RuleImportError(f"{path}:{line}: rule {name} limits the run by {limit.group(1)}, which is not a JSON key")

    width_key, run_key = width_bound.group(1), run_bound.group(1)
    width = float(json_number(tech, path, line, name, width_key, rule_values))
    run = float(json_number(tech, path, line, name, run_key, rule_values))
    offset = float(limit.group(2) or 0.0)
    least = round(run + offset, 6)
    width_text = ("{rule} applies where at least one line is wider than " + ruby_text(width) + " µm. "
                  "The deck keeps only the parts wider than that by shrinking the metal by half of it ("
                  + ruby_text(width / 2) + " µm) and growing it back, and its message prints the half.")
    run_text = ("{rule} applies where the parallel run is more than " + ruby_text(run) + " µm. "
                "The deck checks the space only between edges whose projection onto each other is at least "
                + ruby_text(least) + " µm.")
    return [(".width", width_key, width, width_text), (".run", run_key, run, run_text)]


def parse_main_deck(tech, path, rule_values):
    text = path.read_text(encoding="utf-8")
    source = path.relative_to(tech).as_posix()
    rules = []

    starts = [match.start() for match in re.finditer(r"\.output\(", text)]
    calls = {match.start(): match for match in OUTPUT_CALL.finditer(text)}
    block_start = 0
    for start in starts:
        call = calls.get(start)
        line = text.count("\n", 0, start) + 1
        if call is None:
            raise RuleImportError(f"{path}:{line}: .output call not understood")
        name = call.group(1) or call.group(2)
        template = call.group(3) or call.group(4)

        # rule parameters from the JSON
        numbers, loops, unresolved = {}, {}, []
        for variable in dict.fromkeys(INTERPOLATION.findall(name + " " + template)):
            bound = last_match(ASSIGNMENT.format(variable), text, start)
            if bound:
                key, conversion, operator, operand = bound.groups()
                raw = json_number(tech, path, line, name, key, rule_values)
                value = int(raw) if conversion == "i" else float(raw)
                if operator == "/":
                    value = value / float(operand)
                elif operator == "*":
                    value = value * float(operand)
                numbers[variable] = (key, value, operator is None)
            else:
                unresolved.append(variable)

        value_variables = [variable for variable in numbers if variable.endswith("_value") and numbers[variable][2]]
        block_start, previous_start = call.end(), block_start
        if not numbers:
            continue
        if len(value_variables) != 1:
            raise RuleImportError(f"{path}:{line}: rule {name} has no single rule value among {sorted(numbers)}")
        key, value, _ = numbers[value_variables[0]]

        for variable in unresolved:
            values = loop_values(text, variable, start)
            if values is not None:
                loops[variable] = values
        if INTERPOLATION.search(name) and set(INTERPOLATION.findall(name)) - set(loops):
            raise RuleImportError(f"{path}:{line}: rule name {name} uses a loop that is not understood")
        if len(loops) > 1:
            raise RuleImportError(f"{path}:{line}: rule {name} sits in nested loops")

        # the key must name the same rule, with the loop part as "n" or dropped
        bare = INTERPOLATION.sub("", name)
        candidates = {squash(bare), squash(INTERPOLATION.sub("n", name))}
        if squash(key) not in candidates:
            raise RuleImportError(f"{path}:{line}: rule {name} reads key {key}, which names another rule")

        # Run-time quantities (MIM.gR reports the area in use) have no value
        # here, so the clause that prints them is dropped from the description.
        runtime = [variable for variable in unresolved if variable not in loops]
        clauses = [clause for clause in template.split(", ")
                   if not any(f"#{{{variable}}}" in clause for variable in runtime)]
        template = " ".join(", ".join(clauses).split())
        description = strip_heading(template, name)
        for variable, (_, number, _) in numbers.items():
            description = description.replace(f"#{{{variable}}}", ruby_text(number))

        unit = unit_of(description, ruby_text(value))
        conditions = spacing_conditions(tech, path, text, previous_start, start, line, name, template, rule_values)
        expansions = [{}]
        if loops:
            variable, values = next(iter(loops.items()))
            expansions = [{variable: item} for item in values]
        for expansion in expansions:
            rule_name, rule_description = name, description
            for variable, item in expansion.items():
                rule_name = rule_name.replace(f"#{{{variable}}}", item)
                rule_description = rule_description.replace(f"#{{{variable}}}", item)
            rules.append({"name": rule_name, "key": key, "value": value, "unit": unit,
                          "description": rule_description, "source": source, "line": line})
            for suffix, condition_key, condition_value, condition_text in conditions:
                rules.append({"name": rule_name + suffix, "key": condition_key, "value": condition_value,
                              "unit": "um", "description": condition_text.format(rule=rule_name),
                              "source": source, "line": line})
    return rules


# EXTRA DECK (MAXIMAL)

EXTRA_OUTPUT = re.compile(r'\.output\("([^"\\]+)", "([^"\\]*)"\)')
NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?")


def parse_extra_deck(tech):
    path = tech / EXTRA_DECK
    text = read_text(tech, EXTRA_DECK)
    rules = []
    for number, line_text in enumerate(text.splitlines(), start=1):
        if ".output(" not in line_text:
            continue
        match = EXTRA_OUTPUT.search(line_text)
        if not match:
            raise RuleImportError(f"{path}:{number}: .output line not understood: {line_text.strip()}")
        name, description = match.groups()
        description = " ".join(description.split())
        if "=" not in description:
            continue
        text_value = description.rsplit("=", 1)[1].strip()
        if not NUMBER.fullmatch(text_value):
            raise RuleImportError(f"{path}:{number}: rule {name} value {text_value!r} is not a number")
        rules.append({"name": name, "value": float(text_value), "unit": unit_of(description, text_value),
                      "description": description, "source": EXTRA_DECK, "line": number})
    return rules


def json_key_for(name, rule_values, layer_names):
    """JSON key holding the same rule as an extra-deck name, or None."""
    by_squash = {squash(key): key for key in rule_values}
    candidates = [name]
    generic = re.sub(r"^(M|V)[2-9](?=\.)", r"\1n", name)
    generic = re.sub(r"^M\dFil(?=\.)", "MFil", generic)
    candidates.append(generic)

    # a layer qualifier (Seal.f.Activ, Slt.a.M1) names the same rule checked on one layer
    parts = re.match(r"^(\w+\.[A-Za-z0-9]+)[._](\w+)$", name)
    if parts and (parts.group(2).lower() in layer_names or re.fullmatch(r"T?M\d|Via\d", parts.group(2))):
        candidates.append(parts.group(1))

    for candidate in candidates:
        key = by_squash.get(squash(candidate))
        if key is not None:
            return key
    return None


# LAYERS

def parse_layers(tech):
    path = tech / LAYER_PROPERTIES
    text = read_text(tech, LAYER_PROPERTIES)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise RuleImportError(f"{path}: garbled XML ({error})") from None

    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None and source is None:
            continue
        label = re.fullmatch(r"(\w+)\.(\w+)", name or "")
        numbers = re.fullmatch(r"(\d+)/(\d+)", source or "")
        if not (label and numbers):
            raise RuleImportError(f"{path}: layer entry {name!r} with source {source!r} not understood")
        layer, purpose = label.groups()
        pair = [int(numbers.group(1)), int(numbers.group(2))]
        if layers.setdefault(layer, {}).setdefault(purpose, pair) != pair:
            raise RuleImportError(f"{path}: layer {name} given twice with different numbers")
    if not layers:
        raise RuleImportError(f"{path}: no layers found")

    # every layer row of the stream map must agree with the layer properties
    map_path = tech / STREAM_MAP
    for number, line in enumerate(read_text(tech, STREAM_MAP).splitlines(), start=1):
        fields = line.split()
        if not fields or line.lstrip().startswith("#"):
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise RuleImportError(f"{map_path}:{number}: line not understood: {line.strip()}")
        layer = fields[1].split("/")[0] if fields[0] == "NAME" else fields[0]
        if layer not in layers:
            continue
        pair = [int(fields[2]), int(fields[3])]
        if pair not in layers[layer].values():
            raise RuleImportError(f"{map_path}:{number}: {layer} {pair[0]}/{pair[1]} is absent from {path}")
    return layers


# TABLE

def build_table(pdk_root, kit=KIT):
    if kit != KIT:
        raise RuleImportError(f"kit {kit!r} is not supported, only {KIT}")
    if pdk_root is None:
        raise RuleImportError("no PDK root: give --pdk-root or set PDK_ROOT")
    tech = pathlib.Path(pdk_root) / kit / TECH_FOLDER
    if not tech.is_dir():
        raise RuleImportError(f"{tech}: kit tech folder missing")

    rule_values = load_rule_values(tech)
    main_files = [path for folder in MAIN_DECK_FOLDERS for path in deck_files(tech, folder)]
    extra = parse_extra_deck(tech)
    layers = parse_layers(tech)
    read_keys = keys_read_by_decks(tech)
    layer_names = {name.lower() for name in layers}

    rules = {}
    for path in main_files:
        for rule in parse_main_deck(tech, path, rule_values):
            if rule["name"] in rules and rules[rule["name"]]["value"] != rule["value"]:
                other = rules[rule["name"]]
                raise RuleImportError(
                    f"rule {rule['name']}: {rule['value']} in {rule['source']} but {other['value']} in {other['source']}")
            rules.setdefault(rule["name"], rule)

    seen_extra = {}
    for rule in extra:
        name = rule["name"]
        if name in seen_extra and seen_extra[name]["value"] != rule["value"]:
            raise RuleImportError(
                f"{tech / EXTRA_DECK}:{rule['line']}: rule {name} is {rule['value']} here "
                f"but {seen_extra[name]['value']} at line {seen_extra[name]['line']}")
        seen_extra.setdefault(name, rule)

        if name in rules:
            main = rules[name]
            if main["value"] != rule["value"]:
                raise RuleImportError(
                    f"rule {name}: {main['key']} = {main['value']} in {RULE_VALUES} ({main['source']}) "
                    f"but {rule['value']} in {EXTRA_DECK} line {rule['line']}")
            continue

        key = json_key_for(name, rule_values, layer_names)
        if key is not None and key in rule_values:
            json_value = rule_values[key]
            if not is_number(json_value):
                raise RuleImportError(f"{tech / RULE_VALUES}: key {key} (rule {name}) is not a number: {json_value!r}")
            if float(json_value) != rule["value"]:
                stale = STALE_JSON_VALUES.get(key)
                if stale != (float(json_value), rule["value"]) or key in read_keys:
                    raise RuleImportError(
                        f"rule {name}: {key} = {json_value} in {RULE_VALUES} "
                        f"but {rule['value']} in {EXTRA_DECK} line {rule['line']}")
        rules[name] = dict(rule, key=key)

    return {"kit": kit, "rules": rules, "layers": layers}


# OUTPUT

def natural_key(name):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part.lower()) for part in re.split(r"(\d+)", name)]


def scalar(text):
    return text if re.fullmatch(r"[A-Za-z][A-Za-z0-9_.]*", text) else json.dumps(text, ensure_ascii=False)


def render(table):
    sources = ", ".join([RULE_VALUES] + [f"{folder}/*.drc" for folder in MAIN_DECK_FOLDERS]
                        + [EXTRA_DECK, LAYER_PROPERTIES, STREAM_MAP])
    lines = [f"# Generated by scripts/import_rules.py from the {table['kit']} DRC deck ({sources}). Do not edit.",
             f"kit: {table['kit']}", "rules:"]
    for name in sorted(table["rules"], key=natural_key):
        rule = table["rules"][name]
        value = rule["value"]
        value_text = str(value) if isinstance(value, int) else repr(float(value))
        lines.append(f"  {scalar(name)}: {{value: {value_text}, unit: {rule['unit']}, "
                     f"description: {json.dumps(rule['description'], ensure_ascii=False)}, "
                     f"source: {json.dumps(rule['source'])}}}")
    lines.append("layers:")
    for layer in sorted(table["layers"], key=natural_key):
        purposes = ", ".join(f"{scalar(purpose)}: [{pair[0]}, {pair[1]}]"
                             for purpose, pair in table["layers"][layer].items())
        lines.append(f"  {scalar(layer)}: {{{purposes}}}")
    return "\n".join(lines) + "\n"


def check_round_trip(text, table):
    data = yaml.safe_load(text)
    for name, rule in table["rules"].items():
        entry = data["rules"].get(name)
        if entry is None or entry["value"] != rule["value"] or entry["description"] != rule["description"]:
            raise RuleImportError(f"rule {name} does not survive YAML rendering")
    if data["layers"] != table["layers"] or len(data["rules"]) != len(table["rules"]):
        raise RuleImportError("layer table does not survive YAML rendering")


def write_atomic(path, text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Import the kit DRC rule values and GDS layers.")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    arguments = parser.parse_args(argv)
    try:
        table = build_table(arguments.pdk_root, arguments.kit)
        text = render(table)
        check_round_trip(text, table)
        write_atomic(arguments.out, text)
    except RuleImportError as error:
        print(f"import_rules: error: {error}", file=sys.stderr)
        return 1
    print(f"import_rules: {len(table['rules'])} rules, {len(table['layers'])} layers -> {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
