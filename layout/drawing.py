import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met2_pin": (69, 16), "met4_label": (71, 5), "met4_pin": (71, 16),
}

# layers that only the RF core uses come last, so that the shaper keeps its layer order
LAYERS.update({"dnwell": (64, 18), "poly_res": (66, 13), "rpm": (86, 20),
               "met3_label": (70, 5), "met3_pin": (70, 16)})
# device geometry (um)
SD = 0.55
ISLAND_GAP = 0.6
LVT_GAP = 1.0


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, top="scratch"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(round(snap(min(x1, x2)) * 1000), round(snap(min(y1, y2)) * 1000),
                     round(snap(max(x1, x2)) * 1000), round(snap(max(y1, y2)) * 1000))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, string):
        trans = db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))
        self.cell.shapes(self.index[layer]).insert(db.Text(string, trans))

    def write(self, path):
        """Write the GDS and print the cell's size."""
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.cell.dbbox()
        print(f"{path.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


# schematic

def read_subckts(paths):
    subckts = {}
    lines = []
    for path in paths:
        for raw in (ROOT / path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subckts[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    body = subckts[name]
    mapping = dict(zip(body["ports"], nets))
    for instance, nodes, master, params in body["elements"]:
        local = [mapping.get(node, prefix + node) for node in nodes]
        path = prefix + instance
        if master in subckts:
            flatten(subckts, master, local, path + ".", devices)
        else:
            devices[path] = {
                "name": path, "model": master, "nets": local,
                "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
                "m": int(float(params.get("m", 1))),
            }
    return devices


# transistor rows

class Row:
    def __init__(self, kind, groups):
        self.kind = kind
        self.groups = groups


def finger_list(devices, names, bulk=None):
    fingers = []
    for name in names:
        device = devices[name]
        drain, gate, source, body = device["nets"]
        # the row's tap is the only body contact
        if body != (bulk or ("VSS" if "nfet" in device["model"] else "VDDA")):
            raise ValueError(f"{name}: body on {body}, which no row tap provides")
        for _ in range(device["m"]):
            fingers.append({"device": device, "gate": gate, "ends": (source, drain)})
    return fingers


def interleave(*sequences):
    """Fingers in rounds that alternate in direction (A B B A A B ...), so that equal groups
    share one centroid."""
    order = []
    longest = max(len(sequence) for sequence in sequences)
    for index in range(longest):
        ring = sequences if index % 2 == 0 else sequences[::-1]
        for sequence in ring:
            if index < len(sequence):
                order.append(sequence[index])
    return order


def islands(fingers):
    result = []
    for finger in fingers:
        device = finger["device"]
        lvt = device["model"].endswith("_lvt")
        left, right = finger["ends"]
        entry = {"gate": finger["gate"], "l": device["l"]}
        island = result[-1] if result else None
        if island and island["w"] == device["w"] and island["lvt"] == lvt:
            chain = island["fingers"]
            if len(chain) == 1 and chain[0]["left"] in (left, right) and chain[0]["right"] not in (left, right):
                chain[0]["left"], chain[0]["right"] = chain[0]["right"], chain[0]["left"]
            if chain[-1]["right"] in (left, right):
                if chain[-1]["right"] != left:
                    left, right = right, left
                chain.append(dict(entry, left=left, right=right))
                continue
        result.append({"w": device["w"], "lvt": lvt, "fingers": [dict(entry, left=left, right=right)]})
    return result


def draw_row(canvas, row, x0, yd, bulk_net, sd=SD):
    """Draw one device row with diffusion bottoms at yd; return (pins, right edge, top edge)."""
    pins = []
    diff_type, tap_type = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    parts = islands(row.groups)
    wmax = max(part["w"] for part in parts)
    x = x0 + 1.2
    previous_lvt = None
    spans = []
    lvt_runs = []
    for part in parts:
        if previous_lvt is not None:
            x += LVT_GAP if part["lvt"] != previous_lvt else ISLAND_GAP
        previous_lvt = part["lvt"]
        w = part["w"]
        start = x
        contacts = [(x + sd / 2, part["fingers"][0]["left"])]
        x += sd
        for finger in part["fingers"]:
            length = finger["l"]
            gate_x = x + length / 2
            canvas.rect("poly", x, yd - 0.5, x + length, yd + w + 0.13)
            if length < 0.27:
                # a gate narrower than its contact gets a poly pad around it
                canvas.rect("poly", gate_x - 0.135, yd - 0.535, gate_x + 0.135, yd - 0.165)
            canvas.square("licon", gate_x, yd - 0.35, 0.17)
            canvas.rect("li", gate_x - 0.165, yd - 0.535, gate_x + 0.165, yd - 0.165)
            canvas.square("mcon", gate_x, yd - 0.35, 0.17)
            canvas.rect("met1", gate_x - 0.13, yd - 0.51, gate_x + 0.13, yd - 0.19)
            canvas.square("via1", gate_x, yd - 0.35, 0.15)
            canvas.rect("met2", gate_x - 0.13, yd - 0.51, gate_x + 0.13, yd - 0.19)
            pins.append((gate_x, finger["gate"], yd - 0.19))
            x += length
            contacts.append((x + sd / 2, finger["right"]))
            x += sd
        canvas.rect("diff", start, yd, x, yd + w)
        spans.append((start, x))
        if part["lvt"]:
            if lvt_runs and abs(lvt_runs[-1][1] - (start - ISLAND_GAP)) < 1e-6:
                lvt_runs[-1][1] = x
                lvt_runs[-1][2] = max(lvt_runs[-1][2], w)
            else:
                lvt_runs.append([start, x, w])
        count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
        first = yd + (w - (0.17 + (count - 1) * 0.34)) / 2 + 0.085
        centre = yd + w / 2
        for contact_x, net in contacts:
            for index in range(count):
                canvas.square("licon", contact_x, first + index * 0.34, 0.17)
            canvas.rect("li", contact_x - 0.165, min(first - 0.1, centre - 0.2),
                        contact_x + 0.165, max(first + (count - 1) * 0.34 + 0.1, centre + 0.2))
            canvas.square("mcon", contact_x, centre, 0.17)
            canvas.rect("met1", contact_x - 0.13, centre - 0.16, contact_x + 0.13, centre + 0.16)
            canvas.square("via1", contact_x, centre, 0.15)
            canvas.rect("met2", contact_x - 0.13, centre - 0.16, contact_x + 0.13, centre + 0.16)
            pins.append((contact_x, net, centre + 0.16))
    right = x
    for start, end, w in lvt_runs:
        canvas.rect("lvtn", start - 0.2, yd - 0.2, end + 0.2, yd + w + 0.2)
    canvas.rect(diff_type, spans[0][0] - 0.125, yd - 0.125, right + 0.125, yd + wmax + 0.125)
    canvas.rect("npc", spans[0][0], yd - 0.535, right, yd - 0.165)

    # body tap rail
    tap_y = yd + wmax + 0.5
    canvas.rect("tap", x0 + 0.2, tap_y, right, tap_y + 0.5)
    canvas.rect(tap_type, x0 + 0.075, tap_y - 0.125, right + 0.125, tap_y + 0.625)
    count = int((right - x0 - 0.6) / 0.6)
    for index in range(count + 1):
        contact_x = x0 + 0.4 + index * 0.6
        canvas.square("licon", contact_x, tap_y + 0.25, 0.17)
        canvas.square("mcon", contact_x, tap_y + 0.25, 0.17)
    canvas.rect("li", x0 + 0.235, tap_y + 0.08, x0 + 0.565 + count * 0.6, tap_y + 0.42)
    canvas.rect("met1", x0 + 0.2, tap_y + 0.02, right, tap_y + 0.48)
    canvas.square("via1", x0 + 0.4, tap_y + 0.25, 0.15)
    canvas.rect("met2", x0 + 0.27, tap_y + 0.09, x0 + 0.53, tap_y + 0.41)
    pins.append((x0 + 0.4, bulk_net, tap_y + 0.41))
    top = tap_y + 0.5
    if row.kind == "p":
        canvas.rect("nwell", x0, yd - 0.6, right + 0.4, top + 0.3)
        top += 0.3
    return pins, right, top


def row_length(fingers, sd=SD):
    length = 1.2
    previous = None
    for part in islands(fingers):
        if previous is not None:
            length += LVT_GAP if part["lvt"] != previous else ISLAND_GAP
        previous = part["lvt"]
        length += sd + sum(finger["l"] + sd for finger in part["fingers"])
    return length


def stub(canvas, x, start, y, layer, metal):
    """A pin's riser from start to its track at y on metal, with the via onto the track; layer is the riser's metal."""
    if metal == "met1":
        canvas.rect("met2", x - 0.13, start, x + 0.13, y)
        canvas.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        canvas.square("via1", x, y, 0.15)
    elif layer == "met2":
        canvas.rect("met2", x - 0.13, start, x + 0.13, y)
        canvas.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        canvas.square("via2", x, y, 0.2)
    else:
        canvas.rect("met4", x - 0.2, start, x + 0.2, y)
        canvas.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        canvas.square("via3", x, y, 0.2)
