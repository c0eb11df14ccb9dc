#!/usr/bin/env python3
# Scale library generator

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PLAN_KEYS = ("temperatures", "temp_range_c", "voltages", "voltage_step", "vdd_margin", "form", "checks",
             "refine_limit")


class GenerateError(Exception):
    pass


def say(line):
    print(f"generate: {line}", flush=True)


def expand(text):
    def variable(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise GenerateError(f"{text}: ${name} is not set")
        return os.environ[name]

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", variable, text)


def subckt_block(text, name, source):
    """Lines of one .subckt definition, .subckt line to .ends line"""
    lines = text.splitlines()
    wanted = name.lower()
    starts = [k for k, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == wanted]
    if not starts:
        raise GenerateError(f"{source}: no .subckt {name}")
    if len(starts) > 1:
        raise GenerateError(f"{source}:{starts[1] + 1}: .subckt {name} is defined again "
                            f"(first on line {starts[0] + 1})")
    for k in range(starts[0] + 1, len(lines)):
        keyword = lines[k].split()[:1]
        keyword = keyword[0].lower() if keyword else ""
        if keyword == ".ends":
            return lines[starts[0]:k + 1]
        if keyword in (".subckt", ".end"):
            break
    raise GenerateError(f"{source}:{starts[0] + 1}: .subckt {name} has no .ends")


def rename_block(block, old, new):
    """Rename the definition on its .subckt and .ends lines"""
    head = block[0].split()
    if len(head) < 2 or head[0].lower() != ".subckt" or head[1].lower() != old.lower():
        raise GenerateError(f"the block does not begin with .subckt {old}")
    renamed = [" ".join([head[0], new] + head[2:])] + block[1:-1]
    tail = block[-1].split()
    if not tail or tail[0].lower() != ".ends":
        raise GenerateError(f".subckt {old} does not end with .ends")
    if len(tail) > 1 and tail[1].lower() != old.lower():
        raise GenerateError(f".subckt {old} ends with .ends {tail[1]}")
    renamed.append(".ends" if len(tail) == 1 else f".ends {new}")
    return renamed


def verilog_expression(function, inputs):
    """Liberty function of !, &, |, ^ and parentheses as a Verilog expression"""
    tokens = re.findall(r"\s+|[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|.", function)
    out = []
    depth = 0
    for token in tokens:
        if token.isspace():
            continue
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            if token not in inputs:
                raise GenerateError(f"function '{function}': {token} is no input ({' '.join(inputs)})")
            out.append(token)
        elif token == "!":
            out.append("~")
        elif token in "&|^":
            out.append(f" {token} ")
        elif token == "(":
            depth += 1
            out.append(token)
        elif token == ")":
            depth -= 1
            if depth < 0:
                raise GenerateError(f"function '{function}': ')' without '('")
            out.append(token)
        else:
            raise GenerateError(f"function '{function}': '{token}' is no operator that the generator knows")
    if depth != 0:
        raise GenerateError(f"function '{function}': '(' without ')'")
    if not out:
        raise GenerateError("empty function")
    return "".join(out)


def verilog_module(name, inputs, outputs, banner):
    pins = [output["pin"] for output in outputs] + list(inputs)
    assigns = [f"  assign {output['pin']} = {verilog_expression(output['function'], inputs)};"
               for output in outputs]
    declarations = [f"  output {', '.join(output['pin'] for output in outputs)};",
                    f"  input {', '.join(inputs)};"]
    powered = [f"module {name} ({', '.join(pins + ['VPWR', 'VGND', 'VPB', 'VNB'])});"] + declarations + \
              ["  input VPWR, VGND, VPB, VNB;"] + assigns + ["endmodule"]
    plain = [f"module {name} ({', '.join(pins)});"] + declarations + \
            ["  supply1 VPWR;", "  supply0 VGND;", "  supply1 VPB;", "  supply0 VNB;"] + assigns + ["endmodule"]
    lines = [f"// {banner}", "", "`timescale 1ns / 1ps", "`default_nettype none", "", "`ifdef USE_POWER_PINS", "",
             "`celldefine"] + powered + ["`endcelldefine", "", "`else", "", "`celldefine"] + plain + \
            ["`endcelldefine", "", "`endif", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def lef_area(text, name, source):
    """Area in um2 from the SIZE of a LEF macro"""
    found = re.search(r"^MACRO\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name) + r"\s*$",
                      text, re.M | re.S)
    if not found:
        raise GenerateError(f"{source}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", found.group(1), re.M)
    if not size:
        raise GenerateError(f"{source}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def copy_name(name, copy):
    return f"{name}_s{copy}"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise GenerateError(f"cannot write {value!r} as TOML")


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def parse_override(text):
    key, equals, value = text.partition("=")
    if not equals or not key.strip():
        raise GenerateError(f"--plan {text}: give KEY=VALUE")
    try:
        return key.strip(), tomllib.loads(f"value = {value}")["value"]
    except tomllib.TOMLDecodeError as error:
        raise GenerateError(f"--plan {text}: {error}") from None


def source_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def generate(config_file, bounds_file, out, copies, limits, overrides, section_name="tt", command=""):
    if copies < 1:
        raise GenerateError(f"--copies {copies}: give at least one copy")
    changes = {}
    for text in overrides:
        key, value = parse_override(text)
        if key not in PLAN_KEYS:
            raise GenerateError(f"--plan {text}: {key} is no [plan] key that a sweep may change")
        changes[key] = value
    config = tomllib.loads(Path(config_file).read_text())
    bounds = tomllib.loads(Path(bounds_file).read_text())
    banner = f"Generated by {command or 'tests/scale/generate.py'} at commit {source_commit()}; do not edit"
    cells_dir = Path(out) / "cells"
    cells_dir.mkdir(parents=True, exist_ok=True)

    # Read the kit's netlists and macros once
    kit = config["kit"]
    kit_spice = expand(kit["cells_spice"])
    kit_lef = expand(kit["lef"])
    kit_text = lef_text = None
    if any(cell.get("kit") for cell in config["cell"]):
        say(f"reading kit cells from {kit_spice}")
        kit_text = Path(kit_spice).read_text()
        lef_text = Path(kit_lef).read_text()

    # Take each cell's definition and its class
    class_of = {}
    for entry in bounds.get("class", []):
        for name in entry["cells"]:
            class_of[name] = entry["name"]
    originals = []
    for cell in config["cell"]:
        name = cell["name"]
        if name not in class_of:
            raise GenerateError(f"{bounds_file}: cell {name} belongs to no class")
        if cell.get("kit"):
            block = subckt_block(kit_text, name, kit_spice)
            area = lef_area(lef_text, name, kit_lef)
        else:
            netlist = ROOT / cell["netlist"]
            block = subckt_block(netlist.read_text(), name, netlist)
            area = cell.get("area_um2")
        originals.append((cell, block, area))

    # Write every copy's netlist and Verilog model
    written = []
    for copy in range(1, copies + 1):
        for cell, block, area in originals:
            name = copy_name(cell["name"], copy)
            netlist = cells_dir / f"{name}.spice"
            verilog = cells_dir / f"{name}.v"
            netlist.write_text("\n".join([f"* {banner}", f"* Copy {copy} of {cell['name']}"] +
                                         rename_block(block, cell["name"], name)) + "\n")
            verilog.write_text(verilog_module(name, cell["inputs"], cell["outputs"], banner))
            entry = {"name": name, "netlist": relative(netlist), "verilog": relative(verilog),
                     "inputs": cell["inputs"], "outputs": cell["outputs"]}
            if area is not None:
                entry["area_um2"] = area
            written.append((entry, class_of[cell["name"]]))
        say(f"copy {copy} of {copies}: {len(originals)} cells written")

    # Write the bounds with each copy in its original's class
    lines = [f"# {banner}", ""]
    for key in ("relative_pct", "characterised_c"):
        lines.append(f"{key} = {toml_value(bounds[key])}")
    lines.append("")
    for entry in bounds.get("class", []):
        members = [cell["name"] for cell, name in written if name == entry["name"]]
        lines += ["[[class]]", f"name = {toml_value(entry['name'])}",
                  f"absolute_fw = {toml_value(entry['absolute_fw'])}", f"cells = {toml_value(members)}", ""]
    (Path(out) / "bounds.toml").write_text("\n".join(lines))

    # Write one configuration per limit, with the section and its corners alone
    sections = [section for section in config["section"] if section["name"] == section_name]
    if not sections:
        raise GenerateError(f"{config_file}: no section {section_name}")
    if "surrogate" in sections[0]:
        raise GenerateError(f"{config_file}: section {section_name} takes another section's surrogate")
    corners = [corner for corner in config["corner"] if corner["section"] == section_name]
    plan = dict(config["plan"])
    plan.update(changes)
    for limit in limits:
        plan["part_transistors"] = limit
        lines = [f"# {banner}", f"# {len(written)} cells, {copies} copies of {relative(config_file)}'s {len(originals)}", ""]
        lines += toml_table("[kit]", kit) + toml_table("[simulation]", config["simulation"])
        lines += toml_table("[plan]", plan) + toml_table("[[section]]", sections[0])
        for entry, _ in written:
            lines += toml_table("[[cell]]", entry)
        for corner in corners:
            lines += toml_table("[[corner]]", corner)
        (Path(out) / f"library-{limit}.toml").write_text("\n".join(lines))
    say(f"{len(written)} cells, configurations for limits {' '.join(str(limit) for limit in limits)} in {out}")
    return [cell for cell, _ in written]


def main():
    parser = argparse.ArgumentParser(description="Write N renamed copies of the library's cells with their "
                                                 "configuration, bounds and Verilog models")
    parser.add_argument("--copies", type=int, required=True)
    parser.add_argument("--out", required=True, help="folder under build/")
    parser.add_argument("--limit", type=int, action="append", required=True,
                        help="part_transistors of one configuration (library-LIMIT.toml); repeat for more")
    parser.add_argument("--plan", action="append", default=[], help="KEY=VALUE that replaces a [plan] key")
    parser.add_argument("--config", default=str(ROOT / "config/library.toml"))
    parser.add_argument("--bounds", default=str(ROOT / "spec/leakage.toml"))
    parser.add_argument("--section", default="tt")
    arguments = parser.parse_args()
    command = "tests/scale/generate.py " + " ".join(sys.argv[1:])
    try:
        generate(arguments.config, arguments.bounds, arguments.out, arguments.copies, arguments.limit,
                 arguments.plan, arguments.section, command)
    except (GenerateError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"generate: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
