"""The z3 model of one placement's routing on Metal1, Via1 and Metal2."""

import ctypes
import math

import z3
from z3 import z3core

from slat.frame import SUPPLIES, RouteError, near_pairs, union_area
from slat.place import dbu

COSTS = ("via", "metal2", "metal1")   # minimised in this order
WINDOW = 0.96       # um a net may reach past its outermost contact or gate
RAIL = "rail"       # the source point of a supply net's commodities
OUTSIDE = "outside" # a window's virtual node: the rest of a net beyond its region


def cost_term(piece):
    """The cost a used piece adds: (term, weight), or None for a piece that costs nothing."""
    if piece.kind == "cut":
        return "via", 1
    if piece.length and piece.layer in ("Metal1", "Metal2"):
        return piece.layer.lower(), piece.length
    return None


def gap_box(a, b):
    """The box between two rectangles: along each axis the space between them, or their overlap."""
    xs = sorted((a[0], a[2], b[0], b[2]))
    ys = sorted((a[1], a[3], b[1], b[3]))
    return xs[1], ys[1], xs[2], ys[2]


def covers(rects, box):
    """The rectangles together cover the whole box."""
    x1, y1, x2, y2 = box
    if x1 >= x2 or y1 >= y2:
        return True
    clipped = [(max(r[0], x1), max(r[1], y1), min(r[2], x2), min(r[3], y2)) for r in rects]
    clipped = [r for r in clipped if r[0] < r[2] and r[1] < r[3]]
    return union_area(clipped) == (x2 - x1) * (y2 - y1)


