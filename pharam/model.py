"""Read access and bit-fail model"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pharam import butterfly, hold, retention, write
from pharam.waveform import WaveformError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

WORDS = 16
BITS = 16
ARRAY_BITS = WORDS * BITS
READ_ROW = 14             # the word of ones that the access bench times
ZERO_ROW = 15             # the word of zeros in the access preset
MIN_LENGTH = 0.13e-6      # lumped gate loads are drawn at this length
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Monte Carlo
SAMPLES = 50
SEED = 1
# One cell a write sweep. With ten cells in one DC sweep, the first flip sent ngspice into
# gmin stepping, which flipped every other cell at the same point.
WRITE_GROUP = 1
WRITE_STEP = 2e-3         # volts, bitline step of the write sweep, as in the write bench
WRITE_STOP = -0.3         # volts, end of the write sweep, below ground
SWEEP_POINTS = 200        # steps of a butterfly sweep, as in the hold bench
RETENTION_STEPS = 6       # bisection steps on the array supply
RETENTION_STEP = 0.025    # the supply step of the retention bench
# A lobe's square is at most half the supply, so every lobe is below the closing level at
# this supply and the search needs no run there.
RETENTION_FLOOR = 0.035
SIDES = (butterfly.Q_HIGH, butterfly.Q_LOW)

# Bitline capacitance
AC_FREQUENCY = 10e6
AC_BIASES = 5             # points between the trip and VDD, for the charge average


class ModelError(RuntimeError):
    pass


class StepError(ModelError):
    pass


# Access equations

def bitline_time(c_bl, dv, i_read):
    """Time for the net read current to pull the bitline down by dv."""
    return c_bl * dv / i_read


def model_access(t_decoder, c_bl, dv, i_read, t_sense):
    return t_decoder + bitline_time(c_bl, dv, i_read) + t_sense


def access_error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


# Fail probability equations

def normal_tail(x):
    """Phi(-x), the probability that a standard normal lies below -x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


@dataclass
class Margin:
    name: str
    side: str
    mean: float
    sigma: float
    bound: float
    fails_above: bool = False

    def fail_probability(self):
        if not self.sigma > 0:
            raise ModelError(f"{self.name} {self.side}: sigma {self.sigma:g}")
        distance = self.bound - self.mean if self.fails_above else self.mean - self.bound
        return normal_tail(distance / self.sigma)


def bit_fail_probability(margins):
    """A bit fails if any side of any margin fails, the sides taken as independent."""
    survive = 0.0
    for margin in margins:
        probability = margin.fail_probability()
        if probability >= 1:
            return 1.0
        survive += math.log1p(-probability)
    return -math.expm1(survive) if survive < 0 else 0.0


def array_fail_probability(p_bit, bits=ARRAY_BITS):
    if p_bit >= 1:
        return 1.0
    return -math.expm1(bits * math.log1p(-p_bit)) if p_bit > 0 else 0.0


# Netlist reading

