"""The cleat command."""

import argparse
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

from . import block as blocks, build as builder, char, decks, glitch, liberty, pairing, platform, pulse_check, qa, verilog
from .template import load as load_template
from .compiler import CompileError
from .rules import KitError
from .stick import StickError
from .template import TemplateError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cleat")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="compile stick diagrams to GDS and LEF")
    build.add_argument("cells", help="folder of CELL.stick files")
    build.add_argument("--template", required=True, help="the template, e.g. tmpl/dense.toml")
    build.add_argument("-o", "--output", required=True, help="library GDS, e.g. build/lib.gds")
    build.add_argument("--kit", default="ihp-sg13g2")
    build.add_argument("--only", nargs="+", metavar="CELL", help="compile these cells alone")

    characterise = commands.add_parser("char", help="characterise the extracted cells into Liberty")
    characterise.add_argument("--cells", default="char/cells.toml", help="functions, drives and roles")
    characterise.add_argument("--limits", default="signoff/cleat.limits.toml", help="the corners")
    characterise.add_argument("--extracted", default="build/extracted", help="CELL.spice from signoff extract")
    characterise.add_argument("--lef", default="build/lef", help="CELL.lef, for the area")
    characterise.add_argument("--runs", default="build/char", help="one folder a run")
    characterise.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                              help="ngspice runs at once (default: the cores this process may use)")
    characterise.add_argument("--slew-index", default="char/slew_index.toml",
                              help="the tables' input-slew points: the kit's and those the sweep asked for")
    characterise.add_argument("--load-index", default="char/load_index.toml",
                              help="the tables' load points at drive 1: the kit's and those added")
    characterise.add_argument("-o", "--output", default="build/liberty",
                              help="folder for the Liberty files and the slew sweep's report")
    characterise.add_argument("--prefix", default="cleat_dense")

    views = commands.add_parser("views", help="Verilog models from the typical Liberty")
    views.add_argument("liberty", help="e.g. build/liberty/cleat_dense_tt.lib")
    views.add_argument("-o", "--output", default="build/verilog", help="folder for CELL.v")

    plat = commands.add_parser("platform", help="the block's OpenROAD platform, outside the repository")
    plat.add_argument("-o", "--output", required=True, help="folder for the platform")
    plat.add_argument("--template", default="tmpl/dense.toml")
    plat.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""),
                      help="OpenROAD-flow-scripts' flow folder (default: $FLOW_HOME)")
    plat.add_argument("--lef", default="build/lef", help="folder of the cells' LEF and the site LEF")
    plat.add_argument("--liberty", default="build/liberty/cleat_dense_tt.lib")
    plat.add_argument("--gds", default="build/lib.gds")
    plat.add_argument("--fill", nargs="+", default=["cleat_fill_4", "cleat_fill_2", "cleat_fill_1"])

    usage = commands.add_parser("block-check", help="fail unless the routed block keeps its cells, "
                                "uses every row cell and has its taps")
    usage.add_argument("usage", help="the cell usage that block/cell_usage.tcl wrote")
    usage.add_argument("instances", help="the instance report that block/cell_usage.tcl wrote")
    usage.add_argument("--lef", default="build/lef", help="the library's LEF folder")
    usage.add_argument("--netlist", default="block/cleat_block.v", help="the block's netlist")
    usage.add_argument("--template", default="tmpl/dense.toml", help="for the tap cell and pitch")

    drc = commands.add_parser("drc", help="signoff's drc and abutment on a GDS, then the library deck")
    drc.add_argument("gds", help="the layout; every cell with a prBoundary of its own is judged")
    drc.add_argument("--template", default="tmpl/dense.toml")
    drc.add_argument("--tap-from", default="build/gds",
                     help="folder of the library's own tap, for a file without one")
    drc.add_argument("--out", default="build/drc", help="folder for the split files")

    lvs = commands.add_parser("lvs", help="signoff's lvs on a GDS, then the pairing deck")
    lvs.add_argument("gds", help="the layout; every cell with a prBoundary of its own is judged")
    lvs.add_argument("--schem", required=True, help="folder of CELL.spice, one for every cell")
    lvs.add_argument("--template", default="tmpl/dense.toml")
    lvs.add_argument("--sticks", default="cells", help="folder of CELL.stick, where a cell declares its pair")
    lvs.add_argument("--limits", default="signoff/cleat.limits.toml", help="the filter's window")
    lvs.add_argument("--tap-from", default="build/gds",
                     help="folder of the library's own tap, for a file without one")
    lvs.add_argument("--out", default="build/lvs", help="folder for the split files")

    check = commands.add_parser("qa", help="a library's views against each other, its routing grid and the template")
    check.add_argument("library", help="the library's GDS, or a kit folder with gds/, lef/, lib/ and verilog/")
    check.add_argument("--lef", help="folder of LEF (default: build/lef, or the folder's lef/)")
    check.add_argument("--lib", help="folder of Liberty, one file a corner (default: build/liberty, or lib/)")
    check.add_argument("--verilog", help="folder of Verilog models (default: build/verilog, or verilog/)")
    check.add_argument("--tech-lef", help="the technology LEF (default: the one among the LEF, else the kit's)")
    check.add_argument("--template", default="tmpl/dense.toml")
    check.add_argument("--limits", default="signoff/cleat.limits.toml", help="the corners that need Liberty")
    check.add_argument("--generic-only", action="store_true",
                       help="only the rules that need no template and no corners, for any library")
    check.add_argument("--study", metavar="FILE",
                       help="write the findings to FILE and exit 0 once every rule has run, for a library "
                            "whose findings are recorded rather than required to be none")
    check.add_argument("--out", default="build/qa", help="folder for the deck's run")

    pulses = commands.add_parser("glitch", help="the SET filter's window at one corner, by bisection")
    pulses.add_argument("netlist", help="the filter's extracted netlist, e.g. build/extracted/cleat_clkfilt_2.spice")
    pulses.add_argument("--corner", required=True, help="a corner of the limits file")
    pulses.add_argument("--limits", default="signoff/cleat.limits.toml", help="the corners")
    pulses.add_argument("--buffer", default="build/extracted/cleat_clkbuf_2.spice",
                        help="the clock buffer that drives and loads the filter, unless the netlist holds it")
    pulses.add_argument("--header", help="model and temperature lines of the corner (signoff's $SIGNOFF_HEADER);"
                        " default: the kit's MOS models")
    pulses.add_argument("--runs", help="one folder a run (default: build/glitch/CORNER)")
    pulses.add_argument("--cells", default="char/cells.toml",
                        help="the filter's drive and max_capacitance, which set the loads of min_pulse_width")
    pulses.add_argument("--load-index", default="char/load_index.toml", help="the load axis at drive 1")
    pulses.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")

    widths = commands.add_parser("pulse-check", help="Liberty's min_pulse_width against signoff's glitch bench")
    widths.add_argument("report", help="signoff's report folder, e.g. build/signoff/cleat")
    widths.add_argument("--liberty", default="build/liberty", help="folder of PREFIX_CORNER.lib")
    widths.add_argument("--prefix", default="cleat_dense")
    widths.add_argument("--limits", default="signoff/cleat.limits.toml", help="the corners")
    widths.add_argument("--cell", default="cleat_clkfilt_2")
    widths.add_argument("--pin", default="CLK")

    args = parser.parse_args(argv)
    try:
        if args.command == "pulse-check":
            return _pulse_check(args)
        if args.command == "glitch":
            return _glitch(args)
        if args.command == "drc":
            return _drc(args)
        if args.command == "lvs":
            return _lvs(args)
        if args.command == "qa":
            return _qa(args, argv)
        if args.command == "platform":
            return _platform(args)
        if args.command == "block-check":
            template = load_template(args.template)
            print("cleat: " + blocks.check(args.usage, args.lef, args.instances, args.netlist,
                                           template["tap.cell"], template["tap.max_pitch"]))
            return 0
        if args.command == "char":
            return _char(args)
        if args.command == "views":
            written = verilog.write(args.liberty, args.output)
            print(f"cleat: wrote {len(written)} Verilog models into {args.output}")
            return 0
        names = builder.build(args.cells, args.template, args.output, kit=args.kit, only=args.only)
    except (CompileError, KitError, StickError, TemplateError, char.CharError,
            platform.PlatformError, blocks.BlockError, decks.DeckError) as error:
        print(f"cleat: {error}", file=sys.stderr)
        return 1
    print(f"cleat: built {len(names)} cells into {args.output}")
    return 0


