# ============================================================================
# core.py               layout of dhp_mult and dhp_cmfb
# ============================================================================

import sys
import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes (um), as in the schematics under cells/
# ----------------------------------------------------------------------------
# Each pair is (W, L) of one instance. Most devices are drawn in units of two
# fingers around one drain, so a copy of W in u units has fingers of W / 2u.
# Copies written with m= become more units of the same finger.
SUB       = (16, 0.15)      # xm1-xm4, two units each
FOLLOW    = (16, 0.15)      # xm5-xm8, one unit in each of two wells
SQUARE    = (6, 0.2)        # xm9-xm12, two fingers each, drains shared
LOAD      = (2.2, 0.22)     # xml1a-xml2b, one finger each
PBIAS     = (10, 0.5)       # xmb, one unit; xmt and xmr are its copies
TAIL_M    = 16              # xmt
PREF_M    = 2               # xmr
NBIAS     = (5, 0.5)        # xmnd and xmnt copy, one finger
NTAIL_M   = 24              # xmnt
NDIODE_M  = 2               # xmnd
GATECAP   = (12, 6)         # xcib1-2, xcnb1-2, two fingers each; xcd1-2 and xcsl one each
VS_CAP    = 30              # xcvs, side of the square
FILTER    = (0.35, 200)     # xrfp
FILTER_N  = (0.35, 600)     # xrfn
TIMER     = (0.35, 300)     # xrd
QUICK     = (0.35, 20)      # xrq
QUICK_CAP = (4, 4)          # xcq
RESET     = (4, 0.15)       # xrs
SLOW      = (0.35, 50)      # xrsl
SEGMENT   = 50              # folded resistor segment length
BYPASS    = (2, 0.15)       # xbpn, xbpp, xbnp
BYPASS_NB = (4, 0.15)       # xbnn, xbnp, two fingers each
KICK_CAP  = 5.5             # xkib, side of the square
SWITCH    = (1, 0.15)       # xsgn, xsgp, xsgu
LOGIC_P   = (1, 0.15)       # inverter, XOR and NOR pfets
LOGIC_N   = (0.5, 0.15)     # inverter, XOR and NOR nfets

RSENSE    = (0.35, 54)      # xrsp, xrsn
CBIAS     = (4, 0.5)        # xmcb, two units; xmct are its copies
CTAIL_M   = 2               # xmct
CSHIFT    = (2, 0.5)        # xmcf, one unit of the xmcb finger
CSINK     = (2, 1)          # xmcn, xmsa, xmsb, one unit each
CLEVEL    = (0.5, 2)        # xmla, xmlb, one finger each
CPAIR     = (6, 0.3)        # xmpa, xmpb, two units each
CMIRROR   = (4, 1)          # xmna, xmnb, two units each
CC_CAP    = 13              # xcc, side of the square
LAG       = (0.35, 7)       # xry
LAG_SW    = (2, 0.15)       # xsry

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), psdm=(94, 20),
              nsdm=(93, 44), poly=(66, 20), polyres=(66, 13), rpm=(86, 20),
              npc=(95, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
              met1=(68, 20), via1=(68, 44), met2=(69, 20), met2pin=(69, 16),
              via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20),
              capm=(89, 44), boundary=(235, 4))

SD      = 0.33             # source/drain strip between fingers
RING    = 0.29             # guard ring tap width
GAP     = 0.27             # diffusion to ring
PAD_TOP = 1.225            # diffusion top to ring
SPACE   = 1.7              # ring to ring, keeps separate wells 1.34 apart
PITCH   = 0.6              # routing track pitch
MARGIN  = 0.5              # row edge to nearest track
STRAP   = 0.8              # pitch of the vertical met3 straps
ISOLATE = 1.8              # extra space between a matched set and other tracks
MATCHED = 0.6              # extra space between two tracks of a matched set
LANE    = 1.6              # room for two signal straps beside a row's middle


def snap(value):
    return round(value * 200) / 200


