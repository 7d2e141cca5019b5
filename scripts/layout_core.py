# sigrail core layout

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout')


def stop(message):
    print(f'layout_core: {message}', file=sys.stderr)
    sys.exit(1)


try:
    import klayout.db as db
except ImportError:
    import pya as db

# load the kit's PCells
if not os.environ.get('PDK_ROOT'):
    stop('PDK_ROOT is not set, so the SG13G2 PCells cannot be loaded')
sys.path += [os.path.join(KIT, 'python'), os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]
try:
    import sg13g2_pycell_lib  # noqa: F401
except ImportError as error:
    stop(f'the SG13G2 PCell library is missing under {KIT} ({error})')
if db.Library.library_by_name('SG13_dev') is None:
    stop('the SG13G2 PCell library SG13_dev did not register')

# placement table
# The pass array is MP's fingers in two mirrored rows about the VOUT strap; each entry is
# (device, fingers, row), and every device's fingers must add up to its ng.
PASS = [('XPASS.XMP', 20, 0), ('XPASS.XMP', 30, 0), ('XPASS.XMP', 50, 1)]

# Rows from the bottom up, devices left to right. A tuple is a matched group drawn as unit
# devices in the order of its pattern, where each letter is one unit of the device at that
# place in the alphabet and d is a dummy tied to the bulk.
ROWS = [
    ['XBUF.XMSENSECLAMP', 'XBUF.XMSENSECLAMPEN', 'XBUF.XMNB', 'XBUF.XMRD', 'XBUF.XMNF', 'XBUF.XMRF', 'XBUF.XMSR', 'XBUF.XMSN', 'XBUF.XMBC',
     'XBUF.XMRP', 'XBUF.XMGB', 'XBUF.XMPD', 'XBUF.XMS', (('XBUF.XMA', 'XBUF.XMF'), 'dABBAd'),
     'XBUF.XMSTARTM8', 'XBUF.XMKNEE', 'XBUF.XMBOOSTD', 'XBUF.XMPD2', 'XBUF.XMBOOSTEN'],
    ['XBUF.XMREFN', 'XBUF.XMGATE', 'XBUF.XMBASE', 'XBUF.XMCG', 'XBUF.XMSLOPE'],
    ['XPASS.XMREP', 'XPASS.XMOFF', 'XBUF.XMSENSEOFF', 'XBUF.XMPB', 'XBUF.XMPC', 'XBUF.XMPG', 'XBUF.XMPU',
     (('XBUF.XMPF', 'XBUF.XMPL'), 'dBBABBd'), 'XZC.XRC', 'XBUF.XCAB', 'XPASS.XM8A', 'XPASS.XM8B',
     'XPASS.XM8C', 'XPASS.XM8D', 'XBUF.XMREFP', 'XBUF.XMGATEFEED', 'XBUF.XMMIRD', 'XBUF.XMMIRO'],
    ['XBUF.XCMILLER', 'XBUF.XCSTART', 'XBUF.XRSTART', 'XBUF.XRSTARTSINK', 'XBUF.XMSTARTP', 'XBUF.XMSTARTOFF', 'XBUF.XMRUNP', 'XBUF.XMREFOFF',
     'XBUF.XMMILLERP1', 'XBUF.XMMILLERP2', 'XBUF.XMSTARTN', 'XBUF.XMSTARTLATCH', 'XBUF.XMRUNN', 'XBUF.XMMILLERN2',
     'XBUF.XMMILLERN1', 'XBUF.XMSTARTENABLE', 'XBUF.XMGNHOLD', 'XPASS.XRSOFT', 'XBUF.XRGN',
     'XPASS.XCSOFT', 'XBUF.XMSTARTSINK', 'XBUF.XMMILLER', 'XBUF.XCS', 'XPASS.XCB', 'XBUF.XMRPCAP', 'XBUF.XMRPECO', 'XBUF.XMRPSW', 'XBUF.XMFASTBN', 'XBUF.XMFASTBP'],
    ['XPASS.XMLREP', 'XPASS.XMLPU', 'XBUF.XMRISEKNEE', 'XBUF.XMRISEKNEE2', 'XBUF.XMRISEECO', 'XBUF.XMRISEOFF',
     'XBUF.XMRISEP', 'XBUF.XMPULLP', 'XBUF.XMPU2', 'XPASS.XMLCAS', 'XPASS.XMLLEVEL', 'XPASS.XMLD',
     'XPASS.XMLS', 'XPASS.XMLT', 'XBUF.XMRISE', 'XBUF.XMRISEC', 'XBUF.XMRISEN', 'XBUF.XMPULLN', 'XPASS.XRT'],
]

