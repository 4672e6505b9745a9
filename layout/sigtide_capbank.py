import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sky130 as kit  # noqa: E402
from sky130 import Box  # noqa: E402

OUTPUT = "build/gds/sigtide_capbank.gds"

# SCHEMATIC SIZES
BIT_SIDES = [5.2, 7.42, 10.55, 14.98]  # each MIM of a pair, w = l
BIT_FINGERS = [4, 8, 16, 32]  # switch fingers of 2.8 um
FINGER_WIDTH = 2.8
FIXED_SIDE = 19.0
FILTER_SIDE = 44.6
BIAS_LENGTH = 19.0
DIVIDER_LENGTH = 80.0
GATE_LENGTH = 0.15
DRIVER_NFET = 1.0
DRIVER_PFET = 2.0

# FLOORPLAN (um, y = 0 on the bank's middle line, the n side mirrors the p side)
CAP_INNER = 5.6  # inner edge of every bit's capm, close to its switch
BUS_INNER = 28.5
BUS_OUTER = 32.5
SWITCH_BUS = (4.0, 4.8)  # met2 joining one side's strips
TAP_RAIL = (-3.75, -3.25)  # met2 from the switch taps to the drivers' ground rail, between holds and buses
BIAS_START = 6.5  # inner end of a bias resistor's body
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
CLEARANCE = kit.MIM_SPACE + 0.16  # from one column's met3 to the next column's capm


def track_y(net, bit):
    """Met3 tracks on the middle line, holds below and gates above."""
    index = bit if net == "hold" else 4 + bit
    return -2.8 + TRACK_PITCH * index


def mirror(box, lower):
    return Box(box.left, -box.top, box.right, -box.bottom) if lower else box


def pad(x, y, half_width=0.25, half_height=0.25):
    return Box(x - half_width, y - half_height, x + half_width, y + half_height)


# BANK

def draw_fixed(canvas, left):
    capm_left = left + kit.MIM_METAL3
    cap = kit.mim(canvas, capm_left, BUS_INNER - 1.0 - FIXED_SIDE, FIXED_SIDE, FIXED_SIDE)
    canvas.rect("met4", cap.top.left, BUS_INNER - 2.0, cap.top.right, BUS_INNER + 0.5)

    # Bottom plate down to the n bus
    strap = canvas.rect("met3", left, -BUS_OUTER, left + 4.0, cap.bottom.bottom + 0.1)
    kit.stack(canvas, Box(strap.left + 0.3, -BUS_OUTER + 0.3, strap.right - 0.3, -BUS_INNER - 0.3), "met3", "met4")
    return cap.bottom.right


