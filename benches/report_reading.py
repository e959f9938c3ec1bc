"""Reading helpers shared by the report scripts"""
import math
import pathlib
import sys


def fail(message):
    raise SystemExit(f"{pathlib.Path(sys.argv[0]).stem}: {message}")


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not a finite number")
    return value
