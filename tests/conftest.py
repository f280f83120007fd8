import struct
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_raw(path, vectors, points=None):
    """An ngspice binary raw file of real vectors, as ngspice writes it."""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else table.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture
def cases():
    return CASES