def draw_column(canvas, left, bit, track_starts, taps):
    side = BIT_SIDES[bit]
    fingers = BIT_FINGERS[bit]
    switch_width = fingers * (GATE_LENGTH + 0.33) + 0.29
    capm_left = left + kit.MIM_METAL3
    switch_left = kit.snap(capm_left + (side - switch_width) / 2)
    resistor_x = kit.snap(left + side + 2 * kit.MIM_METAL3 + 2.0)
    gate_x = kit.snap(switch_left + switch_width + 0.6)
    bus_low, bus_high = SWITCH_BUS

    # SWITCH
    switch = kit.mosfet(canvas, "nfet", switch_left, -FINGER_WIDTH / 2, FINGER_WIDTH * fingers,
                        GATE_LENGTH, fingers, gate_side="top")
    switch_right = switch.diffusion.right
    # The body tap reaches the ground rail in metal. Through the substrate it would be 20 um or more from the
    # drivers' tap, and LVS would not see it, since Magic takes the substrate as one node.
    tap = kit.tap(canvas, Box(switch_left - 0.9, -2.0, switch_left - 0.4, 2.0), "p", top="met1")
    canvas.rect("met1", tap.left, TAP_RAIL[0], tap.right, tap.top)
    kit.stack(canvas, Box(tap.left, TAP_RAIL[0], tap.right, TAP_RAIL[1]), "met1", "met2")
    taps.append(tap)

    # STRIPS TO THE SIDE BUSES
    for lower, strips in ((False, switch.sources), (True, switch.drains)):
        for strip in strips:
            center = strip.center[0]
            canvas.box("met1", mirror(Box(strip.left, 0.0, strip.right, bus_high), lower))
            kit.stack(canvas, mirror(Box(center - 0.2, bus_low, center + 0.2, bus_high), lower), "met1", "met2")
        kit.stack(canvas, mirror(Box(switch_left, bus_low, switch_right, bus_high), lower), "met2", "met3")

    # GATE TO ITS TRACK
    canvas.rect("li", switch.gate.right - 0.1, switch.gate.bottom, gate_x + 0.25, switch.gate.top)
    gate_pad = Box(gate_x - 0.25, switch.gate.bottom - 0.19, gate_x + 0.25, switch.gate.top + 0.19)
    kit.stack(canvas, gate_pad, "li", "met1")
    on_y = track_y("on", bit)
    canvas.rect("met1", gate_x - 0.15, min(on_y - 0.25, gate_pad.bottom), gate_x + 0.15, max(on_y + 0.25, gate_pad.top))
    kit.stack(canvas, pad(gate_x, on_y), "met1", "met3")
    track_starts[("on", bit)] = gate_x - 0.25

    # MIM PAIR, PLATES AND BIAS RESISTORS
    # The plates sit next to the switch and the top plates reach out to the bus in met4. The switch node then
    # carries little met3 beyond its plate, which keeps its substrate capacitance close to binary.
    hold_x = resistor_x + 0.7
    outer_tops = []
    for lower in (False, True):
        capm = mirror(Box(capm_left, CAP_INNER, capm_left + side, CAP_INNER + side), lower)
        cap = kit.mim(canvas, capm.left, capm.bottom, side, side)
        canvas.box("met4", mirror(Box(cap.top.left, CAP_INNER + side - 1.0, cap.top.right, BUS_INNER + 0.5), lower))
        canvas.box("met3", mirror(Box(switch_left, bus_low, switch_right, CAP_INNER + 0.1), lower))

        start = -(BIAS_START + BIAS_LENGTH) if lower else BIAS_START
        bias = kit.res_high_po_0p35(canvas, resistor_x, start, BIAS_LENGTH)
        inner = bias.ends[1] if lower else bias.ends[0]
        outer = bias.ends[0] if lower else bias.ends[1]
        inner_y = inner.center[1]
        kit.stack(canvas, pad(resistor_x, inner_y, 0.25, 0.8), "met1", "met3")
        canvas.rect("met3", cap.bottom.right - 0.1, inner_y - 0.8, resistor_x + 0.25, inner_y + 0.8)
        outer_y = outer.center[1]
        outer_tops.append(abs(outer_y) + 0.3)
        canvas.rect("met1", outer.left, outer_y - 0.3, hold_x + 0.15, outer_y + 0.3)

    # HOLD LEVEL TO BOTH OUTER ENDS
    canvas.rect("met1", hold_x - 0.15, -outer_tops[1], hold_x + 0.15, outer_tops[0])
    hold_y = track_y("hold", bit)
    kit.stack(canvas, pad(hold_x, hold_y), "met1", "met3")
    track_starts[("hold", bit)] = hold_x - 0.25
    return hold_x + 0.25 + CLEARANCE


# DRIVERS
# Eight inverters in a row, the four bit inverters in the drive well and the four hold inverters in the hold well.
# Rows from the bottom: substrate tap, nfets, gates, pfets, well tap, supply rails, then the tracks.

DRIVER_PITCH = 1.6
NFET_Y = -11.0
PFET_Y = -8.2
AVSS_RAIL = (-12.0, -11.55)
WELL_TAP = (-5.75, -5.3)
DRIVE_RAIL = (-5.0, -4.6)
HOLD_RAIL = (-4.2, -3.8)
INPUT_END = -14.0


