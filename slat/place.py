"""CP-SAT placement of a leaf: slot order, flips and NMOS/PMOS pairing."""

from dataclasses import dataclass, field

import ortools
from ortools.sat.python import cp_model

DBU = 1000  # database units per um
SOLVER = f"ortools {ortools.__version__}"


class PlaceError(Exception):
    pass


def dbu(value):
    return int(round(value * DBU))


@dataclass
class Spacing:
    """Gate pitches and margins in dbu, all taken from the rule table."""

    gate: int           # gate length
    pad: int            # poly pad side around a gate contact
    padded: int         # two padded gates
    contacted: int      # two gates across a contacted diffusion
    uncontacted: int    # two gates across a bare diffusion
    end: int            # gate centre to the end of its diffusion past a contact
    broken: int         # two gates whose diffusions are broken
    contact_offset: int # gate centre to the centre of the next diffusion contact
    edge: int           # gate centre of an end device to the cell edge

    @classmethod
    def from_rules(cls, template, rules):
        gate = dbu(template["gate_length"])
        cont = dbu(rules.value("Cnt.a"))
        pad = cont + 2 * dbu(rules.value("Cnt.d"))
        poly_space = dbu(rules.value("Gat.b"))
        to_gate = dbu(rules.value("Cnt.f"))
        enclosure = dbu(rules.value("Cnt.c"))
        end = gate // 2 + to_gate + cont + enclosure
        if end < gate // 2 + dbu(rules.value("Act.c")):
            raise PlaceError("an end diffusion would be shorter than Act.c")
        if gate < dbu(rules.value("Gat.a")):
            raise PlaceError("the gate length is under Gat.a")
        # a wider device's diffusion steps down Act.c past its gate, and the step keeps Gat.d from the next gate
        if pad + poly_space < gate + dbu(rules.value("Act.c")) + dbu(rules.value("Gat.d")):
            raise PlaceError("a diffusion step would come within Gat.d of a gate")
        half_activ_space = dbu(rules.value("Act.b")) // 2
        return cls(
            gate=gate,
            pad=pad,
            padded=pad + poly_space,
            contacted=gate + 2 * to_gate + cont,
            uncontacted=gate + poly_space,
            end=end,
            broken=2 * end + dbu(rules.value("Act.b")),
            contact_offset=gate // 2 + to_gate + cont // 2,
            edge=end + half_activ_space,
        )


@dataclass
class Slot:
    x: int                                  # gate centre, dbu
    gate: str
    devices: dict = field(default_factory=dict)   # "n"/"p" -> (Device, flipped)

    def terminals(self, kind):
        """(left net, right net) of the device in this row, or None."""
        if kind not in self.devices:
            return None
        device, flipped = self.devices[kind]
        return (device.source, device.drain) if flipped else (device.drain, device.source)


@dataclass
class Placement:
    number: int
    width_sites: int
    width: int                 # dbu
    slots: list
    key: tuple                 # (device, slot, flip) of every device, for the no-good cut


def shares(slots, index, kind):
    """True when the devices of slots index and index + 1 in this row share one diffusion."""
    if index + 1 >= len(slots):
        return False
    left, right = slots[index].terminals(kind), slots[index + 1].terminals(kind)
    return bool(left and right and left[1] == right[0])


def contact_nets(circuit):
    """Nets whose diffusion must carry a contact wherever it lies."""
    count = {}
    for device in circuit.devices:
        for net in (device.drain, device.source, device.gate):
            count[net] = count.get(net, 0) + 1
    return {net for net, n in count.items() if n > 2 or net in circuit.ports}


