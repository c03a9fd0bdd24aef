import argparse
import json
import math
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from anole import design, sizing  # noqa: E402

GRID = 0.005

LAYER = design.GDS_LAYERS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut layer between metal k and k+1: size, least spacing inside an array, enclosure below and above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.06, 0.06),
    "Metal2": ("Via2", 0.19, 0.29, 0.06, 0.06),
    "Metal3": ("Via3", 0.19, 0.29, 0.06, 0.06),
    "Metal4": ("Via4", 0.19, 0.29, 0.06, 0.06),
    "Metal5": ("TopVia1", 0.42, 0.48, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}

CONT = (0.16, 0.20)     # size, least spacing in an array of more than four by four

# RING AND SPACING CHOICES
RING_WIDTH = 1.0
RING_CLEAR = 0.8        # device pSD to the ring's Activ
COLUMN_GAP = 3.2        # nBuLay to nBuLay between the Q1 and Q2 columns, different nets
BUS_WIDTH = 1.3

# BANDS OF THE HIGH-CURRENT PATHS
BAND_SPACE = 0.3        # Metal2 to Metal4 band to the next row's emitter
COLLECTOR_RISE = 1.6    # Metal1 drawn above each collector strip for more Via1 rows
Q2_FEED_DROP = 1.5      # Q2 emitter feed drawn this far below the emitter plate, over the base strip
Q2_NECK_DROP = 2.0      # deeper where the band narrows onto the feed, clear of the Q2 base bus stitches
STITCH_CLEAR = 0.21     # Metal2 and Metal3 space from the stitches of the Q2 base bus
ISLAND_LIFT = 1.08      # Q2 collector islands on Metal2 and Metal3 start this far above the strip's bottom
STUB_DROP = 0.54        # Q1 base stubs drawn this far below the base strip, to lower their resistance
Q2_BAND_SPACE = 0.5     # Q2 collector band to the next row's emitter feed
BAND_SPACE_UPPER = 0.5  # Q1 collector band on Metal3, further back from the next row's emitter stack
OUT_WIDTH = 4.0
TOP_SPACE = 2.1         # TopMetal2 space (2.0 um), also used for TopMetal1
TOP_PLATE_MAX = 28.0    # TopMetal1 plate height, under the 30 um width that needs slits
GROUND_BAR = 4.0
BETA_MIN = 300          # least npn13G2 beta of the process specification, for the base paths' share


class GeometryError(ValueError):
    """A drawing conflict, named by the design inputs that cause it."""

    def __init__(self, keys, message):
        super().__init__(f"{', '.join(keys)}: {message}" if keys else message)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYER.items()}
        # design inputs that size the part being drawn, named when a cut array finds no room
        self.sizes = ()

    def rect(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, layer, text, x, y):
        number, _ = LAYER[layer]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, area, size, space, margin):
        pitch = size + space
        width = area.width() - 2 * margin + 1e-6
        height = area.height() - 2 * margin + 1e-6
        columns = int((width - size) // pitch) + 1 if width >= size else 0
        rows = int((height - size) // pitch) + 1 if height >= size else 0
        if columns < 1 or rows < 1:
            raise GeometryError(self.sizes, f"no room for {layer} in {area}")
        # the corner is snapped once, so that every cut of the array keeps the full spacing
        x0 = snap(area.left + (area.width() - (columns - 1) * pitch - size) / 2)
        y0 = snap(area.bottom + (area.height() - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.rect(layer, db.DBox(x, y, snap(x + size), snap(y + size)))
        return columns * rows

    def via(self, below, area, margin=None):
        cut, size, space, enclose_below, enclose_above = CUTS[below]
        return self.cuts(cut, area, size, space, max(enclose_below, enclose_above) if margin is None else margin)

    def stack(self, area, bottom, top):
        # metal on every level from bottom to top over area, with full via arrays between
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.rect(metal, area)
        for metal in METALS[first:last]:
            self.via(metal, area)


class Device:
    """One PCell with the boxes of its strips, in the PCell's own coordinates."""

    def __init__(self, layout, name, params, keys, owners):
        self.cell = layout.create_cell(name, "SG13_dev", params)
        self.layout = layout
        # two devices of equal size share one PCell variant, and then both own it
        index = self.cell.cell_index()
        owners[index] = owners.get(index, ()) + tuple(key for key in keys if key not in owners.get(index, ()))

    def merged(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYER[layer]))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def bbox(self, layer=None):
        if layer is None:
            return self.cell.dbbox()
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYER[layer]))).bbox().to_dtype(self.layout.dbu)


