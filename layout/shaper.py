from drawing import ROOT, Canvas, Row, draw_row, finger_list, flatten, interleave, read_subckts, row_length, snap, stub

SCHEMATICS = ["spice/shaper.spice", "spice/shaper_path.spice", "spice/ota_fc.spice", "spice/capbank.spice"]
OUTPUT = ROOT / "build/gds/shaper.gds"
TOP = "shaper"

# routing geometry (um)
TRACK_W = 0.34
TRACK_PITCH = 0.64
M1_W = 0.26
M1_PITCH = 0.42
OFFSET = {"met1": 0.4, "met3": 0.5}
PITCH = {"met1": M1_PITCH, "met3": TRACK_PITCH}
WIDTH = {"met1": M1_W, "met3": TRACK_W}
SPINE_W = 0.26
SPINE_PITCH = 0.45
RISER_W = 0.4
RISER_PITCH = 0.8
ROW_WIDTH = 300.0

# capacitor array geometry (um)
UNIT = 15.6
COLUMN_GAP = 1.8
SPLIT_GAP = 3.45
ROW_GAP = 1.5
SMALL = 5.0
PAD_INSET = 0.3


# channel routing

PAIRS = {"bbi": "bbq", "bbib": "bbqb", "ish_i": "ish_q", "isq_i": "isq_q",
         "vi1p": "vq1p", "vi1n": "vq1n", "vi2p": "vq2p", "vi2n": "vq2n"}


def path_of(net):
    if net.startswith("xpath_i.") or net in PAIRS:
        return "i"
    if net.startswith("xpath_q.") or net in PAIRS.values():
        return "q"
    return ""


def twin(net):
    if net.startswith("xpath_q."):
        return "xpath_i." + net[8:]
    if net.startswith("xpath_i."):
        return "xpath_q." + net[8:]
    return {**PAIRS, **{q: i for i, q in PAIRS.items()}}.get(net, net)


class Channel:
    """Horizontal tracks fed by vertical stubs from one side."""

    def __init__(self, edge, direction, stub_layer):
        self.edge = edge
        self.direction = direction
        self.stub_layer = stub_layer
        self.layers = ("met1", "met3") if stub_layer == "met2" else ("met3",)
        self.pins = []
        self.tracks = {}
        self.shield = "VSS"
        self.shields = []
        self.met3_only = set()
        self.lead = "i"

    def span(self, spines):
        nets = {}
        for x, net, _ in self.pins:
            low, high = nets.get(net, (x, x))
            nets[net] = (min(low, x), max(high, x))
        # A net's track runs on to its twin's spine and covers its twin's pins, so that I and Q
        # tracks are equally long.
        for net in nets:
            if net in spines:
                low, high = nets[net]
                ends = [spines[net], spines.get(twin(net), spines[net])]
                nets[net] = (min(low, *ends), max(high, *ends))
        for net, (low, high) in list(nets.items()):
            if twin(net) in nets and path_of(net) == "i":
                other_low, other_high = nets[twin(net)]
                nets[net] = nets[twin(net)] = (min(low, other_low), max(high, other_high))
        if self.shield:
            low = min(low for low, _ in nets.values())
            high = max(high for _, high in nets.values())
            nets[self.shield] = (low, max(high, spines.get(self.shield, high)))
        return nets

    def assign(self, spines):
        """On each layer one path's nets take the first tracks, the shared nets and the shield
        the next, and the other path's nets the last, in mirror order, so that every net and
        its twin have the same neighbours."""
        spans = self.span(spines)
        tracks = {layer: [] for layer in self.layers}
        blocks = {layer: {} for layer in self.layers}

        def fits(layer, index, low, high):
            return all(end + 1.4 < low or start > high + 1.4 for start, end in tracks[layer][index])

        def place(net, layer, first, preferred=None):
            low, high = spans[net]
            rows = tracks[layer]
            candidates = ([preferred] if preferred is not None else []) + list(range(first, len(rows)))
            for index in candidates:
                if first <= index < len(rows) and fits(layer, index, low, high):
                    break
            else:
                index = len(rows)
                rows.append([])
            rows[index].append((low, high))
            self.tracks[net] = (layer, index, low, high)

        def lighter(net):
            if net in self.met3_only:
                return "met3"
            return min(self.layers, key=lambda layer: (len(tracks[layer]) + 1) * PITCH[layer])

        by_path = {"i": [], "": [], "q": []}
        for net in sorted(spans, key=lambda name: spans[name][0]):
            by_path[path_of(net)].append(net)
        follow = "q" if self.lead == "i" else "i"
        for net in by_path[self.lead]:
            place(net, lighter(net), 0)
        for layer in self.layers:
            blocks[layer]["first"] = len(tracks[layer])
        for net in by_path[""]:
            if net != self.shield:
                layer = lighter(net)
                place(net, layer, blocks[layer]["first"])
        for layer in self.layers:
            tracks[layer].append([spans[self.shield]])
            blocks[layer]["second"] = len(tracks[layer])
            self.shields.append((layer, len(tracks[layer]) - 1) + spans[self.shield])
        self.tracks[self.shield] = self.shields[-1]
        for net in sorted(by_path[follow], key=lambda name: self.tracks.get(twin(name), (None, -1))[1], reverse=True):
            mate = self.tracks.get(twin(net))
            layer = mate[0] if mate else lighter(net)
            second = blocks[layer]["second"]
            place(net, layer, second, second + blocks[layer]["first"] - 1 - mate[1] if mate else None)

    def track_y(self, net):
        layer, index, _, _ = self.tracks[net]
        return self.level(layer, index)

    def level(self, layer, index):
        return self.edge - self.direction * (OFFSET[layer] + index * PITCH[layer])

    def depth(self):
        reach = [OFFSET[layer] + index * PITCH[layer] + WIDTH[layer] / 2
                 for layer, index, _, _ in list(self.tracks.values()) + self.shields]
        return max(reach, default=0.0) + 0.3

    def draw(self, canvas):
        for layer, index, low, high in list(self.tracks.values()) + self.shields[:-1]:
            y = self.level(layer, index)
            middle = (low + high) / 2
            half = WIDTH[layer] / 2
            canvas.rect(layer, min(low - 0.3, middle - 0.5), y - half, max(high + 0.3, middle + 0.5), y + half)
        for x, net, start in self.pins:
            stub(canvas, x, start, self.track_y(net), self.stub_layer, self.tracks[net][0])


