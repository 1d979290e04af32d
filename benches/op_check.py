"""Operating-point check for the block testbenches, run by signoff as a bench's post script."""
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lane import operating  # noqa: E402
from lane.spice import SimulationError, read_raw  # noqa: E402


def check_point(values, vdd=None):
    """Faults of one operating point, given node name to voltage.

    The supply is taken from vdd, or else from the point's own v(vdd).
    """
    if vdd is None:
        if "v(vdd)" not in values:
            raise SimulationError("the operating point holds no v(vdd) and no supply was given")
        vdd = values["v(vdd)"]
    nodes = {name: [value] for name, value in values.items() if name.startswith("v(")}
    if not nodes:
        raise SimulationError("the operating point holds no node voltages")
    faults = []
    try:
        operating.check_rails(nodes, vdd, "operating point")
    except operating.OperatingPointError as error:
        faults.append(str(error))
    if "v(vcm)" in values:
        try:
            operating.check_vcm(values["v(vcm)"], vdd, "operating point")
        except operating.OperatingPointError as error:
            faults.append(str(error))
    return faults


def read_point(path):
    waves = read_raw(path)
    if not waves:
        raise SimulationError(f"{path} holds no vectors")
    lengths = {len(wave) for wave in waves.values()}
    if lengths != {1}:
        raise SimulationError(f"{path} is not a single operating point")
    return {name: float(wave[0]) for name, wave in waves.items()}


def main(folder, vdd=None):
    paths = sorted(glob.glob(os.path.join(folder, "op_check*.raw")))
    if not paths:
        print(f"op_check: no op_check*.raw in {folder}", file=sys.stderr)
        return 1
    failed = False
    nodes = 0
    for path in paths:
        point = read_point(path)
        nodes += sum(name.startswith("v(") for name in point)
        for fault in check_point(point, vdd):
            print(f"op_check: {os.path.basename(path)}: {fault}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    print(f"op_nodes_checked = {nodes}")
    return 0


if __name__ == "__main__":
    supply = os.environ.get("SIGNOFF_VDD")
    sys.exit(main(os.environ.get("SIGNOFF_DIR", "."), float(supply) if supply else None))