# capacitors left of the pass array
SIDE = ['XZC.XCC', 'XBUF.XCF']

CELL = 'core'
SOURCES = ['pass_fvf', 'ffvf_buf', 'rc_net', 'core']
GDS = os.path.join(ROOT, 'build', 'layout', 'core.gds')
PNG = os.path.join(ROOT, 'doc', 'core_layout.png')

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Metal5': (67, 0), 'TopMetal1': (126, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0),
    'EXTBlock': (111, 0), 'PolyRes': (128, 0),
}
LABEL = {'Metal3': ((30, 25), (30, 2)), 'Metal4': ((50, 25), (50, 2))}

QUIET = ('VD', 'VA_P', 'VA_B')  # nets given a free track on either side

GAP = 0.6           # between the outlines of neighbouring devices in a row
TAP_EVERY = 12.0    # most row length between substrate or well ties
TRACK = 0.6         # track pitch in a channel
TRUNK = 1.0         # pitch of the signal trunks
POWER_TRUNK = 8.0   # width of the VIN and VOUT trunks
SEGMENT = 25.0      # longest straight length of a resistor

MOS = {'sg13_hv_pmos': 'pmosHV', 'sg13_hv_nmos': 'nmosHV', 'sg13_lv_pmos': 'pmos', 'sg13_lv_nmos': 'nmos'}


# netlist
def value(text):
    scale = {'f': 1e-9, 'p': 1e-6, 'n': 1e-3, 'u': 1.0, 'm': 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_netlist():
    subckts = {}
    for name in SOURCES:
        lines = []
        for line in open(os.path.join(ROOT, 'spice', f'{name}.sp')):
            line = line.split('$')[0].rstrip()
            if line.startswith('+') and lines:
                lines[-1] += ' ' + line[1:]
            elif line and not line.startswith('*'):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == '.subckt':
                current = words[1]
                subckts[current] = (words[2:], [])
            elif words[0].lower() == '.ends':
                current = None
            elif current:
                subckts[current][1].append(words)
    devices = {}
    skipped = []

    def flatten(cell, nets, prefix):
        for words in subckts[cell][1]:
            name = words[0]
            nodes = [word for word in words[1:] if '=' not in word]
            params = dict(word.split('=') for word in words[1:] if '=' in word)
            model, nodes = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
            if name[0] in 'Cc':
                skipped.append(prefix + name)
            elif model in subckts:
                flatten(model, dict(zip(subckts[model][0], nodes)), prefix + name + '.')
            else:
                devices[prefix + name] = {'model': model, 'nets': nodes, 'params': params}

    ports = subckts[CELL][0]
    flatten(CELL, {port: port for port in ports}, '')
    return ports, devices, skipped


# layout primitives
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell(CELL)
index = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, mirror=False, **params):
    cell = ly.create_cell(name, 'SG13_dev', params)
    if cell is None:
        stop(f'the kit has no PCell {name}')
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, mirror, x, y)))
    return cell


def shapes(cell, layer):
    found = []
    for shape in cell.each_shape(ly.layer(*LAYERS[layer])):
        if shape.is_box() or shape.is_polygon():
            found.append(shape.dbbox())
    return sorted(found, key=lambda b: (b.left, b.bottom))


METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']


def via(bottom, upper, x, y, rows=1, columns=1):
    pcell('via_stack', x, y, b_layer=bottom, t_layer=upper, vn_rows=rows, vn_columns=columns)

    # pad the metals passed through up to their minimum area
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        box(metal, x - 0.15, y - 0.26, x + 0.15, y + 0.26)


def via_count(length):
    return max(1, int((length - 0.15) / 0.41))


# device builders
# Each draws at (x, y) and returns its outline about that point and its pins as (net, x, y),
# each with an M2 landing.
def mos(device, w, l, ng, nets, x, y):
    model = device['model']
    cell = pcell(MOS[model], x, y, w=f'{w:g}u', l=f'{l:g}u', ng=str(ng))
    stripes = shapes(cell, 'Metal1')
    gates = shapes(cell, 'GatPoly')
    active = cell.dbbox_per_layer(ly.layer(*LAYERS['Activ']))
    drain, gate, source = nets[0], nets[1], nets[2]
    pins = []
    finger = w / ng
    height = min(0.25, finger / 2)
    for number, stripe in enumerate(stripes):
        sx = x + stripe.center().x
        via('Metal1', 'Metal2', sx, y + height)
        box('Metal1', sx - 0.145, y + height - 0.18, sx + 0.145, y + height + 0.18)
        pins.append((source if number % 2 == 0 else drain, sx, y + height))

    # gate strap below the active area, contacted at the left
    pad = active.left - 0.45
    right = max(g.right for g in gates)
    box('GatPoly', x + pad - 0.15, y - 0.52, x + right, y - 0.16)
    top.shapes(index['Cont']).insert(db.DBox(x + pad - 0.08, y - 0.45, x + pad + 0.08, y - 0.29))
    box('Metal1', x + pad - 0.16, y - 0.53, x + pad + 0.16, y - 0.21)
    via('Metal1', 'Metal2', x + pad, y - 0.37)
    pins.append((gate, x + pad, y - 0.37))
    outline = cell.dbbox()
    return min(outline.left, pad - 0.3), -0.8, outline.right, outline.top, pins


def tap(net, well, x, y):
    pcell('ntap1' if well else 'ptap1', x, y, w='1u', l='1u')
    via('Metal1', 'Metal2', x + 0.5, y + 0.5)
    return -0.3, -0.3, 1.3, 1.3, [(net, x + 0.5, y + 0.5)]


def resistor(device, nets, x, y):
    w = value(device['params']['w'])
    length = value(device['params']['l'])
    segments = max(2, math.ceil(length / SEGMENT))
    segments += segments % 2

    # Magic counts each bend as 2 w + ps of length, so the straight pieces give up that much.
    piece = round((length - (segments - 1) * (2 * w + 0.18)) / segments / 0.005) * 0.005
    model = 'rppd' if 'rppd' in device['model'] else 'rhigh'
    cell = pcell(model, x, y, w=f'{w:g}u', l=f'{piece:g}u', b=str(segments - 1))
    heads = shapes(cell, 'Metal1')

    # Add EXTBlock if the PCell left it out, because extraction reads the resistor by it.
    if not shapes(cell, 'EXTBlock'):
        body = cell.dbbox_per_layer(ly.layer(*LAYERS['PolyRes']))
        box('EXTBlock', x + body.left - 0.2, y + body.bottom - 0.6, x + body.right + 0.2, y + body.top + 0.2)
    pins = []
    for net, head in zip(nets[:2], heads):
        via('Metal1', 'Metal2', x + head.center().x, y + head.center().y)
        pins.append((net, x + head.center().x, y + head.center().y))
    outline = cell.dbbox()
    return outline.left, outline.bottom, outline.right, outline.top, pins


