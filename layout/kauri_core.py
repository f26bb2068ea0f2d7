"""Draws kauri_slice, kauri_src and the picture cell kauri_core from IHP SG13G2 PCells.

Run from the project root with KLayout's Python: $PYTHON_EXE layout/kauri_core.py [OUT_DIR]
"""
import fnmatch
import os
import sys

PDK_PYTHON = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + '/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes (w, l) in um, by subcircuit and instance, as in the schematics
SIZES = {
    'kauri_slice_inv': {'xp': (0.6, 0.13), 'xn': (0.3, 0.13)},
    'kauri_slice_sense': {'xp': (0.3, 0.5), 'xn': (0.6, 0.13)},
    'kauri_slice_nand2': {'xp?': (0.6, 0.13), 'xn?': (0.6, 0.13)},
    'kauri_slice_nand3': {'xp?': (0.6, 0.13), 'xn?': (0.9, 0.13)},
    'kauri_slice_nor2': {'xp?': (1.2, 0.13), 'xn?': (0.3, 0.13)},
    'kauri_slice_unit': {'xc': (25.77, 25.77), 'xin': (8.0, 1.0), 'xrst': (0.5, 0.13)},
    'kauri_slice_load': {'xm': (1.0, 8.0)},
    'kauri_slice_sink': {'xm': (1.0, 8.0)},
    'kauri_slice': {'xbd': (8.0, 1.0), 'xt?': (8.0, 1.0), 'xcib': (0.5, 0.13), 'xcd?': (0.3, 0.13),
                    'xfp': (2.0, 1.0), 'xfd': (1.0, 8.0), 'xf[ab]': (1.0, 8.0),
                    'xl?': (1.0, 0.5), 'xr?': (0.5, 0.13)},
    'kauri_src_inv': {'xp': (0.6, 0.13), 'xn': (0.3, 0.13)},
    'kauri_src_nand2': {'xp?': (0.6, 0.13), 'xn?': (0.6, 0.13)},
    'kauri_src_nand3': {'xp?': (0.6, 0.13), 'xn?': (0.9, 0.13)},
    'kauri_src_nor2': {'xp?': (1.2, 0.13), 'xn?': (0.3, 0.13)},
    'kauri_src_tgate': {'xn': (0.5, 0.13), 'xp': (0.5, 0.13)},
    'kauri_src_unit': {'xm': (6.0, 4.5)},
    'kauri_src_cascode': {'xm': (5.0, 0.5)},
    'kauri_src': {'xclamp_ib': (0.5, 0.13), 'xclamp_bc': (0.5, 0.13), 'xclamp_nb': (0.3, 0.13),
                  'xnd': (1.0, 4.0), 'xnb': (1.0, 4.0), 'xpb': (0.5, 6.0), 'xfbc': (7.0, 7.0),
                  'xcdump': (25.77, 25.77), 'xdin': (8.0, 1.0), 'xrst': (0.5, 0.13)},
}

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0),
    'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0), 'tv2': (133, 0),
    'tm2': (134, 0),
}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1', 'tm2']
VIAS = {'v1': 0.19, 'v2': 0.19, 'v3': 0.19, 'v4': 0.19, 'tv1': 0.42, 'tv2': 0.9}
VIA_ABOVE = dict(zip(METALS, ['v1', 'v2', 'v3', 'v4', 'tv1', 'tv2']))
PIN_TEXT = {'m1': 8, 'm2': 10, 'm3': 30, 'm4': 50, 'm5': 67, 'tm1': 126, 'tm2': 134}

TRACK = 0.5           # pitch of channel tracks and spines
WIRE = 0.2            # width of thin-metal wires
CAP_PITCH = 30.5      # room for a grounded TopMetal1 shield between neighbouring plates
STUB = 3.0            # top plate to the cell edge, the same for every c1, c2 and dump unit
TM_WIDTH = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    def __init__(self, name, cell, local, model, nets):
        self.name, self.cell, self.local, self.model, self.nets = name, cell, local, model, nets
        sizes = SIZES[cell]
        key = next((k for k in sizes if fnmatch.fnmatchcase(local, k)), None)
        if key is None:
            raise SystemExit(f'no size for {cell} {local}')
        self.w, self.l = sizes[key]


def read_netlist(path):
    subckts, current = {}, None
    for raw in open(path):
        line = raw.split(';')[0].strip()
        if not line or line.startswith('*'):
            continue
        words = line.split()
        if words[0].lower() == '.subckt':
            current = subckts[words[1]] = (words[2:], [])
        elif words[0].lower() == '.ends':
            current = None
        elif current is not None:
            current[1].append(words)
    return subckts


def flatten(subckts, name, prefix='', nets=None):
    ports, lines = subckts[name]
    nets = nets or {port: port for port in ports}
    local = lambda net: nets.get(net, prefix + net)  # noqa: E731
    for words in lines:
        args = [word for word in words[1:] if '=' not in word]
        model, pins = args[-1], [local(pin) for pin in args[:-1]]
        if model in ('sg13_lv_nmos', 'sg13_lv_pmos', 'cap_cmim'):
            yield Device(prefix + words[0], name, words[0], model, pins)
        elif model in subckts:
            yield from flatten(subckts, model, prefix + words[0] + '.', dict(zip(subckts[model][0], pins)))
        else:
            raise SystemExit(f'{name}: {words[0]} is a {model}, which cannot be drawn')


