# =============================================================================
# records.py  bench-like wrdata records for the measurement tests
# =============================================================================

import numpy as np

CLOCK_PERIOD_S = 62.5e-9


def put_result(time, columns, code, result, vdd, bits=10):
    """dout holds the code from result on, and valid is high for one cycle."""
    after = time >= result
    for bit in range(bits):
        columns[f"dout{bit}"][after] = vdd * ((code >> bit) & 1)
    pulse = (time >= result) & (time < result + CLOCK_PERIOD_S)
    columns["valid"][pulse] = vdd


def write_wrdata(path, time, columns, names):
    """Write the columns as ngspice's wrdata does, time beside each."""
    table = np.column_stack(
        [np.column_stack([time, columns[name]]) for name in names])
    np.savetxt(path, table)
