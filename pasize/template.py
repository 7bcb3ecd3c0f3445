# ==============================================================================
# template.py    pa15t template numbers and what follows from them
# ==============================================================================

from dataclasses import dataclass

from pasize import ROOT, PasizeError
from pasize.config import load_toml, number, section

TEMPLATE_PATH = ROOT / "template" / "pa15t.toml"


@dataclass
class Template:
    path: object
    library: str
    prefix: str
    kit: str
    site_name: str
    site_width: float
    site_class: str
    site_symmetry: str
    track_count: int
    pitch: float
    offset: float
    x_pitch: float
    x_offset: float
    pin_tracks: tuple
    rail_width: float
    rail_li_width: float
    nwell_bottom: float
    nwell_top: float
    overhang: float
    nsdm_bottom: float
    nsdm_top: float
    psdm_bottom: float
    psdm_top: float
    ndiff_bottom: float
    pdiff_top: float
    nfet_finger_max: float
    pfet_finger_max: float

    # --------------------------------------------------------------------------
    # Derived numbers
    # --------------------------------------------------------------------------

    @property
    def height(self):
        return round(self.track_count * self.pitch, 6)

    def track_y(self, index):
        return round(self.offset + index * self.pitch, 6)

    def column_x(self, index):
        return round(self.x_offset + index * self.x_pitch, 6)

    @property
    def ndiff_top(self):
        return round(self.ndiff_bottom + self.nfet_finger_max, 6)

    @property
    def pdiff_bottom(self):
        return round(self.pdiff_top - self.pfet_finger_max, 6)

    def full_name(self, cell):
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    def short_name(self, cell):
        return cell[len(self.prefix):] if cell.startswith(self.prefix) else cell

    def check(self, rules):
        """Rows at the finger maxima must leave one poly-contact track between them."""
        half = rules["licon.1"] / 2
        low = self.ndiff_top + rules["licon.14"] + half
        high = self.pdiff_bottom - rules["licon.9"] - rules["psd.5a"] - half
        if not any(low - 1e-9 <= self.track_y(track) <= high + 1e-9
                   for track in range(self.track_count)):
            raise PasizeError(f"{self.path}: keys 'nfet_finger_max' = {self.nfet_finger_max} and "
                              f"'pfet_finger_max' = {self.pfet_finger_max} leave no track for a "
                              f"poly contact (licon.14, licon.9 + psd.5a)")
        if self.pdiff_bottom - rules["difftap.8"] < self.nwell_bottom - 1e-9:
            raise PasizeError(f"{self.path}: p diffusion is not enclosed by nwell (difftap.8)")
        if self.ndiff_top + rules["difftap.9"] > self.nwell_bottom + 1e-9:
            raise PasizeError(f"{self.path}: n diffusion is within difftap.9 of nwell")
        return self


def load_template(path=TEMPLATE_PATH, rules=None):
    table = load_toml(path)
    site = section(table, "site", path)
    tracks = section(table, "tracks", path)
    rails = section(table, "rails", path)
    wells = section(table, "wells", path)
    rows = section(table, "rows", path)
    for key in ("library", "prefix", "kit"):
        if not isinstance(table.get(key), str):
            raise PasizeError(f"{path}: missing key '{key}'")
    pins = tracks.get("pins")
    if not (isinstance(pins, list) and len(pins) == 2):
        raise PasizeError(f"{path}: key 'pins' must be [first, last]")
    template = Template(
        path=path,
        library=table["library"],
        prefix=table["prefix"],
        kit=table["kit"],
        site_name=str(site.get("name", "")),
        site_width=number(site, "width", path, minimum=0.001),
        site_class=str(site.get("class", "CORE")),
        site_symmetry=str(site.get("symmetry", "Y")),
        track_count=int(number(tracks, "count", path, minimum=1)),
        pitch=number(tracks, "pitch", path, minimum=0.001),
        offset=number(tracks, "offset", path, minimum=0),
        x_pitch=number(tracks, "x_pitch", path, minimum=0.001),
        x_offset=number(tracks, "x_offset", path, minimum=0),
        pin_tracks=tuple(int(value) for value in pins),
        rail_width=number(rails, "met1_width", path, minimum=0.001),
        rail_li_width=number(rails, "li1_width", path, minimum=0.001),
        nwell_bottom=number(wells, "nwell_bottom", path),
        nwell_top=number(wells, "nwell_top", path),
        overhang=number(wells, "overhang", path, minimum=0),
        nsdm_bottom=float(wells.get("nsdm_bottom", 0)),
        nsdm_top=number(wells, "nsdm_top", path),
        psdm_bottom=number(wells, "psdm_bottom", path),
        psdm_top=number(wells, "psdm_top", path),
        ndiff_bottom=number(rows, "ndiff_bottom", path, minimum=0),
        pdiff_top=number(rows, "pdiff_top", path, minimum=0),
        nfet_finger_max=number(rows, "nfet_finger_max", path, minimum=0.001),
        pfet_finger_max=number(rows, "pfet_finger_max", path, minimum=0.001),
    )
    if rules is not None:
        template.check(rules)
    return template
