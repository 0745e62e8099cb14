"""The block's OpenROAD platform: the kit's ihp-sg13g2 platform in ORFS with the library in place of its cells."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from slat import tech
from slat.lef import environment
from slat.tech import KIT, ROOT, TechError, load_template

KIT_FILES = (
    "lef/sg13g2_tech.lef",
    "setRC.tcl",
    "fastroute.tcl",
    "rcx_patterns.rules",
    "IHP_rcx_patterns.rules",
    "sg13g2.lyt",
    "sg13g2.lyp",
    "sg13g2.map",
    "fill.json",
)
TEMPLATE_LAYERS = ("Metal1", "Metal2", "Metal3")
KIT_LAYERS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
NUMBERS_TCL = ROOT / "block" / "platform_numbers.tcl"
LIBRARY_LEF = "slat.lef"


class PlatformError(Exception):
    pass


def kit_platform():
    try:
        return tech.kit_platform()
    except TechError as error:
        raise PlatformError(str(error)) from None


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


# GENERATED FILES

def track_lines(template):
    """make_tracks lines for the template's layers. Metal3 runs on the Metal1 tracks so that a stacked
    Via2 on a pin crossing lands on one."""
    x_offset, x_pitch = template["metal2_tracks.offset"], template["metal2_tracks.pitch"]
    y_pitch = template["metal1_tracks.pitch"]
    return {layer: f"make_tracks {layer} -x_offset {um(x_offset)} -x_pitch {um(x_pitch)} "
                   f"-y_offset 0 -y_pitch {um(y_pitch)}" for layer in TEMPLATE_LAYERS}


def make_tracks(kit_text, template, generator):
    lines = dict(track_lines(template))
    for layer in KIT_LAYERS:
        found = [line for line in kit_text.splitlines() if re.match(rf"make_tracks\s+{layer}\s", line)]
        if len(found) != 1:
            raise PlatformError(f"the kit's make_tracks.tcl has {len(found)} lines for {layer}, not 1")
        lines[layer] = found[0].strip()
    text = environment().get_template("platform/make_tracks.tcl.j2")
    return text.render(generator=generator, lines=[lines[layer] for layer in TEMPLATE_LAYERS + KIT_LAYERS])


FOLLOWPIN = re.compile(r"^(add_pdn_stripe\b.*-layer \{?Metal1\}? .*-followpins.*)$", re.MULTILINE)


def pdn(kit_text, template, generator):
    """The kit's pdn.tcl with its Metal1 followpins as wide as the template's rails."""
    found = FOLLOWPIN.findall(kit_text)
    if len(found) != 1:
        raise PlatformError(f"the kit's pdn.tcl has {len(found)} Metal1 followpin stripes, not 1")
    line = found[0]
    for option, value in (("width", template["rails.width"]), ("pitch", 2 * template["height"])):
        line, count = re.subn(rf"-{option} \{{?[0-9.]+\}}?", f"-{option} {{{um(value)}}}", line)
        if count != 1:
            raise PlatformError(f"the kit's Metal1 followpin stripe has no single -{option}")
    return f"# {generator}\n" + kit_text.replace(found[0], line)


def tapcell(template, generator):
    distance = template["taps.max_sites"] * template["site.width"] / 2
    text = environment().get_template("platform/tapcell.tcl.j2")
    return text.render(generator=generator, distance=um(distance), tap=template["taps.cell"])


def library_lef(lefs, generator):
    """One LEF of every SITE and MACRO of the given files, since ORFS reads SC_LEF as a single file."""
    blocks = []
    for path in lefs:
        text = path.read_text()
        found = re.findall(r"^((?:SITE|MACRO) (\S+)\n.*?^END \2\n)", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise PlatformError(f"{path}: no SITE or MACRO")
        blocks += [block for block, _ in found]
    header = f'# {generator}\nVERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    return header + "\n".join(blocks) + "\nEND LIBRARY\n"


def config(template, gds_files, core_margin, generator):
    text = environment().get_template("platform/config.mk.j2")
    return text.render(generator=generator, lef=LIBRARY_LEF, gds_files=gds_files, tie="slat_tie",
                       tap=template["taps.cell"], site=template["site.name"], core_margin=core_margin)


def build(out, lefs, gds_files=(), template=None, kit=None, libs=()):
    template = template or load_template()
    kit = Path(kit) if kit else kit_platform()
    out = Path(out)
    lefs, gds_files, libs = [Path(p) for p in lefs], [Path(p) for p in gds_files], [Path(p) for p in libs]
    for path in lefs + gds_files + libs:
        if not path.is_file():
            raise PlatformError(f"{path}: file not found")
    if out.exists():
        shutil.rmtree(out)
    for name in KIT_FILES:
        if not (kit / name).is_file():
            raise PlatformError(f"{kit / name}: file not found in the kit's platform")
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit / name, out / name)
    for folder, paths in (("gds", gds_files), ("lib", libs)):
        (out / folder).mkdir(exist_ok=True)
        for path in paths:
            shutil.copyfile(path, out / folder / path.name)

    generator = f"Written by slat.platform from tech/template.yaml and the kit's {KIT} platform; do not edit."
    (out / "lef" / LIBRARY_LEF).write_text(library_lef(lefs, generator))
    (out / "make_tracks.tcl").write_text(make_tracks((kit / "make_tracks.tcl").read_text(), template, generator))
    (out / "pdn.tcl").write_text(pdn((kit / "pdn.tcl").read_text(), template, generator))
    (out / "tapcell.tcl").write_text(tapcell(template, generator))
    # The kit's core margin leaves room for its power ring, which pdn.tcl keeps.
    core_margin = variables(kit, ("CORE_MARGIN",))["CORE_MARGIN"]
    (out / "config.mk").write_text(config(template, [p.name for p in gds_files], core_margin, generator))


# NUMBERS AGAINST THE TEMPLATE

PLATFORM_VARIABLES = ("TECH_LEF", "SC_LEF", "PLACE_SITE", "CORE_MARGIN", "MAKE_TRACKS", "PDN_TCL", "TAPCELL_TCL")


def variables(platform, names=PLATFORM_VARIABLES):
    """Variables of the platform's config.mk as make expands them for ORFS."""
    platform = Path(platform).resolve()
    if not (platform / "config.mk").is_file():
        raise PlatformError(f"{platform / 'config.mk'}: file not found")
    rule = "print: ; @" + " ".join(f"echo '{name}=$({name})';" for name in names)
    run = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(platform / "config.mk"),
                          f"PLATFORM_DIR={platform}", "--eval", rule, "print"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise PlatformError(f"make could not read {platform / 'config.mk'}: {run.stderr.strip()}")
    values = dict(line.split("=", 1) for line in run.stdout.splitlines() if "=" in line)
    for name in names:
        if not values.get(name, "").strip():
            raise PlatformError(f"{platform / 'config.mk'}: {name} is not set")
    return {name: " ".join(values[name].split()) for name in names}


