"""Draw the ring, the level restorer and the first divider stage into build/gds/{cell}.gds."""
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
PCELLS = OUT / "pcells"

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
PIN, TEXT = 2, 25

VIA = 0.19
TRACK_PITCH = 0.42
SLOT_GAP = 0.3
TAP_PITCH = 3.2


# kit devices
def pcell(kind, **params):
    """One kit PCell as a gdstk cell, generated once and kept in build/gds/pcells."""
    name = "_".join([kind] + [f"{key}{value}".replace(".", "p") for key, value in params.items()])
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        arguments = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([python, str(Path(__file__).with_name("pcell.py")), str(path), name, kind, *arguments], check=True)
    return gdstk.read_gds(str(path)).cells[0]


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


class Device:
    def __init__(self, name, kind, w, l, ng, d, g, s, b):
        self.name, self.kind, self.ng = name, kind, int(ng)
        self.d, self.g, self.s, self.b = d, g, s, b
        self.cell = pcell("pmos" if kind == "p" else "nmos", w=f"{w}u", l=f"{l}u", ng=str(ng))
        activ = boxes(self.cell, ACTIV)
        self.width = max(box[2] for box in activ)
        self.height = max(box[3] for box in activ)
        self.stripes = [box for box in boxes(self.cell, METAL1) if box[3] - box[1] > 0.1]
        self.stripes = sorted({(box[0] + box[2]) / 2: box for box in self.stripes}.items())
        self.gates = sorted({(box[0], box[2]): box for box in boxes(self.cell, GATPOLY)}.values())
        if len(self.stripes) != self.ng + 1:
            sys.exit(f"{name}: expected {self.ng + 1} source and drain stripes")

    def nets(self, flipped):
        """Nets of the stripes from left to right. Source and drain may swap, as LVS allows."""
        first, second = (self.d, self.s) if flipped else (self.s, self.d)
        return [first if index % 2 == 0 else second for index in range(self.ng + 1)]


RAILS = ("VDD", "VSS")
class Row:
    """One or two fingers of one row. A pair shares its middle stripe; a single may be flipped."""

    def __init__(self, fingers, flip=False):
        self.fingers = fingers
        first = fingers[0]
        if len(fingers) == 2:
            second = fingers[1]
            shared = [net for net in (first.d, first.s) if net in (second.d, second.s)]
            shared.sort(key=lambda net: net in RAILS)
            middle = shared[0]
            outer = [first.s if first.d == middle else first.d, second.s if second.d == middle else second.d]
            self.nets = [outer[0], middle, outer[1]]
            right = first.stripes[1][1]
            self.mirror_at = right[0] + right[2]
            self.anchor = first.stripes[1][0]
            self.stripes = [first.stripes[0][0], self.anchor, self.mirror_at - second.stripes[0][0]]
            self.gates = [first.gates[0][::2], tuple(self.mirror_at - x for x in second.gates[0][2::-2])]
            self.extent = (0.0, self.mirror_at)
        else:
            self.nets = [first.d, first.s] if flip else [first.s, first.d]
            self.anchor = first.stripes[0][0]
            self.stripes = [centre for centre, _ in first.stripes]
            self.gates = [first.gates[0][::2]]
            self.extent = (0.0, first.width)
        self.height = max(finger.height for finger in fingers)

    def place(self, drawing, x, y):
        drawing.place(self.fingers[0].cell, x, y)
        if len(self.fingers) == 2:
            drawing.place(self.fingers[1].cell, x + self.mirror_at, y, mirrored=True)


# drawing
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.used = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        self.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def place(self, cell, x, y, mirrored=False):
        self.used[cell.name] = cell
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi if mirrored else 0, x_reflection=mirrored))

    def label(self, layer, text, x, y, x0, y0, x1, y1):
        self.rect((layer[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))

    def write(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.used.values())
        OUT.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(OUT / f"{self.cell.name}.gds"))


