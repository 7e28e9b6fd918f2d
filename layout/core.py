#!/usr/bin/env python3
"""Shared core layout"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = ["cells/core.spice", "cells/ota.spice", "cells/cmfb.spice"]
PORTS = ("s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1 ph_i1b ph_i2 ph_i2b ph_rst ph_rstb "
         "pd pdb vbp vbpc vbn vbcm vdda vssa").split()

# layers (layer, datatype)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# slot grid for the vertical Metal3 jumpers: upper row on 1.2 k, lower row half a pitch over
PITCH = 1.2
MAX_FINGER = 10.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
WIRE = 0.3
VIA_SIZE = 0.19


# --- schematic ---------------------------------------------------------------------------

def read_subckts(paths):
    """Subcircuits of the listed files as {name: (ports, [cards])}."""
    subckts = {}
    current = None
    for path in paths:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            raw = raw.split(";")[0].rstrip()
            if not raw or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                subckts[current] = (words[2:], [])
            elif key == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(words)
    return subckts


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def flatten(subckts, name, nets, prefix, devices):
    ports, cards = subckts[name]
    table = dict(zip(ports, nets))
    for words in cards:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        mapped = [table.get(pin, prefix + pin) for pin in pins]
        inst = prefix + words[0].lower()
        if model in subckts:
            flatten(subckts, model, mapped, inst + ".", devices)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[inst] = {"kind": "nmos" if model.endswith("nmos") else "pmos",
                             "d": mapped[0], "g": mapped[1], "s": mapped[2], "b": mapped[3],
                             "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6,
                             "ng": int(params.get("ng", "1"))}
        elif model == "cap_cmim":
            devices[inst] = {"kind": "cmim", "top": mapped[0], "bottom": mapped[1],
                             "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6}
        elif model == "cparasitic":
            continue
        else:
            raise SystemExit(f"{inst}: no layout for model {model}")


def schematic_devices():
    subckts = read_subckts(SCHEMATIC)
    devices = {}
    flatten(subckts, "core", PORTS, "", devices)
    short = {}
    for name, device in devices.items():
        for key in ("d", "g", "s", "b", "top", "bottom"):
            if key in device:
                device[key] = shorten(device[key])
        short[shorten(name)] = device
    return short


def shorten(name):
    return name.replace("xota.xamp.", "ota.").replace("xota.", "ota.").replace("xcmfb.", "cmfb.")


# --- PCells -------------------------------------------------------------------------------

def fingers(device):
    """Fingers drawn: the schematic's finger width where it is at most 10 um."""
    count = device["ng"]
    if device["w"] / count > MAX_FINGER + 1e-9:
        count = math.ceil(device["w"] / MAX_FINGER - 1e-9)
    return count


def um(number):
    text = f"{number:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def pcell_key(kind, params):
    return kind + "_" + "_".join(f"{k}{v}" for k, v in params).replace(".", "p").replace("u", "")


def make_pcells(requests, folder):
    """Run KLayout once per PCell, one at a time, because the kit's PCell library writes a fixed file in /tmp."""
    os.makedirs(folder, exist_ok=True)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

    def run(item):
        key, (kind, params) = item
        out = os.path.join(folder, key + ".gds")
        if os.path.exists(out):
            return out
        local = dict(env, PCELL=kind, PCELL_NAME=key, PCELL_OUT=out[:-4] + ".tmp.gds",
                     PCELL_PARAMS=",".join(f"{k}={v}" for k, v in params))
        result = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcell.py")],
                                env=local, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(out[:-4] + ".tmp.gds"):
            raise SystemExit(f"KLayout failed on {key}:\n{result.stdout}{result.stderr}")
        os.replace(out[:-4] + ".tmp.gds", out)
        print(f"layout: PCell {key}", flush=True)
        return out

    with ThreadPoolExecutor(max_workers=1) as pool:
        list(pool.map(run, sorted(requests.items())))
    cells = {}
    for key in requests:
        library = gdstk.read_gds(os.path.join(folder, key + ".gds"))
        cell = library.top_level()[0]
        cell.name = key
        for label in list(cell.labels):
            cell.remove(label)
        cells[key] = cell
    return cells


# --- drawing helpers ----------------------------------------------------------------------

