import struct


def write_point(path, values):
    """An ngspice binary raw file of one operating point."""
    names = list(values)
    lines = ["Title: op", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(struct.pack(f"<{len(names)}d", *values.values()))
