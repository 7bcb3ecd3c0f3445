# ==============================================================================
# rules.py    rule table of the kit, read from rules/sky130.toml
# ==============================================================================


from pasize import ROOT
from pasize.config import load_toml, number

RULES_PATH = ROOT / "rules" / "sky130.toml"


class Rules:
    """Rule values by the kit's rule name, in um."""

    def __init__(self, path=RULES_PATH):
        self.path = path
        self.table = load_toml(path)
        self.grid = number(self.table, "grid", path, minimum=1e-6)

    def __getitem__(self, name):
        return number(self.table, name, self.path, minimum=0)

    def snap(self, value):
        """Nearest grid multiple."""
        return round(round(value / self.grid) * self.grid, 6)
