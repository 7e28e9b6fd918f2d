"""Device counts of a SPICE netlist"""
import re

MOSFET_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", line)[0]
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def instance_model(line):
    """Subcircuit or model name of an X instance: the last token before the parameters."""
    tokens = line.replace("=", " = ").split()
    if "=" in tokens:
        tokens = tokens[:tokens.index("=") - 1]
    if len(tokens) < 2:
        raise ValueError(f"instance without a subcircuit: {line}")
    return tokens[-1]


def count_mosfets(texts, top):
    """MOSFETs under subcircuit top, each instance of a kit MOSFET counted once.

    texts is a list of netlist texts that together define every subcircuit; top may
    be None to count the devices outside any subcircuit.
    """
    subckts = {}
    toplevel = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = []
                subckts[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current.append(line)
            else:
                toplevel.append(line)
    if top is not None and top.lower() not in subckts:
        raise ValueError(f"subcircuit {top} not found")

    memo = {}

    def count(lines, stack):
        total = 0
        for line in lines:
            if line.startswith("m"):
                total += 1
            elif line.startswith("x"):
                model = instance_model(line)
                if model in MOSFET_MODELS:
                    total += 1
                elif model in subckts:
                    if model in stack:
                        raise ValueError(f"subcircuit {model} instantiates itself")
                    if model not in memo:
                        memo[model] = count(subckts[model], stack + (model,))
                    total += memo[model]
        return total

    if top is None:
        return count(toplevel, ())
    return count(subckts[top.lower()], (top.lower(),))