def openroad(script, folder, env):
    """Run an OpenROAD script in folder, writing its output to folder/openroad.log: (exit status, output)."""
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / "openroad.log").write_text(log)
    return done.returncode, log


def read_numbers(platform, workdir, template=None):
    """Site, row, track, followpin and tap numbers as OpenROAD builds them from the platform."""
    template = template or load_template()
    workdir = Path(workdir)
    if shutil.which("openroad") is None:
        raise PlatformError("openroad is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **variables(platform), TAP_CELL=template["taps.cell"])
    status, _ = openroad(NUMBERS_TCL, workdir, env)
    if status != 0:
        raise PlatformError(f"openroad stopped with exit {status}; see {workdir / 'openroad.log'}")
    return parse_numbers(workdir / "numbers.json")


NUMBER_KEYS = {"site": dict, "rows": list, "tracks": dict, "followpins": list, "taps": list, "dbu": int}


def parse_numbers(path):
    path = Path(path)
    if not path.is_file():
        raise PlatformError(f"{path}: file not found")
    try:
        numbers = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlatformError(f"{path}: not JSON: {error}") from None
    if not isinstance(numbers, dict):
        raise PlatformError(f"{path}: not an object")
    for key, kind in NUMBER_KEYS.items():
        if not isinstance(numbers.get(key), kind):
            raise PlatformError(f"{path}: key {key}: missing or not a {kind.__name__}")
    return numbers


def compare(numbers, template):
    """Every way in which the platform's numbers differ from the template, as sentences; empty when equal."""
    dbu = numbers["dbu"]

    def units(value):
        return round(value * dbu)

    faults = []
    site = numbers["site"]
    want = {"name": template["site.name"], "width": units(template["site.width"]),
            "height": units(template["height"]), "symmetry": template["site.symmetry"]}
    for key, value in want.items():
        if site.get(key) != value:
            faults.append(f"site {key} is {site.get(key)!r}, the template's is {value!r}")

    if not numbers["rows"]:
        faults.append("the floorplan has no rows")
    for row in numbers["rows"]:
        if row.get("site") != template["site.name"] or row.get("height") != units(template["height"]):
            faults.append(f"row {row.get('name')} has site {row.get('site')} of height {row.get('height')}")

    # Track grids are lattices from the die corner; OpenROAD leaves out a track on the die edge itself.
    offset, pitch = units(template["metal2_tracks.offset"]), units(template["metal2_tracks.pitch"])
    m1_pitch = units(template["metal1_tracks.pitch"])
    lattice = {}
    for layer in TEMPLATE_LAYERS:
        grid = numbers["tracks"].get(layer)
        if not isinstance(grid, dict):
            faults.append(f"{layer} has no track grid")
            continue
        for axis, start, step in (("x", offset, pitch), ("y", 0, m1_pitch)):
            first, got = grid.get(f"{axis}_first"), grid.get(f"{axis}_pitch")
            if not isinstance(first, int) or got != step or (first - start) % step:
                faults.append(f"{layer} {axis} tracks start at {first} with pitch {got}, "
                              f"not on the template's {start} + {step} k")
            else:
                lattice.setdefault(axis, first - start)

    # A cell's own tracks lie at its origin plus the template's offsets, so every row must start on the lattice.
    for row in numbers["rows"]:
        origin = {"x": row.get("x"), "y": row.get("y")}
        for axis, step in (("x", pitch), ("y", m1_pitch)):
            if axis in lattice and (not isinstance(origin[axis], int) or (origin[axis] - lattice[axis]) % step):
                faults.append(f"row {row.get('name')} starts at {axis} = {origin[axis]}, off the {axis} track "
                              f"lattice of pitch {step}")

    rail = units(template["rails.width"])
    if not numbers["followpins"]:
        faults.append("pdngen drew no Metal1 followpins")
    widths = sorted({width for width in numbers["followpins"]})
    if any(width != rail for width in widths):
        faults.append(f"Metal1 followpins are {widths} wide, the template's rails {rail}")

    limit = template["taps.max_sites"]
    if not numbers["taps"]:
        faults.append("tapcell placed no taps")
    for row in numbers["taps"]:
        if row.get("gap_sites") is None or row["gap_sites"] > limit:
            faults.append(f"row {row.get('row')} has {row.get('gap_sites')} sites without a tap, "
                          f"more than {limit}")
        # A row cell's P+ Activ may lie 0.23 um from its side, where its NWell ends, against NW.c of
        # 0.31 um, so a tap caps each row end.
        for end in ("first", "last"):
            if row.get(f"{end}_sites") != 0:
                faults.append(f"row {row.get('row')} has {row.get(f'{end}_sites')} sites beyond its {end} tap, "
                              f"where a tap must cap the row")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.platform")
    parser.add_argument("--out", required=True)
    parser.add_argument("--gds", nargs="*", default=[])
    parser.add_argument("--lib", nargs="*", default=[])
    parser.add_argument("lefs", nargs="+", help="site LEF first, then the cells")
    args = parser.parse_args(argv)
    try:
        build(args.out, args.lefs, args.gds, libs=args.lib)
    except (PlatformError, TechError, OSError) as error:
        print(f"slat.platform: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {KIT} platform with {len(args.lefs)} LEF files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
