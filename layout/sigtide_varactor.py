import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130 as kit
from sky130 import Box

# CLEARANCES (um)
DEVICE_GAP = 1.0  # between the two varactors, across the centre line
TAP_HEIGHT = 0.5  # the p-well taps around the varactors, tall enough for a via
TAP_DIFF_SPACE = 0.3  # implants 0.05 apart
TAP_BAR_SPACE = 0.25  # top tap over the gate bar, implants abutting
TIE_WIDTH = 0.3  # metal 1 on the centre line from the lower p-well tap to the upper one
WELL_CLEAR = 0.6  # p-well contents to the inner edge of the n-well ring
RING_INSIDE = 1.2  # n-well over the deep n-well, inside its edge
RING_OUTSIDE = 0.5  # n-well beyond the deep n-well edge
RING_TAP = 0.41
SUBSTRATE_GAP = 0.4  # n-well ring to the substrate tap ring
ROW_GAP = 1.0  # rings, resistors and capacitors apart
RESISTOR_CENTRE_GAP = 2.0  # between the two vbias heads
PLATE_GAP = 2.0  # between the two bottom plates
STRAP = 0.6  # gate strap and via landings
PAD_HEIGHT = 0.38  # the strap's landing on the gate bar
RPM_HALF = kit.RES_WIDTH / 2 + 0.46


def mirror(canvas):
    """Copy every shape drawn so far onto the other side of x = 0."""
    flip = db.Trans(db.Trans.M90)
    for index in canvas.layout.layer_indexes():
        shapes = canvas.cell.shapes(index)
        for shape in list(shapes.each()):
            shapes.insert(shape, flip)


def ring(canvas, layer, inner, width):
    """Four rectangles around inner; returns the outer box and the sides (bottom, top, left, right)."""
    outer = inner.grown(width)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        canvas.box(layer, side)
    return outer, sides


def tap_ring(canvas, inner, kind):
    """Contacted tap ring of RING_TAP around inner with metal 1 over it."""
    outer, sides = ring(canvas, "tap", inner, RING_TAP)
    ring(canvas, "psdm" if kind == "p" else "nsdm", inner.grown(-kit.IMPLANT_DIFF), RING_TAP + 2 * kit.IMPLANT_DIFF)
    for index, side in enumerate(sides):
        canvas.box("li", side)
        canvas.box("met1", side)
        # the vertical sides stop short of the corner contacts
        end = 0.0 if index < 2 else 0.12
        kit.cut_array(canvas, "licon", Box(side.left, side.bottom + end, side.right, side.top - end),
                      kit.LICON, kit.LICON_SPACE, kit.DIFF_LICON)
        kit.cut_array(canvas, "mcon", Box(side.left, side.bottom + end, side.right, side.top - end),
                      0.17, 0.19, 0.06)
    return outer, sides