def draw(name, devices, slots, tracks, rails, pitch=TRACK_PITCH):
    """Place slots of one PMOS over one NMOS, with the signal tracks on Metal3 between the rows.

    PMOS terminals reach their tracks on Metal2 from above and NMOS terminals on Metal4 from
    below, so a slot may hold any pair. A terminal that the PMOS and NMOS of a slot share is
    one Metal2 column across the whole channel. Nets named together in one entry of tracks
    share a track height and must not overlap.
    """
    drawing = Drawing(name)
    devices = {device.name: device for device in devices}
    pmos_rail, nwell_net, nmos_rail, substrate_net = rails
    wp = max(devices[p].height for p, _ in slots if p)
    wn = max(devices[n].height for _, n in slots if n)

    # rows from the bottom up
    ptap_bottom = 0.0
    nrail = (ptap_bottom + 1.3, ptap_bottom + 1.8)
    top_n = nrail[1] + 0.4 + wn
    lift = top_n + 1.0
    track_y = {net: lift + 0.6 + pitch * index for index, row in enumerate(tracks) for net in row.split()}
    reach = {net: [] for net in track_y}
    bottom_p = max(track_y.values()) + 1.0
    prail = (bottom_p + wp + 0.4, bottom_p + wp + 0.9)
    ntap_bottom = bottom_p + wp + 1.2

    def inner(kind, depth):
        """The height at a depth into a row, measured from its channel side."""
        return bottom_p + depth if kind == "p" else top_n - depth

    # slots from the left
    x = 0.0
    columns = []
    for index, (pname, nname) in enumerate(slots):
        pair = [devices[pname] if pname else None, devices[nname] if nname else None]
        width = max(device.width for device in pair if device)
        gate_side, stripe_side = 0.51, 0.30
        origin = x + gate_side
        x = origin + width + stripe_side + SLOT_GAP

        def at(local):
            return origin + local

        # source and drain may swap so that the pair shares columns
        best = None
        for pflip in (False, True):
            for nflip in (False, True):
                pnets = pair[0].nets(pflip) if pair[0] else []
                nnets = pair[1].nets(nflip) if pair[1] else []
                shared = sum(1 for a, b in zip(pnets, nnets) if a == b and a not in (pmos_rail, nmos_rail))
                if best is None or shared > best[0]:
                    best = (shared, pnets, nnets)
        _, pnets, nnets = best

        ends = {}
        for device, nets in zip(pair, (pnets, nnets)):
            if not device:
                continue
            rail, outward = (pmos_rail, 1) if device.kind == "p" else (nmos_rail, -1)
            base = bottom_p if device.kind == "p" else top_n - device.height
            drawing.place(device.cell, at(0), base)

            # gate pad below the row, reached by a poly bar under every finger
            pad = inner(device.kind, -0.55)
            last_gate = max(gate[2] for gate in device.gates)
            drawing.rect(GATPOLY, at(-0.50), inner(device.kind, -0.53), at(last_gate), inner(device.kind, -0.40))
            drawing.rect(GATPOLY, at(-0.50), inner(device.kind, -0.70), at(-0.20), inner(device.kind, -0.40))
            for gate in device.gates:
                drawing.rect(GATPOLY, at(gate[0]), inner(device.kind, -0.53), at(gate[2]), inner(device.kind, -0.10))
            drawing.rect(CONT, at(-0.43), pad - 0.08, at(-0.27), pad + 0.08)
            drawing.rect(METAL1, at(-0.51), pad - 0.16, at(-0.19), pad + 0.16)
            drawing.via(VIA1, at(-0.35), pad)
            ends.setdefault(-0.35, {})[device.kind] = (device.g, pad)

            # stripes to the rail or to a column
            for (centre, stripe), net in zip(device.stripes, nets):
                if net == rail:
                    far = prail[1] if device.kind == "p" else nrail[0]
                    near = base + (stripe[1] if device.kind == "p" else stripe[3])
                    drawing.rect(METAL1, at(stripe[0]), near, at(stripe[2]), far)
                    continue
                if net in (pmos_rail, nmos_rail):
                    sys.exit(f"{name}: {device.name} reaches the other row's rail {net}")
                land = inner(device.kind, 0.145)
                drawing.rect(METAL1, at(centre - 0.15), inner(device.kind, 0), at(centre + 0.15), inner(device.kind, 0.32))
                drawing.via(VIA1, at(centre), land)
                ends.setdefault(centre, {})[device.kind] = (net, land)

        for local, found in ends.items():
            columns.append((at(local), found))

    right = x
    for local_x, found in columns:
        pnet, py = found.get("p", (None, None))
        nnet, ny = found.get("n", (None, None))
        for net in {pnet, nnet} - {None}:
            reach[net].append(local_x)
        if pnet and pnet == nnet:
            drawing.rect(METAL2, local_x - 0.1, ny - 0.145, local_x + 0.1, py + 0.145)
            drawing.via(VIA2, local_x, track_y[pnet])
            continue
        if pnet:
            low = track_y[pnet] - 0.145
            top = max(py + 0.145, low + 0.72)
            drawing.rect(METAL2, local_x - 0.1, track_y[pnet] - 0.145, local_x + 0.1, top)
            drawing.via(VIA2, local_x, track_y[pnet])
        if nnet:
            drawing.rect(METAL2, local_x - 0.1, min(ny - 0.145, lift - 0.575), local_x + 0.1, lift + 0.145)
            drawing.via(VIA2, local_x, lift)
            drawing.rect(METAL3, local_x - 0.1, lift - 0.575, local_x + 0.1, lift + 0.145)
            drawing.via(VIA3, local_x, lift)
            drawing.rect(METAL4, local_x - 0.1, lift - 0.145, local_x + 0.1, track_y[nnet] + 0.145)
            drawing.via(VIA3, local_x, track_y[nnet])

    # tracks
    left = -0.4
    right += 0.2
    ends = {}
    for net, y in track_y.items():
        if not reach[net]:
            sys.exit(f"{name}: nothing reaches the track of {net}")
        start, stop = min(reach[net]) - 0.3, max(max(reach[net]) + 0.3, min(reach[net]) + 0.5)
        for other, (other_start, other_stop) in ends.items():
            if track_y[other] == y and start < other_stop + 0.25 and other_start < stop + 0.25:
                sys.exit(f"{name}: the tracks of {net} and {other} overlap")
        ends[net] = (start, stop)
        drawing.rect(METAL3, start, y - 0.1, stop, y + 0.1)

    # rails and taps
    taps(drawing, left, right, ptap_bottom, ntap_bottom)
    drawing.rect(METAL1, left, prail[0], right, prail[1])
    drawing.rect(METAL1, left, nrail[0], right, nrail[1])
    if nwell_net == pmos_rail:
        drawing.rect(METAL1, left, prail[1] - 0.01, right, ntap_bottom + 0.01)
    if substrate_net == nmos_rail:
        drawing.rect(METAL1, left, ptap_bottom + 0.99, right, nrail[0] + 0.01)
    drawing.rect(NWELL, left - 0.24, bottom_p - 0.31, right + 0.24, ntap_bottom + 1.24)
    drawing.rect(PSD, left, bottom_p - 0.30, right, bottom_p + wp + 0.30)

    # ports
    labelled = {}
    for net, (y0, y1) in ((nwell_net, (ntap_bottom, ntap_bottom + 1.0)), (pmos_rail, prail),
                          (substrate_net, (ptap_bottom, ptap_bottom + 1.0)), (nmos_rail, nrail)):
        if net not in labelled:
            labelled[net] = True
            drawing.label(METAL1, net, left + 0.5, (y0 + y1) / 2, left + 0.2, y0 + 0.1, left + 0.8, y1 - 0.1)
    for net in slots.ports:
        if net in track_y and net not in labelled:
            y, start = track_y[net], ends[net][0]
            drawing.label(METAL3, net, start + 0.3, y, start + 0.1, y - 0.1, start + 0.5, y + 0.1)

    drawing.write()
    return (right - left + 0.48) * (ntap_bottom + 1.24 - ptap_bottom)


