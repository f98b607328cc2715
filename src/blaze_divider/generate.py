"""Cell generator"""

import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from .canvas import CANVASES

DIVIDER_PORTS = {
    "CLK": ("INPUT", "CLOCK"), "Q": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}
SUPPLY_PORTS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
LEF_CLASSES = {"div2": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}

# A study variant's name after the library prefix; a path or a space has no place in it
VARIANT_TAIL = re.compile(r"[A-Za-z0-9_]+")

# The library's cells are released; the other sets are drawn for the step study only
SETS = ("library", "study", "combos")


class GenerateError(Exception):
    """Bad input: the generator stops and writes nothing"""


def check_kit(canvas, kit):
    """Refuse a kit other than the canvas's and a missing PDK_ROOT"""
    if kit != canvas.kit:
        raise GenerateError(f"kit {kit} is not supported; bd33 is drawn for {canvas.kit}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GenerateError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not (Path(root) / canvas.kit).is_dir():
        raise GenerateError(f"PDK_ROOT {root} holds no {canvas.kit}")


def divider_widths(circuit):
    """Layout widths: the parallel PMOS is drawn as extra width of the upper PMOS"""
    widths = {}
    for device in circuit.devices:
        widths[device.name] = device.width
    for prefix in ("m", "s"):
        extra = widths.pop(f"{prefix}_up_p2", None)
        if extra is not None:
            widths[f"{prefix}_up_p"] = round(widths[f"{prefix}_up_p"] + extra, 3)
    return widths


def set_cells(cell_set):
    """The cells of a set in their order: divider name -> LatchSpec, supply cell name -> None"""
    from .cells import basic, divider, steps, tspc

    if cell_set not in SETS:
        raise GenerateError(f"unknown set {cell_set}; the sets are {', '.join(SETS)}")
    if cell_set == "study":
        return {**steps.STUDY, steps.RIVAL: steps.RIVAL}
    if cell_set == "combos":
        return dict(steps.COMBOS)
    return {**divider.VARIANTS, tspc.NAME: tspc.NAME, **{name: None for name in basic.CELLS}}


def plan(names, cell_set="library"):
    """Check every requested cell before anything is built"""
    known = set_cells(cell_set)

    # Name the set of a cell that belongs to another one
    for name in names:
        for other in SETS:
            if name not in known and name in set_cells(other):
                raise GenerateError(
                    f"cell {name} is in the {other} set, not in the {cell_set} set;"
                    f" give --set {other} for it"
                )
    unknown = [name for name in names if name not in known]
    if unknown:
        raise GenerateError(
            f"unknown cell {', '.join(unknown)}; the cells of the {cell_set} set are"
            f" {', '.join(known)}"
        )
    return [name for name in known if name in names]


def build(names, canvas, out, views, cell_set="library"):
    """Generate the cells and render every view, then write them all"""
    from .cells import basic, divider, steps, tspc
    from .cells.divider_layout import DividerLayout
    from .cells.factory import factory
    from .cells.rival import build_rival
    from .cells.tspc_layout import TspcLayout
    from .views import gds, lef, spice
    from .views.files import replace_atomic, write_atomic

    fab = factory(canvas)
    out, views = Path(out), Path(views)
    specs = set_cells(cell_set)
    cells = []

    # Lay out every cell
    for name in names:
        spec = specs[name]
        if spec == steps.RIVAL:
            _, circuit, cell = build_rival(canvas)
            ports, kind, taps = DIVIDER_PORTS, "div2", True
        elif spec == tspc.NAME:
            circuit = tspc.tspc_circuit(canvas)
            cell = fab.getcreate_cell(name=name, cell_class=TspcLayout, widths=tspc.layout_widths(circuit))
            ports, kind, taps = DIVIDER_PORTS, "div2", True
        elif spec is not None:
            circuit = divider.divider_circuit(name, spec, canvas)
            cell = fab.getcreate_cell(
                name=name, cell_class=DividerLayout,
                widths=divider_widths(circuit), spec=spec,
            )
            ports, kind, taps = DIVIDER_PORTS, "div2", True
        else:
            kind, sites = basic.CELLS[name]
            circuit = supply_circuit(name, canvas)
            cell = fab.getcreate_cell(name=name, cell_class=basic.layout_class(kind), sites=sites)
            ports, taps = SUPPLY_PORTS, kind == "tap"
        cells.append((name, gds.export(cell, canvas, ports, taps), circuit, ports, kind))

    # Stage the layouts, because the LEF is read back from GDS
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".staging.", dir=out) as folder:
        staging = Path(folder)
        for name, layout, *_ in cells:
            layout.write(str(staging / f"{name}.gds"))

        # Render every view before any is written
        texts = {}
        for name, _, circuit, _, _ in cells:
            texts[views / "spice" / f"{name}.spice"] = spice.text(circuit, canvas)
        lef_text, site_text = lef.library_text(
            [(name, staging / f"{name}.gds", ports, LEF_CLASSES[kind])
             for name, _, _, ports, kind in cells],
            canvas,
        )

        # Give a study set a LEF of its own, on the library's site
        if cell_set == "library":
            texts[views / "lef" / f"{canvas.library}.lef"] = lef_text
            texts[views / "lef" / f"{canvas.site}.lef"] = site_text
        else:
            texts[views / "lef" / f"{canvas.library}_{cell_set}.lef"] = lef_text

        # Write the set
        for name, *_ in cells:
            staged = staging / f"{name}.gds"
            replace_atomic(out / "gds" / f"{name}.gds",
                           lambda temporary: shutil.copyfile(staged, temporary))
        for path, text in texts.items():
            write_atomic(path, text)


