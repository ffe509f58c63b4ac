# ==============================================================================
# spacing.py : wide-metal space rules M1.e to Mn.f
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from kemlay import tech

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# The kit's deck checks each of these rules as a separation from the metal's
# own wide part, which KLayout shields by the wide line's own edge, so that a
# space between two wide lines is not reported. The same separation with
# shielding off stands in here, with the deck's own values.

UPPER = ("Metal2", "Metal3", "Metal4", "Metal5")
RULES = (("M1.e", ("Metal1",)),
         ("M1.f", ("Metal1",)),
         ("Mn.e", UPPER),
         ("Mn.f", UPPER))


class SpacingError(ValueError):
    pass


@dataclass
class Rule:
    name:   str       # the kit's, such as M1.e
    metal:  str
    space:  float     # um, least space
    width:  float     # um, a line wider than this is wide
    run:    float     # um, parallel run past which the rule holds


def rules():
    """Every rule on every metal, with the values of the kit's deck."""
    table = []
    for name, metals in RULES:
        key = name.replace(".", "_")
        values = [tech.deck_rule(f"{key}{end}") for end in ("", "_w", "_cr")]
        table += [Rule(name, metal, *values) for metal in metals]
    return table


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class Breach:
    rule:    Rule
    places:  list     # centre of each pair, um
    least:   float    # um

    def text(self):
        rule = self.rule
        count = len(self.places)
        first = ", ".join(f"({p.x:.3f}, {p.y:.3f})" for p in self.places[:3])
        more = count - 3
        return (f"{rule.name} on {rule.metal}: {count} "
                f"{'space' if count == 1 else 'spaces'} under "
                f"{rule.space:g} um beside a line wider than {rule.width:g} um "
                f"over a run of more than {rule.run:g} um, least {self.least:.3f} "
                f"um, at {first}" + (f" and {more} more" if more > 0 else ""))


def breach(region, rule, dbu):
    """The rule's breaches in one merged metal region, or None."""
    half = round(rule.width / 2 / dbu)
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = region.separation_check(wide, round(rule.space / dbu), False,
                                    db.Metrics.Projection, None,
                                    round(rule.run / dbu) + 1, None, False)
    # A space between two wide lines comes once from each side
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        found[(box.left, box.bottom, box.right, box.top)] = pair.distance()
    if not found:
        return None
    keys = sorted(found, key=lambda k: (k[0] + k[2], k[1] + k[3]))
    places = [db.DPoint((k[0] + k[2]) / 2 * dbu, (k[1] + k[3]) / 2 * dbu) for k in keys]
    return Breach(rule, places, round(min(found.values()) * dbu, 6))


def check(layout, top):
    """Every breach of the rules in a cell and everything under it."""
    if top is None:
        raise SpacingError("no cell to check")
    found = []
    for rule in rules():
        index = layout.find_layer(*tech.layer(rule.metal))
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        result = breach(region, rule, layout.dbu)
        if result is not None:
            found.append(result)
    return found


def require(layout, top, name):
    """Refuse a cell with any breach, every one listed."""
    found = check(layout, top)
    if found:
        text = "\n  ".join(b.text() for b in found)
        raise SpacingError(f"{name}: wide-metal space rules broken:\n  {text}")
