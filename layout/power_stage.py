#!/usr/bin/env python3
# Power stage layout

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import PAD, Canvas, Mos, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WELLS_NETLIST = ROOT / "ip" / "power_stage_wells.sp"
INNER_WELLS = "power_stage_inner_wells.sp"
# The inner wells (VH, VHT and the bootstrap wells) sit at VDD or above while the
# pump runs, so their junctions are linearised at VDD, their lowest level.
INNER_BIAS = 1.2

PORTS = "VIN VDRV VDD SCA SCB SDA SDB UPA UPB DNA DNB SH EN SENSE TOPA TOPB VSS".split()
WIDE = {"VIN", "VDD", "VDRV", "VSS", "TOPA", "TOPB", "BOTA", "BOTB"}
SWITCHES = {"XSC", "XSD", "XPU", "XPD", "XSW"}


# Gates of the small logic
def inverter(name, source, out, supply, wp, wn, l=0.13, ng=1):
    return ([(name + ".P", "p", wp, l, ng, out, source, supply, supply)],
            [(name + ".N", "n", wn, l, ng, out, source, "VSS", "VSS")])


def nand(name, a, b, out, supply, wp, wn):
    middle = name + ".MID"
    return ([(name + ".PA", "p", wp, 0.13, 1, out, a, supply, supply), (name + ".PB", "p", wp, 0.13, 1, out, b, supply, supply)],
            [(name + ".NA", "n", wn, 0.13, 1, out, a, middle, "VSS"), (name + ".NB", "n", wn, 0.13, 1, middle, b, "VSS", "VSS")])


def nor(name, a, b, out, supply, wp, wn):
    middle = name + ".MID"
    return ([(name + ".PA", "p", wp, 0.13, 1, middle, a, supply, supply), (name + ".PB", "p", wp, 0.13, 1, out, b, middle, supply)],
            [(name + ".NA", "n", wn, 0.13, 1, out, a, "VSS", "VSS"), (name + ".NB", "n", wn, 0.13, 1, out, b, "VSS", "VSS")])


def delay(name, source, out):
    first = inverter(name + ".D1", source, name + ".MID", "VDD", 0.6, 0.3, 1.5)
    second = inverter(name + ".D2", name + ".MID", out, "VDD", 0.6, 0.3, 1.5)
    return first[0] + second[0], first[1] + second[1]


def joined(*gates):
    return [device for gate in gates for device in gate[0]], [device for gate in gates for device in gate[1]]


# Devices as (name, kind, w, l, ng, drain, gate, source, body), following ip/power_stage.sp
def half(h):
    def net(name):
        return f"{name}_{h}"

    top, bot = "TOP" + h, "BOT" + h
    sc, sd, up, dn = "SC" + h, "SD" + h, "UP" + h, "DN" + h
    logic_p, logic_n = joined(
        delay(net("XSCD"), sc, net("SCDEL")),
        nand(net("XLN"), sc, net("SCDEL"), net("LIFTB"), "VDD", 1, 1),
        inverter(net("XLI1"), net("LIFTB"), net("LIFT1"), "VDD", 2, 1),
        inverter(net("XLI2"), net("LIFT1"), net("LIFTX"), "VDD", 2, 1),
        inverter(net("XLI3"), net("LIFTX"), net("LIFT"), "VDD", 8, 4),
        nor(net("XGN"), sc, net("SCDEL"), net("GIN"), "VDD", 2, 0.5),
        inverter(net("XDNI1"), dn, net("DN1"), "VDD", 1, 0.5),
        inverter(net("XDNI2"), net("DN1"), net("DNG"), "VDD", 6, 3),
        delay(net("XSDD"), sd, net("SDDEL")),
        nand(net("XSDN"), sd, net("SDDEL"), net("SDGB"), "VDD", 2, 2),
        inverter(net("XSDI1"), net("SDGB"), net("SDG1"), "VDD", 2, 1),
        inverter(net("XSDI2"), net("SDG1"), net("SDG"), "VDD", 12, 6, ng=2),
    )
    vin_p, vin_n = nand(net("XUPN"), up, "EN", net("UPG"), "VIN", 3, 3)
    boot = [(net("XPR"), "ph", 2, 0.4, 1, net("BOOT"), net("GATE"), "VDD", net("BOOT")),
            (net("XPG"), "ph", 4, 0.4, 1, net("GATE"), net("GIN"), net("BOOT"), net("BOOT"))]
    switches_n = [(net("XSC"), "nh", 100, 0.45, 10, "VIN", net("GATE"), top, "VSS"),
                  (net("XSN"), "nh", 1, 0.45, 1, top, net("GATE"), "SENSE", "VSS"),
                  (net("XNG"), "nh", 2, 0.45, 1, net("GATE"), net("GIN"), "VSS", "VSS"),
                  (net("XPD"), "n", 20, 0.13, 4, bot, net("DNG"), "VSS", "VSS"),
                  (net("XHD"), "n", 0.3, 2, 1, bot, "ENB", "VSS", "VSS")]
    pull_up = (net("XPU"), "p", 50, 0.13, 10, bot, net("UPG"), "VDRV", "VDRV")
    delivery = (net("XSD"), "ph", 120, 0.4, 12, "VDD", net("SDG"), top, "VH")
    return dict(logic_p=logic_p, logic_n=logic_n, vin_p=vin_p, vin_n=vin_n, boot=boot,
                switches_n=switches_n, pull_up=pull_up, delivery=delivery)


