"""SPICE netlist ports"""


class NetlistError(ValueError):
    pass


def subcircuit_ports(text, name):
    """Port names of the first subcircuit called name, continuation lines joined."""
    words = None
    for line in text.splitlines():
        fields = line.split()
        if words is not None:
            if fields[:1] != ["+"]:
                break
            words += fields[1:]
        elif len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            words = fields[2:]
    if words is None:
        raise NetlistError(f"no subcircuit {name}")

    # ports end where the parameters begin
    ports = []
    for word in words:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    return ports
