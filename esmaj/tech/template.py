"""Cell template measured from the kit's cells"""

import re
from dataclasses import dataclass, asdict

import klayout.db as db

from esmaj import kit
from esmaj.tech.rules import LayerTable

REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")


class TemplateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Template:
    """Template values in nm; y is from the cell's bottom edge, overhangs are beyond its sides"""

    site_name: str
    site_width: int
    height: int
    rail_width: int
    vss_rail: tuple
    vdd_rail: tuple
    nwell: tuple
    nwell_overhang: int
    psd_tie: tuple
    psd_body: tuple
    psd_overhang: int
    vss_tie: tuple
    vdd_tie: tuple

    def as_dict(self):
        return asdict(self)


def row_limits(rules, template):
    """Highest nmos diffusion edge and lowest pmos diffusion edge that the template allows

    The nmos diffusion keeps pSD.j from the pmos row's pSD and NW.d from its NWell.
    """
    nmos_top = min(template.psd_body[0] - rules.nm("pSD_j"), template.nwell[0] - rules.nm("NW_d"))
    return nmos_top, template.nwell[0] + rules.nm("NW_c")


def read_site(lef_path, site="CoreSite"):
    # Read the site size from the kit's cell LEF
    text = open(lef_path).read()
    match = re.search(r"\bSITE\s+%s\b(.*?)\bEND\s+%s\b" % (site, site), text, re.S)
    if not match:
        raise TemplateError("site %s is not defined in %s" % (site, lef_path))
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1))
    if not size:
        raise TemplateError("site %s in %s has no SIZE" % (site, lef_path))
    return int(round(float(size.group(1)) * 1000)), int(round(float(size.group(2)) * 1000))


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _edge_spans(region, x0, x1):
    # Y spans of a layer where it crosses a narrow window at one side of the cell
    window = region & db.Region(db.Box(x0, -10**6, x1, 10**6))
    spans = []
    for polygon in window.each():
        box = polygon.bbox()
        spans.append((box.bottom, box.top))
    return sorted(spans)


def _side_spans(region, width, name):
    # Insist that both sides of the cell show the same spans
    left = _edge_spans(region, -1, 1)
    right = _edge_spans(region, width - 1, width + 1)
    if left != right:
        raise TemplateError("%s differs between the left (%s) and right (%s) sides" % (name, left, right))
    return left


def _overhang(region, width, span):
    # Least distance a layer reaches beyond the cell's sides within one span
    low, high = span
    middle = (low + high) // 2
    line = region & db.Region(db.Box(-10**6, middle - 1, 10**6, middle + 1))
    if line.is_empty():
        raise TemplateError("no shape crosses y = %d" % middle)
    box = line.bbox()
    return min(-box.left, box.right - width)


def _rail(region, width, edge):
    # Largest full-width Metal1 band that contains the edge line
    band = region & db.Region(db.Box(0, edge - 2000, width, edge + 2000))
    for polygon in band.each():
        box = polygon.bbox()
        if box.left <= 0 and box.right >= width and box.bottom < edge < box.top:
            full = db.Region(db.Box(0, box.bottom, width, box.top))
            low, high = box.bottom, box.top
            while not (full - region).is_empty():
                # Shrink towards the edge until the band is wholly covered
                missing = (full - region).bbox()
                if missing.top <= edge:
                    low = missing.top
                elif missing.bottom >= edge:
                    high = missing.bottom
                else:
                    raise TemplateError("rail at y = %d is not continuous" % edge)
                full = db.Region(db.Box(0, low, width, high))
            return low, high
    raise TemplateError("no full-width Metal1 rail at y = %d" % edge)


def measure_cell(gds_path, cell_name, lef_path=None, layers=None):
    """Measure the template from one kit cell"""
    layers = layers if layers is not None else LayerTable()
    lef_path = lef_path if lef_path is not None else kit.kit_file(kit.STDCELL_LEF)
    site_width, site_height = read_site(lef_path)

    # Read the cell
    layout = db.Layout()
    layout.read(str(gds_path))
    if layout.dbu != 0.001:
        raise TemplateError("%s uses a database unit of %g um, not 0.001" % (gds_path, layout.dbu))
    if not layout.has_cell(cell_name):
        raise TemplateError("cell %s is not in %s" % (cell_name, gds_path))
    cell = layout.cell(cell_name)

    # Measure the boundary
    boundary = _region(layout, cell, layers("prBoundary", "boundary"))
    if boundary.count() != 1 or not boundary.is_box():
        raise TemplateError("%s has no single rectangular boundary" % cell_name)
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise TemplateError("%s boundary does not start at the origin" % cell_name)
    width, height = box.width(), box.height()
    if height != site_height:
        raise TemplateError("%s is %d nm high, the site is %d nm" % (cell_name, height, site_height))
    if width % site_width:
        raise TemplateError("%s is %d nm wide, not a whole number of sites" % (cell_name, width))

    # Measure the rails
    metal1 = _region(layout, cell, layers("Metal1")) + _region(layout, cell, layers("Metal1", "pin"))
    metal1.merge()
    vss_rail = _rail(metal1, width, 0)
    vdd_rail = _rail(metal1, width, height)
    rail_width = vss_rail[1] - vss_rail[0]
    if vdd_rail[1] - vdd_rail[0] != rail_width:
        raise TemplateError("%s rails differ in width: VSS %d nm, VDD %d nm"
                            % (cell_name, rail_width, vdd_rail[1] - vdd_rail[0]))

    # Measure the wells, implant and ties at the sides
    nwell_region = _region(layout, cell, layers("NWell"))
    nwell = _side_spans(nwell_region, width, "NWell")
    psd_region = _region(layout, cell, layers("pSD"))
    psd = _side_spans(psd_region, width, "pSD")
    activ = _side_spans(_region(layout, cell, layers("Activ")), width, "Activ")
    if len(nwell) != 1 or len(psd) != 2 or len(activ) != 2:
        raise TemplateError("%s sides show %d NWell, %d pSD and %d Activ spans, expected 1, 2 and 2"
                            % (cell_name, len(nwell), len(psd), len(activ)))

    template = Template(
        site_name="CoreSite",
        site_width=site_width,
        height=height,
        rail_width=rail_width,
        vss_rail=vss_rail,
        vdd_rail=vdd_rail,
        nwell=nwell[0],
        nwell_overhang=_overhang(nwell_region, width, nwell[0]),
        psd_tie=psd[0],
        psd_body=psd[1],
        psd_overhang=_overhang(psd_region, width, psd[0]),
        vss_tie=activ[0],
        vdd_tie=activ[1],
    )

    # Check the ties against the rails
    if not (template.vss_tie[0] < 0 < template.vss_tie[1]):
        raise TemplateError("%s has no substrate tie under VSS" % cell_name)
    if not (template.vdd_tie[0] < height < template.vdd_tie[1]):
        raise TemplateError("%s has no well tie under VDD" % cell_name)
    return template


def measure(gds_path=None, cells=REFERENCE_CELLS):
    """Measure the template from the kit's cells, which must all agree"""
    gds_path = gds_path if gds_path is not None else kit.kit_file(kit.STDCELL_GDS)
    layers = LayerTable()
    templates = {name: measure_cell(gds_path, name, layers=layers) for name in cells}
    first = templates[cells[0]]
    for name, template in templates.items():
        if template != first:
            raise TemplateError("template of %s differs from %s: %s against %s"
                                % (name, cells[0], template, first))
    return first


if __name__ == "__main__":
    for key, value in measure().as_dict().items():
        print("%-16s %s" % (key, value))
