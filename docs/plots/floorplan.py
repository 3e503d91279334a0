"""The regulator's floorplan and the wire loads of the nets between its drawn blocks.

Usage, from the project's root, after `make -C layout`:  $PYTHON_EXE docs/plots/floorplan.py [PNG]
  (default PNG docs/img/floorplan.png; the GDS of the plan goes to build/floorplan/floorplan.gds)

Places the seven drawn blocks (build/layout/CELL.gds) as the regulator would be assembled, with the trim logic
(trim_sar, placed by the OpenROAD flow, not drawn here) as a box of the flow's core area:
  the pass device beside the load capacitor's VOUT edge, the divider's VOUT end near that sense point, main_amp
  between the divider and the pass gate, bulk_amp next to the pass device's well, bias between main_amp and
  bulk_amp, and the comparator beside the trim logic, which sits next to the divider's T inputs.
Each net between blocks is joined pin to pin (the port labels of each block's top cell) by a rectilinear
minimum spanning tree; its length times the capacitance per um of a 0.4 um metal 3 wire over the substrate,
from the kit's Magic extraction rules (sky130A.tech: defaultareacap and defaultperimeter of metal3, both
sides' fringe), is the net's wire load. A net with one drawn block (BULK_EN, VTARGET) runs to the plan's
nearest edge, where a pad would join it. VOUT's load on the load capacitor's top plate is counted to the
plate's nearest edge. Prints one line a net: name, length (um), load (fF), and the plan's bounding area.
The loads are written by hand beside each net in analog/ldo_core.spice and analog/ldo_top.spice (rounded to
0.1 fF), until a top level is drawn.
"""
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.tech")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
W_WIRE = 0.4                       # um, metal 3 route width

# lower-left corner of each block's bounding box in the plan (um), no rotation
PLACE = {
    "load_cap":   (330.0, 0.0),
    "pass_array": (292.0, 190.0),
    "main_amp":   (170.0, 40.0),
    "fb_divider": (120.0, 195.0),
    "bulk_amp":   (325.0, 225.0),
    "bias":       (282.0, 215.0),
    "trim_comp":  (-40.0, 120.0),
}
SAR_BOX = (60.0, 195.0, 50.0, 50.0)   # trim_sar: x, y, w, h (the flow's core area is about 2432 um2)

# ldo_core's nets between blocks: (block, pin label) endpoints; "sar" is the trim logic's box (its centre),
# "edge" the plan's nearest edge (a pad), "plate" the load capacitor's top plate (nearest edge)
NETS = {
    "GATE":    [("main_amp", "OUT"), ("pass_array", "G"), ("bulk_amp", "GATE")],
    "WELL":    [("bulk_amp", "WELL"), ("pass_array", "WELL")],
    "FBM":     [("fb_divider", "FB"), ("main_amp", "FB")],
    "FBB":     [("fb_divider", "FB"), ("bulk_amp", "FB")],
    "VOUT":    [("pass_array", "D"), ("fb_divider", "VOUT"), ("main_amp", "VOUT"), ("trim_comp", "INP"),
                ("load_cap", "plate")],
    "SNS":     [("pass_array", "SNS"), ("main_amp", "SNS")],
    "IBIAS":   [("bias", "IBIAS"), ("main_amp", "VBN"), ("bulk_amp", "VBN")],
    "VCN":     [("bias", "VCN"), ("main_amp", "VCN")],
    "VCP":     [("bias", "VCP"), ("main_amp", "VCP")],
    "VBP":     [("bias", "VBP"), ("bulk_amp", "VBP")],
    "EN":      [("bias", "EN"), ("main_amp", "EN"), ("bulk_amp", "EN")],
    "VREF":    [("main_amp", "VREF"), ("bulk_amp", "VREF")],
    "BULK_EN": [("bulk_amp", "BULK_EN"), ("edge", "")],
    "T4":      [("sar", ""), ("fb_divider", "T4")],
    "T3":      [("sar", ""), ("fb_divider", "T3")],
    "T2":      [("sar", ""), ("fb_divider", "T2")],
    "T1":      [("sar", ""), ("fb_divider", "T1")],
    "T0":      [("sar", ""), ("fb_divider", "T0")],
    "STROBE":  [("sar", ""), ("trim_comp", "STROBE")],
    "CMP_RST": [("sar", ""), ("trim_comp", "CMP_RST")],
    "CMP_OUT": [("sar", ""), ("trim_comp", "OUT")],
    "VTARGET": [("trim_comp", "INN"), ("edge", "")],
}


def metal3_af_per_um():
    """aF per um of a W_WIRE-wide metal 3 wire: area cap x W + perimeter (fringe) cap x 2, from the kit."""
    area = perim = None
    for line in open(TECH):
        m = re.match(r"\s*defaultareacap\s+allm3\s+metal3\s+([0-9.]+)", line)
        if m and area is None:
            area = float(m.group(1))
        m = re.match(r"\s*defaultperimeter\s+allm3\s+metal3\s+([0-9.]+)", line)
        if m and perim is None:
            perim = float(m.group(1))
    if area is None or perim is None:
        sys.exit(f"floorplan.py: no metal3 capacitance rules read from {TECH}")
    return area * W_WIRE + 2.0 * perim, area, perim


