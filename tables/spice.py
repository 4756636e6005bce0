"""Run one ngspice deck in its own folder and read its results."""
import math
import os
import re
import subprocess
import tempfile

import kit

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SpiceError(RuntimeError):
    pass


def mos_line(name, drain, gate, source, body, model, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def run(deck, corner, label, outputs=()):
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        with open(os.path.join(folder, "hdr.spice"), "w") as handle:
            handle.write(kit.header(corner))
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M):
            raise SpiceError(f"{label}: ngspice failed (rc {result.returncode})\n{tail(log)}")
        files = {}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise SpiceError(f"{label}: no output {name}\n{tail(log)}")
            with open(path) as handle:
                files[name] = handle.read()
        return log, files


def tail(log, count=20):
    return "\n".join(log.splitlines()[-count:])


def values(log, label, names):
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    result = {}
    for name in names:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SpiceError(f"{label}: value {name} missing or not finite\n{tail(log)}")
        result[name] = value
    return result


def columns(text, label):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    names = lines[0]
    rows = [[float(cell) for cell in line] for line in lines[1:]]
    if not rows:
        raise SpiceError(f"{label}: empty sweep")
    for row in rows:
        if len(row) != len(names) or not all(math.isfinite(cell) for cell in row):
            raise SpiceError(f"{label}: bad sweep row {row}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}
