#!/usr/bin/env python3
"""Writes the specify block of each cell model in verilog/ from the merged Liberty of tt, ss and ff.

Each path delay is the tt table's entry at the middle of its grid, and must lie within the range of
that arc's tables at every corner. Run after make merge: python3 verilog/specify.py
"""
import pathlib
import re
import sys

root = pathlib.Path(__file__).resolve().parents[1]
corners = ["tt", "ss", "ff"]
begin, end = "  // specify: written by verilog/specify.py", "  // end of specify"


def groups(text, start=0):
    """(head, body) of every group at the top level of text, as 'name (args)' and its inside."""
    found, depth, head_start = [], 0, start
    index = start
    while index < len(text):
        char = text[index]
        if char == "{":
            if depth == 0:
                head = text[head_start:index].strip().split(";")[-1].strip()
                body_start = index + 1
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                found.append((head, text[body_start:index]))
                head_start = index + 1
            elif depth < 0:
                raise SystemExit("unbalanced braces")
        elif char == ";" and depth == 0:
            head_start = index + 1
        index += 1
    return found


def numbers(body):
    match = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not match:
        raise SystemExit("a table without values")
    return [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(1))]


def arcs(library):
    """{cell: {(related, pin): {'rise': [tables], 'fall': [tables]}}}"""
    text = library.read_text()
    top = groups(text)
    if len(top) != 1:
        raise SystemExit(f"{library}: not one library group")
    result = {}
    for head, body in groups(top[0][1]):
        cell = re.match(r"cell\s*\(\s*([^)\s]+)\s*\)", head)
        if not cell:
            continue
        cell_arcs = result.setdefault(cell.group(1), {})
        for pin_head, pin_body in groups(body):
            pin = re.match(r"pin\s*\(\s*([^)\s]+)\s*\)", pin_head)
            if not pin:
                continue
            for timing_head, timing_body in groups(pin_body):
                if not timing_head.startswith("timing"):
                    continue
                related = re.search(r'related_pin\s*:\s*"([^"]+)"', timing_body).group(1)
                kind = re.search(r"timing_type\s*:\s*(\w+)", timing_body)
                if kind and not re.match(r"(rising_edge|falling_edge|combinational|combinational_\w+|preset|clear)$", kind.group(1)):
                    continue
                arc = cell_arcs.setdefault((related, pin.group(1)), {"rise": [], "fall": []})
                for table_head, table_body in groups(timing_body):
                    edge = re.match(r"cell_(rise|fall)\b", table_head)
                    if edge:
                        arc[edge.group(1)].append(numbers(table_body))
    return result


libraries = {corner: arcs(root / f"build/lib/asap7_{corner}.lib") for corner in corners}
for model in sorted((root / "verilog").glob("*.v")):
    cell = model.stem
    text = model.read_text()
    lines = [begin + " from build/lib/asap7_{tt,ss,ff}.lib", "  specify"]
    for (related, pin), edges in sorted(libraries["tt"][cell].items()):
        delays = []
        for edge in ("rise", "fall"):
            tables = edges[edge]
            if not tables:
                delays.append(None)
                continue
            middle = tables[0][len(tables[0]) // 2][len(tables[0][0]) // 2]
            for corner in corners:
                values = [value for table in libraries[corner][cell][(related, pin)][edge] for row in table for value in row]
                if not min(values) <= middle <= max(values):
                    raise SystemExit(f"{cell} {related} to {pin} {edge}: {middle} lies outside {corner}'s tables")
            delays.append(round(middle, 1))
        rise, fall = (value if value is not None else other for value, other in zip(delays, reversed(delays)))
        lines.append(f"    ({related} => {pin}) = ({rise}, {fall});")
    lines += ["  endspecify", end]
    block = "\n".join(lines)
    if begin in text:
        text = re.sub(re.escape(begin) + r".*?" + re.escape(end), lambda _: block, text, flags=re.S)
    else:
        text = text.replace("endmodule", block + "\nendmodule")
    if not text.startswith("`timescale"):
        text = "`timescale 1ps/1ps\n" + text
    model.write_text(text)
    print(f"{cell}: {len(libraries['tt'][cell])} paths")
