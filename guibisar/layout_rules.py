"""Latch-up and wide-metal spacing rules."""

import math
import os
from dataclasses import dataclass, field

import klayout.db as db

# GDS layer and datatype, from the SG13G2 layer table of the PDK's KLayout technology
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


# wide-line spacing, SG13G2 layout rules 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
WIDE_RULES = [WideRule("metal1_wide_space", "Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [WideRule(f"metal{n}_wide_space", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [WideRule(f"metal{n}_10um_space", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(1, 6)]
WIDE_RULES += [WideRule("topmetal2_wide_space", "TopMetal2", 5.0, 50.0, 5.0)]


class LayoutRuleError(ValueError):
    """Raised when a layout cannot be read or a rule cannot be measured."""


@dataclass
class RuleResult:
    """Outcome of one rule; worst_um is None when there was nothing to measure."""

    name: str
    quantity: str
    violations: int = 0
    worst_um: float | None = None
    note: str = ""
    error: str = ""
    markers: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.error) or self.violations > 0

    def line(self):
        if self.error:
            return f"{self.name}: cannot run, {self.error}"
        if self.worst_um is None:
            return f"{self.name}: {self.note}"
        return (f"{self.name}: violations = {self.violations}, "
                f"{self.quantity} = {self.worst_um:.3f} um")


def load(path, top_name=None):
    """Layout and top cell of a GDS file; the top must be named if there are several."""
    if not os.path.isfile(path):
        raise LayoutRuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"cannot read {path}: {error}") from error

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutRuleError(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutRuleError(f"{path} needs exactly one top cell or a named one (tops: {names})")
    return layout, tops[0]


def shapes(layout, top, name):
    """Merged, flattened shapes of one layer below top (empty if the layer is absent)."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def layer_text(name):
    return "{} ({}/{})".format(name, *LAYERS[name])


def _centres(region, dbu):
    return [(box.center().x * dbu, box.center().y * dbu)
            for box in (polygon.bbox() for polygon in region.each())]


# Latch-up, SG13G2 layout rules 7.2 (LU.b)

def nplus_and_ties(layout, top):
    """N+ Activ outside a well, and substrate ties, as the PDK's DRC deck defines them.

    N+ is Activ outside pSD and nSD.block, with no nSD drawn, and a tie is
    Activ inside pSD whether or not it has a contact. Both count only outside
    NWell and PWell.block.
    """
    activ = shapes(layout, top, "Activ")
    if activ.is_empty():
        raise LayoutRuleError(f"no {layer_text('Activ')} shapes")
    psd = shapes(layout, top, "pSD")
    outside = activ - shapes(layout, top, "NWell") - shapes(layout, top, "PWell.block")
    nplus = outside - psd - shapes(layout, top, "nSD.block")
    ties = outside & psd
    return nplus, ties


def tie_reach(ties, radius, window=None):
    """Everything within radius (database units) of ties, or of those edges that reach window.

    The disk is an inscribed polygon with at most 1 unit of sag, so a point it
    covers lies truly within radius of a tie. It is swept along the tie edges
    because a Minkowski sum with a holed tie (a guard ring) is far slower.
    """
    sides = max(16, math.ceil(math.pi / math.acos(1.0 - 1.0 / max(radius, 2))))
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])
    reach = ties.dup()
    for edge in ties.edges().each():
        if window is None or edge.bbox().enlarged(radius, radius).touches(window):
            reach.insert(disk.minkowski_sum(edge, False))
    return reach


def far_parts(areas, ties, radius):
    """Parts of areas farther than radius from every tie."""
    return (areas - tie_reach(ties, radius, areas.bbox())).merged()


def nearby_ties(area, ties, guess):
    """Ties that can be nearest to a point of area, and a distance no point of area exceeds."""
    box = area.bbox()

    # find some ties, then bound the distance from the area's corners to one tie vertex
    step = guess
    found = ties.interacting(db.Region(box.enlarged(step, step)))
    while found.is_empty():
        step *= 2
        found = ties.interacting(db.Region(box.enlarged(step, step)))
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    bound = min(max(corner.distance(vertex) for corner in corners)
                for polygon in found.each() for vertex in polygon.each_point_hull())
    bound = math.ceil(bound) + 2
    return ties.interacting(db.Region(box.enlarged(bound, bound))), bound


def farthest_distance(area, ties, low, high):
    """Largest distance from any point of area to its nearest tie, bisected to 1 unit.

    The farthest point can lie inside an edge or inside the area (between two
    ties), so the area is covered by grown ties rather than measured from its
    vertices. The answer must lie between low and high.
    """
    while high - low > 1:
        middle = (low + high) // 2
        if far_parts(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top, reach_um=TIE_REACH_UM):
    """LU.b: every part of N+ Activ outside a well lies within reach_um of a substrate tie."""
    result = RuleResult("lu_b", "worst distance")
    nplus, ties = nplus_and_ties(layout, top)
    if nplus.is_empty():
        result.note = "no N+ area outside a well"
        return result
    if ties.is_empty():
        raise LayoutRuleError(
            f"N+ Activ but no substrate tie ({layer_text('Activ')} inside "
            f"{layer_text('pSD')} outside {layer_text('NWell')})")
    dbu = layout.dbu
    reach = round(reach_um / dbu)

    # take each area with the ties near it, loosest bound first
    areas = []
    for polygon in nplus.each():
        area = db.Region(polygon)
        areas.append((area, *nearby_ties(area, ties, reach)))
    areas.sort(key=lambda entry: -entry[2])

    # bisect only the areas that reach beyond the worst so far
    far = db.Region()
    worst = 0
    for area, local, bound in areas:
        if bound > reach:
            far += far_parts(area, local, reach)
        if worst == 0 or bound > worst and not far_parts(area, local, worst).is_empty():
            worst = max(worst, farthest_distance(area, local, worst, bound))
    result.violations = far.merged().count()
    result.markers = _centres(far.merged(), dbu)
    result.worst_um = worst * dbu
    return result


# Wide-line spacing

def wide_lines(metal, width):
    """Parts of metal wider than width (database units)."""
    half = width // 2
    return metal.sized(-half).sized(half)


def wide_spaces(metal, width, run, search):
    """Gaps narrower than search beside a line wider than width over a run above run.

    Every gap on the layer is found first, so a shape between two others
    shields them. Each gap then counts only over the length of its edges that
    lies on a wide line.
    """
    wide = wide_lines(metal, width)
    gaps = []
    for pair in metal.space_check(search, False, db.Metrics.Projection).each():
        beside = max(max((piece.length() for piece in (db.Edges(edge) & wide).each()), default=0)
                     for edge in (pair.first, pair.second))
        if beside > run:
            gaps.append(pair)
    return wide, gaps


def check_wide_space(layout, top, rule):
    """Smallest space beside a wide line over a qualifying run, and the gaps below the rule."""
    result = RuleResult(rule.name, "smallest space")
    metal = shapes(layout, top, rule.layer)
    if metal.is_empty():
        result.note = f"no {layer_text(rule.layer)} shapes"
        return result

    # search twice the rule, so a passing layout still reports its margin
    dbu = layout.dbu
    limit = round(rule.space_um / dbu)
    search = 2 * limit
    wide, gaps = wide_spaces(metal, round(rule.width_um / dbu), round(rule.run_um / dbu), search)
    if wide.is_empty():
        result.note = f"no {rule.layer} line wider than {rule.width_um:g} um"
        return result
    if not gaps:
        result.note = (f"violations = 0, no space below {search * dbu:.3f} um beside a {rule.layer} "
                       f"line wider than {rule.width_um:g} um over a run above {rule.run_um:g} um")
        return result

    # count touching markers as one violation
    markers = db.Region([pair.polygon(0) for pair in gaps if pair.distance() < limit]).merged()
    result.violations = markers.count()
    result.markers = _centres(markers, dbu)
    result.worst_um = min(pair.distance() for pair in gaps) * dbu
    return result


def check_all(layout, top, progress=print):
    """Result of every rule in turn; a rule that cannot run carries its error."""
    checks = [("lu_b", "worst distance", lambda: check_latchup(layout, top))]
    checks += [(rule.name, "smallest space", lambda rule=rule: check_wide_space(layout, top, rule))
               for rule in WIDE_RULES]
    for name, quantity, check in checks:
        progress(f"checking {name}")
        try:
            yield check()
        except LayoutRuleError as error:
            yield RuleResult(name, quantity, error=str(error))