def mim(device, nets, x, y, exit='Metal2'):
    w = value(device['params']['w'])
    length = value(device['params']['l'])
    pcell('cmim', x, y, w=f'{w:g}u', l=f'{length:g}u')

    # top plate out on TopMetal1, bottom plate on a Metal5 tab, below the plate or above it
    upper, lower = x + w / 2 + 2.0, x + w / 2 - 2.0
    side = -1 if exit == 'Metal2' else 1
    edge = y if side < 0 else y + length
    pin = edge + side * 2.8
    via(exit, 'TopMetal1', upper, pin)
    box('TopMetal1', upper - 0.9, pin + side * 0.82, upper + 0.9, edge - side * 1.0)
    via(exit, 'Metal5', lower, pin)
    box('Metal5', lower - 0.5, pin + side * 0.4, lower + 0.5, edge - side * 0.1)
    return -0.6, -3.8, w + 0.6, length + 0.6, [(nets[0], upper, pin), (nets[1], lower, pin)]


# row contents
def expand(row, devices):
    items = []
    for entry in row:
        if isinstance(entry, str):
            items.append((entry, devices[entry], None))
            continue
        names, pattern = entry
        for letter in pattern:
            if letter == 'd':
                items.append(('dummy', devices[names[0]], pattern.count('A')))
            else:
                name = names[ord(letter) - ord('A')]
                items.append((name, devices[name], pattern.count(letter)))
    return items


def unit_size(device, count):
    params = device['params']
    w, l, ng = value(params['w']), value(params['l']), int(params.get('ng', '1'))
    if count:
        if ng % count == 0:
            w, ng = w / count, ng // count
        elif ng == 1:
            w = w / count
        else:
            stop(f'cannot split ng={ng} into {count} units')
    finger = w / ng
    if finger < 0.3 - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        stop(f'finger width {finger:g} um draws a broken device')
    return round(w, 4), l, ng


def draw_row(items, base, channel):
    # ties open every run of MOS on one bulk net, recur along it and close it
    plan = []
    since_tap = TAP_EVERY
    run = None
    opened = 0
    for name, device, count in items:
        model = device['model']
        bulk = (device['nets'][3], 'pmos' in model) if model in MOS else None
        if run is not None and bulk != run:
            plan += [('tap', run, None, opened), ('gap', None, None, opened)]
            run = None
        if bulk is not None and (bulk != run or since_tap >= TAP_EVERY):
            opened += bulk != run
            plan.append(('tap', bulk, None, opened))
            since_tap = 0.0
        run = bulk
        plan.append((name, device, count, opened))
        since_tap += 3.0
    if run is not None:
        plan.append(('tap', run, None, opened))

    pins, wells, extent = [], [], [0.0, 0.0]
    x = 0.0
    for name, device, count, opened in plan:
        if name == 'gap':
            x += 3.0
            continue
        if name == 'tap':
            net, well = device
            left, bottom, right, height, new = tap(net, well, x + 0.3, base + 0.3)
            wells.append((opened, net if well else None, x, x + 1.6, False))
            x += 1.6 + GAP
        else:
            model = device['model']
            nets = list(device['nets'])
            if name == 'dummy':
                nets = [nets[3]] * 4
            if model in MOS:
                w, l, ng = unit_size(device, count)
                cell = ly.create_cell(MOS[model], 'SG13_dev',
                                      {'w': f'{w:g}u', 'l': f'{l:g}u', 'ng': str(ng)})
                shift = 1.0 - cell.dbbox().left
                left, bottom, right, height, new = mos(device, w, l, ng, nets, x + shift, base + 0.8)
                wells.append((opened, nets[3] if 'pmos' in model else None, x, x + shift + right, '_hv_' in model))
                x += shift + right + GAP
                height += 0.8
            elif model in ('rppd', 'rhigh'):
                left, bottom, right, height, new = resistor(device, nets, x + 0.3, base + 0.8)
                x += 0.3 + right + GAP + 1.0
                height += 0.8
            else:
                left, bottom, right, height, new = mim(device, nets, x + 0.6, base + 3.8)
                x += 0.6 + right + GAP + 2.4
                height += 3.8
        pins += [(net, px, py, channel) for net, px, py in new]
        extent[1] = max(extent[1], height)
    return x, extent[1], pins, wells


