#!/usr/bin/env python3
# =============================================================================
# tdc_line.py  drawn column line of the TDC
# =============================================================================
# Devices are drawn from kit layers with klayout.db, because the kit's KLayout
# PCells have no Python modules here and plain rectangles reach DRC and LVS
# sooner than Magic's generators driven from Tcl.

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li":         (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "met3_pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "capm":       (89, 44),
    "rpm":        (86, 20),
    "poly_res":   (66, 13),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "lvtn":       (125, 44),
    "hvtp":       (78, 44),
    "areaid_sc":  (81, 4),
    "boundary":   (235, 4),
}

# -----------------------------------------------------------------------------
# Rules in use (um)
# -----------------------------------------------------------------------------
CONTACT      = 0.17     # licon and mcon
VIA          = 0.15
VIA2         = 0.20
VIA3         = 0.20
SD           = 0.30     # source or drain column between gates
ENDCAP       = 0.13     # poly past diffusion
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
PAD          = 0.33     # poly and li around a poly contact
METAL_PAD    = 0.32     # met1 around an mcon with a via on top
TRACK        = 0.29     # met1 track over a row of mcons
STRAP        = 0.30     # met2 bias strap
DROP         = 0.34     # met3 tap wire
LANDING      = 0.50     # met3 and met4 pad of a via3
MIM_INSET    = 0.30     # capm past the outer via3
MIM_PITCH    = 0.40

# -----------------------------------------------------------------------------
# Starved cell floorplan (um)
# -----------------------------------------------------------------------------
CELL_HEIGHT  = 11.45
CELL_WIDTH   = 12.68
RAIL         = 0.48

NMOS_TOP     = 3.65
ROW_VBN      = 4.035
ROW_RESET    = 4.535
ROW_SIGNAL   = 5.035
ROW_VBP      = 5.535
PMOS_BOTTOM  = 5.92

NWELL_BOTTOM = 5.30
NSDM_TOP     = 3.95
PSDM_BOTTOM  = 5.60
PSDM_TOP     = 10.82
SUB_IMPLANT  = 0.555

FOOT_ROW     = {"FOOT1": 2.60, "FOOT2": 2.90}
HEAD_ROW     = 7.20

# Starving devices are folded into equal fingers with their source at both
# ends, and the switches and the reset device have one finger each.
DEVICES = {
    #       kind   lvt    W      L     fingers  left
    "M1": ("p",  True,  19.0,  0.44, 4,       0.30),
    "M2": ("p",  False, 4.4,   0.15, 1,       3.91),
    "M6": ("p",  False, 4.4,   0.15, 1,       5.06),
    "M5": ("p",  True,  32.8,  0.44, 8,       6.16),
    "M4": ("n",  False, 10.2,  0.42, 4,       0.38),
    "M3": ("n",  True,  2.95,  0.15, 1,       3.91),
    "M7": ("n",  True,  2.2,   0.15, 1,       5.06),
    "M9": ("n",  False, 2.2,   0.15, 1,       6.16),
    "M8": ("n",  False, 17.4,  0.42, 6,       7.26),
}


# -----------------------------------------------------------------------------
# Line and sampler floorplan (um)
# -----------------------------------------------------------------------------
PRE_DELAY    = 7
LINE_TAPS    = 33
JUNCTIONS    = ([f"pre{k}" for k in range(1, PRE_DELAY + 1)]
                + [f"tap{k}" for k in range(LINE_TAPS)])

KIT_GDS      = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
SAMPLER      = "sky130_fd_sc_hd__dfxtp_1"
SAMPLER_GAP  = ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_8",
                "sky130_fd_sc_hd__fill_2"]
SPINE_BUFFER = "sky130_fd_sc_hd__clkbuf_8"
COUNTER_GAP  = ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_4",
                "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__fill_1"]
COUNTERS     = [f"CNT{k}" for k in range(8)] + ["PAR"]
COUNTER_PITCH = 11.04
SITE_HEIGHT  = 2.72
SAMPLER_TOP  = -0.19            # keeps the kit's nsdm off the line's substrate taps

# The buffer sits after tap sampler 11, so that with the nine counter and
# parity samplers each arm of the spine carries 21 clock pins.
CENTRE_SLOT  = 11

# Contacts on kit pins, kit cell coordinates
D_PIN        = (1.51, 0.89)
CLK_PIN      = (0.265, 1.45)
Q_PIN        = (7.06, 0.55)
BUFFER_IN    = (0.24, 1.00)
BUFFER_OUT   = (4.00, 4.40)     # two contacts on X, at the CLK pin height
TRUNK        = (1.31, 2.31)     # met2 spine, kit cell coordinates

# Kit layers across the slot left after the gap cells, because the line pitch
# is no whole number of sites.
SLOT_LAYERS = {
    "nsdm":  [(-0.19, 1.015)],
    "psdm":  [(1.355, 2.91)],
    "hvtp":  [(1.25, 2.72)],
    "nwell": [(1.305, 2.91)],
    "li":    [(-0.085, 0.085), (2.635, 2.805)],
    "met1":  [(-0.24, 0.24), (2.48, 2.96)],
}
BUFFER_NPC   = (0.975, 1.345)

# -----------------------------------------------------------------------------
# Gate load floorplan (um, from the line's top edge)
# -----------------------------------------------------------------------------
LOAD_NMOS    = 0.42
LOAD_GATES   = {"tap_load": [0.64], "pre_load": [0.64, 0.42]}
LOAD_PITCH   = 1.10
LOAD_PMOS    = 0.40
LOAD_WELL    = 1.30
LOAD_CONTACT = 1.37
LOAD_NMOS_AT = 1.70
LOAD_TAP     = 2.45
LOAD_TOP     = 2.90
LOAD_RIGHT   = 1.40
LOAD_GROUND  = 1.00             # met3 tie to the line's VSS rail

# -----------------------------------------------------------------------------
# Monitors and pre-delay driver (um, kit cell coordinates unless noted)
# -----------------------------------------------------------------------------
MONITOR      = "sky130_fd_sc_hd__buf_2"
WELL_TIE     = "sky130_fd_sc_hd__tapvpwrvgnd_1"
MONITOR_IN   = (0.26, 1.17)
MONITOR_OUT  = (1.19, 1.87)
END_TOP      = CELL_HEIGHT + 0.19 + SITE_HEIGHT     # mirrored kit row on the line
DRIVER_AT    = -1.00

# -----------------------------------------------------------------------------
# Bias mirror floorplan (um)
# -----------------------------------------------------------------------------
BIAS_HEIGHT  = 16.30
WELL_RIGHT   = 7.60
WELL_BOTTOM  = 11.50

