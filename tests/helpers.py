"""Command-line runs and the files they leave, and ngspice runs of the drive benches, shared by the tests."""

import os
import re
import shutil
import subprocess

import pytest
from click.testing import CliRunner

from ascstack.block import drive as tile
from ascstack.cli import main
from ascstack.sim import runner


def invoke(tmp_path, command, *words, env=None):
    """Run `ascstack COMMAND... WORDS --build tmp_path/build`; returns the result and the build folder."""
    build = tmp_path / "build"
    result = CliRunner().invoke(main, [*command, *words, "--build", str(build)], env=env)
    return result, build


def drive_build(tmp_path_factory, name):
    """A build folder that `ascstack block drive` has rendered, for a module's tests."""
    build = tmp_path_factory.mktemp(name) / "build"
    result = CliRunner().invoke(main, ["block", "drive", "--build", str(build)])
    assert result.exit_code == 0, result.output
    return build


def written(build):
    return sorted(str(path.relative_to(build)) for path in build.rglob("*") if path.is_file()) \
        if build.exists() else []


# Bench decks at a corner of the limits file

# Each level settles on its own, so the bench's levels near compression give
# the same OCP1dB without the ones in between.
NEAR_COMPRESSION = dict(tile.PCOMP, levels_dbm=[level for level in tile.PCOMP["levels_dbm"]
                                                if level < -12 or -3 <= level <= 1])

def bench_values(array, sized):
    return dict(weights=sorted(array.weights), order=sorted(array.weights, reverse=True),
                codes=tile.codes(array, sized.modes), inductors=tile.inductors(sized), zip=zip)


def run_deck(build, deck, corner, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = runner.kit_root("ihp-sg13g2")
    if isinstance(corner, str):
        corner = runner.read_corners()[corner]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / runner.SPICEINIT, folder / ".spiceinit")
    text = runner.compose(deck.read_text(), root, corner, 0, build / "spice" / "bench_parts.spice",
                          build / "spice" / "drive.spice")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "PDK_ROOT": str(root.parent), "PDK": root.name})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"^\s*error\b", result.stdout + result.stderr, re.M | re.I), result.stderr[-2000:]
    return result.stdout
