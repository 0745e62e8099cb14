"""The coarse grid of a placed leaf: its columns, tracks, contacts and candidate pieces."""

from dataclasses import dataclass, field

from slat.pins import landing_half, metal2_end, metal2_half, pad_margin, stretches
from slat.place import Spacing, contact_nets, dbu, shares

SUPPLIES = ("VDD", "VSS")


class RouteError(Exception):
    pass

@dataclass
class Junction:
    kind: str           # "n" or "p"
    net: str
    x: int              # contact column
    tracks: list        # Metal1 tracks that carry a diffusion contact


@dataclass
class Piece:
    index: int
    layer: str          # Metal1, Via1 or Metal2
    kind: str           # node, h, v, drop, land (Metal1 under a Via1), cut (the Via1 itself)
    rect: tuple         # x1, y1, x2, y2 in dbu, placement coordinates
    anchors: tuple      # (column, track) grid points the piece hangs on
    length: int = 0     # wire length for the cost, in grid steps
    net: str = None     # fixed net of a drop or a contact node


@dataclass
class Access:
    """One way for a signal pin to offer its Via1 landing on a Metal2 track."""

    net: str
    track_x: int        # Metal2 track, cell coordinates
    track: int          # Metal1 track
    hedges: tuple       # (column, track) of the Metal1 pieces that carry the landing
    low: int            # offsets for which those pieces hold the whole landing
    high: int


