import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    with open(path, "w") as out:
        out.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            out.write("".join(f" {value: .8e}" for value in row) + " \n")
    return path


@pytest.fixture
def wrdata():
    return write_wrdata