class Drawing:
    def __init__(self, top):
        self.top = top
        self.jumpers = []          # (x, y_stack, net, row)
        self.tabs = []             # (x, y, net, metal) for cap tabs that land on a track

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y):
        half = VIA_SIZE / 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def pad(self, metal, x, y, wide=0.3, tall=0.5):
        self.box(METAL[metal], x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)


def transform(x, y, origin, mirror_x, flip_y):
    """Local block coordinates to the layout's."""
    return origin[0] + (-x if mirror_x else x), origin[1] + (-y if flip_y else y)


# --- blocks -------------------------------------------------------------------------------

def mos_geometry(cell):
    """Strips, gates and Activ of a MOS PCell as drawn: narrow fingers get a wider pitch."""
    def boxes(layer):
        return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    strips = sorted({round((a[0] + b[0]) / 2, 4) for a, b in boxes(METAL[1])})
    gates = boxes(GATPOLY)
    polys = sorted({round((a[0] + b[0]) / 2, 4) for a, b in gates})
    activ = boxes(ACTIV)
    return {"strips": strips, "polys": polys, "poly_bottom": min(a[1] for a, b in gates),
            "width": max(b[0] for a, b in activ), "finger": max(b[1] for a, b in activ),
            "strip_top": max(b[1] for a, b in boxes(METAL[1]))}


def slots_needed(width):
    return max(3, math.ceil((width - 0.9) / PITCH - 1e-9) + 1)


