#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py                  MIM array of the weyro core
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

N_PLATES    = 4
PLATE       = 9.64        # um, side of each timing plate, w = l in core.spice
N_COARSE    = 62          # units of each of the two coarse capacitors
SPREAD_BITS = 5           # binary spread bank on RAMP, beside the trim bank

# ---------------------------------------------------------------------------
# Array and rules, in nm
# ---------------------------------------------------------------------------

BITS          = 6
INNER_COLUMNS = 8         # bit 3 fills the centre row
LSB_COLUMNS   = 2
UNIT          = 2400      # capm side, w = l = 2.40 in core.spice
PLATE_MARGIN  = 140       # met3 around capm (capm.3)
UNRELATED_M3  = 1340      # capm to met3 of another net (capm.11 in Magic's rules)
GUARD         = 400       # VSS met3 between columns
CHANNEL       = 1700      # VSS met3 between rows, over two tracks and their shield
PITCH_X       = UNIT + 2 * UNRELATED_M3 + GUARD
PITCH_Y       = UNIT + 2 * UNRELATED_M3 + CHANNEL
VIA           = 200       # via2 and via3
VIA3_PITCH    = 400
VIA3_COUNT    = 5
STRAP         = 2160      # met4 over each row, inside capm to keep off the channels
WIRE          = 300       # met2 tracks, stubs, buses and shields
STUB_VIA      = 240       # capm edge to the via2 of a stub (capm.5 asks 140)
TAB           = 400       # met3 from a plate out to its via2
VIA_END       = 85        # metal beyond a via2 on the long sides
PORT          = 600       # left ports, beyond the outer edge of the grid
BUS_PITCH     = 1400      # right buses, a shield halfway between each pair
SHIELD_VIA    = 5800      # via2 pitch from a met2 shield up to the VSS met3
PAD_GAP       = 2000      # end of a pad to the next track on its line
BUS_WEIGHT    = 0.9       # a micron of bus against one of track, from the extracted core

# dummies and the RAMP spine
EAR_VIA       = 200       # capm edge to the short's via3 (80 in Magic's via3 rule)
VIA3_INSET    = (UNIT - (VIA3_COUNT - 1) * VIA3_PITCH - VIA) // 2
ISLAND_INSET  = VIA3_INSET - 65   # capm edge to a dummy's met4 (m4.3)
SPINE_INSET   = 155       # capm edge to the spine, so 350 from a dummy's met4

# timing plates
PLATE_LIMIT   = 20000     # capm.6
PLATE_GAP     = 1200      # capm to capm inside a group, on one met3 and one met4
PLATE_VIA     = 800       # via3 pitch over a plate
PLATE_SPACE   = 2700      # ring capm to plate capm, the grid's met3 1340 from each

LAYERS = {"met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "capm": (89, 44), "met2.label": (69, 5), "met3.label": (70, 5),
          "met4.label": (71, 5)}

COARSE = ["BC0", "BC1"]
BANK   = [f"B{bit}" for bit in range(BITS)]
SPREAD = [f"S{bit}" for bit in range(SPREAD_BITS)]
NETS   = BANK + COARSE + SPREAD
BINARY = [BANK, SPREAD]                          # routes padded to binary lengths
LEFT   = BANK[:4] + SPREAD[:3]                   # ports at the left edge
RIGHT  = ["S3", "B4", "S4", "B5"] + COARSE       # buses at the right edge, innermost first
EMPTY  = "-"                                     # a slot with VSS met3 and no capm

# Bits 0 to 2 of each bank sit in a block of their own next to the left ports,
# so that the LSB's route stays near its share. Rows are counted from the
# centre row. A block keeps to rows whose inner part is full, since RAMP's
# strap from the block to the spine would short every dummy that it crosses.
LSB_BLOCK = {(2, 0): "B1", (2, 1): "B1", (3, 0): "B0", (3, 1): EMPTY,
             (4, 0): "B2", (4, 1): "B2", (5, 0): "B2", (5, 1): "B2",
             (-5, 0): "S1", (-5, 1): "S1", (-4, 0): "S0", (-4, 1): EMPTY,
             (-3, 0): "S2", (-3, 1): "S2", (-2, 0): "S2", (-2, 1): "S2"}
RISING    = {"B3": 0, "B2": 4, "S2": -3}     # rows whose units rise


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def units_of(net, coarse):
    return coarse if net in COARSE else 2**int(net[1:])


