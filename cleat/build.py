"""cleat build: stick diagrams to GDS and LEF under one output folder."""

from pathlib import Path

import klayout.db as db

from . import compiler, lef, rules as kit_rules, stick, template as dense


def build(cells_dir, template_path, output, kit=kit_rules.KIT, only=None):
    """Compile every CELL.stick, or those named in `only`; write the library GDS, one GDS
    per cell and the LEF views.

    Everything lands beside `output` (build/lib.gds gives build/gds and build/lef).
    Returns the list of cell names in build order.
    """
    template = dense.load(template_path)
    rules = kit_rules.load(kit)
    output = Path(output)
    root = output.parent
    paths = sorted(Path(cells_dir).glob("*.stick"))
    if not paths:
        raise stick.StickError(f"{cells_dir}: no .stick files")
    if only:
        missing = sorted(set(only) - {path.stem for path in paths})
        if missing:
            raise stick.StickError(f"{cells_dir}: no stick for {', '.join(missing)}")
        paths = [path for path in paths if path.stem in only]

    library = db.Layout()
    library.dbu = 0.001
    compiled = []
    for path in paths:
        parsed = stick.parse(path)
        if parsed.name != path.stem:
            raise stick.StickError(f"{path}: cell {parsed.name} does not match the file name")
        _, cell, result = compiler.compile_stick(parsed, template, rules, library)
        compiled.append((parsed, cell, result))

    # views of cells that are gone would reach the block's platform and its usage check
    for folder, suffix in (("gds", "*.gds"), ("lef", "*.lef")):
        (root / folder).mkdir(parents=True, exist_ok=True)
        for stale in (root / folder).glob(suffix):
            stale.unlink()
    library.write(str(output))
    for parsed, cell, result in compiled:
        single = db.Layout()
        single.dbu = library.dbu
        single.create_cell(parsed.name).copy_tree(cell)
        single.write(str(root / "gds" / f"{parsed.name}.gds"))
        (root / "lef" / f"{parsed.name}.lef").write_text(
            lef.macro(parsed.name, result, template))
    (root / "lef" / f"{template['site.name']}.lef").write_text(lef.site(template))
    return [parsed.name for parsed, _, _ in compiled]