def circuit():
    """The two rows, in order: nmos devices, and pmos devices grouped by well.

    Half A runs from the left edge to the middle and half B, mirrored, from the
    middle to the right edge, so each half's bootstrap and delivery drivers end
    next to the devices they drive.
    """
    a, b = half("A"), half("B")
    enable_p, enable_n = inverter("XENI", "EN", "ENB", "VIN", 0.5, 0.5)
    share_p, share_n = joined(delay("XSHD", "SH", "SHDEL"), nand("XSHN", "SH", "SHDEL", "SH1", "VDD", 1, 1),
                              inverter("XSHI2", "SH1", "SHG", "VDD", 4, 2))
    share_n += [("XSW", "n", 10, 0.13, 2, "BOTA", "SHG", "BOTB", "VSS"),
                ("XCL", "nh", 1, 0.45, 1, "SENSE", "SHG", "VSS", "VSS")]
    rail = [("XVH3", "ph", 1, 0.4, 1, "VH", "VDD", "VHT", "VH"), ("XVH4", "ph", 1, 0.4, 1, "VH", "VHT", "VDD", "VH")]
    tops = [("XVH1", "ph", 1, 0.4, 1, "VHT", "TOPB", "TOPA", "VHT"), ("XVH2", "ph", 1, 0.4, 1, "VHT", "TOPA", "TOPB", "VHT")]
    nmos = (a["logic_n"] + a["switches_n"] + a["vin_n"] + enable_n + share_n
            + b["vin_n"] + b["switches_n"][::-1] + b["logic_n"][::-1])
    pmos = [a["logic_p"], a["boot"], a["vin_p"], [a["pull_up"], b["pull_up"]], b["vin_p"] + enable_p, share_p,
            [a["delivery"], b["delivery"]] + rail, tops, b["boot"], b["logic_p"][::-1]]
    return nmos, pmos


def pin_offsets(device, every):
    """x of each pin relative to the device's origin, without drawing it."""
    strips = device.strips
    offsets = [-0.45, -1.35]
    offsets += strips[0::2] if every else strips[:1]
    offsets += strips[1::2] if every else strips[1:2]
    return offsets


# Unit capacitor row: six gates of 10 um by 10 um in one active strip
CAP = Mos("p", 60, 10, 6)
ROW_PITCH = 12.0
CHANGE_PITCH = 13.5  # 1.8 um of p-well between wells of A and B
COLUMN_PITCH = 65.0
BLOCK_ROWS = 3
PATTERN = [["A", "B", "B", "A"], ["B", "A", "A", "B"]]  # blocks of 18 units, bottom to top, one list per column