def varactor_pair(name, control, width, length, fingers, cap_size, res_length):
    """Two mirrored nfet_01v8 varactors in deep n-well, each gate coupled by a cap_mim_m3_1 of
    cap_size square and biased through a res_high_po_0p35 whose extracted l is res_length.
    Sources, drains and p-well are on the port named control."""
    canvas = kit.Canvas(name)
    half_gap = DEVICE_GAP / 2

    # VARACTOR, LEFT HALF
    # A throw-away drawing gives the diffusion's width, so the device can end at the gap.
    probe = kit.mosfet(kit.Canvas("probe"), "nfet", 0.0, 0.0, width, length, fingers, gate_side="top")
    device_width = probe.diffusion.width
    device_left = kit.snap(-half_gap - device_width)
    device = kit.mosfet(canvas, "nfet", device_left, 0.0, width, length, fingers, gate_side="top")
    # Metal 1 along the li gate bar keeps the bar's resistance, which the capacitance-only
    # extraction never sees, out of the pair's Q.
    bar = device.gate
    gate_metal = canvas.box("met1", bar.grown(0.06, 0.03))
    kit.cut_array(canvas, "mcon", Box(bar.left + 0.03, bar.bottom, bar.right - 0.03, bar.top), 0.17, 0.19, 0.0)

    # P-WELL TAPS ON THE CONTROL NET, LEFT HALF
    # The p-well in deep n-well is about 3.8 kohm per square and the kit's model holds only 50 ohm of
    # body network per device, so every finger is tapped at both ends: below its diffusion and above
    # the gate bar, with a tap down the outer side joining the two.
    tap_top = -TAP_DIFF_SPACE
    tap_bottom = tap_top - TAP_HEIGHT
    for source in device.strips:
        canvas.rect("met1", source.left, tap_bottom + kit.DIFF_LICON, source.right, source.bottom)
    upper_bottom = kit.snap(bar.top + kit.POLY_LICON + TAP_BAR_SPACE)
    upper_top = upper_bottom + TAP_HEIGHT
    side_right = device_left - TAP_DIFF_SPACE
    side_left = side_right - TAP_HEIGHT
    kit.tap(canvas, Box(side_left, tap_top, side_right, upper_bottom), "p")

    # GATE RESISTOR, LEFT
    # The gate end lies outward and the vbias end near the centre line.
    body = kit.snap(res_length)
    res_x = kit.snap(-RESISTOR_CENTRE_GAP / 2 - kit.RES_HEAD - body)
    strap_x = kit.snap(res_x - kit.RES_CONTACT[1] / 2)
    if strap_x - STRAP / 2 < gate_metal.left:
        raise ValueError(f"the gate strap at x = {strap_x} lies outside a {width} um varactor's gate bar")

    # WELLS AND RINGS
    core = Box(side_left, tap_bottom, -side_left, upper_top)
    well_inner = core.grown(WELL_CLEAR)
    dnwell = well_inner.grown(RING_INSIDE)
    well_outer = dnwell.grown(RING_OUTSIDE)
    substrate_inner = well_outer.grown(SUBSTRATE_GAP)
    substrate_outer = substrate_inner.grown(RING_TAP)

    res_y = kit.snap(substrate_outer.top + ROW_GAP + RPM_HALF)
    resistor = kit.res_high_po_0p35(canvas, res_x, res_y, res_length, vertical=False)
    gate_end, bias_end = resistor.ends

    # COUPLING CAPACITOR, LEFT
    plate_bottom = kit.snap(res_y + RPM_HALF + ROW_GAP)
    capm_right = -PLATE_GAP / 2 - kit.MIM_METAL3
    cap = kit.mim(canvas, capm_right - cap_size, plate_bottom + kit.MIM_METAL3, cap_size, cap_size)
    if strap_x - STRAP / 2 < cap.bottom.left:
        raise ValueError(f"the gate strap at x = {strap_x} misses a {cap_size} um capacitor")

    # GATE STRAP
    # The gate node takes every fF of the strap off the tuning ratio, so it runs straight up in
    # metal 3 from the gate bar through the resistor head into the bottom plate.
    # The pad is only as tall as its via2 needs, so that the upper tap can sit close over it.
    gate_pad = Box(strap_x - STRAP / 2, gate_metal.bottom, strap_x + STRAP / 2, gate_metal.bottom + PAD_HEIGHT)
    kit.stack(canvas, gate_pad, "met1", "met3")
    head_pad = Box(strap_x - STRAP / 2, res_y - STRAP / 2, strap_x + STRAP / 2, res_y + STRAP / 2)
    kit.stack(canvas, head_pad, "met1", "met3")
    canvas.rect("met3", strap_x - STRAP / 2, gate_pad.bottom, strap_x + STRAP / 2, cap.bottom.bottom)

    mirror(canvas)

    # P-WELL TAPS ACROSS BOTH HALVES
    tap = kit.tap(canvas, Box(side_left, tap_bottom, -side_left, tap_top), "p")
    upper = kit.tap(canvas, Box(side_left, upper_bottom, -side_left, upper_top), "p")
    canvas.rect("met1", -TIE_WIDTH / 2, tap.top, TIE_WIDTH / 2, upper.bottom)

    # DEEP N-WELL AND ITS RING ON VREG
    canvas.box("dnwell", dnwell)
    ring(canvas, "nwell", well_inner, RING_INSIDE + RING_OUTSIDE)
    ntap_inner = well_inner.grown((RING_INSIDE + RING_OUTSIDE - RING_TAP) / 2)
    ntap_outer, vreg_sides = tap_ring(canvas, ntap_inner, "n")

    # SUBSTRATE RING ON AVSS
    ptap_outer, avss_sides = tap_ring(canvas, substrate_inner, "p")

    # VBIAS BETWEEN THE RESISTOR HEADS
    bias = canvas.rect("met1", bias_end.center[0], res_y - 0.25, -bias_end.center[0], res_y + 0.25)

    # CONTROL OUT UNDER THE RINGS
    kit.stack(canvas, Box(-STRAP / 2, tap.bottom, STRAP / 2, tap.top), "met1", "met2")
    lead = canvas.rect("met2", -STRAP / 2, substrate_outer.bottom - 1.0, STRAP / 2, tap.top)

    return canvas, {
        "p": ("met4", cap.top),
        "n": ("met4", Box(-cap.top.right, cap.top.bottom, -cap.top.left, cap.top.top)),
        control: ("met2", Box(lead.left, lead.bottom, lead.right, lead.bottom + 1.0)),
        "vbias": ("met1", bias),
        "vreg": ("met1", vreg_sides[2]),
        "avss": ("met1", avss_sides[2]),
    }


def write(canvas, ports, output):
    for name, (metal, box) in ports.items():
        canvas.label(metal, name, box)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    canvas.write(output)


def main(output):
    canvas, ports = varactor_pair("sigtide_varactor", "vctrl", width=115, length=0.5, fingers=50, cap_size=50.33,
                                  res_length=7)
    write(canvas, ports, output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sigtide_varactor.gds")