# capacitor array

def cap_units(devices, path):
    """Units of one path's capacitor banks, keyed by bank and side."""
    groups = {}
    for bank in ("xcap1", "xcap2"):
        for side in ("a", "b"):
            prefix = f"{path}.{bank}.xc{side}"
            switched = [devices[f"{prefix}{index}"] for index in range(1, 10)]
            fixed = devices[f"{prefix}0"]
            groups[(bank, side)] = {"switched": switched, "fixed": fixed}
    groups[("xcap1", "a")]["load"] = devices[f"{path}.xldap"]
    groups[("xcap1", "b")]["load"] = devices[f"{path}.xldan"]
    return groups


def draw_segment(canvas, units, cl, rows, exit_up, channel):
    """Draw a column segment; units run from the exit edge inwards, rows give (y, height) per unit."""
    cr = cl + UNIT
    top_net = units[0]["nets"][0]
    plates = []
    for unit, (y, height) in zip(units, rows):
        size = unit["w"]
        if size > UNIT - 1.0:
            # Pitch-size units keep the lower-left corner of the cell, so Magic lists the devices in the
            # same order as with full-pitch units and the fixed-seed mismatch draws stay on the same devices.
            x1 = cr - UNIT
            y1 = y
        else:
            x1 = cr - size
            y1 = y + (height - unit["l"]) / 2
        x2 = x1 + size
        y2 = y1 + unit["l"]
        canvas.rect("capm", x1, y1, x2, y2)
        canvas.rect("met4", x1 + PAD_INSET, y1 + PAD_INSET, x2 - PAD_INSET, y2 - PAD_INSET)
        steps = max(2, int(size / 3))
        for i in range(steps):
            for j in range(steps):
                vx = x1 + 1.0 + i * (size - 2.0) / (steps - 1)
                vy = y1 + 1.0 + j * (unit["l"] - 2.0) / (steps - 1)
                canvas.square("via3", vx, vy, 0.2)
        net = unit["nets"][1]
        if plates and plates[-1]["net"] == net:
            plates[-1]["boxes"].append((x1, y1, x2, y2))
        else:
            plates.append({"net": net, "boxes": [(x1, y1, x2, y2)]})
        if unit["nets"][0] != top_net:
            raise ValueError(f"{unit['name']} top plate differs from its column")

    # top plate strip
    pad_boxes = [(x1 + PAD_INSET, y1 + PAD_INSET, x2 - PAD_INSET, y2 - PAD_INSET)
                 for plate in plates for x1, y1, x2, y2 in plate["boxes"]]
    for (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) in zip(pad_boxes, pad_boxes[1:]):
        low, high = (ay2, by1) if by1 > ay2 else (by2, ay1)
        canvas.rect("met4", max(ax1, bx1), low, min(ax2, bx2), high)
    first = pad_boxes[0]
    strip_x = first[0] + 1.5
    if exit_up:
        canvas.rect("met4", strip_x - 0.5, first[3] - 0.5, strip_x + 0.5, channel.edge)
    else:
        canvas.rect("met4", strip_x - 0.5, channel.edge, strip_x + 0.5, first[1] + 0.5)
    channel.pins.append((strip_x, top_net, first[3] if exit_up else first[1]))

    # bottom plates
    lane = cr + 0.3
    for number, plate in enumerate(plates):
        boxes = plate["boxes"]
        for x1, y1, x2, y2 in boxes:
            canvas.rect("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        for (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) in zip(boxes, boxes[1:]):
            low, high = (ay2, by1) if by1 > ay2 else (by2, ay1)
            canvas.rect("met3", max(ax1, bx1) - 0.14, low, min(ax2, bx2) + 0.14, high)
        if number == 0:
            x1, y1, x2, y2 = boxes[0]
            plate_x = cr - 1.5
            if exit_up:
                canvas.rect("met3", plate_x - 0.5, y2, plate_x + 0.5, y2 + 0.9)
                canvas.square("via3", plate_x, y2 + 0.6, 0.2)
                canvas.rect("met4", plate_x - 0.2, y2 + 0.4, plate_x + 0.2, channel.edge)
                channel.pins.append((plate_x, plate["net"], y2 + 0.4))
            else:
                canvas.rect("met3", plate_x - 0.5, y1 - 0.9, plate_x + 0.5, y1)
                canvas.square("via3", plate_x, y1 - 0.6, 0.2)
                canvas.rect("met4", plate_x - 0.2, channel.edge, plate_x + 0.2, y1 - 0.4)
                channel.pins.append((plate_x, plate["net"], y1 - 0.4))
            continue
        # A plate on the column's own top net is a shorted unit (a dummy), strapped to the
        # strip. Any other plate reaches the exit by a met4 wire in the gap beside the column.
        x1, y1, x2, y2 = boxes[0]
        tab_y = (y1 + y2) / 2
        canvas.rect("met3", x2, tab_y - 0.35, lane + 0.16, tab_y + 0.35)
        canvas.square("via3", lane, tab_y, 0.2)
        if plate["net"] == top_net:
            canvas.rect("met4", x2 - PAD_INSET - 0.5, tab_y - 0.3, lane + 0.2, tab_y + 0.3)
            continue
        if exit_up:
            canvas.rect("met4", lane - 0.2, tab_y - 0.2, lane + 0.2, channel.edge)
            channel.pins.append((lane, plate["net"], tab_y))
        else:
            canvas.rect("met4", lane - 0.2, channel.edge, lane + 0.2, tab_y + 0.2)
            channel.pins.append((lane, plate["net"], tab_y))


def plan_array(devices, top_channel, bottom_channel):
    """Column segments of the capacitor array, with the cell rows they use."""
    units = {key: cap_units(devices, f"xpath_{key}") for key in ("i", "q")}
    big = UNIT + ROW_GAP
    cells = {}
    y = 1.6
    for name in ("r4", "r3", "r2"):
        cells[name] = (y, UNIT)
        y += big
    cells["short"] = (y, SMALL)
    y += SMALL + ROW_GAP
    for name in ("r1", "r0"):
        cells[name] = (y, UNIT)
        y += big
    array_top = y - ROW_GAP
    top_channel.edge = array_top + 1.6

    columns = [None]
    for bank in ("xcap1", "xcap2"):
        for side in ("a", "b"):
            for top_path, bottom_path in zip("iqqi", "qiiq"):
                columns.append((bank, side, top_path, bottom_path))
    columns.append(None)

    # An I column and a Q column are parted by a wider gap that holds a met3 wall.
    lefts = [0.0]
    gaps = []
    for left, right in zip(columns, columns[1:]):
        split = bool(left and right and left[2] != right[2])
        gaps.append((lefts[-1] + UNIT, split))
        lefts.append(lefts[-1] + UNIT + (SPLIT_GAP if split else COLUMN_GAP))

    segments = []
    seen = {}
    for number, column in enumerate(columns):
        cl = lefts[number]
        if column is None:
            size = units["i"][("xcap1", "a")]["switched"][0]["w"]
            dummy = {"name": "dummy", "w": size, "l": size, "nets": ["VSS", "VSS"]}
            small = dict(dummy, w=SMALL, l=SMALL)
            stack = [dummy, dummy, dummy, small, dummy, dummy]
            rows = [cells[name] for name in ("r4", "r3", "r2", "short", "r1", "r0")]
            segments.append((stack, cl, rows, False, bottom_channel))
            continue
        bank, side, top_path, bottom_path = column

        group = units[top_path][(bank, side)]
        first = seen.setdefault((bank, side, top_path, "top"), number) == number
        stack = group["switched"][0:2] if first else group["switched"][2:4]
        segments.append((stack, cl, [cells["r0"], cells["r1"]], True, top_channel))

        group = units[bottom_path][(bank, side)]
        first = seen.setdefault((bank, side, bottom_path, "bottom"), number) == number
        if first:
            stack = group["switched"][4:6] + [group["fixed"]]
            tail = group.get("load")
        else:
            stack = group["switched"][6:9]
            tail = None
        if tail is None:
            net = stack[0]["nets"][0]
            tail = {"name": "dummy", "w": SMALL, "l": SMALL, "nets": [net, net]}
        rows = [cells[name] for name in ("r4", "r3", "r2", "short")]
        segments.append((stack + [tail], cl, rows, False, bottom_channel))
    return segments, gaps, lefts[-1] + UNIT + COLUMN_GAP


def draw_shields(canvas, gaps, top_channel, bottom_channel):
    """A VSS wall of met4 in every gap of the array, tied to the shield track of both channels,
    and one of met3 as well between I and Q columns. The met3 wall keeps 1.2 um from the
    bottom plate tabs and 1.34 um from the next capm."""
    for cr, split in gaps:
        if split:
            low = bottom_channel.edge + 1.6
            high = top_channel.edge - 1.6
            canvas.rect("met3", cr + 1.66, low, cr + 2.06, high)
            steps = int((high - low - 1.0) / 5.0)
            for index in range(steps + 1):
                canvas.square("via3", cr + 1.86, low + 0.5 + index * (high - low - 1.0) / steps, 0.2)
            x1, x2 = cr + 1.51, cr + 2.21
        else:
            x1, x2 = cr + 0.8, cr + 1.5
        canvas.rect("met4", x1, bottom_channel.edge, x2, top_channel.edge)
        middle = (x1 + x2) / 2
        top_channel.pins.append((middle, "VSS", top_channel.edge))
        bottom_channel.pins.append((middle, "VSS", bottom_channel.edge))


def pack(groups, width):
    """First fit, longest first; groups marked loose fill the gaps and may break across rows."""
    rows = []
    for fingers in sorted((group for group, loose in groups if not loose), key=row_length, reverse=True):
        for row in rows:
            if row_length(row + fingers) <= width:
                row.extend(fingers)
                break
        else:
            rows.append(list(fingers))
    # A loose group breaks only between pairs of fingers, which interleave() makes I and Q
    # twins, so that no I net gets a channel track that its Q twin lacks.
    for fingers in (group for group, loose in groups if loose):
        rest = list(fingers)
        for row in rows:
            count = 0
            while count < len(rest) and row_length(row + rest[:count + 2]) <= width:
                count += 2
            row.extend(rest[:count])
            rest = rest[count:]
            if not rest:
                break
        while rest:
            count = 2
            while count < len(rest) and row_length(rest[:count + 2]) <= width:
                count += 2
            rows.append(rest[:count])
            rest = rest[count:]
    return rows


def plan_rows(devices, width):
    def names(path, group, *suffixes):
        return [f"{path}.{group}.{suffix}" if group else f"{path}.{suffix}" for suffix in suffixes]

    def mix(*groups):
        return interleave(*[finger_list(devices, group) for group in groups])

    otas = ("xota1", "xota2")
    paths = ("xpath_i", "xpath_q")
    nmos = []
    pmos = []

    # tail and sink mirrors
    for ota in otas:
        nmos.append((mix(names("xpath_i", ota, "xmt1"), names("xpath_q", ota, "xmt1"))
                     + mix(names("xpath_q", ota, "xmt2"), names("xpath_i", ota, "xmt2")), False))
        nmos.append((mix(names("xpath_i", ota, "xmfp", "xmfn", "xmta", "xmtb"),
                         names("xpath_q", ota, "xmfp", "xmfn", "xmta", "xmtb")), False))

    # path bias and steer sources
    nmos.append((mix(names("xpath_i", None, "xdsh"), names("xpath_q", None, "xdsh"))
                 + mix(names("xpath_i", None, "xnpb"), names("xpath_q", None, "xnpb")), False))
    nmos.append((mix(names("xpath_q", None, "xdsq"), names("xpath_i", None, "xdsq"))
                 + mix(names("xpath_i", None, "xtsq", "xnpc"), names("xpath_q", None, "xtsq", "xnpc")), False))

    # input pairs, sense pairs and steer switches
    for ota in otas:
        nmos.append((mix(*[names(path, ota, "xm1p", "xm1n", "xm2p", "xm2n") for path in paths]), False))
    nmos.append((mix(*[names(path, ota, "xma1", "xma2", "xmb1", "xmb2") for ota in otas for path in paths]), False))
    nmos.append((mix(names("xpath_i", None, "xrsq", "xhsq", "xhsp", "xhsn", "xhip", "xhin", "xssn", "xssp"),
                     names("xpath_q", None, "xrsq", "xhsq", "xhsp", "xhsn", "xhip", "xhin", "xssn", "xssp")), False))
    nmos.append((mix(names("xpath_i", None, "xisp", "xisn"), names("xpath_q", None, "xisp", "xisn")), False))

    # common-mode sinks and cascodes
    nmos.append((mix(*[names(path, ota, "xmbp", "xmbn", "xmnc", "xmkp", "xmkn") for ota in otas for path in paths]), False))

    # gate capacitors and weak diodes
    nmos.append((mix(*[names(path, ota, "xcgp", "xcgn") for ota in otas for path in paths]), True))
    nmos.append((mix(names("xpath_i", None, "xnnc", "xcnc"), names("xpath_q", None, "xnnc", "xcnc")), True))

    # folding sources, cascodes and the common-mode mirror
    for ota in otas:
        pmos.append((mix(names("xpath_i", ota, "xmsp"), names("xpath_q", ota, "xmsp"))
                     + mix(names("xpath_q", ota, "xmsn"), names("xpath_i", ota, "xmsn")), False))
        pmos.append((mix(names("xpath_i", ota, "xmcp", "xmcn", "xmpd", "xmpr", "xmpm"),
                         names("xpath_q", ota, "xmcp", "xmcn", "xmpd", "xmpr", "xmpm")), False))

    # pmos bias and range switches
    pmos.append((mix(names("xpath_i", None, "xppb", "xpnc", "xppc"), names("xpath_q", None, "xppb", "xpnc", "xppc")), False))
    pmos.append((mix(*[names(path, bank, "xsa", "xsb") for bank in ("xcap1", "xcap2") for path in paths]), False))

    rows = [Row("n", fingers) for fingers in pack(nmos, width)] + [Row("p", fingers) for fingers in pack(pmos, width)]
    placed = {finger["device"]["name"] for row in rows for finger in row.groups}
    missing = [name for name, device in devices.items() if "cap_mim" not in device["model"] and name not in placed]
    if missing:
        raise ValueError(f"devices not placed: {missing}")
    return rows


def place_spines(channels, ports, field_x, cap_channels):
    """Give every net that spans channels, and every port, a spine. Nets of the capacitor
    channels get a met2 spine in the field right of the array, where no stub runs (I spines
    first, then shared ones, then Q spines in mirror order). The others get a met4 riser over
    the rows, near the middle of their pins, and use met3 tracks only."""
    presence = {}
    for number, channel in enumerate(channels):
        for x, net, _ in channel.pins:
            presence.setdefault(net, {}).setdefault(number, []).append(x)
        if channel.shield:
            presence.setdefault(channel.shield, {}).setdefault(number, [])
    field = [net for net in presence if any(number in cap_channels for number in presence[net])]
    i_nets = sorted(net for net in field if path_of(net) == "i")
    shared = sorted(net for net in field if path_of(net) == "")
    q_nets = [net for mate in reversed(i_nets) for net in field if path_of(net) == "q" and twin(net) == mate]
    q_nets += sorted(net for net in field if path_of(net) == "q" and net not in q_nets)
    spines = {net: field_x + number * SPINE_PITCH for number, net in enumerate(i_nets + shared + q_nets)}

    risers = set()
    taken = []
    for net in sorted(presence, key=lambda name: (name not in ports, name)):
        where = presence[net]
        if net in spines or len(where) < 2 and net not in ports:
            continue
        low, high = min(where), max(where)
        xs = sorted(x for positions in where.values() for x in positions)
        centre = snap(xs[len(xs) // 2])
        step = 0
        while True:
            x = centre + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1)
            clash = any(abs(x - other) < RISER_PITCH - 1e-6 and not (high < lo or low > hi) for other, lo, hi in taken)
            if not clash and 1.0 < x < field_x - 1.0:
                break
            step += 1
        taken.append((x, low, high))
        spines[net] = x
        risers.add(net)
    for channel in channels:
        channel.met3_only = risers
    return spines, presence, risers


def main():
    subckts = read_subckts(SCHEMATICS)
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", {})
    canvas = Canvas(TOP)

    top_channel = Channel(0.0, -1, "met4")
    bottom_channel = Channel(0.0, 1, "met4")
    segments, gaps, array_right = plan_array(devices, top_channel, bottom_channel)
    for stack, cl, rows, exit_up, channel in segments:
        draw_segment(canvas, stack, cl, rows, exit_up, channel)
    draw_shields(canvas, gaps, top_channel, bottom_channel)

    # Each row is drawn once on a scratch canvas to learn its pins, because the channel
    # depths, and so the row positions, depend on the spines of every channel.
    rows = plan_rows(devices, ROW_WIDTH)
    trials = []
    for row in rows:
        pins, right, top = draw_row(Canvas(), row, 0.0, 0.0, "VSS" if row.kind == "n" else "VDDA")
        channel = Channel(0.0, 1, "met2")
        channel.pins = pins
        trials.append((row, channel, top))
    channels = [top_channel, bottom_channel] + [channel for _, channel, _ in trials]

    spines, presence, risers = place_spines(channels, set(ports), array_right + 1.0, {0, 1})
    # The path nearer the pins alternates from channel to channel, so that the I and Q nets
    # share the near and far places, which see different neighbours.
    for number, channel in enumerate(channels):
        channel.lead = "iq"[number % 2]
        channel.assign(spines)

    # stack the rows under the array
    cursor = bottom_channel.edge - bottom_channel.depth() - 0.6
    for row, channel, top in trials:
        yd = cursor - top
        pins, right, _ = draw_row(canvas, row, 0.0, yd, "VSS" if row.kind == "n" else "VDDA")
        channel.edge = yd - 0.9
        channel.pins = pins
        cursor = channel.edge - channel.depth() - 0.6

    for channel in channels:
        channel.draw(canvas)

    # spines, risers and port labels
    for net, x in spines.items():
        ys = []
        for number in presence[net]:
            channel = channels[number]
            ends = channel.shields if net == channel.shield else [channel.tracks[net]]
            ys += [(channel.level(layer, index), layer) for layer, index, _, _ in ends]
        low = min(y for y, _ in ys)
        high = max(y for y, _ in ys)
        metal, width = ("met4", RISER_W) if net in risers else ("met2", SPINE_W)
        canvas.rect(metal, x - width / 2, min(low - 0.2, high - 0.6), x + width / 2, high + 0.2)
        for y, layer in ys:
            if metal == "met4":
                canvas.rect("met3", x - 0.3, y - TRACK_W / 2, x + 0.3, y + TRACK_W / 2)
                canvas.square("via3", x, y, 0.2)
            elif layer == "met1":
                canvas.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                canvas.square("via1", x, y, 0.15)
            else:
                canvas.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
                canvas.square("via2", x, y, 0.2)
        if net in ports:
            canvas.rect(f"{metal}_pin", x - width / 2, high - 0.2, x + width / 2, high + 0.2)
            canvas.text(f"{metal}_label", x, high, net)

    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