def cap_row(canvas, ox, oy):
    xa, strips = CAP.xa, CAP.strips
    canvas.box("activ", ox, oy, ox + xa, oy + 10)
    for x in strips:
        canvas.cuts("cont", ox + x - 0.08, oy + 0.16, ox + x + 0.08, oy + 9.84, 0)
        canvas.box("metal1", ox + x - 0.105, oy + 0.11, ox + x + 0.105, oy + 10.88)
    for x in strips[:-1]:
        canvas.box("gatpoly", ox + x + 0.19, oy - 0.16, ox + x + 10.19, oy + 10.18)
    canvas.box("gatpoly", ox + strips[0] + 0.19, oy - 0.46, ox + strips[-2] + 10.19, oy - 0.16)
    canvas.cuts("cont", ox + strips[0] + 0.19, oy - 0.46, ox + strips[-2] + 10.19, oy - 0.16)
    canvas.box("metal1", ox + strips[0] + 0.19, oy - 0.6, ox + strips[-2] + 10.19, oy - 0.18)
    canvas.box("metal1", ox + strips[0] - 0.105, oy + 10.28, ox + strips[-1] + 0.105, oy + 10.88)
    canvas.box("activ", ox, oy + 10.6, ox + xa, oy + 10.9)
    canvas.cuts("cont", ox, oy + 10.6, ox + xa, oy + 10.9)
    canvas.box("psd", ox - 0.18, oy - 0.3, ox + xa + 0.18, oy + 10.3)