def draw_inverter(canvas, x, gate_net, output_net, bit, labels):
    """Inverter with its sources on the left. Returns the pfet's source strip."""
    nfet = kit.mosfet(canvas, "nfet", x, NFET_Y, DRIVER_NFET, GATE_LENGTH, 1, gate_side="top")
    pfet = kit.mosfet(canvas, "pfet", x, PFET_Y, DRIVER_PFET, GATE_LENGTH, 1, gate_side="bottom")

    # Gates joined in li, with a pad to the left
    canvas.rect("li", x + 0.1, nfet.gate.bottom, x + 0.35, pfet.gate.top)
    gate_y = (nfet.gate.top + pfet.gate.bottom) / 2
    canvas.rect("li", x - 0.55, gate_y - 0.3, x + 0.35, gate_y + 0.3)
    gate_pad = Box(x - 0.55, gate_y - 0.3, x - 0.05, gate_y + 0.3)
    if gate_net == "b":
        kit.stack(canvas, gate_pad, "li", "met2")
        end = canvas.rect("met2", x - 0.55, INPUT_END, x - 0.05, gate_y)
        labels.append(("met2", f"b{bit}", Box(end.left, end.bottom, end.right, end.bottom + 0.5)))
    else:
        kit.stack(canvas, gate_pad, "li", "met1")
        on_y = track_y("on", bit)
        canvas.rect("met1", x - 0.415, gate_y, x - 0.185, on_y)
        kit.stack(canvas, pad(x - 0.3, on_y, 0.2, 0.25), "met1", "met3")

    # Drains joined in met1 up to the output's track
    drain = nfet.drains[0]
    out_y = track_y(output_net, bit)
    canvas.rect("met1", drain.left, drain.bottom, drain.right, out_y)
    kit.stack(canvas, pad(drain.center[0], out_y, 0.2, 0.25), "met1", "met3")

    # Sources to the rails
    source = nfet.sources[0]
    canvas.rect("met1", source.left, AVSS_RAIL[0], source.right, source.top)
    return pfet.sources[0]


def draw_drivers(canvas, left, labels):
    inverter_x = {}
    for bit in range(4):
        inverter_x[("bit", bit)] = left + 0.6 + DRIVER_PITCH * bit
        inverter_x[("hold", bit)] = left + 8.6 + DRIVER_PITCH * bit
    right = left + 8.6 + DRIVER_PITCH * 3 + 1.4

    for (kind, bit), x in inverter_x.items():
        gate_net = "b" if kind == "bit" else "on"
        output_net = "on" if kind == "bit" else "hold"
        source = draw_inverter(canvas, x, gate_net, output_net, bit, labels)
        rail = DRIVE_RAIL if kind == "bit" else HOLD_RAIL
        canvas.rect("met1", source.left, source.top, source.right, rail[1])
        kit.stack(canvas, Box(x - 0.02, WELL_TAP[0], x + 0.32, WELL_TAP[1]), "li", "met1")
        kit.stack(canvas, Box(x - 0.02, rail[0], x + 0.32, rail[1]), "met1", "met2")

    # Wells, well taps and rails
    for kind, rail in (("bit", DRIVE_RAIL), ("hold", HOLD_RAIL)):
        first = inverter_x[(kind, 0)]
        last = inverter_x[(kind, 3)]
        well_tap = Box(first - 0.2, WELL_TAP[0], last + 0.8, WELL_TAP[1])
        kit.tap(canvas, well_tap, "n", top="li")
        canvas.box("nwell", Box(first - 0.4, PFET_Y - 0.2, last + 1.0, WELL_TAP[1] + 0.2))
        canvas.rect("met2", first - 0.2, rail[0], right, rail[1])
    kit.tap(canvas, Box(left, AVSS_RAIL[0], right, AVSS_RAIL[1]), "p", top="met1")
    return right


# DIVIDERS AND FILTERS
# Sixteen 80 um resistors side by side, in series by straps at alternate ends:
# three for the drive level, then four above the hold tap and nine below it.

def draw_dividers(canvas, left, labels):
    body = DIVIDER_LENGTH
    bottom = -body / 2
    resistors = []
    for index in range(16):
        x = left + kit.RES_PITCH * index
        resistors.append(kit.res_high_po_0p35(canvas, x, bottom, DIVIDER_LENGTH))

    def strap(first, end):
        head_a = resistors[first].ends[end]
        head_b = resistors[first + 1].ends[end]
        y = head_a.center[1]
        return canvas.rect("met1", head_a.left, y - 0.25, head_b.right, y + 0.25)

    # drive chain: stripes 2, 1, 0 from vreg at the top
    strap(0, 1)
    strap(1, 0)
    vreg = strap(2, 1)
    labels.append(("met1", "vreg", vreg))
    # hold chain: stripes 3 to 15, in at the top of stripe 3
    for index in range(3, 15):
        end = 0 if (index - 3) % 2 == 0 else 1
        strap(index, end)
    drive_head = resistors[0].ends[0]
    hold_head = resistors[6].ends[1]
    avss_head = resistors[15].ends[0]
    return resistors, drive_head, hold_head, avss_head


