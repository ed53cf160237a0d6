"""The dense template: numbers that every cell and deck must agree on."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# key -> type; every key is required
SCHEMA = {
    "site.name": str,
    "site.width": float,
    "site.height": float,
    "site.symmetry": str,
    "tracks.count": int,
    "tracks.pitch": float,
    "tracks.pin_first": int,
    "tracks.pin_last": int,
    "columns.pitch": float,
    "columns.offset": float,
    "landing.long": float,
    "landing.short": float,
    "rail.width": float,
    "diffusion.n_bottom": float,
    "diffusion.n_top": float,
    "diffusion.p_bottom": float,
    "diffusion.p_top": float,
    "well.line": float,
    "well.nwell_overhang": float,
    "well.psd_overhang": float,
    "keepoff.contact": float,
    "keepout.activ": float,
    "keepout.gatpoly": float,
    "keepout.cont": float,
    "keepout.metal1": float,
    "keepout.pactiv": float,
    "keepout.psd": float,
    "keepout.via1": float,
    "keepout.metal2": float,
    "tap.cell": str,
    "tap.sites": int,
    "tap.max_pitch": float,
    "tap.max_cell_sites": int,
    "tap.tie_inset": float,
    "tap.ntie_top_max": float,
    "tap.hole_margin": float,
    "redundant.spacing": float,
}


# lengths that may be zero; every other number must be positive
ZERO_ALLOWED = {"columns.offset"}


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    path: Path
    values: dict

    def __getitem__(self, key):
        return self.values[key]

    @property
    def height(self):
        return self["site.height"]

    @property
    def site(self):
        return self["site.width"]

    def track_y(self, k):
        return self["tracks.pitch"] * k

    def column_x(self, j):
        return self["columns.offset"] + self["columns.pitch"] * j

    def deck_args(self):
        """Values as KLayout -rd pairs, keys with dots turned into underscores."""
        return {key.replace(".", "_"): str(value) for key, value in self.values.items()}


def _lookup(table, key):
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            return None, False
        node = node[part]
    return node, True


def convert(key, raw, kind, path):
    """A template value checked against its kind; TemplateError when it cannot be one."""
    if kind is str:
        if not isinstance(raw, str) or not raw:
            raise TemplateError(f"{path}: {key} must be a non-empty string, got {raw!r}")
        return raw
    if kind is int:
        if isinstance(raw, bool) or not isinstance(raw, int):
            raise TemplateError(f"{path}: {key} must be a whole number, got {raw!r}")
        return raw
    # floats: TOML ints are accepted, strings such as "0,30" are not
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise TemplateError(f"{path}: {key} must be a number, got {raw!r}")
    value = float(raw)
    if not math.isfinite(value):
        raise TemplateError(f"{path}: {key} must be finite, got {raw!r}")
    if value < 0 or (value == 0 and key not in ZERO_ALLOWED):
        raise TemplateError(f"{path}: {key} must be positive, got {raw!r}")
    if abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise TemplateError(f"{path}: {key} is finer than 1 nm, got {raw!r}")
    return value


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read template ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: garbled template: {error}") from None

    values = {}
    for key, kind in SCHEMA.items():
        raw, found = _lookup(table, key)
        if not found:
            raise TemplateError(f"{path}: missing key {key}")
        values[key] = convert(key, raw, kind, path)

    if values["tracks.pin_first"] < 1 or values["tracks.pin_last"] >= values["tracks.count"]:
        raise TemplateError(f"{path}: pin tracks must lie between the rails")
    if abs(values["tracks.count"] * values["tracks.pitch"] - values["site.height"]) > 1e-9:
        raise TemplateError(f"{path}: site.height is not tracks.count x tracks.pitch")
    return Template(path, values)