def cap_array(canvas, x0, y0):
    """Draw both flying capacitors; return the wells, the metal3 straps and the array's box."""
    rows = [y0]
    for k in range(1, 4 * BLOCK_ROWS):
        change = k % BLOCK_ROWS == 0 and PATTERN[0][k // BLOCK_ROWS] != PATTERN[0][k // BLOCK_ROWS - 1]
        rows.append(rows[-1] + (CHANGE_PITCH if change else ROW_PITCH))
    wells, straps = [], []
    for column, blocks in enumerate(PATTERN):
        ox = x0 + column * COLUMN_PITCH
        for k, y in enumerate(rows):
            cap_row(canvas, ox, y)

        # Wells of blocks that share a net
        groups = []
        for index, half in enumerate(blocks):
            if groups and groups[-1][0] == half:
                groups[-1][2] = index
            else:
                groups.append([half, index, index])
        for half, first, last in groups:
            bottom, top = rows[first * BLOCK_ROWS], rows[last * BLOCK_ROWS + BLOCK_ROWS - 1]
            well = (ox - 0.31, bottom - 0.31, ox + CAP.xa + 0.31, top + 10.9 + 0.24)
            canvas.box("nwell", *well)
            wells.append((half, well))

            # Metal2 straps down the group: top plate on the strips, bottom plate between them
            for x in CAP.strips:
                canvas.box("metal2", ox + x - 0.5, bottom - 0.6, ox + x + 0.5, top + 10.88)
                for y in rows[first * BLOCK_ROWS:last * BLOCK_ROWS + BLOCK_ROWS]:
                    canvas.cuts("via1", max(ox + x - 0.5, ox + CAP.strips[0] - 0.105), y + 10.28,
                                min(ox + x + 0.5, ox + CAP.strips[-1] + 0.105), y + 10.88)
            for x in CAP.strips[:-1]:
                middle = ox + x + 5.19
                canvas.box("metal2", middle - 0.5, bottom - 0.6, middle + 0.5, top + 10.88)
                for y in rows[first * BLOCK_ROWS:last * BLOCK_ROWS + BLOCK_ROWS]:
                    canvas.cuts("via1", middle - 0.5, y - 0.6, middle + 0.5, y - 0.18)

        # Metal3 straps across the array, two for each block
        for index, half in enumerate(blocks):
            row = rows[index * BLOCK_ROWS + 2 * column]
            for plate, dy in (("TOP", 2.5), ("BOT", 7.5)):
                straps.append((plate + half, row + dy, ox))
    x1 = x0 + COLUMN_PITCH + CAP.xa
    for net, y, ox in straps:
        canvas.box("metal3", x0 - 1, y - 1, x1 + 1, y + 1)
        xs = [ox + x for x in CAP.strips] if net.startswith("TOP") else [ox + x + 5.19 for x in CAP.strips[:-1]]
        for x in xs:
            canvas.cuts("via2", x - 0.5, y - 1, x + 0.5, y + 1)
    return wells, straps, (x0 - 0.31, y0 - 0.6, x1 + 0.31, rows[-1] + 11.14)


def cap_mim(canvas, mx, my, lift_x, boot_x):
    """Draw a 36 um cap_cmim; return the metal4 landing boxes of its two plates (bottom, top)."""
    canvas.box("mim", mx, my, mx + 36, my + 36)
    canvas.cuts("vmim", mx, my, mx + 36, my + 36)
    canvas.box("topmetal1", mx + 0.36, my + 0.36, mx + 35.64, my + 35.64)
    canvas.box("metal5", mx - 0.6, my - 0.6, mx + 36.6, my + 36.6)

    # Bottom plate down to metal4 through a tab
    canvas.box("metal5", lift_x - 1, my - 3.6, lift_x + 1, my)
    canvas.via(4, lift_x - 1, my - 3.6, lift_x + 1, my - 1.6)
    lift = (lift_x - 1, my - 3.6, lift_x + 1, my - 1.6)

    # Top plate out to an island of metal5 beside the plate
    island = (boot_x - 2, my + 2, boot_x + 2, my + 6)
    canvas.box("topmetal1", mx + 30, island[1], island[2], island[3])
    canvas.box("metal5", *island)
    canvas.box("topmetal1", *island)
    canvas.cuts("topvia1", *island)
    canvas.via(4, *island)
    return lift, island


def place(canvas, nmos, pmos_groups, channel):
    """Draw both rows, the capacitors and the risers for a channel; return what the wiring needs."""
    # Pmos row above the channel, one well for each run of devices on the same body
    pins = []  # (net, x, y where the wire starts, side)
    wells, edge = [], None
    for group in pmos_groups:
        island = None
        for k, (name, kind, w, l, ng, drain, gate, source, body) in enumerate(group):
            device = Mos(kind, w, l, ng)
            every = name.split("_")[0] in SWITCHES
            origin = 0.0 if edge is None else edge + (0.3 if k else 2.0) + device.left
            found, well = device.draw(canvas, origin, channel[1] + 0.5 + device.top, flip=True, every=every)
            island = well if island is None else (min(island[0], well[0]), min(island[1], well[1]), max(island[2], well[2]), max(island[3], well[3]))
            for terminal, x, start in found:
                pins.append(({"g": gate, "s": source, "d": drain, "b": body}[terminal], terminal, x, start, "p"))
            edge = origin + device.right
        bodies = {device[8] for device in group}
        if len(bodies) != 1:
            raise SystemExit(f"power_stage: one pmos well holds bodies {sorted(bodies)}")
        canvas.box("nwell", *island)
        wells.append((bodies.pop(), island))
    pmos_top = max(well[3] for _, well in wells)

    # Flying capacitors above the middle of the pmos row
    array_width = COLUMN_PITCH + CAP.xa
    array_x0 = snap((edge - array_width) / 2)
    cap_wells, straps, array = cap_array(canvas, array_x0, snap(pmos_top + 5.0))
    risers = []  # (net, x, width, top)
    for column in range(2):
        ox = array_x0 + column * COLUMN_PITCH
        order = ["TOPA", "BOTA", "TOPB", "BOTB"] if column == 0 else ["TOPB", "BOTB", "TOPA", "BOTA"]
        for net, dx in zip(order, (10.0, 23.0, 36.0, 49.0)):
            x = ox + dx
            ys = [y for strap_net, y, _ in straps if strap_net == net]
            risers.append((net, x, 2.0, max(ys) + 1))
            for y in ys:
                canvas.via(3, x - 1, y - 1, x + 1, y + 1)

    # Bootstrap capacitors, A left of the array and B right of it
    my = snap(pmos_top + 8.0)
    for h, mx in (("A", array[0] - 50.0), ("B", array[2] + 6.0)):
        mx = snap(mx)
        lift, island = cap_mim(canvas, mx, my, mx + 2, mx + 40.6)
        risers.append((f"LIFT_{h}", (lift[0] + lift[2]) / 2, 1.0, lift[3]))
        risers.append((f"BOOT_{h}", (island[0] + island[2]) / 2, 1.0, island[3]))

    # Nmos row below, its pins wired on metal4 and kept clear of the risers
    edge = None
    blocked = [(x, width) for _, x, width, _ in risers]
    for name, kind, w, l, ng, drain, gate, source, body in nmos:
        device = Mos(kind, w, l, ng)
        every = name.split("_")[0] in SWITCHES
        origin = 0.0 if edge is None else edge + 0.4 + device.left
        while not all(abs(origin + x - middle) >= (width + PAD) / 2 + 0.3 for x in pin_offsets(device, every) for middle, width in blocked):
            origin = snap(origin + 0.05)
        found, _ = device.draw(canvas, origin, channel[0] - 0.5 - device.top, every=every)
        for terminal, x, start in found:
            pins.append(({"g": gate, "s": source, "d": drain, "b": body}[terminal], terminal, x, start, "n"))
        edge = origin + device.right

    wells += [(f"TOP{half}", well) for half, well in cap_wells]
    return pins, risers, wells, array


def main(out):
    library = gdstk.Library("power_stage", unit=1e-6, precision=1e-9)
    cell = library.new_cell("power_stage")
    canvas = Canvas(cell)
    nmos, pmos_groups = circuit()
    pmos = [device for group in pmos_groups for device in group]
    print(f"power_stage: {len(nmos)} nmos, {len(pmos)} pmos, {2 * len(PATTERN[0]) * BLOCK_ROWS * 6} unit capacitors")

    # Channel tracks: nets whose spans do not overlap share a row, and rows of
    # nets that are mostly on pmos pins lie nearest the pmos row
    scratch = Canvas(gdstk.Cell("scratch"))
    pins, risers, _, _ = place(scratch, nmos, pmos_groups, (0.0, 0.0))
    spans, upper = {}, {}
    for net, _, x, _, side in pins:
        spans.setdefault(net, []).append(x)
        upper.setdefault(net, []).append(side == "p")
    for net, x, width, _ in risers:
        spans.setdefault(net, []).extend([x - width / 2, x + width / 2])
        upper.setdefault(net, []).append(True)
    rows = []
    for net in sorted(spans, key=lambda net: min(spans[net])):
        left, right = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        row = next((row for row in rows if row["end"] < left), None)
        if row is None:
            row = {"nets": [], "end": None}
            rows.append(row)
        row["nets"].append(net)
        row["end"] = right
    rows.sort(key=lambda row: sum(sum(upper[net]) / len(upper[net]) for net in row["nets"]) / len(row["nets"]))
    tracks, y = {}, 0.0
    for row in rows:
        width = max(1.0 if net in WIDE else PAD for net in row["nets"])
        for net in row["nets"]:
            tracks[net] = (snap(y + width / 2), 1.0 if net in WIDE else PAD)
        y = snap(y + width + 0.3)
    channel = (-0.5, y + 0.2)
    print(f"power_stage: {len(tracks)} nets on {len(rows)} tracks in a channel {channel[1] - channel[0]:.1f} um high")
    pins, risers, wells, array = place(canvas, nmos, pmos_groups, channel)

    # Metal4 risers down to the channel
    for net, x, width, top in risers:
        y, track = tracks[net]
        canvas.box("metal4", x - width / 2, y - track / 2, x + width / 2, top)
        canvas.via(3, x - width / 2, y - track / 2, x + width / 2, y + track / 2)

    # Channel wiring: a wire from each pin to its net's metal3 track, on metal2
    # from the pmos row and on metal4 from the nmos row, so the two never meet
    spans = {}
    for net, terminal, x, start, side in pins:
        y, width = tracks[net]
        if side == "p":
            canvas.box("metal2", x - PAD / 2, y - width / 2, x + PAD / 2, start)
            canvas.cuts("via2", x - PAD / 2, y - width / 2, x + PAD / 2, y + width / 2)
        else:
            # Lengthen the metal2 pad to its minimum area, away from the drain bar's neighbours
            canvas.box("metal2", x - PAD / 2, start - 0.21 if terminal == "d" else start, x + PAD / 2, start + PAD if terminal == "d" else start + 0.5)
            canvas.cuts("via2", x - PAD / 2, start, x + PAD / 2, start + PAD)
            canvas.box("metal3", x - PAD / 2, start, x + PAD / 2, start + 0.5)
            canvas.cuts("via3", x - PAD / 2, start, x + PAD / 2, start + PAD)
            canvas.box("metal4", x - PAD / 2, start, x + PAD / 2, y + width / 2)
            canvas.cuts("via3", x - PAD / 2, y - width / 2, x + PAD / 2, y + width / 2)
        spans.setdefault(net, []).append(x)
    for net, x, width, _ in risers:
        spans.setdefault(net, []).extend([x - width / 2 + PAD / 2, x + width / 2 - PAD / 2])
    for net, xs in spans.items():
        y, width = tracks[net]
        left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
        canvas.box("metal3", left, y - width / 2, max(right, left + 0.5), y + width / 2)
        if net in PORTS:
            canvas.label("metal3", net, (min(xs) + max(xs)) / 2, y)
    missing = [port for port in PORTS if port not in spans]
    if missing:
        raise SystemExit(f"power_stage: ports without a track: {missing}")

    # Area of the array against a plain one with one well for each half
    plain_height = (4 * BLOCK_ROWS - 1) * ROW_PITCH + 11.74
    interleaved_height = array[3] - array[1]
    print(f"power_stage: array {array[2] - array[0]:.1f} by {interleaved_height:.1f} um, "
          f"{100 * (interleaved_height / plain_height - 1):.1f}% taller than a plain array of two wells")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    box = cell.bounding_box()
    print(f"power_stage: wrote {out}, {box[1][0] - box[0][0]:.1f} by {box[1][1] - box[0][1]:.1f} um")
    write_wells(wells, Path(out).parent / INNER_WELLS)


def junction_ff(width, length, reverse=INNER_BIAS):
    """N-well to substrate capacitance of the kit's isolbox outer junction, at zero xd."""
    area = 70.13e-18 * width * length * (1 + reverse / 0.3357) ** -0.3874
    side = 471.3008e-18 * 2 * (width + length) * (1 + reverse / 0.6372219) ** -0.2842892
    corner = 389.8354e-18 * 14.4 * (1 + reverse / 0.51) ** -0.3029153
    return 1e15 * (area + side + corner)


def write_wells(wells, inner_path):
    outer = [(net, box) for net, box in wells if net in PORTS]
    inner = [(net, box) for net, box in wells if net not in PORTS]
    ports = sorted({net for net, _ in outer})
    lines = ["* Generated by layout/power_stage.py from the drawn wells; do not edit.",
             "* N-well junctions of the drawn power stage on its ports",
             "* Each rectangular n-well is an isolbox with its isolated p-well tied to the",
             "* n-well, which leaves the well to substrate junction of that area and perimeter.",
             "",
             f".subckt power_stage_wells {' '.join(ports)} VSS"]
    for k, (net, (x0, y0, x1, y1)) in enumerate(sorted(outer, key=lambda item: item[0])):
        lines.append(f"XW{k + 1} {net} {net} VSS isolbox w={x1 - x0:.3f}u l={y1 - y0:.3f}u")
    lines.append(".ends power_stage_wells")
    WELLS_NETLIST.write_text("\n".join(lines) + "\n")
    print(f"power_stage: wrote {WELLS_NETLIST.relative_to(ROOT)}, {len(outer)} wells on {' '.join(ports)}")

    # Wells on inner nets, as capacitors that tools/merge_extracted.py adds
    # to the extraction, since no port reaches them for an isolbox
    lines = ["* Generated by layout/power_stage.py from the drawn wells; do not edit.",
             f"* Inner n-well junctions as capacitance at {INNER_BIAS} V of reverse bias"]
    for k, (net, (x0, y0, x1, y1)) in enumerate(sorted(inner, key=lambda item: item[0])):
        lines.append(f"Cwell{k + 1} {extracted_name(net)} VSS {junction_ff(x1 - x0, y1 - y0):.4g}f")
    inner_path.write_text("\n".join(lines) + "\n")
    print(f"power_stage: wrote {inner_path}, {len(inner)} wells on inner nets")


def extracted_name(net):
    """Name of an inner net in the extraction, where XA/BOOT becomes xa_boot."""
    if net.endswith(("_A", "_B")):
        return f"x{net[-1].lower()}_{net[:-2].lower()}"
    return net.lower()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 layout/power_stage.py OUT.gds")
    main(sys.argv[1])