class Cell:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.layout = layout
        self.index = {key: layout.layer(db.LayerInfo(*value)) for key, value in LAYERS.items()}
        self.terminals = []
        self.axis = None
        self.sides = 1
        self.fence = False
        self.even = False
        self.local = set()

    # Shapes and terminals drawn while axis is set are reflected about it
    def box(self, layer, x1, y1, x2, y2):
        if self.axis is not None:
            x1, x2 = 2 * self.axis - x1, 2 * self.axis - x2
        self.cell.shapes(self.index[layer]).insert(db.DBox(
            snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def column(self, layer, x, y1, y2, size, pitch):
        count = max(1, int((y2 - y1 - size) / pitch) + 1)
        start = snap((y1 + y2) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.square(layer, x, start + k * pitch, size)

    def row(self, layer, y, x1, x2, size, pitch):
        count = max(1, int((x2 - x1 - size) / pitch) + 1)
        start = snap((x1 + x2) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.square(layer, start + k * pitch, y, size)

    def terminal(self, net, x, y, way, half):
        if self.axis is not None:
            x = 2 * self.axis - x
        self.terminals.append((net, x, y, way, half, self.even))

    def label(self, net, x, y):
        self.box('met2pin', x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.cell.shapes(self.index['met2pin']).insert(
            db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    # ------------------------------------------------------------------------
    # Transistor group in its own guard ring
    # ------------------------------------------------------------------------
    # Tokens alternate source/drain nets and gate nets, starting and ending
    # with a source/drain. Source/drain stubs leave downwards, gate stubs
    # upwards, and the ring's stub leaves its left side (or both) downwards.
    # The dummies are bare poly lines, not shorted devices, because Magic
    # gives the whole diffusion area of a net to the first device that has no
    # area of its own, and a dummy in a follower well then carried a false
    # junction of 76 um2 between vss and V_Z.
    def group(self, x0, y0, kind, well, width, length, tokens, mirror=False, sides=1, fence=False,
              even=False):
        fingers = (len(tokens) - 1) // 2
        pitch = length + SD
        dummies = length <= 2
        side = GAP + (length + 0.2 if dummies else 0)
        dx, dy = x0 + RING + side, y0 + RING + GAP
        span = fingers * length + (fingers + 1) * SD
        right = dx + span + side + RING
        self.axis = (x0 + right) / 2 if mirror else None
        gates = tokens[1::2]
        levels = 1 + any(gates[k] != gates[k - 1] for k in range(1, fingers))
        pad_top = PAD_TOP - 0.54 * (2 - levels)
        top = dy + width + pad_top + RING
        implant, ring_implant = ('psdm', 'nsdm') if kind == 'p' else ('nsdm', 'psdm')

        # Diffusion, with dummy poly beside it except on the gate capacitors
        self.box('diff', dx, dy, dx + span, dy + width)
        for fx in (dx - 0.1 - length, dx + span + 0.1) if dummies else ():
            self.box('poly', fx, dy - 0.13, fx + length, dy + width + 0.13)
        self.box(implant, dx - 0.125, dy - 0.125, dx + span + 0.125, dy + width + 0.125)

        # Source and drain strips
        for k, net in enumerate(tokens[0::2]):
            x = dx + SD / 2 + k * pitch
            self.box('li', x - 0.085, dy, x + 0.085, dy + width)
            self.column('licon', x, dy + 0.09, dy + width - 0.09, 0.17, 0.34)
            if net in self.local:
                continue
            self.column('mcon', x, dy + 0.09, dy + width - 0.09, 0.17, 0.36)
            count = max(1, int((width - 0.18 - 0.17) / 0.36) + 1)
            high = dy + width / 2 + (count - 1) * 0.18 + 0.085 + 0.06
            self.even = even
            self.terminal(net, x, high, 'down', 0.13)
            self.even = False

        # Gates, one pad for each run of fingers on one net, pads staggered
        first, level, highest = 0, 0, 0.0
        for k in range(1, fingers + 1):
            if k < fingers and gates[k] == gates[first]:
                continue
            left = dx + SD + first * pitch
            end = dx + SD + (k - 1) * pitch + length
            x = (left + end) / 2
            pad = dy + width + 0.155 + 0.54 * level
            for finger in range(first, k):
                fx = dx + SD + finger * pitch
                self.box('poly', fx, dy - 0.13, fx + length, pad + 0.33)
            self.box('poly', min(left, x - 0.165), pad, max(end, x + 0.165), pad + 0.33)
            self.square('licon', x, pad + 0.165, 0.17)
            highest = max(highest, pad + 0.25)
            self.box('li', x - 0.165, pad + 0.08, x + 0.165, pad + 0.25)
            self.square('mcon', x, pad + 0.165, 0.17)
            self.box('met1', x - 0.145, pad + 0.05, x + 0.145, pad + 0.28)
            self.terminal(gates[first], x, pad + 0.05, 'up', 0.145)
            first, level = k, 1 - level

        # Nitride cut over the pads, 0.135 above the diffusion (npc.4 asks
        # 0.09 from the gates) and 0.1 beyond the highest pad's contact
        # (licon.15)
        self.box('npc', dx, dy + width + 0.135, dx + span, highest + 0.1)

        # Guard ring and well
        self.sides, self.fence = sides, fence
        self.ring(x0, y0, right, top, ring_implant, well if kind == 'p' else 'vss')
        self.sides, self.fence = 1, False
        if kind == 'p':
            self.box('nwell', x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)
        self.axis = None
        return right, top

    def ring(self, x1, y1, x2, y2, implant, net):
        for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                           (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
            self.box('tap', a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        middle = RING / 2
        for y in (y1 + middle, y2 - middle):
            self.box('li', x1 + middle - 0.085, y - 0.085, x2 - middle + 0.085, y + 0.085)
            self.row('licon', y, x1 + RING + 0.1, x2 - RING - 0.1, 0.17, 0.34)
        for x in (x1 + middle, x2 - middle):
            self.box('li', x - 0.085, y1 + middle - 0.085, x + 0.085, y2 - middle + 0.085)
            self.column('licon', x, y1 + RING + 0.1, y2 - RING - 0.1, 0.17, 0.34)
        for x in (x1 + middle, x2 - middle)[:self.sides]:
            self.column('mcon', x, y1 + RING + 0.1, y2 - RING - 0.1, 0.17, 0.36)
            self.box('met1', x - 0.13, y1 + RING, x + 0.13, y2 - RING)
            self.terminal(net, x, y2 - RING, 'down', 0.13)
            if self.fence:
                self.terminal(net, x, y1 + RING, 'up', 0.13)

    # ------------------------------------------------------------------------
    # Pair of res_high_po in one guard ring
    # ------------------------------------------------------------------------
    # The upper resistor's heads leave upwards, the lower one's downwards.
    def resistors(self, x0, y0, width, length, upper, lower):
        head = 2.0
        dx = x0 + RING + 0.8 + 0.2 + head + 0.08
        body = [y0 + RING + 1.2, y0 + RING + 1.2 + 2.0]
        for y, nets, way in ((body[1], upper, 'up'), (body[0], lower, 'down')):
            middle = y + width / 2
            self.box('poly', dx - head - 0.08, y, dx + length + head + 0.08, y + width)
            self.box('polyres', dx, y, dx + length, y + width)
            for start, net in ((dx - head, nets[0]), (dx + length, nets[1])):
                self.box('licon', start, middle - 0.095, start + head, middle + 0.095)
                self.box('li', start - 0.08, y, start + head + 0.08, y + width)
                self.row('mcon', middle, start + 0.15, start + head - 0.15, 0.17, 0.36)
                self.box('met1', start + 0.05, middle - 0.125, start + head - 0.05, middle + 0.125)
                x = start + head / 2
                self.terminal(net, x, middle + (0.125 if way == 'down' else -0.125), way, 0.145)
        low, high = dx - head - 0.08, dx + length + head + 0.08
        self.box('rpm', low - 0.2, body[0] - 0.46, high + 0.2, body[1] + width + 0.46)
        self.box('psdm', low - 0.11, body[0] - 0.11, high + 0.11, body[1] + width + 0.11)
        self.box('npc', low - 0.095, body[0] - 0.095, high + 0.095, body[1] + width + 0.095)
        right = high + 0.2 + 0.8 + RING
        top = body[1] + width + 0.46 + 0.8 + RING
        self.ring(x0, y0, right, top, 'psdm', 'vss')
        return right, top

    # ------------------------------------------------------------------------
    # Folded res_high_po in one guard ring
    # ------------------------------------------------------------------------
    # Each chain is (first net, last net, segments, first side, last way),
    # with the segment length as a sixth item where it differs from the
    # block's, and is drawn as straight segments stacked upwards, joined head
    # to head on li so that netgen merges them in series. Only the two ends
    # get met1, each at a place along its head that no other end's stub
    # passes, so a stub can cross the other heads of its side. The first end
    # leaves downwards.
    def folded(self, x0, y0, width, segment, chains):
        head, pitch = 2.0, 2.0
        dx = x0 + RING + 0.8 + 0.2 + head + 0.08
        base = y0 + RING + 1.2
        other = {'left': 'right', 'right': 'left'}
        total = sum(chain[2] for chain in chains)
        taken, k = {'left': [], 'right': []}, 0
        for first, last, segments, side, way, *rest in chains:
            length = rest[0] if rest else segment
            starts = {'left': dx - head, 'right': dx + length}
            for s in range(segments):
                y = base + k * pitch
                middle = y + width / 2
                self.box('poly', dx - head - 0.08, y, dx + length + head + 0.08, y + width)
                self.box('polyres', dx, y, dx + length, y + width)
                for start in starts.values():
                    self.box('licon', start, middle - 0.095, start + head, middle + 0.095)
                    self.box('li', start - 0.08, y, start + head + 0.08, y + width)
                if s < segments - 1:
                    join = starts[other[side] if s % 2 == 0 else side]
                    self.box('li', join - 0.08, y, join + head + 0.08, y + pitch + width)
                ends = []
                if s == 0:
                    ends.append((first, side, 'down'))
                if s == segments - 1:
                    ends.append((last, other[side] if segments % 2 else side, way))
                for net, end, direction in ends:
                    span = (0, k) if direction == 'down' else (k, total)
                    slot = 0
                    while any(place == slot and low <= span[1] and span[0] <= high
                              for place, (low, high) in taken[end]):
                        slot += 1
                    taken[end].append((slot, span))
                    x = starts[end] + 0.3 + 0.45 * slot
                    assert x + 0.145 < starts[end] + head, 'no room for another end'
                    self.square('mcon', x, middle, 0.17)
                    self.box('met1', x - 0.145, middle - 0.125, x + 0.145, middle + 0.125)
                    self.terminal(net, x, middle + (0.125 if direction == 'down' else -0.125),
                                  direction, 0.145)
                k += 1
        longest = max([segment] + [chain[5] for chain in chains if len(chain) > 5])
        low, high = dx - head - 0.08, dx + longest + head + 0.08
        bottom, roof = base, base + (k - 1) * pitch + width
        self.box('rpm', low - 0.2, bottom - 0.46, high + 0.2, roof + 0.46)
        self.box('psdm', low - 0.11, bottom - 0.11, high + 0.11, roof + 0.11)
        self.box('npc', low - 0.095, bottom - 0.095, high + 0.095, roof + 0.095)
        right = high + 0.2 + 0.8 + RING
        top = roof + 0.46 + 0.8 + RING
        self.ring(x0, y0, right, top, 'psdm', 'vss')
        return right, top

    # ------------------------------------------------------------------------
    # MIM capacitor, top plate reached through a met3 landing on its left
    # ------------------------------------------------------------------------
    def mim(self, x, y, side):
        self.box('capm', x, y, x + side, y + side)
        self.box('met3', x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
        self.box('met4', x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)
        for k in range(int((side - 1.0) / 1.0) + 1):
            self.row('via3', y + 0.5 + k, x + 0.5, x + side - 0.5, 0.2, 1.0)


def unit_pattern(source, units):
    tokens = [source]
    for gate, drain in units:
        tokens += [gate, drain, gate, source]
    return tokens


def finger(size, units):
    width = size[0] / (2 * units)
    assert abs(snap(width) - width) < 1e-6, size
    return snap(width)


def count(width, finger_width):
    units = width / (2 * finger_width)
    assert abs(units - round(units)) < 1e-6, (width, finger_width)
    return round(units)


def device(kind, well, size, units, tokens, mirror=False, sides=1, fence=False, even=False):
    return lambda cell, x, y: cell.group(x, y, kind, well, finger(size, units), size[1], tokens, mirror, sides,
                                         fence, even)


def fingers(kind, well, size, tokens, mirror=False, sides=1):
    return lambda cell, x, y: cell.group(x, y, kind, well, size[0], size[1], tokens, mirror, sides)


def gap(size):
    return lambda cell, x, y: (x + size, 0.0)


def width(length, fingers):
    side = GAP + (length + 0.2 if length <= 2 else 0)
    return 2 * (RING + side) + fingers * length + (fingers + 1) * SD

# ----------------------------------------------------------------------------
# Floorplan and channel routing
# ----------------------------------------------------------------------------
# Rows stack upwards with a channel of horizontal met2 tracks below each row
# and one above the last. A channel holds, in its lower part, one track per
# net of the upward stubs of the row below and, in its upper part, one per
# net of the downward stubs of the row above, so no two stubs can cross.
# A net with more than one track is joined by a vertical met3 strap placed
# near the middle of its terminals. Tracks follow the order list, which
# keeps quiet nets between the signal nets. A dict of lists gives a channel,
# or one part of it by (channel, 'up' or 'down'), its own order, with key
# None for the rest. Rows are centred on one axis.
# The tracks of a matched set within one zone all span the union of their
# extents, so each runs the same length beside the same neighbours. A shield
# is a track with no stubs, fed from its net's straps. The source/drain
# stubs of an even group run on to the farthest track of their matched set,
# so each member's stub has the same length beside the same neighbours.
# The two nets of a shared pair take one track height in their channel, side
# by side, which
# suits a mirrored pair of nets that never meet. Straps not placed by
# the caller go near the middle of their net's terminals, clear of the others.


def build(layout, name, ports, order, quiet, rows, caps, matched=(), straps=None, mirrored=(),
          shields=(), shared=()):
    isolated = {net for group in matched for net in group}
    partners = {(channel, a): b for channel, *pair in shared for a, b in (pair, pair[::-1])}
    top = Cell(layout, name)

    # Nets of every channel, from each row drawn once in a scratch cell
    scratch = Cell(layout, name + '_scratch')
    heights, widths, found = [], [], []
    for row in rows:
        scratch.terminals, x, height = [], 0.0, 0.0
        for item in row:
            x, ytop = item(scratch, x, 0)
            x, height = x + SPACE, max(height, ytop)
        heights.append(height)
        widths.append(x - SPACE)
        found.append(scratch.terminals)
    layout.delete_cell(scratch.cell.cell_index())

    # A strip whose net has no other terminal, such as a node inside a
    # series stack, gets no stub and no track
    uses = {}
    for terminals in found:
        for terminal in terminals:
            uses[terminal[0]] = uses.get(terminal[0], 0) + 1
    nets = set(ports) | {net for cap in caps for net in cap[1:3]} | {shield[2] for shield in shields}
    top.local = {net for net, number in uses.items() if number == 1 and net not in nets}
    found = [[terminal for terminal in terminals if terminal[0] not in top.local] for terminals in found]
    offsets = [snap((max(widths) - w) / 2) for w in widths]
    zones, places = [[[], []] for _ in range(len(rows) + 1)], {}
    for index, terminals in enumerate(found):
        for net, tx, _, way, _, _ in terminals:
            zone = zones[index][1] if way == 'down' else zones[index + 1][0]
            if net not in zone:
                zone.append(net)
            places.setdefault(net, []).append(tx + offsets[index])
    for channel, top_net, bottom_net, _ in caps:
        for net in (top_net, bottom_net):
            if net not in zones[channel][1]:
                zones[channel][1].append(net)
    for channel, way, net in shields:
        zones[channel][0 if way == 'up' else 1].append(net)
    for channel, zone in enumerate(zones):
        for part, way in zip(zone, ('up', 'down')):
            if isinstance(order, dict):
                sequence = order.get((channel, way), order.get(channel, order[None]))
            else:
                sequence = order
            part.sort(key=lambda net: sequence.index(net) if net in sequence else len(sequence))

    # Straps, spread further apart between two signal nets
    def signal(*nets):
        return all(net not in quiet for net in nets)

    tracks = {}
    for lower, upper in zones:
        for net in lower + upper:
            tracks[net] = tracks.get(net, 0) + 1
    wanted = sorted((sum(places[net]) / len(places[net]), net) for net in tracks if tracks[net] > 1)
    axis = max(widths) / 2
    straps = straps or {}
    strap_x = {net: [snap(axis + x - 0.2) for x in straps[net]] for _, net in wanted if net in straps}
    taken = [x for xs in strap_x.values() for x in xs]
    last, previous = -10.0, None
    for x, net in wanted:
        if net in straps:
            continue
        pitch = 2 * STRAP if previous and signal(net, previous) else STRAP
        last = snap(max(x - 0.2, last + pitch))
        while any(abs(last - other) < 2 * STRAP for other in taken):
            last = snap(last + STRAP)
        strap_x[net] = [last]
        previous = net

    # Vertical positions
    track_y, row_y, y = [], [], 0.0
    for index, (lower, upper) in enumerate(zones):
        y += MARGIN
        positions = {}
        for part, way in ((lower, 'up'), (upper, 'down')):
            for k, net in enumerate(part):
                partner = partners.get((index, net))
                if partner in part[:k]:
                    positions[(net, way)] = positions[(partner, way)]
                    continue
                if k and (net in isolated) != (part[k - 1] in isolated):
                    y += ISOLATE
                elif k and net in isolated:
                    y += MATCHED
                elif k and signal(net, part[k - 1]):
                    y += PITCH
                elif k and (signal(net) or signal(part[k - 1])):
                    y += PITCH / 2
                positions[(net, way)] = y
                y += PITCH
            if part is lower and lower and upper:
                y += PITCH + (ISOLATE if (lower[-1] in isolated) != (upper[0] in isolated) else 0)
        y += MARGIN - PITCH
        track_y.append(positions)
        if index < len(rows):
            row_y.append(y)
            y += heights[index]
    height = y

    # Rows, stubs and vias
    extent = {}
    for index, row in enumerate(rows):
        top.terminals, x = [], offsets[index]
        for item in row:
            x = item(top, x, row_y[index])[0] + SPACE
        for net, tx, ty, way, half, stretch in top.terminals:
            channel = index if way == 'down' else index + 1
            yt = track_y[channel][(net, way)]
            reach = -0.16 if way == 'down' else 0.16
            end = yt
            for group in matched if stretch else ():
                if net in group:
                    ys = [track_y[channel][(other, way)] for other in group if (other, way) in track_y[channel]]
                    end = min(ys) if way == 'down' else max(ys)
            top.box('met1', tx - half, ty, tx + half, end + reach)
            top.square('via1', tx, yt, 0.15)
            low, high = extent.get((channel, net, way), (tx, tx))
            extent[(channel, net, way)] = (min(low, tx), max(high, tx))
    for channel, way, net in shields:
        extent[(channel, net, way)] = (min(strap_x[net]), max(strap_x[net]))
    for key, (low, high) in extent.items():
        if key[1] in strap_x:
            xs = strap_x[key[1]]
            extent[key] = (min(low, min(xs)), max(high, max(xs) + 0.4))
    for group in matched:
        for channel in range(len(zones)):
            for way in ('up', 'down'):
                keys = [(channel, net, way) for net in group if (channel, net, way) in extent
                        and (channel, net) not in partners]
                if len(keys) > 1:
                    low = min(extent[key][0] for key in keys)
                    high = max(extent[key][1] for key in keys)
                    for key in keys:
                        extent[key] = (low, high)
    width = max(max(extent[key][1] for key in extent) + 1.5, max(widths))

    # Capacitors right of the rows, each centred on its bottom plate's track
    # where the cell's height allows. One that would overlap another goes
    # 1.8 um right of it, so that its top plate's landing clears the other.
    base, placed = width, []
    for channel, net, bottom, side in caps:
        yt = track_y[channel][(net, 'down')]
        yb = track_y[channel][(bottom, 'down')]
        cy = min(max(yb - side / 2, 0.0, max(yt, yb) - side + 1.0), min(yt, yb) - 1.0)
        landing = base
        for x1, y1, x2, y2 in placed:
            if cy < y2 + 2.0 and cy + side > y1 - 2.0:
                landing = max(landing, x2 + 1.8)
        cx = landing + 2.8
        placed.append((cx - 0.2, cy - 0.2, cx + side + 0.2, cy + side + 0.2))
        top.box('met3', landing, yt - 0.4, landing + 0.8, yt + 0.4)
        top.square('via2', landing + 0.4, yt, 0.2)
        top.square('via3', landing + 0.4, yt, 0.2)
        top.box('met4', landing, yt - 0.4, cx + 1.0, yt + 0.4)
        top.mim(cx, cy, side)
        top.box('met3', cx - 1.6, yb - 0.4, cx, yb + 0.4)
        top.square('via2', cx - 1.0, yb, 0.2)
        low, high = extent.get((channel, net, 'down'), (landing, landing))
        extent[(channel, net, 'down')] = (low, landing + 0.8)
        low, high = extent.get((channel, bottom, 'down'), (cx - 1.0, cx - 1.0))
        extent[(channel, bottom, 'down')] = (low, cx - 1.0)
    width = max([base] + [box[2] + 0.8 for box in placed])
    for key, (low, high) in extent.items():
        if key[1] in strap_x:
            xs = strap_x[key[1]]
            extent[key] = (min(low, min(xs)), max(high, max(xs) + 0.4))

    # Supply and bias tracks of a mirrored floorplan are mirrored too
    if mirrored:
        for key, (low, high) in extent.items():
            if key[1] not in isolated and key[0] in mirrored:
                extent[key] = (min(low, 2 * axis - high), max(high, 2 * axis - low))

    # Tracks, straps and port labels
    labelled = set()
    for (channel, net, way), (low, high) in sorted(extent.items()):
        yt = track_y[channel][(net, way)]
        for x in strap_x.get(net, ()):
            top.square('via2', x + 0.2, yt, 0.2)
        top.box('met2', low - 0.2, yt - 0.15, max(high, low + 0.6) + 0.2, yt + 0.15)
        if net in ports and net not in labelled:
            labelled.add(net)
            top.label(net, low + 0.3, yt)
    for net, xs in strap_x.items():
        ys = [track_y[c][key] for c in range(len(zones)) for key in track_y[c] if key[0] == net]
        for x in xs:
            top.box('met3', x, min(ys) - 0.3, x + 0.4, max(ys) + 0.3)
    assert labelled == set(ports), set(ports) - labelled
    for channel, a, b in shared:
        for way in ('up', 'down'):
            if (channel, a, way) in extent and (channel, b, way) in extent:
                (a1, a2), (b1, b2) = extent[(channel, a, way)], extent[(channel, b, way)]
                assert a2 + 0.6 < b1 or b2 + 0.6 < a1, (channel, a, b)
    drawn = top.cell.dbbox()
    top.box('boundary', min(-0.5, drawn.left - 0.5), min(-0.5, drawn.bottom - 0.5),
            max(width, drawn.right + 0.5), max(height + 0.5, drawn.top + 0.5))
    return top.cell

# ----------------------------------------------------------------------------
# dhp_mult
# ----------------------------------------------------------------------------


def mult(layout):
    def follower(key, mirror=False):
        gate, source = {'a': ('rx_p', 'z1'), 'b': ('rx_n', 'z2'), 'c': ('rx_p', 'z3'), 'd': ('rx_n', 'z4')}[key]
        return device('p', source, FOLLOW, 2, unit_pattern(source, [(gate, 'vss')]), mirror)

    quad = [('tpl_p', 'z1'), ('tpl_n', 'z2'), ('tpl_n', 'z3'), ('tpl_p', 'z4')]
    subtract = unit_pattern('vs', quad + quad[::-1])
    square = ['vt', 'z1', 'out_p', 'z2', 'vt', 'z3', 'out_n', 'z4', 'vt',
              'z4', 'out_n', 'z3', 'vt', 'z2', 'out_p', 'z1', 'vt']

    # Mirrors with the reference in the middle
    unit = PBIAS[0] / 2
    tail = [('ibq', 'vs')] * count(TAIL_M * PBIAS[0], unit)
    pref = [('ibq', 'nb')] * count(PREF_M * PBIAS[0], unit)
    mirror = unit_pattern('vdd', tail[::2] + pref[::2] + [('ib_mult', 'ib_mult')] + pref[1::2] + tail[1::2])

    # Squarer tail in two mirrored halves, one diode finger at the inner end
    # of each
    ntail = [('nbq', 'vt')] * count(NTAIL_M * NBIAS[0], NBIAS[0])
    assert NDIODE_M == 2
    nhalf = unit_pattern('vss', ntail[::2]) + ['nb', 'nb']
    nsize = (2 * NBIAS[0], NBIAS[1])

    # Every row is mirrored about the middle, so each load, tail half and
    # gate capacitor has its twin on the other side. Each load is its two
    # segments around one drain, towards the squarers, with the switched
    # segment on the inner side.
    loads = (LOAD[0] * 2, LOAD[1])
    sub_width = width(SUB[1], 16)
    rows = [
        [device('n', 'vss', GATECAP, 1, ['vss', 'nbq', 'vss', 'nbq', 'vss']),
         device('n', 'vss', nsize, 1, nhalf),
         device('p', 'vdd', loads, 1, ['vdd', 'vglb', 'out_p', 'vgl', 'vdd'], even=True),
         device('n', 'vss', (2 * SQUARE[0], SQUARE[1]), 2, square, sides=2, fence=True),
         device('p', 'vdd', loads, 1, ['vdd', 'vglb', 'out_n', 'vgl', 'vdd'], True, even=True),
         device('n', 'vss', nsize, 1, nhalf, True),
         device('n', 'vss', GATECAP, 1, ['vss', 'nbq', 'vss', 'nbq', 'vss'], True)],
        [follower('a'), follower('b'), gap(LANE), device('p', 'vs', SUB, 2, subtract, sides=2),
         gap(LANE), follower('c', True), follower('d', True)],
        [follower('d'), follower('c'), gap(2 * LANE + 2 * SPACE + sub_width),
         follower('b', True), follower('a', True)],
        [device('p', 'vdd', GATECAP, 1, ['vdd', 'ibq', 'vdd', 'ibq', 'vdd']),
         device('p', 'vdd', PBIAS, 1, mirror, sides=2),
         device('p', 'vdd', GATECAP, 1, ['vdd', 'ibq', 'vdd', 'ibq', 'vdd'], True)],

        # Tail filters, bypass timer and the two delays of mode_f
        [lambda cell, x, y: cell.folded(x, y, FILTER[0], SEGMENT, [
            ('ib_mult', 'ibq', FILTER[1] // SEGMENT, 'left', 'up'),
            ('nb', 'nbq', FILTER_N[1] // SEGMENT, 'right', 'up'),
            ('vdd', 'timer', TIMER[1] // SEGMENT, 'left', 'up'),
            ('mode_f', 'quick_a', 1, 'left', 'up', QUICK[1]),
            ('mode_f', 'slow', SLOW[1] // SEGMENT, 'left', 'up')]),
         fingers('n', 'vss', GATECAP, ['vss', 'timer', 'vss', 'timer', 'vss']),
         fingers('n', 'vss', GATECAP, ['vss', 'slow', 'vss']),
         fingers('n', 'vss', QUICK_CAP, ['vss', 'quick_a', 'vss'])],

        # Mode buffer, edge detector, timer, bypass gates and the segment
        # switch with its drive
        [fingers('n', 'vss', LOGIC_N, ['mode_b', 'mode_q', 'vss', 'mode_b', 'mode_f',
                                       'quick_b', 'edge', 'quick_f', 'mode_b']),
         fingers('p', 'vdd', LOGIC_P, ['mode_b', 'mode_q', 'vdd', 'mode_b', 'mode_f',
                                       'quick_f', 'edge', 'quick_b', 'mode_b']),
         fingers('n', 'vss', LOGIC_N, ['quick_f', 'quick_b', 'vss', 'quick_a', 'quick_b']),
         fingers('p', 'vdd', LOGIC_P, ['quick_f', 'quick_b', 'vdd', 'quick_a', 'quick_b']),
         fingers('n', 'vss', RESET, ['timer', 'edge', 'vss']),
         fingers('n', 'vss', LOGIC_N, ['bypass_b', 'bypass', 'vss', 'timer', 'bypass']),
         fingers('p', 'vdd', LOGIC_P, ['bypass_b', 'bypass', 'vdd', 'timer', 'bypass']),
         fingers('n', 'vss', BYPASS, ['ib_mult', 'bypass', 'ibq']),
         fingers('p', 'vdd', BYPASS, ['ib_mult', 'bypass_b', 'ibq']),
         fingers('n', 'vss', BYPASS_NB, ['nb', 'bypass', 'nbq', 'bypass', 'nb']),
         fingers('p', 'vdd', BYPASS_NB, ['nb', 'bypass_b', 'nbq', 'bypass_b', 'nb']),
         fingers('n', 'vss', LOGIC_N, ['seg_on', 'seg_off', 'vss', 'mode_f', 'seg_off', 'slow', 'vss']),
         fingers('p', 'vdd', LOGIC_P, ['seg_on', 'seg_off', 'vdd', 'mode_f', 'nor_mid', 'slow', 'seg_off']),
         fingers('n', 'vss', SWITCH, ['vgl', 'seg_on', 'vglb']),
         fingers('p', 'vdd', SWITCH, ['vgl', 'seg_off', 'vglb', 'seg_on', 'vdd'])],
    ]
    assert FILTER[1] % SEGMENT == 0 and FILTER_N[1] % SEGMENT == 0 and TIMER[1] % SEGMENT == 0
    assert TIMER[0] == FILTER[0] == FILTER_N[0] == QUICK[0] == SLOW[0] and SLOW[1] % SEGMENT == 0
    ports = 'vdd vss rx_p rx_n tpl_p tpl_n out_p out_n vgl ib_mult nb mode_q'.split()

    # The V_Z tracks lie beyond the supply and bias tracks of their channel,
    # so those stubs stay short and every V_Z stub crosses the same tracks,
    # and a vss shield keeps them off the gate lines below. The template
    # drives z1 with z4 and z2 with z3, so these sit side by side, which
    # took the tpl bandwidth at ss from 615 to 654 MHz. The outputs lie
    # nearest the squarers because their stubs run beside the vt stubs.
    zs = ['z1', 'z4', 'z2', 'z3']
    logic = ['mode_q', 'mode_b', 'mode_f', 'quick_a', 'quick_b', 'quick_f', 'edge', 'timer', 'bypass',
             'bypass_b', 'slow', 'seg_off', 'seg_on']
    order = {
        None: ['vdd', 'vss', 'vs', 'nb', 'nbq', 'ib_mult', 'ibq', 'vgl', 'vglb',
               'tpl_p', 'rx_p', 'tpl_n', 'rx_n'] + logic,
        0: ['vdd', 'nb', 'vss', 'vt', 'out_p', 'out_n'],
        (1, 'up'): ['vgl', 'vglb', 'nbq', 'nb', 'vss'] + zs,
        (1, 'down'): zs[::-1] + ['vss', 'vs'],
        (2, 'up'): ['tpl_p', 'rx_p', 'tpl_n', 'rx_n', 'vss'],
        (2, 'down'): zs[::-1] + ['vss'],
    }
    quiet = ['vss', 'vdd', 'vs', 'vt', 'nb', 'nbq', 'ib_mult', 'ibq', 'vgl', 'vglb'] + logic

    # V_Z straps run in the lanes beside the subtractors. Supply, bias and
    # load gate straps come in mirrored pairs well outside the followers,
    # because a vdd strap 1.7 um from an outer follower added 0.1 fF onto its
    # V_Z.
    lane = sub_width / 2 + SPACE + LANE / 2
    outside = lane + LANE / 2 + SPACE + 2 * width(FOLLOW[1], 2) + SPACE + 6
    straps = {'z1': [-lane + STRAP], 'z3': [-lane - STRAP], 'z2': [lane + STRAP], 'z4': [lane - STRAP],
              'rx_p': [-STRAP], 'rx_n': [STRAP]}
    for k, net in enumerate(['vdd', 'vss', 'vs', 'nb', 'ib_mult', 'nbq', 'vgl', 'vglb']):
        straps[net] = [-outside - k * STRAP, outside + k * STRAP]
    caps = [(1, 'vs', 'vss', VS_CAP), (5, 'ib_mult', 'quick_b', KICK_CAP)]
    return build(layout, 'dhp_mult', ports, order, quiet, rows, caps,
                 matched=[zs, ['out_p', 'out_n']], straps=straps, mirrored=range(4),
                 shields=[(1, 'up', 'vss'), (2, 'up', 'vss')])


# ----------------------------------------------------------------------------
# dhp_cmfb
# ----------------------------------------------------------------------------


def cmfb(layout):
    sinks = unit_pattern('vss', [('nc', 'cms'), ('nc', 'nc'), ('nc', 'refs')])
    nmirror = unit_pattern('vss', [('da', 'da'), ('da', 'vgl'), ('da', 'vgl'), ('da', 'da')])
    level = ['cms', 'cm', 'vdd', 'vcm_ref', 'refs']
    pair = unit_pattern('ct', [('cms', 'da'), ('refs', 'vgl'), ('refs', 'vgl'), ('cms', 'da')])

    # Bias mirror with the reference in the middle
    assert CSHIFT[1] == CBIAS[1]
    unit = CBIAS[0] / 4
    tail = [('ib_cmfb', 'ct')] * count(CTAIL_M * CBIAS[0], unit)
    diode = [('ib_cmfb', 'ib_cmfb')] * count(CBIAS[0], unit)
    shift = [('ib_cmfb', 'nc')] * count(CSHIFT[0], unit)
    mirror = unit_pattern('vdd', tail[::2] + diode[::2] + shift + diode[1::2] + tail[1::2])

    # The pair's gates and the level shift's sources meet in one channel,
    # because cms and refs are the slowest nodes of the loop.
    rows = [
        [device('p', 'ct', CPAIR, 2, pair),
         device('p', 'vdd', CBIAS, 2, mirror)],
        [device('n', 'vss', (2 * CLEVEL[0], CLEVEL[1]), 1, level),
         device('n', 'vss', CSINK, 1, sinks),
         device('n', 'vss', CMIRROR, 2, nmirror)],
        [lambda cell, x, y: cell.resistors(x, y, RSENSE[0], RSENSE[1], ('cm', 'out_p'), ('cm', 'out_n')),
         lambda cell, x, y: cell.folded(x, y, LAG[0], LAG[1], [('vgl', 'vgc', 1, 'left', 'up')]),
         fingers('n', 'vss', LAG_SW, ['vgl', 'mode_q', 'vgc'])],
    ]
    ports = 'vdd vss out_p out_n vcm_ref vgl ib_cmfb mode_q'.split()
    order = ['vss', 'vgl', 'vgc', 'vdd', 'da', 'ct', 'cms', 'nc', 'refs', 'ib_cmfb', 'cm', 'vcm_ref', 'mode_q']
    quiet = ['vss', 'vdd', 'ct', 'nc', 'ib_cmfb', 'vcm_ref', 'mode_q']
    return build(layout, 'dhp_cmfb', ports, order, quiet, rows, [(1, 'vdd', 'vgc', CC_CAP)])


if __name__ == '__main__':
    folder = sys.argv[1] if len(sys.argv) > 1 else 'build/gds'
    for draw in (mult, cmfb):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(f'{folder}/{cell.name}.gds')
