"""The behavioural model's parameter files, one `name value` pair a line in SI units."""

import math
from pathlib import Path

NAMES = ("gain_transient_v", "gain_dc_v", "level_v", "f_hp_hz", "f0_hz", "f0_exponent", "q",
         "q_exponent", "offset_a_v", "offset_b_v", "dac_low_v", "dac_high_v",
         "comparator_offset_v")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            value = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        if fields[0] not in NAMES or fields[0] in parameters or not math.isfinite(value):
            raise ValueError(f"{path} line {number} cannot be read: {line!r}")
        parameters[fields[0]] = value
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return parameters


def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"parameters not fitted: {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {parameters[name]:.9g}\n" for name in NAMES))
