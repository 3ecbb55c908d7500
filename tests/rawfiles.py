"""ngspice raw files and waveforms written for the tests."""

import numpy as np


def write_raw(path, vectors, binary=True, title="figslope test"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    kinds = ["time" if name == "time" else "voltage" for name in names]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines + ["Binary:"]) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            body = []
            for index, row in enumerate(table):
                body.append(f" {index}\t{row[0]:.15e}")
                body += [f"\t{value:.15e}" for value in row[1:]]
            handle.write(("\n".join(lines + ["Values:"] + body) + "\n").encode())


def pulse_train(time, edges, width, edge, level):
    """Pulses of the given width with linear edges, rising at each time in edges."""
    wave = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        wave = np.maximum(wave, level * (rise - fall))
    return wave
