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


def draw(name, devices, slots, tracks, rails, shields=None, pitch=TRACK_PITCH, full_tracks=False):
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
        mirrored = index in slots.mirrored
        width = max(device.width for device in pair if device)
        gate_side, stripe_side = 0.51, 0.30
        left = stripe_side if mirrored else gate_side
        origin = x + left
        x = origin + width + (gate_side if mirrored else stripe_side) + SLOT_GAP

        def at(local):
            return origin + (width - local if mirrored else local)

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
            drawing.place(device.cell, at(0), base, mirrored)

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

    # shield ties past the last slot
    if shields:
        tie = right + 1.2
        drawing.rect(METAL2, tie - 0.1, ptap_bottom + 0.2, tie + 0.1, max(track_y[net] for net in shields) + 0.145)
        for net in shields:
            drawing.via(VIA2, tie, track_y[net])
            reach[net].append(tie)
        drawing.via(VIA1, tie, ptap_bottom + 0.5)
        right = tie + 0.6

    # tracks
    left = -0.4
    right += 0.2
    ends = {}
    for net, y in track_y.items():
        if not reach[net]:
            sys.exit(f"{name}: nothing reaches the track of {net}")
        start, stop = (left, right) if full_tracks else (min(reach[net]) - 0.3, max(max(reach[net]) + 0.3, min(reach[net]) + 0.5))
        for other, (other_start, other_stop) in ends.items():
            if track_y[other] == y and start < other_stop + 0.25 and other_start < stop + 0.25:
                sys.exit(f"{name}: the tracks of {net} and {other} overlap")
        ends[net] = (start, stop)
        drawing.rect(METAL3, start, y - 0.1, stop, y + 0.1)

    # rails and taps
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
    def __init__(self, pairs, ports, mirrored=()):
        super().__init__(pairs)
        self.ports, self.mirrored = ports, set(mirrored)


# ring
def ring():
    devices = []
    for stage in range(1, 8):
        for branch, back in (("a", 1), ("b", 3)):
            node, gate = f"P{stage}", f"P{(stage - 1 - back) % 7 + 1}"
            devices.append(Device(f"xmp{stage}{branch}", "p", 2.6, 0.13, 1, node, gate, "RTOP", "VMID"))
            devices.append(Device(f"xmn{stage}{branch}", "n", 1.75, 0.13, 1, node, gate, "RBOT", "VSS"))
    # Every node track runs the full row between two VSS shields and every stage column crosses all
    # of them, so each node has the same wire. The tracks go in phase order (P7 P2 P4 ... P5, two
    # stages apart), so neighbours swing 51 degrees apart rather than nearly opposite.
    # Stages go in the order 1 6 4 2 7 5 3 with every b slot mirrored, so each column stands beside
    # a column of its own net (drain beside drain, gate beside gate) and neighbours never couple.
    order = [(5 * step) % 7 + 1 for step in range(7)]
    slots = Slots([(f"xmp{stage}{branch}", f"xmn{stage}{branch}") for stage in order for branch in "ab"],
                  ports=["RTOP", "RBOT", "VMID", "VSS"] + [f"P{node}" for node in range(1, 8)],
                  mirrored=range(1, 14, 2))
    tracks = ["SHIELD_LOW"] + [f"P{(2 * step + 6) % 7 + 1}" for step in range(7)] + ["SHIELD_HIGH"]
    return draw("ring", devices, slots, tracks, ("RTOP", "VMID", "RBOT", "VSS"),
                shields=["SHIELD_LOW", "SHIELD_HIGH"], pitch=0.8, full_tracks=True)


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
    )]
    slots = Slots([("xmp1", "xmn1"), ("xmp2", "xmn3"), ("xmp3", "xmn2"), ("xmp4", "xmn4"), (None, "xmn5"),
                   ("xmp6", "xmn6")], ports=["VDD", "VSS", "CK", "Q"])
    tracks = ["CK", "a", "x", "b", "y", "c", "qb", "Q"]
    return draw("tspc_div2", devices, slots, tracks, ("VDD", "VDD", "VSS", "VSS"))


