"""Writes small ngspice raw files for the measurement tests."""

import numpy as np


def write(path, vectors, binary=True, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], float) for name in names])
    if binary:
        body = table.astype("<f8").tobytes()
        data = ("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut]
    else:
        rows = [f"{row}\t" + "\n\t".join(f"{value:.15e}" for value in table[row]) for row in range(points)]
        data = ("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n").encode()
    with open(path, "wb") as stream:
        stream.write(data)
