from drawing import ROOT, SD, Canvas, Row, draw_row, finger_list, flatten, interleave, read_subckts, stub

SCHEMATICS = ["spice/rf_core.spice", "spice/coupler.spice", "spice/gm.spice", "spice/mux.spice",
              "spice/mixer.spice", "spice/summer.spice"]
OUTPUT = ROOT / "build/gds/rf_core.gds"
TOP = "rf_core"

# Carrier line of every mixer switch gate, in order along the row. The gates are wired from this
# table, not from the schematic, so that LVS checks it. Each line drives one switch of each
# drain, and every line and every drain has its centroid at the middle of the row.
MIXER = [
    ("xmixer.xip_outp", "LO0"),
    ("xmixer.xin_dump_lo90", "LO90"),
    ("xmixer.xqn_dump_lo180", "LO180"),
    ("xmixer.xqp_outn", "LO270"),
    ("xmixer.xqn_outp", "LO270"),
    ("xmixer.xqp_dump_lo180", "LO180"),
    ("xmixer.xip_dump_lo90", "LO90"),
    ("xmixer.xin_outn", "LO0"),
    ("xmixer.xqp_dump_lo0", "LO0"),
    ("xmixer.xqn_outn", "LO90"),
    ("xmixer.xin_outp", "LO180"),
    ("xmixer.xip_dump_lo270", "LO270"),
    ("xmixer.xin_dump_lo270", "LO270"),
    ("xmixer.xip_outn", "LO180"),
    ("xmixer.xqp_outp", "LO90"),
    ("xmixer.xqn_dump_lo0", "LO0"),
]
CARRIERS = ["LO0", "LO90", "LO180", "LO270"]

# Coupling capacitors, two rows of units with a narrow dummy at each end. Every unit of one path
# has as many neighbours on the other path's plus side as on its minus side, across the row and
# between the rows, and each net has exactly one unit next to a dummy.
I_PLUS, I_MINUS, Q_PLUS, Q_MINUS = "xcoupler_i.xcp", "xcoupler_i.xcn", "xcoupler_q.xcp", "xcoupler_q.xcn"
ARRAY = [
    [I_PLUS, Q_PLUS, I_MINUS, Q_MINUS, I_MINUS, Q_MINUS, I_PLUS, Q_PLUS],
    [Q_MINUS, I_PLUS, Q_PLUS, Q_PLUS, I_MINUS, Q_MINUS, I_PLUS, I_MINUS],
]

# Tracks by the array, nearest first. The gate nets load the shaper's V2 through the coupler almost
# fully, and a capacitor between p and n counts twice, so each gate track lies between its own
# input track, which only adds to the coupler, and a ground shield, and no p track lies beside an
# n track. The lower bus swaps the I path's p and n, so that the couplings across the shield between
# the paths cancel.
CAP_TRACKS = ["VSS", "vi2p", "gip", "VSS#1", "gin", "vi2n", "VSS#2", "vq2n", "gqn", "VSS#3", "gqp", "vq2p",
              "VSS#4"]
CAP_TRACKS_LOWER = ["VSS", "vi2n", "gin", "VSS#1", "gip", "vi2p", "VSS#2", "vq2n", "gqn", "VSS#3", "gqp",
                    "vq2p", "VSS#4"]

# Risers in the field, left to right, each gate beside its own input, the ground riser between the
# paths and the Q side mirrored (None is an empty slot)
FIELD_RISERS = ["vi2p", "gip", None, "gin", "vi2n", None, "VSS", None, "vq2n", "gqn", None, "gqp", "vq2p", None]

# Tracks under the Gm pairs: gates nearest the row, each between ground shields, then sources and
# the drains last, each pair between ground shields (a name after # is another track of the same
# net). The stubs of a group all run to its last track, so that every net of the group crosses the
# same tracks.
PAIR_TRACKS = ["VSS", "gip", "VSS#7", "gin", "VSS#1", "gqp", "VSS#8", "gqn", "VSS#2", "xgm_i.sp", "xgm_i.sn", "VSS#3",
               "xgm_q.sp", "xgm_q.sn", "VSS#4", "mip", "min", "VSS#5", "mqn", "mqp", "VSS#6"]