def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    number = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?"
    match = re.fullmatch(rf"({number})(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Element lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ModelError(f"subcircuit {name}: {len(starts)} definitions")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        if line.strip() and not line.startswith("*"):
            body.append(line.split("$")[0].split())
    raise ModelError(f"subcircuit {name}: no .ends")


@dataclass
class PinLoad:
    capacitance: float = 0.0   # F, wire and coupling taken to ground
    nmos_area: float = 0.0     # m2 of NMOS gate
    pmos_area: float = 0.0     # m2 of PMOS gate


def pin_load(body, net):
    """Capacitors and MOS gates on one net of a subcircuit."""
    net = net.lower()
    load = PinLoad()
    for words in body:
        kind = words[0][0].lower()
        nodes = [word.lower() for word in words[1:]]
        if kind == "c" and net in nodes[:2]:
            load.capacitance += spice_number(words[3])
        elif kind == "x" and len(words) > 5 and words[5].lower() in MOS and nodes[1] == net:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            area = spice_number(sizes["w"]) * spice_number(sizes["l"])
            if words[5].lower() == "sg13_lv_nmos":
                load.nmos_area += area
            else:
                load.pmos_area += area
    return load


def load_lines(name, net, load, columns, extra=0.0):
    """One lumped capacitor and gate of each type standing for `columns` copies of a load."""
    lines = [f"C{name} {net} 0 {columns * load.capacitance + extra:.4g}"]
    for kind, area, rails in (("nmos", load.nmos_area, "0 {net} 0 0"),
                              ("pmos", load.pmos_area, "vdd {net} vdd vdd")):
        if area > 0:
            width = columns * area / MIN_LENGTH
            diffusion = 0.34e-6
            area_ds = width * diffusion
            perimeter = 2 * (width + diffusion)
            lines.append(f"X{name}_{kind} {rails.format(net=net)} sg13_lv_{kind} w={width:.4g} "
                         f"l={MIN_LENGTH:g} ng=1 ad={area_ds:.4g} as={area_ds:.4g} "
                         f"pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def kit_cells(names, netlist_text):
    """Kit cell subcircuits that the decks use and the netlist does not define."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not kit.is_file():
        raise ModelError(f"{kit}: missing")
    text = kit.read_text()
    out = []
    for name in names:
        if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I):
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"kit cell {name} not in {kit}")
        out.append(match.group(0))
    return "\n".join(out) + "\n"


def mismatch_header(header, seed):
    """The corner header with the mismatch section of its lv MOS models and a fixed seed."""
    text, count = re.subn(r"(cornerMOSlv\.lib\s+mos_(?:tt|ss|ff|sf|fs))\s*$", r"\1_mismatch",
                          header, flags=re.M)
    if count != 1:
        raise ModelError("header: no single lv MOS corner section to switch to mismatch")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count == 0:
        text += f".option seed={seed}\n"
    return text


# Simulation

FAILURE = re.compile(r"^\s*error|timestep too small|aborted|no such vector|cannot open",
                     re.I | re.M)


def simulate(folder, name, text):
    """Run one deck in batch and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    failure = FAILURE.search(output)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {status}"
        error = StepError if reason.lower() == "timestep too small" else ModelError
        raise error(f"{name}: ngspice failed ({reason}), see {log}")
    print(f"model: {name} done")
    return output


def echoed(output, name):
    """A figure that a deck echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ModelError(f"{name}: {len(found)} values in the output")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{name}: not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name}: {found[0]}")
    return value


# Waveform measures

def crossing(time, values, level, rising, after=None):
    """First time after `after` at which values cross level in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = 0 if after is None else np.searchsorted(time, after)
    above = values[start:] > level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if not len(edges):
        raise WaveformError(f"no {'rise' if rising else 'fall'} through {level:.4g} V")
    index = start + edges[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def trip_voltage(rbl, sense):
    """Input of the sense inverter where its output equals it."""
    rbl = np.asarray(rbl, dtype=float)
    gap = np.asarray(sense, dtype=float) - rbl
    if gap[0] <= 0 or gap[-1] >= 0:
        raise WaveformError("sense output does not cross its input")
    index = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0][0]
    fraction = gap[index] / (gap[index] - gap[index + 1])
    return float(rbl[index] + fraction * (rbl[index + 1] - rbl[index]))


def charge_average(biases, capacitances):
    """Capacitance that holds the same charge as C(V) over the span of the biases."""
    biases = np.asarray(biases, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if len(biases) < 2 or np.any(np.diff(biases) <= 0):
        raise ModelError("bitline biases do not rise")
    if np.any(capacitances <= 0):
        raise ModelError("bitline admittance is not capacitive")
    charge = np.sum(0.5 * (capacitances[1:] + capacitances[:-1]) * np.diff(biases))
    return float(charge / (biases[-1] - biases[0]))


def decoder_delay(table, vdd, edge_after):
    """CLK to the read wordline at 50%, for the first clock edge after edge_after."""
    time = column(table, "time")
    t_clock = crossing(time, column(table, "v(clk)"), vdd / 2, True, after=edge_after)
    t_wordline = crossing(time, column(table, f"v(rwl{READ_ROW})"), vdd / 2, True, after=t_clock)
    return t_wordline - t_clock


def sense_delay(table, v_trip, vdd):
    """RBL through the trip to Q at 50%, and the wordline to the trip for the record."""
    time = column(table, "time")
    q = column(table, "v(q)")
    t_wordline = crossing(time, column(table, f"v(rwl{READ_ROW})"), vdd / 2, True)
    if np.interp(t_wordline, time, q) > 0.1 * vdd:
        raise WaveformError("Q is not low when the wordline rises")
    t_trip = crossing(time, column(table, "v(xcol.rbl)"), v_trip, False, after=t_wordline)
    t_q = crossing(time, q, vdd / 2, True, after=t_wordline)
    if t_q <= t_trip:
        raise WaveformError("Q rises before RBL reaches the trip")
    return t_q - t_trip, t_trip - t_wordline


# Deck pieces

def deck_head(title, header, netlist, kit):
    return [title, f".include {header}", f".include {netlist}", f".include {kit}"]


def pwl_source(name, net, points):
    pairs = " ".join(f"{time:g} {level}" for time, level in points)
    return f"V{name} {net} 0 pwl({pairs})"


def drivers(pairs):
    """Kit buffers on the bench supply, as in the testbed."""
    return [f"Xdrv_{net} {net} {source} vbench 0 sg13g2_buf_2" for net, source in pairs]


def preset_lines():
    """Cell states of the access preset: every word ones but the last."""
    levels = []
    for row in range(WORDS):
        q, qb = ("{vdda}", "0") if row != ZERO_ROW else ("0", "{vdda}")
        levels.append(f"v(xcol.q{row})={q} v(xcol.qb{row})={qb}")
    return levels


# Block runs

class Blocks:
    """Block decks of one corner, written and run in one folder."""

    def __init__(self, folder, header, netlist, vdd, vdda):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.vdda = vdda
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: missing")
        self.netlist_text = self.netlist.read_text()
        self.column = subcircuit(self.netlist_text, "pharam_column")
        self.macro = subcircuit((ROOT / "cells/pharam.sp").read_text(), "pharam")
        nets = {word.lower() for words in self.column for word in words[1:]}
        for net in ("rbl", "sense", f"q{READ_ROW}", f"qb{READ_ROW}"):
            if net not in nets:
                raise ModelError(f"pharam_column in {netlist}: no net {net}")
        self.kit = self.folder / "kit_cells.spice"
        self.kit.write_text(kit_cells(["sg13g2_buf_2", "sg13g2_nor2_2", "sg13g2_dlygate4sd3_1"],
                                      self.netlist_text))

    def head(self, title):
        return deck_head(title, self.header, self.netlist, self.kit)

    def macro_wire(self, net):
        return pin_load(self.macro, net).capacitance

    def column_load(self, name, net, pin, columns):
        """Load of `columns` extracted columns on one of their pins, and the macro's wire."""
        return load_lines(name, net, pin_load(self.column, pin), columns, self.macro_wire(net))

    # column bench around the extracted column
    def column_deck(self, title):
        lines = self.head(title) + [
            "Vbench vbench 0 {vdd}",
            "Vvdd vdd 0 {vdd}",
            "Vvdda vdda 0 {vdda}",
            "Vlow low 0 0",
            *drivers([("wwl_idle", "low"), ("rwl_idle", "low")]),
        ]
        wordlines = " ".join(["wwl_idle"] * WORDS)
        readlines = " ".join(f"rwl{row}" if row == READ_ROW else "rwl_idle" for row in range(WORDS))
        lines += [f"Xcol {wordlines} {readlines} pre_b wen_drv d lat q vdd vdda 0 pharam_column"]
        return lines

    def trip(self):
        """Sense trip from a DC sweep of RBL, forced in the extracted column."""
        lines = self.column_deck("pharam model: sense trip")
        lines += [
            *drivers([(f"rwl{READ_ROW}", "low"), ("pre_b", "high"), ("wen_drv", "low"),
                      ("d", "low"), ("lat", "high")]),
            "Vhigh high 0 {vdd}",
            "* force the column's own bitline",
            "Vrbl xcol.rbl 0 {vdd}",
            ".nodeset " + " ".join(preset_lines()),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(xcol.rbl) v(xcol.sense)",
            f"dc Vrbl 0 {self.vdd} {self.vdd / 400:.6g}",
            "wrdata trip.txt v(xcol.rbl) v(xcol.sense)",
            ".endc",
            ".end",
        ]
        simulate(self.folder, "trip", "\n".join(lines) + "\n")
        table = read_table(self.folder / "trip.txt")
        return trip_voltage(column(table, "v(xcol.rbl)"), column(table, "v(xcol.sense)"))

    def bitline(self, v_trip):
        """Read currents at the trip, and the bitline admittance from the trip to VDD."""
        biases = np.linspace(v_trip, self.vdd, AC_BIASES)
        lines = self.column_deck("pharam model: read current and bitline capacitance")
        lines += [
            "Vrwl_in rwl_in 0 0",
            *drivers([(f"rwl{READ_ROW}", "rwl_in"), ("pre_b", "high"), ("wen_drv", "low"),
                      ("d", "low"), ("lat", "high")]),
            "Vhigh high 0 {vdd}",
            "* force the bitline and the sense output",
            "* The sense output is held low, as it is through the fall, so the keeper is on and",
            "* the inverter's gain near the trip stays out of the bitline capacitance.",
            f"Vrbl xcol.rbl 0 {v_trip:.6g} ac 1",
            "Vsense xcol.sense 0 0",
            "* hold the read cell at 1",
            "* The operating point can lose a latch state that is only a nodeset, so the cell",
            "* that is read is held at its stored levels.",
            f"Vq xcol.q{READ_ROW} 0 {{vdda}}",
            f"Vqb xcol.qb{READ_ROW} 0 0",
            ".nodeset " + " ".join(preset_lines()),
            ".control",
            "set num_threads=1",
            "save i(vrbl)",
            "* read stack on, keeper on",
            f"alter Vrwl_in dc = {self.vdd}",
            "op",
            "let i_on = i(vrbl)",
            "echo \"i_row_on = $&i_on\"",
            "* read stack off, keeper on",
            "alter Vrwl_in dc = 0",
            "op",
            "let i_off = i(vrbl)",
            "echo \"i_row_off = $&i_off\"",
            "* read stack off, keeper off",
            f"alter Vsense dc = {self.vdd}",
            "op",
            "let i_idle = i(vrbl)",
            "echo \"i_keeper_off = $&i_idle\"",
            "alter Vsense dc = 0",
            "* admittance at each bias, every wordline low",
        ]
        for index, bias in enumerate(biases):
            lines += [f"alter Vrbl dc = {bias:.6g}",
                      f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                      "let b = imag(i(vrbl))",
                      f"echo \"susceptance_{index} = $&b\""]
        lines += [".endc", ".end"]
        output = simulate(self.folder, "bitline", "\n".join(lines) + "\n")

        i_stack = echoed(output, "i_row_off") - echoed(output, "i_row_on")
        keeper = echoed(output, "i_row_off") - echoed(output, "i_keeper_off")
        if i_stack <= 0 or keeper <= 0:
            raise ModelError(f"bitline: read stack {i_stack:g} A, keeper {keeper:g} A")
        susceptances = [echoed(output, f"susceptance_{index}") for index in range(AC_BIASES)]
        capacitances = [-b / (2 * math.pi * AC_FREQUENCY) for b in susceptances]
        return i_stack, keeper, charge_average(biases, capacitances)

    def sense(self, v_trip):
        """Read of 1 on the extracted column, the wordline from a rowdec driver."""
        others = WORDS - 1
        lines = self.column_deck("pharam model: sense delay")
        lines += [
            "Vhigh high 0 {vdd}",
            pwl_source("pre_b_in", "pre_b_in", [(0, 0), (1e-9, 0), (1.1e-9, "{vdd}")]),
            pwl_source("lat_in", "lat_in", [(0, 0), (0.5e-9, 0), (0.6e-9, "{vdd}")]),
            pwl_source("clock_in", "clock_in", [(0, "{vdd}"), (1.5e-9, "{vdd}"), (1.6e-9, 0)]),
            *drivers([("pre_b", "pre_b_in"), ("lat", "lat_in"), ("wen_drv", "low"), ("d", "low"),
                      ("rclk_b", "clock_in"), ("sel_b", "low")]),
            "* wordline driver of the decoder, and the other 15 columns on its line",
            f"Xrwl rwl{READ_ROW} sel_b rclk_b vdd 0 sg13g2_nor2_2",
            *self.column_load("rwl", f"rwl{READ_ROW}", f"RWL{READ_ROW}", others),
            "* Q load of the testbed",
            "Cq q 0 10f",
            "Xq_gate q_gate q vbench 0 sg13g2_dlygate4sd3_1",
            ".ic " + " ".join(preset_lines()),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save v(rwl{READ_ROW}) v(xcol.rbl) v(q)",
            "tran 1p 6n 0 10p",
            f"wrdata sense.txt v(rwl{READ_ROW}) v(xcol.rbl) v(q)",
            ".endc",
            ".end",
        ]
        simulate(self.folder, "sense", "\n".join(lines) + "\n")
        return sense_delay(read_table(self.folder / "sense.txt"), v_trip, self.vdd)

    def decoder(self):
        """CLK to RWL through ctrl and rowdec, a read of word 14 after word 15."""
        period = 10e-9
        edges = [period, 2 * period]
        clock = [(0, 0)]
        for edge in edges:
            clock += [(edge, 0), (edge + 100e-12, "{vdd}"), (edge + period / 2, "{vdd}"),
                      (edge + period / 2 + 100e-12, 0)]
        change = 1.5 * period
        address = [(0, "{vdd}"), (change, "{vdd}"), (change + 100e-12, 0)]
        lines = self.head("pharam model: decoder delay") + [
            "Vbench vbench 0 {vdd}",
            "Vvdd vdd 0 {vdd}",
            "Vlow low 0 0",
            "Vhigh high 0 {vdd}",
            pwl_source("clock", "sclk", clock),
            pwl_source("ce", "sce", [(0, 0), (period / 2, 0), (period / 2 + 100e-12, "{vdd}")]),
            pwl_source("a0", "sa0", address),
            *drivers([("clk", "sclk"), ("ce", "sce"), ("we", "low"), ("pd", "low"), ("a0", "sa0"),
                      ("a1", "high"), ("a2", "high"), ("a3", "high"), ("dlow", "low")]),
            "Xctrl clk ce we pd a0 a1 a2 a3 " + " ".join(["dlow"] * BITS) + " aq0 aq1 aq2 aq3 "
            + " ".join(f"dq{bit}" for bit in range(BITS))
            + " pre_b wclk rclk wen_drv lat vdd 0 pharam_ctrl",
            "Xrowdec aq0 aq1 aq2 aq3 wclk rclk " + " ".join(f"wwl{row}" for row in range(WORDS))
            + " " + " ".join(f"rwl{row}" for row in range(WORDS)) + " vdd 0 pharam_rowdec",
            "* loads of the 16 extracted columns and the macro's wires",
        ]
        for row in range(WORDS):
            lines += self.column_load(f"wwl{row}", f"wwl{row}", f"WWL{row}", BITS)
            lines += self.column_load(f"rwl{row}", f"rwl{row}", f"RWL{row}", BITS)
        for net in ("pre_b", "lat", "wen_drv"):
            lines += self.column_load(net, net, net.upper(), BITS)
        for bit in range(BITS):
            lines += self.column_load(f"dq{bit}", f"dq{bit}", "D", 1)
        for bit in range(4):
            lines.append(f"Caq{bit} aq{bit} 0 {self.macro_wire(f'aq{bit}'):.4g}")
        lines += [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save v(clk) v(rwl{READ_ROW})",
            f"tran 10p {edges[-1] + period / 2:g} 0 50p",
            f"wrdata decoder.txt v(clk) v(rwl{READ_ROW})",
            ".endc",
            ".end",
        ]
        simulate(self.folder, "decoder", "\n".join(lines) + "\n")
        return decoder_delay(read_table(self.folder / "decoder.txt"), self.vdd, edges[-1] - 1e-9)

    def access(self):
        """The access bench's own transient, on the same header and netlist."""
        text = (ROOT / "benches/access.sp").read_text().replace("$ROOT", str(ROOT))
        body = text.split("\n", 1)[1]
        lines = self.head("pharam model: read access of the whole macro")
        output = simulate(self.folder, "access", "\n".join(lines) + "\n" + body)
        if echoed(output, "failed_measures") != 0:
            raise ModelError("access: failed measures")
        if echoed(output, "read_errors") != 0:
            raise ModelError("access: wrong levels read")
        return echoed(output, "access_ns") * 1e-9


# Monte Carlo of the bitcell

class Cells:
    """Decks of many bitcells, each instance with its own mismatch draw."""

    def __init__(self, folder, header_text, netlist, vdd, vdda, samples=SAMPLES, seed=SEED):
        self.folder = Path(folder).resolve()
        self.netlist = Path(netlist).resolve()
        if not self.netlist.is_file():
            raise ModelError(f"{self.netlist}: missing")
        self.header_text = header_text
        self.vdd = vdd
        self.vdda = vdda
        self.samples = samples
        self.seed = seed
        self.kit = self.folder / "kit_cells_mc.spice"
        self.kit.write_text(kit_cells(["sg13g2_buf_2"], self.netlist.read_text()))

    def head(self, title, seed):
        header = self.folder / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(self.header_text, seed))
        return deck_head(title, header, self.netlist, self.kit)

    # hold and retention

    def butterfly_deck(self, name, passes):
        """Both hold sweeps of every cell, once for each list of cell supplies."""
        step = 1 / SWEEP_POINTS
        lines = self.head(f"pharam model: {name} butterflies", self.seed) + [
            "Vbench vbench 0 {vdd}",
            "Vlow low 0 0",
            "Vhigh high 0 {vdd}",
            *drivers([("wwl", "low"), ("rwl", "low"), ("bl", "high")]),
            "* The sweep runs from 0 to 1 and each cell's forces scale it to its own supply.",
            "* The force of the node that is not swept stays at 0 V, as in the hold bench, since",
            "* even its 1e12 ohm path moves a cell near its retention voltage.",
            "Vsweep sweep 0 0",
            "Vside side 0 1",
        ]
        for k in range(self.samples):
            lines += [
                f"Vvdda{k} vdda{k} 0 {{vdda}}",
                f"Xcell{k} wwl rwl bl bl bl q{k} qb{k} vdda{k} 0 pharam_bitcell",
                f"Bforce_q{k} force_q{k} 0 V = v(sweep) * v(vdda{k}) * v(side)",
                f"Bforce_qb{k} force_qb{k} 0 V = v(sweep) * v(vdda{k}) * (1 - v(side))",
                f"Rforce_q{k} force_q{k} q{k} 10",
                f"Rforce_qb{k} force_qb{k} qb{k} 1e12",
            ]
        vectors = " ".join(f"v(q{k}) v(qb{k}) v(vdda{k})" for k in range(self.samples))
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"save {vectors}"]
        for index, supplies in enumerate(passes):
            lines += [f"alter Vvdda{k} dc = {supply:.6g}" for k, supply in enumerate(supplies)]
            lines += ["alter Vside dc = 1"]
            lines += [f"alter Rforce_q{k} = 10\nalter Rforce_qb{k} = 1e12"
                      for k in range(self.samples)]
            lines += [f"dc Vsweep 0 1 {step:g}", f"wrdata {name}_{index}_q.txt {vectors}"]
            lines += ["alter Vside dc = 0"]
            lines += [f"alter Rforce_q{k} = 1e12\nalter Rforce_qb{k} = 10"
                      for k in range(self.samples)]
            lines += [f"dc Vsweep 0 1 {step:g}", f"wrdata {name}_{index}_qb.txt {vectors}"]
        lines += [".endc", ".end"]
        simulate(self.folder, name, "\n".join(lines) + "\n")

        results = []
        for index in range(len(passes)):
            q_table = read_table(self.folder / f"{name}_{index}_q.txt")
            qb_table = read_table(self.folder / f"{name}_{index}_qb.txt")
            lobes = []
            for k in range(self.samples):
                sample = {}
                for label, table in (("q", q_table), ("qb", qb_table)):
                    sample[label] = {"v(q)": column(table, f"v(q{k})"),
                                     "v(qb)": column(table, f"v(qb{k})"),
                                     "v(vdda)": column(table, f"v(vdda{k})")}
                lobes.append(readable_lobes(sample["q"], sample["qb"], f"{name} cell {k}"))
            results.append(lobes)
        return results

    def hold(self):
        """Both lobes of every cell at the array supply."""
        lobes = self.butterfly_deck("hold", [[self.vdda] * self.samples])[0]
        for k, sample in enumerate(lobes):
            if sample is None:
                raise ModelError(f"hold cell {k}: sweep bent past its tolerance")
        return lobes

    def retention(self, top_lobes, steps=RETENTION_STEPS):
        """Closing supply of each lobe of every cell, by bisection on its own supply.

        Returns the closing supplies of each side and the number of trials whose sweeps
        were bent past the tolerance.
        """
        low = {side: [RETENTION_FLOOR] * self.samples for side in SIDES}
        high = {side: [self.vdda] * self.samples for side in SIDES}
        squares = {side: [lobes[side] for lobes in top_lobes] for side in SIDES}
        bent = 0

        # bisect on the closing level
        for step in range(steps):
            trial = {side: [(low[side][k] + high[side][k]) / 2 for k in range(self.samples)]
                     for side in SIDES}
            found, count = self.lobe_trials(f"retention{step}", trial)
            bent += count
            for side in SIDES:
                for k, square in enumerate(found[side]):
                    if square >= retention.CLOSING:
                        high[side][k] = trial[side][k]
                        squares[side][k] = square
                    else:
                        low[side][k] = trial[side][k]

        # take the slope one retention bench step above the lowest open trial
        upper = {side: [min(supply + RETENTION_STEP, self.vdda) for supply in high[side]]
                 for side in SIDES}
        found, count = self.lobe_trials("retention_slope", upper)
        bent += count
        closing = {}
        for side in SIDES:
            closing[side] = []
            for k in range(self.samples):
                opened = [(upper[side][k], found[side][k]), (high[side][k], squares[side][k])]
                closing[side].append(closing_voltage(opened, low[side][k]))
        return closing, bent

    def lobe_trials(self, name, trial):
        """The lobe of each side at its own trial supply, bent sweeps counted as closed."""
        results = self.butterfly_deck(name, [trial[side] for side in SIDES])
        found = {}
        bent = 0
        for side, lobes in zip(SIDES, results):
            found[side] = []
            for sample in lobes:

                # count a bent sweep as closed
                # Near the closing supply the leakage from the bitlines at vdd can hold a
                # node regardless of the other, and the curves are then no butterfly. The
                # latch no longer sets the state there, and taking the trial as closed can
                # only raise the retention voltage.
                if sample is None:
                    bent += 1
                    found[side].append(0.0)
                else:
                    found[side].append(sample[side])
        return found, bent

    # write

    def write_group(self, group, count):
        """Flip voltage of both sides for one group of cells, from a DC sweep of the
        bitline as in the write bench."""
        seed = self.seed + 1 + group
        name = f"write{group}"
        lines = self.head(f"pharam model: write flips, group {group}", seed) + [
            ".csparam vdda={vdda}",
            ".csparam start={vdd + 0.1}",
            f".csparam stop={WRITE_STOP}",
            "Vbench vbench 0 {vdd}",
            "Vvdda vdda 0 {vdda}",
            "Vlow low 0 0",
            "Vhigh high 0 {vdd}",
            *drivers([("wwl", "high"), ("rwl", "low"), ("rbl", "high")]),
            "* bitline sweep and preset, as in the write bench",
            "Vsweep sweep 0 0",
            "Bramp ramp 0 V = min(v(sweep), {vdd})",
            "Vtarget_q target_q 0 {vdda}",
            "Vtarget_qb target_qb 0 0",
            ".model preset_switch sw vt={vdd + 0.05} vh=0 ron=100 roff=1e12",
        ]
        for k in range(count):
            lines += [
                f"Xdrv_hold{k} hold{k} high vbench 0 sg13g2_buf_2",
                f"Rwbl_ramp{k} ramp wbl{k} 10",
                f"Rwbl_hold{k} hold{k} wbl{k} 1e12",
                f"Rwblb_ramp{k} ramp wblb{k} 1e12",
                f"Rwblb_hold{k} hold{k} wblb{k} 10",
                f"Xcell{k} wwl rwl wbl{k} wblb{k} rbl q{k} qb{k} vdda 0 pharam_bitcell",
                f"Spreset_q{k} target_q q{k} sweep 0 preset_switch",
                f"Spreset_qb{k} target_qb qb{k} sweep 0 preset_switch",
            ]
        vectors = " ".join(f"v(q{k}) v(qb{k}) v(wbl{k}) v(wblb{k})" for k in range(count))
        step = f"-{WRITE_STEP:g}"
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"save {vectors}",
                  f"dc Vsweep $&start $&stop {step}", f"wrdata {name}_q.txt {vectors}",
                  "alter Vtarget_q dc = 0", "alter Vtarget_qb dc = $&vdda"]
        for k in range(count):
            lines += [f"alter Rwbl_ramp{k} = 1e12", f"alter Rwbl_hold{k} = 10",
                      f"alter Rwblb_ramp{k} = 10", f"alter Rwblb_hold{k} = 1e12"]
        lines += [f"dc Vsweep $&start $&stop {step}", f"wrdata {name}_qb.txt {vectors}", ".endc", ".end"]
        simulate(self.folder, name, "\n".join(lines) + "\n")

        flips = []
        tables = {side: read_table(self.folder / f"{name}_{suffix}.txt")
                  for side, suffix in ((write.Q_HIGH, "q"), (write.Q_LOW, "qb"))}
        for k in range(count):
            sample = {}
            for side, (_, high, low, bitline) in write.SIDES.items():
                names = [re.sub(r"\((\w+)\)", rf"(\g<1>{k})", node)
                         for node in (high, low, bitline)]
                try:
                    sample[side] = write.flip_voltage(tables[side], *names)
                except WaveformError as error:
                    raise WaveformError(f"{name} cell {k}, side {side}: {error}") from None
            flips.append(sample)
        return flips

    def write(self):
        """Flip voltages of every cell, and the number of groups run a second time, which
        the DC sweep leaves at 0."""
        flips = []
        for group, start in enumerate(range(0, self.samples, WRITE_GROUP)):
            flips += self.write_group(group, min(WRITE_GROUP, self.samples - start))
        return flips, 0


