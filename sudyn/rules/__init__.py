import functools
import json
import math
from importlib import resources

_TABLE = json.loads(resources.files(__name__).joinpath("table.json").read_text(encoding="utf-8"))

RULES = _TABLE["rules"]
LAYERS = {name: tuple(entry["number"]) for name, entry in _TABLE["layers"].items()}


@functools.cache
def rule(name):
    try:
        value = RULES[name]["value"]
    except KeyError:
        raise KeyError(f"unknown design rule {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"design rule {name} has no numeric value ({value!r})")
    return float(value)


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown layer {name}") from None


def grid():
    return float(_TABLE["grid"]["value"])


# GRID SNAPPING

# Nudge the step count before rounding, because binary floats put some on-grid lengths
# slightly off (2.015 um gives 403.00000000000006 steps) and half steps to either side.
_EPSILON = 1e-6


def _steps(x):
    step = grid() * 1000.0
    return x * 1000.0 / step, step


def snap(x):
    steps, step = _steps(x)
    return round(math.floor(steps + 0.5 + _EPSILON) * step / 1000.0, 3)


def snap_up(x):
    steps, step = _steps(x)
    return round(math.ceil(steps - _EPSILON) * step / 1000.0, 3)
