"""z3 routing of a placed leaf on Metal1, Via1 and Metal2 of its coarse grid."""

import math
from dataclasses import dataclass, field

import z3

from slat.pins import landing_half, metal2_half
from slat.place import Spacing, contact_nets, dbu, shares

SOLVER = f"z3 {z3.get_version_string()}"
SUPPLIES = ("VDD", "VSS")
COSTS = ("via", "metal2", "metal1")   # minimised in this order
WINDOW = 0.96       # um a net may reach past its outermost contact or gate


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
        self.metal2_end = self.via_half + dbu(r.value("M2.c1"))
        self.metal2_space = dbu(r.value("M2.b"))
        self.width = self.placement.width
        self.packed = self.placement.slots[-1].x + Spacing.from_rules(t, r).edge
        self.slack = self.width - self.packed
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
        self._columns()
        self._pieces()
        self._accesses()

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
        self.columns = sorted(xs)
        index = {x: c for c, x in enumerate(self.columns)}
        for j in self.junctions:
            for k in j.tracks:
                self._fix(index[j.x], k, j.net)
                self.contact_nodes.add((index[j.x], k))
        for slot in self.placement.slots:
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
                    break
                chain.append(edges[key])
                rects += [edges[key].rect, nodes[nxt].rect]
                at = nxt
                if union_area(rects) >= least:
                    ways.append([piece.index for piece in chain])
                    break
        return ways

    def _accesses(self):
        """Access crossings: a landing held by one or two hedges of a pin's net, with the offsets that allow it."""
        hx = self.landing_half_x
        ports = [n for n in self.circuit.ports if n not in SUPPLIES]
        for net in ports:
            for xt in self.metal2_tracks:
                for k in self.pin_tracks:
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


@dataclass
class Routing:
    nets: dict          # piece index -> net for every used piece
    offset: int         # placement shift within the cell, dbu
    access: dict        # pin net -> (Metal2 track x, Metal1 track), cell coordinates
    cost: dict          # via, metal2 and metal1 cost


