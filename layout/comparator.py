#!/usr/bin/env python3
# Comparator core and bias layout

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PORTS = "avdd avss vbp inp inn clk cmp_en en ln rst dec".split()
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "nbulay": (32, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
GRID = 0.005
PIN_PITCH = 1.2
TRACK_PITCH = 0.6
SEGMENT_HEIGHT = 70.0
TAP_REACH = 14.0
WELL_GAP = {"same": 0.5, "sub": 1.0, "other": 1.9}

# The top row holds the cross-quad and the pMOS of the preamplifier, the bottom row the output stage with
# the low-noise loads at its ends. The output stage is one core that holds the latch and every device on
# the preamplifier outputs, so that outp and outn never leave its own short channel. Slots are mirrored
# pairs from the axis outwards, left then right; "after" lists each side's other devices.
QUAD_TOP = [("B", "A"), ("A", "B"), ("D", "D")]
QUAD_BOTTOM = [("A", "B"), ("B", "A"), ("D", "D")]
FLOORPLAN = {
    "centre": {"top": "quad", "bottom": "stage"},
    "slots": {
        "top": [("pre.XMka", "pre.XMkb"), ("pre.XMsen", "pre.XMsln"), ("pre.XMt1", "pre.XMt2"), ("pre.XMt3", "pre.XMt4"),
                ("pre.XMt5", "pre.XMt6")],
        "bottom": [("ptap", "ptap"), ("pre.XRln", "pre.XRlp")],
    },
    "after": {"top": [["pre.*"], ["lat.*"]], "bottom": [["pre.*"], ["lat.*"]]},
}
STAGE = {
    "centre": {"top": "pre.XMrst", "bottom": "lat.XMt"},
    "slots": {
        "top": [("pre.XMlrn", "pre.XMlrp"), ("ptap", "ptap"), ("lat.XM2", "lat.XM1"), ("pre.XMc1", "pre.XMc2"), ("pre.XMsdn", "pre.XMsdp"),
                ("pre.XRn", "pre.XRp"), ("pre.XCln", "pre.XClp"), ("pre.XMlcn", "pre.XMlcp"), ("lat.XCib", "lat.XCia")],
        "bottom": [("lat.XM4", "lat.XM3"), ("lat.XMbbp", "lat.XMbap"), ("lat.XM6", "lat.XM5"), ("lat.XMr2", "lat.XMr1"),
                   ("lat.XMr4", "lat.XMr3"), ("lat.XMbbn", "lat.XMban")],
    },
}
# The bias block has the start-up branch and the enable buffers on the left and the core on the right, each
# side from the axis outwards, so that the start-up nodes stay short.
BIAS = {
    "top": [["XMARM", "XMDEF", "XMSW", "XMBP2", "XMBP1"], ["XMP3", "XMP4", "XMP1", "XMP2", "XMCP"]],
    "bottom": [["XMINJ", "XMSEN", "XMHOLD", "XMCLR", "XMBN2", "XMBN1"],
               ["XMN1", "XMN2A", "XMN2B", "XMN2C", "XMN2D", "XMN2E", "XMN2F", "XMN2G", "XMN2H", "XMCN", "XMRS", "XR1"]],
}
QUIET = [("pre.drn", "pre.drp"), ("pre.lnrn", "pre.lnrp"), ("lat.outb_b", "lat.outa_b")]
# Two mirrored nets that both cross the axis take two tracks, with this net between them, so that both
# lie equally near to it.
BETWEEN = {frozenset(("lat.outa", "lat.outb")): "lat.strobe_b", frozenset(("inp", "inn")): "pre.common"}
CRITICAL = {"outp", "outn", "pre.drn", "pre.drp", "pre.common", "pre.lncp", "pre.lncn"}


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# netlists

def subcircuits(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    found, name = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "items": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found[name]["items"].append({"name": words[0], "nets": plain[:-1], "model": plain[-1], "params": params})
    return found


def flat_devices():
    library = {}
    for cell in ("comparator", "preamp", "latch"):
        library.update(subcircuits(ROOT / "cells" / f"{cell}.spice"))
    devices = []
    for item in library["comparator"]["items"]:
        child = library[item["model"]]
        outer = dict(zip(child["ports"], item["nets"]))
        prefix = {"preamp": "pre", "latch": "lat"}[item["model"]]
        for device in child["items"]:
            nets = [outer.get(net, f"{prefix}.{net}") for net in device["nets"]]
            devices.append({**device, "name": f"{prefix}.{device['name']}", "nets": nets})
    return devices


# shapes

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def via(self, cut, x, y, below, above, long_axis="y"):
        half = 0.095
        self.box(cut, x - half, y - half, x + half, y + half)
        for metal, side in ((below, 0.01 if below == "m1" else 0.005), (above, 0.005)):
            across, along = half + side, half + 0.05
            if long_axis == "y":
                self.box(metal, x - across, y - along, x + across, y + along)
            else:
                self.box(metal, x - along, y - across, x + along, y + across)


class Item:
    """A piece of a row, drawn with its pins at y = 0 and its body above."""

    def __init__(self, cell, pins, kind, well=None):
        self.cell, self.pins, self.kind, self.well = cell, pins, kind, well
        self.slot, self.gap, self.run = None, 0.0, cell.name
        box = cell.dbbox()
        self.left, self.right = box.left, box.right
        self.axis = (self.left + self.right) / 2


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"the kit's PCell {name} could not be made")
    return cell


def mos_item(layout, name, model, w, l, ng, drain, gate, source, well, centred=False):
    single = w / ng
    if single < 0.3 and abs(single / 0.01 - round(single / 0.01)) > 1e-6:
        raise SystemExit(f"{name}: a finger of {single:.4f} um is under 0.3 um and no multiple of 10 nm")
    device = pcell(layout, "pmos" if model.endswith("pmos") else "nmos", w=f"{w:.4f}u", l=f"{l:.4f}u", ng=ng)
    cell = layout.create_cell(f"dev_{name}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0.45)))
    draw = Canvas(layout, cell)
    stripes = sorted({round(shape.bbox().center().x * layout.dbu, 3) for shape in device.shapes(layout.layer(8, 0)).each()})
    pins = []

    # take sources and drains down
    for index, x in enumerate(stripes):
        draw.box("m1", x - 0.105, 0.05, x + 0.105, 0.55)
        draw.via("via1", x, 0.2, "m1", "m2")
        draw.box("m2", x - 0.1, 0.0, x + 0.1, 0.3)
        pins.append((x, source if index % 2 == 0 else drain))

    # join the gates above
    # A device on the axis of a row takes its gate at both ends, so that the gate net stays symmetric.
    right = max(shape.bbox().right for shape in device.shapes(layout.layer(5, 0)).each()) * layout.dbu
    # A finger under 0.3 um has taller contact heads, and the gate strap clears them.
    active = max(shape.bbox().top for shape in device.shapes(layout.layer(1, 0)).each()) * layout.dbu
    gy = 0.45 + max(single, active) + 0.265
    contacts = [-0.36, stripes[0] + stripes[-1] + 0.36] if centred else [-0.36]
    draw.box("poly", contacts[0] - 0.15, gy - 0.165, max(right, contacts[-1] + 0.15), gy + 0.165)
    for gx in contacts:
        draw.box("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        draw.box("m1", gx - 0.155, gy - 0.155, gx + 0.155, gy + 0.155)
        draw.via("via1", gx, gy, "m1", "m2")
        draw.box("m2", gx - 0.1, 0.0, gx + 0.1, gy + 0.145)
        pins.append((gx, gate))

    made = Item(cell, pins, "pmos" if model.endswith("pmos") else "nmos", well)
    made.axis = (stripes[0] + stripes[-1]) / 2
    return made


def tap_item(layout, name, kind, net):
    device = pcell(layout, kind, w="1u", l="1u")
    cell = layout.create_cell(f"tap_{name}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0.45)))
    draw = Canvas(layout, cell)
    draw.via("via1", 0.5, 0.95, "m1", "m2")
    draw.box("m2", 0.4, 0.0, 0.6, 1.1)
    return Item(cell, [(0.5, net)], kind, net if kind == "ntap1" else None)


def resistor_item(layout, name, w, l, ends):
    # An even count of segments puts both free ends of the string below.
    segments = max(2, 2 * int(-(-l // (2 * SEGMENT_HEIGHT))))
    pitch = snap(w + 0.9)
    device = pcell(layout, "rhigh", w=f"{w:.4f}u", l=f"{snap(l / segments):.4f}u",
                   NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=f"{pitch:.4f}u")
    cell = layout.create_cell(f"res_{name}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0.85)))
    draw = Canvas(layout, cell)
    pins = []
    for x, net in ((w / 2, ends[0]), ((segments - 1) * pitch + w / 2, ends[1])):
        draw.via("via1", x, 0.57, "m1", "m2", long_axis="x")
        draw.box("m2", x - 0.1, 0.0, x + 0.1, 0.67)
        pins.append((x, net))
    return Item(cell, pins, "resistor")


def capacitor_item(layout, name, w, l, top, bottom):
    device = pcell(layout, "cmim", w=f"{w:.4f}u", l=f"{l:.4f}u")
    cell = layout.create_cell(f"cap_{name}")
    base = 3.3
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0.6, base)))
    draw = Canvas(layout, cell)
    via_y = base - 0.6 - 0.3 - 0.31
    stack_y = via_y - 0.8

    # bring the top plate out
    xt = 0.6 + 0.35 + 0.82
    draw.box("tm1", xt - 0.82, via_y - 0.82, xt + 0.82, base + 1.5)
    draw.box("topvia1", xt - 0.21, via_y - 0.21, xt + 0.21, via_y + 0.21)
    draw.box("m5", xt - 0.31, stack_y - 0.2, xt + 0.31, via_y + 0.31)

    # strap the bottom plate
    xb = 0.6 + w + 0.6 - 0.4
    draw.box("m5", xb - 0.15, stack_y - 0.2, xb + 0.15, base)

    # stack both down to Metal2
    pins = []
    for x, net in ((xt, top), (xb, bottom)):
        for cut, below, above in (("via4", "m4", "m5"), ("via3", "m3", "m4"), ("via2", "m2", "m3")):
            draw.via(cut, x, stack_y, below, above)
        draw.box("m3", x - 0.1, stack_y - 0.4, x + 0.1, stack_y + 0.4)
        draw.box("m4", x - 0.1, stack_y - 0.4, x + 0.1, stack_y + 0.4)
        draw.box("m2", x - 0.1, 0.0, x + 0.1, stack_y + 0.145)
        pins.append((x, net))
    return Item(cell, pins, "capacitor")


def core_item(layout, name, rows, centres, risers):
    """Two rows wired in their own channel, as one item. The nets in risers leave on Metal4 at the ends, the
    left ones at the left and the right ones at the right, the first of each list nearest."""
    placed, pins = place(layout, rows, centres)
    chosen, count = tracks(pins)
    height = channel_height(count)
    inner = layout.create_cell(f"{name}_core")
    for row, piece, trans in placed:
        inner.insert(pya.DCellInstArray(piece.cell.cell_index(), pya.DTrans(0, height if row == "top" else 0) * trans))
    level = route(layout, inner, pins, chosen, height)
    well_boxes(layout, inner, placed, height)
    if callable(risers):
        risers = risers(pins)

    # run the risers down past the lower row
    box = inner.dbbox()
    bottom = box.bottom - 0.6
    draw = Canvas(layout, inner)
    ends = []
    for edge, sign, nets in ((box.left, -1, risers[0]), (box.right, 1, risers[1])):
        for number, net in enumerate(nets):
            x = snap(edge + sign * (0.6 + number * PIN_PITCH))
            y = level[net]
            _, low, high = chosen[net]
            draw.box("m3", min(low, x) - 0.15, y - 0.15, max(high, x) + 0.15, y + 0.15)
            draw.via("via3", x, y, "m3", "m4")
            draw.box("m4", x - 0.1, bottom, x + 0.1, y + 0.145)
            draw.via("via3", x, bottom + 0.145, "m3", "m4")
            draw.box("m3", x - 0.1, bottom - 0.3, x + 0.1, bottom + 0.5)
            draw.via("via2", x, bottom - 0.15, "m2", "m3")
            ends.append((x, net))

    # lift it onto pins at y = 0
    cell = layout.create_cell(name)
    lift = snap(0.6 - bottom)
    cell.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans(0, lift)))
    draw = Canvas(layout, cell)
    for x, net in ends:
        draw.box("m2", x - 0.1, 0.0, x + 0.1, lift + bottom)
    made = Item(cell, ends, name)
    made.axis = 0.0
    return made


def leaving(outside):
    """Riser lists for the nets of a core that are used outside it: mirrored pairs at mirrored places."""

    def choose(pins):
        used = {net for found in pins.values() for _, net in found} & outside
        where = {net: sum(x for found in pins.values() for x, name in found if name == net) for net in used}
        left, right = [], []
        for first, second in mirror_pairs(pins):
            if {first, second} <= used:
                west, east = (first, second) if where[first] < where[second] else (second, first)
                left.append(west)
                right.append(east)
        # Unpaired nets leave at both ends, so that their wires in the core stay symmetric too.
        others = sorted(used - set(left) - set(right))
        return left + others, right + others

    return choose


# floorplan

def device_item(layout, device):
    name, nets, params = device["name"].replace(".", "_"), device["nets"], device["params"]
    model = device["model"].lower()
    if model.startswith("sg13_lv"):
        w, l, ng = microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))
        return mos_item(layout, name, model, w, l, ng, *nets[:3], nets[3] if model.endswith("pmos") else None,
                        device["name"] in STAGE["centre"].values())
    if model == "rhigh":
        return resistor_item(layout, name, microns(params["w"]), microns(params["l"]), nets[:2])
    if model == "cap_cmim":
        return capacitor_item(layout, name, microns(params["w"]), microns(params["l"]), nets[0], nets[1])
    raise SystemExit(f"{device['name']}: no drawing for model {device['model']}")


def row_of(device):
    model = device["model"].lower()
    return "top" if model.endswith("pmos") or model == "cap_cmim" else "bottom"


def end_taps(layout, rows):
    for row, sides in rows.items():
        for number, side in enumerate(sides):
            side.append(tap_item(layout, f"{row}_end{number}", "ptap1", "avss"))


def build(layout, devices):
    """Each row's centre item and its two sides, each side a list of items from the axis outwards."""
    remaining = {device["name"]: device for device in devices}

    taps, built = [], {}

    def take(entry, row):
        if entry == "ptap":
            taps.append(tap_item(layout, f"inner_{len(taps)}", "ptap1", "avss"))
            return taps[-1:]
        if entry.endswith(".*"):
            chosen = [device for device in devices if device["name"] in remaining and device["name"].startswith(entry[:-1])
                      and device["model"].lower().startswith("sg13_lv") and row_of(device) == row]
            return [device_item(layout, remaining.pop(device["name"])) for device in chosen]
        if entry in built:
            return [built.pop(entry)]
        return [device_item(layout, remaining.pop(entry))] if entry in remaining else []

    def fill(plan, sides, row):
        for slot, entries in enumerate(plan["slots"][row]):
            if not all(name in remaining or name in built for name in entries if name != "ptap"):
                continue
            for side, entry in zip(sides, entries):
                for piece in take(entry, row):
                    piece.slot = slot
                    side.append(piece)

    # wire the output stage apart
    before = set(remaining)
    rows = {"top": [[], []], "bottom": [[], []]}
    centres = {row: (take(spec, row) or [None])[0] for row, spec in STAGE["centre"].items()}
    for row in rows:
        fill(STAGE, rows[row], row)
    for side in rows["bottom"]:
        side.append(tap_item(layout, f"stage_end{len(taps)}", "ptap1", "avss"))
        taps.append(side[-1])
    inside = before - set(remaining)
    outside = set(PORTS) | {net for device in devices if device["name"] not in inside for net in device["nets"]}
    built["stage"] = core_item(layout, "stage", rows, centres, leaving(outside))

    # split each half of the input pair into four quarters, one half the mirror image of the other
    quad = {}
    for letter, name in (("A", "pre.XM1"), ("B", "pre.XM2")):
        device = remaining.pop(name)
        w, l = microns(device["params"]["w"]), microns(device["params"]["l"])
        # Two fingers a quarter share their drain, which halves the drain junction of the split pair.
        quad[letter] = (device["nets"], w / 4, l, 2 if w / 8 >= 1.0 else 1)
    quad["D"] = ([quad["A"][0][3]] * 4, *quad["A"][1:])
    count = {}

    def unit(letter):
        nets, w, l, ng = quad[letter]
        count[letter] = count.get(letter, 0) + 1
        name = f"pair_{letter}{count[letter]}"
        return mos_item(layout, name, "pmos", w, l, ng, nets[0], nets[1], nets[2], nets[3])

    rows = {"top": [[], []], "bottom": [[], []]}
    for row, order in (("top", QUAD_TOP), ("bottom", QUAD_BOTTOM)):
        for slot, letters in enumerate(order):
            for side, letter in zip(rows[row], letters):
                side.append(unit(letter))
                side[-1].slot = slot
    # The well leaves at both ends when it is not the common source, so that its taps reach the rail.
    common, well = quad["A"][0][2], quad["A"][0][3]
    shared = [common] if well == common else [common, well]
    built["quad"] = core_item(layout, "quad", rows, {"top": None, "bottom": None},
                              ([*quad["A"][0][:2], *shared], [*quad["B"][0][:2], *shared]))

    # fill the slots, then the unmatched devices
    rows, centres = {}, {}
    for row in ("top", "bottom"):
        centres[row] = (take(FLOORPLAN["centre"][row], row) or [None])[0]
        rows[row] = [[], []]
        fill(FLOORPLAN, rows[row], row)
    for row, sides in rows.items():
        for side, entries in zip(sides, FLOORPLAN["after"][row]):
            for entry in entries:
                side += take(entry, row)

    # Devices that the floorplan does not name go to the shorter side of their row.
    shorter(layout, rows, [remaining.pop(device["name"]) for device in devices if device["name"] in remaining])
    end_taps(layout, rows)
    return rows, centres


def shorter(layout, rows, devices):
    for device in devices:
        sides = rows[row_of(device)]
        widths = [sum(piece.right - piece.left for piece in side) for side in sides]
        sides[widths.index(min(widths))].append(device_item(layout, device))


def build_bias(layout, devices):
    named = {device["name"]: device for device in devices}
    # A floorplan device that the netlist lacks leaves no gap
    rows = {row: [[device_item(layout, named.pop(name)) for name in side if name in named] for side in sides]
            for row, sides in BIAS.items()}
    shorter(layout, rows, list(named.values()))
    end_taps(layout, rows)
    return rows, {"top": None, "bottom": None}


def with_taps(layout, side, name, current):
    """The side with an ntap1 at the start of every well run and taps within reach of every device."""
    result, since = [], {"ntap1": 0.0, "ptap1": 0.0}
    first_run, runs = current, 0

    def tap(kind, net, slot, gap):
        made = tap_item(layout, f"{name}_{len(result)}", kind, net)
        made.slot, made.gap, made.run = slot, gap, f"{name}_{runs}"
        result.append(made)
        since[kind] = 0.0

    for piece in side:
        width = piece.right - piece.left
        runs += bool(piece.well) and piece.well != current
        if piece.well and piece.well == first_run:
            tap("ntap1", piece.well, piece.slot, WELL_GAP["same"])
            piece.gap = WELL_GAP["same"]
        elif piece.well and piece.well != current:
            # The extra micron keeps the well 1 um around the tap's nBuLay.
            tap("ntap1", piece.well, piece.slot, 1.0 + (WELL_GAP["other"] if current else WELL_GAP["sub"]))
            piece.gap = WELL_GAP["same"]
        elif piece.well and since["ntap1"] + width > TAP_REACH:
            tap("ntap1", piece.well, piece.slot, WELL_GAP["same"])
            piece.gap = WELL_GAP["same"]
        elif piece.kind == "nmos" and since["ptap1"] + width > TAP_REACH:
            tap("ptap1", "avss", piece.slot, WELL_GAP["sub"] if current else WELL_GAP["same"])
            piece.gap = WELL_GAP["same"]
        else:
            piece.gap = WELL_GAP["same"] if piece.well == current else WELL_GAP["sub"]
        first_run = None
        piece.run = f"{name}_{runs}"
        current = piece.well
        for kind in since:
            since[kind] += width + piece.gap
        if piece.kind in since:
            since[piece.kind] = 0.0
        result.append(piece)
    return result


def place(layout, rows, centres):
    """Transforms before the top row is lifted, and the pins of each row, about x = 0."""
    placed, pins = [], {"top": [], "bottom": []}
    for row in ("top", "bottom"):
        flip = row == "bottom"
        centre = centres[row]
        sides = [with_taps(layout, side, f"{row}{index}", centre.well if centre else None)
                 for index, side in enumerate(rows[row])]
        start = snap(max(centre.axis - centre.left, centre.right - centre.axis)) if centre else 0.0
        cursors = [start, start]
        slots = sorted({piece.slot for side in sides for piece in side if piece.slot is not None})

        # both sides of a slot start level, mirrored about the axis
        for slot in [*slots, None]:
            shared = max(cursors)
            for number, side in enumerate(sides):
                if slot is not None:
                    cursors[number] = shared
                for piece in [piece for piece in side if piece.slot == slot]:
                    offset = snap(cursors[number] + piece.gap)
                    if number == 0:
                        trans = pya.DTrans(pya.DTrans.R180 if flip else pya.DTrans.M90, pya.DVector(-offset + piece.left, 0))
                    else:
                        trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(offset - piece.left, 0))
                    placed.append((row, piece, trans))
                    cursors[number] = offset + piece.right - piece.left
        if centre:
            placed.append((row, centre, pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(snap(-centre.axis), 0))))
    for row, piece, trans in placed:
        pins[row] += [(snap((trans * pya.DPoint(x, 0)).x), net) for x, net in piece.pins]
    return placed, pins


