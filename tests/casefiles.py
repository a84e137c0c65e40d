from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"


def write_table(case, filename, columns, digits=8):
    # a table in the layout that ngspice's wrdata gives, under tests/cases/CASE
    folder = CASES / case
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{x: .{digits}e}" for x in row) for row in data]
    path = folder / filename
    path.write_text("\n".join(lines) + "\n")
    return path


def write_text(case, filename, text):
    folder = CASES / case
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / filename
    path.write_text(text)
    return path