# M1 and M3 share one diffusion as the fingers M1 M3 M3 M1, drains outside
# and in the middle, so both sit on the same gradient.
BIAS_DEVICES = {
    #          W     L     fingers  left  bottom
    "M4":     (0.98, 0.42, 2,       0.50, 1.20),
    "M2":     (2.00, 1.50, 2,       2.84, 1.20),
    "mirror": (3.00, 0.44, 4,       1.00, 12.30),
}
ROW_DEGEN    = 0.80     # met1 rows
ROW_VBN_OUT  = 10.70
ROW_VBP_OUT  = 11.30
M4_DRAIN     = 3.00     # mcon where a drain column meets met1
M2_DRAIN     = 3.90
M4_GATE      = 2.53
CTRL_AT      = (7.09, 3.55)
MIRROR_GATE  = (0.70, 11.95)

# Poly resistors as the kit generator draws them: 2.08 um heads with
# 0.19 x 2.0 um contact slots. R2 is nine straight segments joined in li, so
# no bend changes its length.
HEAD         = 2.08
SLOT         = 2.00
BODY_BOTTOM  = 3.20
R1           = (8.40, 2.00, 2.00)       # left, W, L
R2           = (10.88, 0.35, 10.00, 9)  # left, W, L of a segment, segments
R2_PITCH     = 0.83

# -----------------------------------------------------------------------------
# Driver load left of the line (um, block coordinates)
# -----------------------------------------------------------------------------
# PMOS and NMOS widths: eight counter clock pins, then the clock gate's pins
DRIVER_LOADS = [(0.64, 0.42)] * 8 + [(1.00, 0.65), (0.64, 0.42)]
LOAD_BLOCK   = 11.90
FIRST_GATE   = 0.70
ROUTE_CAP    = 3.30
ROUTE_CAP_AT = (0.80, 1.25)
ROUTE_TOP    = (2.45, 6.60)