class Slots(list):
    def __init__(self, pairs, ports):
        super().__init__(pairs)
        self.ports = ports


# ring
def ring():
    devices = {}
    for stage in range(1, 8):
        for branch, back in (("a", 1), ("b", 3)):
            node, gate = f"P{stage}", f"P{(stage - 1 - back) % 7 + 1}"
            devices[f"xmp{stage}{branch}"] = Device(f"xmp{stage}{branch}", "p", 2.6, 0.13, 1, node, gate, "RTOP", "VMID")
            devices[f"xmn{stage}{branch}"] = Device(f"xmn{stage}{branch}", "n", 1.75, 0.13, 1, node, gate, "RBOT", "VSS")
    stages = {stage: [Row([devices[f"xm{kind}{stage}a"], devices[f"xm{kind}{stage}b"]]) for kind in "pn"]
              for stage in range(1, 8)}
    drawing = Drawing("ring")
    wp, wn = stages[1][0].height, stages[1][1].height

    # rows from the bottom up
    # Each stage is a two-finger inverter pair sharing its drain. Gate a is contacted over the PMOS
    # and gate b under the NMOS, so the two risers of a node add up to the same length whatever the
    # height of its track.
    ptap_bottom = 0.0
    nrail = (1.3, 1.8)
    bottom_n = nrail[1] + 0.84
    top_n = bottom_n + wn
    bottom_p = top_n + 0.7
    top_p = bottom_p + wp
    head_p, head_n = top_p + 0.51, bottom_n - 0.51
    prail = (top_p + 0.84, top_p + 1.34)
    ntap_bottom = prail[1] + 0.3

    # Tracks climb in steps of two stages (P5 P3 P1 P6 P4 P2 P7), between two VSS shields at the
    # same pitch. With the stages in the order 6 2 5 1 4 7 3, the b riser of each stage ends one
    # track below the a riser beside it, so no two risers run side by side.
    pitch = 0.79
    height = {f"P{node}": round(bottom_n + 0.15 + pitch * ((6 - 4 * node) % 7), 3) for node in range(1, 8)}
    shields = (round(bottom_n + 0.15 - pitch, 3), round(bottom_n + 0.15 + 7 * pitch, 3))
    order = [6, 2, 5, 1, 4, 7, 3]
    stage_pitch = stages[1][0].extent[1] + 0.21

    for slot, stage in enumerate(order):
        x = slot * stage_pitch
        upper, lower = stages[stage]
        upper.place(drawing, x, bottom_p)
        lower.place(drawing, x, bottom_n)
        source_a, drain, source_b = (x + centre for centre in upper.stripes)
        (gate_a, end_a), (gate_b, end_b) = ((x + left, x + right) for left, right in upper.gates)
        a, b = (finger.g for finger in upper.fingers)

        # gates through the band, drain across it
        for left, right in ((gate_a, end_a), (gate_b, end_b)):
            drawing.rect(GATPOLY, left, top_n, right, bottom_p)
        drawing.rect(METAL1, drain - 0.08, top_n, drain + 0.08, bottom_p)

        # sources to the rails
        for centre in (source_a, source_b):
            drawing.rect(METAL1, centre - 0.08, top_p, centre + 0.08, prail[0] + 0.01)
            drawing.rect(METAL1, centre - 0.08, nrail[1] - 0.01, centre + 0.08, bottom_n)

        # gate a head over the PMOS, riser down to its track
        drawing.rect(GATPOLY, gate_a, top_p, end_a, head_p + 0.15)
        drawing.rect(GATPOLY, gate_a, head_p - 0.15, drain + 0.15, head_p + 0.15)
        drawing.rect(CONT, drain - 0.08, head_p - 0.08, drain + 0.08, head_p + 0.08)
        drawing.rect(METAL1, drain - 0.15, head_p - 0.15, drain + 0.15, head_p + 0.15)
        drawing.via(VIA1, drain, head_p)
        drawing.rect(METAL2, source_a - 0.1, head_p - 0.1, drain + 0.145, head_p + 0.1)
        drawing.rect(METAL2, source_a - 0.1, height[a] - 0.145, source_a + 0.1, head_p + 0.1)
        drawing.via(VIA2, source_a, height[a])

        # gate b head under the NMOS, riser up to its track
        drawing.rect(GATPOLY, gate_b, head_n - 0.15, end_b, bottom_n)
        drawing.rect(GATPOLY, drain - 0.15, head_n - 0.15, end_b, head_n + 0.15)
        drawing.rect(CONT, drain - 0.08, head_n - 0.08, drain + 0.08, head_n + 0.08)
        drawing.rect(METAL1, drain - 0.15, head_n - 0.15, drain + 0.15, head_n + 0.15)
        drawing.via(VIA1, drain, head_n)
        drawing.rect(METAL2, drain - 0.145, head_n - 0.1, source_b + 0.1, head_n + 0.1)
        drawing.rect(METAL2, source_b - 0.1, head_n - 0.1, source_b + 0.1, height[b] + 0.145)
        drawing.via(VIA2, source_b, height[b])

        # drain up to its own track
        y = height[upper.nets[1]]
        drawing.rect(METAL1, drain - 0.15, y - 0.15, drain + 0.15, y + 0.15)
        drawing.via(VIA1, drain, y)
        drawing.rect(METAL2, drain - 0.13, y - 0.28, drain + 0.13, y + 0.28)
        drawing.via(VIA2, drain, y)

    # tracks, with the shields reaching past them to their tie
    left = stages[1][0].stripes[0] - 0.3
    right = (len(order) - 1) * stage_pitch + stages[1][0].stripes[2] + 0.3
    for y in height.values():
        drawing.rect(METAL3, left, y - 0.1, right, y + 0.1)
    tie = right + 0.6
    for y in shields:
        drawing.rect(METAL3, left - 0.6, y - 0.1, tie + 0.145, y + 0.1)
        drawing.via(VIA2, tie, y)
    drawing.rect(METAL2, tie - 0.1, ptap_bottom + 0.2, tie + 0.1, shields[1] + 0.145)
    drawing.via(VIA1, tie, ptap_bottom + 0.5)

    # rails, taps and wells
    edge, right = left - 0.9, tie + 0.6
    taps(drawing, edge, right, ptap_bottom, ntap_bottom)
    drawing.rect(METAL1, edge, prail[0], right, prail[1])
    drawing.rect(METAL1, edge, nrail[0], right, nrail[1])
    drawing.rect(NWELL, edge - 0.24, bottom_p - 0.31, right + 0.24, ntap_bottom + 1.24)
    drawing.rect(PSD, edge, bottom_p - 0.3, right, head_p + 0.3)

    # ports
    for net, (y0, y1) in (("VMID", (ntap_bottom, ntap_bottom + 1.0)), ("RTOP", prail),
                          ("VSS", (ptap_bottom, ptap_bottom + 1.0)), ("RBOT", nrail)):
        drawing.label(METAL1, net, left, (y0 + y1) / 2, left - 0.5, y0 + 0.1, left + 0.1, y1 - 0.1)
    for net, y in height.items():
        drawing.label(METAL3, net, left + 0.2, y, left + 0.05, y - 0.1, left + 0.35, y + 0.1)
    drawing.write()
    return (right - edge + 0.48) * (ntap_bottom + 1.24 - ptap_bottom)