def _kit_for_ngspice(jobs):
    """PDK_ROOT, after checking it and the number of ngspice runs at once."""
    if jobs < 1:
        raise char.CharError(f"--jobs {jobs}: at least one worker is needed")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise char.CharError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return pdk_root


def _char(args):
    pdk_root = _kit_for_ngspice(args.jobs)
    kit = liberty.kit_grid(pdk_root)
    grid = dataclasses.replace(kit, slews=char.slew_index(args.slew_index, kit.slews),
                               loads=char.load_index(args.load_index, kit.loads))
    corners = char.load_corners(args.limits)
    cells = char.load_cells(args.cells, args.extracted)
    swept = [cell for group in char.swept_cells(cells).values() for cell in group]
    slow = [corner for corner in corners if corner.name == char.SWEEP_CORNER]
    if not slow:
        raise char.CharError(f"{args.limits}: no corner {char.SWEEP_CORNER} for the slew sweep")
    sweeps = {cell.name: char.sweep_plan(cell, slow[0], grid, pdk_root, args.extracted, args.runs)
              for cell in swept}
    searches = glitch.char_searches(cells, corners, grid, pdk_root, args.extracted, args.runs)
    results, found, tally = char.characterise(cells, corners, grid, pdk_root, args.extracted, args.lef,
                                              args.runs, args.jobs, searches,
                                              [run for made in sweeps.values() for run in made.values()])
    for line in glitch.attach(results, found, args.runs):
        print(f"cleat char: {line}")

    points = []
    for cell in swept:
        [result] = [result for result in results[char.SWEEP_CORNER] if result.cell.name == cell.name]
        [arc] = result.arcs
        points += char.sweep_judged(cell, slow[0], grid, sweeps[cell.name], arc.tables)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    report = output / "slew_sweep.txt"
    source = (f"{Path(args.slew_index).as_posix()}, {Path(args.load_index).as_posix()} and"
              f" {Path(args.cells).as_posix()}")
    report.write_text(char.sweep_report(points, source))
    for line in char.sweep_lines(points):
        print(f"cleat char: {line}")
    failed = [point for point in points if not point.verdict[2]]

    print(f"cleat char: {tally.runs} ngspice runs ({tally.retried} run again in a longer window,"
          f" {len(searches)} glitch searches), {len(cells)} cells, {len(corners)} corners, {len(grid.slews)}"
          f" slew points, {tally.ngspice_seconds:.1f} ngspice-seconds, {tally.seconds:.1f} s on {args.jobs} workers")
    if failed:
        print(f"cleat char: the slew sweep left {len(failed)} of {len(points)} points outside"
              f" {char.SWEEP_SHARE * 100:g}% or {char.SWEEP_FLOOR_NS * 1000:g} ps ({report}), so no Liberty is"
              f" written; add the failing intervals' midpoints to {args.slew_index}", file=sys.stderr)
        return 1
    written = liberty.write_corners(results, corners, grid, args.output, args.prefix,
                                    f"{Path(args.cells).as_posix()} and {Path(args.extracted).as_posix()}")
    for path in written:
        print(f"cleat: wrote {path}")
    print(f"cleat: wrote {report}")
    return 0


