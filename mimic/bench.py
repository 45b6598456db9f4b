"""Bench settings shared by the decks' post scripts and the command benches"""

import os
import sys

UNIT_CURRENT = 25e-6
PERIOD = 6.25e-9
FIRST_EDGE = 3e-9
WINDOW = (0.30, 0.40, 0.50)


class BenchError(RuntimeError):
    """A bench that could not produce its figure."""


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError(f"environment variable {name} is not set (run under signoff)")
    return value


def range_100u():
    text = env("SIGNOFF_RANGE_100U")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RANGE_100U is '{text}', not a number") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_RANGE_100U is '{text}', not 0 or 1")
    return int(value)


def range_current():
    return UNIT_CURRENT * (4 if range_100u() else 1)


def run_dir():
    return env("SIGNOFF_DIR")


def figure(name, value, digits=4):
    """Print one judged figure as 'name = number'."""
    print(f"{name} = {value:.{digits}g}", flush=True)


def progress(text):
    print(f"# {text}", flush=True)


def fail(text):
    print(f"bench failed: {text}", file=sys.stderr, flush=True)
    sys.exit(1)
