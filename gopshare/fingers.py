"""Merge the parallel fingers of an extracted netlist"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(value):
    return f"{value:.6g}"


def join_lines(text):
    """Cards with their continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def merge(text):
    """Fingers that share gate, bulk, source-drain pair, model and length become one device.

    The device keeps the summed width, junction areas and perimeters, and ng is the
    number of fingers. A device with all four terminals on one net is a dummy and is
    dropped. Every other card, capacitors included, is kept as it is."""
    cards = join_lines(text)
    groups = {}
    order = []
    out = []
    dropped = 0
    for card in cards:
        words = card.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise ValueError(f"unexpected word {word!r} in {card!r}")
                key, value = word.split("=", 1)
                params[key.lower()] = value
            if "l" not in params or "w" not in params:
                raise ValueError(f"no w or l in {card!r}")
            if drain == gate == source == bulk:
                dropped += 1
                continue
            fingers = int(params.get("ng", params.get("nf", "1")))
            key = (model, gate, bulk, frozenset((drain, source)), number(params["l"]),
                   round(number(params["w"]) / fingers, 12))
            if key not in groups:
                groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "model": model,
                               "params": dict(params), "sums": {name: 0.0 for name in SUMMED},
                               "fingers": 0}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["fingers"] += fingers
            for name in SUMMED:
                if name in params:
                    group["sums"][name] += number(params[name])
        else:
            out.append(card)

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for name in SUMMED:
            if name in params:
                params[name] = spice(group["sums"][name])
        params["ng"] = str(group["fingers"])
        params.pop("nf", None)
        text_params = " ".join(f"{name}={value}" for name, value in params.items())
        lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {text_params}")
    stats = {"devices": len(order), "fingers": sum(groups[key]["fingers"] for key in order),
             "dummies": dropped}
    return "\n".join(lines) + "\n", stats


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("out", help="merged netlist to write")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text, stats = merge(handle.read())
    header = ("* written by gopshare/fingers.py from " + args.netlist
              + f": {stats['fingers']} fingers in {stats['devices']} devices, "
              + f"{stats['dummies']} dummies dropped\n")
    with open(args.out, "w") as handle:
        handle.write(header + text)
    print(f"fingers: {stats['fingers']} fingers merged into {stats['devices']} devices, "
          f"{stats['dummies']} dummies dropped, {args.out}")


if __name__ == "__main__":
    sys.exit(main())
