#!/usr/bin/env python3
# pharam array rail resistance

import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import pharam_bitcell as bitcell  # noqa: E402
import pharam_column as column  # noqa: E402
import pharam_header as header  # noqa: E402

# Sheet resistance (ohm/sq, typical and maximum) and temperature coefficient (1/K), from the
# SG13G2 Process Specification, sections 2.13 and 2.14
METAL1 = (0.110, 0.135, 3400e-6)
METAL2 = METAL3 = (0.088, 0.103, 3500e-6)
VIA1, CONTACT = 9.0, 17.0

# Geometry in um, read from the layout scripts
PITCH = bitcell.WIDTH
ROW = bitcell.HEIGHT
RAIL = bitcell.RAIL_WIDTH
TRACK = bitcell.TRACK_WIDTH
COLUMNS = 16
RAILS = column.ROWS_OF_CELLS // 2
STACK_BOTTOM = header.HEADER_Y / 1000
STACK_TOP = header.HEADER_TOP / 1000
FARTHEST_RAIL = (2 * RAILS - 1) * ROW
VDDAV_WIDTH = (header.VDDAV_STRAP[1] - header.VDDAV_STRAP[0]) / 1000
VDDA_WIDTH = (header.VDDA_STRAP[1] - header.VDDA_STRAP[0]) / 1000
SPINE_WIDTH = (header.LANDING[1] - header.LANDING[0]) / 1000
LANDING_RUN = header.LANDING[0] / 1000
FINGERS = header.FINGERS

# Peak VDDA current of 16 flipping cells (mA), read from the header bench's runs
CONDITIONS = [
    ("tt", 1.32, 27, 0.684),
    ("ff", 1.32, 27, 0.868),
    ("tt", 1.32, 125, 0.618),
    ("ff", 1.32, 125, 0.790),
]


def ohms(metal, length, width, temp, worst):
    typical, most, tc = metal
    return (most if worst else typical) * length / width * (1 + tc * (temp - 27))


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def rail_mesh(temp, worst):
    """Worst drop (ohm times the row current) over the eight VDDA rails, which the bitcells'
    Metal2 VDDA tracks join through one Via1 a rail in every column."""
    rail = ohms(METAL1, PITCH, RAIL, temp, worst)
    track = ohms(METAL2, 2 * ROW, TRACK, temp, worst)
    count = 2 * RAILS * COLUMNS
    g = np.zeros((count, count))

    def join(a, b, resistance):
        g[a, a] += 1 / resistance
        g[b, b] += 1 / resistance
        g[a, b] -= 1 / resistance
        g[b, a] -= 1 / resistance

    # Build the mesh, each rail fed at its right end
    for r in range(RAILS):
        for c in range(COLUMNS):
            m1, m2 = r * COLUMNS + c, (RAILS + r) * COLUMNS + c
            join(m1, m2, VIA1)
            if c + 1 < COLUMNS:
                join(m1, m1 + 1, rail)
            if r + 1 < RAILS:
                join(m2, m2 + COLUMNS, track)
        end = r * COLUMNS + COLUMNS - 1
        g[end, end] += 1 / rail

    # Load each rail's row in turn, 1/16 of the current in every column
    drops = []
    for loaded in range(RAILS):
        current = np.zeros(count)
        current[loaded * COLUMNS:(loaded + 1) * COLUMNS] = -1 / COLUMNS
        drops.append(-np.linalg.solve(g, current).min())
    return max(drops)


def strip(temp, worst):
    """The header strip in series with the array: VDDAV straps, VDDA straps from a pin at the
    middle of the finger stack, the rails' run onto the landing spine, contacts and vias."""
    stack = STACK_TOP - STACK_BOTTOM
    beyond = FARTHEST_RAIL - STACK_TOP
    vddav = parallel(ohms(METAL2, beyond, VDDAV_WIDTH, temp, worst),
                     ohms(METAL3, beyond, VDDAV_WIDTH, temp, worst),
                     ohms(METAL1, beyond, SPINE_WIDTH, temp, worst))
    vddav += parallel(ohms(METAL2, stack, VDDAV_WIDTH, temp, worst),
                      ohms(METAL3, stack, VDDAV_WIDTH, temp, worst)) / 2
    vdda = parallel(ohms(METAL2, stack / 2, VDDA_WIDTH, temp, worst),
                    ohms(METAL3, stack / 2, VDDA_WIDTH, temp, worst)) / 4
    landing = ohms(METAL1, LANDING_RUN, RAIL, temp, worst)
    fingers = (CONTACT / (6 * (FINGERS // 2)) + CONTACT / (6 * (FINGERS // 2 + 1))
               + VIA1 / FINGERS + VIA1 / (FINGERS + 2 + FINGERS // 2))
    return vddav + vdda + landing + fingers


def simulated_drops(path):
    """Header drop (mV) by corner and temperature from a sign-off values table."""
    drops = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "header_drop":
                corner, *settings = row["where"].split()
                temp = dict(setting.split("=") for setting in settings)["temp"]
                drops[(corner, float(temp))] = float(row["value"])
    if not drops:
        raise SystemExit(f"{path}: no header_drop figures")
    return drops


def main():
    drops = simulated_drops(sys.argv[1]) if len(sys.argv) > 1 else None

    # Print the rail resistance and its drop at each condition
    print("| Condition | Current | Strip | Rail mesh | Rail drop | Simulated | Total |")
    print("|---|---|---|---|---|---|---|")
    for corner, vdd, temp, current in CONDITIONS:
        series, mesh = strip(temp, False), rail_mesh(temp, False)
        rail_drop = current * (series + mesh)
        simulated = drops.get((corner, float(temp))) if drops else None
        if drops and simulated is None:
            raise SystemExit(f"no header_drop figure at {corner}, {temp} C")
        total = f"{simulated + rail_drop:.1f} mV" if drops else "not given"
        shown = f"{simulated:.2f} mV" if drops else "not given"
        print(f"| {corner}, {vdd} V, {temp} C | {current:.3f} mA | {series:.2f} ohm | {mesh:.2f} ohm"
              f" | {rail_drop:.2f} mV | {shown} | {total} |")

    # Stack the largest current, 125 C and the maximum sheet resistance
    current = max(condition[3] for condition in CONDITIONS)
    bound = current * (strip(125, True) + rail_mesh(125, True))
    worst = f", {max(drops.values()) + bound:.1f} mV on the largest simulated drop" if drops else ""
    print(f"bound: {bound:.2f} mV at {current:.3f} mA, 125 C, maximum sheet resistance{worst}")


if __name__ == "__main__":
    main()