# channel

def mirror_pairs(pins):
    """Inner nets whose pins are each other's mirror images about the axis."""
    where = {}
    for row, found in pins.items():
        for x, net in found:
            where.setdefault(net, []).append((row, round(x, 3)))
    image = {tuple(sorted(places)): net for net, places in where.items()}
    pairs, seen = [], set()
    for net, places in sorted(where.items()):
        other = image.get(tuple(sorted((row, round(-x, 3) + 0.0) for row, x in places)))
        if other and other != net and not {net, other} & seen:
            pairs.append((net, other))
            seen |= {net, other}
    return pairs


def tracks(pins):
    """A Metal3 track a net: left-edge packing, then the tracks ordered so that nets with more pins in the
    bottom row lie lower, the critical nets weighted most. Both nets of a mirrored or quiet pair share a
    track, or take two, between empty tracks, so that both see the same neighbours; a quiet pair that is
    not mirrored gets two tracks of the same length."""
    spans, pull = {}, {}
    for row, found in pins.items():
        for x, net in found:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
            weight = 10 if net in CRITICAL else 1
            pull[net] = pull.get(net, 0) + (weight if row == "bottom" else -weight)
    units = []
    mirrored = mirror_pairs(pins)
    quiet = [pair for pair in QUIET if all(net in spans for net in pair) and not {*pair} & {net for both in mirrored for net in both}]
    for first, second in quiet:
        both = min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1])
        spans[first] = spans[second] = both
    for first, second in mirrored + quiet:
        (low, high), (other_low, other_high) = spans[first], spans[second]
        whole = (min(low, other_low), max(high, other_high))
        apart = high + 0.51 <= other_low or other_high + 0.51 <= low
        middle = [net for net in [BETWEEN.get(frozenset((first, second)))] if net in spans]
        if middle:
            whole = (min(whole[0], spans[middle[0]][0]), max(whole[1], spans[middle[0]][1]))
        units.append((whole, [[], [first, second], []] if apart else [[], [first], middle, [second], []]))
    paired = {net for _, steps in units for step in steps for net in step}
    units += [(span, [[net]]) for net, span in spans.items() if net not in paired]

    # pack left edge first
    ends, index_of, blocks = [], {}, []
    for (low, high), steps in sorted(units, key=lambda unit: (len(unit[1]) == 1, unit[0])):
        high = max(high, low + 0.3)
        index = 0
        while any(index + step < len(ends) and ends[index + step] + TRACK_PITCH > low for step in range(len(steps))):
            index += 1
        for step, nets in enumerate(steps):
            while len(ends) <= index + step:
                ends.append(-1e9)
            ends[index + step] = high
            for net in nets:
                index_of[net] = index + step
        if len(steps) > 1:
            blocks.append(set(range(index, index + len(steps))))

    # order blocks of tracks by their pull
    owner = list(range(len(ends)))
    for block in blocks:
        roots = {owner[index] for index in block}
        for index in range(len(ends)):
            if owner[index] in roots:
                owner[index] = min(roots)
    groups = {}
    for index in range(len(ends)):
        groups.setdefault(owner[index], []).append(index)
    score = {root: sum(pull[net] for net, index in index_of.items() if owner[index] == root) for root in groups}
    order = [index for root in sorted(groups, key=lambda root: -score[root]) for index in groups[root]]
    level = {index: number for number, index in enumerate(order)}
    return {net: (level[index], spans[net][0], max(spans[net][1], spans[net][0] + 0.3)) for net, index in index_of.items()}, len(ends)


