import functools
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import ROOT
from .tech import Rules, read_rules, to_nm

TEMPLATE = ROOT / "tech" / "op12_template.yaml"


def snap_down(value, grid):
    return value // grid * grid


def snap_up(value, grid):
    return -(-value // grid) * grid


@dataclass(frozen=True)
class Template:
    """The row template in nm. Band edges and contact rows are derived from the rule table."""

    settings: dict
    rules: Rules

    # FIXED VALUES
    @property
    def grid(self):
        return to_nm(self.settings["grid"])

    @property
    def site_width(self):
        return to_nm(self.settings["site"]["width"])

    @property
    def height(self):
        return to_nm(self.settings["site"]["height"])

    @property
    def track_pitch(self):
        return to_nm(self.settings["tracks"]["pitch"])

    @property
    def rail_width(self):
        return to_nm(self.settings["rails"]["width"])

    def widest(self, polarity):
        return to_nm(self.settings["widest_finger"][polarity])

    @property
    def min_length(self):
        return to_nm(self.settings["min_length"])

    def min_width(self, model):
        return to_nm(self.settings["min_width"][model])

    def polarity(self, model):
        for polarity, models in self.settings["devices"].items():
            if model in models:
                return polarity
        raise KeyError(model)

    # TRACKS
    def track_x(self, index):
        return to_nm(self.settings["tracks"]["first_x"]) + index * self.site_width

    def track_y(self, index):
        return to_nm(self.settings["tracks"]["first_y"]) + index * self.track_pitch

    @property
    def track_count(self):
        return self.settings["tracks"]["count"]

    # DERIVED BANDS
    @property
    def strap_half(self):
        return self.rules.nm("li.1") // 2

    @property
    def n_bottom(self):
        # a drain strap keeps li.3 from the rail strap; li1 ends li.5 past its last licon
        return self.strap_half + self.rules.nm("li.3") + self.rules.nm("li.5") - self.rules.nm("licon.5c")

    @property
    def p_top(self):
        """The p band ends where an hvtp band that keeps half of hvtp.2 off the row border still encloses it by
        hvtp.3, so that cells with and without hvtp abut across the border."""
        return min(self.height - self.n_bottom, self.hvtp_top - self.rules.nm("hvtp.3"))

    @property
    def hvtp_top(self):
        """Top of the hvtp band: half of hvtp.2 under the row border, so that no two bands of neighbouring rows
        meet, whatever cells stand beside them."""
        return self.height - self.rules.nm("hvtp.2") // 2

    @property
    def n_top(self):
        return self.n_bottom + self.widest("n")

    @property
    def p_bottom(self):
        return self.p_top - self.widest("p")

    @property
    def licon(self):
        return self.rules.nm("licon.1")

    @property
    def gate_rows(self):
        """Centres of the two staggered rows of gate contacts: (near the n band, near the p band). A poly contact
        keeps licon.14 from any diffusion, and licon.9 from p diffusion, which its psdm must clear."""
        half = self.licon // 2
        p_reach = max(self.rules.nm("licon.14"), self.rules.nm("licon.9"))
        return self.n_top + self.rules.nm("licon.14") + half, self.p_bottom - p_reach - half

    @property
    def strap_clearance(self):
        """Least vertical gap between a gate landing or input pin and a strap on the next site boundary, which
        is diagonal to it."""
        across = min(self.site_width // 2, self.gate_to_outer_contact - self.gate_shift) - self.licon // 2 \
            - self.landing_half[0]
        space = self.rules.nm("li.3")
        return snap_up(math.ceil(math.sqrt(max(0, space * space - across * across))), self.grid)

    def pin_track(self, row):
        """The horizontal track that an input pin on gate row 0 or 1 is centred on."""
        centre = self.gate_rows[row]
        return min(range(self.track_count), key=lambda index: abs(self.track_y(index) - centre))

    @property
    def strap_limits(self):
        """(highest top of an n strap, lowest bottom of a p strap), clear of every gate landing and input pin."""
        low, high = self.gate_rows
        land = self.landing_half[1]
        pin_low, pin_high = (self.track_y(self.pin_track(row)) for row in (0, 1))
        bottom = min(low - land, pin_low - land)
        top = max(high + land, pin_high + land)
        return bottom - self.strap_clearance, top + self.strap_clearance

    @property
    def pad_half(self):
        """Half size of a gate contact's poly pad (x, y)."""
        return self.licon // 2 + self.rules.nm("licon.8"), self.licon // 2 + self.rules.nm("licon.8a")

    @property
    def landing_half(self):
        """Half size of a gate contact's li1 landing (x, y)."""
        return self.licon // 2, self.licon // 2 + self.rules.nm("li.5")

    @property
    def well_edge(self):
        """Bottom of the nwell and the border between nsdm and psdm."""
        low = self.n_top + self.rules.nm("difftap.9")
        high = self.p_bottom - self.rules.nm("difftap.8")
        return snap_down((low + high) // 2, self.grid)

    @property
    def implant_overhang(self):
        """Implants and nwell run past the top and bottom edges, so mirrored rows merge them."""
        return self.rules.nm("nsdm.2") // 2

    @property
    def npc_band(self):
        low, high = self.gate_rows
        margin = self.licon // 2 + self.rules.nm("licon.15")
        return low - margin, high + margin

    @property
    def gate_to_contact(self):
        """From a gate to the contact between it and its neighbour, at the site centre."""
        return self.site_width // 2

    @property
    def gate_to_outer_contact(self):
        """From a gate to the outermost contact of its diffusion, as close as licon.11a allows."""
        rules = self.rules
        return rules.nm("licon.1") // 2 + rules.nm("licon.11a") + rules.nm("poly.1a") // 2

    @property
    def contact_reach(self):
        """From a contact centre to the end of its diffusion."""
        return self.licon // 2 + self.rules.nm("licon.5a")

    @property
    def edge_to_gate(self):
        """Least distance from the cell side to a gate centre: half of difftap.3 to the diffusion end, then the
        outermost contact."""
        return self.rules.nm("difftap.3") // 2 + self.contact_reach + self.gate_to_outer_contact

    @property
    def gate_shift(self):
        """How far a gate moves off its site boundary, away from a cell side or a diffusion break."""
        return self.edge_to_gate - self.site_width

    @property
    def break_pitch(self):
        """Least distance between the gates on either side of a diffusion break."""
        return 2 * self.edge_to_gate

    def clears_break(self, distance):
        """Whether gates distance apart leave room for a diffusion break between them."""
        return distance >= self.break_pitch

    @property
    def break_columns(self):
        """Empty columns that a diffusion break costs, with both gates moved away from it."""
        return math.ceil((self.break_pitch - 2 * self.gate_shift) / self.site_width) - 1

    @property
    def contact_pitch(self):
        return self.rules.nm("licon.1") + self.rules.nm("licon.2")

    def contacts(self, bottom, width):
        """Centres of the licons stacked on a finger from bottom to bottom + width, kept where their li1 strap
        clears the gate landings."""
        enclosure, reach = self.rules.nm("licon.5c"), self.rules.nm("li.5")
        highest, lowest = self.strap_limits
        low, high = bottom + enclosure, bottom + width - enclosure
        if bottom < self.height // 2:
            high = min(high, highest - reach)
        else:
            low = max(low, lowest + reach)
        count = max(0, (high - low - self.licon) // self.contact_pitch + 1)
        span = self.licon + (count - 1) * self.contact_pitch
        start = snap_up(low + (high - low - span) // 2, self.grid) + self.licon // 2
        return [start + index * self.contact_pitch for index in range(count)]

    @property
    def tap_pitch(self):
        return self.rules.nm("op12.tap_pitch")

    def gate_x(self, position, shift=0):
        """Centre of the gate in a column: on a site boundary, moved by shift steps of gate_shift."""
        return (position + 1) * self.site_width + shift * self.gate_shift

    def width_of(self, columns):
        return (columns + 1) * self.site_width


@functools.cache
def load(path=TEMPLATE, rules_path=None):
    settings = yaml.safe_load(Path(path).read_text())
    return check(Template(settings, read_rules(rules_path) if rules_path else read_rules()))


class TemplateError(ValueError):
    pass


def check(template):
    """Refuse a template whose derived bands break a rule of the table."""
    rules, faults = template.rules, []
    low, high = template.gate_rows
    pad_x, pad_y = template.pad_half
    shift = template.gate_shift

    # two neighbouring gates moved towards each other, each pad widened by the move
    across, up = template.site_width - 2 * pad_x - 4 * shift, (high - pad_y) - (low + pad_y)
    if math.hypot(across, max(0, up)) < rules.nm("poly.2"):
        faults.append(f"gate pads of neighbouring columns {math.hypot(across, max(0, up)):.0f} nm apart, under poly.2")
    land_y = template.landing_half[1]
    if (high - land_y) - (low + land_y) < rules.nm("li.3"):
        faults.append(f"gate landings {(high - land_y) - (low + land_y)} nm apart, under li.3")
    if template.site_width - 2 * pad_x < rules.nm("poly.2") and template.gate_rows[0] == template.gate_rows[1]:
        faults.append("neighbouring gate pads in one row break poly.2")
    if template.n_top + rules.nm("difftap.9") > template.p_bottom - rules.nm("difftap.8"):
        faults.append("no room for the nwell edge between the diffusion bands")
    if template.site_width - 3 * shift - pad_x - rules.nm("poly.1a") // 2 < rules.nm("poly.2"):
        faults.append("a widened gate pad comes under poly.2 of the neighbouring gate")
    if not 0 <= shift <= template.site_width // 2 - template.gate_to_outer_contact:
        faults.append(f"a gate moved {shift} nm off its site boundary comes under licon.11a of a contact at the site "
                      "centre")
    if template.n_bottom - template.strap_half < rules.nm("li.3"):
        faults.append("drain straps come within li.3 of the rail strap")
    if min(template.p_bottom - template.well_edge, template.hvtp_top - template.p_top) < rules.nm("hvtp.3"):
        faults.append("the hvtp band encloses the p gates by less than hvtp.3")
    if template.hvtp_top - template.well_edge < rules.nm("hvtp.1"):
        faults.append("the hvtp band is narrower than hvtp.1")
    if 2 * (template.height - template.hvtp_top) < rules.nm("hvtp.2"):
        faults.append("hvtp bands of neighbouring rows come under hvtp.2 of each other")
    npc_low, npc_high = template.npc_band
    if npc_high - npc_low < rules.nm("npc.1"):
        faults.append("npc band under npc.1")
    if faults:
        raise TemplateError("; ".join(faults))
    return template
