import os
import re
import subprocess

import numpy as np


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


class SimulationError(RuntimeError):
    pass


def run(deck_path, log_path=None, timeout_s=3600):
    """Run ngspice in batch on one deck and return its CPU seconds."""
    deck_path = os.path.abspath(deck_path)
    log_path = log_path or os.path.splitext(deck_path)[0] + ".log"
    # Some SKY130 bins stop in the parameter check without hsa compatibility.
    init = os.path.join(os.path.dirname(deck_path), ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as handle:
            handle.write(SPICEINIT)
    before = os.times()
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path],
            cwd=os.path.dirname(deck_path),
            stdout=log,
            stderr=subprocess.STDOUT,
            timeout=timeout_s,
        )
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = open(log_path, errors="replace").read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {deck_path}, see {log_path}")
    for pattern in (r"^Error", r"[Ee]rror on line", r"simulation\(s\) aborted", r"Timestep too small"):
        match = re.search(pattern, text, re.MULTILINE)
        if match:
            line = text[match.start():text.find("\n", match.start())]
            raise SimulationError(f"ngspice reported '{line.strip()}' in {log_path}")
    # A stop condition that is met interrupts the analysis on purpose, and ngspice then prints a
    # doAnalyses message of its own; any other doAnalyses message is a failure.
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("doAnalyses: "):
            before = [earlier for earlier in lines[:index] if earlier.strip()]
            if not (before and "condition met: stop" in before[-1]):
                raise SimulationError(f"ngspice reported '{line.strip()}' in {log_path}")
    return cpu


def read_raw(path):
    """Read an ngspice binary raw file into a dict of arrays. An .ac file gives complex vectors and a real
    frequency."""
    if not os.path.exists(path):
        raise SimulationError(f"no raw file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    flags = fields.get("Flags", "").split()
    if flags not in (["real"], ["complex"]):
        raise SimulationError(f"{path} has flags '{fields.get('Flags')}', neither real nor complex")
    width = 2 if flags == ["complex"] else 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} has a garbled header") from error
    if count != len(names):
        raise SimulationError(f"{path} lists {len(names)} of {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points * width:
        raise SimulationError(f"{path} is cut short: {body.size} of {count * points * width} values")
    body = body[: count * points * width].reshape(points, count, width)
    if width == 1:
        return {name.lower(): body[:, index, 0].copy() for index, name in enumerate(names)}
    vectors = {name.lower(): body[:, index, 0] + 1j * body[:, index, 1] for index, name in enumerate(names)}
    if names[0].lower() != "frequency" or np.any(vectors["frequency"].imag != 0):
        raise SimulationError(f"{path} holds complex data without a real frequency scale")
    vectors["frequency"] = vectors["frequency"].real.copy()
    return vectors
