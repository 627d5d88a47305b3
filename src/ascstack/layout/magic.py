"""Magic Tcl for a cell, and the batch run that turns it into .mag and GDS."""

import os
import shutil
import subprocess
from pathlib import Path

from ascstack import KIT


class MagicError(RuntimeError):
    pass


def _um(value_nm):
    return f"{value_nm / 1000:.3f}um"


class Layout:
    """Boxes and port labels in integer nanometres, written out as Magic Tcl."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.ports = []
        self.cells = []

    def paint(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {(x0, y0, x1, y1)} in {self.name}")
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def port(self, net, layer, x0, y0, x1, y1):
        self.ports.append((net, layer, x0, y0, x1, y1))

    def place(self, cell, x=0, y=0):
        """An instance of a cell already saved in the same mag folder, its origin at (x, y)."""
        self.cells.append((cell, x, y))

    def tcl(self, mag_path, gds_path):
        # Magic finds placed cells in the folder that it runs in
        lines = [
            "drc off",
            "snap internal",
            f"cd {Path(mag_path).parent}",
            f"load {self.name} -silent",
        ]
        for cell, x, y in self.cells:
            lines.append(f"getcell {cell} child 0 0 parent {_um(x)} {_um(y)}")
        for layer, x0, y0, x1, y1 in self.shapes:
            lines.append(f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}")
            lines.append(f"paint {layer}")
        # labels of one net share one port number
        numbers = {}
        for net, layer, x0, y0, x1, y1 in self.ports:
            numbers.setdefault(net, len(numbers) + 1)
            lines.append(f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}")
            lines.append(f"label {net} c {layer}")
            lines.append(f"port make {numbers[net]}")
        lines += [
            f"save {self.name}",
            f"gds write {gds_path}",
        ]
        body = "\n".join("    " + line for line in lines)
        # Magic goes on after a failed command in batch mode, so every step
        # runs under one catch that ends the run with a non-zero exit.
        return (
            "if {[catch {\n"
            f"{body}\n"
            "} message]} {\n"
            '    puts stderr "ascstack: magic failed: $message"\n'
            "    exit 1\n"
            "}\n"
            "quit -noprompt\n"
        )


def magicrc():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's magicrc is missing: {path}")
    return path


def run(layout, build, magic="magic"):
    """Write build/tcl/NAME.tcl, run Magic in its own folder, return the GDS path."""
    build = Path(build).resolve()
    tcl_dir, mag_dir, gds_dir = build / "tcl", build / "mag", build / "gds"
    run_dir = build / "runs" / "magic" / layout.name
    for folder in (tcl_dir, mag_dir, gds_dir, run_dir):
        folder.mkdir(parents=True, exist_ok=True)

    mag_path = mag_dir / f"{layout.name}.mag"
    gds_path = gds_dir / f"{layout.name}.gds"
    for stale in (mag_path, gds_path):
        stale.unlink(missing_ok=True)

    tcl_path = tcl_dir / f"{layout.name}.tcl"
    tcl_path.write_text(layout.tcl(mag_path, gds_path))

    if shutil.which(magic) is None:
        raise MagicError(f"magic is not on PATH (run folder {run_dir})")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl_path)]
    log_path = run_dir / "magic.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=600)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic timed out after 600 s (run folder {run_dir})") from None
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode} (run folder {run_dir}, log {log_path})")
    for made in (mag_path, gds_path):
        if not made.is_file() or made.stat().st_size == 0:
            raise MagicError(f"magic wrote no {made.name} (run folder {run_dir}, log {log_path})")
    return gds_path