def main():
    ports, devices, skipped = read_netlist()
    print(f'layout_core: {len(devices)} devices in {CELL}, {len(skipped)} wire-load capacitors left out')
    placed = {name for name, _, _ in PASS} | set(SIDE)
    for row in ROWS:
        for entry in row:
            placed.update([entry] if isinstance(entry, str) else entry[0])

    # check what the drawing cannot follow
    substrate = set()
    for device in devices.values():
        if device['model'] in MOS and 'nmos' in device['model']:
            substrate.add(device['nets'][3])
        elif device['model'] in ('rppd', 'rhigh'):
            substrate.add(device['nets'][2])
    if len(substrate) > 1:
        stop(f'the substrate would join the nets {sorted(substrate)}')
    for name, device in devices.items():
        if device['model'] not in list(MOS) + ['rppd', 'rhigh', 'cap_cmim']:
            stop(f'{name} is a {device["model"]}, which the script does not draw')
        if device['params'].get('m', '1') != '1':
            stop(f'{name} has m={device["params"]["m"]}; repeat the device instead')
    missing = sorted(set(devices) - placed)
    extra = sorted(placed - set(devices))
    if missing or extra:
        stop(f'placement table and netlist differ: not placed {missing}, not in the netlist {extra}')

    # pass array
    fingers = {}
    for name, count, _ in PASS:
        fingers[name] = fingers.get(name, 0) + count
    sizes = set()
    for name, count in fingers.items():
        params = devices[name]['params']
        ng = int(params['ng'])
        if count != ng:
            stop(f'{name} has ng={ng} but the pass array draws {count} fingers')
        sizes.add((round(value(params['w']) / ng, 4), value(params['l'])))
    if len(sizes) != 1:
        stop(f'pass array fingers differ in size: {sorted(sizes)}')
    finger, length = sizes.pop()
    print(f'layout_core: pass array of {sum(fingers.values())} fingers, {finger:g} um by {length:g} um')
    pins, power = draw_pass(devices, finger, length)

    # capacitors beside the pass array, reaching up to the first channel on M4
    x = power['x0'] - 3.0
    for name in SIDE:
        device = devices[name]
        w = value(device['params']['w'])
        x -= w + 0.6
        new = mim(device, device['nets'], x, 0.6, exit='Metal4')[4]
        pins += [(net, px, py, 'M4') for net, px, py in new]
        x -= 0.6 + GAP + 2.4

    # rows and channels
    # Tracks of a channel hold the nets of the row above it, and those of the pass array's gates
    # in the first channel.
    rows = [expand(row, devices) for row in ROWS]
    y = power['top'] + 1.5
    right_edge = power['right']
    row_pins = []
    for number, items in enumerate(rows):
        nets = set()
        for name, device, _ in items:
            nets.update(device['nets'] if device['model'] in MOS else device['nets'][:2])
        if number == 0:
            nets.update(net for net, _, _, _ in pins)
        channel = (y, y + (len(nets) + len(nets & set(QUIET))) * TRACK + 1.0)
        base = channel[1] + 1.5
        width, height, new, wells = draw_row_at(items, base, right_edge, number)
        row_pins.append((channel, new))
        y = base + height + 1.5
        draw_wells(wells, base, height)
    row_pins[0][1].extend(pins)
    route(row_pins, power, ports)


def draw_row_at(items, base, right_edge, number):
    """Draw a row in its own cell from x = 0, then place it against the right edge."""
    global top
    main_cell, top = top, ly.create_cell(f'row{number}')
    width, height, pins, wells = draw_row(items, base, number)
    holder, top = top, main_cell
    shift = right_edge - width
    top.insert(db.DCellInstArray(holder.cell_index(), db.DCplxTrans(1, 0, False, shift, 0)))
    pins = [(net, x + shift, y, channel) for net, x, y, channel in pins]
    wells = [(opened, net, left + shift, right + shift, thick) for opened, net, left, right, thick in wells]
    return width, height, pins, wells


