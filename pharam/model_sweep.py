"""Bit-fail model against supply and temperature"""

import argparse
import csv
import os
import resource
import sys
import tomllib
from pathlib import Path

from pharam import model
from pharam.waveform import WaveformError

SUPPLIES = (0.95, 1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 125)
PROCESS = "tt"
MODELS = "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def cpu_seconds():
    """CPU time of this process and of the simulator runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def header(process, vdd, temp):
    """A corner header of the same form as the sign-off's, with the project's own options."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    options = tomllib.loads((model.ROOT / "signoff/pharam.toml").read_text())["spice"]["options"]
    return (f"* {process} temp={temp} vdd={vdd} vdda={vdd}\n"
            f".lib {kit}/models/cornerMOSlv.lib mos_{process}\n"
            f".option seed={model.SEED} {options}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            f".param vdda={vdd}\n")


def spiceinit(folder):
    """Load the kit's compiled models and run on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS / "osdi"
    lines = ["set num_threads=1"] + [f"osdi {kit / name}" for name in OSDI]
    for name in OSDI:
        if not (kit / name).is_file():
            raise model.ModelError(f"{kit / name}: missing")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def sweep(output, samples):
    folder = Path(output).resolve().parent / "model_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    netlist = model.ROOT / "cells/pharam_bitcell.sp"

    rows = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            start = cpu_seconds()
            run = folder / f"{PROCESS}_{vdd:g}v_{temp}c"
            run.mkdir(exist_ok=True)
            cells = model.Cells(run, header(PROCESS, vdd, temp), netlist, vdd, vdd, samples)
            figures = model.margin_figures(*model.margins_of(cells, vdd))
            rows.append({"process": PROCESS, "vdd_v": vdd, "temp_c": temp, **figures})
            print(f"model_sweep: {PROCESS} {vdd} V {temp} C, bit fail "
                  f"{figures['bit_fail_probability']:.3g}, {cpu_seconds() - start:.0f} CPU s")

    with open(output, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in row.items()})
    print(f"model_sweep: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pharam.model_sweep")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--samples", type=int, default=model.SAMPLES)
    args = parser.parse_args(argv)
    try:
        sweep(args.output, args.samples)
    except (model.ModelError, WaveformError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