class Drawing:
    """One cell: devices, custom wires, and the pins that the channel tracks join."""

    def __init__(self, layout, name, devices, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = {device.name: device for device in devices}
        self.ports = ports
        self.drawn = set()
        self.pins = []          # net, x, y, direction, row, via1
        self.row = 0
        self.blocked_m4 = []
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(PIN_TEXT[metal], 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        self.cell.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(pya.DVector(x, y))))

    def stack(self, x, y, low, high, pad=0.4):
        """Vias from metal low up to metal high at one point, with a pad on every metal between."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            size = {'m5': 1.0, 'tm1': TM_WIDTH, 'tm2': TM_WIDTH}.get(metal, pad)
            self.square(metal, x, y, size)
        for metal in levels[:-1]:
            via = VIA_ABOVE[metal]
            self.square(via, x, y, VIAS[via])
        if 'm4' in levels:
            self.blocked_m4.append((x - 0.6, y - 0.6, x + 0.6, y + 0.6))

    def pin(self, net, x, y, direction, via1=True):
        self.pins.append((net, x, y, direction, self.row, via1))

    def mos(self, name, x, y, gate='top', swap=False, jog=0.0, custom=(), sd=None):
        """Places one MOS with its poly contacted on the gate side and vias on the other side's strips."""
        device = self.devices[name]
        if name in self.drawn:
            raise SystemExit(f'{name} placed twice')
        self.drawn.add(name)
        kind = 'nmos' if device.model.endswith('nmos') else 'pmos'
        w, l = device.w, device.l
        drain, gate_net, source, body = device.nets
        if kind == 'nmos' and body != 'vss':
            raise SystemExit(f'{name}: nmos body {body} is not the substrate')
        x, y = snap(x), snap(y)
        self.pcell(kind, {'w': f'{w:g}u', 'l': f'{l:g}u', 'ng': '1'}, x, y)
        left, right = x + 0.15, x + l + 0.53
        strips = {'s': (left, source), 'd': (right, drain)}
        if swap:
            strips = {'s': (right, source), 'd': (left, drain)}
        sd_side = sd or ('bot' if gate == 'top' else 'top')
        sd_y = y + 0.15 if sd_side == 'bot' else y + w - 0.15
        for terminal, (strip_x, net) in strips.items():
            if terminal in custom:
                continue
            self.box('m1', strip_x - 0.145, sd_y - 0.17, strip_x + 0.145, sd_y + 0.17)
            self.pin(net, strip_x, sd_y, 'down' if sd_side == 'bot' else 'up')
        gate_x = x + 0.34 + l / 2
        pad_x = gate_x + jog
        pad_y = y + w + 0.45 if gate == 'top' else y - 0.45
        if gate == 'top':
            self.box('poly', x + 0.34, y + w, x + 0.34 + l, y + w + 0.6)
            pad_low, pad_high = y + w + 0.3, y + w + 0.6
        else:
            self.box('poly', x + 0.34, y - 0.6, x + 0.34 + l, y)
            pad_low, pad_high = y - 0.6, y - 0.3
        self.box('poly', min(pad_x - 0.15, x + 0.34), pad_low, max(pad_x + 0.15, x + 0.34 + l), pad_high)
        self.square('cont', pad_x, pad_y, 0.16)
        self.square('m1', pad_x, pad_y, 0.31)
        if 'g' not in custom:
            self.pin(gate_net, pad_x, pad_y, 'up' if gate == 'top' else 'down')
        return {'s': (strips['s'][0], sd_y), 'd': (strips['d'][0], sd_y), 'g': (pad_x, pad_y),
                'strip_s': strips['s'][0], 'strip_d': strips['d'][0], 'w': w, 'l': l, 'width': l + 0.68}

    def cap(self, name, x, y):
        """A cap_cmim with its MIM's lower left corner at (x, y)."""
        device = self.devices[name]
        if name in self.drawn:
            raise SystemExit(f'{name} placed twice')
        self.drawn.add(name)
        self.pcell('cmim', {'w': device.w * 1e-6, 'l': device.l * 1e-6}, x, y)
        return device

    def tap(self, kind, x, y, net, direction):
        x, y = snap(x), snap(y)
        size = 1.0 if kind == 'ntap1' else 0.78
        if kind == 'ntap1':
            # drawn by hand: the PCell's buried layer breaks NBL.a beside a wide well
            self.box('activ', x, y, x + size, y + size)
            self.box('nwell', x - 0.3, y - 0.3, x + size + 0.3, y + size + 0.3)
            self.box('m1', x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
            for cx in (x + 0.33, x + 0.67):
                for cy in (y + 0.33, y + 0.67):
                    self.square('cont', cx, cy, 0.16)
        else:
            self.pcell(kind, {'w': f'{size:g}u', 'l': f'{size:g}u'}, x, y)
        self.square('m1', x + size / 2, y + size / 2, 0.29)
        self.pin(net, x + size / 2, y + size / 2, direction)
        return size

    def dummy(self, name, model, w, l, net):
        device = Device.__new__(Device)
        device.name, device.cell, device.local, device.model, device.nets = name, 'dummy', name, model, [net] * 4
        device.w, device.l = w, l
        self.devices[name] = device
        return name

    def width(self, name):
        return self.devices[name].l + 0.68

    def check_complete(self):
        missing = [name for name, device in self.devices.items()
                   if name not in self.drawn and device.cell != 'dummy']
        if missing:
            raise SystemExit(f'{self.cell.name}: not drawn: {" ".join(missing)}')


def place_row(drawing, y, items, x, gap=0.7, gate='top'):
    """Places devices and taps left to right; a tuple item is (name, options)."""
    for item in items:
        if isinstance(item, (int, float)):
            x += item
            continue
        name, options = item if isinstance(item, tuple) else (item, {})
        if name in ('ptap1', 'ntap1'):
            x += 0.2
            x += drawing.tap(name, x, y, options['net'], options.get('direction', 'down' if gate == 'top' else 'up'))
            x += 0.9
            continue
        jog = options.get('jog', 0.0)
        if jog < 0:
            x += -jog
        drawing.mos(name, x, y, gate=options.get('gate', gate), swap=options.get('swap', False), jog=jog,
                    custom=options.get('custom', ()), sd=options.get('sd'))
        x += drawing.width(name) + gap + max(jog, 0.0)
    return x


def row_span(drawing, items, gap=0.7):
    """Width of what place_row draws for these items, from the first shape to the last."""
    span = 0.0
    for item in items:
        name = item[0] if isinstance(item, tuple) else item
        if name in ('ptap1', 'ntap1'):
            span += 0.2 + (1.0 if name == 'ntap1' else 0.78) + 0.9
        else:
            span += drawing.width(name) + gap
    first = 0.2 if (items[0][0] if isinstance(items[0], tuple) else items[0]) in ('ptap1', 'ntap1') else 0.0
    return span - first - (0.9 if first else gap)


class Stack:
    """Rows placed bottom to top, each pair sharing the channel of tracks between them."""

    def __init__(self, drawing, x_range, guarded=()):
        self.drawing = drawing
        self.x_range = x_range
        self.guarded = guarded
        self.channels = []      # y_low, y_high, {net: y}, row below, row above, x range, [(guard y, net)]

    def build(self, y0, entries):
        """entries: row functions f(drawing, y) that draw at baseline y, and the string 'channel'."""
        drawing = self.drawing
        y = y0
        pending = None
        first = True
        for entry in entries + ['end']:
            if entry == 'channel':
                pending = y
                continue
            if entry == 'end':
                if pending is not None:
                    self.add_channel(pending, [], first)
                break
            # trial drawing for the row's extent and pins
            trial = Drawing(pya.Layout(), 'trial', drawing.devices.values(), [])
            trial.layout.dbu = 0.001
            entry(trial, 0.0)
            box = trial.cell.dbbox()
            if pending is not None:
                y = self.add_channel(pending, [pin for pin in trial.pins if pin[3] == 'down'], first) - box.bottom
                pending = None
            drawing.row += 1
            first = False
            entry(drawing, y)
            y = y + box.top
        return y

    def add_channel(self, y, above_pins, first):
        """Tracks low to high: nets of the row below only, nets of both rows, nets of the row above only.

        A stub rising to a track must not cross one falling from the row above at nearly the same x,
        so the shared nets are ordered with every such rising net under the falling one.
        """
        drawing = self.drawing
        below_pins = [] if first else [pin for pin in drawing.pins if pin[3] == 'up' and pin[4] == drawing.row]
        below = {pin[0] for pin in below_pins}
        above = {pin[0] for pin in above_pins}
        both = below & above
        under = {net: set() for net in both}
        for rising in below_pins:
            for falling in above_pins:
                if rising[0] != falling[0] and rising[0] in both and falling[0] in both \
                        and abs(rising[1] - falling[1]) <= 0.42:
                    under[falling[0]].add(rising[0])
        ordered = []
        while under:
            ready = sorted(net for net, nets in under.items() if not nets - set(ordered))
            if not ready:
                raise SystemExit(f'{drawing.cell.name}: no track order for {sorted(under)} near y {y:.2f}')
            ordered.append(ready[0])
            del under[ready[0]]
        tracks = {}
        guards = []
        track_y = y + 0.6
        for net in sorted(below - above) + ordered + sorted(above - below):
            if net in self.guarded:
                guards.append((track_y, net))
                track_y += TRACK
            tracks[net] = track_y
            track_y += TRACK
            if net in self.guarded:
                guards.append((track_y, net))
                track_y += TRACK
        self.channels.append((y, track_y + 0.1, tracks, drawing.row if not first else -1, drawing.row + 1,
                              self.x_range, guards))
        return track_y + 0.1


def draw_routes(drawing, stacks, x_limits):
    """Stubs on Metal2, one Metal3 track a net in each channel, Metal4 spines between channels."""
    channels = [channel for stack in stacks for channel in stack.channels]
    guarded = {net for stack in stacks for net in stack.guarded}
    spans = {}
    stubs = []
    for net, x, y, direction, row, via1 in drawing.pins:
        hits = [c for c in channels
                if (direction == 'up' and c[3] == row) or (direction == 'down' and c[4] == row)]
        hits = [c for c in hits if net in c[2]]
        if len(hits) != 1:
            raise SystemExit(f'{drawing.cell.name}: pin of {net} at ({x:.2f}, {y:.2f}) has no channel')
        channel = hits[0]
        track_y = channel[2][net]
        stubs.append((net, x, y, track_y, direction))
        spans.setdefault((id(channel), net), [channel, []])[1].append(x)

    # stubs from both rows of a channel must not meet
    for index, (net, x, y, ty, direction) in enumerate(stubs):
        for other in stubs[index + 1:]:
            if other[0] == net or abs(other[1] - x) > 0.42:
                continue
            low1, high1 = sorted((y, ty))
            low2, high2 = sorted((other[2], other[3]))
            if low1 < high2 + 0.25 and low2 < high1 + 0.25:
                raise SystemExit(f'{drawing.cell.name}: stubs of {net} and {other[0]} meet near ({x:.3f}, {y:.2f}..{ty:.2f}) ({other[1]:.3f}, {other[2]:.2f}..{other[3]:.2f})')

    placed = []
    for net, x, y, ty, direction in stubs:
        drawing.box('m2', x - WIRE / 2, min(y, ty) - 0.145, x + WIRE / 2, max(y, ty) + 0.145)
        near = [px for pnet, px, py in placed if pnet == net and py == ty and abs(px - x) < 0.45]
        if near:
            # a stub of the same net lands beside it: share that via
            drawing.box('m2', min(x, near[0]) - WIRE / 2, ty - 0.145, max(x, near[0]) + WIRE / 2, ty + 0.145)
            continue
        drawing.square('v2', x, ty, VIAS['v2'])
        placed.append((net, x, ty))
    for net, x, y, direction, row, via1 in drawing.pins:
        if via1:
            drawing.square('v1', x, y, VIAS['v1'])

    # spines for nets in more than one channel
    by_net = {}
    allowed = {}
    for (key, net), (channel, xs) in spans.items():
        by_net.setdefault(net, []).append((channel[2][net], xs))
        if channel[5]:
            low, high = allowed.get(net, (-1e9, 1e9))
            allowed[net] = (max(low, channel[5][0]), min(high, channel[5][1]))
    for channel in channels:
        for guard_y, net in channel[6]:
            by_net.setdefault('vss', []).append((guard_y, []))
    spines = {}
    columns = {}
    low_x, high_x = x_limits
    for net in sorted(by_net, key=lambda n: -(max(t for t, _ in by_net[n]) - min(t for t, _ in by_net[n]))):
        tracks = by_net[net]
        if len(tracks) < 2:
            continue
        y_low = min(t for t, _ in tracks) - 0.6
        y_high = max(t for t, _ in tracks) + 0.6
        xs = sorted(x for _, xs in tracks for x in xs)
        want = xs[len(xs) // 2]
        first, last = allowed.get(net, (low_x, high_x))
        first, last = max(first, low_x), min(last, high_x)
        candidates = sorted(range(int(first / TRACK) + 1, int(last / TRACK)), key=lambda k: abs(k * TRACK - want))
        # a guarded net keeps the columns on either side free
        reach = (-1, 0, 1) if net in guarded else (0,)
        for k in candidates:
            cx = k * TRACK
            if any(lo < y_high and y_low < hi for j in reach for lo, hi in columns.get(k + j, [])):
                continue
            if any(x1 - 0.3 < cx < x2 + 0.3 and y1 < y_high and y_low < y2 for x1, y1, x2, y2 in drawing.blocked_m4):
                continue
            for j in reach:
                columns.setdefault(k + j, []).append((y_low, y_high))
            spines[net] = cx
            break
        else:
            raise SystemExit(f'{drawing.cell.name}: no spine column for {net}')
        drawing.box('m4', cx - WIRE / 2, y_low + 0.455, cx + WIRE / 2, y_high - 0.455)
        for track_y, _ in tracks:
            drawing.square('v3', cx, track_y, VIAS['v3'])

    # grounded tracks beside the guarded nets, as long as the net's own track
    extents = {}
    for (key, net), (channel, xs) in spans.items():
        extents[(id(channel), net)] = (min(xs), max(xs))
    ground_spine = spines.get('vss')
    for channel in channels:
        for guard_y, net in channel[6]:
            low, high = extents[(id(channel), net)]
            low, high = min(low - 1.0, ground_spine), max(high + 1.0, ground_spine)
            drawing.box('m3', low - 0.145, guard_y - WIRE / 2, high + 0.145, guard_y + WIRE / 2)

    reach = {}
    for (key, net), (channel, xs) in spans.items():
        reach[(key, net)] = xs + ([spines[net]] if net in spines else [])

    labelled = set()
    for (key, net), (channel, xs) in spans.items():
        track_y = channel[2][net]
        xs = reach[(key, net)]
        x1, x2 = min(xs) - 0.145, max(xs) + 0.145
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        drawing.box('m3', x1, track_y - WIRE / 2, x2, track_y + WIRE / 2)
        if net in drawing.ports and net not in labelled:
            drawing.label('m3', net, (x1 + x2) / 2, track_y)
            labelled.add(net)
    return labelled


def draw_shield(drawing, x, cap_y, length):
    """A grounded TopMetal1 strip between two plates.

    Every plate then sees ground on both sides, so c1 keeps exactly twice c2's load to ground
    instead of C1 alone coupling laterally to the grounded end dummies.
    """
    drawing.box('tm1', x - 0.82, cap_y + 0.285, x + 0.82, cap_y + length - 0.285)
    for via_y in (cap_y + 1.5, cap_y + length / 2, cap_y + length - 1.5):
        drawing.square('tv1', x, via_y, VIAS['tv1'])


def draw_unit(drawing, cx, y, cap, pmos, reset, dummy=False):
    """One capacitor unit: cap_cmim below, its input PMOS and reset switch above, baseline y.

    The top plate leaves downwards on TopMetal1 to the cell edge STUB below the MIM, and upwards
    to the via stack that feeds the PMOS gate and the reset drain. Every unit is drawn alike.
    """
    device = drawing.devices[cap]
    cap_y = y - 30.0
    cap_x = cx - device.w / 2
    drawing.cap(cap, cap_x, cap_y)
    plate_low, plate_high = cap_y + 0.285, cap_y + device.l - 0.285
    drawing.box('tm1', cx - TM_WIDTH / 2, cap_y - STUB, cx + TM_WIDTH / 2, plate_low + 1.0)
    via_y = cap_y + device.l + 0.6 + 1.3
    drawing.box('tm1', cx - TM_WIDTH / 2, plate_high - 1.0, cx + TM_WIDTH / 2, via_y + 1.0)
    drawing.stack(cx, via_y, 'm1', 'tm1')

    # input pmos, gate on the unit's top net straight above the stack
    pmos_device = drawing.devices[pmos]
    x_pmos = cx - 0.34 - pmos_device.l / 2
    drawing.mos(pmos, x_pmos, y, gate='bot', custom=('g',))
    drawing.box('m1', cx - 0.155, via_y, cx + 0.155, y - 0.45)
    well_net = pmos_device.nets[3]
    x_tap = x_pmos - 2.0
    drawing.tap('ntap1', x_tap, y, well_net, 'up')
    drawing.box('nwell', x_tap - 0.3, y - 0.4, x_pmos + pmos_device.l + 0.68 + 0.4, y + pmos_device.w + 0.4)

    # reset switch, drain down to the stack on Metal2, gate jogged clear of the source
    x_reset = x_pmos + pmos_device.l + 0.68 + 1.4
    terminals = drawing.mos(reset, x_reset, y, gate='top', sd='top', swap=True, jog=-0.55, custom=('d',))
    drain_x = terminals['strip_d']
    drawing.square('m1', drain_x, y + 0.15, 0.29)
    drawing.square('v1', drain_x, y + 0.15, VIAS['v1'])
    drawing.box('m2', drain_x - WIRE / 2, via_y - 0.2, drain_x + WIRE / 2, y + 0.295)
    drawing.box('m2', cx, via_y - 0.2, drain_x + WIRE / 2, via_y + 0.2)
    if dummy:
        drawing.box('m1', drain_x - 0.08, y + 0.1, terminals['strip_s'] + 0.08, y + 0.4)
    drawing.tap('ptap1', x_reset + 1.6, y, 'vss', 'up')
    return cap_y


def build_slice(layout, schematic):
    subckts = read_netlist(schematic)
    devices = list(flatten(subckts, 'kauri_slice'))
    ports = subckts['kauri_slice'][0]
    drawing = Drawing(layout, 'kauri_slice', devices, ports)
    margin = 4.0
    unit_names = ['xd0', 'xu1a', 'xu2', 'xu1b', 'xd1']
    centres = [margin + 0.6 + k * CAP_PITCH + 25.77 / 2 for k in range(5)]
    unit = drawing.devices['xu1a.xin']
    for k in (0, 4):
        prefix = unit_names[k]
        drawing.devices[prefix + '.xc'] = Device.__new__(Device)
        dummy_cap = drawing.devices[prefix + '.xc']
        dummy_cap.name, dummy_cap.cell, dummy_cap.local, dummy_cap.model = prefix + '.xc', 'dummy', 'xc', 'cap_cmim'
        dummy_cap.nets, dummy_cap.w, dummy_cap.l = ['vss', 'vss'], 25.77, 25.77
        drawing.dummy(prefix + '.xin', 'sg13_lv_pmos', unit.w, unit.l, 'vss')
        drawing.dummy(prefix + '.xrst', 'sg13_lv_nmos', 0.5, 0.13, 'vss')
    y_units = STUB + 30.0

    def row_units(dr, y):
        for k, prefix in enumerate(unit_names):
            draw_unit(dr, centres[k], y, prefix + '.xc', prefix + '.xin', prefix + '.xrst', dummy=k in (0, 4))
        # bottom plates joined into one ground plane, shields between the plates
        cap_y = y - 30.0
        dr.box('m5', centres[0] - 25.77 / 2 - 0.6, cap_y - 0.6, centres[-1] + 25.77 / 2 + 0.6, cap_y + 26.37)
        for k in range(4):
            draw_shield(dr, (centres[k] + centres[k + 1]) / 2, cap_y, 25.77)
        tab_x = margin - 2.0
        dr.box('m5', tab_x - 0.8, cap_y + 10.0, margin + 0.1, cap_y + 12.0)
        dr.stack(tab_x, cap_y + 11.0, 'm2', 'm5')
        dr.pin('vss', tab_x, cap_y + 11.0, 'up', via1=False)

    dummy_load = drawing.dummy('xdl0', 'sg13_lv_nmos', 1.0, 8.0, 'vss')
    dummy_load2 = drawing.dummy('xdl1', 'sg13_lv_nmos', 1.0, 8.0, 'vss')
    middle = centres[2]

    # loads and sinks mirrored about the c2 unit, drains of the sinks facing the middle
    def row_loads(dr, y):
        tap = ('ptap1', {'net': 'vss', 'direction': 'up'})
        items = [tap, dummy_load, tap, 'xfa', 'xl1a.xm', 'xsa.xm', tap, 'xl2.xm', 'xfd', tap, ('xsb.xm', {'swap': True}),
                 ('xl1b.xm', {'swap': True}), 'xfb', tap, dummy_load2, tap]
        place_row(dr, y, items, middle - row_span(dr, items) / 2, gate='bot')

    # latch mirrored about the middle: sense a, reset a, latch a, equaliser, latch b, reset b, sense b
    latch = [('xya.xp', 'xya.xn', False), ('xra', None, False), ('xla', None, False), ('xre', None, True),
             ('xlb', None, True), ('xrb', None, True), ('xyb.xp', 'xyb.xn', True)]
    latch_width = sum(max(drawing.width(n) for n in column[:2] if n) + 0.7 for column in latch) - 0.7
    x_latch = middle - latch_width / 2

    # logic columns, pmos over nmos on one gate net
    columns = [('xipd.xp', 'xipd.xn'), ('xiint.xp', 'xiint.xn'), ('xidec.xp', 'xidec.xn'),
               ('xlen.xpa', 'xlen.xna'), ('xlen.xpb', 'xlen.xnb'), 'tap',
               ('xres.xpa', 'xres.xna'), ('xres.xpb', 'xres.xnb'), ('xresi.xp', 'xresi.xn'), 'tap',
               ('xrq.xpa', 'xrq.xna'), ('xrq.xpb', 'xrq.xnb'), ('xrq.xpc', 'xrq.xnc'),
               ('xrs.xpa', 'xrs.xna'), ('xrs.xpb', 'xrs.xnb'), 'tap',
               ('xset.xpa', 'xset.xna'), ('xset.xpb', 'xset.xnb'), ('xset.xpc', 'xset.xnc'),
               ('xclr.xpa', 'xclr.xna'), ('xclr.xpb', 'xclr.xnb'), ('xclr.xpc', 'xclr.xnc'), 'tap',
               ('xqa.xpa', 'xqa.xna'), ('xqa.xpb', 'xqa.xnb'),
               ('xqb.xpa', 'xqb.xna'), ('xqb.xpb', 'xqb.xnb'), ('xqb.xpc', 'xqb.xnc'), 'tap',
               ('xo1.xp', 'xo1.xn'), ('xo2.xp', 'xo2.xn'), 'tap']
    tail_pmos = ['xt1', 'xt2', 'xbd', 'xt3', 'xt4', 'xfp', 'xcib']
    x_logic = x_latch + latch_width + 3.0
    x_tail = x_latch - 3.0 - sum(drawing.width(n) + 0.7 for n in tail_pmos) - 2.0

    def latch_row(dr, y, which):
        x = x_latch
        for column in latch:
            widest = max(dr.width(n) for n in column[:2] if n)
            name = column[which]
            if name:
                dr.mos(name, x + (widest - dr.width(name)) / 2, y, gate='top' if which == 0 else 'bot',
                       swap=column[2])
            x += widest + 0.7

    def logic_row(dr, y, which):
        x = x_logic
        for column in columns:
            if column == 'tap':
                kind, net = ('ntap1', 'vdd') if which == 0 else ('ptap1', 'vss')
                dr.tap(kind, x + 0.4, y, net, 'down' if which == 0 else 'up')
                x += 2.2
                continue
            name = column[which]
            widest = max(dr.width(n) for n in column)
            dr.mos(name, x + (widest - dr.width(name)) / 2, y, gate='top' if which == 0 else 'bot')
            x += widest + 0.7
        return x

    def row_pmos(dr, y):
        items = [('ntap1', {'net': 'vdd', 'direction': 'down'})] + tail_pmos + \
            [('ntap1', {'net': 'vdd', 'direction': 'down'})]
        place_row(dr, y, items, x_tail, gate='top')
        latch_row(dr, y, 0)
        x = logic_row(dr, y, 0)
        dr.box('nwell', x_tail - 0.3, y - 0.4, x + 0.3, y + 8.4)

    def row_nmos(dr, y):
        latch_row(dr, y, 1)
        x = logic_row(dr, y, 1)
        place_row(dr, y, ['xcd1', 'xcd2', ('ptap1', {'net': 'vss', 'direction': 'up'})], x + 1.0, gate='bot')
        place_row(dr, y, [('ptap1', {'net': 'vss', 'direction': 'up'})], x_latch - 2.0, gate='bot')

    stack = Stack(drawing, None)
    top = stack.build(y_units, [row_units, 'channel', row_loads, 'channel', row_pmos, 'channel', row_nmos,
                                'channel'])
    drawing.check_complete()
    width = max(centres[-1] + 13.5, drawing.cell.dbbox().right) + 1.0
    labelled = draw_routes(drawing, [stack], (1.0, width - 1.0))

    # c1 joining wire over the c2 plate, and the ports at the bottom edge
    cap_y = STUB
    join_y = cap_y + 25.77 / 2
    for k in (1, 3):
        drawing.square('tv2', centres[k], join_y, VIAS['tv2'])
    drawing.box('tm2', centres[1] - 1.0, join_y - 1.0, centres[3] + 1.0, join_y + 1.0)

    # the joining wire crosses two shields; c2 gets the same wire across one, so that the
    # shields' share of the joining wire stays at two to one
    strap_y = join_y - 4.0
    drawing.square('tv2', centres[2], strap_y, VIAS['tv2'])
    drawing.box('tm2', centres[1] - 1.0, strap_y - 1.0, centres[2] + 1.0, strap_y + 1.0)
    drawing.label('tm1', 'c1', centres[1], 0.5)
    drawing.label('tm1', 'c2', centres[2], 0.5)
    missing = set(ports) - labelled - {'c1', 'c2'}
    if missing:
        raise SystemExit(f'kauri_slice: ports without a track: {missing}')
    return drawing, centres, width


def draw_switch(drawing, prefix, cx, y, top):
    """One steering switch whose cap side rises straight to the cell edge on TopMetal1."""
    x_n = cx - 1.2 - 0.81
    x_p = cx + 1.2
    drawing.tap('ptap1', x_n - 1.6, y, 'vss', 'down')
    drawing.mos(prefix + '.xn', x_n, y, gate='bot', sd='bot', swap=True, jog=0.5, custom=('s',))
    drawing.mos(prefix + '.xp', x_p, y, gate='bot', sd='bot', jog=-0.5, custom=('s',))
    drawing.tap('ntap1', x_p + 1.6, y, 'vdd', 'down')
    drawing.box('nwell', x_p - 0.4, y - 0.4, x_p + 2.9, y + 1.4)
    w = drawing.devices[prefix + '.xn'].w
    drawing.box('m1', cx - 1.43, y + w - 0.2, cx + 1.43, y + w + 0.15)
    stack_y = y + w + 1.0
    drawing.box('m1', cx - 0.2, y + w, cx + 0.2, stack_y)
    drawing.stack(cx, stack_y, 'm1', 'tm1')
    drawing.box('tm1', cx - TM_WIDTH / 2, stack_y - 1.0, cx + TM_WIDTH / 2, top)


def draw_small_cap(drawing, name, x, y, direction):
    """A cap_cmim whose plates come down to Metal2 on either side: top plate right, bottom plate left."""
    device = drawing.cap(name, x, y)
    top_net, bottom_net = device.nets
    middle = y + device.l / 2
    right = x + device.w + 0.6
    drawing.box('tm1', x + device.w - 2.0, middle - 1.0, right + 2.6, middle + 1.0)
    drawing.stack(right + 1.6, middle, 'm2', 'tm1')
    drawing.pin(top_net, right + 1.6, middle, direction, via1=False)
    drawing.box('m5', x - 2.6, middle - 1.0, x - 0.5, middle + 1.0)
    drawing.stack(x - 1.6, middle, 'm2', 'm5')
    drawing.pin(bottom_net, x - 1.6, middle, direction, via1=False)


def build_src(layout, schematic, centres, slice_width):
    subckts = read_netlist(schematic)
    devices = list(flatten(subckts, 'kauri_src'))
    ports = subckts['kauri_src'][0]
    drawing = Drawing(layout, 'kauri_src', devices, ports)
    switches = [('xs1a1', centres[1]), ('xs2a', centres[2]), ('xs1a2', centres[3]),
                ('xs1b1', slice_width + centres[1]), ('xs2b', slice_width + centres[2]),
                ('xs1b2', slice_width + centres[3])]
    dump_x = 2 * slice_width + centres[0]
    switches.append(('xs2d', dump_x))
    middle = slice_width
    edge = {}

    # mirror array, outputs 1 (A) and 2 (B) as A B B A over B A A B, cascodes above their units
    unit = drawing.devices['xu1a.xm']
    cascode = drawing.devices['xc1a.xm']
    dummies = [drawing.dummy(f'xdu{k}', 'sg13_lv_pmos', unit.w, unit.l, 'vdd') for k in range(3)]
    dummy_cascodes = [drawing.dummy(f'xdc{k}', 'sg13_lv_pmos', cascode.w, cascode.l, 'vdd') for k in range(3)]
    pitch = unit.l + 0.68 + 0.9
    array_x = middle - 3 * pitch

    def array_row(names):
        def row(dr, y):
            dr.tap('ntap1', array_x - 2.2, y, 'vdd', 'up')
            for k, name in enumerate(names):
                width = dr.width(name)
                dr.mos(name, array_x + k * pitch + (pitch - 0.9 - width) / 2, y, gate='bot')
            dr.tap('ntap1', array_x + 6 * pitch + 0.4, y, 'vdd', 'up')
            dr.box('nwell', array_x - 2.6, y - 0.4, array_x + 6 * pitch + 1.8, y + unit.w + 0.4)
        return row

    unit_row_1 = array_row(['xui.xm', 'xu1a.xm', 'xu2a.xm', 'xu2b.xm', 'xu1b.xm', 'xub.xm'])
    cascode_row_1 = array_row(['xci.xm', 'xc1a.xm', 'xc2a.xm', 'xc2b.xm', 'xc1b.xm', dummy_cascodes[0]])
    unit_row_2 = array_row([dummies[0], 'xu2c.xm', 'xu1c.xm', 'xu1d.xm', 'xu2d.xm', dummies[1]])
    cascode_row_2 = array_row([dummy_cascodes[1], 'xc2c.xm', 'xc1c.xm', 'xc1d.xm', 'xc2d.xm', dummy_cascodes[2]])

    # drivers and bias, pmos above nmos on one gate net
    gates = ['xipd', ('xn1a', 2), 'xe1a', 'xp1a', ('xn1b', 2), 'xe1b', 'xp1b', 'tap', ('xreq', 2),
             ('xn2a', 2), 'xe2a', 'xp2a', ('xn2b', 2), 'xe2b', 'xp2b', 'tap', ('xn2d', 3), 'xe2d', 'xp2d',
             ('xrq', 2), ('xrp', 2), 'xrd', 'tap']
    columns = []
    for gate in gates:
        if gate == 'tap':
            columns.append('tap')
        elif isinstance(gate, str):
            columns.append((gate + '.xp', gate + '.xn'))
        else:
            columns += [(f'{gate[0]}.xp{c}', f'{gate[0]}.xn{c}') for c in 'abc'[:gate[1]]]
    logic_x = middle - 25.0
    bias_x = logic_x - 22.0

    def logic_row(dr, y, which):
        x = logic_x
        for column in columns:
            if column == 'tap':
                kind, net = ('ntap1', 'vdd') if which == 0 else ('ptap1', 'vss')
                dr.tap(kind, x + 0.4, y, net, 'up' if which == 0 else 'down')
                x += 2.2
                continue
            name = column[which]
            widest = max(dr.width(n) for n in column)
            dr.mos(name, x + (widest - dr.width(name)) / 2, y, gate='bot' if which == 0 else 'top')
            x += widest + 0.7
        return x

    def row_nmos(dr, y):
        place_row(dr, y, [('ptap1', {'net': 'vss'}), 'xclamp_nb', 'xnd', 'xnb', ('ptap1', {'net': 'vss'})],
                  bias_x, gate='top')
        logic_row(dr, y, 1)

    def row_pmos(dr, y):
        place_row(dr, y, [('ntap1', {'net': 'vdd'}), 'xclamp_ib', 'xclamp_bc', 'xpb', ('ntap1', {'net': 'vdd'})],
                  bias_x, gate='bot')
        x = logic_row(dr, y, 0)
        dr.box('nwell', bias_x - 0.3, y - 0.4, x + 0.3, y + 1.6)
        draw_small_cap(dr, 'xfbc', x + 4.0, y, 'down')

    def row_switches(dr, y):
        top = y + 4.5
        for name, cx in switches:
            draw_switch(dr, name, cx, y, top)
        if dr is drawing:
            edge['top'] = top

    main = Stack(drawing, None, guarded=('out1', 'out2', 'x1', 'x2', 'pd2'))
    main.build(0.0, ['channel', row_nmos, 'channel', row_pmos, 'channel', unit_row_2, 'channel', cascode_row_2,
                     'channel', unit_row_1, 'channel', cascode_row_1, 'channel', row_switches])
    top = edge['top']

    # dump unit beside the slices, drawn as a c2 unit whose stub meets the dump switch's wire
    def row_dump(dr, y):
        cap_y = draw_unit(dr, dump_x, y, 'xcdump', 'xdin', 'xrst')
        for side in (-1, 1):
            dr.box('m5', dump_x + side * 25.77 / 2, cap_y - 0.6, dump_x + side * CAP_PITCH / 2 + side * 1.5,
                   cap_y + 26.37)
            draw_shield(dr, dump_x + side * CAP_PITCH / 2, cap_y, 25.77)
        tab_x = dump_x - 25.77 / 2 - 2.0
        dr.box('m5', tab_x - 0.8, cap_y + 10.0, tab_x + 1.4, cap_y + 12.0)
        dr.stack(tab_x, cap_y + 11.0, 'm2', 'm5')
        dr.pin('vss', tab_x, cap_y + 11.0, 'up', via1=False)

    dump = Stack(drawing, (2 * slice_width + 1.0, dump_x + CAP_PITCH))
    dump.build(top + STUB + 30.0, [row_dump, 'channel'])
    drawing.check_complete()
    box = drawing.cell.dbbox()
    labelled = draw_routes(drawing, [main, dump], (box.left + 1.0, box.right - 1.0))
    for name, cx in switches[:-1]:
        net = drawing.devices[name + '.xn'].nets[2]
        drawing.label('tm1', net, cx, top - 0.5)
    missing = set(ports) - labelled - {'c1a', 'c1b', 'c2a', 'c2b'}
    if missing:
        raise SystemExit(f'kauri_src: ports without a track: {missing}')
    return drawing, top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout'
    os.makedirs(out, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    slice_drawing, centres, slice_width = build_slice(layout, 'cells/kauri_slice.sp')
    write(layout, slice_drawing.cell, f'{out}/kauri_slice.gds')
    src_drawing, src_top = build_src(layout, 'cells/kauri_src.sp', centres, slice_width)
    write(layout, src_drawing.cell, f'{out}/kauri_src.gds')
    core = layout.create_cell('kauri_core')
    core.insert(pya.DCellInstArray(src_drawing.cell.cell_index(), pya.DTrans()))
    core.insert(pya.DCellInstArray(slice_drawing.cell.cell_index(), pya.DTrans(pya.DVector(0, src_top))))
    write(layout, core, f'{out}/kauri_core.gds')


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


if __name__ == '__main__':
    main()
