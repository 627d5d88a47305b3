"""What the post steps of the benches share: their plan files, their run folder and how they end.

Standard library only, because signoff's post step runs with a bare python3.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_json(path, error):
    """The JSON object at path, or error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"plan {path} is missing")
    try:
        plan = json.loads(path.read_text())
    except (UnicodeDecodeError, ValueError) as failure:
        raise error(f"plan {path} is not JSON ({failure})") from None
    if not isinstance(plan, dict):
        raise error(f"plan {path} is not a JSON object")
    return plan


def parser(error, **options):
    """An argparse parser whose refusals raise error, so that they end like every other fault."""

    class Parser(argparse.ArgumentParser):
        def error(self, message):
            raise error(message)

    return Parser(formatter_class=argparse.RawDescriptionHelpFormatter, **options)


def run_folder(given, error):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("no run folder: SIGNOFF_DIR is not set and --dir is not given")
    return folder


def finish(name, error, work):
    """Print the lines of work() and return 0, or print why it failed and return 1. A crash
    is a failure too, never a figure."""
    try:
        lines = work()
    except error as failure:
        print(f"{name}: error: {failure}", file=sys.stderr)
        return 1
    except Exception as failure:
        print(f"{name}: error: crashed ({type(failure).__name__}: {failure})", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