def _glitch(args):
    pdk_root = _kit_for_ngspice(args.jobs)
    corners = {corner.name: corner for corner in char.load_corners(args.limits)}
    if args.corner not in corners:
        raise glitch.GlitchError(f"{args.limits}: no corner {args.corner} (there are {', '.join(corners)})")
    corner = corners[args.corner]
    header = glitch.read_header(args.header, corner) if args.header else glitch.model_header(corner, pdk_root)
    setup = glitch.bench(corner, header, args.netlist, args.buffer)
    kit = liberty.kit_grid(pdk_root)
    grid = dataclasses.replace(kit, loads=char.load_index(args.load_index, kit.loads))
    loads = grid.pulse_loads(*char.pulse_setting(args.cells, setup.cell))
    runs = Path(args.runs or f"build/glitch/{corner.name}")
    figures = glitch.pulse_figures(setup, runs, glitch.simulator(pdk_root, char.Gate(args.jobs)), loads)
    for line in glitch.printed(figures):
        print(line)
    return 0


def _pulse_check(args):
    corners = char.load_corners(args.limits)
    libraries = {corner.name: Path(args.liberty) / f"{args.prefix}_{corner.name}.lib" for corner in corners}
    comparisons = pulse_check.compare(args.report, libraries, args.cell, args.pin)
    for line in pulse_check.table(comparisons):
        print(line)
    failed = [item for item in comparisons if not item.passed]
    print(f"cleat pulse-check: {len(comparisons) - len(failed)} of {len(comparisons)} min_pulse_width figures"
          f" of {args.cell} pin {args.pin} within {comparisons[0].limit_ps:g} ps of the glitch bench")
    return 1 if failed else 0


def _drc(args):
    template = load_template(args.template)
    folder, config, cells = decks.prepare(args.gds, template, args.out, args.tap_from)
    print(f"cleat drc: {len(cells)} cells of {args.gds} split into {folder}")
    print(f"cleat drc: signoff run {config} --only drc,abutment", flush=True)
    passed = _signoff(config, decks.signoff_name(args.gds), ("drc", "abutment"), "cleat drc")

    findings = decks.run("drc", args.gds, template, run_dir=folder / "deck")
    for line in decks.table(findings):
        print(line)
    report = folder / "deck" / "library.lyrdb"
    print(f"cleat drc: signoff's drc and abutment {'passed' if passed else 'did not pass'}; "
          f"decks/library.drc left {len(findings)} findings on {len(cells)} cells ({report})")
    return 0 if passed and not findings else 1