def taps(drawing, left, right, ptap_bottom, ntap_bottom):
    """Tap rows under and over a cell, each on its own Metal1 strip."""
    # The end taps sit 1 um in from the well edge, so that their buried layer lies inside the one
    # generated under a wide well and leaves no notch beside it (NBL.a).
    span = right - left - 3.0
    count = max(2, int(span // TAP_PITCH) + 1)
    for index in range(count):
        x = round(left + 1.0 + index * span / (count - 1), 2)
        drawing.place(pcell("ntap1", w="1u", l="1u"), x, ntap_bottom)
        drawing.place(pcell("ptap1", w="1u", l="1u"), x, ptap_bottom)
    drawing.rect(METAL1, left, ntap_bottom, right, ntap_bottom + 1.0)
    drawing.rect(METAL1, left, ptap_bottom, right, ptap_bottom + 1.0)


# first divider stage
def tspc_div2():
    devices = [Device(name, kind, w, 0.13, 1, d, g, s, b) for name, kind, w, d, g, s, b in (
        ("xmp1", "p", 0.6, "a", "qb", "VDD", "VDD"),
        ("xmp2", "p", 0.6, "x", "CK", "a", "VDD"),
        ("xmn1", "n", 0.3, "x", "qb", "VSS", "VSS"),
        ("xmp3", "p", 0.6, "y", "CK", "VDD", "VDD"),
        ("xmn2", "n", 0.6, "y", "x", "b", "VSS"),
        ("xmn3", "n", 0.6, "b", "CK", "VSS", "VSS"),
        ("xmp4", "p", 0.6, "qb", "y", "VDD", "VDD"),
        ("xmn4", "n", 0.6, "qb", "CK", "c", "VSS"),
        ("xmn5", "n", 0.6, "c", "y", "VSS", "VSS"),
        ("xmp6", "p", 1.0, "Q", "qb", "VDD", "VDD"),
        ("xmn6", "n", 0.5, "Q", "qb", "VSS", "VSS"),
        ("xmp7", "p", 0.5, "qb", "EN", "VDD", "VDD"),
    )]
    slots = Slots([("xmp1", "xmn1"), ("xmp2", "xmn3"), ("xmp3", "xmn2"), ("xmp4", "xmn4"), ("xmp7", "xmn5"),
                   ("xmp6", "xmn6")], ports=["VDD", "VSS", "EN", "CK", "Q"])
    tracks = ["CK", "a EN", "x", "b", "y", "c", "qb", "Q"]
    return draw("tspc_div2", devices, slots, tracks, ("VDD", "VDD", "VSS", "VSS"))


# level restorer
def schematic(name):
    """Devices of circuits/NAME.spice as name: (kind, w, l, d, g, s, b)."""
    devices = {}
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        kind = "p" if "pmos" in words[5] else "n"
        w, l = (round(float(values[key].rstrip("u")), 3) for key in ("w", "l"))
        devices[words[0]] = (kind, w, l, *words[1:5])
    return devices


CHANNEL_MARGIN = 0.36
LEVEL_PITCH = 0.48


def restorer():
    table = schematic("restorer")

    def finger(name):
        kind, w, l, d, g, s, b = table.pop(name)
        return Device(name, kind, w, l, 1, d, g, s, b)

    def split(name, parts):
        kind, w, l, d, g, s, b = table.pop(name)
        return [Device(name, kind, round(w / parts, 3), l, 1, d, g, s, b) for _ in range(parts)]

    def pair(first, second):
        return Row([finger(first), finger(second)])

    def single(name, flip=False):
        return Row([finger(name)], flip)

    # Levels of the channel tracks from the top down. Nets on one level lie apart along the row.
    # The latch outputs, which swing in opposition, take the outer levels. The duty cycle at
    # ss_cold moves about 4 points for each femtofarad on outb, so its track has no neighbour in
    # the middle of the row and no inverting neighbour at the sides.
    levels = {"outb": 1, "compb": 2, "compa": 2, "mixa": 3, "P7": 3, "P2": 3, "mixb": 3, "gatea": 4, "outa": 4,
              "gateb": 4}
    # Metal3 tracks couple over more than a micrometre, so outb and the enable run on Metal2.
    low_tracks = {"outb", "EN"}
    # The two taps of side B join their dummies on Metal1 (P2, the side that sets the duty cycle,
    # beside its dummy) and on Metal2 above it (P7).
    bridged = {"P2": METAL1, "P7": METAL2}
    # Nets without a track are contacted on the first level.
    labelled_heads = {"P1", "P3", "P4", "P5", "P6"}
    labelled_links = {"CLK", "CKDIV"}

    # Columns from the left, mirrored about the P7 and P2 tap dummies in the middle. A lane is a
    # stripe of the column's upper row; its entries are ("head", finger) for a gate contact or
    # ("link", rows) for a stripe brought into the channel.
    drive_a = [split("xdrvp", 2), split("xdrvn", 2)]
    drive_b = [split("xdrvbp", 2), split("xdrvbn", 2)]
    head_a, head_b = ("head", 0), ("head", 1)
    columns = {
        "end_a": (pair("xdump3", "xdump4"), pair("xdum3", "xdum4"), [head_a, None, head_b]),
        "drive_a": (Row(drive_a[0]), Row(drive_a[1]), [head_a, ("link", "pn"), head_b]),
        "nand_a": (pair("xgateap1", "xgateap2"), pair("xgatean1", "xgatean2"), [head_a, ("link", "p"), None]),
        "mix_a": (pair("xmixa1p", "xmixa2p"), pair("xmixa1n", "xmixa2n"), [head_a, ("link", "pn"), head_b]),
        "inverter_b": (single("xinvbp", True), single("xinvbn", True), [("link", "pn"), head_a]),
        "load_a": (single("xmpa", True), None, [("link", "p"), head_a]),
        "input_a": (single("xlima", True), single("xmna", True), [("link", "n"), head_a]),
        "taps": (pair("xdump7", "xdump2"), pair("xdum7", "xdum2"), [head_a, None, head_b]),
        "input_b": (pair("xlimb2", "xlimb7"), pair("xmnb2", "xmnb7"), [head_a, ("link", "n"), head_b]),
        "load_b": (single("xmpb"), None, [None, ("link", "p")]),
        "inverter_a": (single("xinvap"), single("xinvan"), [head_a, ("link", "pn")]),
        "mix_b": (pair("xmixb2p", "xmixb1p"), pair("xmixb2n", "xmixb1n"), [head_a, ("link", "pn"), head_b]),
        "nand_b": (pair("xgatebp2", "xgatebp1"), pair("xgatebn2", "xgatebn1"), [None, ("link", "p"), head_b]),
        "drive_b": (Row(drive_b[0]), Row(drive_b[1]), [head_a, ("link", "pn"), head_b]),
        "end_b": (pair("xdump5", "xdump6"), pair("xdum5", "xdum6"), [head_a, None, head_b]),
    }
    if table:
        sys.exit(f"restorer: {', '.join(table)} not placed")
    extra_heads = {"load_b": [(0, 0)]}
    # The enable gates are contacted over the PMOS row, where the enable track runs clear of the
    # channel.
    over_row = {"nand_a": 1, "nand_b": 0}
    # The series NAND stripe on gatea reaches the channel in the lane of the mixer gate, below it.
    extra_links = {"nand_a": [(0, "n")], "nand_b": [(2, "n")]}
    # The limiter nodes stay in the PMOS row: the lima stripes face each other and are joined on
    # Metal1, and limb crosses to MPB on Metal2.
    bridges = [(("load_a", 1), ("input_a", 0))]
    crossings = [(("input_b", 1), ("load_b", 0))]

    drawing = Drawing("restorer")
    wp = max(column[0].height for column in columns.values() if column[0])
    wn = max(column[1].height for column in columns.values() if column[1])
    ptap_bottom = 0.0
    bottom_n = ptap_bottom + 1.5
    channel_bottom = bottom_n + wn
    channel_top = channel_bottom + CHANNEL_MARGIN * 2 + LEVEL_PITCH * (max(levels.values()) - 1)
    top_p = channel_top + wp
    ntap_bottom = top_p + 0.5
    enable_y = None

    def level_y(level):
        return round(channel_top - CHANNEL_MARGIN - LEVEL_PITCH * (level - 1), 3)

    stacks = {}

    def stack(net, x, y):
        drawing.rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        if net in bridged:
            if bridged[net] == METAL2:
                drawing.via(VIA1, x, y)
                drawing.rect(METAL2, x - 0.145, y - 0.13, x + 0.145, y + 0.13)
            stacks.setdefault(net, []).append(x)
        elif net in levels and level_y(levels[net]) == y:
            drawing.via(VIA1, x, y)
            drawing.rect(METAL2, x - 0.28, y - 0.13, x + 0.28, y + 0.13)
            if net not in low_tracks:
                drawing.via(VIA2, x, y)
            stacks.setdefault(net, []).append(x)

    def net_y(net):
        return level_y(levels.get(net, 1))

    # columns
    x = 0.0
    placed = {}
    for name, (upper, lower, lanes) in columns.items():
        rows = [row for row in (upper, lower) if row]
        anchor = x + max(row.anchor - row.extent[0] for row in rows)
        lane_x = [anchor + centre - (upper or lower).anchor for centre in (upper or lower).stripes]
        if upper:
            upper.place(drawing, anchor - upper.anchor, channel_top)
        if lower:
            lower.place(drawing, anchor - lower.anchor, channel_bottom - lower.height)
        x = anchor + max(row.extent[1] - row.anchor for row in rows) + 0.22
        placed[name] = lane_x

        # gates through the channel
        for number in range(len(rows[0].gates)):
            if not (upper and lower):
                continue
            upper_span, lower_span = ((anchor - row.anchor + row.gates[number][0],
                                       anchor - row.anchor + row.gates[number][1]) for row in rows)
            if upper_span == lower_span:
                drawing.rect(GATPOLY, upper_span[0], channel_bottom, upper_span[1], channel_top)
            else:
                # Gates that differ between the rows each stop short of the other row's diffusion (Gat.d).
                drawing.rect(GATPOLY, upper_span[0], channel_bottom + 0.2, upper_span[1], channel_top)
                drawing.rect(GATPOLY, lower_span[0], channel_bottom, lower_span[1], channel_top - 0.2)

        def head(lane, number):
            gate = [anchor - rows[0].anchor + edge for edge in rows[0].gates[number]]
            net = rows[0].fingers[number].g
            y = net_y(net)
            if not lower:
                drawing.rect(GATPOLY, gate[0], y - 0.15, gate[1], channel_top)
            lx = lane_x[lane]
            drawing.rect(GATPOLY, min(lx - 0.15, gate[0]), y - 0.15, max(lx + 0.15, gate[1]), y + 0.15)
            drawing.rect(CONT, lx - 0.08, y - 0.08, lx + 0.08, y + 0.08)
            stack(net, lx, y)
            if net in labelled_heads:
                drawing.label(METAL1, net, lx, y, lx - 0.1, y - 0.1, lx + 0.1, y + 0.1)

        def link(lane, which):
            for kind in which:
                row = upper if kind == "p" else lower
                net = row.nets[lane]
                y = net_y(net)
                lx = lane_x[lane]
                edge = channel_top if kind == "p" else channel_bottom
                drawing.rect(METAL1, lx - 0.08, min(edge, y), lx + 0.08, max(edge, y))
                stack(net, lx, y)
                if net in labelled_links:
                    drawing.label(METAL1, net, lx, y, lx - 0.05, y - 0.1, lx + 0.05, y + 0.1)

        for lane, entry in enumerate(lanes):
            if entry and entry[0] == "head":
                head(lane, entry[1])
            elif entry and entry[0] == "link":
                link(lane, entry[1])
        for lane, number in extra_heads.get(name, []):
            head(lane, number)
        if name in over_row:
            number = over_row[name]
            gate = [anchor - upper.anchor + edge for edge in upper.gates[number]]
            lx, net = lane_x[1], upper.fingers[number].g
            top = channel_top + upper.height
            y = top + 0.51
            drawing.rect(GATPOLY, gate[0], top, gate[1], y + 0.15)
            drawing.rect(GATPOLY, min(lx - 0.15, gate[0]), y - 0.15, max(lx + 0.15, gate[1]), y + 0.15)
            drawing.rect(CONT, lx - 0.08, y - 0.08, lx + 0.08, y + 0.08)
            drawing.rect(METAL1, lx - 0.15, y - 0.15, lx + 0.15, y + 0.15)
            drawing.via(VIA1, lx, y)
            drawing.rect(METAL2, lx - 0.28, y - 0.13, lx + 0.28, y + 0.13)
            stacks.setdefault(net, []).append(lx)
            if enable_y not in (None, y):
                sys.exit("restorer: the enable gates differ in height")
            enable_y = y
        for lane, which in extra_links.get(name, []):
            link(lane, which)

        # stripes to the rails
        for row, kind in ((upper, "p"), (lower, "n")):
            if not row:
                continue
            for lane, net in enumerate(row.nets):
                lx = anchor - row.anchor + row.stripes[lane]
                if kind == "p" and net == "VDD":
                    drawing.rect(METAL1, lx - 0.08, channel_top + row.height - 0.1, lx + 0.08, ntap_bottom + 0.01)
                if kind == "n" and net == "VSS":
                    drawing.rect(METAL1, lx - 0.08, ptap_bottom + 0.99, lx + 0.08, channel_bottom - row.height + 0.1)

    for (first, first_lane), (second, second_lane) in bridges:
        x0, x1 = placed[first][first_lane], placed[second][second_lane]
        drawing.rect(METAL1, x0, channel_top + 0.17, x1, channel_top + 0.33)
    for (first, first_lane), (second, second_lane) in crossings:
        x0, x1 = placed[first][first_lane], placed[second][second_lane]
        y = channel_top + 0.22
        for x_end in (x0, x1):
            drawing.rect(METAL1, x_end - 0.15, y - 0.15, x_end + 0.15, y + 0.15)
            drawing.via(VIA1, x_end, y)
        drawing.rect(METAL2, x0 - 0.145, y - 0.13, x1 + 0.145, y + 0.13)

    # tracks
    spans = {}
    for net, layer in bridged.items():
        y, start, stop = level_y(levels[net]), min(stacks[net]), max(stacks[net])
        drawing.rect(layer, start, y - 0.1, stop, y + 0.1)
        drawing.label(layer, net, start, y, start - 0.1, y - 0.1, start + 0.1, y + 0.1)
    for net, xs in stacks.items():
        if net in bridged:
            continue
        y = enable_y if net == "EN" else level_y(levels[net])
        start, stop = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.6)
        for other, (other_y, other_start, other_stop) in spans.items():
            if other_y == y and start < other_stop + 0.3 and other_start < stop + 0.3:
                sys.exit(f"restorer: the tracks of {net} and {other} overlap")
        spans[net] = (y, start, stop)
        layer = METAL2 if net in low_tracks else METAL3
        drawing.rect(layer, start, y - 0.1, stop, y + 0.1)
        if net == "EN":
            drawing.label(layer, net, start + 0.3, y, start + 0.1, y - 0.1, start + 0.5, y + 0.1)

    # taps and wells
    left, right = -0.5, x + 0.3
    taps(drawing, left, right, ptap_bottom, ntap_bottom)
    drawing.rect(NWELL, left - 0.24, channel_top - 0.31, right + 0.24, ntap_bottom + 1.24)
    drawing.rect(PSD, left, channel_top - 0.3, right, top_p + 0.3)
    for net, y in (("VDD", ntap_bottom), ("VSS", ptap_bottom)):
        drawing.label(METAL1, net, left + 0.5, y + 0.5, left + 0.2, y + 0.1, left + 0.8, y + 0.9)
    drawing.write()
    return (right - left + 0.48) * (ntap_bottom + 1.24 - ptap_bottom)


if __name__ == "__main__":
    for block in (ring, tspc_div2, restorer):
        print(f"{block.__name__} {block():.1f} um2")
