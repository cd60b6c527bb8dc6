# Array rail resistance

The extraction that every bench simulates is capacitance only, so the resistance between
the header and the cells is computed here by hand and added to the simulated header drop.
The figures are from the drawn geometry of `layout/pharam_header.py` and
`layout/pharam_bitcell.py`, the kit's process figures and the runs named below. No figure
here is from a simulation of the rails themselves.

## Kit figures

Sheet resistance and its temperature coefficient are from the SG13G2 Process
Specification, Rev. 1.2, section 2.13 (Resistances, Line Width Deltas, Temperature
Coefficients). Contact and via resistance is from section 2.14 (Contact and Via
Resistances).

| Layer | Typical | Maximum | Temperature coefficient |
|---|---|---|---|
| Metal1 (RSMET1) | 110 mohm/sq | 135 mohm/sq | 3400 ppm/K |
| Metal2, Metal3 (RSMET2, RSMET3) | 88 mohm/sq | 103 mohm/sq | 3500 ppm/K |
| Via1 (RVIA1) | 9 ohm | 20 ohm | |
| Contact on Activ (RCM1PSD) | 17 ohm | 22 ohm | |

At 125 C a Metal1 line has 1 + 3400e-6 x 98 = 1.333 times its 27 C resistance. The maximum
sheet resistance, 23% over typical, also covers the typical 0.024 um narrowing of a Metal1
line (DWMET1), 8% on a 0.30 um rail.

## Geometry

Each of the array's eight VDDA rails is 0.30 um of Metal1 (`RAIL_WIDTH`) across 16 columns
of 2.90 um, 46.4 um or 154.7 squares, 17.0 ohm at 27 C and 22.7 ohm at 125 C. It is fed at
its right end from the header strip. With the 16 cells of the written row as equal taps,
the drop at the farthest cell is the whole row current through 136/256 of the rail, 9.04 ohm
at 27 C.

Every bitcell also carries a 0.20 um Metal2 VDDA track (`VDDA_X`) over the column's whole
height, with one Via1 on each VDDA rail, so the eight rails are joined in every column. The
script solves this mesh by nodal analysis, with each rail fed at its right end and the
written row's current spread over its 16 cells, and keeps the worst of the eight rails.

In the strip, VDDAV runs on Metal2 and Metal3, each 3.3 um wide, with the 1.1 um Metal1
landing spine beside them. Its current is collected along the 32.94 um finger stack and then
runs 13.4 um on to the farthest rail (y = 52.95 um). VDDA runs on Metal2 and Metal3, each
4.24 um wide, from a pin at the middle of the stack. The strip's figure also holds the
rail's 0.4 um run onto the landing spine, the six contacts in each of the 65 source and
drain strips, and the 64 drain and 98 source and tie vias.

## Current

The current is the peak VDDA current of the header bench, where all 16 cells of one row
flip at once. It was read from the header bench's runs (schematic header, extracted bitcell)
with one measure added to a copy of the deck, `meas tran ipk min i(vdda) from=4n to=15n`.
The peak falls at 5.7 ns, at the same time as the lowest VDDAV, so the two drops add. A read
takes no VDDAV current beyond leakage, because the read stack discharges RBL, which is
precharged from VDD.

| Condition | Run | Peak current |
|---|---|---|
| tt, 1.2 V, 27 C | `signoff sim signoff/pharam.toml header --corner tt` | 0.513 mA |
| tt, 1.32 V, 27 C | same with `--at vdd=1.32 --at vdda=1.32` | 0.684 mA |
| tt, 1.32 V, 125 C | same with `--at temp=125` added | 0.618 mA |
| ff, 1.32 V, 27 C | `signoff sim signoff/pharam.toml header --corner ff --at temp=27` | 0.868 mA |
| ff, 1.32 V, 125 C | `signoff sim signoff/pharam.toml header --corner ff --at temp=125` | 0.790 mA |

## Script