def main():
    png = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "docs", "img", "floorplan.png")
    caf, area_cap, perim_cap = metal3_af_per_um()
    plan = db.Layout()
    plan.dbu = 0.001
    top = plan.create_cell("tobulkldo_floorplan")
    boxes, pins = {}, {}
    for cell, (x0, y0) in PLACE.items():
        gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
        if not os.path.isfile(gds):
            sys.exit(f"floorplan.py: no {gds}; run `make -C layout` first")
        src = db.Layout()
        src.read(gds)
        c = src.top_cell()
        bb = c.dbbox()
        dx, dy = x0 - bb.left, y0 - bb.bottom
        tgt = plan.create_cell(cell)
        tgt.copy_tree(c)
        top.insert(db.DCellInstArray(tgt.cell_index(), db.DTrans(dx, dy)))
        boxes[cell] = db.DBox(x0, y0, x0 + bb.width(), y0 + bb.height())
        for li in src.layer_indexes():
            for sh in c.shapes(li).each():
                if sh.is_text():
                    pins.setdefault((cell, sh.text.string), (sh.text.x * src.dbu + dx, sh.text.y * src.dbu + dy))
    sx, sy, sw, sh_ = SAR_BOX
    boxes["sar"] = db.DBox(sx, sy, sx + sw, sy + sh_)
    full = db.DBox()
    for b in boxes.values():
        full += b

    def point(block, pin, near):
        if block == "sar":
            return (sx + sw / 2.0, sy + sh_ / 2.0)
        if block == "edge":
            x, y = near
            cands = [(full.left, y), (full.right, y), (x, full.bottom), (x, full.top)]
            return min(cands, key=lambda p: abs(p[0] - x) + abs(p[1] - y))
        if pin == "plate":
            b = boxes[block]
            x, y = near
            return (min(max(x, b.left), b.right), min(max(y, b.bottom), b.top))
        if (block, pin) not in pins:
            sys.exit(f"floorplan.py: no port label {pin} in {block}'s layout")
        return pins[(block, pin)]

    l_route = plan.layer(236, 0)      # the plan's routes, drawn as paths on a layer of their own
    l_box = plan.layer(235, 4)        # block outlines (the kit's prBoundary)
    for name, b in boxes.items():
        top.shapes(l_box).insert(b)
    l_name = plan.layer(236, 1)
    for name, b in boxes.items():
        top.shapes(l_name).insert(db.DText("trim_sar (flow)" if name == "sar" else name,
                                           db.DTrans(b.left + 2.0, b.top - 6.0)))
    rows = []
    for net, ends in NETS.items():
        fixed = [(b, p) for b, p in ends if b not in ("edge",) and p != "plate"]
        first = point(*fixed[0], None)
        pts = [point(b, p, first) for b, p in ends]
        # Prim's rectilinear minimum spanning tree over the endpoints
        inside, length, edges = [0], 0.0, []
        while len(inside) < len(pts):
            best = None
            for i in inside:
                for j in range(len(pts)):
                    if j in inside:
                        continue
                    d = abs(pts[i][0] - pts[j][0]) + abs(pts[i][1] - pts[j][1])
                    if best is None or d < best[0]:
                        best = (d, i, j)
            d, i, j = best
            inside.append(j)
            length += d
            edges.append((pts[i], pts[j]))
        for (x1, y1), (x2, y2) in edges:   # L-shaped: horizontal, then vertical
            for a, b in (((x1, y1), (x2, y1)), ((x2, y1), (x2, y2))):
                top.shapes(l_route).insert(db.DBox(min(a[0], b[0]) - 0.75, min(a[1], b[1]) - 0.75,
                                                   max(a[0], b[0]) + 0.75, max(a[1], b[1]) + 0.75))
        rows.append((net, length, length * caf * 1e-3))
    os.makedirs(os.path.join(ROOT, "build", "floorplan"), exist_ok=True)
    plan.write(os.path.join(ROOT, "build", "floorplan", "floorplan.gds"))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join(ROOT, "build", "floorplan", "floorplan.gds"))
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    for src, colour in (("236/0@1", 0xd00000), ("236/1@1", 0x000000)):
        node = lay.LayerPropertiesNode()
        node.source = src
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.begin_layers(), node)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, int(900 * full.height() / full.width()) + 20)

    print(f"metal3, {W_WIRE} um wide: {area_cap} aF/um2 x {W_WIRE} + 2 x {perim_cap} aF/um = {caf:.2f} aF/um "
          f"(the kit's Magic extraction rules)")
    for net, length, cf in rows:
        print(f"{net:8s} {length:7.1f} um {cf:6.2f} fF")
    print(f"bounding box {full.width():.1f} x {full.height():.1f} um = {full.width() * full.height():.0f} um2")


if __name__ == "__main__":
    main()
