"""The seed, solver counts and record columns that the build's width loop and the width run share."""

SEED = 1
CONFLICTS = 200_000     # CP-SAT conflicts for one placement query that backs a claim
ORDERING = 20_000       # CP-SAT conflicts for the search that picks the next placement, a witness only
RLIMIT = 1_000_000_000  # z3 resource count for one routing or window query in the build
WIDER = 6               # sites past the least width up to the top width of the loop
FIELDS = ("step", "width_sites", "placement", "run", "bound", "answer", "count", "seed", "solver", "meaning")
