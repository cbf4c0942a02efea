# ---------------------------------------------------------------------------
# flat_netlist.py  a top cell flattened as a flat extraction names it
# ---------------------------------------------------------------------------

RAILS = {"0", "gnd"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "body": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append(line)
    return cells


def flatten(text, top="vthref"):
    """The top cell with every device at its own level, renumbered X0, X1, ...

    An inner net takes its instance path joined by underscores (xptat_n2v),
    a pin of the top cell its own name.
    """
    cells = subcircuits(text)
    devices = []

    def walk(name, prefix, outside):
        def net(word):
            if word in RAILS:
                return word
            return outside.get(word, f"{prefix}{word}")

        for line in cells[name]["body"]:
            fields = line.lower().split()
            places = [index for index, field in enumerate(fields) if "=" not in field]
            if fields[0].startswith("x"):
                model = fields[places[-1]]
                nodes = [fields[index] for index in places[1:-1]]
                if model in cells:
                    walk(model, f"{prefix}{fields[0]}_",
                         dict(zip(cells[model]["pins"], map(net, nodes))))
                    continue
                rest = [model] + fields[places[-1] + 1:]
            else:
                count = 4 if fields[0].startswith("m") else 2
                nodes = fields[1:1 + count]
                rest = fields[1 + count:]
            devices.append((fields[0][0], [net(word) for word in nodes], rest))

    walk(top, "", {pin: pin for pin in cells[top]["pins"]})
    lines = [f".subckt {top} {' '.join(cells[top]['pins'])}"]
    for number, (letter, nodes, rest) in enumerate(devices):
        lines.append(" ".join([f"{letter.upper()}{number}", *nodes, *rest]))
    return "\n".join(lines + [".ends", ""])