def inner_block(coarse):
    """Bit 3 and the bus groups around the block's centre: {(row, column): net}.

    Columns run from -INNER_COLUMNS/2 to INNER_COLUMNS/2 - 1. Bit 3 fills the
    centre row, and every later group takes whole pairs of rows r and -r, so
    each group is centred on the block. The outermost pair of a group may be
    partly filled, from the right in both rows so that its units lie next to
    the RAMP spine, and the rest of that pair holds dummies. The groups go out
    in the order of their buses, smallest first, because a bus grows with its
    rows' distance from the centre and the heaviest route for each unit sets
    the pads of every bit.
    """
    groups = [(net, units_of(net, coarse)) for net in RIGHT]
    half = INNER_COLUMNS // 2
    slots = {(0, column): "B3" for column in range(-half, half)}
    if 2**3 != INNER_COLUMNS:
        raise SystemExit("core: bit 3 must fill the centre row")

    row = 1
    for net, size in groups:
        if size % 2:
            raise SystemExit(f"core: {net} has {size} units, an even count is needed")
        left = size
        while left:
            across = min(INNER_COLUMNS, left // 2)
            for column in range(-half, half):
                net_here = net if column >= half - across else "VSS"
                slots[(row, column)] = slots[(-row, column)] = net_here
            left -= 2 * across
            row += 1
    return slots, row - 1


def array(coarse):
    """Every slot as {(row, column): net} from the bottom left, with the centre row and the frame's size.

    A ring of dummies surrounds the LSB blocks and the inner block. A dummy has
    both plates on VSS.
    """
    inner, half_rows = inner_block(coarse)
    if max(abs(row) for row, _ in LSB_BLOCK) > half_rows:
        raise SystemExit("core: the inner block is too short for the LSB blocks")
    rows, columns = 2 * half_rows + 3, 1 + LSB_COLUMNS + INNER_COLUMNS + 1
    centre = half_rows + 1
    first = 1 + LSB_COLUMNS + INNER_COLUMNS // 2
    units = {(centre + row, first + column): net for (row, column), net in inner.items()}
    units.update({(centre + row, 1 + column): net for (row, column), net in LSB_BLOCK.items()})
    for row in range(rows):
        for column in range(columns):
            units.setdefault((row, column), "VSS")

    for row in range(1, rows - 1):
        inner_nets = {units[(row, column)] for column in range(1 + LSB_COLUMNS, columns - 1)} - {"VSS"}
        if len(inner_nets) > 1:
            raise SystemExit(f"core: row {row} holds {sorted(inner_nets)}, one net a row is needed")
        lsb_units = [units[(row, column)] for column in range(1, 1 + LSB_COLUMNS)]
        inner_row = [units[(row, column)] for column in range(1 + LSB_COLUMNS, columns - 1)]
        if set(lsb_units) & set(NETS) and "VSS" in inner_row:
            raise SystemExit(f"core: row {row} holds LSB units beside dummies that RAMP's strap would cross")
    return units, rows, columns, centre


def routes(units, centre):
    """Track of every unit on RAMP: {(row, column): (channel, track)}.

    Channel i lies between rows i and i + 1. Track 0 is its lower track and
    track 1 its upper one. Rows of the bus groups drop towards the centre row,
    which nests every net's channels inside those of the nets after it. Bit 3
    and the lower row of each bit 2 rise, so that bit 2 keeps to one channel.
    A left port runs from the edge to its units, so no two left ports may
    share a track.
    """
    track = {}
    for (row, column), net in units.items():
        if net not in NETS:
            continue
        if (net in RISING and row - centre == RISING[net]) or (net in RIGHT and row < centre):
            track[(row, column)] = (row, 0)
        else:
            track[(row, column)] = (row - 1, 1)

    owners = {}
    for slot, line in track.items():
        if units[slot] in LEFT:
            owners.setdefault(line, set()).add(units[slot])
    for line, nets in owners.items():
        if len(nets) > 1:
            raise SystemExit(f"core: ports {sorted(nets)} share track {line}")
    return track


def plate_side():
    side = round(PLATE * 1000)
    if side % 5 or abs(side - PLATE * 1000) > 0.01:
        raise SystemExit(f"core: PLATE = {PLATE} um is off the 5 nm grid")
    if not UNIT < side <= PLATE_LIMIT:
        raise SystemExit(f"core: PLATE = {PLATE} um is outside {UNIT / 1000} to {PLATE_LIMIT / 1000} um")
    return side


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw(plates, side, coarse):
    units, rows, columns, centre = array(coarse)
    track = routes(units, centre)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(name, left, bottom, right, top_edge):
        top.shapes(layer[name]).insert(db.Box(min(left, right), min(bottom, top_edge),
                                              max(left, right), max(bottom, top_edge)))

    def label(name, text, x, y):
        top.shapes(layer[name]).insert(db.Text(text, db.Trans(x, y)))

    def corner(row, column):
        return column * PITCH_X, row * PITCH_Y

    def track_y(channel, which):
        bottom = channel * PITCH_Y + UNIT + UNRELATED_M3
        return bottom + WIRE // 2 if which == 0 else bottom + CHANNEL - WIRE // 2

    def via2(x, y):
        box("via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via3_grid(left, bottom, right, top_edge, pitch):
        across = (right - left - VIA) // pitch + 1
        high = (top_edge - bottom - VIA) // pitch + 1
        x0 = (left + right - (across - 1) * pitch - VIA) // 2
        y0 = (bottom + top_edge - (high - 1) * pitch - VIA) // 2
        for i in range(across):
            for j in range(high):
                box("via3", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + VIA, y0 + j * pitch + VIA)

    # grid outline: guard lines sit UNRELATED_M3 outside every capm
    grid_left = -UNRELATED_M3 - GUARD
    grid_right = columns * PITCH_X - UNRELATED_M3 - GUARD
    grid_bottom = -UNRELATED_M3
    grid_top = (rows - 1) * PITCH_Y + UNIT + UNRELATED_M3

    # units: capm, met3 plate, via3 array
    inset = VIA3_INSET
    for (row, column), net in units.items():
        x, y = corner(row, column)
        box("met3", x - PLATE_MARGIN, y - PLATE_MARGIN, x + UNIT + PLATE_MARGIN, y + UNIT + PLATE_MARGIN)
        if net == EMPTY:
            box("met3", x, y - UNRELATED_M3, x + UNIT, y)
            continue
        box("capm", x, y, x + UNIT, y + UNIT)
        via3_grid(x + inset, y + inset, x + UNIT - inset, y + UNIT - inset, VIA3_PITCH)

    # VSS grid: a met3 line in every column gap and every channel, on over the buses
    bus_x = {net: grid_right + GUARD + index * BUS_PITCH for index, net in enumerate(RIGHT)}
    grid_end = bus_x[RIGHT[-1]] + BUS_PITCH // 2
    for column in range(columns - 1):
        x = column * PITCH_X + UNIT + UNRELATED_M3
        box("met3", x, grid_bottom, x + GUARD, grid_top)
    for channel in range(rows - 1):
        y = channel * PITCH_Y + UNIT + UNRELATED_M3
        box("met3", grid_left, y, grid_end, y + CHANNEL)

    # dummies: met3 across to the nearest channel line, met4 over the top plate
    # shorted by via3 on that met3. The bottom row reaches up, every other row
    # down. No VSS met3 is wider than 3 um, which keeps Magic's rules for large
    # metal3 out of the array.
    dummies = sorted(slot for slot, net in units.items() if net == "VSS")
    for row, column in dummies:
        x, y = corner(row, column)
        if row == 0:
            box("met3", x, y + UNIT, x + UNIT, y + UNIT + UNRELATED_M3)
            box("met4", x + ISLAND_INSET, y + ISLAND_INSET, x + UNIT - ISLAND_INSET, y + UNIT + EAR_VIA + VIA + 65)
            short = y + UNIT + EAR_VIA
        else:
            box("met3", x, y - UNRELATED_M3, x + UNIT, y)
            box("met4", x + ISLAND_INSET, y - EAR_VIA - VIA - 65, x + UNIT - ISLAND_INSET, y + UNIT - ISLAND_INSET)
            short = y - EAR_VIA - VIA
        for i in range(VIA3_COUNT):
            left = x + inset + i * VIA3_PITCH
            box("via3", left, short, left + VIA, short + VIA)

    # RAMP: met4 strap over the bank units of each row, joined by a spine in the
    # column gap at the inner block's right edge
    spine_left = (columns - 2) * PITCH_X + UNIT + SPINE_INSET
    spine_right = (columns - 1) * PITCH_X - SPINE_INSET
    for row in range(1, rows - 1):
        found = [column for (other, column), net in units.items() if other == row and net in NETS]
        if found:
            y = row * PITCH_Y + (UNIT - STRAP) // 2
            box("met4", min(found) * PITCH_X, y, spine_left + VIA, y + STRAP)

    # timing plates: half above and half below the array, each group on one met3 and one met4
    width = (columns - 1) * PITCH_X + UNIT
    groups = [(plates + 1) // 2, plates // 2]
    slabs = []
    for index, count in enumerate(groups):
        if not count:
            continue
        span = count * side + (count - 1) * PLATE_GAP
        left = (width - span) // 2
        if index == 0:
            bottom = (rows - 1) * PITCH_Y + UNIT + PLATE_SPACE
        else:
            bottom = -PLATE_SPACE - side
        for k in range(count):
            x = left + k * (side + PLATE_GAP)
            box("capm", x, bottom, x + side, bottom + side)
            via3_grid(x + inset, bottom + inset, x + side - inset, bottom + side - inset, PLATE_VIA)
        box("met3", left - PLATE_MARGIN, bottom - PLATE_MARGIN, left + span + PLATE_MARGIN,
            bottom + side + PLATE_MARGIN)
        box("met4", min(left, spine_left), bottom, max(left + span, spine_right), bottom + side)
        slabs.append((index, left, left + span, bottom))

    spine_bottom = min(bottom for _, _, _, bottom in slabs)
    spine_top = max(bottom + side for _, _, _, bottom in slabs)
    box("met4", spine_left, spine_bottom, spine_right, spine_top)
    label("met4.label", "RAMP", (spine_left + spine_right) // 2, centre * PITCH_Y + UNIT // 2)

    # plates' met3 down or up to every ring unit under their group
    for index, left, right, bottom in slabs:
        row = rows - 1 if index == 0 else 0
        for column in range(columns):
            x, y = corner(row, column)
            if x >= left and x + UNIT <= right:
                if index == 0:
                    box("met3", x, y + UNIT, x + UNIT, bottom)
                else:
                    box("met3", x, bottom + side, x + UNIT, y)
    label("met3.label", "VSS", grid_left + GUARD // 2, centre * PITCH_Y + UNIT + UNRELATED_M3 + CHANNEL // 2)

    # stubs: tab and via2 beside the capm, met2 out to the unit's track
    segments = {}
    for (row, column), (channel, which) in track.items():
        x, y = corner(row, column)
        net = units[(row, column)]
        centre_x = x + UNIT // 2
        if channel == row:
            edge, side_sign = y + UNIT, 1
        else:
            edge, side_sign = y, -1
        via_y = edge + side_sign * (STUB_VIA + VIA // 2)
        level = track_y(channel, which)
        box("met3", centre_x - TAB // 2, edge - side_sign * PLATE_MARGIN,
            centre_x + TAB // 2, via_y + side_sign * (VIA // 2 + VIA_END))
        via2(centre_x, via_y)
        box("met2", centre_x - WIRE // 2, via_y - side_sign * (VIA // 2 + VIA_END),
            centre_x + WIRE // 2, level + side_sign * WIRE // 2)
        key = (channel, which, net)
        low, high = segments.get(key, (centre_x, centre_x))
        segments[key] = (min(low, centre_x), max(high, centre_x))

    # track ends: left ports, and right buses with the innermost net first
    port_x = grid_left - PORT
    for (channel, which, net), (low, high) in segments.items():
        if net in LEFT:
            segments[(channel, which, net)] = [port_x, high + WIRE // 2]
        else:
            segments[(channel, which, net)] = [low - WIRE // 2, bus_x[net] + WIRE // 2]

    # pads: each bit's met2 drawn to 2^k times one LSB's, shared by both banks,
    # on free track along the far side of its own rows. A bus bit feeds its
    # pads from its bus, whose growth to reach them counts too. A port bit
    # runs its track on, and turns in the last column gap only if its own
    # track has too little room.
    def length(net):
        total = 0
        for (_, _, other), (left, right) in segments.items():
            if other == net:
                total += right - left
        levels = [track_y(channel, which) for channel, which, other in segments if other == net]
        return total + BUS_WEIGHT * (max(levels) - min(levels))

    inner_left = (1 + LSB_COLUMNS) * PITCH_X
    turn_x = (columns - 2) * PITCH_X + UNIT + UNRELATED_M3 + GUARD // 2
    lanes = {}
    for (row, column), (channel, which) in track.items():
        if column > LSB_COLUMNS:
            lanes.setdefault(units[(row, column)], set()).add((row, 0) if which == 1 else (row - 1, 1))

    def free_left(channel, which, x):
        ends = [right for (c, w, _), (_, right) in segments.items() if (c, w) == (channel, which) and right < x]
        return max(ends + [inner_left - PAD_GAP]) + PAD_GAP

    natural = {net: length(net) for net in NETS}
    ports = {net: [track_y(channel, which) for channel, which, other in segments if other == net] for net in LEFT}
    lsb = max(natural[net] / 2**bit for bank in BINARY for bit, net in enumerate(bank) if bit)
    turns = []
    for bit, net in [(bit, net) for bank in BINARY for bit, net in enumerate(bank)]:
        missing = max(0, 10 * round((lsb * 2**bit - natural[net]) / 10))
        spare = WIRE
        if net in LEFT and missing:
            key = max(key for key in segments if key[2] == net)
            right = segments[key][1]
            others = [span[0] for (c, w, other), span in segments.items()
                      if (c, w) == key[:2] and other != net and span[0] > right]
            room = min(others + [grid_right]) - PAD_GAP - right
            if net not in lanes or missing <= room:
                grow = min(missing, max(0, room))
                segments[key][1] += grow
                missing -= grow
            else:
                lane = min(lanes[net], key=lambda lane: abs(lane[0] - centre))
                end = turn_x + WIRE // 2
                levels = track_y(*key[:2]), track_y(*lane)
                missing -= end - right + abs(levels[0] - levels[1])
                segments[key][1] = end
                turns.append((turn_x, *levels))
                grow = max(0, min(missing, end - free_left(*lane, end)))
                segments[(*lane, net)] = [end - grow, end]
                missing -= grow
        elif missing:
            end = bus_x[net] + WIRE // 2
            for lane in sorted(lanes[net], key=lambda lane: abs(lane[0] - centre)):
                levels = [track_y(channel, which) for channel, which, other in segments if other == net]
                level = track_y(*lane)
                reach = 10 * round(BUS_WEIGHT * max(0, min(levels) - level, level - max(levels)) / 10)
                spare = max(spare, reach)
                grow = min(missing - reach, end - free_left(*lane, end))
                if grow > 0:
                    segments[(*lane, net)] = [end - grow, end]
                    missing -= grow + reach

        # A bus bit may stay short by less than the bus that a pad would add.
        if missing > spare:
            raise SystemExit(f"core: no free track for {missing} nm of {net}'s pad")
    for x, low, high in turns:
        box("met2", x - WIRE // 2, min(low, high) - WIRE // 2, x + WIRE // 2, max(low, high) + WIRE // 2)
    spans = {net: [track_y(channel, which) for channel, which, other in segments if other == net]
             for net in NETS}

    # tracks on met2
    for (channel, which, net), (left, right) in segments.items():
        level = track_y(channel, which)
        box("met2", left, level - WIRE // 2, right, level + WIRE // 2)

    # left ports, each bit 2's two tracks joined at its port
    for net in LEFT:
        low, high = min(ports[net]), max(ports[net])
        box("met2", port_x, low - WIRE // 2, port_x + WIRE, high + WIRE // 2)
        label("met2.label", net, port_x + WIRE // 2, low)

    # right buses, with a VSS shield between neighbours
    channels = [channel * PITCH_Y + UNIT + UNRELATED_M3 + CHANNEL // 2 for channel in range(rows - 1)]
    for index, net in enumerate(RIGHT):
        low, high = min(spans[net]), max(spans[net])
        x = bus_x[net]
        box("met2", x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)
        label("met2.label", net, x, (low + high) // 2)
        if index < len(RIGHT) - 1:
            shield = x + BUS_PITCH // 2
            box("met2", shield - WIRE // 2, low - BUS_PITCH // 2, shield + WIRE // 2, high + BUS_PITCH // 2)
            for y in channels:
                if low - BUS_PITCH // 2 + VIA < y < high + BUS_PITCH // 2 - VIA:
                    via2(shield, y)

    # channel shields between the two tracks, up to the first bus that crosses them
    for channel in range(rows - 1):
        level = channel * PITCH_Y + UNIT + UNRELATED_M3 + CHANNEL // 2
        crossing = [bus_x[net] for net in RIGHT if min(spans[net]) < level < max(spans[net])]
        right = min(crossing + [grid_end + BUS_PITCH // 2]) - BUS_PITCH // 2
        box("met2", grid_left, level - WIRE // 2, right + WIRE // 2, level + WIRE // 2)
        for x in range(grid_left + VIA, right - VIA, SHIELD_VIA):
            via2(x, level)

    return layout, units, rows, columns


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the weyro core.")
    parser.add_argument("--gds", default="build/gds/core.gds")
    options = parser.parse_args()

    layout, units, rows, columns = draw(N_PLATES, plate_side(), N_COARSE)
    Path(options.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.gds)

    counts = {net: sum(found == net for found in units.values()) for net in NETS}
    counts["dummies"] = sum(found == "VSS" for found in units.values())
    size = layout.top_cell().bbox().to_dtype(layout.dbu)
    print(f"core: {rows} x {columns} units at {PITCH_X / 1000:.2f} x {PITCH_Y / 1000:.2f} um, "
          f"{N_PLATES} plates of {PLATE:.2f} um, {size.width():.2f} x {size.height():.2f} um, "
          + " ".join(f"{net} {n}" for net, n in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