# -----------------------------------------------------------------------------
# Bias decoupling right of the line (um, block coordinates)
# -----------------------------------------------------------------------------
# Unrelated met3 stays 1.4 um from any capm: Magic's capm.11 asks 1.34 um,
# where the KLayout deck asks only 0.5 um from a plate.
DECAP        = 10.00
DECAP_BOTTOM = 0.90
DECAP_N_AT   = 2.30     # xdec_n, VBN over VSS
DECAP_P_AT   = 14.30    # xdec_p, VDD over VBP
VBN_LANDING  = 0.50
VBP_CONTACT  = 14.00
VDD_LANDING  = 26.20


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def port(self, metal, name, x0, y0, x1, y1):
        self.box(metal + "_pin", x0, y0, x1, y1)
        self.text(metal + "_pin", name, (x0 + x1) / 2, (y0 + y1) / 2)
        self.text(metal + "_label", name, (x0 + x1) / 2, (y0 + y1) / 2)

    def tap_row(self, x0, x1, bottom, inset):
        self.box("tap", x0 + inset, bottom, x1 - inset, bottom + 0.29)
        self.box("li", x0, bottom, x1, bottom + 0.29)
        x = x0 + inset + 0.12
        while x + CONTACT <= x1 - inset - 0.12 + 1e-9:
            self.box("licon", x, bottom + 0.06, x + CONTACT, bottom + 0.06 + CONTACT)
            x += LICON_PITCH
        x = x0 + 0.18
        while x + CONTACT <= x1 - 0.1 + 1e-9:
            self.box("mcon", x, bottom + 0.06, x + CONTACT, bottom + 0.06 + CONTACT)
            x += MCON_PITCH

    # -------------------------------------------------------------------------
    # Contacts
    # -------------------------------------------------------------------------
    def poly_contact(self, x, y, metal=False, via=False):
        self.square("poly", x, y, PAD)
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, CONTACT + 0.2)
        self.square("li", x, y, PAD)
        if metal or via:
            self.square("mcon", x, y, CONTACT)
            self.square("met1", x, y, METAL_PAD if via else TRACK)
        if via:
            self.square("via", x, y, VIA)

    def column_mcon(self, x, y):
        self.square("mcon", x, y, CONTACT)

    def pin_contact(self, x, y):
        self.square("mcon", x, y, CONTACT)
        self.box("met1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
        self.square("via", x, y, VIA)

    def via_stack(self, x, y, metal=True):
        if metal:
            self.pin_contact(x, y)
        else:
            self.square("via", x, y, VIA)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.square("via2", x, y, VIA2)

    def landing(self, x, y, strap=False):
        """met1, or a met2 strap, up to met4 at one place, for a MIM's top plate."""
        if strap:
            self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            self.square("via2", x, y, VIA2)
        else:
            self.via_stack(x, y, metal=False)
        self.square("met3", x, y, LANDING)
        self.square("via3", x, y, VIA3)
        self.square("met4", x, y, LANDING)

    # -------------------------------------------------------------------------
    # MIM capacitor
    # -------------------------------------------------------------------------
    def mim(self, x0, y0, x1, y1, plate=(0.2, 0.2, 0.2, 0.2)):
        """capm over a met3 plate grown by (left, bottom, right, top), via3 array under met4."""
        self.box("capm", x0, y0, x1, y1)
        left, bottom, right, top = plate
        self.box("met3", x0 - left, y0 - bottom, x1 + right, y1 + top)
        columns = int((x1 - x0 - 2 * MIM_INSET - VIA3) / MIM_PITCH + 1e-9) + 1
        rows = int((y1 - y0 - 2 * MIM_INSET - VIA3) / MIM_PITCH + 1e-9) + 1
        first_x = snap((x0 + x1) / 2 - (columns - 1) * MIM_PITCH / 2)
        first_y = snap((y0 + y1) / 2 - (rows - 1) * MIM_PITCH / 2)
        for i in range(columns):
            for j in range(rows):
                self.square("via3", first_x + i * MIM_PITCH, first_y + j * MIM_PITCH, VIA3)
        reach = VIA3 / 2 + 0.10
        self.box("met4", first_x - reach, first_y - reach,
                 first_x + (columns - 1) * MIM_PITCH + reach, first_y + (rows - 1) * MIM_PITCH + reach)

    # -------------------------------------------------------------------------
    # Transistor from layers
    # -------------------------------------------------------------------------
    def transistor(self, left, bottom, width, length, fingers):
        """Draws the diffusion, gates and contacted columns and returns their places."""
        pitch = length + SD
        right = left + fingers * length + (fingers + 1) * SD
        top = bottom + width
        self.box("diff", left, bottom, right, top)

        count = int((width - 0.2 - CONTACT) / LICON_PITCH + 1e-9) + 1
        span = CONTACT + (count - 1) * LICON_PITCH
        first = bottom + round((width - span) / 2 / 0.005) * 0.005

        columns = []
        for k in range(fingers + 1):
            centre = left + k * pitch + SD / 2
            for n in range(count):
                y = first + n * LICON_PITCH
                self.box("licon", centre - CONTACT / 2, y, centre + CONTACT / 2, y + CONTACT)
            li_bottom = first - 0.08
            li_top = first + span + 0.08
            self.box("li", centre - CONTACT / 2, li_bottom, centre + CONTACT / 2, li_top)
            columns.append((centre, li_bottom, li_top))

        gates = [left + SD + k * pitch for k in range(fingers)]
        return {"left": left, "right": right, "bottom": bottom, "top": top,
                "length": length, "columns": columns, "gates": gates}

    def gate(self, device, y0, y1):
        for x in device["gates"]:
            self.box("poly", x, y0, x + device["length"], y1)

    def column_li(self, device, k, y):
        centre, li_bottom, li_top = device["columns"][k]
        self.box("li", centre - CONTACT / 2, min(y, li_bottom), centre + CONTACT / 2, max(y, li_top))


# -----------------------------------------------------------------------------
# Starved cell
# -----------------------------------------------------------------------------
def supply_rows(sheet, width):
    """Rails, taps, wells and implants of the line's cell height."""
    sheet.box("met1", 0, 0, width, RAIL)
    sheet.box("met1", 0, CELL_HEIGHT - RAIL, width, CELL_HEIGHT)
    sheet.tap_row(0, width, 0.125, 0.14)
    sheet.tap_row(0, width, CELL_HEIGHT - 0.47, 0.18)

    sheet.box("psdm", 0, 0, width, SUB_IMPLANT)
    sheet.box("nsdm", 0, SUB_IMPLANT, width, NSDM_TOP)
    sheet.box("psdm", 0, PSDM_BOTTOM, width, PSDM_TOP)
    sheet.box("nsdm", 0, PSDM_TOP, width, CELL_HEIGHT)
    sheet.box("nwell", 0, NWELL_BOTTOM, width, CELL_HEIGHT)


def draw_starved_cell(layout):
    cell = layout.create_cell("starved_cell")
    sheet = Sheet(layout, cell)
    width, height = CELL_WIDTH, CELL_HEIGHT

    supply_rows(sheet, width)

    # devices
    devices = {}
    for name, (kind, lvt, total, length, fingers, left) in DEVICES.items():
        finger = round(total / fingers, 3)
        bottom = PMOS_BOTTOM if kind == "p" else NMOS_TOP - finger
        devices[name] = sheet.transistor(left, bottom, finger, length, fingers)

    # threshold implant
    m1, m5, m3, m7 = devices["M1"], devices["M5"], devices["M3"], devices["M7"]
    sheet.box("lvtn", 0, PMOS_BOTTOM - 0.18, m1["right"] + 0.10, PSDM_TOP + 0.03)
    sheet.box("lvtn", m5["left"] - 0.10, PMOS_BOTTOM - 0.18, width, PSDM_TOP + 0.03)
    sheet.box("lvtn", m3["left"] - 0.10, m3["bottom"] - 0.18, m7["right"] + 0.10, NMOS_TOP + 0.18)

    # gates
    for name in ("M1", "M5"):
        device = devices[name]
        sheet.gate(device, ROW_VBP - PAD / 2, device["top"] + ENDCAP)
        sheet.box("poly", device["gates"][0], ROW_VBP - PAD / 2,
                  device["gates"][-1] + device["length"], ROW_VBP + PAD / 2)
        sheet.poly_contact(device["columns"][len(device["columns"]) // 2][0], ROW_VBP, via=True)
    for name in ("M4", "M8"):
        device = devices[name]
        sheet.gate(device, device["bottom"] - ENDCAP, ROW_VBN + PAD / 2)
        sheet.box("poly", device["gates"][0], ROW_VBN - PAD / 2,
                  device["gates"][-1] + device["length"], ROW_VBN + PAD / 2)
        sheet.poly_contact(device["columns"][len(device["columns"]) // 2][0], ROW_VBN, via=True)

    # The input and X gates run from the NMOS to the PMOS, and their contacts
    # sit left of the gate so that the drain column can pass on the right.
    for upper, lower in (("M2", "M3"), ("M6", "M7")):
        x = devices[upper]["gates"][0]
        sheet.box("poly", x, devices[lower]["bottom"] - ENDCAP, x + 0.15, devices[upper]["top"] + ENDCAP)
        sheet.box("poly", x + 0.15 - PAD - 0.16, ROW_SIGNAL - PAD / 2, x + 0.15, ROW_SIGNAL + PAD / 2)
        sheet.poly_contact(x + 0.075 - 0.25, ROW_SIGNAL, metal=True)

    m9 = devices["M9"]
    sheet.gate(m9, m9["bottom"] - ENDCAP, ROW_RESET)
    sheet.poly_contact(m9["gates"][0] + 0.075, ROW_RESET, via=True)

    # supplies
    for name, columns in (("M1", (0, 2, 4)), ("M5", (0, 2, 4, 6, 8))):
        for k in columns:
            sheet.column_li(devices[name], k, height - 0.47)
    for name, columns in (("M4", (0, 2, 4)), ("M8", (0, 2, 4, 6)), ("M9", (1,))):
        for k in columns:
            sheet.column_li(devices[name], k, 0.415)

    # X and OUT columns through the channel
    for upper, lower in (("M2", "M3"), ("M6", "M7")):
        centre, li_bottom, _ = devices[lower]["columns"][1]
        _, _, li_top = devices[upper]["columns"][1]
        sheet.box("li", centre - CONTACT / 2, li_bottom, centre + CONTACT / 2, li_top)
        sheet.column_mcon(centre, ROW_SIGNAL)

    # OUT of the reset device joins M7 in li
    out_column, m9_out = devices["M7"]["columns"][1], m9["columns"][0]
    sheet.box("li", out_column[0] - CONTACT / 2, m9_out[1], m9_out[0] + CONTACT / 2, m9_out[2])

    # internal nodes in met1
    internal = {
        "FOOT1": (FOOT_ROW["FOOT1"], [("M4", 1), ("M4", 3), ("M3", 0)]),
        "FOOT2": (FOOT_ROW["FOOT2"], [("M7", 0), ("M8", 1), ("M8", 3), ("M8", 5)]),
        "HEAD1": (HEAD_ROW, [("M1", 1), ("M1", 3), ("M2", 0)]),
        "HEAD2": (HEAD_ROW, [("M6", 0), ("M5", 1), ("M5", 3), ("M5", 5), ("M5", 7)]),
    }
    for net, (y, taps) in internal.items():
        xs = [devices[name]["columns"][k][0] for name, k in taps]
        for x in xs:
            sheet.column_mcon(x, y)
        sheet.box("met1", min(xs) - 0.145, y - TRACK / 2, max(xs) + 0.145, y + TRACK / 2)

    # signal track, IN and OUT at one height on both edges
    x_in = devices["M2"]["gates"][0] + 0.075 - 0.25
    x_node = devices["M2"]["columns"][1][0]
    x_gate = devices["M6"]["gates"][0] + 0.075 - 0.25
    x_out = devices["M6"]["columns"][1][0]
    low, high = ROW_SIGNAL - TRACK / 2, ROW_SIGNAL + TRACK / 2
    sheet.box("met1", 0, low, x_in + 0.145, high)
    sheet.box("met1", x_node - 0.145, low, x_gate + 0.145, high)
    sheet.box("met1", x_out - 0.145, low, width, high)

    # bias and reset straps
    straps = {"VBN": ROW_VBN, "RESET": ROW_RESET, "VBP": ROW_VBP}
    for net, y in straps.items():
        sheet.box("met2", 0, y - STRAP / 2, width, y + STRAP / 2)

    # ports
    sheet.port("met1", "IN", 0, low, 0.30, high)
    sheet.port("met1", "OUT", width - 0.30, low, width, high)
    for net, y in straps.items():
        sheet.port("met2", net, 0, y - STRAP / 2, 0.50, y + STRAP / 2)
    sheet.port("met1", "VSS", 0, 0, 0.50, RAIL)
    sheet.port("met1", "VDD", 0, height - RAIL, 0.50, height)

    sheet.box("boundary", 0, 0, width, height)
    return cell


# -----------------------------------------------------------------------------
# Line row
# -----------------------------------------------------------------------------
def draw_line_row(layout, leaf):
    """Pre-delay, drive dummy, 32 line cells and end dummy, all in one orientation."""
    cell = layout.create_cell("line_row")
    count = len(JUNCTIONS) + 1
    for k in range(count):
        cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(nm(k * CELL_WIDTH), 0)))

    sheet = Sheet(layout, cell)
    width = count * CELL_WIDTH
    for k, net in enumerate(JUNCTIONS, start=1):
        sheet.text("met1_label", net, k * CELL_WIDTH, ROW_SIGNAL)
    sheet.box("boundary", 0, 0, width, CELL_HEIGHT)
    return cell


# -----------------------------------------------------------------------------
# Gate loads
# -----------------------------------------------------------------------------
def draw_gate_load(layout, name):
    """Bare gates on one junction, sat on the line's VDD edge."""
    cell = layout.create_cell(name)
    sheet = Sheet(layout, cell)
    widths = LOAD_GATES[name]
    gates = [-k * LOAD_PITCH for k in range(len(widths))]
    left = gates[-1] - 0.8

    # devices
    tallest = max(widths)
    for x, width in zip(gates, widths):
        pmos = sheet.transistor(x - SD - 0.075, LOAD_PMOS, width, 0.15, 1)
        nmos = sheet.transistor(x - SD - 0.075, LOAD_NMOS_AT, LOAD_NMOS, 0.15, 1)
        sheet.box("poly", x - 0.075, LOAD_PMOS - ENDCAP, x + 0.075, LOAD_NMOS_AT + LOAD_NMOS + ENDCAP)
        sheet.poly_contact(x, LOAD_CONTACT, via=(x == 0))
        for k in (0, 1):
            sheet.column_li(pmos, k, -0.30)
            sheet.column_li(nmos, k, LOAD_TAP + 0.10)
    if len(gates) > 1:
        sheet.box("li", gates[-1], LOAD_CONTACT - CONTACT / 2, 0, LOAD_CONTACT + CONTACT / 2)

    # wells and implants
    pdiff = (gates[-1] - 0.375, gates[0] + 0.375)
    sheet.box("hvtp", pdiff[0] - 0.18, LOAD_PMOS - 0.18, pdiff[1] + 0.18, LOAD_PMOS + tallest + 0.18)
    sheet.box("nwell", pdiff[0] - 0.30, 0, pdiff[1] + 0.30, LOAD_WELL)
    sheet.box("psdm", pdiff[0] - 0.125, LOAD_PMOS - 0.125, pdiff[1] + 0.125, LOAD_PMOS + tallest + 0.125)
    sheet.box("nsdm", pdiff[0] - 0.125, LOAD_NMOS_AT - 0.25, pdiff[1] + 0.125, LOAD_TAP - 0.165)
    sheet.box("psdm", left, LOAD_TAP - 0.165, LOAD_RIGHT, LOAD_TOP)

    # VSS tap and rail
    bottom = LOAD_TAP
    sheet.box("tap", left + 0.13, bottom, LOAD_RIGHT - 0.13, bottom + 0.29)
    sheet.box("li", left, bottom, LOAD_RIGHT, bottom + 0.29)
    x = left + 0.25
    while x + CONTACT <= LOAD_RIGHT - 0.25 + 1e-9:
        sheet.box("licon", x, bottom + 0.06, x + CONTACT, bottom + 0.06 + CONTACT)
        x += LICON_PITCH
    x = left + 0.18
    while x + CONTACT <= LOAD_RIGHT - 0.10 + 1e-9:
        sheet.box("mcon", x, bottom + 0.06, x + CONTACT, bottom + 0.06 + CONTACT)
        x += MCON_PITCH
    rail = bottom + 0.145
    sheet.box("met1", left, rail - RAIL / 2, LOAD_RIGHT, rail + RAIL / 2)

    # The rail reaches VSS in met3 down to the line's own rail, because a
    # supply that only meets the substrate counts as open in LVS.
    sheet.via_stack(LOAD_GROUND, rail, metal=False)
    sheet.via_stack(LOAD_GROUND, RAIL / 2 - CELL_HEIGHT, metal=False)
    sheet.box("met3", LOAD_GROUND - DROP / 2, RAIL / 2 - CELL_HEIGHT - DROP / 2,
              LOAD_GROUND + DROP / 2, rail + DROP / 2)

    # junction riser
    junction = ROW_SIGNAL - CELL_HEIGHT
    sheet.box("met2", -0.185, LOAD_CONTACT - 0.14, 0.185, LOAD_CONTACT + 0.14)
    sheet.square("via2", 0, LOAD_CONTACT, VIA2)
    sheet.via_stack(0, junction, metal=False)
    sheet.box("met3", -DROP / 2, junction - DROP / 2, DROP / 2, LOAD_CONTACT + DROP / 2)

    sheet.box("boundary", left, 0, LOAD_RIGHT, LOAD_TOP)
    return cell


# -----------------------------------------------------------------------------
# Monitors and pre-delay driver
# -----------------------------------------------------------------------------
def draw_line_ends(layout, cell):
    """Kit buffers on the line's VDD edge, mirrored so that VPWR meets VDD."""
    monitor = copy_kit_cells(layout, [MONITOR])[MONITOR]
    tie, driver = layout.cell(WELL_TIE), layout.cell(SPINE_BUFFER)
    sheet = Sheet(layout, cell)
    top = END_TOP + RAIL / 2

    def place(kit, x):
        """Returns the middle of the well tie, where VGND is taken down."""
        width = kit.dbbox_per_layer(sheet.index["areaid_sc"]).width()
        for name, at in ((kit, x), (tie, x + width)):
            cell.insert(db.CellInstArray(name.cell_index(), db.Trans(db.Trans.M0, nm(at), nm(END_TOP))))
        return x + width + 0.23

    def ground(x):
        sheet.via_stack(x, END_TOP, metal=False)
        sheet.via_stack(x, RAIL / 2, metal=False)
        sheet.box("met3", x - DROP / 2, RAIL / 2 - DROP / 2, x + DROP / 2, END_TOP + DROP / 2)

    def riser(x, y, junction):
        sheet.via_stack(x, y)
        sheet.via_stack(x, junction, metal=False)
        sheet.box("met3", x - DROP / 2, junction - DROP / 2, x + DROP / 2, y + DROP / 2)

    def output(name, x, y):
        sheet.via_stack(x, y)
        sheet.box("met3", x - DROP / 2, y - DROP / 2, x + DROP / 2, top)
        sheet.port("met3", name, x - DROP / 2, top - 0.30, x + DROP / 2, top)

    # monitors on tap 0 and tap 32
    for name, k in (("MON_IN", 0), ("MON_OUT", LINE_TAPS - 1)):
        junction = (PRE_DELAY + 1 + k) * CELL_WIDTH
        x = junction - MONITOR_IN[0]
        middle = place(monitor, x)
        riser(junction, END_TOP - MONITOR_IN[1], ROW_SIGNAL)
        output(name, x + MONITOR_OUT[0], END_TOP - MONITOR_OUT[1])
        ground(middle)

    # pre-delay driver, X down to the first cell's input track
    middle = place(driver, DRIVER_AT)
    y = END_TOP - CLK_PIN[1]
    xs = [DRIVER_AT + x for x in BUFFER_OUT]
    for x in xs:
        sheet.column_mcon(x, y)
        sheet.square("via", x, y, VIA)
    sheet.box("met1", xs[0] - 0.16, y - 0.14, xs[-1] + 0.16, y + 0.14)
    sheet.box("met2", xs[0] - 0.185, y - 0.14, xs[-1] + 0.185, y + 0.14)
    sheet.square("via2", xs[0], y, VIA2)
    sheet.via_stack(xs[0], ROW_SIGNAL, metal=False)
    sheet.box("met3", xs[0] - DROP / 2, ROW_SIGNAL - DROP / 2, xs[0] + DROP / 2, y + DROP / 2)
    output("LAUNCH", DRIVER_AT + BUFFER_IN[0], END_TOP - BUFFER_IN[1])
    ground(middle)
    return top


# -----------------------------------------------------------------------------
# Pre-delay driver load
# -----------------------------------------------------------------------------
def draw_driver_load(layout):
    """Gate pairs and the route MIM on pre0, one cell height left of the first cell."""
    cell = layout.create_cell("driver_load")
    sheet = Sheet(layout, cell)
    width = LOAD_BLOCK
    supply_rows(sheet, width)

    # gate pairs
    xs = [FIRST_GATE + k * LOAD_PITCH for k in range(len(DRIVER_LOADS))]
    for x, (p_width, n_width) in zip(xs, DRIVER_LOADS):
        pmos = sheet.transistor(x - SD - 0.075, PMOS_BOTTOM, p_width, 0.15, 1)
        nmos = sheet.transistor(x - SD - 0.075, NMOS_TOP - n_width, n_width, 0.15, 1)
        sheet.box("poly", x - 0.075, nmos["bottom"] - ENDCAP, x + 0.075, pmos["top"] + ENDCAP)
        sheet.poly_contact(x, ROW_SIGNAL, metal=True)
        for k in (0, 1):
            sheet.column_li(pmos, k, CELL_HEIGHT - 0.47)
            sheet.column_li(nmos, k, 0.415)
    tallest = max(p_width for p_width, _ in DRIVER_LOADS)
    sheet.box("hvtp", xs[0] - 0.555, PMOS_BOTTOM - 0.18, xs[-1] + 0.555, PMOS_BOTTOM + tallest + 0.18)

    # pre0 track into the first cell, straps through
    sheet.box("met1", xs[0] - 0.145, ROW_SIGNAL - TRACK / 2, width, ROW_SIGNAL + TRACK / 2)
    for y in (ROW_VBN, ROW_RESET, ROW_VBP):
        sheet.box("met2", 0, y - STRAP / 2, width, y + STRAP / 2)

    # route capacitor, its plate on the VSS rail
    x0, y0 = ROUTE_CAP_AT
    sheet.mim(x0, y0, x0 + ROUTE_CAP, y0 + ROUTE_CAP, plate=(0.2, y0, 0.2, 0.2))
    sheet.via_stack(x0 + ROUTE_CAP / 2, RAIL / 2, metal=False)
    x, y = ROUTE_TOP
    sheet.landing(x, y)
    sheet.box("met1", x - 0.16, ROW_SIGNAL, x + 0.16, y + 0.16)
    sheet.box("met4", x - LANDING / 2, y0 + ROUTE_CAP / 2, x + LANDING / 2, y + LANDING / 2)

    sheet.box("boundary", 0, 0, width, CELL_HEIGHT)
    return cell


# -----------------------------------------------------------------------------
# Bias decoupling
# -----------------------------------------------------------------------------
def draw_bias_decap(layout):
    """xdec_n and xdec_p beyond the end dummy, on the straps and rails of the row."""
    cell = layout.create_cell("bias_decap")
    sheet = Sheet(layout, cell)
    top = DECAP_BOTTOM + DECAP

    # xdec_n, its plate down on the VSS rail
    sheet.mim(DECAP_N_AT, DECAP_BOTTOM, DECAP_N_AT + DECAP, top, plate=(0.2, DECAP_BOTTOM + 0.05, 0.2, 0.2))
    middle = DECAP_N_AT + DECAP / 2
    sheet.box("met1", 0, 0, middle + 0.3, RAIL)
    sheet.via_stack(middle, RAIL / 2, metal=False)
    sheet.box("met2", 0, ROW_VBN - STRAP / 2, VBN_LANDING + 0.185, ROW_VBN + STRAP / 2)
    sheet.landing(VBN_LANDING, ROW_VBN, strap=True)
    sheet.box("met4", VBN_LANDING - LANDING / 2, ROW_VBN - LANDING / 2,
              DECAP_N_AT + 1.0, ROW_VBN + LANDING / 2)

    # xdec_p, its plate reached from the VBP strap under xdec_n
    sheet.mim(DECAP_P_AT, DECAP_BOTTOM, DECAP_P_AT + DECAP, top, plate=(0.55, 0.2, 0.2, 0.2))
    sheet.box("met2", 0, ROW_VBP - STRAP / 2, VBP_CONTACT + 0.2, ROW_VBP + STRAP / 2)
    sheet.square("via2", VBP_CONTACT, ROW_VBP, VIA2)
    rail = CELL_HEIGHT - RAIL / 2
    sheet.box("met1", 0, CELL_HEIGHT - RAIL, VDD_LANDING + 0.3, CELL_HEIGHT)
    sheet.landing(VDD_LANDING, rail)
    sheet.box("met4", DECAP_P_AT + DECAP - 1.0, min(rail - LANDING / 2, top - 1.0),
              VDD_LANDING + LANDING / 2, rail + LANDING / 2)

    sheet.box("boundary", 0, -0.05, VDD_LANDING + 0.5, top + 0.2)
    return cell


# -----------------------------------------------------------------------------
# Bias mirror
# -----------------------------------------------------------------------------
def draw_resistor(sheet, left, width, length):
    """Body from BODY_BOTTOM up, li on both heads; returns the centre and the head middles."""
    bottom, top = BODY_BOTTOM, BODY_BOTTOM + length
    sheet.box("poly", left, bottom - HEAD, left + width, top + HEAD)
    sheet.box("poly_res", left, bottom, left + width, top)
    sheet.box("npc", left - 0.095, bottom - HEAD - 0.095, left + width + 0.095, top + HEAD + 0.095)
    centre = left + width / 2
    slots = int((width - 0.35) / 0.65 + 1e-9) + 1
    for k in range(slots):
        x = centre + (k - (slots - 1) / 2) * 0.65
        sheet.box("licon", x - 0.095, bottom - SLOT, x + 0.095, bottom)
        sheet.box("licon", x - 0.095, top, x + 0.095, top + SLOT)
    sheet.box("li", left, bottom - HEAD, left + width, bottom + 0.08)
    sheet.box("li", left, top - 0.08, left + width, top + HEAD)
    return centre, bottom - HEAD / 2, top + HEAD / 2


def head_metal(sheet, centre, middle, width):
    """mcons and met1 over one resistor head."""
    columns = int((width - 0.30 - CONTACT) / MCON_PITCH + 1e-9) + 1
    rows = int((SLOT - 0.20 - CONTACT) / MCON_PITCH + 1e-9) + 1
    for i in range(columns):
        for j in range(rows):
            sheet.square("mcon", centre + (i - (columns - 1) / 2) * MCON_PITCH,
                         middle + (j - (rows - 1) / 2) * MCON_PITCH, CONTACT)
    half = max(0.16, (columns - 1) * MCON_PITCH / 2 + 0.145)
    sheet.box("met1", centre - half, middle - SLOT / 2, centre + half, middle + SLOT / 2)


def draw_bias_gen(layout):
    cell = layout.create_cell("bias_gen")
    sheet = Sheet(layout, cell)
    r2_left, r2_width, r2_length, segments = R2
    width = r2_left + (segments - 1) * R2_PITCH + r2_width + 0.95
    height = BIAS_HEIGHT

    # rails, taps and wells
    sheet.box("met1", 0, 0, width, RAIL)
    sheet.box("met1", 0, height - RAIL, width, height)
    sheet.tap_row(0, width, 0.125, 0.14)
    sheet.tap_row(0, WELL_RIGHT, height - 0.47, 0.18)
    sheet.box("psdm", 0, 0, width, SUB_IMPLANT)
    sheet.box("nsdm", 0, height - 0.63, WELL_RIGHT, height)
    sheet.box("nwell", 0, WELL_BOTTOM, WELL_RIGHT, height)

    # devices
    devices = {}
    for name, (finger, length, fingers, left, bottom) in BIAS_DEVICES.items():
        devices[name] = sheet.transistor(left, bottom, finger, length, fingers)
    m4, m2, mirror = devices["M4"], devices["M2"], devices["mirror"]
    sheet.box("nsdm", m4["left"] - 0.2, SUB_IMPLANT, m2["right"] + 0.2, m2["top"] + 0.25)
    sheet.box("psdm", mirror["left"] - 0.4, WELL_BOTTOM + 0.4, mirror["right"] + 0.4, height - 0.63)
    sheet.box("lvtn", mirror["left"] - 0.18, mirror["bottom"] - 0.18, mirror["right"] + 0.18, mirror["top"] + 0.18)

    # M4 diode, gate contact on its drain
    x, y = m4["columns"][1][0], M4_GATE
    sheet.gate(m4, m4["bottom"] - ENDCAP, y + PAD / 2)
    sheet.box("poly", m4["gates"][0], y - PAD / 2, m4["gates"][-1] + m4["length"], y + PAD / 2)
    sheet.poly_contact(x, y)
    for k in (0, 2):
        sheet.column_li(m4, k, 0.415)

    # M2, VCTRL contact past its right edge
    x, y = CTRL_AT
    sheet.gate(m2, m2["bottom"] - ENDCAP, y + PAD / 2)
    sheet.box("poly", m2["gates"][0], y - PAD / 2, x, y + PAD / 2)
    sheet.poly_contact(x, y, metal=True)
    sheet.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.45)

    # M1 and M3, gates on VBP at the left
    x, y = MIRROR_GATE
    sheet.gate(mirror, y - PAD / 2, mirror["top"] + ENDCAP)
    sheet.box("poly", x, y - PAD / 2, mirror["gates"][-1] + mirror["length"], y + PAD / 2)
    sheet.poly_contact(x, y)
    sheet.box("li", x, y - CONTACT / 2, mirror["columns"][0][0], y + CONTACT / 2)
    for k in (1, 3):
        sheet.column_li(mirror, k, height - 0.47)

    # VBP: mirror drains, M2 drain
    drain = m2["columns"][1][0]
    for k in (0, 4):
        sheet.column_li(mirror, k, ROW_VBP_OUT - 0.17)
        sheet.column_mcon(mirror["columns"][k][0], ROW_VBP_OUT)
    sheet.column_li(m2, 1, M2_DRAIN + 0.17)
    sheet.column_mcon(drain, M2_DRAIN)
    sheet.box("met1", mirror["columns"][0][0] - 0.145, ROW_VBP_OUT - TRACK / 2,
              drain + 0.145, ROW_VBP_OUT + TRACK / 2)
    sheet.box("met1", drain - 0.145, M2_DRAIN - 0.145, drain + 0.145, ROW_VBP_OUT)

    # VBN: mirror middle drain, M4 drain
    diode = m4["columns"][1][0]
    middle = mirror["columns"][2][0]
    sheet.column_li(mirror, 2, ROW_VBN_OUT - 0.17)
    sheet.column_mcon(middle, ROW_VBN_OUT)
    sheet.column_li(m4, 1, M4_DRAIN + 0.17)
    sheet.column_mcon(diode, M4_DRAIN)
    sheet.box("met1", diode - 0.145, M4_DRAIN - 0.145, diode + 0.145, ROW_VBN_OUT + TRACK / 2)
    sheet.box("met1", diode - 0.145, ROW_VBN_OUT - TRACK / 2, middle + 0.145, ROW_VBN_OUT + TRACK / 2)

    # DEGEN: M2 sources along the bottom to R1
    for k in (0, 2):
        sheet.column_li(m2, k, ROW_DEGEN - 0.17)
        sheet.column_mcon(m2["columns"][k][0], ROW_DEGEN)

    # resistors
    r1_left, r1_width, r1_length = R1
    r1 = draw_resistor(sheet, r1_left, r1_width, r1_length)
    r2 = [draw_resistor(sheet, r2_left + k * R2_PITCH, r2_width, r2_length) for k in range(segments)]
    right = r2_left + (segments - 1) * R2_PITCH + r2_width
    r2_top = BODY_BOTTOM + r2_length + HEAD
    sheet.box("rpm", r1_left - 0.46, BODY_BOTTOM - HEAD - 0.2, right + 0.46, r2_top + 0.2)
    sheet.box("psdm", r1_left - 0.11, BODY_BOTTOM - HEAD - 0.11, right + 0.11, r2_top + 0.11)

    # R1 from DEGEN up to VSS, taken down in met2
    centre, low, high = r1
    head_metal(sheet, centre, low, r1_width)
    head_metal(sheet, centre, high, r1_width)
    sheet.box("met1", m2["columns"][0][0] - 0.145, ROW_DEGEN - TRACK / 2, centre - 0.5, ROW_DEGEN + TRACK / 2)
    sheet.box("met1", centre - 0.8, ROW_DEGEN - TRACK / 2, centre - 0.5, low)
    sheet.square("via", centre, high, VIA)
    sheet.square("via", centre, RAIL / 2, VIA)
    sheet.box("met2", centre - 0.17, RAIL / 2 - 0.16, centre + 0.17, high + 0.16)

    # R2 from VSS up to VBP, segments joined at alternate ends
    for k in range(segments - 1):
        y = r2[k][2] if k % 2 == 0 else r2[k][1] - HEAD / 2
        x = r2_left + k * R2_PITCH
        sheet.box("li", x, y, x + R2_PITCH + r2_width, y + HEAD / 2)
    centre, low, _ = r2[0]
    head_metal(sheet, centre, low, r2_width)
    sheet.box("met1", centre - 0.16, RAIL / 2, centre + 0.16, low)
    centre, _, high = r2[-1]
    head_metal(sheet, centre, high, r2_width)
    sheet.square("via", centre, high, VIA)
    sheet.square("via", drain, ROW_VBP_OUT, VIA)
    sheet.square("met1", drain, ROW_VBP_OUT, 0.32)
    sheet.box("met2", drain - 0.17, ROW_VBP_OUT - 0.16, drain + 0.17, high + 0.17)
    sheet.box("met2", drain - 0.17, high - 0.17, centre + 0.16, high + 0.17)

    # ports
    sheet.port("met1", "VSS", 0, 0, 0.50, RAIL)
    sheet.port("met1", "VDD", 0, height - RAIL, 0.50, height)
    x, y = CTRL_AT
    sheet.port("met1", "VCTRL", x - 0.16, y, x + 0.16, y + 0.45)
    sheet.port("met1", "VBN", diode - 0.145, 5.0, diode + 0.145, 5.5)
    sheet.port("met1", "VBP", drain - 0.145, 5.0, drain + 0.145, 5.5)
    sheet.box("boundary", 0, 0, width, height)
    return cell


# -----------------------------------------------------------------------------
# Sampler row
# -----------------------------------------------------------------------------
def copy_kit_cells(layout, names):
    kit = db.Layout()
    kit.read(str(Path(os.environ["PDK_ROOT"]) / KIT_GDS))
    cells = {}
    for name in names:
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(kit.cell(name))
    return cells


def draw_sampler_row(layout):
    """Kit flip-flops in kit orientation with the spine buffer, each tap D pin at its junction."""
    kit = copy_kit_cells(layout, [SAMPLER, SPINE_BUFFER] + sorted(set(SAMPLER_GAP + COUNTER_GAP)))
    cell = layout.create_cell("sampler_row")
    sheet = Sheet(layout, cell)

    def width(name):
        return kit[name].dbbox_per_layer(sheet.index["areaid_sc"]).width()

    def place(names, x):
        for name in names:
            cell.insert(db.CellInstArray(kit[name].cell_index(), db.Trans(nm(x), 0)))
            x += width(name)
        return x

    # counter and parity samplers
    first = (PRE_DELAY + 1) * CELL_WIDTH - D_PIN[0]
    flops = [first - (len(COUNTERS) - k) * COUNTER_PITCH for k in range(len(COUNTERS))]
    for x in flops:
        place([SAMPLER] + COUNTER_GAP, x)
        sheet.via_stack(x + D_PIN[0], D_PIN[1])
        sheet.box("met3", x + D_PIN[0] - DROP / 2, D_PIN[1] - DROP / 2,
                  x + D_PIN[0] + DROP / 2, SITE_HEIGHT + RAIL / 2)

    # tap samplers and spine buffer
    for k in range(LINE_TAPS):
        x = first + k * CELL_WIDTH
        gap = SAMPLER_GAP
        if k == CENTRE_SLOT - 1:
            gap = [SAMPLER_GAP[1], SAMPLER_GAP[0], SAMPLER_GAP[2]]
        elif k == CENTRE_SLOT:
            gap = [SPINE_BUFFER]
        end = place([SAMPLER] + gap, x)
        flops.append(x)

        if k < LINE_TAPS - 1:
            slot = first + (k + 1) * CELL_WIDTH
            for layer, spans in SLOT_LAYERS.items():
                for y0, y1 in spans:
                    sheet.box(layer, end, y0, slot, y1)

        # The buffer's npc and the next flip-flop's are closer than the
        # spacing rule across the slot, so they are merged.
        if k == CENTRE_SLOT:
            sheet.box("npc", end, BUFFER_NPC[0], slot, BUFFER_NPC[1])

    # Q to the row's outer edge
    for x in flops:
        sheet.via_stack(x + Q_PIN[0], Q_PIN[1])
        sheet.box("met3", x + Q_PIN[0] - DROP / 2, Q_PIN[1] - DROP / 2,
                  x + Q_PIN[0] + DROP / 2, SITE_HEIGHT + RAIL / 2)

    # clock spine
    for x in flops:
        sheet.pin_contact(x + CLK_PIN[0], CLK_PIN[1])
    sheet.box("met2", flops[0] + CLK_PIN[0] - 0.2, TRUNK[0], flops[-1] + CLK_PIN[0] + 0.2, TRUNK[1])
    buffer = first + CENTRE_SLOT * CELL_WIDTH + width(SAMPLER)
    xs = [buffer + x for x in BUFFER_OUT]
    for x in xs:
        sheet.column_mcon(x, CLK_PIN[1])
        sheet.square("via", x, CLK_PIN[1], VIA)
    sheet.box("met1", xs[0] - 0.16, CLK_PIN[1] - 0.14, xs[-1] + 0.16, CLK_PIN[1] + 0.14)
    sheet.column_mcon(buffer + BUFFER_IN[0], BUFFER_IN[1])
    sheet.box("met1", buffer + BUFFER_IN[0] - 0.16, BUFFER_IN[1] - 0.14,
              buffer + BUFFER_IN[0] + 0.16, BUFFER_IN[1] + 0.14)
    return cell, flops, buffer, end


def draw_tap_drop(layout):
    """One tap wire: via stack on the line track, met3 drop, via stack on D."""
    cell = layout.create_cell("tap_drop")
    sheet = Sheet(layout, cell)
    bottom = SAMPLER_TOP - D_PIN[1] - ROW_SIGNAL

    for y in (0, bottom):
        sheet.square("via", 0, y, VIA)
        sheet.box("met2", -0.185, y - 0.14, 0.185, y + 0.14)
        sheet.square("via2", 0, y, VIA2)
    sheet.box("met3", -DROP / 2, bottom - DROP / 2, DROP / 2, DROP / 2)
    sheet.square("mcon", 0, bottom, CONTACT)
    sheet.box("met1", -0.16, bottom - 0.14, 0.16, bottom + 0.14)
    return cell


def draw_line(layout, line, samplers, drop, loads, driver_load, decap):
    samplers, flops, buffer, end = samplers
    cell = layout.create_cell("tdc_line")
    cell.insert(db.CellInstArray(line.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(samplers.cell_index(), db.Trans(db.Trans.M0, 0, nm(SAMPLER_TOP))))
    for k in range(LINE_TAPS):
        x = (PRE_DELAY + 1 + k) * CELL_WIDTH
        cell.insert(db.CellInstArray(drop.cell_index(), db.Trans(nm(x), nm(ROW_SIGNAL))))

    # gate loads on pre1 to pre7 and taps 1 to 31
    junctions = [(k, loads["pre_load"]) for k in range(1, PRE_DELAY + 1)]
    junctions += [(PRE_DELAY + 1 + k, loads["tap_load"]) for k in range(1, LINE_TAPS - 1)]
    for k, load in junctions:
        cell.insert(db.CellInstArray(load.cell_index(), db.Trans(nm(k * CELL_WIDTH), nm(CELL_HEIGHT))))
    top = draw_line_ends(layout, cell)

    # driver load before the row, decoupling after it
    width = line.dbbox().width()
    cell.insert(db.CellInstArray(driver_load.cell_index(), db.Trans(nm(-LOAD_BLOCK), 0)))
    cell.insert(db.CellInstArray(decap.cell_index(), db.Trans(nm(width), 0)))

    # sampler supply tied to VDD at both ends
    sheet = Sheet(layout, cell)
    rail = SAMPLER_TOP - SITE_HEIGHT
    bottom = rail - RAIL / 2
    sheet.box("met1", 0, bottom, flops[0], rail + RAIL / 2)
    sheet.box("met1", end, bottom, width, rail + RAIL / 2)
    for x in (flops[0] / 2, (end + width) / 2):
        sheet.via_stack(x, rail, metal=False)
        sheet.via_stack(x, CELL_HEIGHT - RAIL / 2, metal=False)
        sheet.box("met3", x - DROP / 2, rail - DROP / 2, x + DROP / 2, CELL_HEIGHT - RAIL / 2 + DROP / 2)

    # ports
    left = -LOAD_BLOCK
    for net, y in (("VBN", ROW_VBN), ("RESET", ROW_RESET), ("VBP", ROW_VBP)):
        sheet.port("met2", net, left, y - STRAP / 2, left + 0.50, y + STRAP / 2)
    sheet.port("met1", "VSS", left, 0, left + 0.50, RAIL)
    sheet.port("met1", "VDD", left, CELL_HEIGHT - RAIL, left + 0.50, CELL_HEIGHT)
    counters = len(COUNTERS)
    outputs = [f"CNT_Q{k}" for k in range(counters - 1)] + ["PAR_Q"]
    for k in range(counters):
        for name, offset in ((COUNTERS[k], D_PIN[0]), (outputs[k], Q_PIN[0])):
            x = flops[k] + offset
            sheet.port("met3", name, x - DROP / 2, bottom, x + DROP / 2, bottom + 0.30)
    for k in range(LINE_TAPS):
        x = flops[counters + k] + Q_PIN[0]
        sheet.port("met3", f"TAP_Q{k}", x - DROP / 2, bottom, x + DROP / 2, bottom + 0.30)
    x, y = buffer + BUFFER_IN[0], SAMPLER_TOP - BUFFER_IN[1]
    sheet.port("met1", "CLK", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
    sheet.box("boundary", left, bottom, width + decap.dbbox().right, top)
    return cell


# -----------------------------------------------------------------------------
# Pictures
# -----------------------------------------------------------------------------
def render(gds, cell_name, png, pixels, window=None):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell_name).cell_index(), 0)
    view.max_hier()
    box = window or layout.cell(cell_name).dbbox()
    view.zoom_box(box)
    height = max(120, int(pixels * box.height() / box.width()))
    view.save_image(str(png), pixels, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/tdc_line.gds")
    parser.add_argument("--png", default="", help="folder for pictures of the cell, the line and bias_gen")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    leaf = draw_starved_cell(layout)
    line = draw_line_row(layout, leaf)
    loads = {name: draw_gate_load(layout, name) for name in LOAD_GATES}
    draw_line(layout, line, draw_sampler_row(layout), draw_tap_drop(layout), loads,
              draw_driver_load(layout), draw_bias_decap(layout))
    draw_bias_gen(layout)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))

    if args.png:
        folder = Path(args.png)
        folder.mkdir(parents=True, exist_ok=True)
        for name, pixels in (("starved_cell", 600), ("tdc_line", 1600), ("bias_gen", 600)):
            render(out, name, folder / f"{name}_layout.png", pixels)


if __name__ == "__main__":
    main()