def channel_height(count):
    return snap(1.0 + (count - 1) * TRACK_PITCH + 0.7)


def route(layout, top, pins, chosen, height):
    draw = Canvas(layout, top)
    level = {net: snap(1.0 + index * TRACK_PITCH) for net, (index, _, _) in chosen.items()}
    for net, (_, low, high) in chosen.items():
        draw.box("m3", low - 0.15, level[net] - 0.15, high + 0.15, level[net] + 0.15)

    # drop the top row on Metal2
    for x, net in pins["top"]:
        draw.box("m2", x - 0.1, level[net] - 0.145, x + 0.1, height)
        draw.via("via2", x, level[net], "m2", "m3")

    # raise the bottom row on Metal4
    for x, net in pins["bottom"]:
        draw.box("m2", x - 0.1, -0.05, x + 0.1, 0.45)
        draw.via("via2", x, 0.15, "m2", "m3")
        draw.box("m3", x - 0.1, -0.55, x + 0.1, 0.25)
        draw.via("via3", x, 0.15, "m3", "m4")
        draw.box("m4", x - 0.1, 0.0, x + 0.1, level[net] + 0.145)
        draw.via("via3", x, level[net], "m3", "m4")
    return level


def well_boxes(layout, top, placed, height):
    """One NWell rectangle over each run of pMOS and ntap1 on a well net."""
    nwell, nbulay = layout.layer(*LAYERS["nwell"]), layout.layer(*LAYERS["nbulay"])
    runs = {}
    for row, piece, trans in placed:
        if not piece.well:
            continue
        shift = (pya.DTrans(0, height if row == "top" else 0) * trans).to_itype(layout.dbu)
        region = pya.Region(piece.cell.begin_shapes_rec(nwell)).transformed(shift)
        if piece.kind == "ntap1":
            # A wide well grows its own nBuLay, and a tap's nBuLay that pokes out of it leaves a notch
            # under 1 um (NBL.a), so the well reaches 1 um past the tap's.
            region = pya.Region(piece.cell.begin_shapes_rec(nbulay)).transformed(shift).sized(1000)
        runs[piece.run] = runs.get(piece.run, pya.Box()) + region.bbox()
    draw = Canvas(layout, top)
    for box in runs.values():
        draw.box("nwell", box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)