def draw_mos(draw, cells, device, key, first_slot, slots, row, mirror_x, base_y):
    """A MOS block: PCell, gate bar, source bar, drain bar, one jumper stack per terminal.

    Local frame: Activ from y 0 to the finger width, gate bar below, source bar above,
    the channel below. The lower row is flipped so that its channel lies above it."""
    shape = mos_geometry(cells[key])
    finger, width, strips, polys = shape["finger"], shape["width"], shape["strips"], shape["polys"]
    # a finger under 0.5 um leaves no room for the drain's via pad inside the Activ
    top = max(finger, 0.5)
    offset = 0.6 if row == "lower" else 0.0
    flip = row == "lower"
    slot_x = [first_slot * PITCH + offset + k * PITCH for k in range(slots)]
    left = slot_x[0] - 0.45
    right = slot_x[-1] + 0.45
    centre = (left + right) / 2
    # place the device centred in its block; the x mirror is about the block centre
    dev_x0 = centre - width / 2

    def point(x, y):
        gx = x if not mirror_x else 2 * centre - x
        gy = base_y - y if flip else base_y + y
        return gx, gy

    def rect(layer, x0, y0, x1, y1):
        ax, ay = point(x0, y0)
        bx, by = point(x1, y1)
        draw.box(layer, ax, ay, bx, by)

    rotation = 0.0
    reflection = False
    if mirror_x and flip:
        rotation = math.pi
    elif mirror_x:
        rotation, reflection = math.pi, True
    elif flip:
        reflection = True
    ox, oy = point(dev_x0, 0.0)
    draw.top.add(gdstk.Reference(cells[key], (ox, oy), rotation=rotation, x_reflection=reflection))

    # gate: poly bar across the fingers, a contact on each, Metal1 over the bar
    half = max(device["l"] / 2, 0.15)
    rect(GATPOLY, dev_x0 + polys[0] - half, -0.48, dev_x0 + polys[-1] + half, -0.18)
    if shape["poly_bottom"] > -0.18:
        for x in polys:
            rect(GATPOLY, dev_x0 + x - device["l"] / 2, -0.18, dev_x0 + x + device["l"] / 2,
                 shape["poly_bottom"] + 0.01)
    for x in polys:
        rect(CONT, dev_x0 + x - 0.08, -0.41, dev_x0 + x + 0.08, -0.25)
    rect(METAL[1], left, -0.52, right, -0.22)

    # sources: even strips up to a Metal1 bar above the Activ
    sources = strips[0::2]
    drains = strips[1::2]
    for x in sources:
        rect(METAL[1], dev_x0 + x - 0.08, shape["strip_top"] - 0.05, dev_x0 + x + 0.08, top + 0.22)
    rect(METAL[1], left, top + 0.22, right, top + 0.52)

    # drains: odd strips through Via1 to a Metal2 bar across the middle of the Activ
    middle = top / 2
    for x in drains:
        rect(METAL[1], dev_x0 + x - 0.145, middle - 0.25, dev_x0 + x + 0.145, middle + 0.25)
        rect(VIA[1], dev_x0 + x - 0.095, middle - 0.095, dev_x0 + x + 0.095, middle + 0.095)
    rect(METAL[2], left, middle - 0.15, right, middle + 0.15)

    # jumper stacks: gate at the block's inner slot, drain in the middle, source outer
    order = list(range(slots))
    inner_first = order[::-1] if mirror_x else order
    gate_slot, source_slot = inner_first[0], inner_first[-1]
    drain_slot = inner_first[len(inner_first) // 2]
    stacks = ((gate_slot, -0.37, device["g"], True),
              (drain_slot, middle, device["d"], False),
              (source_slot, top + 0.37, device["s"], True))
    for slot, y, net, from_metal1 in stacks:
        x = slot_x[slot]
        local_x = x if not mirror_x else 2 * centre - x
        gx, gy = point(local_x, y)
        if from_metal1:
            draw.via(1, gx, gy)
            pad_y = y - 0.1 if y < 0 else y + 0.1
            px, py = point(local_x, pad_y)
            draw.pad(2, px, py, 0.3, 0.5)
        draw.via(2, gx, gy)
        draw.jumpers.append((gx, gy, net, row))
    return left, right, top, centre - width / 2, centre + width / 2


def draw_tap(draw, cells, key, net, first_slot, row, base_y, height):
    offset = 0.6 if row == "lower" else 0.0
    x = first_slot * PITCH + offset
    flip = row == "lower"
    y0 = base_y - height if flip else base_y
    draw.top.add(gdstk.Reference(cells[key], (x - 0.5, y0)))
    gy = base_y - 0.4 if flip else base_y + 0.4
    draw.via(1, x, gy)
    draw.pad(2, x, gy, 0.3, 0.5)
    draw.via(2, x, gy)
    draw.jumpers.append((x, gy, net, row))
    return x - 0.5, x + 0.5


def draw_cap(draw, cells, key, device, origin, mirror_x):
    """A MIM over the channel: Metal5 tab for the bottom plate, TopMetal1 tab for the top."""
    size = device["w"]
    x0, y0 = origin
    if mirror_x:
        draw.top.add(gdstk.Reference(cells[key], (x0 + size, y0), rotation=math.pi, x_reflection=True))
    else:
        draw.top.add(gdstk.Reference(cells[key], (x0, y0)))

    def local(x):
        return x0 + size - x if mirror_x else x0 + x

    # bottom plate tab on the outer side, top plate tab on the inner side
    return {"bottom": local(-1.4), "top": local(size + 2.2), "local": local, "y0": y0, "size": size}


def finish_cap(draw, cap, bottom_y, top_y, bottom_net, top_net):
    local, size, y0 = cap["local"], cap["size"], cap["y0"]
    if not (y0 - 2.0 < bottom_y < y0 + size + 2.0 and y0 + 1.3 < top_y < y0 + size - 1.3):
        raise SystemExit(f"cap tabs out of reach: {bottom_net} {top_net}")
    # bottom plate: Metal5 tab from the plate's margin, Via4 down to the track; a track
    # beyond the plate's edge is reached by running the tab along the margin to it
    low, high = bottom_y - 0.3, bottom_y + 0.3
    if bottom_y < y0 + 0.3:
        high = y0 + 1.0
    elif bottom_y > y0 + size - 0.3:
        low = y0 + size - 1.0
    draw.box(METAL[5], local(-0.6), low, local(-1.75), high)
    draw.via(4, local(-1.4), bottom_y)
    draw.tabs.append((local(-1.4), bottom_y, bottom_net))
    # top plate: TopMetal1 tab to a Metal5 pad beside the plate, TopVia1 and Via4
    draw.box(TOPMETAL1, local(size - 1.5), top_y - 0.85, local(size + 2.9), top_y + 0.85)
    draw.box(METAL[5], local(size + 1.4), top_y - 0.45, local(size + 3.0), top_y + 0.45)
    tv = local(size + 1.8)
    draw.box(TOPVIA1, tv - 0.21, top_y - 0.21, tv + 0.21, top_y + 0.21)
    draw.via(4, local(size + 2.7), top_y)
    draw.tabs.append((local(size + 2.7), top_y, top_net))


# --- floor plan ---------------------------------------------------------------------------

# Upper row: PMOS, gates toward the channel below. Lower row: NMOS, flipped.
# Each side is listed from the axis outward; the left side is drawn mirrored.
# "tap:NET" is a well or substrate tap, "gap" an empty slot.
ISLAND = ["ota.xmin1:1", "ota.xmin2:1", "dummy", "tap:ota.tail"]
# The upper row's jumpers sit 0.6 um off the lower row's. The PMOS precharge switches of
# the CMFB banks (gates ph_i1 and ph_i2) sit beyond the tail source, so that the small bank
# switches below have the tail source's short jumpers to vdda, vbp and the tail beside their
# cam, cbm and cmc jumpers. Above them the precharge gates' jumpers ran 29 um beside the bank
# plates' jumpers (ph_i1 4.2 fF onto cam against 1.4 fF from ph_i1b; 0.65 against 0.73 fF now).
UPPER_LEFT = ISLAND + ["gap", "gap", "gap", "ota.xmptp", "xso1pp", "xso2pp", "cmfb.xsa1p", "cmfb.xsb1p",
                       "cmfb.xzpp", "tap:vdda", "cmfb.xra1p", "cmfb.xrb1p", "tap:vdda", "ota.xmtail:1",
                       "ota.xmglp", "cmfb.xsr1p", "tap:vdda"]
UPPER_RIGHT = ["ota.xmin1:2", "ota.xmin2:2", "dummy", "tap:ota.tail",
               "gap", "gap", "gap", "ota.xmptn", "xso1np", "xso2np", "cmfb.xsa2p", "cmfb.xsb2p",
               "cmfb.xznp", "tap:vdda", "cmfb.xra2p", "cmfb.xrb2p", "tap:vdda", "ota.xmtail:2",
               "ota.xmgln", "tap:vdda"]
LOWER_LEFT = ["xsi1p", "xsi2p", "xsrn", "xsrd:1", "ota.xmncp", "ota.xmgp", "xso1pn", "xso2pn",
              "cmfb.xsa1n", "cmfb.xsb1n", "cmfb.xzpn", "tap:vssa", "ota.xmbfp", "ota.xmbcp",
              "cmfb.xsa3n", "cmfb.xda3n", "cmfb.xsb3n", "cmfb.xdb3n", "cmfb.xzc", "tap:vssa", "cmfb.xra1n", "cmfb.xrb1n",
              "cmfb.xsr1n", "tap:vssa"]
LOWER_RIGHT = ["xsi1n", "xsi2n", "xsrp", "xsrd:2", "ota.xmncn", "ota.xmgn", "xso1nn", "xso2nn",
               "cmfb.xsa2n", "cmfb.xsb2n", "cmfb.xznn", "tap:vssa", "ota.xmbfn", "ota.xmbcn",
               "cmfb.xra3n", "cmfb.xdra3n", "cmfb.xrb3n", "cmfb.xdrb3n", "cmfb.xsr2", "tap:vssa", "cmfb.xra2n", "cmfb.xrb2n",
               "tap:vssa"]
# capacitors over the channel, from the axis outward; the left ones mirrored
CAPS_LEFT = ["cmfb.xccp", "cmfb.xcap", "cmfb.xcbp", "ota.xcgp", "xcn1p", "xcn2p"]
CAPS_RIGHT = ["cmfb.xccn", "cmfb.xcan", "cmfb.xcbn", "ota.xcgn", "xcn1n", "xcn2n"]
CAP_GAP = 4.0
# Channel tracks. A pair whose halves stay on their own sides shares one track, the
# p net left of the axis and the n net right of it, so that both see mirrored neighbours.
# The input and folding nodes cross the axis (common centroid) and get tracks of their
# own with empty tracks around them. Nets of the lower row alone sit at the bottom, of the
# upper row alone at the top, and the capacitors' nets together in the middle. The band
# ends in VCM, a driven quiet net, so that no phase line runs beside a bank's floating
# bottom plate (beside ph_i2b it took 22.7 fF, and the output common mode offset was 70 mV
# at tt against 19 mV with VCM between them).
# The integrator outputs x1 and x2 cross the axis to reach the neutralizing capacitors on
# the other side, so each gets a track of its own, one or two tracks from the outputs', as
# near as the capacitors' tabs reach.
SPLIT = [("outp", "outn"), ("s1p", "s1n"), ("s2p", "s2n"),
         ("ota.gbp", "ota.gbn"), ("cmfb.ap", "cmfb.an"), ("cmfb.bp", "cmfb.bn")]
CROSSING = ["inp", "inn", "ota.foldp", "ota.foldn"]
TRACKS_CAPS = [["vssa"], ["ota.gbp", "ota.gbn"], [], ["x2p"], ["x1p"], ["outp", "outn"], ["x1n"], ["x2n"],
               [], ["cmc"], ["cmfb.ap", "cmfb.an"],
               ["cmfb.cam"], ["cmfb.bp", "cmfb.bn"], ["cmfb.cbm"], ["vcm"]]
# The phase and power-down lines take the lowest tracks, so that the gate jumpers of the
# lower row's switches are the shortest, then the quiet bias lines, then the summing nodes.
# This order is kept because it gave the smaller common-mode offset (4.7 mV at tt against
# 13 mV with the tracks in their former order), not because it removed the coupling onto
# the bank plates: moved alone, it raised cam's coupling to ph_i1 from 4.2 to 5.9 fF. That
# coupling came from the upper row (see the note at the rows).
LOWER_FIRST = ["ph_i1", "ph_i1b", "ph_i2", "ph_i2b", "ph_rst", "ph_rstb", "pd", "pdb",
               "vbn", "vcmi", "cmfb.refc"]
TAP_HEIGHT = 2.0
STRIP_OFFSET = 11.0
STRIP_HEIGHT = 1.0


def split_devices(devices):
    """Halve the input pair for the common centroid, and the tail and the input short for the two sides."""
    for name in ("ota.xmin1", "ota.xmin2", "ota.xmtail", "xsrd"):
        device = devices.pop(name)
        for half in (1, 2):
            devices[f"{name}:{half}"] = dict(device, w=device["w"] / 2, ng=max(1, device["ng"] // 2))
    pair = devices["ota.xmin1:1"]
    devices["dummy"] = dict(pair, d="ota.tail", g="ota.tail", s="ota.tail", b="ota.tail",
                            w=2 * pair["w"] / pair["ng"], ng=2)
    return devices


def build(out, pcell_folder):
    devices = split_devices(schematic_devices())

    # one PCell per distinct device
    requests = {}
    keys = {}
    for name, device in devices.items():
        if device["kind"] == "cmim":
            params = (("w", um(device["w"])), ("l", um(device["l"])))
        else:
            count = fingers(device)
            params = (("w", um(device["w"])), ("l", um(device["l"])), ("ng", str(count)))
        key = pcell_key(device["kind"], params)
        requests[key] = (device["kind"], params)
        keys[name] = key
    for net_kind in ("ptap1", "ntap1"):
        params = (("w", "1u"), ("l", um(TAP_HEIGHT)))
        requests[pcell_key(net_kind, params)] = (net_kind, params)
    cells = make_pcells(requests, pcell_folder)
    tap_key = {"ptap1": pcell_key("ptap1", (("w", "1u"), ("l", um(TAP_HEIGHT)))),
               "ntap1": pcell_key("ntap1", (("w", "1u"), ("l", um(TAP_HEIGHT))))}

    used = set()
    for row in (UPPER_LEFT, UPPER_RIGHT, LOWER_LEFT, LOWER_RIGHT, CAPS_LEFT, CAPS_RIGHT):
        used.update(name for name in row if name not in ("gap",) and not name.startswith("tap:"))
    missing = set(devices) - used
    if missing:
        raise SystemExit(f"devices not placed: {sorted(missing)}")

    library = gdstk.Library("gopshare_core", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("core")
    draw = Drawing(top)
    rows = {}
    for row, names in (("upper", UPPER_LEFT + UPPER_RIGHT), ("lower", LOWER_LEFT + LOWER_RIGHT)):
        for name in names:
            if name.startswith("tap:"):
                rows.setdefault(name[4:], set()).add(row)
            elif name != "gap":
                for terminal in ("d", "g", "s"):
                    rows.setdefault(devices[name][terminal], set()).add(row)
    for net in PORTS:
        rows.setdefault(net, set())
    in_band = {net for group in TRACKS_CAPS for net in group}
    partner = {n: p for p, n in SPLIT}
    free = sorted(set(rows) - in_band - set(CROSSING) - set(partner))

    def group(net):
        for p, n in SPLIT:
            if net == p:
                return [p, n]
        return [net]

    bottom = [group(net) for net in LOWER_FIRST if net in free]
    free = [net for net in free if net not in LOWER_FIRST]
    lower = [group(net) for net in free if rows[net] == {"lower"}]
    upper = [group(net) for net in free if rows[net] == {"upper"}]
    both = [group(net) for net in free if rows[net] not in ({"lower"}, {"upper"})]
    crossing = [[]]
    for net in CROSSING:
        crossing += [[net], []]
    tracks = bottom + lower + both[: len(both) // 2] + crossing + TRACKS_CAPS + both[len(both) // 2:] + upper
    track_y = {net: TRACK_PITCH * (i + 1) for i, names in enumerate(tracks) for net in names}
    channel = TRACK_PITCH * (len(tracks) + 1)
    upper_y = channel + 0.8
    lower_y = -0.8
    print(f"layout: {len(devices)} devices, {len(tracks)} tracks", flush=True)

    # rows
    wells = []
    strip_jumpers = []
    lower_extent = []
    for row, sides in (("upper", (UPPER_LEFT, UPPER_RIGHT)), ("lower", (LOWER_LEFT, LOWER_RIGHT))):
        base = upper_y if row == "upper" else lower_y
        for side, names in zip(("left", "right"), sides):
            mirror = side == "left"
            # the slot next to the axis: the upper row keeps x = 0 free
            slot = -1 if mirror else (1 if row == "upper" else 0)
            previous = None
            for name in names:
                if name == "gap":
                    count, extent, net = 1, None, None
                    previous = None
                elif name.startswith("tap:"):
                    count = 3
                    net = name[4:]
                    first = slot - count + 1 if mirror else slot
                    kind = "ntap1" if row == "upper" else "ptap1"
                    extent = draw_tap(draw, cells, tap_key[kind], net, first + 1, row, base, TAP_HEIGHT)
                    extent = extent + (TAP_HEIGHT,)
                    previous = None
                    offset = 0.6 if row == "lower" else 0.0
                    outer = first if mirror else first + 2
                    strip_jumpers.append((row, net, outer * PITCH + offset))
                else:
                    device = devices[name]
                    width = mos_geometry(cells[keys[name]])["width"]
                    count = slots_needed(width)
                    first = slot - count + 1 if mirror else slot
                    extent = draw_mos(draw, cells, device, keys[name], first, count, row, mirror, base)
                    net = device["b"]
                    # bridge the p+ implant between neighbouring PMOS, where a notch under 0.31 um is illegal
                    if row == "upper" and previous is not None:
                        inner = (extent[3], extent[4])
                        low, high = (previous[1], inner[0]) if previous[1] < inner[0] else (inner[1], previous[0])
                        height = min(previous[2], extent[2])
                        draw.box(PSD, low - 0.2, base - 0.3, high + 0.2, base + height + 0.3)
                    previous = (extent[3], extent[4], extent[2]) if row == "upper" else None
                    extent = extent[:3]
                if extent and row == "upper":
                    wells.append((extent[0], extent[1], extent[2], net))
                if extent and row == "lower":
                    lower_extent += [extent[0], extent[1]]
                slot = slot - count if mirror else slot + count

    # n-wells: one for each run of blocks on the same body net
    wells.sort()
    runs = []
    for left, right, height, net in wells:
        if runs and runs[-1][3] == net:
            runs[-1] = (runs[-1][0], right, max(runs[-1][2], height), net)
        else:
            runs.append((left, right, height, net))
    # tap strips along the rows' outer edges, tied through the tap blocks' outer slots
    strips = [("upper", left, right, net) for left, right, height, net in runs]
    strips.append(("lower", min(lower_extent), max(lower_extent), "vssa"))
    strip_cells = {}
    for row, left, right, net in strips:
        kind = "ntap1" if row == "upper" else "ptap1"
        params = (("w", um(right - left)), ("l", um(STRIP_HEIGHT)))
        strip_cells[(row, left, right)] = (pcell_key(kind, params), (kind, params))
    cells.update(make_pcells(dict(strip_cells.values()), pcell_folder))
    for row, left, right, net in strips:
        key = strip_cells[(row, left, right)][0]
        if row == "upper":
            y0 = upper_y + STRIP_OFFSET
            draw.box(NWELL, left - 0.1, upper_y - 0.35, right + 0.1, y0 + STRIP_HEIGHT + 0.35)
            stack_y = y0 + STRIP_HEIGHT / 2
        else:
            y0 = lower_y - STRIP_OFFSET - STRIP_HEIGHT
            stack_y = y0 + STRIP_HEIGHT / 2
        draw.top.add(gdstk.Reference(cells[key], (left, y0)))
        for strip_row, strip_net, x in strip_jumpers:
            if strip_row == row and strip_net == net and left < x < right:
                draw.via(1, x, stack_y)
                draw.pad(2, x, stack_y, 0.3, 0.5)
                draw.via(2, x, stack_y)
                draw.jumpers.append((x, stack_y, net, row))

    # capacitors over the channel
    for side, names in (("left", CAPS_LEFT), ("right", CAPS_RIGHT)):
        mirror = side == "left"
        x = -CAP_GAP / 2 if mirror else CAP_GAP / 2
        for name in names:
            device = devices[name]
            size = device["w"]
            top_y = track_y[device["top"]]
            y0 = top_y - size / 2
            span = size + 1.75 + 3.0
            # the left tab (bottom plate when not mirrored) starts 1.75 left of the plate
            x0 = x - span + 3.0 if mirror else x + 1.75
            cap = draw_cap(draw, cells, keys[name], device, (x0, y0), mirror)
            finish_cap(draw, cap, track_y[device["bottom"]], top_y, device["bottom"], device["top"])
            x = x - span - CAP_GAP if mirror else x + span + CAP_GAP

    # jumpers down or up to the tracks, Via3 onto the track
    reach = {}
    for x, y, net, row in draw.jumpers:
        ty = track_y[net]
        if row == "upper":
            draw.box(METAL[3], x - WIRE / 2, ty - 0.15, x + WIRE / 2, y + 0.15)
        else:
            draw.box(METAL[3], x - WIRE / 2, y - 0.15, x + WIRE / 2, ty + 0.15)
        draw.via(3, x, ty)
        reach.setdefault(net, []).append(x)
    for x, y, net in draw.tabs:
        reach.setdefault(net, []).append(x)

    # tracks, with the ports labelled at their left ends; a port with no device gets a stub
    start = min(min(xs) for xs in reach.values()) - 2.0
    drawn = {}
    for net in track_y:
        xs = reach.get(net, [])
        if not xs and net not in PORTS:
            continue
        if not xs:
            xs = [start]
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        x1 = max(x1, x0 + 1.0)
        y = track_y[net]
        for other, (left, right) in drawn.items():
            if track_y[other] == y and x0 < right + 0.3 and left < x1 + 0.3:
                raise SystemExit(f"tracks of {net} and {other} overlap")
        drawn[net] = (x0, x1)
        draw.box(METAL[4], x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in PORTS:
            top.add(gdstk.rectangle((x0, y - 0.15), (x0 + 0.5, y + 0.15), layer=50, datatype=2))
            top.add(gdstk.Label(net, (x0 + 0.25, y), layer=50, texttype=25))

    library.add(top)
    for cell in top.dependencies(True):
        library.add(cell)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "core.gds"))
    args = parser.parse_args()
    folder = os.path.join(os.path.dirname(args.out), "pcells")
    os.makedirs(folder, exist_ok=True)
    build(args.out, folder)


if __name__ == "__main__":
    sys.exit(main())