class Terms:
    """Boolean terms made through z3's C interface. The Python layer checks and casts every argument, which
    took most of the model's build time on the adders."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.ref = ctx.ref()
        self.true = z3.BoolVal(True, ctx)
        self.false = z3.BoolVal(False, ctx)

    def _array(self, args):
        array = (z3.Ast * len(args))()
        for i, arg in enumerate(args):
            array[i] = arg.as_ast()
        return array

    def _nary(self, make, empty, args):
        if not args:
            return empty
        if len(args) == 1:
            return args[0]
        return z3.BoolRef(make(self.ref, len(args), self._array(args)), self.ctx)

    def conj(self, args):
        return self._nary(z3core.Z3_mk_and, self.true, args)

    def disj(self, args):
        return self._nary(z3core.Z3_mk_or, self.false, args)

    def implies(self, a, b):
        return z3.BoolRef(z3core.Z3_mk_implies(self.ref, a.as_ast(), b.as_ast()), self.ctx)

    def negate(self, a):
        return z3.BoolRef(z3core.Z3_mk_not(self.ref, a.as_ast()), self.ctx)

    def equal(self, a, b):
        return z3.BoolRef(z3core.Z3_mk_eq(self.ref, a.as_ast(), b.as_ast()), self.ctx)

    def at_most(self, args, k):
        if len(args) <= k:
            return self.true
        return z3.BoolRef(z3core.Z3_mk_atmost(self.ref, len(args), self._array(args), k), self.ctx)

    def exactly(self, args, k):
        if not args:
            return self.true if k == 0 else self.false
        weights = (ctypes.c_int * len(args))(*([1] * len(args)))
        return z3.BoolRef(z3core.Z3_mk_pbeq(self.ref, len(args), self._array(args), weights, k), self.ctx)

    def _weighted(self, make, pairs, k, empty):
        if not pairs:
            return self.true if empty else self.false
        weights = (ctypes.c_int * len(pairs))(*[w for _, w in pairs])
        return z3.BoolRef(make(self.ref, len(pairs), self._array([v for v, _ in pairs]), weights, k), self.ctx)

    def weighted_at_most(self, pairs, k):
        return self._weighted(z3core.Z3_mk_pble, pairs, k, k >= 0)

    def weighted_at_least(self, pairs, k):
        return self._weighted(z3core.Z3_mk_pbge, pairs, k, k <= 0)

    def add(self, solver, constraints):
        for constraint in constraints:
            z3core.Z3_solver_assert(self.ref, solver.solver, constraint.as_ast())


class RoutingModel:
    """Every variable and constraint of one frame, built once and shared by all queries on it."""

    def __init__(self, frame):
        self.frame = frame
        # a context of its own, so that results never depend on what ran before in the process
        self.ctx = z3.Context()
        self.t = Terms(self.ctx)
        self.constraints = []
        circuit = frame.circuit
        self.nets = circuit.nets()
        self.signals = [n for n in self.nets if n not in SUPPLIES]
        self.port_nets = sorted(n for n in circuit.ports if n not in SUPPLIES)
        for net in self.port_nets:
            if net not in frame.fixed.values() and frame.region is None:
                raise RouteError(f"{circuit.name}: port {net} reaches no device")
        self.used = {p.index: z3.Bool(f"u{p.index}", self.ctx) for p in frame.pieces}
        self._bounds, self._between, self._same, self._own = {}, {}, {}, {}
        self._offset()
        self._nets()
        self._joins()
        self._edges()
        self._spacing()
        self._links()
        self._access()
        self._area()
        self._commodities()
        self.costs = {name: [] for name in COSTS}
        for p in frame.pieces:
            term = cost_term(p)
            if term:
                self.costs[term[0]].append((self.used[p.index], term[1]))
        self._net_costs = {}

    def false(self):
        return self.t.false

    def true(self):
        return self.t.true

    # OFFSET: everything is Boolean or a bit-vector, so z3 can bit-blast the model onto its SAT core

    def _offset(self):
        f = self.frame
        steps = f.slack // f.grid
        self.offset = z3.BitVec("offset", max(1, steps.bit_length() + 1), self.ctx)
        self.constraints.append(z3.ULE(self.offset, steps))

    def at_least(self, low):
        """The offset is low dbu or more."""
        f = self.frame
        if low <= 0:
            return self.true()
        if low > f.slack:
            return self.false()
        return self._bound(z3.UGE, -(-low // f.grid))

    def at_most(self, high):
        f = self.frame
        if high >= f.slack:
            return self.true()
        if high < 0:
            return self.false()
        return self._bound(z3.ULE, high // f.grid)

    def _bound(self, compare, steps):
        key = (compare, steps)
        if key not in self._bounds:
            self._bounds[key] = compare(self.offset, steps)
        return self._bounds[key]

    def between(self, low, high):
        key = (low, high)
        if key not in self._between:
            self._between[key] = self.t.conj([self.at_least(low), self.at_most(high)])
        return self._between[key]

    # NETS OF THE GRID POINTS: Metal2 carries signals only, and a net stays within its window

    def _nets(self):
        f = self.frame
        window = self.windows()
        self.net1, self.net2 = {}, {}
        for table, nodes, nets in ((self.net1, f.node, self.nets), (self.net2, f.node2, self.signals)):
            for key, p in nodes.items():
                x = f.columns[key[0]]
                bools = {n: z3.Bool(f"n{p.index}_{n}", self.ctx) for n in nets
                         if window[n][0] <= x <= window[n][1] or p.net == n}
                table[key] = bools
                if not bools:
                    self.constraints.append(self.t.negate(self.used[p.index]))
                    continue
                self.constraints.append(self.t.at_most(list(bools.values()), 1))
                self.constraints.append(self.t.equal(self.used[p.index], self.t.disj(list(bools.values()))))
                if p.net is not None:
                    if p.net not in bools:
                        raise RouteError(f"{f.circuit.name}: net {p.net} is not in the netlist")
                    self.constraints.append(bools[p.net])

    def windows(self):
        """The x range each net may take: its contacts and gates widened by WINDOW on both sides, the rails'
        nets only their own contact columns, since they reach the rails straight down or up. In a window, a net
        with a contact or gate outside its region has no window, and self.open names every net that may leave
        the region: those and the nets whose window reaches past an outer gate."""
        f = self.frame
        spans = {}
        for (c, k), net in f.fixed.items():
            x = f.columns[c]
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        margin = dbu(WINDOW)
        windows = {}
        for net in self.nets:
            low, high = spans.get(net, (0, -1))
            windows[net] = (low, high) if net in SUPPLIES else (low - margin, high + margin)
        self.open = set()
        if f.region is not None:
            for net in self.nets:
                if net in f.outside:
                    windows[net] = (f.region[0], f.region[1])
                if net in f.outside or windows[net][0] < f.region[0] or windows[net][1] > f.region[1]:
                    self.open.add(net)
        return windows

    def carries(self, piece, net):
        """The piece's grid point holds net (a drop holds its own rail's net)."""
        if piece.kind == "drop":
            return z3.BoolVal(piece.net == net, self.ctx)
        table = self.net2 if piece.layer == "Metal2" else self.net1
        return table[piece.anchors[0]].get(net, self.false())

    def same(self, a, b):
        """Two grid points carry the same net, or both none."""
        key = (id(a), id(b))
        if key not in self._same:
            self._same[key] = self.t.conj([self.t.equal(a.get(n, self.false()), b.get(n, self.false()))
                                           for n in self.nets if n in a or n in b])
        return self._same[key]

    # EDGES join two used points of one net; a cut joins both layers, with its landings

    def _joins(self):
        f, used, t = self.frame, self.used, self.t
        for p in f.pieces:
            table = self.net2 if p.layer == "Metal2" else self.net1
            if p.kind in ("h", "v"):
                a, b = p.anchors
                nodes = f.node2 if p.layer == "Metal2" else f.node
                joined = t.conj([used[nodes[a].index], self.same(table[a], table[b])])
                self.constraints.append(t.implies(used[p.index], joined))
            elif p.kind == "drop":
                (a,) = p.anchors
                self.constraints.append(t.implies(used[p.index], self.net1[a].get(p.net, self.false())))
        for key, cut in f.cut.items():
            for landing in f.land[key] + f.land2[key]:
                self.constraints.append(t.implies(used[landing.index], used[cut.index]))
            self.constraints.append(t.implies(used[cut.index], t.conj([used[f.node2[key].index],
                                                                       self.same(self.net1[key], self.net2[key])])))

        # METAL2 ENDS on a cut, and every cut has islands of the least area on both metals
        for (c, k), node in f.node2.items():
            if f.boundary(c):
                # on a window's outer gate column the Metal2 may go on outside the region
                continue
            incident = [edges[key] for edges, key in ((f.hedge2, (c - 1, k)), (f.hedge2, (c, k)),
                                                      (f.vedge2, (c, k - 1)), (f.vedge2, (c, k))) if key in edges]
            end = t.at_most([used[p.index] for p in incident], 1)
            self.constraints.append(t.implies(t.conj([used[node.index], end]), used[f.cut[c, k].index]))
        for key, cut in f.cut.items():
            for ways in (f.ways1[key], f.ways2[key]):
                options = []
                for landing, chains in ways:
                    held = [t.conj([used[i] for i in chain]) for chain in chains]
                    if held:
                        options.append(t.conj([used[landing.index], t.disj(held)]))
                self.constraints.append(t.implies(used[cut.index], t.disj(options)))

    # CELL EDGES: every used piece keeps half the space of its layer from both edges, at the chosen offset

    def _edges(self):
        f = self.frame
        if f.region is not None:
            return
        keep = {"Metal1": f.space // 2, "Via1": f.via_space // 2, "Metal2": f.metal2_space // 2}
        for p in f.pieces:
            x1, _, x2, _ = p.rect
            low, high = keep[p.layer] - x1, f.width - keep[p.layer] - x2
            if low <= 0 and high >= f.slack:
                continue
            rule = self.between(low, high)
            if p.kind == "node" and p.net is not None:
                self.constraints.append(rule)
            else:
                self.constraints.append(self.t.implies(self.used[p.index], rule))

    # SPACING

    def _spacing(self):
        f, used, t = self.frame, self.used, self.t

        # Metal1, between pieces that share no grid point
        for p, q, d in near_pairs(f.layer_pieces["Metal1"], f.space):
            if set(p.anchors) & set(q.anchors):
                continue
            both = t.conj([used[p.index], used[q.index]])
            if d == 0:
                self.constraints.append(t.implies(both, self._touching(p, q)))
                continue
            if self._stacked(p, q):
                self.constraints.append(t.negate(both))
                continue
            bridges = self._bridges(p, q, f.hedge, f.node, 0)
            self.constraints.append(t.implies(both, t.disj(bridges)))

        # Metal2: a notch is filled along a track or a column, parallel runs never come closer
        for p, q, d in near_pairs(f.layer_pieces["Metal2"], f.metal2_space):
            if set(p.anchors) & set(q.anchors):
                continue
            both = t.conj([used[p.index], used[q.index]])
            if self._parallel(p, q):
                self.constraints.append(t.negate(both))
                continue
            bridges = self._bridges(p, q, f.hedge2, f.node2, 0) + self._bridges(p, q, f.vedge2, f.node2, 1)
            self.constraints.append(t.implies(both, t.disj(bridges)))
        for p, q, _ in near_pairs(f.layer_pieces["Via1"], f.via_space):
            self.constraints.append(t.negate(t.conj([used[p.index], used[q.index]])))

    def _touching(self, p, q):
        if p.kind == "drop" and q.kind == "drop":
            return z3.BoolVal(p.net == q.net, self.ctx)
        if p.kind == "drop" or q.kind == "drop":
            drop, other = (p, q) if p.kind == "drop" else (q, p)
            return self.net1[other.anchors[0]].get(drop.net, self.false())
        return self.same(self.net1[p.anchors[0]], self.net1[q.anchors[0]])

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

    def _bridges(self, p, q, edges, nodes, vary):
        """Ways to fill the gap between two pieces: a chain of edges between their anchors along a track
        (vary = 0, the column changes) or a column (vary = 1, the track changes), whose wires and grid points
        cover the whole gap, so no notch is left beside a taller or wider piece."""
        gap = gap_box(p.rect, q.rect)
        ways = []
        for a in p.anchors:
            for b in q.anchors:
                if a[1 - vary] != b[1 - vary]:
                    continue
                lo, hi = sorted((a[vary], b[vary]))
                keys = [(i, a[1]) for i in range(lo, hi)] if vary == 0 else [(a[0], i) for i in range(lo, hi)]
                points = [(i, a[1]) for i in range(lo, hi + 1)] if vary == 0 else [(a[0], i) for i in range(lo, hi + 1)]
                if any(key not in edges for key in keys) or any(point not in nodes for point in points):
                    continue
                fill = [edges[key].rect for key in keys] + [nodes[point].rect for point in points]
                if not covers(fill, gap):
                    continue
                ways.append(self.t.conj([self.used[edges[key].index] for key in keys]))
        return ways

    # LINKS between grid points: (piece index, point, point or None for a rail)

    def _links(self):
        self.links = []
        for p in self.frame.pieces:
            if p.kind in ("h", "v"):
                a, b = ((p.layer, anchor) for anchor in p.anchors)
                self.links.append((p.index, a, b))
            elif p.kind == "drop":
                self.links.append((p.index, ("Metal1", p.anchors[0]), None))
            elif p.kind == "cut":
                self.links.append((p.index, ("Metal1", p.anchors[0]), ("Metal2", p.anchors[0])))

    def point_net(self, point, net):
        layer, key = point
        return (self.net1 if layer == "Metal1" else self.net2)[key].get(net)

    # PIN ACCESS: one crossing per signal pin, on a Metal2 track of its own, which reserves its Via1 and a stretch
    # of the track that holds the landing

    def _access(self):
        f, used, t = self.frame, self.used, self.t
        self.choose = []
        self.crossing, self.reserve = {}, {}
        by_net, by_track, crossing = {}, {}, {}
        for number, access in enumerate(f.accesses):
            var = z3.Bool(f"a{number}", self.ctx)
            self.choose.append(var)
            held = [used[f.hedge[key].index] for key in access.hedges]
            held.append(self.net1[access.hedges[0]].get(access.net, self.false()))
            self.constraints.append(t.implies(var, t.conj(held + [self.between(access.low, access.high)])))
            by_net.setdefault(access.net, []).append(var)
            by_track.setdefault(access.track_x, []).append(var)
            crossing.setdefault((access.track_x, access.track), {}).setdefault(access.net, []).append(var)
        for net in self.port_nets:
            if f.region is not None and net in self.open:
                # a window's pin whose net may leave the region may cross outside it
                self.constraints.append(t.at_most(by_net.get(net, []), 1))
                continue
            if not by_net.get(net) and f.region is not None:
                # a window's pin held inside it that has no crossing there has none in any placement
                self.constraints.append(self.false())
                continue
            if not by_net.get(net):
                raise RouteError(f"{f.circuit.name}: pin {net} has no access crossing on any Metal2 track")
            self.constraints.append(t.exactly(by_net[net], 1))
        for group in by_track.values():
            self.constraints.append(t.at_most(group, 1))

        # each crossing in use reserves one of its stretches
        self.crossing = {key: {net: t.disj(vars_) for net, vars_ in nets.items()} for key, nets in crossing.items()}
        for (xt, k), owners in sorted(self.crossing.items()):
            reserves = [z3.Bool(f"r{xt}_{k}_{s}", self.ctx) for s in range(len(f.stretches[xt, k]))]
            self.reserve[xt, k] = reserves
            self.constraints.append(t.equal(t.disj(list(owners.values())), t.disj(reserves)))
            self.constraints.append(t.at_most(reserves, 1))
            for s, stretch in enumerate(f.stretches[xt, k]):
                self._keep_clear(reserves[s], owners, stretch, "Metal2", f.metal2_space, f.pad_margin)
            via = (xt - f.via_half, f.y(k) - f.via_half, xt + f.via_half, f.y(k) + f.via_half)
            self._keep_clear(t.disj(reserves), owners, via, "Via1", f.via_space)

    def _keep_clear(self, reserved, owners, target, layer, space, margin=0):
        """Other nets' pieces on layer keep space from target widened by margin on either side; the owner's own
        may touch it (Metal2) or coincide with it (Via1)."""
        f = self.frame
        tx1, ty1, tx2, ty2 = target
        for p in f.layer_pieces[layer]:
            x1, y1, x2, y2 = p.rect
            if x2 + f.slack <= tx1 - margin - space or x1 >= tx2 + margin + space:
                continue
            dy = max(ty1 - y2, y1 - ty2, 0)
            if dy >= space:
                continue
            need = margin + (space if dy == 0 else math.ceil(math.sqrt(space * space - dy * dy)))
            # too close while tx1 - need < x2 + offset and x1 + offset < tx2 + need
            low, high = tx1 - need - x2 + 1, tx2 + need - x1 - 1
            if high < 0 or low > f.slack:
                continue
            near = self.between(low, high)
            if layer == "Metal2":
                touch = (tx1 - x2, tx2 - x1) if dy == 0 else None
            else:
                touch = (tx1 - x1, tx1 - x1) if (y1, y2) == (ty1, ty2) else None
            allowed = self.t.conj([self._owned(owners, p), self.between(*touch)]) if touch else self.false()
            self.constraints.append(self.t.implies(self.t.conj([reserved, self.used[p.index], near]), allowed))

    def _owned(self, owners, piece):
        """The piece's grid point holds the net that owns the crossing."""
        key = (id(owners), piece.layer, piece.anchors[0])
        if key not in self._own:
            self._own[key] = self.t.disj([self.t.conj([chosen, self.carries(piece, net)])
                                          for net, chosen in owners.items()])
        return self._own[key]

    # AREA of every signal net whose contacts alone are smaller than M1.d

    def _area(self):
        f = self.frame
        least = int(dbu(1) ** 2 * f.rules.value("M1.d"))
        for net in self.signals:
            fixed = [p.rect for p in f.node.values() if p.net == net]
            # a net that may leave a window's region may have its area outside
            if not fixed or union_area(fixed) >= least or net in self.open:
                continue
            self.constraints.append(self.t.weighted_at_least(self._area_terms(net), least))

    def _area_terms(self, net):
        """A lower bound on the net's Metal1 area: nodes clipped at the midpoints between columns, and the parts
        of edges that lie outside every node, which never overlap one another."""
        f, used, net1 = self.frame, self.used, self.net1
        xs = f.columns
        terms = []
        for (c, k), node in f.node.items():
            x1, y1, x2, y2 = node.rect
            if c > 0:
                x1 = max(x1, (xs[c - 1] + xs[c]) // 2)
            if c + 1 < len(xs):
                x2 = min(x2, (xs[c] + xs[c + 1]) // 2)
            terms.append((net1[c, k].get(net, self.false()), (x2 - x1) * (y2 - y1)))
        for (c, k), edge in f.hedge.items():
            left = min(f.node[c, k].rect[2], (xs[c] + xs[c + 1]) // 2)
            right = max(f.node[c + 1, k].rect[0], (xs[c] + xs[c + 1]) // 2)
            if right > left:
                on = self.t.conj([used[edge.index], net1[c, k].get(net, self.false())])
                terms.append((on, (right - left) * (edge.rect[3] - edge.rect[1])))
        for (c, k), edge in f.vedge.items():
            if edge.kind != "v":
                continue
            bottom, top = f.node[c, k].rect[3], f.node[c, k + 1].rect[1]
            if top > bottom:
                on = self.t.conj([used[edge.index], net1[c, k].get(net, self.false())])
                terms.append((on, (top - bottom) * (edge.rect[2] - edge.rect[0])))
        return terms

    # CONNECTIVITY: every terminal but the net's source, and the crossing of a pin, is the sink of a commodity
    # that flows from the source along used links of the net

    def _commodities(self):
        f = self.frame
        self.terminals = {}
        for key, net in sorted(f.fixed.items()):
            self.terminals.setdefault(net, []).append(("Metal1", key))
        sinks_at = {}
        for number, access in enumerate(f.accesses):
            point = ("Metal1", access.hedges[0])
            sinks_at.setdefault(access.net, {}).setdefault(point, []).append(self.choose[number])
        self.commodities = 0
        for net in self.nets:
            terminals = self.terminals.get(net, [])
            arcs = self._arcs(net)
            if net in SUPPLIES:
                source, sinks = RAIL, list(terminals)
            elif net in f.outside:
                # every contact in a window reaches the region's edge, where the net goes on to the rest of it
                source, sinks = OUTSIDE, list(terminals)
            else:
                if not terminals:
                    continue
                source, sinks = terminals[0], terminals[1:]
                if net in self.open:
                    # a net that may leave the region and come back: each contact reaches the first or the edge
                    arcs.append((None, OUTSIDE, source))
                    source = OUTSIDE
            if net in self.open:
                arcs += [(None, source, point) for point in self.edge_points(net)]
            for sink in sinks:
                self._commodity(net, arcs, source, sink, {})
            if net in self.port_nets and sinks_at.get(net):
                flags = {point: self.t.disj(vars_) for point, vars_ in sinks_at[net].items()}
                self._commodity(net, arcs, source, None, flags, optional=net in self.open)

    def edge_points(self, net):
        """A window's grid points on its outer gate columns that may hold net, on both metals."""
        f = self.frame
        points = []
        for layer, table in (("Metal1", self.net1), ("Metal2", self.net2)):
            for key, bools in sorted(table.items()):
                if f.boundary(key[0]) and net in bools:
                    points.append((layer, key))
        return points

    def _arcs(self, net):
        """Directed arcs (piece index, from, to) along the links that net may use; a rail only sends."""
        arcs = []
        for i, a, b in self.links:
            if self.point_net(a, net) is None:
                continue
            if b is None:
                if self.frame.pieces[i].net == net:
                    arcs.append((i, RAIL, a))
                continue
            if self.point_net(b, net) is None:
                continue
            arcs.append((i, a, b))
            arcs.append((i, b, a))
        return arcs

    def _commodity(self, net, arcs, source, sink, flags, optional=False):
        """One commodity from source to sink, or, with sink None, to whichever point flags marks; with optional,
        no flow at all when no point is marked (a window's pin that may cross outside the region)."""
        t = self.t
        number = self.commodities
        self.commodities += 1
        into, out = {}, {}
        for arc, (i, a, b) in enumerate(arcs):
            if b == source or a == sink:
                continue
            flow = z3.Bool(f"f{number}_{arc}", self.ctx)
            if i is None:
                # an arc from a window's outside: free, onto a point that holds the net
                held = self.point_net(b, net) if b not in (source, None) else None
                carrier = self.true() if b in (source, None) else (self.false() if held is None else held)
                self.constraints.append(t.implies(flow, carrier))
            else:
                carrier = self.true() if a == RAIL else self.point_net(a, net)
                self.constraints.append(t.implies(flow, t.conj([self.used[i], carrier])))
            out.setdefault(a, []).append(flow)
            into.setdefault(b, []).append(flow)
        # a crossing at the source itself needs no flow
        leaving = out.get(source, [])
        one = t.exactly(leaving, 1)
        if optional:
            marked = t.disj(list(flags.values()))
            self.constraints.append(t.implies(marked, one))
            self.constraints.append(t.implies(t.negate(marked), t.negate(t.disj(leaving))))
        elif source in flags:
            self.constraints.append(t.implies(flags[source], t.negate(t.disj(leaving))))
            self.constraints.append(t.implies(t.negate(flags[source]), one))
        else:
            self.constraints.append(one)
        for point in dict.fromkeys(list(into) + list(out)):
            if point == source:
                continue
            ins, outs = into.get(point, []), out.get(point, [])
            if point == sink:
                self.constraints.append(t.exactly(ins, 1))
                continue
            if len(ins) > 1:
                self.constraints.append(t.at_most(ins, 1))
            if len(outs) > 1:
                self.constraints.append(t.at_most(outs, 1))
            arrives, leaves = t.disj(ins), t.disj(outs)
            if point in flags:
                self.constraints.append(t.implies(flags[point], arrives))
                self.constraints.append(t.equal(leaves, t.conj([arrives, t.negate(flags[point])])))
            else:
                self.constraints.append(t.equal(leaves, arrives))
        if sink is not None and sink not in into:
            self.constraints.append(self.false())
        for point, flag in flags.items():
            if point not in into and point != source:
                self.constraints.append(t.negate(flag))

    # COSTS of one net, for rerouting it alone

    def net_costs(self, net):
        if net not in self._net_costs:
            f, used = self.frame, self.used
            costs = {name: [] for name in COSTS}
            for p in f.pieces:
                term = cost_term(p)
                carrier = self.carries(p, net)
                if term is None or z3.is_false(carrier):
                    continue
                costs[term[0]].append((self.t.conj([used[p.index], carrier]), term[1]))
            self._net_costs[net] = costs
        return self._net_costs[net]