def _lvs(args):
    template = load_template(args.template)
    folder, config, cells = decks.prepare(args.gds, template, args.out, args.tap_from, "lvs", args.schem)
    print(f"cleat lvs: {len(cells)} cells of {args.gds} split into {folder}")
    print(f"cleat lvs: signoff run {config} --only lvs", flush=True)
    passed = _signoff(config, decks.signoff_name(args.gds, "lvs"), ("lvs",), "cleat lvs")

    findings = decks.run("lvs", args.gds, template, schem=args.schem, sticks=args.sticks,
                         limits=args.limits, run_dir=folder / "deck")
    for line in decks.pairing_table(findings):
        print(line)
    for cell, first, second in findings.judged:
        print(f"cleat lvs: {cell} judged as a filter, A = {first}, B = {second}")
    print(f"cleat lvs: no keeper-held node, so not judged by the pairing rules: "
          f"{', '.join(findings.not_judged) or 'none'}")
    fired = [rule for rule in pairing.RULES if any(finding.rule == rule for finding in findings)]
    verdict = f"found {', '.join(fired)} ({len(findings)} findings)" if findings else "left no finding"
    print(f"cleat lvs: signoff's lvs {'passed' if passed else 'did not pass'}; decks/pairing.lvs {verdict} "
          f"on {len(findings.judged)} judged cells ({folder / 'deck'})")
    return 0 if passed and not findings else 1


def _qa(args, argv):
    library = Path(args.library)
    folders = {"lef": args.lef, "liberty": args.lib, "verilog": args.verilog}
    if library.is_file():
        defaults = {"lef": "build/lef", "liberty": "build/liberty", "verilog": "build/verilog"}
        folders = {key: value or defaults[key] for key, value in folders.items()}
    if not library.exists():
        raise decks.DeckError(f"{library}: no such GDS or library folder")
    name = library.resolve().stem if library.is_file() else library.resolve().name
    run_dir = decks.own_folder(Path(args.out) / name, "qa", library)
    result = qa.run(library, args.template, generic=args.generic_only, tech_lef=args.tech_lef,
                    limits=args.limits, run_dir=run_dir, **folders)
    findings = result.findings
    rules = qa.GENERIC_RULES if args.generic_only else qa.RULES
    if args.study:
        words = sys.argv[1:] if argv is None else list(argv)
        command = "cleat " + " ".join(qa.shown(word) for word in words)
        study = Path(args.study)
        study.parent.mkdir(parents=True, exist_ok=True)
        partial = study.with_name(study.name + ".partial")
        partial.write_text(qa.study(result, command))
        partial.replace(study)
    else:
        for line in qa.table(findings):
            print(line)
    for line in qa.summary(findings, rules):
        print(f"cleat qa: {line}")
    if result.families:
        print("cleat qa: drive.ladder judged " + ", ".join(
            f"{base} ({', '.join(name.rsplit('_', 1)[1] for name in members)})"
            for base, members in result.families.items()))
    print(f"cleat qa: {len(findings)} findings on {len(result.cells)} cells of {args.library}"
          f"{' (generic rules only)' if args.generic_only else ''}"
          f"{f', written to {args.study}' if args.study else ''}")
    return 0 if args.study or not findings else 1


def _signoff(config, name, checks, prefix):
    """Run signoff on a generated configuration with only `checks`, echoing its lines; True when all pass."""
    report = Path("build/signoff") / name / "report.json"
    if report.exists():
        report.unlink()
    try:
        process = subprocess.Popen(["signoff", "run", str(config), "--only", ",".join(checks)],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise decks.DeckError(f"cannot start signoff: {error.strerror}") from None
    for line in process.stdout:
        print(line, end="", flush=True)
    process.wait()
    try:
        results = json.loads(report.read_text())["checks"]
        statuses = [results[check]["status"] for check in checks]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"{prefix}: signoff left no readable verdict in {report} ({error})", flush=True)
        return False
    return process.returncode == 0 and all(status == "pass" for status in statuses)


def _platform(args):
    if not args.flow_home:
        raise platform.PlatformError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    template = load_template(args.template)
    out = platform.write(args.output, template, args.flow_home, args.lef, args.liberty, args.gds,
                         args.fill)
    print(f"cleat: wrote the block's platform into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