def npn_strips(device):
    """Emitter plate on Metal2, base and collector strips on Metal1."""
    emitter = device.bbox("Metal2")
    long_strips = [b for b in device.merged("Metal1") if b.width() > 0.8 * emitter.width()]
    base = min(long_strips, key=lambda b: b.center().y)
    collector = max(long_strips, key=lambda b: b.center().y)
    if not base.top < emitter.bottom < emitter.top < collector.bottom:
        raise RuntimeError("npn13G2 PCell strips are not where the generator expects them")
    return emitter, base, collector


def hang(canvas, device, drop):
    # Places a poly resistor under a Metal3 drop and joins its upper contact to the drop. Returns the lower
    # contact, the upper contact and the Via2 landing of the drop.
    strips = sorted(device.merged("Metal1"), key=lambda b: b.center().y)
    shift = db.DVector(snap(drop.center().x - device.bbox().width() / 2), snap(drop.bottom - 1.5 - device.bbox().top))
    canvas.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(shift)))
    upper, lower = strips[-1].moved(shift), strips[0].moved(shift)
    canvas.via("Metal1", upper, 0.035)
    canvas.via("Metal1", lower, 0.035)
    pad = box(min(upper.left, drop.left), upper.bottom, max(upper.right, drop.right), drop.bottom + 0.1)
    canvas.rect("Metal2", pad)
    join = box(pad.left, upper.top + 0.3, pad.right, drop.bottom)
    canvas.rect("Metal3", join)
    landing = box(pad.left, join.bottom, pad.right, pad.top)
    canvas.via("Metal2", landing)
    return lower, upper, landing


def flat(name, layer, length, width):
    return {"name": name, "layer": layer, "length": round(length, 4), "width": round(width, 4)}


def rise(name, lower, upper, area):
    return {"name": name, "rise": [lower, upper], "width": round(area.width(), 4), "depth": round(area.height(), 4)}


def leg(layers, start, end):
    return {"layers": list(layers), "from": [round(start[0], 4), round(start[1], 4)],
            "to": [round(end[0], 4), round(end[1], 4)]}


def cut(layer, area):
    return {"cut": layer, "box": [round(area.left, 4), round(area.bottom, 4), round(area.right, 4), round(area.top, 4)]}