# METAL-ONLY CONNECTIVITY
# Conductors joined through their cuts alone, with the substrate and wells left out. A via3 inside capm lands
# on the MIM's top plate, not on the met3 below it.
CONDUCTORS = ["tap", "li", "met1", "met2", "met3", "met4"]
CONTACTS = [
    ("licon", "tap", "li"),
    ("mcon", "li", "met1"),
    ("via", "met1", "met2"),
    ("via2", "met2", "met3"),
    ("via3", "met3", "met4"),
]


class Trace:
    """Nets of the drawn conductors of one canvas."""

    def __init__(self, canvas):
        layout = canvas.layout
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, canvas.cell, []))
        regions = {}
        for name in CONDUCTORS + [cut for cut, _, _ in CONTACTS] + ["capm"]:
            regions[name] = self.extractor.make_layer(layout.layer(*kit.LAYERS[name]), name)
        regions["via3"] = regions["via3"] - regions["capm"]
        self.extractor.register(regions["via3"], "via3_outside_capm")
        for name in CONDUCTORS:
            self.extractor.connect(regions[name])
        for cut, lower, upper in CONTACTS:
            self.extractor.connect(regions[cut], regions[lower])
            self.extractor.connect(regions[cut], regions[upper])
        self.extractor.extract_netlist()
        self.regions = regions

        p_taps = (db.Region(canvas.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["tap"])))
                  & db.Region(canvas.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["psdm"]))))
        boxes = (polygon.bbox().to_dtype(layout.dbu) for polygon in p_taps.merged().each())
        self.p_taps = [Box(box.left, box.bottom, box.right, box.top) for box in boxes]

    def net(self, layer, x, y):
        net = self.extractor.probe_net(self.regions[layer], db.DPoint(x, y))
        if net is None:
            raise ValueError(f"no {layer} at {x:g}, {y:g}")
        return net.cluster_id

    def joined(self, first, second):
        """True when two points, each (layer, x, y), are on one net."""
        return self.net(*first) == self.net(*second)

    def loose_taps(self, ground):
        """Substrate taps that are not on the net of ground, a point (layer, x, y)."""
        return [box for box in self.p_taps if not self.joined(("tap",) + box.center, ground)]