def draw_wells(wells, base, height):
    # NWell over each run of PMOS on one bulk net, thick oxide over every run of MOS
    runs = {}
    for opened, net, left, right, thick in wells:
        run = runs.setdefault(opened, [net, left, right, thick])
        run[2], run[3] = right, run[3] or thick
    for net, left, right, thick in runs.values():
        if net is not None:
            box('NWell', left - 0.6, base - 0.5, right + 0.6, base + height + 0.4)
        if thick:
            box('ThickGateOx', left - 0.6, base - 0.5, right + 0.6, base + height + 0.4)


def draw_pass(devices, finger, length):
    # strap arithmetic at 10 mA, 0.110 ohm/sq in M1 and 0.088 ohm/sq in M2 to M4
    # A row is 40 um long. Each S or D stripe carries about 0.2 mA in M1 and M2 side by side
    # (2.7 ohm over 10 um), 0.27 mV at its far end. The VOUT strap (M2 and M3, 6 um) is 0.30 ohm
    # end to end, 1.5 mV for 10 mA picked up evenly. Each VIN strap (M2 and M3, 5 um) is 0.35 ohm,
    # 0.9 mV for its 5 mA, and the 8 um M4 trunk adds 0.20 ohm, 1.0 mV, up to the VIN label at
    # the VOUT strap's height. The worst path from a finger to the labels is 3.9 mV.
    pitch = length + 0.38
    rows = {}
    for name, count, row in PASS:
        rows.setdefault(row, []).append((devices[name], count))
    per_row = max(sum(count for _, count in sections) for sections in rows.values())
    span = per_row * pitch + 0.3 + (max(len(s) for s in rows.values()) - 1) * 1.0
    x0 = 3.0
    x1 = x0 + span
    vin_bar, gap_gate, gap_out, vout_bar = 5.0, 1.3, 1.0, 6.0
    center = vin_bar + gap_gate + finger + gap_out + vout_bar / 2
    pins = []
    exits = {}

    for row, sections in sorted(rows.items()):
        sign = 1 if row == 0 else -1

        def at(local):
            return center - sign * (vout_bar / 2 + gap_out + finger - local)

        x = x0
        for number, (device, count) in enumerate(sections):
            nets = device['nets']
            cell = pcell('pmosHV', x, at(0.0), mirror=sign < 0, w=f'{finger * count:g}u',
                         l=f'{length:g}u', ng=str(count))
            stripes = shapes(cell, 'Metal1')
            gates = shapes(cell, 'GatPoly')
            for k, stripe in enumerate(stripes):
                sx = x + stripe.center().x
                via('Metal1', 'Metal2', sx, at(finger / 2), rows=via_count(finger - 0.1))
                if k % 2 == 0:
                    box('Metal2', sx - 0.1, at(0.0), sx + 0.1, center - sign * (center - vin_bar + 0.1))
                    box('Metal2', sx - 0.1, at(0.0), sx + 0.1, at(finger))
                else:
                    box('Metal2', sx - 0.1, at(0.0), sx + 0.1, center - sign * (vout_bar / 2 - 0.1))

            # gate strap, one contact a finger
            low, high = at(-0.52), at(-0.16)
            first, last = x + gates[0].left, x + gates[-1].right
            box('GatPoly', first, low, last, high)
            for gate in gates:
                gx = x + gate.center().x
                top.shapes(index['Cont']).insert(db.DBox(gx - 0.08, min(at(-0.45), at(-0.29)),
                                                         gx + 0.08, max(at(-0.45), at(-0.29))))
            line = (at(-0.53), at(-0.21))
            if number == 0 and len(sections) > 1:
                side = x0 - 1.5
            elif number == len(sections) - 1:
                side = x1 + 1.5
            else:
                stop('a middle section of the pass array has no way out for its gate')
            box('Metal1', min(first, side - 0.16), line[0], max(last, side + 0.16), line[1])
            via('Metal1', 'Metal4', side, at(-0.37))
            if exits.setdefault(side, (nets[1], []))[0] != nets[1]:
                stop('two gate nets of the pass array leave on the same side')
            exits[side][1].append(at(-0.37))
            x += count * pitch + 1.0

    # straps and ties
    top_edge = 2 * center
    for low in (0.0, top_edge - vin_bar):
        box('Metal2', x0 - 0.5, low, x1 + 0.5, low + vin_bar)
        box('Metal3', x0 - 0.5, low, x1 + 4.0 + POWER_TRUNK, low + vin_bar)
        via('Metal2', 'Metal3', (x0 + x1) / 2, low + vin_bar / 2,
            rows=via_count(vin_bar - 0.3), columns=via_count(x1 - x0))
        for tx in range(int((x1 - x0 - 1.0) / 4.0) + 1):
            px = x0 + tx * 4.0
            pcell('ntap1', px, low + vin_bar / 2 - 0.5, w='1u', l='1u')
            via('Metal1', 'Metal2', px + 0.5, low + vin_bar / 2, rows=2)
    box('Metal2', x0 - 0.5, center - vout_bar / 2, x1 + 0.5, center + vout_bar / 2)
    trunk_vin = x1 + 3.0
    trunk_vout = trunk_vin + POWER_TRUNK + 1.0
    box('Metal3', x0 - 0.5, center - vout_bar / 2, trunk_vout + 4.0, center + vout_bar / 2)
    via('Metal2', 'Metal3', (x0 + x1) / 2, center, rows=via_count(vout_bar - 0.3), columns=via_count(x1 - x0))
    box('NWell', x0 - 1.0, 0.5, x1 + 1.0, top_edge - 0.5)
    box('ThickGateOx', x0 - 1.0, 0.5, x1 + 1.0, top_edge - 0.5)

    # gate exits rise on M4 to the first channel
    for side, (net, ys) in exits.items():
        pins.append((net, side, min(ys), 'M4'))
    return pins, {'top': top_edge, 'right': x1 + 1.8, 'center': center, 'vin_bar': vin_bar,
                  'vout_bar': vout_bar, 'trunk_vin': trunk_vin, 'trunk_vout': trunk_vout, 'x0': x0, 'x1': x1}


