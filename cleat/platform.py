"""The block's OpenROAD platform, made at run time in a folder outside the repository.

It takes the kit's ORFS platform (technology LEF, RC settings, global-route adjustment,
KLayout technology and layer properties) and our own views: one LEF with the site and every
cell, the typical Liberty and the library GDS. The numbers that the cells fix come from the
template: the site, the track pitches (columns in x, Metal1 tracks in y, both from offset 0),
the rail width of the Metal1 followpins, the tap cell and the tap distance. OpenROAD's
`tapcell -distance` is half the in-row pitch of the checkerboard, so the template's largest
tap pitch (28 um) gives `-distance 14`.
"""

import os
import re
import shutil
from pathlib import Path

from liberty.parser import parse_liberty

from .lef import preamble

KIT_PLATFORM = "ihp-sg13g2"
# the project that this package belongs to
REPOSITORY = Path(__file__).resolve().parent.parent
# files of the kit's platform that the flow reads from PLATFORM_DIR by name
KIT_FILES = ("setRC.tcl", "sg13g2.lyt", "sg13g2.lyp")
# routing layers that take the cells' track grid; the top metals keep the kit's
GRID_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
KIT_TOP_TRACKS = (
    "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
    "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0",
)


class PlatformError(Exception):
    pass


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _macro_body(text, path):
    """The MACRO blocks of one cell LEF, without its header and END LIBRARY."""
    start = text.find("MACRO ")
    end = text.rfind("END LIBRARY")
    if start < 0 or end < start:
        raise PlatformError(f"{path}: no MACRO ... END LIBRARY")
    return text[start:end].rstrip() + "\n"


def merged_lef(lef_dir, template):
    """One LEF: the template's site, then every cell's MACRO, in name order."""
    lef_dir = Path(lef_dir)
    site_name = template["site.name"]
    site_path = lef_dir / f"{site_name}.lef"
    if not site_path.is_file():
        raise PlatformError(f"{site_path}: the site LEF is missing")
    site = site_path.read_text()
    match = re.search(rf"^SITE {re.escape(site_name)}\n.*?^END {re.escape(site_name)}\n", site,
                      re.S | re.M)
    if not match:
        raise PlatformError(f"{site_path}: no SITE {site_name}")
    cells = sorted(path for path in lef_dir.glob("*.lef") if path != site_path)
    if not cells:
        raise PlatformError(f"{lef_dir}: no cell LEF")
    parts = [f"# made by cleat platform from {lef_dir.as_posix()}; do not edit\n", preamble(),
             match.group(0), "\n"]
    names = []
    for path in cells:
        body = _macro_body(path.read_text(), path)
        names += re.findall(r"^MACRO (\S+)", body, re.M)
        parts.append(body + "\n")
    parts.append("END LIBRARY\n")
    return "".join(parts), names


def make_tracks(template):
    x = template["columns.pitch"]
    x_offset = template["columns.offset"]
    y = template["tracks.pitch"]
    lines = [f"# made by cleat platform from {template.path.as_posix()}; do not edit",
             "# the cells' columns in x and Metal1 tracks in y, from offset 0"]
    for layer in GRID_LAYERS:
        lines.append(f"make_tracks {layer} -x_offset {_um(x_offset)} -x_pitch {_um(x)}"
                     f" -y_offset 0 -y_pitch {_um(y)}")
    lines.append("# the top metals keep the kit's tracks")
    lines += KIT_TOP_TRACKS
    return "\n".join(lines) + "\n"


def tapcell(template):
    distance = template["tap.max_pitch"] / 2
    tap = template["tap.cell"]
    return (f"# made by cleat platform from {template.path.as_posix()}; do not edit\n"
            f"# a checkerboard of {tap} at an in-row pitch of {_um(template['tap.max_pitch'])} um"
            f" (OpenROAD's distance is half of it),\n"
            f"# with {tap} as the end cap, so every row starts and ends on a tap\n"
            f"tapcell -distance {_um(distance)} -tapcell_master {tap} -endcap_master {tap}\n")


def pdn(template):
    """The kit's ring, with Metal1 followpins the width of the cells' rails.

    The kit's TopMetal stripes (2.2 um at a 75.6 um pitch, 13.6 um in) need a core of about
    54 um in both directions, and the block's eight rows are 23.52 um high, so the followpins
    run to the ring on both sides and join it there.
    """
    rail = template["rail.width"]
    return f"""# made by cleat platform from {template.path.as_posix()}; do not edit
# the kit's ring on the top metals; Metal1 followpins at the rail width, joined to the ring
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1 TopMetal2}}
add_pdn_ring -grid {{grid}} -layers {{TopMetal1 TopMetal2}} -widths {{5.0}} -spacings {{2.0}} \\
  -core_offsets {{4.5}} -connect_to_pads
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{_um(rail)}}} -followpins -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
add_pdn_connect -grid {{grid}} -layers {{TopMetal1 TopMetal2}}
"""