```python
import numpy as np

# sheet resistance (ohm/sq, typical and maximum), temperature coefficient (1/K)
METAL1 = (0.110, 0.135, 3400e-6)
METAL2 = METAL3 = (0.088, 0.103, 3500e-6)
VIA1, CONTACT = 9.0, 17.0


def ohms(metal, length, width, temp, worst):
    typical, most, tc = metal
    return (most if worst else typical) * length / width * (1 + tc * (temp - 27))


def parallel(*values):
    return 1 / sum(1 / v for v in values)


def rail_alone(temp, worst):
    # one 0.30 um Metal1 rail fed at its right end, 16 equal taps at 2.90 um
    return ohms(METAL1, 2.90, 0.30, temp, worst) * sum(range(1, 17)) / 16


def rail_mesh(temp, worst):
    # eight rails, joined in every column by the bitcell's 0.20 um Metal2 VDDA track
    # through one Via1 a rail; the written row draws 1 A, 1/16 in each column
    rails, columns = 8, 16
    rail = ohms(METAL1, 2.90, 0.30, temp, worst)
    track = ohms(METAL2, 2 * 3.53, 0.20, temp, worst)
    count = 2 * rails * columns
    g = np.zeros((count, count))

    def join(a, b, resistance):
        g[[a, b], [a, b]] += 1 / resistance
        g[a, b] -= 1 / resistance
        g[b, a] -= 1 / resistance

    for r in range(rails):
        for c in range(columns):
            m1, m2 = r * columns + c, (rails + r) * columns + c
            join(m1, m2, VIA1)
            if c + 1 < columns:
                join(m1, m1 + 1, rail)
            if r + 1 < rails:
                join(m2, m2 + columns, track)
        g[r * columns + columns - 1, r * columns + columns - 1] += 1 / rail
    drops = []
    for loaded in range(rails):
        current = np.zeros(count)
        current[loaded * columns:(loaded + 1) * columns] = -1 / columns
        drops.append(-np.linalg.solve(g, current).min())
    return max(drops)


def strip(temp, worst):
    # VDDAV: collected along the 32.94 um finger stack, then 13.4 um on to the farthest rail
    stack, beyond = 32.94, 52.95 - 39.54
    vddav = parallel(ohms(METAL2, beyond, 3.3, temp, worst), ohms(METAL3, beyond, 3.3, temp, worst),
                     ohms(METAL1, beyond, 1.1, temp, worst))
    vddav += parallel(ohms(METAL2, stack, 3.3, temp, worst), ohms(METAL3, stack, 3.3, temp, worst)) / 2
    # VDDA: from a pin at the middle of the stack, half the current each way
    vdda = parallel(ohms(METAL2, stack / 2, 4.24, temp, worst), ohms(METAL3, stack / 2, 4.24, temp, worst)) / 4
    # the rail's 0.4 um run onto the landing spine, and the fingers' contacts and vias
    landing = ohms(METAL1, 0.4, 0.30, temp, worst)
    fingers = CONTACT / (6 * 32) + CONTACT / (6 * 33) + VIA1 / 64 + VIA1 / (66 + 32)
    return vddav + vdda + landing + fingers


print("| Condition | Simulated | Current | Strip | Rail alone | Total | Rail mesh | Total |")
print("|---|---|---|---|---|---|---|---|")
for name, temp, worst, current, simulated in (
        ("tt, 1.32 V, 27 C", 27, False, 0.684, 10.73),
        ("ff, 1.32 V, 27 C", 27, False, 0.868, 10.19),
        ("tt, 1.32 V, 125 C", 125, False, 0.618, 10.51),
        ("ff, 1.32 V, 125 C", 125, False, 0.790, 9.80),
        ("bound", 125, True, 0.868, 10.73)):
    series, alone, mesh = strip(temp, worst), rail_alone(temp, worst), rail_mesh(temp, worst)
    print(f"| {name} | {simulated:.2f} mV | {current:.3f} mA | {series:.2f} ohm | {alone:.2f} ohm"
          f" | {simulated + current * (series + alone):.1f} mV | {mesh:.2f} ohm"
          f" | {simulated + current * (series + mesh):.1f} mV |")
```

## Result

The simulated drop is the header drop row's figure, the power bench on the whole macro with
the extracted column and the schematic 128 um header (`signoff sim signoff/pharam.toml power
--corner tt` and `--corner ff`, with `--at temp=125` for the 125 C rows). The power bench
already holds the 1 ohm estimate between the header and the columns in `cells/pharam.sp`,
which the hand figure counts again. The bound stacks the largest current, 125 C and the
kit's maximum sheet resistance on the largest simulated drop.

| Condition | Simulated | Current | Strip | Rail alone | Total | Rail mesh | Total |
|---|---|---|---|---|---|---|---|
| tt, 1.32 V, 27 C | 10.73 mV | 0.684 mA | 0.97 ohm | 9.04 ohm | 17.6 mV | 2.00 ohm | 12.8 mV |
| ff, 1.32 V, 27 C | 10.19 mV | 0.868 mA | 0.97 ohm | 9.04 ohm | 18.9 mV | 2.00 ohm | 12.8 mV |
| tt, 1.32 V, 125 C | 10.51 mV | 0.618 mA | 1.17 ohm | 12.05 ohm | 18.7 mV | 2.52 ohm | 12.8 mV |
| ff, 1.32 V, 125 C | 9.80 mV | 0.790 mA | 1.17 ohm | 12.05 ohm | 20.2 mV | 2.52 ohm | 12.7 mV |
| bound | 10.73 mV | 0.868 mA | 1.31 ohm | 14.79 ohm | 24.7 mV | 2.96 ohm | 14.4 mV |

With the rails alone, as the design review estimated them, the total reaches 20.2 mV at ff
and 125 C, over the 20 mV row, and 24.7 mV at the bound. The drawn bitcell's Metal2 tracks
share the row's current among all eight rails, and with them the rails add 2.0 to 3.0 ohm.
The total is then 12.8 mV at every condition and 14.4 mV at the bound, under the 20 mV row
with 5.6 mV to spare.

The figure holds only while the assembled macro keeps three things: the VDDA track and its
Via1 in every bitcell, every VDDA rail run onto the landing spine, and the VDDA pin near the
middle of the finger stack.
