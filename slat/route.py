"""z3 routing of a placed leaf on its coarse Metal1 grid."""

from dataclasses import dataclass, field

import z3

from slat.pins import landing_half
from slat.place import Spacing, contact_nets, dbu, shares

SOLVER = f"z3 {z3.get_version_string()}"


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
    kind: str           # node, h, v, drop, land
    rect: tuple         # x1, y1, x2, y2 in dbu
    anchors: tuple      # (column, track) nodes the piece hangs on
    length: int = 0     # wire length for the cost, in grid steps
    net: str = None     # fixed net of a drop or a pre-assigned node
    track_x: int = None # landing: the Metal2 track it serves


@dataclass
class Frame:
    """Columns, tracks, diffusion contacts and candidate Metal1 pieces of one placement."""

    placement: object
    circuit: object
    template: object
    rules: object
    junctions: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    pieces: list = field(default_factory=list)
    fixed: dict = field(default_factory=dict)     # (column, track) -> net
    contact_nodes: set = field(default_factory=set)
    strips: list = field(default_factory=list)    # (column, lower track, net) of each contact strip segment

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
        self.landing_half_x, self.landing_half_y = landing_half(r)
        self.activ_enclosure = dbu(r.value("Cnt.c"))
        self.width = self.placement.width
        self.pin_tracks = range(t["metal1_tracks.pin_first"], t["metal1_tracks.pin_last"] + 1)
        self.gate_track = t["gate_contacts.track"]
        self.nband = tuple(dbu(v) for v in t["nmos_band"])
        self.pband = tuple(dbu(v) for v in t["pmos_band"])
        self.routing_tracks = range(1, self.ntracks - 1)
        self.spacing = Spacing.from_rules(t, r)
        self.contacted = contact_nets(self.circuit)
        # rails wider than the M1.e threshold would need the wide-metal space next to them
        rail_space = self.space
        if dbu(t["rails.width"]) > dbu(r.value("M1.e.width")):
            rail_space = dbu(r.value("M1.e"))
        self.half_height = {}
        for k in self.routing_tracks:
            room = min(k * self.pitch - self.rail_half, self.height - self.rail_half - k * self.pitch) - rail_space
            self.half_height[k] = max(self.wire_half, min(self.landing_half_y, room))
        self._junctions()
        self._columns()
        self._pieces()

    def y(self, track):
        return track * self.pitch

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
        self.junctions.append(Junction(kind, net, x, tracks))

    # COLUMNS AND PIECES

    def _columns(self):
        xs = {slot.x for slot in self.placement.slots} | {j.x for j in self.junctions}
        self.track_columns = {}
        for xt in self.template.metal2_x(self.width / 1000):
            xt = dbu(xt)
            near = min(xs, key=lambda x: (abs(x - xt), x))
            if abs(near - xt) > 2 * self.wire_half:
                xs.add(xt)
        self.columns = sorted(xs)
        for xt in self.template.metal2_x(self.width / 1000):
            xt = dbu(xt)
            self.track_columns[xt] = min(range(len(self.columns)), key=lambda c: (abs(self.columns[c] - xt), c))
        index = {x: c for c, x in enumerate(self.columns)}
        for j in self.junctions:
            for k in j.tracks:
                self._fix(index[j.x], k, j.net)
                self.contact_nodes.add((index[j.x], k))
            for k in j.tracks[:-1]:
                self.strips.append((index[j.x], k, j.net))
        for slot in self.placement.slots:
            self._fix(index[slot.x], self.gate_track, slot.gate)
            self.contact_nodes.add((index[slot.x], self.gate_track))

    def _fix(self, column, track, net):
        if self.fixed.get((column, track), net) != net:
            raise RouteError(f"{self.circuit.name}: nets {self.fixed[column, track]} and {net} meet at one contact")
        self.fixed[column, track] = net

    def _add(self, kind, rect, anchors, **extra):
        piece = Piece(len(self.pieces), kind, rect, tuple(anchors), **extra)
        self.pieces.append(piece)
        return piece

    def _pieces(self):
        xs = self.columns
        self.node = {}
        for c, x in enumerate(xs):
            for k in self.routing_tracks:
                hx = self.contact_half_m1 if (c, k) in self.contact_nodes else self.wire_half
                hy = self.half_height[k]
                self.node[c, k] = self._add("node", (x - hx, self.y(k) - hy, x + hx, self.y(k) + hy), [(c, k)],
                                            net=self.fixed.get((c, k)))
        self.hedge = {}
        for c in range(len(xs) - 1):
            for k in self.routing_tracks:
                hy = self.half_height[k]
                self.hedge[c, k] = self._add("h", (xs[c], self.y(k) - hy, xs[c + 1], self.y(k) + hy),
                                             [(c, k), (c + 1, k)], length=(xs[c + 1] - xs[c]) // self.grid)
        self.vedge = {}
        w = self.wire_half
        first, last = self.routing_tracks[0], self.routing_tracks[-1]
        for c, x in enumerate(xs):
            for k in self.routing_tracks:
                if k < last:
                    self.vedge[c, k] = self._add("v", (x - w, self.y(k), x + w, self.y(k + 1)), [(c, k), (c, k + 1)],
                                                 length=self.pitch // self.grid)
            self.vedge[c, first - 1] = self._add("drop", (x - w, 0, x + w, self.y(first)), [(c, first)],
                                                 length=self.pitch // self.grid, net="VSS")
            self.vedge[c, last] = self._add("drop", (x - w, self.y(last), x + w, self.height), [(c, last)],
                                            length=self.pitch // self.grid, net="VDD")
        self.landings = []
        for xt, c in self.track_columns.items():
            for k in self.pin_tracks:
                hx, hy = self.landing_half_x, self.landing_half_y
                if hy > self.half_height[k]:
                    continue
                self.landings.append(self._add("land", (xt - hx, self.y(k) - hy, xt + hx, self.y(k) + hy), [(c, k)],
                                               track_x=xt))


def rect_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def overlap(a, b):
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx * dy if dx > 0 and dy > 0 else 0


def union_area(rects):
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    ys = sorted({v for r in rects for v in (r[1], r[3])})
    total = 0
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if any(r[0] <= x1 and x2 <= r[2] and r[1] <= y1 and y2 <= r[3] for r in rects):
                total += (x2 - x1) * (y2 - y1)
    return total


@dataclass
class Routing:
    nets: dict          # piece index -> net for every used piece
    cost: int


class Router:
    """The z3 model of one frame; route() proves the cheapest routing or unroutable."""

    def __init__(self, frame, seed=1, rlimit=20_000_000):
        self.frame = frame
        self.seed = seed
        self.rlimit = rlimit
        self.records = []
        # a context of its own, so that results never depend on what ran before in the process
        self.ctx = z3.Context()
        self.spent = 0
        self._build()

    def _build(self):
        f = self.frame
        circuit = f.circuit
        self.nets = circuit.nets()
        supplies = {"VDD", "VSS"}
        self.port_nets = sorted(n for n in circuit.ports if n not in supplies)
        constraints = []
        net_var = {}
        used = {}
        for p in f.pieces:
            used[p.index] = z3.Bool(f"u{p.index}", self.ctx)
        for key, p in f.node.items():
            bools = {n: z3.Bool(f"n{p.index}_{n}", self.ctx) for n in self.nets}
            net_var[key] = bools
            constraints.append(z3.PbLe([(b, 1) for b in bools.values()], 1))
            constraints.append(used[p.index] == z3.Or(list(bools.values())))
            if p.net is not None:
                if p.net not in bools:
                    raise RouteError(f"{circuit.name}: net {p.net} is not in the netlist")
                constraints.append(bools[p.net])

        # EDGES: both ends used on one net
        for p in f.pieces:
            if p.kind in ("h", "v"):
                a, b = p.anchors
                for n in self.nets:
                    constraints.append(z3.Implies(used[p.index], net_var[a][n] == net_var[b][n]))
                constraints.append(z3.Implies(used[p.index], used[f.node[a].index]))
            elif p.kind == "drop":
                (a,) = p.anchors
                if p.net in net_var[a]:
                    constraints.append(z3.Implies(used[p.index], net_var[a][p.net]))
                else:
                    constraints.append(z3.Not(used[p.index]))
            elif p.kind == "land":
                (a,) = p.anchors
                constraints.append(z3.Implies(used[p.index], z3.Or([net_var[a][n] for n in self.port_nets] or [z3.BoolVal(False, self.ctx)])))
        for c, k, _ in f.strips:
            constraints.append(used[f.vedge[c, k].index])

        # CELL EDGES
        keep = f.space // 2
        for p in f.pieces:
            x1, _, x2, _ = p.rect
            if x1 < keep or x2 > f.width - keep:
                if p.kind == "node" and p.net is not None:
                    raise RouteError(f"{circuit.name}: a contact of net {p.net} lies within {keep} dbu of the cell edge")
                constraints.append(z3.Not(used[p.index]))

        # SPACING between pieces that share no node
        pieces = f.pieces
        for i, p in enumerate(pieces):
            for q in pieces[i + 1:]:
                if set(p.anchors) & set(q.anchors):
                    continue
                d = rect_distance(p.rect, q.rect)
                if d >= f.space:
                    continue
                both = z3.And(used[p.index], used[q.index])
                if d == 0:
                    if p.kind == "drop" or q.kind == "drop":
                        constraints.append(z3.Implies(both, self._same_net(p, q, net_var)))
                    else:
                        for n in self.nets:
                            constraints.append(z3.Implies(both, net_var[p.anchors[0]][n] == net_var[q.anchors[0]][n]))
                    continue
                if self._stacked(p, q):
                    constraints.append(z3.Not(both))
                    continue
                bridges = self._bridges(p, q, used)
                constraints.append(z3.Implies(both, z3.Or(bridges) if bridges else z3.BoolVal(False, self.ctx)))

        # CONNECTIVITY: every used node descends to its net's root
        level = {key: z3.Int(f"d{f.node[key].index}", self.ctx) for key in f.node}
        roots = {}
        for key in sorted(f.fixed):
            net = f.fixed[key]
            if net not in supplies:
                roots.setdefault(net, key)
        for key, node in f.node.items():
            constraints.append(level[key] >= 0)
            if roots.get(node.net) == key:
                constraints.append(level[key] == 0)
                continue
            constraints.append(level[key] >= 1)
            ways = []
            for p in f.pieces:
                if key not in p.anchors or p.kind not in ("h", "v", "drop"):
                    continue
                if p.kind == "drop":
                    ways.append(used[p.index])
                    continue
                other = p.anchors[1] if p.anchors[0] == key else p.anchors[0]
                ways.append(z3.And(used[p.index], level[other] < level[key]))
            constraints.append(z3.Implies(used[node.index], z3.Or(ways) if ways else z3.BoolVal(False, self.ctx)))
        for net in self.nets:
            if net not in supplies and net not in roots and net in self.port_nets:
                raise RouteError(f"{circuit.name}: port {net} reaches no device")

        # PINS: one Via1 landing per signal port, one port per Metal2 track
        for net in self.port_nets:
            choices = [z3.And(used[p.index], net_var[p.anchors[0]][net]) for p in f.landings]
            constraints.append(z3.PbEq([(c, 1) for c in choices], 1))
        tracks = {}
        for p in f.landings:
            tracks.setdefault(p.track_x, []).append(used[p.index])
        for group in tracks.values():
            constraints.append(z3.PbLe([(u, 1) for u in group], 1))

        # AREA of every signal net whose contacts alone are smaller than M1.d, counted exactly on the
        # elementary rectangles that the piece edges cut the plane into
        least = int(dbu(1) ** 2 * f.rules.value("M1.d"))
        for net in self.nets:
            if net in supplies:
                continue
            fixed = [p.rect for p in f.node.values() if p.net == net]
            fixed += [f.vedge[c, k].rect for c, k, strip_net in f.strips if strip_net == net]
            if not fixed or union_area(fixed) >= least:
                continue
            constraints.append(self._area(net, net_var, used) >= least)

        self.cost = z3.Sum([z3.If(used[p.index], p.length, 0) for p in pieces if p.length])
        self.constraints = constraints
        self.used = used
        self.net_var = net_var

    def _area(self, net, net_var, used):
        pieces = [p for p in self.frame.pieces if p.kind != "drop"]
        xs = sorted({v for p in pieces for v in (p.rect[0], p.rect[2])})
        ys = sorted({v for p in pieces for v in (p.rect[1], p.rect[3])})
        terms = []
        for x1, x2 in zip(xs, xs[1:]):
            column = [p for p in pieces if p.rect[0] <= x1 and x2 <= p.rect[2]]
            if not column:
                continue
            for y1, y2 in zip(ys, ys[1:]):
                cover = [p for p in column if p.rect[1] <= y1 and y2 <= p.rect[3]]
                if cover:
                    on = z3.Or([z3.And(used[p.index], net_var[p.anchors[0]][net]) for p in cover])
                    terms.append(z3.If(on, (x2 - x1) * (y2 - y1), 0))
        return z3.Sum(terms)

    def _same_net(self, p, q, net_var):
        drop, other = (p, q) if p.kind == "drop" else (q, p)
        if other.kind == "drop":
            return z3.BoolVal(drop.net == other.net, self.ctx)
        return net_var[other.anchors[0]].get(drop.net, z3.BoolVal(False, self.ctx))

    @staticmethod
    def _stacked(p, q):
        """Two vertical pieces side by side: their gap can never be bridged."""
        vertical = ("v", "drop")
        if p.kind not in vertical or q.kind not in vertical:
            return False
        return min(p.rect[3], q.rect[3]) > max(p.rect[1], q.rect[1])

    def _bridges(self, p, q, used):
        f = self.frame
        ways = []
        for a in p.anchors:
            for b in q.anchors:
                if a[1] != b[1]:
                    continue
                lo, hi = sorted((a[0], b[0]))
                chain = [used[f.hedge[c, a[1]].index] for c in range(lo, hi)]
                ways.append(z3.And(chain) if chain else z3.BoolVal(True, self.ctx))
        return ways

    def _check(self, bound, step):
        solver = z3.Solver(ctx=self.ctx)
        solver.set("random_seed", self.seed)
        solver.set("rlimit", self.rlimit)
        solver.add(self.constraints)
        if bound is not None:
            solver.add(self.cost <= bound)
        answer = solver.check()
        stats = solver.statistics()
        total = 0
        for key in stats.keys():
            if key == "rlimit count":
                total = int(stats.get_key_value(key))
        # z3 keeps one resource count for the whole process
        count, self.spent = total - self.spent, total
        if answer == z3.unknown:
            raise RouteError(f"{self.frame.circuit.name}: z3 gave no answer for {step} within rlimit {self.rlimit} "
                             f"({solver.reason_unknown()})")
        model = solver.model() if answer == z3.sat else None
        return str(answer), count, model

    def route(self):
        """The cheapest routing with every query recorded, or None when unroutable."""
        answer, count, model = self._check(None, "routing")
        self.records.append(("routing", None, answer, count))
        if answer == "unsat":
            return None
        best = self._extract(model)
        low = 0
        while low < best.cost:
            middle = (low + best.cost - 1) // 2
            answer, count, model = self._check(middle, f"cost bound {middle}")
            self.records.append(("cost bound", middle, answer, count))
            if answer == "sat":
                best = self._extract(model)
            else:
                low = middle + 1
        return best

    def _extract(self, model):
        f = self.frame
        nets = {}
        for key, node in f.node.items():
            for n, b in self.net_var[key].items():
                if z3.is_true(model.eval(b, model_completion=True)):
                    nets[node.index] = n
        for p in f.pieces:
            if p.kind == "node" or not z3.is_true(model.eval(self.used[p.index], model_completion=True)):
                continue
            nets[p.index] = p.net if p.kind == "drop" else nets[f.node[p.anchors[0]].index]
        cost = model.eval(self.cost, model_completion=True).as_long()
        return Routing(nets, cost)