def readable_lobes(q_table, qb_table, name):
    """Both lobes of one cell, or None where a follower curve rises past the tolerance."""
    supply = hold.supply_of(q_table, name)
    for table, follower in ((q_table, "v(qb)"), (qb_table, "v(q)")):
        forced = column(table, "v(q)" if follower == "v(qb)" else "v(qb)")
        if butterfly.fold(forced, column(table, follower), supply):
            return None
    return hold.butterfly_lobes(q_table, qb_table, name)[0]


def closing_voltage(opened, closed):
    """Closing supply of one lobe from its open trials, (supply, square) each, and the
    highest supply where it was found closed, as the retention bench takes it from its
    steps."""
    # Only the place of the closed trial enters the closing supply, so it stands in with a
    # square of zero.
    steps = sorted(dict(opened).items(), reverse=True) + [(closed, 0.0)]
    return retention.closing_supply([supply for supply, _ in steps],
                                    [square for _, square in steps])


def statistics(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("too few samples for a sigma")
    return float(values.mean()), float(values.std(ddof=1))


def margins_of(cells, vdda):
    """Mean and sigma of each side of each margin against its failing bound, and the counts
    of write groups run again and of retention trials taken as closed."""
    top = cells.hold()
    flips, reruns = cells.write()
    closing, bent = cells.retention(top)
    margins = []
    for side in SIDES:
        margins.append(Margin("hold_snm", side, *statistics([lobes[side] for lobes in top]), 0.0))
    for side in SIDES:
        margins.append(Margin("write_flip", side, *statistics([flip[side] for flip in flips]), 0.0))
    # A cell keeps its data only above its retention voltage, so that margin fails at the
    # array supply.
    for side in SIDES:
        margins.append(Margin("retention", side, *statistics(closing[side]), vdda,
                              fails_above=True))
    return margins, {"write_reruns": reruns, "retention_bent_sweeps": bent}


def margin_figures(margins, counts):
    figures = dict(counts)
    for margin in margins:
        figures[f"{margin.name}_{margin.side}_mean_mv"] = 1e3 * margin.mean
        figures[f"{margin.name}_{margin.side}_sigma_mv"] = 1e3 * margin.sigma
    for name in dict.fromkeys(margin.name for margin in margins):
        sides = [margin for margin in margins if margin.name == name]
        figures[f"{name}_fail_probability"] = bit_fail_probability(sides)
    p_bit = bit_fail_probability(margins)
    figures["bit_fail_probability"] = p_bit
    figures["array_fail_probability"] = array_fail_probability(p_bit)
    return figures


# Command

def environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise ModelError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"{name}={value} is not a number") from None