# level restorer, as in circuits/restorer.spice
RESTORER = [
    # name, type, w, l, ng, d, g, s, b
    ("xmna", "n", 0.8, 0.13, 1, "outa", "P1", "VSS", "VSS"),
    ("xmnb7", "n", 0.58, 0.13, 1, "outb", "P7", "VSS", "VSS"),
    ("xmnb2", "n", 0.58, 0.13, 1, "outb", "P2", "VSS", "VSS"),
    ("xlima", "p", 0.9, 0.13, 1, "lima", "P1", "VDD", "VDD"),
    ("xlimb7", "p", 0.45, 0.13, 1, "limb", "P7", "VDD", "VDD"),
    ("xlimb2", "p", 0.45, 0.13, 1, "limb", "P2", "VDD", "VDD"),
    ("xmpa", "p", 0.5, 0.13, 1, "outa", "outb", "lima", "VDD"),
    ("xmpb", "p", 0.5, 0.13, 1, "outb", "outa", "limb", "VDD"),
    ("xdum7", "n", 0.22, 0.13, 1, "VSS", "P7", "VSS", "VSS"),
    ("xdum2", "n", 0.22, 0.13, 1, "VSS", "P2", "VSS", "VSS"),
    ("xdum3", "n", 0.8, 0.13, 1, "VSS", "P3", "VSS", "VSS"),
    ("xdum4", "n", 0.8, 0.13, 1, "VSS", "P4", "VSS", "VSS"),
    ("xdum5", "n", 0.8, 0.13, 1, "VSS", "P5", "VSS", "VSS"),
    ("xdum6", "n", 0.8, 0.13, 1, "VSS", "P6", "VSS", "VSS"),
    ("xdump7", "p", 0.45, 0.13, 1, "VDD", "P7", "VDD", "VDD"),
    ("xdump2", "p", 0.45, 0.13, 1, "VDD", "P2", "VDD", "VDD"),
    ("xdump3", "p", 0.9, 0.13, 1, "VDD", "P3", "VDD", "VDD"),
    ("xdump4", "p", 0.9, 0.13, 1, "VDD", "P4", "VDD", "VDD"),
    ("xdump5", "p", 0.9, 0.13, 1, "VDD", "P5", "VDD", "VDD"),
    ("xdump6", "p", 0.9, 0.13, 1, "VDD", "P6", "VDD", "VDD"),
    ("xinvap", "p", 0.45, 0.13, 1, "compa", "outa", "VDD", "VDD"),
    ("xinvan", "n", 0.3, 0.13, 1, "compa", "outa", "VSS", "VSS"),
    ("xinvbp", "p", 0.45, 0.13, 1, "compb", "outb", "VDD", "VDD"),
    ("xinvbn", "n", 0.3, 0.13, 1, "compb", "outb", "VSS", "VSS"),
    ("xmixa1p", "p", 0.9, 0.13, 1, "mixa", "outa", "VDD", "VDD"),
    ("xmixa1n", "n", 0.3, 0.13, 1, "mixa", "outa", "VSS", "VSS"),
    ("xmixa2p", "p", 0.9, 0.13, 1, "mixa", "compb", "VDD", "VDD"),
    ("xmixa2n", "n", 0.3, 0.13, 1, "mixa", "compb", "VSS", "VSS"),
    ("xmixb1p", "p", 0.9, 0.13, 1, "mixb", "outb", "VDD", "VDD"),
    ("xmixb1n", "n", 0.3, 0.13, 1, "mixb", "outb", "VSS", "VSS"),
    ("xmixb2p", "p", 0.9, 0.13, 1, "mixb", "compa", "VDD", "VDD"),
    ("xmixb2n", "n", 0.3, 0.13, 1, "mixb", "compa", "VSS", "VSS"),
    ("xgateap1", "p", 1.3, 0.13, 1, "gatea", "mixa", "VDD", "VDD"),
    ("xgateap2", "p", 1.3, 0.13, 1, "gatea", "EN", "VDD", "VDD"),
    ("xgatean1", "n", 1.6, 0.13, 1, "gatea", "mixa", "gateas", "VSS"),
    ("xgatean2", "n", 1.6, 0.13, 1, "gateas", "EN", "VSS", "VSS"),
    ("xdrvp", "p", 5.4, 0.13, 1, "CLK", "gatea", "VDD", "VDD"),
    ("xdrvn", "n", 2.5, 0.13, 1, "CLK", "gatea", "VSS", "VSS"),
    ("xgatebp1", "p", 1.3, 0.13, 1, "gateb", "mixb", "VDD", "VDD"),
    ("xgatebp2", "p", 1.3, 0.13, 1, "gateb", "EN", "VDD", "VDD"),
    ("xgatebn1", "n", 1.6, 0.13, 1, "gateb", "mixb", "gatebs", "VSS"),
    ("xgatebn2", "n", 1.6, 0.13, 1, "gatebs", "EN", "VSS", "VSS"),
    ("xdrvbp", "p", 1.12, 0.13, 1, "CKDIV", "gateb", "VDD", "VDD"),
    ("xdrvbn", "n", 0.74, 0.13, 1, "CKDIV", "gateb", "VSS", "VSS"),
]


def restorer():
    devices = [Device(*entry) for entry in RESTORER]
    # Side B mirrors side A about the middle of the row, inputs in the middle and drivers outside.
    # The tap dummies of P2 and P7 stand in for side B's second input on side A, and the others
    # close the row ends.
    side_a = [("xdump4", "xdum4"), ("xdump3", "xdum3"), ("xdrvp", "xdrvn"), ("xgateap2", "xgatean2"),
              ("xgateap1", "xgatean1"), ("xmixa1p", "xmixa1n"), ("xmixa2p", "xmixa2n"), ("xinvap", "xinvan"),
              ("xmpa", "xdum7"), ("xdump2", "xdum2"), ("xlima", "xmna")]
    side_b = [("xdump7", None), ("xlimb7", "xmnb7"), ("xlimb2", "xmnb2"), ("xmpb", None), ("xinvbp", "xinvbn"),
              ("xmixb2p", "xmixb2n"), ("xmixb1p", "xmixb1n"), ("xgatebp1", "xgatebn1"), ("xgatebp2", "xgatebn2"),
              ("xdrvbp", "xdrvbn"), ("xdump5", "xdum5"), ("xdump6", "xdum6")]
    slots = Slots(side_a + side_b, ports=["VDD", "VSS", "EN", "CLK", "CKDIV"] + [f"P{node}" for node in range(1, 8)],
                  mirrored=range(len(side_a), len(side_a) + len(side_b)))
    # The latch and complement tracks run long and swing together, so quiet tracks separate them.
    tracks = ["EN", "gateas gatebs", "gatea gateb", "CLK CKDIV", "mixa mixb", "P3 P5", "compa", "P4 P6",
              "compb", "lima limb", "outa", "P1", "outb", "P2", "P7"]
    return draw("restorer", devices, slots, tracks, ("VDD", "VDD", "VSS", "VSS"), pitch=0.5)


if __name__ == "__main__":
    for block in (ring, tspc_div2, restorer):
        print(f"{block.__name__} {block():.1f} um2")