def parse_steps(text):
    """Read STEP=VALUE pairs, such as lower_pmos_ratio=1.5,split_feedback=1"""
    from .latch import LatchSpec

    steps = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        if "=" not in item:
            raise GenerateError(f"step {item} has no value; write STEP=VALUE")
        key, value = (part.strip() for part in item.split("=", 1))

        # Refuse a repeat, which would leave the last value to win unseen
        if key in steps:
            raise GenerateError(f"step {key} is given twice; give each step once")
        try:
            if key in ("split_feedback", "parallel_pmos", "stacked_nmos"):
                if value not in ("0", "1"):
                    raise ValueError(f"{key} takes 0 or 1, not {value}")
                steps[key] = value == "1"
            elif key == "clock_buffer":
                if not value.isdigit():
                    raise ValueError(f"clock_buffer takes a buffer number, not {value}")
                steps[key] = int(value)
            else:
                steps[key] = float(value)
        except ValueError as error:
            raise GenerateError(str(error)) from None
    try:
        return LatchSpec.from_steps(**steps)
    except ValueError as error:
        raise GenerateError(str(error)) from None


def check_variant(name, canvas):
    """Refuse a study name that is a drawn cell's or that is no plain cell name"""
    prefix = f"{canvas.library}_"
    if not name.startswith(prefix) or not VARIANT_TAIL.fullmatch(name[len(prefix):]):
        raise GenerateError(
            f"variant {name!r} must be {prefix} followed by letters, digits and underscores"
        )
    if name in set_cells("library"):
        raise GenerateError(f"variant {name} is a library cell; give the study its own name")
    for cell_set in SETS[1:]:
        if name in set_cells(cell_set):
            raise GenerateError(
                f"variant {name} is a cell of the {cell_set} set; give the study its own name"
            )


def write_study(name, steps, canvas, folder):
    """Write the schematic of a latch combination for the sizing study"""
    from .cells import divider
    from .views import spice

    check_variant(name, canvas)
    spec = parse_steps(steps)
    try:
        circuit = divider.divider_circuit(name, spec, canvas)
    except ValueError as error:
        raise GenerateError(str(error)) from None
    path = Path(folder) / "spice" / f"{name}.spice"
    spice.write(path, circuit, canvas)
    return path


def supply_circuit(name, canvas):
    from .circuit import Circuit

    return Circuit(name=name, ports=["VDD", "VSS"], length=canvas.gate_length,
                   width_bounds=canvas.width_bounds)


def main(argv=None):
    default = CANVASES["bd33"]
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.generate",
        description="Generate bd33 cells: schematics, GDS, LEF and Verilog.",
        epilog=(
            "Cells: bd33_div2_1 (plain), bd33_div2h10_1, bd33_div2h15_1, bd33_div2h20_1"
            " (all three switches set, lower-latch PMOS at 1.0, 1.5, 2.0), bd33_div2t_1"
            " (TSPC), bd33_tap_1,"
            " bd33_fill_1, bd33_fill_2, bd33_fill_4. --set study draws the step study's"
            " cells (bd33_step_*) and --set combos every combination of the three switches"
            " and the three ratios (bd33_combo_s0p0n0_r10 to bd33_combo_s1p1n1_r20); each"
            " writes its GDS, its schematics and a LEF of its own (VIEWS/lef/bd33_study.lef,"
            " bd33_combos.lef), and names only cells of that set. Steps for --steps:"
            " lower_pmos_ratio=1.0|1.5|2.0, split_feedback=0|1, parallel_pmos=0|1,"
            " stacked_nmos=0|1, clock_buffer=1|2, parallel_pmos_width=UM (with parallel_pmos=1)."
            " A --variant writes only its schematic, into OUT/study/spice, for the sizing"
            " study, and takes no cells or --set. Every"
            " width is bounded by one column of the row"
            f" ({default.nmos_max_width} um NMOS, {default.pmos_max_width} um PMOS, the upper"
            " and the parallel PMOS together) and is at least the kit's"
            f" {default.device_least_width:.2f} um."
        ),
    )
    parser.add_argument("--library", default="bd33", help="row canvas (bd33)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    parser.add_argument("--out", default="build",
                        help="folder for gds/ and study/ (default build)")
    parser.add_argument("--views", help="folder for spice/ and lef/ (default OUT/views)")
    parser.add_argument("--set", dest="cell_set", default="library",
                        help="cells to draw: library, study or combos (default library)")
    parser.add_argument("--variant", help="name of a study divider, with --steps")
    parser.add_argument("--steps", default="", help="STEP=VALUE,... of the study divider")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    try:
        if args.library not in CANVASES:
            raise GenerateError(f"unknown library {args.library}; the libraries are {', '.join(CANVASES)}")
        canvas = CANVASES[args.library]
        check_kit(canvas, args.kit)
        set_cells(args.cell_set)
        if args.variant:
            if args.cell_set != "library":
                raise GenerateError(f"--variant takes no --set ({args.cell_set}); give the variant alone")
            if args.cells:
                raise GenerateError(
                    f"--variant takes no cells ({', '.join(args.cells)}); build the cells"
                    " in a separate call, or give the variant alone"
                )
            path = write_study(args.variant, args.steps, canvas, Path(args.out) / "study")
            print(f"generate: {args.variant} (schematic {path})")
            return 0
        if args.steps:
            raise GenerateError("--steps needs --variant")
        names = plan(args.cells or list(set_cells(args.cell_set)), args.cell_set)
        build(names, canvas, args.out, args.views or Path(args.out) / "views", args.cell_set)
    except GenerateError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 2
    for name in names:
        print(f"generate: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