GATES = ["gip", "gin", "gqp", "gqn"]
SOURCES = ["xgm_i.sp", "xgm_i.sn", "xgm_q.sp", "xgm_q.sn"]
DRAINS = ["mip", "min", "mqn", "mqp"]

# Tracks over the last tier, nearest first: each path's mixer inputs and Gm drains between
# ground tracks. Their stubs run on to the last track of their kind, so that every mixer input
# crosses the same tracks, and so does every drain.
UPPER_TRACKS = ["dip", "din", "VSS", "dqn", "dqp", "VSS#1", "mip", "min", "VSS#2", "mqn", "mqp", "VSS#3",
                "gip", "VSS#6", "gin", "VSS#4", "gqn", "VSS#7", "gqp", "VSS#5"]

# tracks under the resistors, nearest first
NEAR_TRACKS = ["VSS", "xgm_i.sp", "xgm_i.sn", "xgm_i.tail", "xgm_q.tail", "xgm_q.sn", "xgm_q.sp", "VSS#1"]

# geometry (um)
TRACK_W = 0.34
TRACK_PITCH = 0.64
M1_W = 0.26
M1_PITCH = 0.42
RISER_W = 0.4
RISER_PITCH = 0.8
GROUP_GAP = 1.5
# l = 0.15 devices get wider contacts, so that a drain stub clears the next gate pad by 0.14
WIDE_SD = 0.75
UNIT_GAP = 1.8
DUMMY = 5.0
PAD_INSET = 0.3
# the nwell ring sits 1.5 inside the deep nwell edge (1.03 needed) and 0.4 outside it
RING_IN = 1.5
RING_OUT = 0.4
RING_MARGIN = 0.8
# deep nwell to any other nwell
DNW_SPACE = 4.6
RES_W = 5.73
RES_HEAD = 2.08


class Bus:
    """Horizontal tracks, one a net, fed by vertical stubs from one side. With side 1 the tracks
    lie below the edge and the pins above; with side -1 the other way round. A bus in the field
    has its risers right of the capacitor array."""

    def __init__(self, side, metal="met3", field=False):
        self.side = side
        self.metal = metal
        self.field = field
        self.width, self.pitch = (TRACK_W, TRACK_PITCH) if metal == "met3" else (M1_W, M1_PITCH)
        self.pins = []
        self.edge = 0.0
        self.reach = {}
        self.order = []
        self.through = []
        self.full = False

    def nets(self):
        order = {}
        for x, net, _, _ in self.pins:
            order.setdefault(net, []).append(x)
        for net in self.reach:
            order.setdefault(net, []).append(self.reach[net])
        ranked = sorted(order, key=lambda net: sum(order[net]) / len(order[net]))
        listed = [net for net in self.order if net.split("#")[0] in order]
        return listed + [net for net in ranked if net not in self.order]

    def depth(self):
        return 0.5 + (len(self.nets()) - 1) * self.pitch + self.width / 2 + 0.4

    def track_y(self, net):
        return self.edge - self.side * (0.5 + self.nets().index(net) * self.pitch)

    def track_ys(self, net):
        return [self.track_y(name) for name in self.nets() if name.split("#")[0] == net]

    def draw(self, canvas, risers):
        for net in self.nets():
            y = self.track_y(net)
            base = net.split("#")[0]
            xs = [x for x, name, _, _ in self.pins if name == base or base != net]
            xs += [value for value in (risers.get(base), self.reach.get(base)) if value is not None]
            if self.full:
                # every track of the bus as long as the longest, for equal capacitance to ground
                xs += [x for x, _, _, _ in self.pins]
                xs += [risers[name.split("#")[0]] for name in self.nets() if name.split("#")[0] in risers]
            low, high = min(xs), max(xs)
            middle = (low + high) / 2
            canvas.rect(self.metal, min(low - 0.3, middle - 0.5), y - self.width / 2,
                        max(high + 0.3, middle + 0.5), y + self.width / 2)
        for x, net, start, layer in self.pins:
            y = self.track_y(net)
            stub(canvas, x, start, y, layer, self.metal)
            for group in self.through:
                if net in group:
                    far = max((self.track_y(name) for name in group), key=lambda level: abs(level - self.edge))
                    canvas.rect("met2", x - 0.13, y, x + 0.13, far)
                    canvas.rect("met2", x - 0.14, far - 0.185, x + 0.14, far + 0.185)