class Router:
    """The z3 model of one frame; route() proves the cheapest routing, or that there is none."""

    def __init__(self, frame, seed=1, rlimit=20_000_000):
        self.frame = frame
        self.seed = seed
        self.rlimit = rlimit
        self.records = []
        # a context of its own, so that results never depend on what ran before in the process
        self.ctx = z3.Context()
        self.spent = 0
        self._build()

    def _false(self):
        return z3.BoolVal(False, self.ctx)

    def _build(self):
        f = self.frame
        circuit = f.circuit
        self.nets = circuit.nets()
        self.signals = [n for n in self.nets if n not in SUPPLIES]
        self.port_nets = sorted(n for n in circuit.ports if n not in SUPPLIES)
        constraints = []
        used = {p.index: z3.Bool(f"u{p.index}", self.ctx) for p in f.pieces}
        # everything is Boolean or a bit-vector, so z3 can bit-blast the model onto its SAT core
        steps = f.slack // f.grid
        offset = z3.BitVec("offset", max(1, steps.bit_length() + 1), self.ctx)
        constraints.append(z3.ULE(offset, steps))

        def shift_at_least(low):
            """The offset is low dbu or more."""
            if low <= 0:
                return z3.BoolVal(True, self.ctx)
            if low > f.slack:
                return self._false()
            return z3.UGE(offset, -(-low // f.grid))

        def shift_at_most(high):
            if high >= f.slack:
                return z3.BoolVal(True, self.ctx)
            if high < 0:
                return self._false()
            return z3.ULE(offset, high // f.grid)

        # NETS OF THE GRID POINTS: Metal2 carries signals only, and a net stays within its window
        window = self._windows()
        net1, net2 = {}, {}
        for table, nodes, nets in ((net1, f.node, self.nets), (net2, f.node2, self.signals)):
            for key, p in nodes.items():
                x = f.columns[key[0]]
                bools = {n: z3.Bool(f"n{p.index}_{n}", self.ctx) for n in nets
                         if window[n][0] <= x <= window[n][1] or p.net == n}
                table[key] = bools
                if not bools:
                    constraints.append(z3.Not(used[p.index]))
                    continue
                constraints.append(z3.PbLe([(b, 1) for b in bools.values()], 1))
                constraints.append(used[p.index] == z3.Or(list(bools.values())))
                if p.net is not None:
                    if p.net not in bools:
                        raise RouteError(f"{circuit.name}: net {p.net} is not in the netlist")
                    constraints.append(bools[p.net])

        # EDGES join two used points of one net
        for p in f.pieces:
            table = net2 if p.layer == "Metal2" else net1
            if p.kind in ("h", "v"):
                a, b = p.anchors
                nodes = f.node2 if p.layer == "Metal2" else f.node
                joined = z3.And(used[nodes[a].index], self._same(table[a], table[b]))
                constraints.append(z3.Implies(used[p.index], joined))
            elif p.kind == "drop":
                (a,) = p.anchors
                constraints.append(z3.Implies(used[p.index], net1[a].get(p.net, self._false())))
        for key, cut in f.cut.items():
            # a cut joins both layers, with its landings
            for landing in f.land[key] + f.land2[key]:
                constraints.append(z3.Implies(used[landing.index], used[cut.index]))
            constraints.append(z3.Implies(used[cut.index], z3.And(used[f.node2[key].index],
                                                                  self._same(net1[key], net2[key]))))

        # METAL2 ENDS on a cut, and every cut with islands of the least area on both metals
        for (c, k), node in f.node2.items():
            incident = [edges[key] for edges, key in ((f.hedge2, (c - 1, k)), (f.hedge2, (c, k)),
                                                      (f.vedge2, (c, k - 1)), (f.vedge2, (c, k))) if key in edges]
            end = z3.PbLe([(used[p.index], 1) for p in incident], 1)
            constraints.append(z3.Implies(z3.And(used[node.index], end), used[f.cut[c, k].index]))
        for key, cut in f.cut.items():
            for ways in (f.ways1[key], f.ways2[key]):
                options = []
                for landing, chains in ways:
                    held = [z3.And([used[i] for i in chain]) if chain else z3.BoolVal(True, self.ctx) for chain in chains]
                    if held:
                        options.append(z3.And(used[landing.index], z3.Or(held)))
                constraints.append(z3.Implies(used[cut.index], z3.Or(options) if options else self._false()))

        # CELL EDGES: every used piece keeps half the space of its layer from both edges, at the chosen offset
        keep = {"Metal1": f.space // 2, "Via1": f.via_space // 2, "Metal2": f.metal2_space // 2}
        for p in f.pieces:
            x1, _, x2, _ = p.rect
            low, high = keep[p.layer] - x1, f.width - keep[p.layer] - x2
            if low <= 0 and high >= f.slack:
                continue
            rule = z3.And(shift_at_least(low), shift_at_most(high))
            if p.kind == "node" and p.net is not None:
                constraints.append(rule)
            else:
                constraints.append(z3.Implies(used[p.index], rule))

        # SPACING on Metal1, between pieces that share no grid point
        for p, q, d in near_pairs([p for p in f.pieces if p.layer == "Metal1"], f.space):
            if set(p.anchors) & set(q.anchors):
                continue
            both = z3.And(used[p.index], used[q.index])
            if d == 0:
                constraints.append(z3.Implies(both, self._touching(p, q, net1)))
                continue
            if self._stacked(p, q):
                constraints.append(z3.Not(both))
                continue
            bridges = self._bridges(p, q, used, f.hedge, 0)
            constraints.append(z3.Implies(both, z3.Or(bridges) if bridges else self._false()))

        # SPACING on Metal2: a notch is filled along a track or a column, parallel runs never come closer
        for p, q, d in near_pairs([p for p in f.pieces if p.layer == "Metal2"], f.metal2_space):
            if set(p.anchors) & set(q.anchors):
                continue
            both = z3.And(used[p.index], used[q.index])
            if self._parallel(p, q):
                constraints.append(z3.Not(both))
                continue
            bridges = self._bridges(p, q, used, f.hedge2, 0) + self._bridges(p, q, used, f.vedge2, 1)
            constraints.append(z3.Implies(both, z3.Or(bridges) if bridges else self._false()))
        for p, q, _ in near_pairs([p for p in f.pieces if p.layer == "Via1"], f.via_space):
            constraints.append(z3.Not(z3.And(used[p.index], used[q.index])))

        # CONNECTIVITY is added lazily: each answer's islands are cut in _islands
        self.links = []      # (piece index, point, point or None for a rail)
        for p in f.pieces:
            if p.kind in ("h", "v"):
                a, b = ((p.layer, anchor) for anchor in p.anchors)
                self.links.append((p.index, a, b))
            elif p.kind == "drop":
                self.links.append((p.index, ("Metal1", p.anchors[0]), None))
            elif p.kind == "cut":
                self.links.append((p.index, ("Metal1", p.anchors[0]), ("Metal2", p.anchors[0])))
        for net in self.port_nets:
            if net not in f.fixed.values():
                raise RouteError(f"{circuit.name}: port {net} reaches no device")
        # a contact of a net with other contacts, or of a rail's net, has a used link of its own
        count = {}
        for net in f.fixed.values():
            count[net] = count.get(net, 0) + 1
        incident = {}
        for i, a, b in self.links:
            incident.setdefault(a, []).append(used[i])
            if b is not None:
                incident.setdefault(b, []).append(used[i])
        for key, net in f.fixed.items():
            if net in SUPPLIES or count[net] > 1:
                links = incident.get(("Metal1", key), [])
                constraints.append(z3.Or(links) if links else self._false())

        # PIN ACCESS: one crossing per signal pin, on a Metal2 track of its own
        choose = []
        by_net, by_track = {}, {}
        for number, access in enumerate(f.accesses):
            var = z3.Bool(f"a{number}", self.ctx)
            choose.append(var)
            held = [used[f.hedge[key].index] for key in access.hedges]
            held.append(net1[access.hedges[0]].get(access.net, self._false()))
            constraints.append(z3.Implies(var, z3.And(held + [shift_at_least(access.low), shift_at_most(access.high)])))
            by_net.setdefault(access.net, []).append(var)
            by_track.setdefault(access.track_x, []).append(var)
        for net in self.port_nets:
            if not by_net.get(net):
                raise RouteError(f"{circuit.name}: pin {net} has no access crossing on any Metal2 track")
            constraints.append(z3.PbEq([(v, 1) for v in by_net[net]], 1))
        for group in by_track.values():
            constraints.append(z3.PbLe([(v, 1) for v in group], 1))

        # G1: every in-cell Via1 and Metal2, the pin's own included, keeps clear of a pin's whole Metal2 track
        clear = {"Metal2": f.metal2_half + f.metal2_space, "Via1": f.via_half + f.via_space}
        taken = {xt: z3.Or(accesses) for xt, accesses in by_track.items()}
        for p in f.pieces:
            if p.layer not in clear:
                continue
            x1, _, x2, _ = p.rect
            for xt in by_track:
                # the piece lies at x + offset in the cell; it is clear below low or above high
                low, high = xt - clear[p.layer] - x2, xt + clear[p.layer] - x1
                if high <= 0 or low >= f.slack:
                    continue
                constraints.append(z3.Implies(z3.And(used[p.index], taken[xt]),
                                              z3.Or(shift_at_most(low), shift_at_least(high))))

        # AREA of every signal net whose contacts alone are smaller than M1.d
        least = int(dbu(1) ** 2 * f.rules.value("M1.d"))
        for net in self.signals:
            fixed = [p.rect for p in f.node.values() if p.net == net]
            if not fixed or union_area(fixed) >= least:
                continue
            constraints.append(z3.PbGe(self._area(net, net1, used), least))

        self.costs = {
            "via": [(used[p.index], 1) for p in f.pieces if p.kind == "cut"],
            "metal2": [(used[p.index], p.length) for p in f.pieces if p.layer == "Metal2" and p.length],
            "metal1": [(used[p.index], p.length) for p in f.pieces if p.layer == "Metal1" and p.length],
        }
        self.constraints = constraints
        self.cuts = []
        # Two solvers of one context hold the same model. The finite-domain solver, which bit-blasts onto z3's
        # SAT core, answers whether the placement routes; the SMT solver, whose theory of pseudo-Booleans
        # handles the weighted lengths far better, answers the cost bounds.
        self.finder = z3.SolverFor("QF_FD", ctx=self.ctx)
        self.finder.set("random_seed", self.seed)
        self.finder.set("sat.random_seed", self.seed)
        self.solver = z3.Solver(ctx=self.ctx)
        self.solver.set("random_seed", self.seed)
        for solver in (self.finder, self.solver):
            solver.add(constraints)
        self.used = used
        self.net1, self.net2 = net1, net2
        self.offset = offset
        self.choose = choose

    def _windows(self):
        """The x range each net may take: its contacts and gates widened by WINDOW on both sides, the rails'
        nets only their own contact columns, since they reach the rails straight down or up."""
        f = self.frame
        spans = {}
        for (c, k), net in f.fixed.items():
            x = f.columns[c]
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        margin = 0 if WINDOW is None else dbu(WINDOW)
        windows = {}
        for net in self.nets:
            low, high = spans.get(net, (0, -1))
            if WINDOW is None:
                windows[net] = (-f.width, 2 * f.width)
            elif net in SUPPLIES:
                windows[net] = (low, high)
            else:
                windows[net] = (low - margin, high + margin)
        return windows

    def _touching(self, p, q, net1):
        if p.kind == "drop" and q.kind == "drop":
            return z3.BoolVal(p.net == q.net, self.ctx)
        if p.kind == "drop" or q.kind == "drop":
            drop, other = (p, q) if p.kind == "drop" else (q, p)
            return net1[other.anchors[0]].get(drop.net, self._false())
        return self._same(net1[p.anchors[0]], net1[q.anchors[0]])

    def _same(self, a, b):
        """Two grid points carry the same net, or both none."""
        return z3.And([a.get(n, self._false()) == b.get(n, self._false()) for n in self.nets])

    def _area(self, net, net1, used):
        """A lower bound on the net's Metal1 area: nodes clipped at the midpoints between columns, and the parts
        of edges that lie outside every node, which never overlap one another."""
        f = self.frame
        xs = f.columns
        terms = []
        for (c, k), node in f.node.items():
            x1, y1, x2, y2 = node.rect
            if c > 0:
                x1 = max(x1, (xs[c - 1] + xs[c]) // 2)
            if c + 1 < len(xs):
                x2 = min(x2, (xs[c] + xs[c + 1]) // 2)
            terms.append((net1[c, k].get(net, self._false()), (x2 - x1) * (y2 - y1)))
        for (c, k), edge in f.hedge.items():
            left = min(f.node[c, k].rect[2], (xs[c] + xs[c + 1]) // 2)
            right = max(f.node[c + 1, k].rect[0], (xs[c] + xs[c + 1]) // 2)
            if right > left:
                on = z3.And(used[edge.index], net1[c, k].get(net, self._false()))
                terms.append((on, (right - left) * (edge.rect[3] - edge.rect[1])))
        for (c, k), edge in f.vedge.items():
            if edge.kind != "v":
                continue
            bottom, top = f.node[c, k].rect[3], f.node[c, k + 1].rect[1]
            if top > bottom:
                on = z3.And(used[edge.index], net1[c, k].get(net, self._false()))
                terms.append((on, (top - bottom) * (edge.rect[2] - edge.rect[0])))
        return terms

    @staticmethod
    def _stacked(p, q):
        """Two vertical Metal1 pieces side by side: their gap can never be bridged."""
        vertical = ("v", "drop")
        if p.kind not in vertical or q.kind not in vertical:
            return False
        return min(p.rect[3], q.rect[3]) > max(p.rect[1], q.rect[1])

    @staticmethod
    def _parallel(p, q):
        """Two Metal2 runs side by side in the same direction: the gap between them can't be filled."""
        if p.kind == q.kind == "v":
            return min(p.rect[3], q.rect[3]) > max(p.rect[1], q.rect[1])
        if p.kind == q.kind == "h":
            return min(p.rect[2], q.rect[2]) > max(p.rect[0], q.rect[0])
        return False

    @staticmethod
    def _bridges(p, q, used, edges, vary):
        """Ways to fill the gap between two pieces: a chain of edges between their anchors along a Metal1 track
        (vary = 0, the column changes) or a Metal2 column (vary = 1, the track changes)."""
        ways = []
        for a in p.anchors:
            for b in q.anchors:
                if a[1 - vary] != b[1 - vary]:
                    continue
                lo, hi = sorted((a[vary], b[vary]))
                keys = [(i, a[1]) for i in range(lo, hi)] if vary == 0 else [(a[0], i) for i in range(lo, hi)]
                if any(key not in edges for key in keys):
                    continue
                chain = [used[edges[key].index] for key in keys]
                ways.append(z3.And(chain) if chain else z3.BoolVal(True, used[p.index].ctx))
        return ways

    def require(self, constraint):
        """Add a constraint to both solvers, as a test does to steer the routing."""
        for solver in (self.finder, self.solver):
            solver.add(constraint)

    def _check(self, bounds, step):
        """One query: z3 calls, each answer's islands cut, until a connected routing or unsat. The cuts stay
        for later queries of this placement, since every connected routing meets them. The query without
        bounds goes to the finite-domain solver, a bounded one to the SMT solver."""
        solver = self.solver if bounds else self.finder
        solver.push()
        for name, bound in bounds.items():
            solver.add(z3.PbLe(self.costs[name], bound) if self.costs[name] else z3.BoolVal(bound >= 0, self.ctx))
        count = 0
        while True:
            solver.set("rlimit", max(1, self.rlimit - count))
            answer = solver.check()
            total = 0
            stats = solver.statistics()
            for key in stats.keys():
                if key == "rlimit count":
                    total = int(stats.get_key_value(key))
            # the statistic counts the whole context
            count += total - self.spent
            self.spent = total
            if answer == z3.unknown or count > self.rlimit:
                solver.pop()
                raise RouteError(f"{self.frame.circuit.name}: z3 gave no answer for {step} within rlimit {self.rlimit} "
                                 f"({solver.reason_unknown() if answer == z3.unknown else 'count spent'})")
            if answer == z3.unsat:
                solver.pop()
                return "unsat", count, None
            model = solver.model()
            cuts = self._islands(model)
            if not cuts:
                solver.pop()
                return "sat", count, model
            # a cut holds for every routing, so it goes below the bounds' scope, and into both solvers
            self.cuts += cuts
            solver.pop()
            for each in (self.finder, self.solver):
                each.add(cuts)
            solver.push()
            for name, bound in bounds.items():
                solver.add(z3.PbLe(self.costs[name], bound) if self.costs[name] else z3.BoolVal(bound >= 0, self.ctx))

    def _islands(self, model):
        """Cuts for every island of a net that misses one of its contacts or, on a rail's net, the rail."""
        f = self.frame

        def true(expression):
            return z3.is_true(model.eval(expression, model_completion=True))

        net_of = {}
        for layer, table in (("Metal1", self.net1), ("Metal2", self.net2)):
            for key, bools in table.items():
                for n, b in bools.items():
                    if true(b):
                        net_of[layer, key] = n
        parent = {point: point for point in net_of}

        def find(point):
            while parent[point] != point:
                parent[point] = parent[parent[point]]
                point = parent[point]
            return point

        used_links = [(i, a, b) for i, a, b in self.links if true(self.used[i])]
        railed = set()
        for i, a, b in used_links:
            if b is None:
                railed.add(a)
            else:
                parent[find(a)] = find(b)
        groups = {}
        for point in net_of:
            groups.setdefault(find(point), []).append(point)
        by_net = {}
        for members in groups.values():
            by_net.setdefault(net_of[members[0]], []).append(members)
        terminals = {}
        for key, net in f.fixed.items():
            terminals.setdefault(net, set()).add(("Metal1", key))
        cuts = []
        for net, islands in sorted(by_net.items()):
            supply = net in SUPPLIES
            for members in islands:
                inside = set(members)
                fixed = bool(inside & terminals.get(net, set()))
                if supply and inside & railed:
                    continue
                if not supply and terminals.get(net, set()) <= inside:
                    continue
                leaving = [self.used[i] for i, a, b in self.links
                           if (a in inside) != (b in inside) and b is not None]
                if supply:
                    leaving += [self.used[i] for i, a, b in self.links if b is None and a in inside]
                escape = z3.Or(leaving) if leaving else self._false()
                if fixed:
                    cuts.append(escape)
                else:
                    held = [(self.net1 if layer == "Metal1" else self.net2)[key][net] for layer, key in members]
                    cuts.append(z3.Implies(z3.And(held), escape))
        return cuts

    def route(self):
        """The cheapest routing, with every query recorded, or None when the placement is unroutable."""
        answer, count, model = self._check({}, "routing")
        self.records.append(("routing", None, answer, count))
        if answer == "unsat":
            return None
        best = self._extract(model)
        bounds = {}
        # each cost descends from the best found: every sat query lowers it, and the one unsat proves it least
        for name in COSTS:
            while best.cost[name] > 0:
                bound = best.cost[name] - 1
                answer, count, model = self._check(dict(bounds, **{name: bound}), f"{name} bound {bound}")
                self.records.append((f"{name} bound", bound, answer, count))
                if answer == "unsat":
                    break
                best = self._extract(model)
            bounds[name] = best.cost[name]
        return best

    def _extract(self, model):
        f = self.frame

        def true(expression):
            return z3.is_true(model.eval(expression, model_completion=True))

        nets = {}
        for table, nodes in ((self.net1, f.node), (self.net2, f.node2)):
            for key, node in nodes.items():
                for n, b in table[key].items():
                    if true(b):
                        nets[node.index] = n
        for p in f.pieces:
            if p.kind == "node" or not true(self.used[p.index]):
                continue
            if p.kind == "drop":
                nets[p.index] = p.net
            else:
                table = f.node2 if p.layer == "Metal2" else f.node
                nets[p.index] = nets[table[p.anchors[0]].index]
        access = {}
        for var, choice in zip(self.choose, f.accesses):
            if true(var):
                access[choice.net] = (choice.track_x, choice.track)
        cost = {name: sum(weight for var, weight in terms if true(var)) for name, terms in self.costs.items()}
        offset = model.eval(self.offset, model_completion=True).as_long() * f.grid
        return Routing(nets, offset, access, cost)