def build(output):
    canvas = kit.Canvas("sigtide_capbank")
    labels = []
    track_starts = {}
    taps = []

    # BANK
    left = draw_fixed(canvas, 0.0) + CLEARANCE - kit.MIM_METAL3 + 0.2
    for bit in range(4):
        left = draw_column(canvas, left, bit, track_starts, taps)
    bank_right = left
    for lower in (False, True):
        bus = canvas.box("met4", mirror(Box(0.0, BUS_INNER, bank_right, BUS_OUTER), lower))
        labels.append(("met4", "n" if lower else "p", bus))

    # DRIVERS
    driver_left = bank_right + 1.5
    driver_right = draw_drivers(canvas, driver_left, labels)
    for (net, bit), start in track_starts.items():
        y = track_y(net, bit)
        canvas.rect("met3", start, y - TRACK_WIDTH / 2, driver_right - 0.5, y + TRACK_WIDTH / 2)

    # Switch taps along their rail, then down the gap before the drivers to the ground rail
    canvas.rect("met2", taps[0].left, TAP_RAIL[0], bank_right + 0.25, TAP_RAIL[1])
    kit.stack(canvas, Box(bank_right - 0.25, TAP_RAIL[0], bank_right + 0.25, TAP_RAIL[1]), "met1", "met2")
    canvas.rect("met1", bank_right - 0.25, AVSS_RAIL[0], bank_right + 0.25, TAP_RAIL[1])
    canvas.rect("met1", bank_right - 0.25, AVSS_RAIL[0], driver_left + 0.5, AVSS_RAIL[1])

    # DIVIDERS
    array_left = driver_right + 3.0
    resistors, drive_head, hold_head, avss_head = draw_dividers(canvas, array_left, labels)
    array_right = resistors[-1].ends[0].right

    # Drive level from the bottom of the first stripe to its rail
    drive_x = array_left - 1.5
    y = drive_head.center[1]
    canvas.rect("met1", drive_x - 0.25, y - 0.25, drive_head.right, y + 0.25)
    kit.stack(canvas, pad(drive_x, y), "met1", "met2")
    canvas.rect("met2", drive_x - 0.25, y, drive_x + 0.25, DRIVE_RAIL[1])
    canvas.rect("met2", driver_right - 1.0, DRIVE_RAIL[0], drive_x + 0.25, DRIVE_RAIL[1])

    # Hold level from the hold tap to its rail
    hold_x = array_left - 2.5
    top_pad = Box(hold_head.left - 0.1, hold_head.top + 0.4, hold_head.right + 1.0, hold_head.top + 1.4)
    canvas.rect("met1", hold_head.left, hold_head.top - 0.5, hold_head.right, top_pad.top)
    kit.stack(canvas, top_pad, "met1", "met4")
    canvas.rect("met2", hold_x - 0.25, top_pad.bottom, top_pad.right, top_pad.top)
    canvas.rect("met2", hold_x - 0.25, HOLD_RAIL[0], hold_x + 0.25, top_pad.top)
    canvas.rect("met2", driver_right - 1.0, HOLD_RAIL[0], hold_x + 0.25, HOLD_RAIL[1])

    # FILTER CAPACITORS
    cap_left = array_right + 3.0
    hold_cap = kit.mim(canvas, cap_left, 1.0, FILTER_SIDE, FILTER_SIDE)
    drive_cap = kit.mim(canvas, cap_left, -1.0 - FILTER_SIDE, FILTER_SIDE, FILTER_SIDE)
    canvas.rect("met3", hold_cap.bottom.left, drive_cap.bottom.top - 0.1, hold_cap.bottom.right,
                hold_cap.bottom.bottom + 0.1)
    canvas.rect("met4", top_pad.left, top_pad.bottom, hold_cap.top.left + 1.0, top_pad.top)

    drive_pad = Box(drive_head.left - 0.1, drive_head.bottom - 1.4, drive_head.right + 1.0, drive_head.bottom - 0.4)
    canvas.rect("met1", drive_head.left, drive_pad.bottom, drive_head.right, drive_head.bottom + 0.5)
    kit.stack(canvas, drive_pad, "met1", "met4")
    canvas.rect("met4", drive_pad.left, drive_pad.bottom, drive_cap.top.left + 1.0, drive_pad.top)

    # Ground: the last stripe, the filter plates and a substrate tap
    avss_y = avss_head.center[1] + 0.3
    avss_pad = Box(avss_head.left - 0.1, avss_y - 0.5, avss_head.right + 1.5, avss_y + 0.5)
    canvas.rect("met1", avss_head.left, avss_head.bottom, avss_head.right, avss_pad.top)
    kit.stack(canvas, avss_pad, "met1", "met3")
    canvas.rect("met3", avss_pad.left, avss_pad.bottom, drive_cap.bottom.left + 0.5, avss_pad.top)
    ground_tap = Box(array_right + 1.2, avss_y - 3.0, array_right + 1.7, avss_y - 1.0)
    kit.tap(canvas, ground_tap, "p", top="met1")
    canvas.rect("met1", ground_tap.left, ground_tap.top - 0.3, ground_tap.right, avss_pad.bottom + 0.1)
    labels.append(("met3", "avss", Box(hold_cap.bottom.left, -0.5, hold_cap.bottom.left + 2.0, 0.5)))

    # The drivers' ground rail joins the plates in metal, since a source tied only through the substrate is open
    rail_y = sum(AVSS_RAIL) / 2
    rail_pad = pad(array_right + 1.5, rail_y, 0.5, 0.5)
    canvas.rect("met1", driver_right - 1.0, AVSS_RAIL[0], rail_pad.right, AVSS_RAIL[1])
    kit.stack(canvas, rail_pad, "met1", "met3")
    canvas.rect("met3", rail_pad.left, rail_pad.bottom, drive_cap.bottom.left + 0.5, rail_pad.top)

    # PORTS
    for metal, text, box in labels:
        canvas.label(metal, text, box)

    # SUBSTRATE TAPS ON AVSS IN METAL
    ground = next(("met3",) + box.center for metal, text, box in labels if text == "avss")
    loose = Trace(canvas).loose_taps(ground)
    if loose:
        raise SystemExit(f"substrate taps not joined to avss in metal: {loose}")

    # OUTLINE
    canvas.boundary()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    canvas.write(output)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