def run(header, netlist, folder, samples=SAMPLES):
    vdd = environment("SIGNOFF_VDD")
    vdda = environment("SIGNOFF_VDDA")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = Blocks(folder, header, netlist, vdd, vdda)

    # block runs
    t_decoder = blocks.decoder()
    v_trip = blocks.trip()
    dv = vdd - v_trip
    i_stack, keeper, c_bl = blocks.bitline(v_trip)
    i_read = i_stack - keeper
    if i_read <= 0:
        raise ModelError(f"keeper {keeper:g} A holds against the read stack {i_stack:g} A")
    t_sense, t_fall = blocks.sense(v_trip)

    # predicted and simulated access
    predicted = model_access(t_decoder, c_bl, dv, i_read, t_sense)
    simulated = blocks.access()
    figures = {
        "access_ns": 1e9 * simulated,
        "access_model_ns": 1e9 * predicted,
        "access_error_pct": access_error_pct(predicted, simulated),
        "t_decoder_ns": 1e9 * t_decoder,
        "t_bitline_ns": 1e9 * bitline_time(c_bl, dv, i_read),
        "t_bitline_column_ns": 1e9 * t_fall,
        "t_sense_ns": 1e9 * t_sense,
        "c_bl_ff": 1e15 * c_bl,
        "c_bl_wire_ff": 1e15 * pin_load(blocks.column, "rbl").capacitance,
        "v_trip_mv": 1e3 * v_trip,
        "dv_mv": 1e3 * dv,
        "i_read_ua": 1e6 * i_read,
        "i_stack_ua": 1e6 * i_stack,
        "keeper_ua": 1e6 * keeper,
        "keeper_ratio": keeper / i_read,
    }

    # margins
    cells = Cells(folder, Path(header).read_text(), netlist, vdd, vdda, samples)
    figures.update(margin_figures(*margins_of(cells, vdda)))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pharam.model")
    parser.add_argument("header", help="corner header, $SIGNOFF_HEADER")
    parser.add_argument("netlist", help="blocks, $SIGNOFF_NETLIST")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise ModelError("no run folder: SIGNOFF_DIR is not set")
        figures = run(args.header, args.netlist, args.folder, args.samples)
    except (ModelError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