@dataclass
class Frame:
    """Columns, tracks, contacts and candidate pieces of one placement."""

    placement: object
    circuit: object
    template: object
    rules: object
    junctions: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    pieces: list = field(default_factory=list)
    fixed: dict = field(default_factory=dict)     # (column, track) -> net
    contact_nodes: set = field(default_factory=set)
    accesses: list = field(default_factory=list)
    stretches: dict = field(default_factory=dict)   # (Metal2 track x, Metal1 track) -> candidate Metal2 rects
    region: tuple = None    # a window's x range, its first and last gate, placement coordinates; None for a cell
    outside: set = field(default_factory=set)       # nets of a window with a contact or gate outside its region

    def __post_init__(self):
        t, r = self.template, self.rules
        self.grid = dbu(t.grid)
        self.pitch = dbu(t["metal1_tracks.pitch"])
        self.height = dbu(t["height"])
        self.ntracks = t["metal1_tracks.count"]
        self.rail_half = dbu(t["rails.width"]) // 2
        self.space = dbu(r.value("M1.b"))
        self.wire_half = dbu(r.value("M1.a")) // 2
        self.contact = dbu(r.value("Cnt.a"))
        self.contact_half_m1 = self.contact // 2 + dbu(r.value("M1.c1"))
        # a gate pad's Metal1 takes its end caps along y, so it is no wider than a wire
        self.pad_half = (max(self.wire_half, self.contact // 2 + dbu(r.value("M1.c"))), self.contact_half_m1)
        # a strap crossing the gate band keeps M1.b from the pads of other nets
        self.strap = self.pad_half[0] + self.space + self.wire_half
        self.landing_half_x, self.landing_half_y = landing_half(r)
        self.activ_enclosure = dbu(r.value("Cnt.c"))
        self.via_half = dbu(r.value("V1.a")) // 2
        self.via_space = dbu(r.value("V1.b"))
        self.metal2_half = metal2_half(r)
        self.metal2_end = metal2_end(r)
        self.metal2_space = dbu(r.value("M2.b"))
        # the block router's Via2 on a pin pad is wider than the pad
        self.pad_margin = pad_margin(t, r)
        self.width = self.placement.width
        self.packed = self.placement.slots[-1].x + Spacing.from_rules(t, r).edge
        self.slack = self.width - self.packed
        if self.region is not None:
            # a window has no cell edges and stands for its run in every placement at every offset, so its
            # offset takes the Metal2 tracks through every phase: one track pitch less one grid step
            self.slack = dbu(t["metal2_tracks.pitch"]) - dbu(t.grid)
        if self.slack < 0:
            raise RouteError(f"{self.circuit.name}: placement {self.placement.number} needs {self.packed} dbu, "
                             f"more than the cell's {self.width}")
        self.pin_tracks = range(t["metal1_tracks.pin_first"], t["metal1_tracks.pin_last"] + 1)
        self.via_tracks = range(t["metal1_tracks.via_first"], t["metal1_tracks.via_last"] + 1)
        self.gate_track = t["gate_contacts.track"]
        self.nband = tuple(dbu(v) for v in t["nmos_band"])
        self.pband = tuple(dbu(v) for v in t["pmos_band"])
        self.routing_tracks = range(1, self.ntracks - 1)
        self.spacing = Spacing.from_rules(t, r)
        self.contacted = contact_nets(self.circuit)
        self.metal2_tracks = [dbu(x) for x in t.metal2_x(self.width / dbu(1))]
        if self.region is not None:
            # tracks on either side of the region far enough that every phase of the offset keeps a stretch
            pitch, first = dbu(t["metal2_tracks.pitch"]), dbu(t["metal2_tracks.offset"])
            low, high = self.region[0] - 2 * pitch, self.region[1] + 2 * pitch
            self.metal2_tracks = [first + pitch * k for k in range(low // pitch - 1, high // pitch + 2)
                                  if low <= first + pitch * k <= high]
        # rails wider than the M1.e threshold would need the wide-metal space next to them
        self.rail_space = self.space
        if dbu(t["rails.width"]) > dbu(r.value("M1.e.width")):
            self.rail_space = dbu(r.value("M1.e"))
        self.half_height = {}
        for k in self.routing_tracks:
            self.half_height[k] = max(self.wire_half, min(self.landing_half_y, self.room(k)))
        # wires on the gate track are as tall as a pad, so a wire that meets a pad leaves no notch beside it
        self.half_height[self.gate_track] = max(self.half_height[self.gate_track], self.pad_half[1])
        self._check_via_tracks()
        self._junctions()
        if self.region is not None:
            self._cut_down()
        self._columns()
        self._pieces()
        self._accesses()

    def _cut_down(self):
        """A window keeps the gates and contacts between its outer gates, and names the nets that have one
        outside; the contacts of its outer junctions lie outside and are not drawn."""
        low, high = self.region
        for slot in self.placement.slots:
            if not low <= slot.x <= high:
                self.outside.add(slot.gate)
                for kind in slot.devices:
                    self.outside.update(slot.terminals(kind))
        for junction in self.junctions:
            if not low <= junction.x <= high:
                self.outside.add(junction.net)
        self.junctions = [j for j in self.junctions if low <= j.x <= high]

    def inside(self, x):
        return self.region is None or self.region[0] <= x <= self.region[1]

    def boundary(self, column):
        """The column is an outer gate column of a window, where a net may leave its region."""
        return self.region is not None and self.columns[column] in self.region

    def y(self, track):
        return track * self.pitch

    def room(self, track):
        """Half height that Metal1 on this track may take and keep its space from both rails."""
        y = self.y(track)
        return min(y - self.rail_half, self.height - self.rail_half - y) - self.rail_space

    def _check_via_tracks(self):
        # G4: a Via1 landing on track 1 or 7 comes within M1.b of the rail
        for name, tracks in (("pin", self.pin_tracks), ("via", self.via_tracks)):
            for k in tracks:
                if not 0 < k < self.ntracks - 1 or self.room(k) < self.landing_half_y:
                    raise RouteError(f"{self.circuit.name}: a Via1 landing on {name} track {k} would come within "
                                     f"M1.b of a rail")

    # DIFFUSION CONTACTS

    def activ(self, kind, width):
        if kind == "n":
            return self.nband[0], self.nband[0] + width
        return self.pband[1] - width, self.pband[1]

    def contact_tracks(self, kind, width, name):
        bottom, top = self.activ(kind, width)
        margin = self.contact // 2 + self.activ_enclosure
        tracks = [k for k in self.routing_tracks if bottom + margin <= self.y(k) <= top - margin]
        if not tracks:
            raise RouteError(f"{self.circuit.name}: {name}: no Metal1 track fits a contact in its diffusion")
        return tracks

    def _junctions(self):
        offset = self.spacing.contact_offset
        slots = self.placement.slots
        for kind in ("n", "p"):
            for index, slot in enumerate(slots):
                terms = slot.terminals(kind)
                if not terms:
                    continue
                device = slot.devices[kind][0]
                if index == 0 or not shares(slots, index - 1, kind):
                    self._add_junction(kind, terms[0], slot.x - offset, [device])
                if shares(slots, index, kind):
                    if terms[1] in self.contacted:
                        other = slots[index + 1].devices[kind][0]
                        self._add_junction(kind, terms[1], (slot.x + slots[index + 1].x) // 2, [device, other])
                else:
                    self._add_junction(kind, terms[1], slot.x + offset, [device])

    def _add_junction(self, kind, net, x, devices):
        width = min(dbu(d.w) for d in devices)
        tracks = self.contact_tracks(kind, width, "/".join(d.name for d in devices))
        # every junction keeps only the contact next to its row's rail, which leaves the tracks between the
        # rows free for wires along the cell
        tracks = tracks[:1] if kind == "n" else tracks[-1:]
        self.junctions.append(Junction(kind, net, x, tracks))

    # COLUMNS AND PIECES

    def _columns(self):
        xs = {slot.x for slot in self.placement.slots} | {j.x for j in self.junctions}
        # a wide gap gets a column of its own, where a wire keeps M1.b from wires on both sides
        wide = 2 * (2 * self.wire_half + self.space)
        for a, b in zip(sorted(xs), sorted(xs)[1:]):
            if b - a >= wide:
                xs.add((a + b) // 2 // self.grid * self.grid)
        # a strap column midway between two gates far enough apart for a strap to cross the gate band there
        gates = sorted(slot.x for slot in self.placement.slots)
        for a, b in zip(gates, gates[1:]):
            if b - a >= 2 * self.strap:
                xs.add((a + b) // 2 // self.grid * self.grid)
        # columns in the slack beyond either end, usable at the offsets that keep them inside the cell
        step = 2 * self.wire_half + self.space
        keep = self.space // 2
        x = max(xs) + step
        while x + self.wire_half <= self.width - keep:
            xs.add(x)
            x += step
        x = min(xs) - step
        while x - self.wire_half >= keep - self.slack:
            xs.add(x)
            x -= step
        # a window keeps the columns of its region, which no column outside it moves
        self.columns = sorted(x for x in xs if self.inside(x))
        index = {x: c for c, x in enumerate(self.columns)}
        for j in self.junctions:
            for k in j.tracks:
                self._fix(index[j.x], k, j.net)
                self.contact_nodes.add((index[j.x], k))
        for slot in self.placement.slots:
            if self.inside(slot.x):
                self._fix(index[slot.x], self.gate_track, slot.gate)
                self.contact_nodes.add((index[slot.x], self.gate_track))

    def _fix(self, column, track, net):
        if self.fixed.get((column, track), net) != net:
            raise RouteError(f"{self.circuit.name}: nets {self.fixed[column, track]} and {net} meet at one contact")
        self.fixed[column, track] = net

    def _add(self, layer, kind, rect, anchors, **extra):
        piece = Piece(len(self.pieces), layer, kind, rect, tuple(anchors), **extra)
        self.pieces.append(piece)
        return piece

    def node_half(self, column, track):
        """Half sizes in x and y of the Metal1 at a grid point."""
        if (column, track) not in self.contact_nodes:
            return self.wire_half, self.half_height[track]
        if track == self.gate_track:
            return self.pad_half
        return self.contact_half_m1, self.half_height[track]

    def _pieces(self):
        xs = self.columns
        step = self.pitch // self.grid
        self.node = {}
        for c, x in enumerate(xs):
            for k in self.routing_tracks:
                hx, hy = self.node_half(c, k)
                self.node[c, k] = self._add("Metal1", "node", (x - hx, self.y(k) - hy, x + hx, self.y(k) + hy),
                                            [(c, k)], net=self.fixed.get((c, k)))
        self.hedge = {}
        for c in range(len(xs) - 1):
            for k in self.routing_tracks:
                hy = self.half_height[k]
                self.hedge[c, k] = self._add("Metal1", "h", (xs[c], self.y(k) - hy, xs[c + 1], self.y(k) + hy),
                                             [(c, k), (c + 1, k)], length=(xs[c + 1] - xs[c]) // self.grid)
        self.vedge = {}
        w = self.wire_half
        first, last = self.routing_tracks[0], self.routing_tracks[-1]
        for c, x in enumerate(xs):
            for k in self.routing_tracks:
                if k < last:
                    self.vedge[c, k] = self._add("Metal1", "v", (x - w, self.y(k), x + w, self.y(k + 1)),
                                                 [(c, k), (c, k + 1)], length=step)
            self.vedge[c, first - 1] = self._add("Metal1", "drop", (x - w, 0, x + w, self.y(first)), [(c, first)],
                                                 length=step, net="VSS")
            self.vedge[c, last] = self._add("Metal1", "drop", (x - w, self.y(last), x + w, self.height),
                                            [(c, last)], length=step, net="VDD")

        # VIA1 AND METAL2: a cut has its Metal1 landing and its Metal2 landing, both with end caps
        self.land, self.cut, self.node2, self.land2, self.hedge2, self.vedge2 = {}, {}, {}, {}, {}, {}
        lx, ly, v = self.landing_half_x, self.landing_half_y, self.via_half
        m2w, m2e = self.metal2_half, self.metal2_end
        for c, x in enumerate(xs):
            for k in self.via_tracks:
                y = self.y(k)
                # each landing may take its end caps along x or along y
                self.land[c, k] = [self._add("Metal1", "land", (x - hx, y - hy, x + hx, y + hy), [(c, k)])
                                   for hx, hy in ((lx, ly), (ly, lx))]
                self.cut[c, k] = self._add("Via1", "cut", (x - v, y - v, x + v, y + v), [(c, k)])
                self.node2[c, k] = self._add("Metal2", "node", (x - m2w, y - m2w, x + m2w, y + m2w), [(c, k)])
                self.land2[c, k] = [self._add("Metal2", "land", (x - hx, y - hy, x + hx, y + hy), [(c, k)])
                                    for hx, hy in ((m2e, m2w), (m2w, m2e))]
                if k < self.via_tracks[-1]:
                    self.vedge2[c, k] = self._add("Metal2", "v", (x - m2w, y, x + m2w, self.y(k + 1)),
                                                  [(c, k), (c, k + 1)], length=step)
                if c + 1 < len(xs):
                    self.hedge2[c, k] = self._add("Metal2", "h", (x, y - m2w, xs[c + 1], y + m2w),
                                                  [(c, k), (c + 1, k)], length=(xs[c + 1] - x) // self.grid)
        self.layer_pieces = {layer: [p for p in self.pieces if p.layer == layer]
                             for layer in ("Metal1", "Via1", "Metal2")}
        self._island_ways()

    def _island_ways(self):
        """For each cut, the sets of edges whose use alone gives its Metal1 and its Metal2 island the least area
        (M1.d, M2.d); a cut on a contact whose landing meets M1.d by itself needs nothing on Metal1."""
        least1 = dbu(1) ** 2 * self.rules.value("M1.d")
        least2 = dbu(1) ** 2 * self.rules.value("M2.d")
        self.ways1, self.ways2 = {}, {}
        for (c, k), cut in self.cut.items():
            net = self.fixed.get((c, k))
            rects = [self.node[c, k].rect]
            self.ways1[c, k] = []
            for landing in self.land[c, k]:
                if net is not None and union_area(rects + [landing.rect]) >= least1:
                    chains = [[]]
                else:
                    chains = self._chains((c, k), landing, self.node, self.hedge, self.vedge, least1)
                self.ways1[c, k].append((landing, chains))
            self.ways2[c, k] = [(landing, self._chains((c, k), landing, self.node2, self.hedge2, self.vedge2, least2))
                                for landing in self.land2[c, k]]

    def _chains(self, start, landing, nodes, hedges, vedges, least):
        """Straight chains of edges out of a landing, each the shortest in its direction that meets the area."""
        c, k = start
        ways = []
        for dc, dk in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            rects, chain = [landing.rect], []
            at = (c, k)
            while True:
                key = (min(at[0], at[0] + dc), min(at[1], at[1] + dk))
                edges = hedges if dk == 0 else vedges
                nxt = (at[0] + dc, at[1] + dk)
                if key not in edges or nxt not in nodes:
                    # at a window's outer gate column the wire may go on outside, where nothing is modelled
                    if dk == 0 and self.boundary(at[0]):
                        ways.append([piece.index for piece in chain])
                    break
                chain.append(edges[key])
                rects += [edges[key].rect, nodes[nxt].rect]
                at = nxt
                if union_area(rects) >= least:
                    ways.append([piece.index for piece in chain])
                    break
        return ways

    def _accesses(self):
        """Access crossings: a landing held by one or two hedges of a pin's net, with the offsets that allow it,
        and the Metal2 stretches that each crossing may reserve."""
        hx = self.landing_half_x
        ports = [n for n in self.circuit.ports if n not in SUPPLIES]
        for xt in self.metal2_tracks:
            for k in self.pin_tracks:
                self.stretches[xt, k] = stretches(xt, self.y(k), self.template, self.rules)
        for net in ports:
            for xt in self.metal2_tracks:
                for k in self.pin_tracks:
                    if not self.stretches[xt, k]:
                        continue
                    for c in range(len(self.columns) - 1):
                        for span in (1, 2):
                            end = c + span
                            if end >= len(self.columns):
                                continue
                            left = self.columns[c] - self.node_half(c, k)[0]
                            right = self.columns[end] + self.node_half(end, k)[0]
                            # the landing spans xt - offset +- hx in placement coordinates
                            low = max(0, xt - right + hx)
                            high = min(self.slack, xt - left - hx)
                            low = -(-low // self.grid) * self.grid
                            if low > high:
                                continue
                            hedges = tuple((c + i, k) for i in range(span))
                            self.accesses.append(Access(net, xt, k, hedges, low, high))


def rect_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def union_area(rects):
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    ys = sorted({v for r in rects for v in (r[1], r[3])})
    total = 0
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if any(r[0] <= x1 and x2 <= r[2] and r[1] <= y1 and y2 <= r[3] for r in rects):
                total += (x2 - x1) * (y2 - y1)
    return total


def near_pairs(pieces, limit):
    """Pairs of pieces closer than limit, found by a sweep along x."""
    ordered = sorted(pieces, key=lambda p: p.rect[0])
    pairs = []
    for i, p in enumerate(ordered):
        for q in ordered[i + 1:]:
            if q.rect[0] - p.rect[2] >= limit:
                break
            d = rect_distance(p.rect, q.rect)
            if d < limit:
                pairs.append((p, q, d) if p.index < q.index else (q, p, d))
    return sorted(pairs, key=lambda pair: (pair[0].index, pair[1].index))