class Placer:
    """Holds the CP-SAT model of one cell; solve() at a width, cut() a placement."""

    def __init__(self, circuit, template, rules, seed=1, conflicts=200000):
        if not circuit.devices:
            raise PlaceError(f"{circuit.name}: no devices to place")
        self.circuit = circuit
        self.spacing = Spacing.from_rules(template, rules)
        self.site = dbu(template["site.width"])
        self.seed = seed
        self.conflicts = conflicts
        self.cuts = []
        self.contacted = contact_nets(circuit)

    def _model(self, width_sites=None, minimise=False):
        sp = self.spacing
        devices = self.circuit.devices
        rows = {"n": [d for d in devices if d.kind == "n"], "p": [d for d in devices if d.kind == "p"]}
        nslots = len(devices)
        model = cp_model.CpModel()

        # ASSIGNMENT
        y = {}
        for d in devices:
            for s in range(nslots):
                for f in (0, 1):
                    y[d.name, s, f] = model.NewBoolVar(f"y_{d.name}_{s}_{f}")
            model.AddExactlyOne(y[d.name, s, f] for s in range(nslots) for f in (0, 1))
        used = [model.NewBoolVar(f"used_{s}") for s in range(nslots)]
        occupied = {}
        for s in range(nslots):
            for kind, members in rows.items():
                occupied[s, kind] = model.NewBoolVar(f"occ_{s}_{kind}")
                model.Add(sum(y[d.name, s, f] for d in members for f in (0, 1)) == occupied[s, kind])
            model.AddBoolOr([occupied[s, "n"], occupied[s, "p"]]).OnlyEnforceIf(used[s])
            model.AddBoolAnd([occupied[s, "n"].Not(), occupied[s, "p"].Not()]).OnlyEnforceIf(used[s].Not())
        for s in range(nslots - 1):
            model.AddImplication(used[s + 1], used[s])

        # PAIRING: devices stacked in one slot share their poly
        for s in range(nslots):
            for dn in rows["n"]:
                for dp in rows["p"]:
                    if dn.gate != dp.gate:
                        model.AddBoolOr([
                            sum_not(model, [y[dn.name, s, f] for f in (0, 1)]),
                            sum_not(model, [y[dp.name, s, f] for f in (0, 1)]),
                        ])

        # JUNCTIONS
        def side(s, kind, net, right):
            terms = []
            for d in rows[kind]:
                for f in (0, 1):
                    left_net, right_net = (d.source, d.drain) if f else (d.drain, d.source)
                    if (right_net if right else left_net) == net:
                        terms.append(y[d.name, s, f])
            return terms

        nets = sorted({t for d in devices for t in (d.drain, d.source)})
        pitches = []
        for s in range(nslots - 1):
            pitch = model.NewIntVar(0, sp.broken * 2, f"pitch_{s}")
            model.Add(pitch >= sp.padded).OnlyEnforceIf(used[s + 1])
            model.Add(pitch == 0).OnlyEnforceIf(used[s + 1].Not())
            for kind in rows:
                shared_contacted = []
                shared_any = []
                for net in nets:
                    right = side(s, kind, net, True)
                    left = side(s + 1, kind, net, False)
                    if not right or not left:
                        continue
                    shared = model.NewBoolVar(f"sh_{s}_{kind}_{net}")
                    r = model.NewBoolVar("")
                    l = model.NewBoolVar("")
                    model.Add(sum(right) == r)
                    model.Add(sum(left) == l)
                    model.AddMultiplicationEquality(shared, [r, l])
                    shared_any.append(shared)
                    if net in self.contacted:
                        shared_contacted.append(shared)
                is_shared = model.NewBoolVar(f"shared_{s}_{kind}")
                model.Add(sum(shared_any) == is_shared)
                if shared_contacted:
                    model.Add(pitch >= sp.contacted).OnlyEnforceIf(shared_contacted)
                both = model.NewBoolVar(f"both_{s}_{kind}")
                model.AddMultiplicationEquality(both, [occupied[s, kind], occupied[s + 1, kind]])
                model.Add(pitch >= sp.broken).OnlyEnforceIf([both, is_shared.Not()])
            pitches.append(pitch)

        # A diffusion that skips one slot must still keep its space
        for s in range(nslots - 2):
            for kind in rows:
                model.Add(pitches[s] + pitches[s + 1] >= sp.broken).OnlyEnforceIf(
                    [occupied[s, kind], occupied[s + 1, kind].Not(), occupied[s + 2, kind]])

        cell = 2 * sp.edge + sum(pitches)
        sites = model.NewIntVar(1, 4 * nslots + 4, "sites")
        model.Add(cell <= sites * self.site)
        if width_sites is not None:
            model.Add(sites == width_sites)
        if minimise:
            model.Minimize(sites)
        for key in self.cuts:
            model.AddBoolOr([y[name, s, f].Not() for name, s, f in key])
        return model, y, sites

    def _solve(self, model):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = self.seed
        solver.parameters.max_number_of_conflicts = self.conflicts
        status = solver.Solve(model)
        name = solver.StatusName(status)
        if name not in ("OPTIMAL", "INFEASIBLE"):
            raise PlaceError(f"{self.circuit.name}: CP-SAT answered {name} within {self.conflicts} conflicts")
        return solver, name

    def least_width(self):
        """Least width in sites over all placements, ignoring routing."""
        model, _, sites = self._model(minimise=True)
        solver, name = self._solve(model)
        if name != "OPTIMAL":
            raise PlaceError(f"{self.circuit.name}: no placement at any width")
        return int(solver.Value(sites)), name, int(solver.NumConflicts())

    def solve(self, width_sites, number):
        """A placement of this width that no cut excludes, or None (INFEASIBLE)."""
        model, y, _ = self._model(width_sites=width_sites)
        solver, name = self._solve(model)
        conflicts = int(solver.NumConflicts())
        if name == "INFEASIBLE":
            return None, name, conflicts
        key = tuple(sorted((n, s, f) for (n, s, f), var in y.items() if solver.Value(var)))
        return self.build(key, width_sites, number), name, conflicts

    def cut(self, placement):
        self.cuts.append(placement.key)

    def build(self, key, width_sites, number):
        """Gate positions packed from the left edge at the least legal pitches."""
        sp = self.spacing
        by_name = {d.name: d for d in self.circuit.devices}
        slots = {}
        for name, s, f in key:
            device = by_name[name]
            slot = slots.setdefault(s, Slot(x=0, gate=device.gate))
            slot.devices[device.kind] = (device, bool(f))
        ordered = [slots[s] for s in sorted(slots)]
        x = sp.edge
        for index, slot in enumerate(ordered):
            if index:
                x += self.pitch(ordered, index - 1)
            slot.x = x
        width = width_sites * self.site
        if ordered[-1].x + sp.edge > width:
            raise PlaceError(f"{self.circuit.name}: placement {number} does not fit {width_sites} sites")
        return Placement(number, width_sites, width, ordered, key)

    def pitch(self, slots, index):
        sp = self.spacing
        pitch = sp.padded
        left, right = slots[index], slots[index + 1]
        for kind in ("n", "p"):
            a, b = left.terminals(kind), right.terminals(kind)
            if a and b:
                if a[1] != b[0]:
                    pitch = max(pitch, sp.broken)
                elif a[1] in self.contacted:
                    pitch = max(pitch, sp.contacted)
                else:
                    pitch = max(pitch, sp.uncontacted)
        # a diffusion that skips this slot
        if index >= 1:
            before = slots[index - 1]
            for kind in ("n", "p"):
                if before.terminals(kind) and not left.terminals(kind) and right.terminals(kind):
                    span = left.x - before.x
                    pitch = max(pitch, sp.broken - span)
        return pitch


def sum_not(model, literals):
    """A literal that is true when none of the literals is."""
    var = model.NewBoolVar("")
    model.Add(sum(literals) == 0).OnlyEnforceIf(var)
    model.Add(sum(literals) >= 1).OnlyEnforceIf(var.Not())
    return var