def draw(params, gds_path, paths_path=None, currents_path=None):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    canvas = Canvas(layout, top)
    owners = {}

    npn = Device(layout, "npn13G2", {"Nx": params["nx"]}, ("core.q1_devices", "core.q2_devices", "core.nx"), owners)
    emitter, base, collector = npn_strips(npn)
    psd = npn.bbox("pSD")
    nbl = npn.bbox("NBL")
    rows = params["q1_devices"]
    row_pitch = snap(psd.height())

    # HBT COLUMNS
    # Q1 sits at x = 0, Q2 to its right with a PWell gap between the buried layers. Q2's rows sit half a pitch
    # higher, so that each Q2 emitter faces the collector band of the Q1 row below it and the mid node runs
    # straight across.
    x2 = snap(nbl.right + COLUMN_GAP - nbl.left)
    shift = snap(row_pitch / 2)
    q1_at = [(0.0, snap(i * row_pitch)) for i in range(rows)]
    q2_at = [(x2, snap(i * row_pitch + shift)) for i in range(params["q2_devices"])]
    for x, y in q1_at + q2_at:
        top.insert(db.DCellInstArray(npn.cell.cell_index(), db.DTrans(db.DVector(x, y))))

    y_low = q1_at[0][1]
    y_high = q1_at[-1][1]

    # bands of one row, relative to its device: the collector band reaches up to the next row's emitter
    band_top = snap(row_pitch + emitter.bottom - BAND_SPACE)
    feed_bottom = snap(emitter.bottom - Q2_FEED_DROP)
    neck_bottom = snap(emitter.bottom - Q2_NECK_DROP)
    q2_band_top = snap(row_pitch + feed_bottom - Q2_BAND_SPACE)
    island_bottom = snap(collector.bottom + ISLAND_LIFT)
    gap_right = snap(x2 + emitter.left - BAND_SPACE)

    # Q1 BASE BUS
    canvas.sizes = ("core.nx",)
    b1_left = snap(psd.left + 0.45)
    b1_right = b1_left + BUS_WIDTH
    b1_bus = box(b1_left, y_low + base.bottom - STUB_DROP, b1_right, y_high + collector.top)
    canvas.rect("Metal1", b1_bus)
    canvas.stack(b1_bus, "Metal1", "Metal5")
    for x, y in q1_at:
        canvas.rect("Metal1", box(b1_right - 0.1, y + base.bottom - STUB_DROP, base.left + 0.1, y + base.top))

    # Q1 EMITTERS UP TO GROUND ON METAL5 AND TOPMETAL1
    for x, y in q1_at:
        plate = emitter.moved(db.DVector(x, y))
        for metal in ("Metal3", "Metal4"):
            canvas.rect(metal, plate)
        for metal in ("Metal2", "Metal3", "Metal4"):
            canvas.via(metal, plate)

    # COLLECTOR LANDINGS
    # Metal1 is drawn up from each collector strip, so that three rows of Via1 fit where the strip takes one.
    def collector_landing(x, y):
        landing = box(x + collector.left, y + collector.bottom, x + collector.right,
                      y + collector.top + COLLECTOR_RISE)
        canvas.rect("Metal1", landing)
        canvas.via("Metal1", landing)
        return landing

    # Q1 COLLECTORS TO Q2 EMITTERS
    # Each Q1 row's collector band runs on Metal2 and Metal3 across the gap and narrows onto the Q2 emitter that
    # faces it. Its Metal3 keeps back from the Q1 emitter stack, and the Q2 collector leaves on Metal4 and above,
    # to avoid walls of stacked metal facing each other: they load the mid node and couple RF_OUT back into it.
    # The Q2 emitter feed reaches down over the Q2 base strip to widen its neck. No bus joins the rows, so each
    # Q2 carries exactly its own Q1's current and can't take more as it heats.
    mid_right = snap(emitter.right + 1.73)
    stitch_right = snap(x2 + base.left - 0.625)     # the Q2 base bus's right edge, drawn below
    q1_landings, q2_feeds = [], []
    for (x, y), (qx, qy) in zip(q1_at, q2_at):
        q1_landings.append(collector_landing(x, y))
        band = box(x + collector.left, y + collector.bottom, gap_right, y + band_top)
        upper = box(band.left, y + island_bottom, band.right, y + band_top - BAND_SPACE_UPPER)
        feed = box(gap_right - 0.5, qy + feed_bottom, qx + emitter.right, qy + emitter.top)
        # The neck carries a row's whole current on two layers, so it reaches further down where the gap is free of
        # the base bus stitches.
        neck = box(stitch_right + STITCH_CLEAR, qy + neck_bottom, qx + emitter.right, qy + emitter.top)
        for metal in ("Metal2", "Metal3"):
            canvas.rect(metal, neck)
        canvas.rect("Metal2", band)
        canvas.rect("Metal3", upper)
        for metal in ("Metal2", "Metal3"):
            canvas.rect(metal, feed)
        canvas.via("Metal2", upper)
        over_q2 = box(qx + emitter.left, qy + neck_bottom, qx + emitter.right, qy + emitter.top)
        canvas.via("Metal2", over_q2)
        q2_feeds.append(over_q2)

    # Q2 BASE BUS
    # Metal5 strap over the bus, stitched to it between the mid-node bands, to keep the bypass path short in
    # resistance and inductance. Metal2 to Metal4 stay free for the mid node.
    b2_right = stitch_right
    b2_bus = box(b2_right - BUS_WIDTH, y_low + base.bottom - 2.6, b2_right, q2_at[-1][1] + base.top)
    canvas.rect("Metal1", b2_bus)
    for x, y in q2_at:
        canvas.rect("Metal1", box(b2_right - 0.1, y + base.bottom, x + base.left + 0.1, y + base.top))
    b2_strap = box(mid_right + 0.5, b2_bus.bottom, b2_right, b2_bus.top)
    canvas.rect("Metal5", b2_strap)
    for (_, lower), (_, upper) in zip(q1_at, q1_at[1:]):
        canvas.stack(box(b2_bus.left, lower + band_top + 0.3, b2_bus.right, upper + collector.bottom - 0.3),
                     "Metal1", "Metal5")

    # RING
    ring_in = box(min(b1_left - RING_CLEAR, psd.left - RING_CLEAR), y_low + psd.bottom - RING_CLEAR,
                  x2 + psd.right + RING_CLEAR, max(y_high + band_top, q2_at[-1][1] + psd.top) + RING_CLEAR)
    ring_out = ring_in.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))
    ring = db.Region(ring_out.to_itype(layout.dbu)) - db.Region(ring_in.to_itype(layout.dbu))
    for layer, grow in (("Activ", 0.0), ("Metal1", 0.0), ("pSD", 0.1)):
        top.shapes(canvas.index[layer]).insert(ring.sized(int(grow / layout.dbu)))
    for side in (box(ring_out.left, ring_out.bottom, ring_out.right, ring_in.bottom),
                 box(ring_out.left, ring_in.top, ring_out.right, ring_out.top),
                 box(ring_out.left, ring_in.bottom + 0.4, ring_in.left, ring_in.top - 0.4),
                 box(ring_in.right, ring_in.bottom + 0.4, ring_out.right, ring_in.top - 0.4)):
        canvas.cuts("Cont", side, *CONT, 0.1)

    # GROUND ON METAL5 AND TOPMETAL1
    # Metal5 covers the Q1 column and takes the bypass ground tab. TopMetal1 covers both columns up to the
    # output, so every row returns sideways to the ground bars beside RF_OUT and RF_IN.
    m5_ground = box(emitter.left, ring_out.bottom - 0.4, emitter.right, ring_out.top)
    canvas.rect("Metal5", m5_ground)
    for x, y in q1_at:
        canvas.via("Metal4", emitter.moved(db.DVector(x, y)))
    for edge in (box(emitter.left, ring_out.bottom, emitter.right, ring_in.bottom),
                 box(emitter.left, ring_in.top, emitter.right, ring_out.top)):
        canvas.stack(edge, "Metal1", "Metal5")

    # Q2 COLLECTORS TO RF_OUT
    out_bus = box(ring_out.right + 0.6, q2_at[0][1] + collector.bottom, ring_out.right + 0.6 + OUT_WIDTH,
                  q2_at[-1][1] + q2_band_top)
    q2_landings, out_bands = [], []
    for x, y in q2_at:
        landing = box(x + collector.left, y + collector.bottom, x + collector.right,
                      y + collector.top + COLLECTOR_RISE)
        canvas.rect("Metal1", landing)
        island = box(landing.left, y + island_bottom, landing.right, landing.top)
        for metal in ("Metal2", "Metal3"):
            canvas.rect(metal, island)
        for metal in ("Metal1", "Metal2", "Metal3"):
            canvas.via(metal, island)
        band = box(x + collector.left, y + island_bottom, out_bus.right, y + q2_band_top)
        for metal in ("Metal4", "Metal5", "TopMetal1"):
            canvas.rect(metal, band)
        over_q2 = box(x + collector.left, y + island_bottom, x + collector.right, y + q2_band_top)
        canvas.via("Metal4", over_q2)
        canvas.via("Metal5", over_q2)
        q2_landings.append(island)
        out_bands.append(band)
    canvas.stack(out_bus, "Metal2", "TopMetal2")
    canvas.label("TopMetal2", "RF_OUT", out_bus.center().x, out_bus.center().y)

    # TopMetal1 over the Q1 column and the gap, TopMetal2 from there over the Q2 column to RF_OUT. Both are cut
    # into horizontal plates, each lower than the width at which the kit asks for slits. Every row returns
    # sideways, so no current needs to cross between plates.
    tm1_ground = box(emitter.left, ring_out.bottom, x2 + collector.left - TOP_SPACE, ring_out.top)
    count = math.ceil((tm1_ground.height() + TOP_SPACE) / (TOP_PLATE_MAX + TOP_SPACE))
    pitch = (tm1_ground.height() + TOP_SPACE) / count
    tm1_plates = [box(tm1_ground.left, tm1_ground.bottom + i * pitch, tm1_ground.right,
                      tm1_ground.bottom + (i + 1) * pitch - TOP_SPACE) for i in range(count)]
    for sheet in tm1_plates:
        canvas.rect("TopMetal1", sheet)
        # TopMetal1 needs 0.42 um around each TopVia1, Metal5 only 0.1
        canvas.cuts("TopVia1", box(m5_ground.left + 0.42, sheet.bottom + 0.42, m5_ground.right - 0.42,
                                   sheet.top - 0.42), 0.42, 0.48, 0.0)

    tm2_plates = [box(tm1_ground.right - GROUND_BAR - 1.0, sheet.bottom, out_bus.left - TOP_SPACE, sheet.top)
                  for sheet in tm1_plates]
    overlaps = [box(upper.left, upper.bottom, lower.right, upper.top) for upper, lower in zip(tm2_plates, tm1_plates)]
    for sheet, overlap in zip(tm2_plates, overlaps):
        canvas.rect("TopMetal2", sheet)
        canvas.via("TopMetal1", overlap)

    # GROUND BARS BESIDE RF_OUT ON TOPMETAL2
    bar_left = box(out_bus.left - TOP_SPACE - GROUND_BAR, out_bus.bottom, out_bus.left - TOP_SPACE, out_bus.top)
    bar_right = box(out_bus.right + TOP_SPACE, out_bus.bottom, out_bus.right + TOP_SPACE + GROUND_BAR, out_bus.top)
    rail_top = box(bar_left.left, out_bus.top + TOP_SPACE, bar_right.right, out_bus.top + TOP_SPACE + GROUND_BAR)
    rail_bottom = box(bar_left.left, out_bus.bottom - TOP_SPACE - GROUND_BAR, bar_right.right,
                      out_bus.bottom - TOP_SPACE)
    for part in (box(bar_left.left, rail_bottom.bottom, bar_left.right, rail_top.top),
                 box(bar_right.left, rail_bottom.bottom, bar_right.right, rail_top.top), rail_top, rail_bottom):
        canvas.rect("TopMetal2", part)
    canvas.label("TopMetal2", "GND", bar_left.center().x, bar_left.center().y)

    # Q2 BASE DOWN THROUGH THE RING
    b2_foot = box(b2_bus.left, b2_bus.bottom, b2_bus.right, b2_bus.bottom + 1.0)
    canvas.stack(b2_foot, "Metal1", "Metal5")
    b2_drop = box(b2_strap.left, b2_bus.bottom, b2_strap.right, ring_out.bottom - 2.0)
    canvas.rect("Metal3", b2_drop)

    # DAMPING RESISTOR AND CASCODE BASE BYPASS
    canvas.sizes = ("bypass.damping_w_um", "bypass.damping_l_um")
    rsil = Device(layout, "rsil", {"w": f"{params['damping_w_um']}u", "l": f"{params['damping_l_um']}u"},
                  canvas.sizes, owners)
    rsil_bottom, rsil_top, rsil_landing = hang(canvas, rsil, b2_drop)
    canvas.label("Metal3", "VB2", b2_drop.center().x, ring_out.bottom - 1.0)

    x_island = box(rsil_bottom.left, rsil_bottom.bottom - 4.0, rsil_bottom.right, rsil_bottom.top)
    canvas.rect("Metal2", x_island)
    island_stack = box(x_island.left, x_island.bottom, x_island.right, rsil_bottom.bottom - 0.5)
    canvas.stack(island_stack, "Metal2", "Metal5")

    bypass = Device(layout, "cmim", {"w": f"{params['bypass_w_um']}u", "l": f"{params['bypass_l_um']}u"},
                    ("bypass.mim_w_um", "bypass.mim_l_um"), owners)
    mim = bypass.bbox("Metal5")
    bypass_x = snap(emitter.left + 0.6 - mim.left)
    bypass_y = snap(x_island.bottom - 2.5 - mim.top)
    top.insert(db.DCellInstArray(bypass.cell.cell_index(), db.DTrans(db.DVector(bypass_x, bypass_y))))
    plate = bypass.bbox("TopMetal1").moved(db.DVector(bypass_x, bypass_y))
    bottom_plate = mim.moved(db.DVector(bypass_x, bypass_y))
    if not (plate.left < x_island.left and x_island.right < plate.right):
        raise GeometryError(("bypass.damping_w_um", "bypass.mim_w_um"),
                            "the bypass top plate does not reach under the damping resistor")
    tm1_up = box(x_island.left, plate.top - 1.0, x_island.right, x_island.top - 0.3)
    canvas.rect("TopMetal1", tm1_up)
    canvas.via("Metal5", island_stack)

    # GROUND TAB OF THE BYPASS
    tab = box(bottom_plate.left, bottom_plate.top - 1.0, m5_ground.right, m5_ground.bottom)
    if tab.right > x_island.left - 1.0:
        raise GeometryError(("bypass.damping_w_um", "core.nx"),
                            "the ground tab of the bypass runs into the damping node")
    canvas.rect("Metal5", tab)

    # Q1 BASE: BALLAST AND DC BLOCK
    canvas.sizes = ("dc_block.mim_w_um", "dc_block.mim_l_um")
    block = Device(layout, "cmim", {"w": f"{params['block_w_um']}u", "l": f"{params['block_l_um']}u"},
                   canvas.sizes, owners)
    block_m5 = block.bbox("Metal5")
    block_x = snap(ring_out.left - 3.0 - block_m5.right)
    block_y = snap((ring_out.top + ring_out.bottom) / 2 - block_m5.center().y)
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(block_x, block_y))))
    block_m5 = block_m5.moved(db.DVector(block_x, block_y))
    block_plate = block.bbox("TopMetal1").moved(db.DVector(block_x, block_y))
    # The feed is as high as the DC block's bottom plate and lands on the base bus, stacked from Metal1 to
    # Metal5, along all of that height.
    arm = box(block_m5.right - 1.0, block_m5.bottom, b1_right, block_m5.top)
    canvas.rect("Metal5", arm)
    b1_landing = box(b1_left, max(arm.bottom, b1_bus.bottom), b1_right, min(arm.top, b1_bus.top))

    # The ballast hangs beside the landing, below the DC block. Extraction ties every npn13G2 base of the net to
    # the ballast's terminal, so a ballast far from the landing puts its wiring in series with the bases.
    canvas.sizes = ("ballast.rppd_w_um", "ballast.rppd_l_um")
    centre = snap(ring_out.left - 2.5)
    b1_tap = box(centre - BUS_WIDTH / 2, b1_landing.bottom - 0.5, b1_right, b1_landing.bottom + 1.3)
    b1_drop = box(centre - BUS_WIDTH / 2, b1_tap.top, centre + BUS_WIDTH / 2, b1_landing.bottom - 3.0)
    for part in (b1_tap, b1_drop):
        canvas.rect("Metal3", part)
    ballast = Device(layout, "rppd", {"w": f"{params['ballast_w_um']}u", "l": f"{params['ballast_l_um']}u"},
                     canvas.sizes, owners)
    ballast_bottom, _, _ = hang(canvas, ballast, b1_drop)
    vb1_pad = box(ballast_bottom.left, ballast_bottom.top, ballast_bottom.right, ballast_bottom.bottom - 2.0)
    canvas.rect("Metal2", vb1_pad)
    canvas.label("Metal2", "VB1", vb1_pad.center().x, vb1_pad.bottom + 0.5)
    canvas.sizes = ("dc_block.mim_w_um", "dc_block.mim_l_um")
    feed = box(block_plate.left - 6.0, block_plate.center().y - 4.0, block_plate.left + 1.0,
               block_plate.center().y + 4.0)
    canvas.rect("TopMetal1", feed)
    rf_in = box(feed.left, feed.bottom, feed.left + GROUND_BAR, feed.top)
    canvas.rect("TopMetal2", rf_in)
    canvas.via("TopMetal1", rf_in)
    canvas.label("TopMetal2", "RF_IN", rf_in.center().x, rf_in.center().y)

    # GROUND BARS BESIDE RF_IN ON TOPMETAL2
    # Rails pass above and below the DC block to a spine over the TopMetal1 plates of the Q1 column.
    rail_in_top = box(rf_in.left, block_plate.top + TOP_SPACE, emitter.left + 0.5 + GROUND_BAR,
                      block_plate.top + TOP_SPACE + GROUND_BAR)
    rail_in_bottom = box(rf_in.left, block_plate.bottom - TOP_SPACE - GROUND_BAR, emitter.left + 0.5 + GROUND_BAR,
                         block_plate.bottom - TOP_SPACE)
    spine = box(emitter.left + 0.5, rail_in_bottom.bottom, emitter.left + 0.5 + GROUND_BAR, rail_in_top.top)
    for part in (rail_in_top, rail_in_bottom, spine,
                 box(rf_in.left, rf_in.top + TOP_SPACE, rf_in.right, rail_in_top.top),
                 box(rf_in.left, rail_in_bottom.bottom, rf_in.right, rf_in.bottom - TOP_SPACE)):
        canvas.rect("TopMetal2", part)
    for sheet in tm1_plates:
        overlap = box(spine.left, max(spine.bottom, sheet.bottom), spine.right, min(spine.top, sheet.top))
        if overlap.height() >= 2.0:
            canvas.via("TopMetal1", overlap)

    # PATHS FOR THE INDUCTANCE ESTIMATE
    # One path per row, from the device to where the connection leaves, measured centre to centre in um. Bands
    # drawn on several metals in parallel are counted as one bar on the middle one. Ground leaves sideways on
    # TopMetal1 and TopMetal2 to the ground bar beside RF_OUT.
    emitter_rows, output_rows, bypass_rows = {}, {}, {}
    handover = overlaps[0]
    for row, (x, y) in enumerate(q1_at):
        emitter_rows[f"row {row}"] = [
            rise("emitter stack", "Metal2", "TopMetal1", emitter),
            flat("ground plate", "TopMetal1", handover.center().x - (x + emitter.center().x), row_pitch),
            rise("plate to sheet", "TopMetal1", "TopMetal2", handover),
            flat("ground sheet", "TopMetal2", bar_left.center().x - handover.center().x, row_pitch),
        ]
    stitches = [y + band_top + 0.3 for _, y in q1_at[:-1]]
    for row, ((x, y), landing, band) in enumerate(zip(q2_at, q2_landings, out_bands)):
        output_rows[f"row {row}"] = [
            rise("collector stack", "Metal1", "Metal4", landing),
            flat("collector band", "Metal5", out_bus.center().x - landing.center().x, band.height()),
            flat("output bus", "TopMetal2", abs(out_bus.center().y - band.center().y), out_bus.width()),
        ]
        stitch = min(stitches, key=lambda level: abs(level - (y + base.center().y))) if stitches else b2_foot.top
        bypass_rows[f"row {row}"] = [
            flat("base strip and stub", "Metal1", x + base.center().x - b2_bus.center().x
                 + abs(y + base.center().y - stitch), base.height()),
            rise("stitch to the strap", "Metal1", "Metal5", box(b2_bus.left, stitch, b2_bus.right, stitch + 1.0)),
            flat("base strap", "Metal5", stitch - b2_foot.center().y, b2_strap.width()),
            rise("bus foot", "Metal3", "Metal5", b2_foot),
            flat("base drop", "Metal3", b2_foot.center().y - rsil_landing.center().y, b2_drop.width()),
            rise("drop vias", "Metal2", "Metal3", rsil_landing),
            flat("resistor pad", "Metal2", rsil_landing.center().y - rsil_top.center().y, rsil_landing.width()),
            rise("upper contact vias", "Metal1", "Metal2", rsil_top),
            flat("damping resistor", "GatPoly", rsil_top.center().y - rsil_bottom.center().y, rsil_top.width()),
            rise("lower contact vias", "Metal1", "Metal2", rsil_bottom),
            flat("island", "Metal2", rsil_bottom.center().y - island_stack.center().y, x_island.width()),
            rise("island stack", "Metal2", "TopMetal1", island_stack),
            flat("top plate riser", "TopMetal1", island_stack.center().y - (plate.top - 0.5), tm1_up.width()),
            flat("ground tab", "Metal5", m5_ground.bottom - (bottom_plate.top - 0.5), tab.width()),
        ]

    # CURRENT PATHS FOR THE DENSITY CHECK
    # Each path carries its share of the cell's DC current. A leg runs where the whole share flows, and a cut
    # leg counts the cuts that the share must pass.
    bands = ("Metal2", "Metal3")
    q1_share, q2_share = 1 / len(q1_at), 1 / len(q2_at)
    currents = {}
    for row, ((x, y), landing) in enumerate(zip(q1_at, q1_landings)):
        emitter_plate = emitter.moved(db.DVector(x, y))
        pitch_box = box(emitter_plate.left, y - row_pitch / 2, emitter_plate.right, y + row_pitch / 2)
        currents[f"Q1 emitter row {row}"] = {"share": q1_share, "legs": [
            cut("Via2", emitter_plate), cut("Via3", emitter_plate), cut("Via4", emitter_plate),
            cut("TopVia1", pitch_box)]}
        (qx, qy), feed = q2_at[row], q2_feeds[row]
        level = feed.center().y
        legs = [cut("Via1", landing), leg(bands, (x + collector.right, level), (qx + emitter.left, level)),
                cut("Via2", feed)]
        currents[f"Q1 collector row {row}"] = {"share": q1_share, "legs": legs}
    for index, (sheet, overlap, upper) in enumerate(zip(tm1_plates, overlaps, tm2_plates)):
        served = [y for _, y in q1_at if min(tm1_plates, key=lambda other: abs(other.center().y - y)) is sheet]
        if served:
            level = sheet.center().y
            currents[f"ground plate {index}"] = {"share": len(served) * q1_share, "legs": [
                leg(["TopMetal1"], (emitter.center().x, level), (overlap.center().x, level)),
                cut("TopVia2", overlap),
                leg(["TopMetal2"], (overlap.center().x, level), (bar_left.center().x, level))]}
    for row, (island, band) in enumerate(zip(q2_landings, out_bands)):
        entry = box(out_bus.left, band.center().y - row_pitch / 2, out_bus.right, band.center().y + row_pitch / 2)
        currents[f"Q2 collector row {row}"] = {"share": q2_share, "legs": [
            cut("Via1", island), cut("Via2", island), cut("Via3", island),
            leg(("Metal4", "Metal5", "TopMetal1"), (island.right, band.center().y), (out_bus.left, band.center().y)),
            cut("TopVia2", entry)]}
    # base paths carry the collector share over the least beta
    for row, (x, y) in enumerate(q1_at):
        level = y + base.center().y
        currents[f"Q1 base row {row}"] = {"share": q1_share / BETA_MIN, "legs": [
            leg(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), (b1_bus.center().x, b1_landing.center().y),
                (b1_bus.center().x, level)),
            leg(["Metal1"], (b1_bus.center().x, level), (x + base.left + 0.1, level))]}
    for row, (x, y) in enumerate(q2_at):
        level = y + base.center().y
        currents[f"Q2 base row {row}"] = {"share": q2_share / BETA_MIN, "legs": [
            leg(["Metal1"], (x + base.left + 0.1, level), (b2_bus.center().x, level)),
            leg(["Metal1", "Metal5"], (b2_bus.center().x, level), (b2_bus.center().x, b2_foot.center().y))]}

    port = out_bus.center().y
    for name, ends in (("upper", [band for band in out_bands if band.center().y > port]),
                       ("lower", [band for band in out_bands if band.center().y <= port])):
        if ends:
            far = max(ends, key=lambda band: abs(band.center().y - port)).center().y
            currents[f"RF_OUT bus, {name} half"] = {"share": len(ends) * q2_share, "legs": [
                leg(METALS[1:], (out_bus.center().x, far), (out_bus.center().x, port))]}

    refuse_outside(top, owners)
    layout.write(str(gds_path))
    if paths_path is not None:
        paths_path.parent.mkdir(parents=True, exist_ok=True)
        connections = {"bypass": bypass_rows, "emitter": emitter_rows, "output": output_rows}
        paths = {"cell": params["cell"], "gds": Path(gds_path).name, "unit": "um", "connections": connections}
        paths_path.write_text(json.dumps(paths, indent=1) + "\n")
    if currents_path is not None:
        currents_path.parent.mkdir(parents=True, exist_ok=True)
        data = {"cell": params["cell"], "gds": Path(gds_path).name, "unit": "um", "paths": currents}
        currents_path.write_text(json.dumps(data, indent=1) + "\n")
    return layout