def split(pins, yd):
    """Gate pins and the rest of a drawn row."""
    gates = [(x, net, y, "met2") for x, net, y in pins if abs(y - (yd - 0.19)) < 1e-6]
    others = [(x, net, y, "met2") for x, net, y in pins if abs(y - (yd - 0.19)) >= 1e-6]
    return gates, others


def blocks(size, *groups):
    """Fingers of each group cut into blocks of size and interleaved A B B A."""
    cut = [[group[index:index + size] for index in range(0, len(group), size)] for group in groups]
    return [finger for block in interleave(*cut) for finger in block]


def widened(devices, name, fingers):
    """A wide single device drawn as parallel fingers, which LVS merges back."""
    device = dict(devices[name], m=fingers)
    device["w"] = device["w"] / fingers
    return {**devices, name: device}


# capacitor array

def draw_unit(canvas, x1, y1, width, height, nets, exit_up):
    x2, y2 = x1 + width, y1 + height
    canvas.rect("capm", x1, y1, x2, y2)
    canvas.rect("met4", x1 + PAD_INSET, y1 + PAD_INSET, x2 - PAD_INSET, y2 - PAD_INSET)
    canvas.rect("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    columns = max(2, int(width / 3))
    rows = max(2, int(height / 3))
    for i in range(columns):
        for j in range(rows):
            canvas.square("via3", x1 + 1.0 + i * (width - 2.0) / (columns - 1),
                          y1 + 1.0 + j * (height - 2.0) / (rows - 1), 0.2)

    # top plate by the pad, bottom plate by a met3 tab and via3
    top, bottom = nets
    plate_x = x2 - 1.5
    if exit_up:
        canvas.rect("met3", plate_x - 0.5, y2, plate_x + 0.5, y2 + 1.0)
        canvas.square("via3", plate_x, y2 + 0.7, 0.2)
        return [(x1 + 1.5, top, y2 - 0.5, "met4"), (plate_x, bottom, y2 + 0.5, "met4")]
    canvas.rect("met3", plate_x - 0.5, y1 - 1.0, plate_x + 0.5, y1)
    canvas.square("via3", plate_x, y1 - 0.7, 0.2)
    return [(x1 + 1.5, top, y1 + 0.5, "met4"), (plate_x, bottom, y1 - 0.5, "met4")]


def draw_array(canvas, devices, x0, top):
    """Two rows of units below top; returns the pins of the upper and the lower row and the right edge."""
    count = {}
    for row in ARRAY:
        for name in row:
            count[name] = count.get(name, 0) + 1
    for name, units in count.items():
        device = devices[name]
        if units != device["m"]:
            raise ValueError(f"{name}: {units} units drawn for m={device['m']}")
    size = devices[ARRAY[0][0]]["w"]
    pins = []
    for number, row in enumerate(ARRAY):
        y1 = top - size - number * (size + UNIT_GAP)
        exit_up = number == 0
        x = x0
        found = draw_unit(canvas, x, y1, DUMMY, size, ("VSS", "VSS"), exit_up)
        x += DUMMY + UNIT_GAP
        for name in row:
            found += draw_unit(canvas, x, y1, size, size, devices[name]["nets"], exit_up)
            x += size + UNIT_GAP
        found += draw_unit(canvas, x, y1, DUMMY, size, ("VSS", "VSS"), exit_up)
        pins.append(found)
    return pins[0], pins[1], x + DUMMY


# degeneration resistors

def draw_resistor(canvas, xc, bottom, nets):
    """One high-resistance poly resistor, body upright between two contact heads; both heads
    have a pin whose stub runs down."""
    half = RES_W / 2
    body = 2 * RES_HEAD + 4.0
    canvas.rect("poly", xc - half, bottom, xc + half, bottom + body)
    canvas.rect("poly_res", xc - half, bottom + RES_HEAD, xc + half, bottom + body - RES_HEAD)
    canvas.rect("rpm", xc - half - 0.2, bottom - 0.2, xc + half + 0.2, bottom + body + 0.2)
    canvas.rect("psdm", xc - half - 0.11, bottom - 0.11, xc + half + 0.11, bottom + body + 0.11)
    canvas.rect("npc", xc - half - 0.095, bottom - 0.095, xc + half + 0.095, bottom + body + 0.095)
    pins = []
    for head, (net, pin_x) in enumerate(zip(nets, (xc + 1.5, xc - 1.5))):
        inner = bottom + RES_HEAD if head == 0 else bottom + body - RES_HEAD
        outward = -1 if head == 0 else 1
        for slot in range(8):
            slot_x = xc - 2.485 + slot * 0.71
            canvas.rect("licon", slot_x - 0.095, inner, slot_x + 0.095, inner + outward * 2.0)
        canvas.rect("li", xc - half, inner - outward * 0.08, xc + half, inner + outward * 2.08)
        for column in range(16):
            for row in range(6):
                canvas.square("mcon", xc - 2.7 + column * 0.36, inner + outward * (0.095 + row * 0.36), 0.17)
        canvas.rect("met1", xc - 2.845, inner - outward * 0.025, xc + 2.845, inner + outward * 2.02)
        pad_y = inner + outward * 1.0
        canvas.square("via1", pin_x, pad_y, 0.15)
        canvas.rect("met2", pin_x - 0.13, pad_y - 0.16, pin_x + 0.13, pad_y + 0.16)
        pins.append((pin_x, net, pad_y + 0.16, "met2"))
    return pins, xc + half + 0.2, bottom + body + 0.2


# deep nwell of the mixer

def draw_ring(canvas, inner):
    """Deep nwell around inner (x1, y1, x2, y2) and its nwell ring, tapped to VDDA on the top side."""
    x1, y1, x2, y2 = inner
    deep = (x1 - RING_IN, y1 - RING_IN, x2 + RING_IN, y2 + RING_IN)
    outer = (deep[0] - RING_OUT, deep[1] - RING_OUT, deep[2] + RING_OUT, deep[3] + RING_OUT)
    canvas.rect("dnwell", *deep)
    canvas.rect("nwell", outer[0], outer[1], outer[2], y1)
    canvas.rect("nwell", outer[0], y2, outer[2], outer[3])
    canvas.rect("nwell", outer[0], y1, x1, y2)
    canvas.rect("nwell", x2, y1, outer[2], y2)

    tap_y = (y2 + outer[3]) / 2
    canvas.rect("tap", x1, tap_y - 0.25, x2, tap_y + 0.25)
    canvas.rect("nsdm", x1 - 0.125, tap_y - 0.375, x2 + 0.125, tap_y + 0.375)
    count = int((x2 - x1 - 0.4) / 0.6)
    for index in range(count + 1):
        canvas.square("licon", x1 + 0.2 + index * 0.6, tap_y, 0.17)
        canvas.square("mcon", x1 + 0.2 + index * 0.6, tap_y, 0.17)
    canvas.rect("li", x1 + 0.035, tap_y - 0.17, x1 + 0.365 + count * 0.6, tap_y + 0.17)
    canvas.rect("met1", x1, tap_y - 0.23, x2, tap_y + 0.23)
    canvas.square("via1", x1 + 0.4, tap_y, 0.15)
    canvas.rect("met2", x1 + 0.27, tap_y - 0.16, x1 + 0.53, tap_y + 0.16)
    return deep, outer, (x1 + 0.4, "VDDA", tap_y + 0.16, "met2")


class Core:
    def __init__(self, devices):
        self.devices = devices

    def fingers(self, names, bulk=None, devices=None):
        return finger_list(devices or self.devices, names, bulk)

    def gm_pairs(self):
        groups = [self.fingers([f"{gm}.{device}"]) for gm in ("xgm_i", "xgm_q") for device in ("xm1", "xm2")]
        return [("n", blocks(10, groups[0], groups[1], groups[2], groups[3]), "VSS", None)]

    def gm_tails(self):
        cascodes = blocks(8, self.fingers(["xgm_i.xmc"]), self.fingers(["xgm_q.xmc"]))
        sources = blocks(8, self.fingers(["xgm_i.xmt"]), self.fingers(["xgm_q.xmt"]))
        return [("n", cascodes + sources, "VSS", None)]

    def mux_nmos(self):
        names = ("xnsp", "xnsn", "xncp", "xncn")
        fingers = interleave(self.fingers([f"xmux_i.{name}" for name in names]),
                             self.fingers([f"xmux_q.{name}" for name in names]))
        return [("n", fingers, "VSS", WIDE_SD)]

    def coupler_and_summer(self):
        def well(path, side):
            net = f"{path}.m{side}"
            return ("p", self.fingers([f"{path}.xr{side}a", f"{path}.xr{side}b"], net), net, None)

        clamps = interleave(self.fingers(["xcoupler_i.xsp", "xcoupler_i.xsn", "xcoupler_i.xdp", "xcoupler_i.xdn"], "VBGM"),
                            self.fingers(["xcoupler_q.xsp", "xcoupler_q.xsn", "xcoupler_q.xdp", "xcoupler_q.xdn"], "VBGM"))
        summer = self.fingers([f"xsummer.{name}" for name in ("xhp", "xpd1", "xpp", "xpn", "xpd2", "xhn", "xhd")])
        return [well("xcoupler_i", "p"), well("xcoupler_i", "n"), ("p", clamps, "VBGM", None),
                well("xcoupler_q", "n"), well("xcoupler_q", "p"), ("p", summer, "VDDA", WIDE_SD)]

    def mux_pmos(self):
        wells = []
        for path, side, inp in (("i", "p", "mip"), ("q", "p", "mqp"), ("q", "n", "mqn"), ("i", "n", "min")):
            devices = self.devices
            names = [f"xmux_{path}.xs{side}", f"xmux_{path}.xc{side}"]
            for name in names:
                devices = widened(devices, name, 6)
            straight, crossed = (self.fingers([name], inp, devices) for name in names)
            # S C C S S C C S S C C S shares every contact, so that one island fills the well
            order = []
            for index, pick in enumerate("SCCSSCCSSCCS"):
                order.append((straight if pick == "S" else crossed)[index // 2])
            wells.append(("p", order, inp, None))
        return wells

    def mixer(self):
        fingers = []
        for name, line in MIXER:
            finger = self.fingers([name], "dump")[0]
            fingers.append(dict(finger, gate=line))
        return Row("n", fingers)


def draw_groups(canvas, groups, x0, yd):
    """Device rows side by side from x0; returns gate pins, other pins, right edge and top."""
    gates, others = [], []
    x, top = x0, yd
    for kind, fingers, bulk, sd in groups:
        pins, right, row_top = draw_row(canvas, Row(kind, fingers), x, yd, bulk, sd or SD)
        found = split(pins, yd)
        gates += found[0]
        others += found[1]
        x = right + (0.4 if kind == "p" else 0.0) + GROUP_GAP
        top = max(top, row_top)
    return gates, others, x - GROUP_GAP, top


def place_risers(buses, ports, field, low_x, high_x):
    """A riser for every port and every net on more than one bus. Nets of the buses at the
    capacitor array rise in the field right of it, where no plate metal lies; the others rise
    over the rows near the middle of their pins, right of low_x (the carrier lines)."""
    presence = {}
    for number, bus in enumerate(buses):
        for net in bus.nets():
            presence.setdefault(net.split("#")[0], []).append(number)
    cap_nets = sorted({net.split("#")[0] for bus in buses if bus.field for net in bus.nets()})
    cap_nets = [net for net in cap_nets if len(presence[net]) > 1 or net in ports]
    slots = FIELD_RISERS + [net for net in cap_nets if net not in FIELD_RISERS]
    risers = {net: field + index * RISER_PITCH for index, net in enumerate(slots) if net in cap_nets}

    def span(net):
        ys = [y for bus in buses for y in bus.track_ys(net)]
        return min(ys), max(ys)

    taken = [(x,) + span(net) for net, x in risers.items()]
    for net in sorted(presence, key=lambda name: (name not in ports, name)):
        if net in risers or len(presence[net]) < 2 and net not in ports:
            continue
        low, high = span(net)
        xs = sorted(x for number in presence[net] for x, name, _, _ in buses[number].pins if name == net)
        centre = round((xs[len(xs) // 2] if xs else high_x) / RISER_PITCH) * RISER_PITCH
        step = 0
        while True:
            x = centre + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1)
            clash = any(abs(x - other) < RISER_PITCH - 1e-6 and not (high + 0.6 < lo or low - 0.6 > hi)
                        for other, lo, hi in taken)
            if not clash and low_x < x < high_x:
                break
            step += 1
        taken.append((x, low, high))
        risers[net] = x
    return risers


def main():
    subckts = read_subckts(SCHEMATICS)
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", {})
    core = Core(devices)
    canvas = Canvas(TOP)

    # coupling capacitors
    upper_pins, lower_pins, array_right = draw_array(canvas, devices, 0.0, 0.0)
    cap_top = Bus(-1, field=True)
    cap_top.pins = upper_pins
    cap_top.edge = 1.9
    cap_bottom = Bus(1, field=True)
    cap_bottom.pins = lower_pins
    size = devices[ARRAY[0][0]]["w"]
    cap_bottom.edge = -2 * size - UNIT_GAP - 1.9
    cap_top.order = CAP_TRACKS
    cap_bottom.order = CAP_TRACKS_LOWER
    for bus in (cap_top, cap_bottom):
        bus.full = True
    buses = [cap_top, cap_bottom]
    rights = [array_right]

    # The Gm tails carry bias only, so they lie under the array, routed on met1 below the plates.
    groups = core.gm_tails()
    _, _, _, height = draw_groups(Canvas(), groups, 0.0, 0.0)
    yd = -size - UNIT_GAP / 2 - height / 2
    gates, others, right, _ = draw_groups(canvas, groups, 0.5, yd)
    tails = Bus(1, "met1", field=True)
    tails.pins = gates + others
    tails.edge = yd - 0.9
    buses.append(tails)

    # Gm pairs
    cursor = cap_bottom.edge - cap_bottom.depth()
    groups = core.gm_pairs()
    _, _, _, height = draw_groups(Canvas(), groups, 0.0, 0.0)
    yd = cursor - 0.6 - height
    gates, others, right, _ = draw_groups(canvas, groups, 0.5, yd)
    rights.append(right)
    pairs = Bus(1)
    pairs.pins = gates + others
    pairs.edge = yd - 0.9
    pairs.order = PAIR_TRACKS
    pairs.through = [GATES, SOURCES, DRAINS]
    pairs.full = True
    buses.append(pairs)
    cursor = pairs.edge - pairs.depth()

    # Last tier, from the left: the mixer in its deep nwell, the multiplexer wells, the multiplexer
    # nmos, the coupler wells, the summer and the degeneration resistors. The mixer gates go down to
    # the carrier lines and the gates right of the multiplexer wells to a bus below; every other
    # pin goes up.
    scratch = Canvas()
    mixer_row = core.mixer()
    _, right, top = draw_row(scratch, mixer_row, 0.0, 0.0, "dump")
    mixer_x = RING_OUT + RING_IN + RING_MARGIN + 2.0
    inner_rel = (mixer_x - RING_MARGIN, -0.535 - RING_MARGIN, mixer_x + right + RING_MARGIN, top + RING_MARGIN)
    ring_top = inner_rel[3] + RING_IN + RING_OUT
    mux_x = inner_rel[2] + RING_IN + DNW_SPACE
    pins, _, _ = draw_row(scratch, mixer_row, mixer_x, 0.0, "dump")
    mux_gates, mux_others, mux_right, mux_top = draw_groups(scratch, core.mux_pmos(), mux_x, 0.0)
    rest = core.mux_nmos() + core.coupler_and_summer()
    _, rest_others, _, rest_top = draw_groups(scratch, rest, mux_right + GROUP_GAP, 0.0)
    rest_top = max(rest_top, 2 * RES_HEAD + 4.2)
    upper = Bus(-1)
    upper.pins = split(pins, 0.0)[1] + mux_gates + mux_others + rest_others + [(0.0, "VDDA", 0.0, "met2")]
    strap_x = 1.0
    upper.reach["VSS"] = strap_x
    upper.order = UPPER_TRACKS
    upper.through = [["dip", "din", "dqn", "dqp"], DRAINS]
    upper.edge = cursor - upper.depth()
    yd = upper.edge - 0.4 - max(ring_top, mux_top, rest_top)

    pins, _, _ = draw_row(canvas, mixer_row, mixer_x, yd, "dump")
    gates, others = split(pins, yd)
    inner = (inner_rel[0], yd + inner_rel[1], inner_rel[2], yd + inner_rel[3])
    _, outer, ring_pin = draw_ring(canvas, inner)
    mux_gates, mux_others, mux_right, _ = draw_groups(canvas, core.mux_pmos(), mux_x, yd)
    rest_gates, rest_others, right, _ = draw_groups(canvas, rest, mux_right + GROUP_GAP, yd)
    upper.pins = others + mux_gates + mux_others + rest_others + [ring_pin]
    near = Bus(1)
    near.pins = rest_gates
    x = right + GROUP_GAP
    for name in ("xgm_i.xrp", "xgm_q.xrp", "xgm_q.xrn", "xgm_i.xrn"):
        found, right, _ = draw_resistor(canvas, x + RES_W / 2, yd, devices[name]["nets"][:2])
        near.pins += found
        x = right + GROUP_GAP
    near.edge = yd - 0.9
    near.order = NEAR_TRACKS
    rights.append(right)

    # Carrier lines: the four tracks have the same length and a VSS shield on each side, and
    # every gate stub runs down to the last shield, so that each line is crossed by the same
    # twelve stubs of the other phases.
    lo_edge = outer[1] - 0.5
    levels = {}
    for index, net in enumerate(["VSS"] + [name for line in CARRIERS for name in (line, "VSS")]):
        levels.setdefault(net, []).append(lo_edge - 0.5 - index * TRACK_PITCH)
    last = min(levels["VSS"])
    lo_left, lo_right = 0.0, max(x for x, _, _, _ in gates) + 0.5
    for net, ys in levels.items():
        for y in ys:
            canvas.rect("met3", lo_left, y - TRACK_W / 2, lo_right, y + TRACK_W / 2)
            if net == "VSS":
                canvas.square("via3", strap_x, y, 0.2)
                canvas.rect("met4", strap_x - 0.2, y - 0.2, strap_x + 0.2, y + 0.2)
            else:
                canvas.rect("met3_pin", lo_left, y - TRACK_W / 2, lo_left + 0.6, y + TRACK_W / 2)
                canvas.text("met3_label", lo_left + 0.3, y, net)
    for x, net, start, _ in gates:
        y = levels[net][0]
        canvas.rect("met2", x - 0.13, last, x + 0.13, start)
        canvas.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        canvas.square("via2", x, y, 0.2)
        canvas.rect("met2", x - 0.14, last - 0.185, x + 0.14, last)

    # shields tied to the ground track above the mixer, left of its deep nwell
    buses += [upper, near]
    canvas.rect("met4", strap_x - 0.2, min(levels["VSS"]) - 0.2, strap_x + 0.2, upper.track_y("VSS") + 0.2)
    canvas.square("via3", strap_x, upper.track_y("VSS"), 0.2)

    # the field keeps its met3 pads 1.34 from the array's capm
    risers = place_risers(buses, ports, array_right + 2.0, lo_right + 1.0, max(rights) - 0.5)
    for bus in buses:
        bus.draw(canvas, risers)
    for net, x in risers.items():
        ys = [(y, bus.metal) for bus in buses for y in bus.track_ys(net)]
        low, high = min(y for y, _ in ys), max(y for y, _ in ys)
        canvas.rect("met4", x - RISER_W / 2, min(low - 0.2, high - 0.6), x + RISER_W / 2, high + 0.2)
        for y, metal in ys:
            if metal == "met1":
                # upright met3 pad, because the met1 pitch leaves no room for wide ones
                canvas.square("via1", x, y, 0.15)
                canvas.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
                canvas.square("via2", x, y, 0.2)
                canvas.rect("met3", x - 0.18, y - 0.36, x + 0.18, y + 0.36)
            else:
                canvas.rect("met3", x - 0.3, y - TRACK_W / 2, x + 0.3, y + TRACK_W / 2)
            canvas.square("via3", x, y, 0.2)
        if net in ports:
            canvas.rect("met4_pin", x - RISER_W / 2, high - 0.2, x + RISER_W / 2, high + 0.2)
            canvas.text("met4_label", x, high, net)
    missing = [net for net in ports if net not in risers and net not in CARRIERS]
    if missing:
        raise ValueError(f"ports without a pin: {missing}")

    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
