#!/usr/bin/env python3
# Cell models from hand-written truth tables
#
# Usage: truth_models.py LIBRARY TRUTH_FOLDER MODELS
# Writes one Verilog module per cell of the Liberty LIBRARY to MODELS, with
# each output a sum of the minterms of its hand-written truth table
# TRUTH_FOLDER/SHORT_NAME.txt. Row k of a table sets input i to bit i of k.
# A cell without a table, or a table out of that order, fails with one line.
import re
import sys
from pathlib import Path

prefix = "sky130_fd_sc_hd__"


def fail(message):
    print(f"truth_models: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    pins, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if not pins:
            pins = fields
            continue
        if len(fields) != len(pins) or any(field not in ("0", "1") for field in fields):
            fail(f"{path}:{number}: a row must hold one level, 0 or 1, per pin")
        rows.append([int(field) for field in fields])
    return pins, rows


def model(cell, pins, rows, outputs, path):
    inputs = pins[: len(pins) - len(outputs)]
    if pins[len(inputs):] != outputs:
        fail(f"{path}: the header names the outputs {pins[len(inputs):]}, the library {outputs}")
    if len(rows) != 2 ** len(inputs):
        fail(f"{path}: {len(rows)} rows for {len(inputs)} inputs")

    # Check each row against its vector
    for vector, row in enumerate(rows):
        if row[: len(inputs)] != [(vector >> bit) & 1 for bit in range(len(inputs))]:
            fail(f"{path}: row {vector} is not input vector {vector}")

    # Write each output as a sum of minterms
    lines = [f"module {cell} ({', '.join(pins)});"]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [f"  output {pin};" for pin in outputs]
    for position, output in enumerate(outputs):
        terms = []
        for row in rows:
            if row[len(inputs) + position]:
                terms.append(" & ".join(pin if row[bit] else f"~{pin}" for bit, pin in enumerate(inputs)))
        expression = " | ".join(f"({term})" for term in terms) if terms else "1'b0"
        lines.append(f"  assign {output} = {expression};")
    lines.append("endmodule")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        fail("usage: truth_models.py LIBRARY TRUTH_FOLDER MODELS")
    library, folder, models = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    if not library.is_file():
        fail(f"library {library} not found")

    # Find each cell's output pins in the library
    cells = {}
    cell, pin = None, None
    for line in library.read_text().splitlines():
        if found := re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', line):
            cell = found.group(1)
            cells[cell] = []
        elif found := re.match(r'\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', line):
            pin = found.group(1)
        elif cell and pin and re.match(r"\s*direction\s*:\s*\"?output\"?\s*;", line):
            cells[cell].append(pin)
    if not cells:
        fail(f"library {library} holds no cell")

    # Write one model per cell
    text = [f"// Cell models from the hand-written truth tables in {folder}, written by yosys/truth_models.py"]
    for cell, outputs in cells.items():
        if not cell.startswith(prefix) or not outputs:
            fail(f"library {library}: cell {cell} has no {prefix} name or no output pin")
        path = folder / f"{cell[len(prefix):]}.txt"
        if not path.is_file():
            fail(f"cell {cell} has no hand-written truth table {path}")
        pins, rows = read_table(path)
        text.append(model(cell, pins, rows, outputs, path))
    models.write_text("\n\n".join(text) + "\n")
    print(f"truth_models: wrote {len(cells)} cell models to {models}")


main()
