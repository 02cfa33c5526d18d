# dac_unit layout
#
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r cells/dac_unit.py -rd out=build/gds/dac_unit.gds
# Sizes may be given as -rd cap_w=8.9 -rd cap_l=8.9 -rd switch_wn=0.3 ... in um.
# The bounds on them come from the kit's technology parameters under $PDK_ROOT,
# or from the file given as -rd tech=FILE.

import json
import math
import os
import sys
import tempfile

import pya

# Sizes of the switches and the capacitor, in um
DEFAULTS = {
    "cap_w": 8.86, "cap_l": 8.86,
    "switch_wn": 0.345, "switch_ln": 0.45,
    "switch_wp": 0.345, "switch_lp": 0.4,
}

# Technology parameters that bound the sizes, read from the kit's sg13g2_tech.json
TECH_FILE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
TECH_KEYS = ("Mim_a", "Mim_f", "Mim_g", "nmosHV_minW", "nmosHV_maxW", "nmosHV_minL", "nmosHV_maxL",
             "pmosHV_minW", "pmosHV_maxW", "pmosHV_minL", "pmosHV_maxL")


class SizeError(Exception):
    pass


def read_limits(path):
    """The kit's bounds in um (areas in um2); a missing, unreadable or garbled file is an error."""
    if not path:
        raise SizeError("PDK_ROOT is not set, so the kit's technology parameters cannot be read")
    try:
        with open(path) as handle:
            params = json.load(handle)["techParams"]
    except OSError as error:
        raise SizeError(f"cannot read the kit's technology parameters {path}: {error.strerror}")
    except (ValueError, KeyError, TypeError):
        raise SizeError(f"the kit's technology parameters {path} have no readable techParams")
    limits = {}
    for key in TECH_KEYS:
        value = params.get(key) if isinstance(params, dict) else None
        text = str(value).strip() if value is not None else ""
        try:
            number = float(text.removesuffix("u"))
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or number <= 0:
            raise SizeError(f"the kit's technology parameters {path} give no positive number for {key} ({value!r})")
        limits[key] = number
    return limits


def read_sizes(given, limits):
    sizes = {}
    for key, default in DEFAULTS.items():
        text = given.get(key)
        if text is None or text == "":
            sizes[key] = default
            continue
        try:
            value = float(str(text).strip().removesuffix("u"))
        except ValueError:
            raise SizeError(f"{key}={text!r} is not a number of um")
        if not math.isfinite(value):
            raise SizeError(f"{key}={text!r} is not a finite number of um")
        sizes[key] = value

    # refuse anything the kit cannot draw, naming the rule or the PCell and the technology parameter
    bounds = (
        ("cap_w", "the MIM width", "rule MIM.a", "Mim_a", None, None),
        ("cap_l", "the MIM width", "rule MIM.a", "Mim_a", None, None),
        ("switch_wn", "the kit's sg13_hv_nmos width", "PCell", "nmosHV_minW", "PCell", "nmosHV_maxW"),
        ("switch_wp", "the kit's sg13_hv_pmos width", "PCell", "pmosHV_minW", "PCell", "pmosHV_maxW"),
        ("switch_ln", "the 3.3 V NFET gate length", "rule Gat.a3", "nmosHV_minL", "PCell", "nmosHV_maxL"),
        ("switch_lp", "the 3.3 V PFET gate length", "rule Gat.a4", "pmosHV_minL", "PCell", "pmosHV_maxL"),
    )
    for key, what, low_rule, low, high_rule, high in bounds:
        if sizes[key] < limits[low]:
            raise SizeError(f"{key}={sizes[key]:g} um is below {what} ({low_rule}, {low} = {limits[low]:g} um)")
        if high and sizes[key] > limits[high]:
            raise SizeError(f"{key}={sizes[key]:g} um is above {what} ({high_rule}, {high} = {limits[high]:g} um)")
    area = sizes["cap_w"] * sizes["cap_l"]
    if area < limits["Mim_f"]:
        raise SizeError(f"capacitor area {area:g} um2 is below the MIM area (rule MIM.f, Mim_f = {limits['Mim_f']:g} um2)")
    if area > limits["Mim_g"]:
        raise SizeError(f"capacitor area {area:g} um2 is above the largest MIM (rule MIM.g, Mim_g = {limits['Mim_g']:g} um2)")
    return sizes


# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
LABEL_LAYERS = {"Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}

VIA = 0.19              # Via1..Via4 width
LINE = 0.21             # M1 line that holds a Via1
TRACK = 0.20            # M2 track
TRACK_PITCH = 0.41
PAD = 0.38              # M2..M4 pad under a stacked via (Mn.d)
CONT = 0.16


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL_LAYERS[layer])
        self.cell.shapes(index).insert(pya.DText(text, x, y))

    def stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high> at one point, with pads between."""
        for level in range(low, high):
            self.square(f"Via{level}", x, y, VIA)
            if level > low:
                self.square(f"Metal{level}", x, y, PAD)

    def poly_contact(self, x, y):
        self.square("Cont", x, y, CONT)


def snap(value):
    return round(value / 0.005) * 0.005


def build(sizes, limits):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("dac_unit")
    draw = Drawing(layout, top)

    wn, ln = sizes["switch_wn"], sizes["switch_ln"]
    wp, lp = sizes["switch_wp"], sizes["switch_lp"]
    cap_w, cap_l = sizes["cap_w"], sizes["cap_l"]
    # the gates and inverters of the local driver use the kit's smallest devices
    wn_min, ln_min = limits["nmosHV_minW"], limits["nmosHV_minL"]
    wp_min, lp_min = limits["pmosHV_minW"], limits["pmosHV_minL"]

    # device masters
    def device(name, w, l):
        return layout.create_cell(name, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})

    masters = {
        ("n", "switch"): (device("nmosHV", wn, ln), wn, ln),
        ("p", "switch"): (device("pmosHV", wp, lp), wp, lp),
        ("n", "logic"): (device("nmosHV", wn_min, ln_min), wn_min, ln_min),
        ("p", "logic"): (device("pmosHV", wp_min, lp_min), wp_min, lp_min),
    }
    for master, _, _ in masters.values():
        if master is None or master.bbox().empty():
            raise SizeError("the kit's PCell library SG13_dev did not draw a device (is KLAYOUT_PATH set?)")

    # source, gate and drain positions from the PCells' own contacts
    def geometry(master):
        cont = layout.layer(*LAYERS["Cont"])
        activ = layout.layer(*LAYERS["Activ"])
        xs = sorted({round(s.dbbox().center().x, 3) for s in master.shapes(cont).each()})
        box = pya.DBox()
        for s in master.shapes(activ).each():
            box += s.dbbox()
        return xs[0], xs[-1], box.width(), box.height()

    geo = {key: geometry(m[0]) for key, m in masters.items()}
    activ_length = max(g[2] for g in geo.values())
    pmos_shift = snap(geo[("n", "logic")][0] + geo[("n", "logic")][1]
                      - geo[("p", "logic")][0] - geo[("p", "logic")][1]) / 2
    pitch = snap(max(1.34, activ_length + 0.21))

    # column plan: (kind, gate nets or net, source, drain)
    columns = [
        ("tg", ("p1", "p1b"), "botp", "inp"),
        ("tg", ("a", "ab"), "botp", "vrefp"),
        ("tg", ("b", "bb"), "botp", "vrefn"),
        ("inv", "phi1", "p1b"),
        ("inv", "p1b", "p1"),
        ("inv", "d", "db"),
        ("nand_low", "phi2", "ab"),
        ("nand_high", "d", "ab"),
        ("inv", "ab", "a"),
        ("nand_low", "phi2", "bb"),
        ("nand_high", "db", "bb"),
        ("inv", "bb", "b"),
        ("tg", ("p1", "p1b"), "botn", "inn"),
        ("tg", ("a", "ab"), "botn", "vrefn"),
        ("tg", ("b", "bb"), "botn", "vrefp"),
    ]

    # M2 rows; nets sharing a row never overlap in x
    rows = [["p1"], ["a"], ["b"], ["botp", "phi1", "d", "botn"], ["inp", "db", "inn"], ["phi2"],
            ["vrefp"], ["vrefn"], ["p1b"], ["ab"], ["bb"]]

    # vertical plan
    tap_low, tap_high = 0.15, 0.51
    rail_low, rail_high = 0.10, 0.56
    strap_low, strap_high = 0.93, 1.14
    yn = 1.35
    first_row = snap(yn + wn + 0.50)
    row_y = {}
    for number, nets in enumerate(rows):
        for net in nets:
            row_y[net] = snap(first_row + number * TRACK_PITCH)
    last_row = first_row + (len(rows) - 1) * TRACK_PITCH
    yp = snap(last_row + VIA / 2 + 0.05 + 0.30)
    ntap_low = snap(yp + wp + 0.45)
    ntap_high = ntap_low + 0.36
    vdrv_low, vdrv_high = ntap_low - 0.05, ntap_high + 0.05
    nwell_low, nwell_high = yp - 0.62, snap(ntap_high + 0.64)
    tgo_high = nwell_high + 0.05

    # horizontal plan
    x0 = 0.72
    columns_end = x0 + (len(columns) - 1) * pitch + activ_length
    mim_margin = 0.6          # MIM.c
    plate_space = 0.6         # Mn.f, the plates are wider than 10 um
    plate = cap_w + 2 * mim_margin
    width = snap(max(2 * plate + 2 * plate_space, columns_end + 0.27 + 0.45))
    plate_left = snap(plate_space / 2)
    plate_right = snap(width - plate_space / 2 - plate)
    plate_low = snap(tgo_high)
    height = snap(plate_low + cap_l + 2 * mim_margin + plate_space / 2)

    # wells, thick oxide and taps
    # The oxide keeps 0.83 um from the bottom edge, so it never touches the corner of a rotated neighbour (TGO.e).
    draw.box("ThickGateOx", 0, yn - 0.52, width, tgo_high)
    draw.box("NWell", 0, nwell_low, width, nwell_high)
    draw.box("Activ", x0, tap_low, width - x0, tap_high)
    draw.box("pSD", x0 - 0.03, tap_low - 0.03, width - x0 + 0.03, tap_high + 0.03)
    draw.box("Metal1", 0.3, rail_low, width - 0.3, rail_high)
    draw.box("Activ", x0, ntap_low, width - x0, ntap_high)
    draw.box("Metal1", 0.3, vdrv_low, width - 0.3, vdrv_high)
    count = int((width - 2 * x0 - 0.2) / 0.4)
    start = (width - (count - 1) * 0.4) / 2
    for k in range(count):
        draw.square("Cont", start + 0.4 * k, (tap_low + tap_high) / 2, CONT)
        draw.square("Cont", start + 0.4 * k, (ntap_low + ntap_high) / 2, CONT)

    # pin collections: net -> list of (x, line) where a via to its row goes
    row_points = {}

    def via_to_row(net, x):
        row_points.setdefault(net, []).append(x)
        draw.square("Via1", x, row_y[net], VIA)

    def line(x_center, y1, y2):
        draw.box("Metal1", x_center - LINE / 2, y1, x_center + LINE / 2, y2)

    vss_mid = (rail_low + rail_high) / 2
    vdrv_mid = (vdrv_low + vdrv_high) / 2
    strap_mid = (strap_low + strap_high) / 2

    for number, column in enumerate(columns):
        kind = column[0]
        xc = x0 + number * pitch
        role = "switch" if kind == "tg" else "logic"
        nmaster, nw, nl = masters[("n", role)]
        pmaster, pw, pl = masters[("p", role)]
        ns, nd, _, _ = geo[("n", role)]
        ps, pd, _, _ = geo[("p", role)]
        top.insert(pya.DCellInstArray(nmaster.cell_index(), pya.DTrans(xc, yn)))
        top.insert(pya.DCellInstArray(pmaster.cell_index(), pya.DTrans(xc + pmos_shift, yp)))

        # line centres shared by both devices of the column
        xs = xc + snap((min(ns, ps + pmos_shift) + max(ns, ps + pmos_shift)) / 2)
        xd = xc + snap((min(nd, pd + pmos_shift) + max(nd, pd + pmos_shift)) / 2)
        xg = xc + snap((nd + ns) / 2)
        n_top = yn + nw
        p_top = yp + pw

        if kind == "tg":
            n_gate, p_gate = column[1]
            source, drain = column[2], column[3]

            # source and drain run from the NMOS to the PMOS
            line(xs, yn, p_top)
            line(xd, yn, p_top)
            via_to_row(source, xs)
            via_to_row(drain, xd)

            # NMOS gate contact above its channel, PMOS gate contact below its own
            gate_half = nl / 2
            contact_n = n_top + 0.14 + CONT / 2
            draw.box("GatPoly", xg - gate_half, n_top, xg + gate_half, contact_n + CONT / 2 + 0.07)
            draw.poly_contact(xg, contact_n)
            line(xg, contact_n - CONT / 2 - 0.05, row_y[n_gate] + VIA / 2 + 0.05)
            via_to_row(n_gate, xg)

            gate_half = pl / 2
            contact_p = yp - 0.14 - CONT / 2
            draw.box("GatPoly", xg - gate_half, contact_p - CONT / 2 - 0.07, xg + gate_half, yp)
            draw.poly_contact(xg, contact_p)
            line(xg, row_y[p_gate] - VIA / 2 - 0.05, contact_p + CONT / 2 + 0.05)
            via_to_row(p_gate, xg)
            continue

        gate, output = column[1], column[2]

        # one gate from NMOS to PMOS, contacted under its row's via
        draw.box("GatPoly", xg - lp_min / 2, n_top, xg + lp_min / 2, yp)
        contact = row_y[gate] - 0.31
        draw.poly_contact(xg, contact)
        line(xg, contact - CONT / 2 - 0.05, row_y[gate] + VIA / 2 + 0.05)
        via_to_row(gate, xg)

        # PMOS source to the vdrv rail
        line(xs, yp, vdrv_mid)

        if kind == "inv":
            line(xs, vss_mid, n_top)
            line(xd, yn, p_top)
            via_to_row(output, xd)
        elif kind == "nand_low":
            line(xs, vss_mid, n_top)
            line(xd, strap_low, n_top)
            line(xd, row_y[output] - VIA / 2 - 0.05, p_top)
            via_to_row(output, xd)
            draw.box("Metal1", xd - LINE / 2, strap_low, xd + pitch, strap_high)
        else:
            line(xs, strap_low, n_top)
            line(xd, yn, p_top)
            via_to_row(output, xd)

    # stripes of the global nets on Metal4, full height
    stripes = {"inp": (1.0, 0.4), "vrefp": (3.3, 0.5), "phi1": (4.4, 0.3), "vss": (5.6, 0.5),
               "vrefn": (6.8, 0.5), "phi2": (12.0, 0.3), "vdrv": (13.2, 0.5), "inn": (15.6, 0.4)}
    for net, (x, w) in stripes.items():
        draw.box("Metal4", x - w / 2, 0, x + w / 2, height)
        draw.label("Metal4", net, x, height / 2)
        if net == "vss":
            draw.stack(x, vss_mid, 1, 4)
            draw.square("Metal4", x, vss_mid, PAD)
        elif net == "vdrv":
            draw.stack(x, vdrv_mid, 1, 4)
        else:
            draw.stack(x, row_y[net], 2, 4)
            row_points.setdefault(net, []).append(x)

    # d on a Metal3 stub across four free Metal4 lanes (x 8.0 to 11.0)
    d_stub = 9.0
    draw.stack(d_stub, row_y["d"], 2, 3)
    draw.box("Metal3", 7.9, row_y["d"] - 0.15, 11.1, row_y["d"] + 0.15)
    draw.label("Metal3", "d", d_stub, row_y["d"])
    row_points["d"].append(d_stub)

    # bottom plates reach Metal5 through a tab from each plate
    for net, x, x_plate in (("botp", 2.3, plate_left), ("botn", 18.3, plate_right)):
        draw.stack(x, row_y[net], 2, 5)
        draw.square("Metal4", x, row_y[net], PAD)
        draw.box("Metal5", x - 0.25, row_y[net] - 0.25, x + 0.25, plate_low + 0.5)
        draw.box("Metal5", min(x - 0.25, x_plate), plate_low, max(x + 0.25, x_plate + plate), plate_low + 0.5)
        row_points[net].append(x)

    # M2 tracks over every via of each net
    for net, points in row_points.items():
        y = row_y[net]
        draw.box("Metal2", min(points) - 0.15, y - TRACK / 2, max(points) + 0.15, y + TRACK / 2)

    # capacitors, top plate on TopMetal1
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{cap_w:g}u", "l": f"{cap_l:g}u"})
    if cap is None or cap.bbox().empty():
        raise SizeError("the kit's PCell library SG13_dev did not draw cap_cmim")
    for net, x_plate in (("topp", plate_left), ("topn", plate_right)):
        x_mim, y_mim = x_plate + mim_margin, plate_low + mim_margin
        top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(x_mim, y_mim)))
        draw.label("TopMetal1", net, x_mim + cap_w / 2, y_mim + cap_l / 2)

    return layout, top, width, height


def main():
    given = {key: globals().get(key) for key in DEFAULTS}
    out = globals().get("out") or "build/gds/dac_unit.gds"
    pdk_root = os.environ.get("PDK_ROOT")
    tech = globals().get("tech") or (pdk_root and os.path.join(pdk_root, TECH_FILE))
    try:
        limits = read_limits(tech)
        sizes = read_sizes(given, limits)
        layout, top, width, height = build(sizes, limits)
    except SizeError as error:
        print(f"dac_unit: {error}", file=sys.stderr)
        if os.path.exists(out):
            os.remove(out)
        sys.exit(2)

    # write through a temporary file so no partial GDS is left behind
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=folder)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, out)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    print(f"dac_unit: {width:.3f} um x {height:.3f} um, {width * height:.1f} um2, written to {out}")


main()