def config(out, template, kit_dir, lef_path, liberty, gds, fills, dont_use):
    site = template["site.name"]
    tap = template["tap.cell"]
    lines = [
        f"# made by cleat platform from {template.path.as_posix()} and the kit's platform"
        f" {kit_dir}; do not edit",
        f"export PROCESS = {KIT_PLATFORM}",
        f"export TECH_LEF = {kit_dir}/lef/sg13g2_tech.lef",
        f"export SC_LEF = {lef_path}",
        f"export LIB_FILES = {liberty}",
        f"export GDS_FILES = {gds}",
        f"export DONT_USE_CELLS = {' '.join(dont_use)}",
        f"export FILL_CELLS = {' '.join(fills)}",
        "export TIEHI_CELL_AND_PORT = cleat_tie HI",
        "export TIELO_CELL_AND_PORT = cleat_tie LO",
        "export MIN_BUF_CELL_AND_PORTS = cleat_buf_2 A X",
        "export ABC_DRIVER_CELL = cleat_buf_4",
        "export ABC_LOAD_IN_FF = 6.0",
        f"export PLACE_SITE = {site}",
        f"export TAP_CELL_NAME = {tap}",
        f"export TAPCELL_TCL = {out}/tapcell.tcl",
        f"export PDN_TCL = {out}/pdn.tcl",
        f"export MAKE_TRACKS = {out}/make_tracks.tcl",
        "export IO_PLACER_V ?= Metal2",
        "export IO_PLACER_H ?= Metal3",
        "export CORE_MARGIN ?= 17.5",
        "export PLACE_DENSITY ?= 0.65",
        "export MIN_ROUTING_LAYER ?= Metal2",
        "export MAX_ROUTING_LAYER ?= Metal5",
        f"export FASTROUTE_TCL = {kit_dir}/fastroute.tcl",
        f"export KLAYOUT_TECH_FILE = {out}/sg13g2.lyt",
        f"export FILL_CONFIG = {kit_dir}/fill.json",
        f"export RCX_RULES = {kit_dir}/rcx_patterns.rules",
        "export PWR_NETS_VOLTAGES ?= VDD 1.2",
        "export GND_NETS_VOLTAGES ?= VSS 0.0",
        "export IR_DROP_LAYER ?= Metal1",
    ]
    return "\n".join(lines) + "\n"


def liberty_dont_use(path):
    """Cells that the Liberty marks dont_use, in its order."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise PlatformError(f"{path}: unreadable ({error.strerror})") from None
    except Exception as error:
        raise PlatformError(f"{path}: not Liberty ({error})") from None
    return [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")
            if str(cell["dont_use"]).strip('"') == "true"]


def write(out, template, flow_home, lef_dir, liberty, gds, fills, repository=REPOSITORY):
    """Write the platform into `out`, which must lie outside the repository.

    The tap and the fillers are the flow's to place, so synthesis and repair never use them.
    Every cell that the Liberty marks dont_use is listed too, the SET filter among them, because
    repair would take it for a buffer.
    """
    if not outside(out, repository):
        raise PlatformError(f"{out}: the platform belongs outside the repository {repository}")
    out = Path(out).resolve()
    kit_dir = Path(flow_home) / "platforms" / KIT_PLATFORM
    if not (kit_dir / "config.mk").is_file():
        raise PlatformError(f"{kit_dir}: the kit's ORFS platform is missing")
    for path in (liberty, gds):
        if not Path(path).is_file():
            raise PlatformError(f"{path}: missing; build the library first")
    text, names = merged_lef(lef_dir, template)
    dont_use = [template["tap.cell"]] + list(fills)
    dont_use += [cell for cell in liberty_dont_use(liberty) if cell not in dont_use]
    for cell in dont_use:
        if cell not in names:
            raise PlatformError(f"{cell}: no such cell in {lef_dir}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(exist_ok=True)
    lef_path = out / "lef" / "cleat_dense.lef"
    lef_path.write_text(text)
    for name in KIT_FILES:
        shutil.copyfile(kit_dir / name, out / name)
    (out / "make_tracks.tcl").write_text(make_tracks(template))
    (out / "tapcell.tcl").write_text(tapcell(template))
    (out / "pdn.tcl").write_text(pdn(template))
    (out / "config.mk").write_text(config(out, template, kit_dir, lef_path,
                                          Path(liberty).resolve(), Path(gds).resolve(),
                                          fills, dont_use))
    return out


def outside(path, repository):
    """True when `path` does not lie inside `repository`."""
    path = os.path.realpath(path)
    repository = os.path.realpath(repository)
    return os.path.commonpath([path, repository]) != repository