def label(layout, top, chosen, level, ports):
    draw = Canvas(layout, top)
    for net in ports:
        if net not in chosen:
            raise SystemExit(f"port {net} reaches no device")
        x, y = chosen[net][1], level[net]
        draw.box("m3pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        for layer in ("m3pin", "m3text"):
            top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


def picture(layout, top, path):
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(path), 1000, int(1000 * box.height() / box.width()))


def draw(name, devices, build_rows, ports, picture_path=None):
    output = ROOT / "build" / "layout" / f"{name}.gds"
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    print(f"drawing {len(devices)} devices of {name}")
    rows, centres = build_rows(layout, devices)
    placed, pins = place(layout, rows, centres)

    # lift the top row over the channel
    chosen, count = tracks(pins)
    height = channel_height(count)
    print(f"routing {len(chosen)} nets on {count} tracks")
    for row, piece, trans in placed:
        top.insert(pya.DCellInstArray(piece.cell.cell_index(), pya.DTrans(0, height if row == "top" else 0) * trans))
    level = route(layout, top, pins, chosen, height)
    well_boxes(layout, top, placed, height)
    label(layout, top, chosen, level, ports)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")
    if picture_path:
        picture(layout, top, picture_path)
        print(f"wrote {picture_path}")


def main():
    print("reading cells/comparator.spice, cells/preamp.spice, cells/latch.spice and cells/bias.spice")
    draw("comparator", flat_devices(), build, PORTS, sys.argv[1] if len(sys.argv) > 1 else None)
    bias = subcircuits(ROOT / "cells" / "bias.spice")["bias"]
    draw("bias", bias["items"], build_bias, bias["ports"])


if __name__ == "__main__":
    main()
