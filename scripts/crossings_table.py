"""Collects the printout of `make crossings` into one Markdown table: a bench a line, a crossing a column.

Each cell holds the figures that the bench printed at that crossing, or the error it stopped with.
"""
import os
import sys

def cell(path, bench, corner):
    if not os.path.exists(path):
        return "not run"
    for line in open(path).read().splitlines():
        if line.startswith(f"{bench} {corner}:"):
            return line.split(":", 1)[1].strip().replace("|", "/")
    return "no figure line (see the log)"


def main(directory, corners, benches):
    print("| bench | " + " | ".join(corners) + " |")
    print("|---" * (len(corners) + 1) + "|")
    for bench in benches:
        cells = [cell(os.path.join(directory, f"{bench}.{corner}.log"), bench, corner) for corner in corners]
        print(f"| {bench} | " + " | ".join(cells) + " |")
    print_f0_spread(directory, corners, SPREAD_CODE)


# F0 SPREAD
# The spread of f0 at one code over the crossings, largest over smallest as a rise. A crossing without an f0 figure
# stops the line, since a spread over fewer crossings would read smaller than it is.
SPREAD_CODE = 4


def print_f0_spread(directory, corners, code):
    name = f"f0_code{code}_mhz"
    values = {}
    for corner in corners:
        path = os.path.join(directory, f"f0.{corner}.log")
        text = open(path).read() if os.path.exists(path) else ""
        for item in text.replace(",", " ").split():
            if item.startswith(name + "="):
                values[corner] = float(item.split("=", 1)[1])
    missing = [corner for corner in corners if corner not in values]
    if missing:
        print(f"\nf0 spread at code {code}: no figure at {', '.join(missing)}")
        return
    low, high = min(values.values()), max(values.values())
    print(f"\nf0 at code {code} over the crossings: {low:.4g} to {high:.4g} MHz, spread {100 * (high / low - 1):.1f} %")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2].split(","), sys.argv[3:])
