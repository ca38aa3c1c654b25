"""Parameter file of the real-number model."""

import math

MIXER_FREQUENCIES = [4e9, 5.6e9, 8e9]
TRANSFORMER_FREQUENCIES = [4e9 + 0.25e9 * step for step in range(17)]
TRANSFER_CODES = [8, 16, 32, 63]
WAKE_CODES = [63, 16, 8, 2, 1]

# name, number of values (None for a word), and the values it must hold where fixed
FIELDS = [
    ("corner", None, None),
    ("vdd", 1, None),
    ("full_scale_i", 1, None),
    ("full_scale_q", 1, None),
    ("unit_i", 1, None),
    ("unit_q", 1, None),
    ("transfer_codes", 4, TRANSFER_CODES),
    ("transfer_i", 4, None),
    ("transfer_q", 4, None),
    ("filter_pole_i", 1, None),
    ("filter_pole_q", 1, None),
    ("mixer_frequencies", 3, MIXER_FREQUENCIES),
    ("switching_pole_i", 3, None),
    ("switching_pole_q", 3, None),
    ("wake_codes", 5, WAKE_CODES),
    ("wake_delay", 5, None),
    ("wake_tau", 5, None),
    ("mixer_gain_i", 3, None),
    ("mixer_gain_q", 3, None),
    ("mixer_phase_i_deg", 3, None),
    ("mixer_phase_q_deg", 3, None),
    ("transformer_frequencies", 17, TRANSFORMER_FREQUENCIES),
    ("transformer_gain", 17, None),
    ("transformer_phase_deg", 17, None),
    ("leakage", 3, None),
    ("leakage_phase_deg", 3, None),
]


class ParameterError(Exception):
    pass


def parse(text, source="parameters"):
    """Read a parameter file's text into a dict of a word or lists of floats."""
    shapes = {name: (count, fixed) for name, count, fixed in FIELDS}
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if " = " not in line:
            raise ParameterError(f"{source}:{number}: not a 'name = value' line")
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name not in shapes:
            raise ParameterError(f"{source}:{number}: unknown name {name}")
        if name in values:
            raise ParameterError(f"{source}:{number}: {name} given twice")
        count, fixed = shapes[name]
        fields = value.split()
        if count is None:
            if len(fields) != 1:
                raise ParameterError(f"{source}:{number}: {name} must be one word")
            values[name] = fields[0]
            continue
        if len(fields) != count:
            raise ParameterError(f"{source}:{number}: {name} needs {count} values, has {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{source}:{number}: {name} holds a value that is not a number")
        if not all(math.isfinite(entry) for entry in numbers):
            raise ParameterError(f"{source}:{number}: {name} holds a value that is not finite")
        if fixed is not None and any(abs(a - b) > 1e-6 * abs(b) for a, b in zip(numbers, fixed)):
            raise ParameterError(f"{source}:{number}: {name} must be {' '.join(f'{entry:g}' for entry in fixed)}")
        values[name] = numbers
    missing = [name for name, _, _ in FIELDS if name not in values]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    return values


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}")
    return parse(text, str(path))


def format_parameters(values, header=None):
    """Text of a parameter file, in the order of FIELDS."""
    lines = [f"# {line}" for line in (header or [])]
    for name, count, _ in FIELDS:
        if name not in values:
            raise ParameterError(f"missing {name}")
        value = values[name]
        if count is None:
            lines.append(f"{name} = {value}")
        else:
            entries = value if isinstance(value, (list, tuple)) else [value]
            if len(entries) != count:
                raise ParameterError(f"{name} needs {count} values, has {len(entries)}")
            lines.append(f"{name} = " + " ".join(f"{float(entry):.6g}" for entry in entries))
    text = "\n".join(lines) + "\n"
    parse(text)
    return text


def write(path, values, header=None):
    text = format_parameters(values, header)
    with open(path, "w") as handle:
        handle.write(text)