def route(row_pins, power, ports):
    """Drop every pin on M2 (M4 for the pass array's gates) to its net's M3 track, and join a
    net's tracks in several channels with an M4 trunk just right of its pins."""
    trunk = {'VIN': power['trunk_vin'] + POWER_TRUNK / 2, 'VOUT': power['trunk_vout'] + 2.0}
    tracks, spans, reach = [], {}, {}
    for channel, pins in row_pins:
        track = {}
        slot = 0
        for net in sorted({net for net, _, _, _ in pins}, key=lambda n: (n not in QUIET, n)):
            track[net] = channel[1] - 0.8 - slot * TRACK
            slot += 2 if net in QUIET else 1
        tracks.append(track)
        for net, x, y, kind in pins:
            spans.setdefault(net, []).append(track[net])
            reach[net] = max(reach.get(net, x), x)

    # trunk columns, clear of each other and of the pass array's gate exits
    taken = [(x, min(y, track[net]), max(y, track[net]))
             for (channel, pins), track in zip(row_pins, tracks) for net, x, y, kind in pins if kind == 'M4']
    limit = power['trunk_vin'] - 0.8
    # M4 already drawn (the capacitors' exit vias pass through it), which a trunk must clear as well
    drawn = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS['Metal4'])))
    for net in sorted(spans, key=lambda n: -len(set(spans[n]))):
        if net in trunk or len(set(spans[net])) < 2:
            continue
        low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
        start = min(reach[net] + 0.8, limit)
        for step in range(400):
            x = start - 0.5 * step
            clear = db.Region(db.DBox(x - 0.5, low - 0.3, x + 0.5, high + 0.3).to_itype(ly.dbu))
            if all(abs(x - other) >= TRUNK or high < bottom or low > top_ for other, bottom, top_ in taken) \
                    and clear.interacting(drawn).is_empty():
                break
        trunk[net] = x
        taken.append((x, low, high))

    for (channel, pins), track in zip(row_pins, tracks):
        for net, x, y, kind in pins:
            ty = track[net]
            metal = 'Metal4' if kind == 'M4' else 'Metal2'
            box(metal, x - 0.1, min(y, ty) - 0.15, x + 0.1, max(y, ty) + 0.15)
            if kind == 'M4':
                via('Metal3', 'Metal4', x, ty)
            else:
                via('Metal2', 'Metal3', x, ty)
        for net in track:
            xs = [x for n, x, _, _ in pins if n == net]
            ends = xs + ([trunk[net]] if net in trunk else [])
            low, high = min(ends) - 0.2, max(max(ends) + 0.2, min(ends) + 0.6)
            box('Metal3', low, track[net] - 0.15, high, track[net] + 0.15)
            if net in trunk:
                columns = 8 if net in ('VIN', 'VOUT') else 1
                via('Metal3', 'Metal4', trunk[net], track[net], columns=columns)

    # power trunks reach the straps
    center = power['center']
    spans.setdefault('VIN', []).extend([power['vin_bar'] / 2, 2 * center - power['vin_bar'] / 2])
    spans.setdefault('VOUT', []).append(center)
    for low in (power['vin_bar'] / 2, 2 * center - power['vin_bar'] / 2):
        via('Metal3', 'Metal4', trunk['VIN'], low, rows=via_count(power['vin_bar'] - 0.4),
            columns=via_count(POWER_TRUNK - 0.4))
    via('Metal3', 'Metal4', trunk['VOUT'], center, rows=via_count(power['vout_bar'] - 0.4), columns=8)
    for net, ys in spans.items():
        if net not in trunk:
            continue
        half = POWER_TRUNK / 2 if net == 'VIN' else 2.0 if net == 'VOUT' else 0.2
        low = min(ys) - (power['vin_bar'] / 2 if net == 'VIN' else 0.3)
        box('Metal4', trunk[net] - half, low, trunk[net] + half, max(ys) + 0.3)

    # port labels
    for port in ports:
        if port not in spans:
            stop(f'port {port} reaches no device')
        if port == 'VIN':
            spot = (trunk['VIN'], center)
        elif port == 'VOUT':
            spot = (trunk['VOUT'], center)
        elif port in trunk:
            spot = (trunk[port], min(spans[port]))
        else:
            spot = (reach[port], spans[port][0])
        text, pin = LABEL['Metal4' if port in trunk else 'Metal3']
        top.shapes(ly.layer(*text)).insert(db.DText(port, db.DTrans(db.DVector(*spot))))
        top.shapes(ly.layer(*pin)).insert(db.DBox(spot[0] - 0.1, spot[1] - 0.1, spot[0] + 0.1, spot[1] + 0.1))


def finish():
    """Flatten, and drop the PCells' own texts, which would name nets of their own."""
    top.flatten(-1, True)
    for layer in ly.layer_indexes():
        if ly.get_info(layer).datatype == 25:
            continue
        texts = [shape for shape in top.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            top.shapes(layer).erase(shape)


def picture():
    try:
        import klayout.lay as lay
    except ImportError:
        import pya as lay
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(KIT, 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 900)
    print(f'layout_core: wrote {PNG}')


if __name__ == '__main__':
    main()
    finish()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    ly.write(GDS)
    print(f'layout_core: wrote {GDS}')
    picture()
