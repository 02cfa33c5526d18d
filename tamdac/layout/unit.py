# Unit cell

import json
import math
from dataclasses import dataclass

import klayout.db as db

from tamdac.kit import KitError, read_tech_file
from tamdac.layout import pcells
from tamdac.layout.draw import CONT, LAYERS, LINE, PAD, TRACK, TRACK_PITCH, VIA, Drawing, snap

NAME = "dac_unit"

# Technology parameters that bound the sizes
TECH_KEYS = ("Mim_a", "Mim_f", "Mim_g", "nmosHV_minW", "nmosHV_maxW", "nmosHV_minL", "nmosHV_maxL",
             "pmosHV_minW", "pmosHV_maxW", "pmosHV_minL", "pmosHV_maxL")

# Sizes of the sizing tool's output, in um
SIZING_KEYS = {
    "cap_w": ("unit", "side_um"), "cap_l": ("unit", "side_um"),
    "switch_wn": ("switch", "wn_um"), "switch_ln": ("switch", "ln_um"),
    "switch_wp": ("switch", "wp_um"), "switch_lp": ("switch", "lp_um"),
    "driver_w": ("driver", "width_um"),
}


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    width: float
    height: float
    stripes: dict
    d_row: float
    d_stub: tuple
    vss_rail: float
    plates: dict
    plate: float
    plate_low: float
    mim_margin: float
    cap: tuple
    cap_cell: object


def read_limits(path):
    """The kit's bounds in um (areas in um2); a missing, unreadable or garbled file is an error."""
    try:
        limits = read_tech_file(path, TECH_KEYS)
    except KitError as error:
        raise SizeError(str(error)) from None
    for key, value in limits.items():
        if value <= 0:
            raise SizeError(f"the kit's technology parameters {path} give no positive number for {key} ({value!r})")
    return limits


def read_sizing(path):
    """Sizes in um from the sizing tool's JSON output; a missing or garbled file is an error."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise SizeError(f"cannot read the sizing file {path}: {error.strerror}") from None
    except ValueError as error:
        raise SizeError(f"the sizing file {path} is not JSON ({error})") from None
    sizes = {}
    for key, (group, name) in SIZING_KEYS.items():
        try:
            value = data[group][name]
        except (KeyError, TypeError):
            raise SizeError(f"the sizing file {path} has no {group}.{name}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"the sizing file {path} gives {group}.{name} = {value!r}, not a number of um")
        sizes[key] = float(value)
    return sizes


def check_sizes(sizes, limits):
    """Refuse anything the kit cannot draw, naming the rule or the PCell and the technology parameter."""
    bounds = (
        ("cap_w", "the MIM width", "rule MIM.a", "Mim_a", None, None),
        ("cap_l", "the MIM width", "rule MIM.a", "Mim_a", None, None),
        ("switch_wn", "the kit's sg13_hv_nmos width", "PCell", "nmosHV_minW", "PCell", "nmosHV_maxW"),
        ("switch_wp", "the kit's sg13_hv_pmos width", "PCell", "pmosHV_minW", "PCell", "pmosHV_maxW"),
        ("switch_ln", "the 3.3 V NFET gate length", "rule Gat.a3", "nmosHV_minL", "PCell", "nmosHV_maxL"),
        ("switch_lp", "the 3.3 V PFET gate length", "rule Gat.a4", "pmosHV_minL", "PCell", "pmosHV_maxL"),
        ("driver_w", "the kit's sg13_hv_nmos width", "PCell", "nmosHV_minW", "PCell", "nmosHV_maxW"),
        ("driver_w", "the kit's sg13_hv_pmos width", "PCell", "pmosHV_minW", "PCell", "pmosHV_maxW"),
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


def build(layout, sizes, limits):
    """Draw dac_unit into layout; return the cell and the places that the array wires to."""
    top = layout.create_cell(NAME)
    draw = Drawing(layout, top)

    wn, ln = sizes["switch_wn"], sizes["switch_ln"]
    wp, lp = sizes["switch_wp"], sizes["switch_lp"]
    cap_w, cap_l = sizes["cap_w"], sizes["cap_l"]
    # the gates and inverters of the local driver take the sized width at the kit's shortest gates
    wn_min, ln_min = sizes["driver_w"], limits["nmosHV_minL"]
    wp_min, lp_min = sizes["driver_w"], limits["pmosHV_minL"]

    # device masters
    def device(name, w, l):
        return pcells.device(layout, name, w=float(w), l=float(l), ng=1)

    masters = {
        ("n", "switch"): (device("nmosHV", wn, ln), wn, ln),
        ("p", "switch"): (device("pmosHV", wp, lp), wp, lp),
        ("n", "logic"): (device("nmosHV", wn_min, ln_min), wn_min, ln_min),
        ("p", "logic"): (device("pmosHV", wp_min, lp_min), wp_min, lp_min),
    }

    # source, gate and drain positions from the PCells' own contacts
    def geometry(master):
        cont = layout.layer(*LAYERS["Cont"])
        activ = layout.layer(*LAYERS["Activ"])
        xs = sorted({round(s.dbbox().center().x, 3) for s in master.shapes(cont).each()})
        box = db.DBox()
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
        top.insert(db.DCellInstArray(nmaster.cell_index(), db.DTrans(xc, yn)))
        top.insert(db.DCellInstArray(pmaster.cell_index(), db.DTrans(xc + pmos_shift, yp)))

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
    cap = pcells.device(layout, "cmim", w=float(cap_w), l=float(cap_l))
    for net, x_plate in (("topp", plate_left), ("topn", plate_right)):
        x_mim, y_mim = x_plate + mim_margin, plate_low + mim_margin
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(x_mim, y_mim)))
        draw.label("TopMetal1", net, x_mim + cap_w / 2, y_mim + cap_l / 2)
    draw.box("prBoundary", 0, 0, width, height)

    return top, Unit(
        width=width, height=height, stripes=stripes, d_row=row_y["d"], d_stub=(7.9, 11.1),
        vss_rail=vss_mid, plates={"topp": plate_left, "topn": plate_right}, plate=plate, plate_low=plate_low,
        mim_margin=mim_margin, cap=(cap_w, cap_l), cap_cell=cap)


