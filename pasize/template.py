# ==============================================================================
# template.py    pa15t template numbers and what follows from them
# ==============================================================================

from dataclasses import dataclass

from pasize import ROOT, PasizeError
from pasize.config import known_keys, load_toml, number, section, whole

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

    def fit(self, where):
        """Rows between the rails and wells in order, by the table names in where."""
        rail = self.rail_width / 2
        top = round(self.height - rail, 6)
        if self.ndiff_bottom < rail - 1e-9:
            raise PasizeError(f"{where['rows']}: key 'ndiff_bottom' = {self.ndiff_bottom} is under "
                              f"the limit {rail}, half of [rails] 'met1_width'")
        if self.pdiff_top > top + 1e-9:
            raise PasizeError(f"{where['rows']}: key 'pdiff_top' = {self.pdiff_top} is over the "
                              f"limit {top}, the cell height {self.height} less half of "
                              f"[rails] 'met1_width'")
        if self.ndiff_top > self.pdiff_bottom - 1e-9:
            raise PasizeError(f"{where['rows']}: keys 'nfet_finger_max' and 'pfet_finger_max' "
                              f"bring the n row top ({self.ndiff_top}) over the p row bottom "
                              f"({self.pdiff_bottom})")
        if not 0 < self.nwell_bottom < self.height:
            raise PasizeError(f"{where['wells']}: key 'nwell_bottom' = {self.nwell_bottom} must "
                              f"lie within the cell height {self.height}")
        for low, high in (("nwell_bottom", "nwell_top"), ("nsdm_bottom", "nsdm_top"),
                          ("psdm_bottom", "psdm_top")):
            if getattr(self, low) >= getattr(self, high):
                raise PasizeError(f"{where['wells']}: key '{low}' = {getattr(self, low)} must be "
                                  f"under '{high}' = {getattr(self, high)}")
        return self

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


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Keys of the template by table, None for the top level
KEYS = {
    None:     ("library", "prefix", "kit", "site", "tracks", "rails", "wells", "rows"),
    "site":   ("name", "width", "class", "symmetry"),
    "tracks": ("count", "pitch", "offset", "x_pitch", "x_offset", "pins"),
    "rails":  ("met1_width", "li1_width"),
    "wells":  ("nwell_bottom", "nwell_top", "overhang", "nsdm_bottom", "nsdm_top",
               "psdm_bottom", "psdm_top"),
    "rows":   ("ndiff_bottom", "pdiff_top", "nfet_finger_max", "pfet_finger_max"),
}
SITE_CLASSES = ("CORE", "PAD")
SYMMETRIES   = ("X", "Y", "R90")


def word(table, key, where, choices=None):
    """A one-word string under key, one of choices when given."""
    value = table.get(key)
    if not isinstance(value, str) or len(value.split()) != 1 or value != value.strip():
        raise PasizeError(f"{where}: key '{key}' must be one word, not {value!r}")
    if choices and value not in choices:
        raise PasizeError(f"{where}: key '{key}' must be one of {', '.join(choices)}, "
                          f"not {value!r}")
    return value


def symmetry(site, where):
    value = site.get("symmetry")
    axes = value.split() if isinstance(value, str) else []
    if not axes or any(axis not in SYMMETRIES for axis in axes):
        raise PasizeError(f"{where}: key 'symmetry' must be made of {', '.join(SYMMETRIES)}, "
                          f"not {value!r}")
    return value


def pin_tracks(tracks, count, where):
    """First and last pin track, which must lie between the rail tracks."""
    pins = tracks.get("pins")
    if not (isinstance(pins, list) and len(pins) == 2
            and all(isinstance(value, int) and not isinstance(value, bool) for value in pins)):
        raise PasizeError(f"{where}: key 'pins' must be two whole numbers [first, last], "
                          f"not {pins!r}")
    first, last = pins
    if not 1 <= first <= last <= count - 2:
        raise PasizeError(f"{where}: key 'pins' = {pins} must lie within tracks 1 to {count - 2}, "
                          f"between the rail tracks 0 and {count - 1}, first not above last")
    return first, last


def load_template(path=None, rules=None):
    """The template, checked whole: keys, types, ranges and how the rows
    and wells lie in the cell height. The rules add the checks of check()."""
    path = TEMPLATE_PATH if path is None else path
    table = load_toml(path)
    tables = {name: section(table, name, path) for name in KEYS if name}
    known_keys(table, KEYS[None], path)
    for name, keys in KEYS.items():
        if name:
            known_keys(tables[name], keys, f"{path} [{name}]")
    for key in ("library", "prefix", "kit"):
        word(table, key, path)

    where = {name: f"{path} [{name}]" for name in tables}
    site, tracks, rails, wells, rows = (tables[name] for name in
                                        ("site", "tracks", "rails", "wells", "rows"))
    count = whole(tracks, "count", where["tracks"], minimum=3)
    template = Template(
        path=path,
        library=table["library"],
        prefix=table["prefix"],
        kit=table["kit"],
        site_name=word(site, "name", where["site"]),
        site_width=number(site, "width", where["site"], minimum=0.001),
        site_class=word(site, "class", where["site"], SITE_CLASSES),
        site_symmetry=symmetry(site, where["site"]),
        track_count=count,
        pitch=number(tracks, "pitch", where["tracks"], minimum=0.001),
        offset=number(tracks, "offset", where["tracks"], minimum=0),
        x_pitch=number(tracks, "x_pitch", where["tracks"], minimum=0.001),
        x_offset=number(tracks, "x_offset", where["tracks"], minimum=0),
        pin_tracks=pin_tracks(tracks, count, where["tracks"]),
        rail_width=number(rails, "met1_width", where["rails"], minimum=0.001),
        rail_li_width=number(rails, "li1_width", where["rails"], minimum=0.001),
        nwell_bottom=number(wells, "nwell_bottom", where["wells"]),
        nwell_top=number(wells, "nwell_top", where["wells"]),
        overhang=number(wells, "overhang", where["wells"], minimum=0),
        nsdm_bottom=number(wells, "nsdm_bottom", where["wells"]),
        nsdm_top=number(wells, "nsdm_top", where["wells"]),
        psdm_bottom=number(wells, "psdm_bottom", where["wells"]),
        psdm_top=number(wells, "psdm_top", where["wells"]),
        ndiff_bottom=number(rows, "ndiff_bottom", where["rows"], minimum=0),
        pdiff_top=number(rows, "pdiff_top", where["rows"], minimum=0),
        nfet_finger_max=number(rows, "nfet_finger_max", where["rows"], minimum=0.001),
        pfet_finger_max=number(rows, "pfet_finger_max", where["rows"], minimum=0.001),
    )
    template.fit(where)
    if rules is not None:
        template.check(rules)
    return template