def refuse_outside(top, owners):
    # Every shape must lie within LAYOUT_REACH_UM of the origin. The error names the sizes of each device that
    # reaches out, or every size when only wiring does.
    reach = design.LAYOUT_REACH_UM
    limit = db.DBox(-reach, -reach, reach, reach)
    drawn = top.dbbox()
    if limit.contains(drawn.p1) and limit.contains(drawn.p2):
        return
    keys = []
    for instance in top.each_inst():
        box = instance.dbbox()
        if not (limit.contains(box.p1) and limit.contains(box.p2)):
            keys += [key for key in owners.get(instance.cell_index, ()) if key not in keys]
    if not keys:
        keys = [key for sizes in owners.values() for key in sizes]
    raise GeometryError(keys, f"the drawing spans x {drawn.left:g} to {drawn.right:g} um and y {drawn.bottom:g} "
                        f"to {drawn.top:g} um, beyond the {reach:g} um from the origin that the generator draws in")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the pa_unit core")
    parser.add_argument("--design", default=str(ROOT / "cells" / "pa_unit.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "pa_unit.gds"))
    parser.add_argument("--paths", help="path segments for the inductance estimate "
                        "(default: paths.json in the cell's build folder next to the GDS folder)")
    parser.add_argument("--currents", help="current paths for the density check (default: currents.json beside "
                        "the paths)")
    parser.add_argument("--sizing", help="sizes of the drawn parts (default: sizing.json in the cell's build "
                        "folder next to the GDS folder)")
    args = parser.parse_args(argv)
    try:
        cell = design.load(args.design)["cell"]
        out = Path(args.out)
        sizes = Path(args.sizing) if args.sizing else out.parent.parent / cell / sizing.FILE
        params = sizing.apply(args.design, sizing.read(sizes))
        out.parent.mkdir(parents=True, exist_ok=True)
        paths = Path(args.paths) if args.paths else out.parent.parent / params["cell"] / "paths.json"
        currents = Path(args.currents) if args.currents else paths.parent / "currents.json"
        draw(params, out, paths, currents)
    except (design.DesignError, GeometryError, RuntimeError) as error:
        sys.exit(f"layout: {error}")
    print(f"layout: wrote {out}")


def load_kit():
    kit = design.kit_path()
    if not kit.is_dir():
        sys.exit("layout: " + design.KIT_MISSING.format(kit=design.KIT, folder=kit.parent))
    tech = kit / "libs.tech" / "klayout" / "python"
    if not tech.is_dir():
        sys.exit(f"layout: the {design.KIT} KLayout library is not at {tech}")
    sys.path += [str(tech), str(tech / "pycell4klayout-api" / "source" / "python")]

    # The kit's library writes and deletes fixed file names in the temporary folder while it loads, so two
    # generators started together break each other. Each load gets a folder of its own.
    folder = tempfile.mkdtemp(prefix="pa_unit_pcells_")
    tempfile.tempdir = folder
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = None
        shutil.rmtree(folder, ignore_errors=True)


load_kit()

if __name__ == "__main__":
    main()
