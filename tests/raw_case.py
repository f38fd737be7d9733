# ============================================================================
# raw_case.py  writes small ngspice raw files for tests
# ============================================================================
import numpy as np


def write_raw(path, vectors):
    """A real, binary ngspice raw file of the vectors, the first one as time."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + body)
