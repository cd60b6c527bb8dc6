"""Input setup and hold search"""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "input_timing.sp"

GROUPS = {
    "a": [f"a{bit}" for bit in range(4)],
    "d": [f"d{bit}" for bit in range(16)],
    "we": ["we"],
    "ce": ["ce"],
}
TESTS = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]

# search window of the source offsets, in seconds
# 1.28 ns halved 7 times leaves 10 ps.
LOW = -0.6e-9
HIGH = 0.68e-9
STEPS = 7

LINE = re.compile(r"^(\w+) (\w+) = (\S+)\s*$")
FAILED = re.compile(r"^failed_measures = (\S+)\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class SearchError(RuntimeError):
    pass


def parse(text):
    """Per-flop figures of one run of the deck, keyed by (pin, name)."""
    found = FAILED.findall(text)
    if len(found) != 1:
        raise SearchError("no failed_measures line in the run log")
    if found[0] != "0":
        raise SearchError(f"{found[0]} measures failed")

    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        pin, name, word = match.groups()
        try:
            values[pin, name] = float(word)
        except ValueError:
            raise SearchError(f"unreadable figure: {line.strip()}") from None

    # check every flop and figure is there
    names = ["cq_rise_ns", "cq_fall_ns"]
    for test in TESTS:
        names += [f"{test}_ns", f"{test}_ok"]
    missing = [f"{pin} {name}" for pins in GROUPS.values() for pin in pins for name in names
               if (pin, name) not in values]
    if missing:
        raise SearchError(f"{len(missing)} figures missing, first {missing[0]}")
    return values


def judge(values):
    """Pass and pin offset of each (group, test): every bit must pass, the largest offset counts."""
    result = {}
    for group, pins in GROUPS.items():
        for test in TESTS:
            flags = [values[pin, f"{test}_ok"] for pin in pins]
            if any(flag not in (0.0, 1.0) for flag in flags):
                raise SearchError(f"{group} {test}: pass flag not 0 or 1")
            offset = max(values[pin, f"{test}_ns"] for pin in pins)
            result[group, test] = (all(flag == 1.0 for flag in flags), offset)
    return result


def clock_to_output(values):
    """Slowest long-setup clock to output of each group's flops, ns."""
    return {group: max(max(values[pin, "cq_rise_ns"], values[pin, "cq_fall_ns"]) for pin in pins)
            for group, pins in GROUPS.items()}


def bisect(run, keys, low=LOW, high=HIGH, steps=STEPS):
    """Search every key at once for the smallest passing offset.

    run takes {key: offset} and gives {key: (passed, offset at the pin)}. Each key keeps its
    own bracket, failing below and passing above. The answer is the pin offset of the last
    pass, so it is never on the failing side of the bracket.
    """
    upper = dict.fromkeys(keys, high)
    lower = dict.fromkeys(keys, low)

    # check the upper end passes
    outcome = run(dict(upper))
    failing = [key for key in keys if not outcome[key][0]]
    if failing:
        raise SearchError(f"upper end {high * 1e9:.3f} ns fails for {failing}")
    answer = {key: outcome[key][1] for key in keys}

    # halve every bracket
    for _ in range(steps):
        middle = {key: (lower[key] + upper[key]) / 2 for key in keys}
        outcome = run(middle)
        for key in keys:
            passed, at_pin = outcome[key]
            if passed:
                upper[key] = middle[key]
                answer[key] = at_pin
            else:
                lower[key] = middle[key]

    # a bracket that never failed has not found its edge
    unbounded = [key for key in keys if lower[key] == low]
    if unbounded:
        raise SearchError(f"lower end {low * 1e9:.3f} ns not shown to fail for {unbounded}")
    return answer, upper


def rewrite(deck, header, netlist, offsets):
    """Deck text with the corner's header and netlist and the given source offsets."""
    lines = deck.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    seen = set()
    for line in lines[1:]:
        if line.startswith(".include $ROOT/"):
            continue
        if line.startswith(".param "):
            def replace(match):
                name = match.group(1)
                if name in offsets:
                    seen.add(name)
                    return f"{name}={offsets[name]:.4e}"
                return match.group(0)
            line = re.sub(r"(\w+)=(\S+)", replace, line)
        out.append(line)
    missing = sorted(set(offsets) - seen)
    if missing:
        raise SearchError(f"deck has no parameter {missing[0]}")
    return "\n".join(out) + "\n"


def parameter(key):
    group, test = key
    return f"{test}_{group}"


def spiceinit(header):
    """ngspice start-up file with the kit's compiled models beside the header's model files."""
    text = Path(header).read_text()
    match = re.search(r"^\.lib (\S+)/models/\S+", text, re.MULTILINE)
    if not match:
        raise SearchError(f"{header}: no model library line")
    osdi = sorted(Path(match.group(1), "osdi").glob("*.osdi"))
    if not osdi:
        raise SearchError(f"no compiled models in {match.group(1)}/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def search(folder, header, netlist):
    deck = DECK.read_text()
    (folder / ".spiceinit").write_text(spiceinit(header))
    keys = [(group, test) for group in GROUPS for test in TESTS]
    runs = []

    def run(offsets):
        index = len(runs)
        name = f"step{index}"
        text = rewrite(deck, header, netlist, {parameter(key): value for key, value in offsets.items()})
        (folder / f"{name}.sp").write_text(text)
        print(f"run {index}: ngspice {name}.sp", file=sys.stderr, flush=True)
        with open(folder / f"{name}.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        text = (folder / f"{name}.log").read_text()
        if code != 0:
            raise SearchError(f"{name}: ngspice exit {code}")
        values = parse(text)
        runs.append(values)
        return judge(values)

    answer, _ = bisect(run, keys)
    return answer, clock_to_output(runs[0])


def figures(answer, clock):
    """Setup and hold of each group, the worse of its rising and falling data."""
    lines = {}
    for group in GROUPS:
        lines[f"setup_{group}_ns"] = max(answer[group, "setup_rise"], answer[group, "setup_fall"])
        lines[f"hold_{group}_ns"] = max(answer[group, "hold_rise"], answer[group, "hold_fall"])
    lines["flop_clk_to_q_ns"] = max(clock.values())
    return lines


def read_logs(folders):
    """Figures of each run of the search under signoff sim output folders, by run folder name."""
    found = {}
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/input_timing/*/command.log")):
            values = dict((name, float(word)) for name, word in FIGURE.findall(log.read_text())
                          if re.fullmatch(r"[-+0-9.eE]+", word))
            found[log.parent.name] = values
    return found


def table(found):
    """Markdown table of setup and hold at every corner."""
    if not found:
        raise SearchError("no search results found")
    head = "| Corner | VDD (V) | T (C) |"
    rule = "|---|---|---|"
    for group in GROUPS:
        head += f" {group.upper()} setup | {group.upper()} hold |"
        rule += "---|---|"
    rows = [head, rule]
    for where, values in found.items():
        needed = ["vdd_v", "temp_c"] + [f"{kind}_{group}_ns" for group in GROUPS for kind in ("setup", "hold")]
        missing = [name for name in needed if name not in values]
        if missing:
            raise SearchError(f"{where}: no {missing[0]}")
        process = where.split("_")[0]
        row = f"| {process} | {values['vdd_v']:.2f} | {values['temp_c']:.0f} |"
        for group in GROUPS:
            row += f" {values[f'setup_{group}_ns']:.3f} | {values[f'hold_{group}_ns']:.3f} |"
        rows.append(row)
    return "\n".join(rows)


def main(argv):
    if argv[:1] == ["table"]:
        try:
            print(table(read_logs(argv[1:])))
        except SearchError as error:
            print(f"input_timing: {error}", file=sys.stderr)
            return 1
        print("setup and hold in ns at the pins, data to the rising CLK edge")
        return 0

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"input_timing: signoff environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        answer, clock = search(folder, header, netlist)
    except (SearchError, OSError) as error:
        print(f"input_timing: {error}", file=sys.stderr)
        return 1

    print(f"vdd_v = {vdd:.3f}")
    print(f"temp_c = {temp:.1f}")
    for (group, test), value in sorted(answer.items()):
        print(f"{test}_{group}_ns = {value:.4f}")
    for name, value in figures(answer, clock).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
