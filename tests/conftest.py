import numpy as np
import pytest


def write_code(path, code, supply=1.2, points=20):
    """A wrdata file of the DAC inputs D5 to D0 and the supply, ending on the code."""
    time = np.arange(points) * 1e-9
    columns = []
    for bit in range(5, -1, -1):
        # each bit starts at the other level, so only the last point may be read
        level = supply * ((code >> bit) & 1)
        columns += [time, np.where(time < time[-1], supply - level, level)]
    columns += [time, np.full(points, supply)]
    np.savetxt(path, np.column_stack(columns))
    return path


@pytest.fixture
def code_file():
    return write_code
