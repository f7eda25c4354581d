# Tap and fill cells

from . import rules as R
from .gdsgen import CellLayout, draw_frame, draw_implants, snap


def fill(template, name, sites):
    cell = CellLayout(name, snap(sites * template.site_width), template.height)
    draw_frame(cell, template)
    draw_implants(cell, template)
    return cell


def tap(template, name):
    taps = template["taps"]
    cell = CellLayout(name, template.site_width, template.height)
    draw_frame(cell, template)
    draw_implants(cell, template, [("psdm", *taps["ptap_psdm_y"]), ("nsdm", *taps["ntap_nsdm_y"])])
    xc = cell.width / 2

    # p+ tap to VGND, n+ tap to VPWR
    for net, (lo, hi) in (("VGND", taps["ptap_y"]), ("VPWR", taps["ntap_y"])):
        cell.rect("tap", xc - R.LICON / 2, lo, xc + R.LICON / 2, hi, net)
        count = int((hi - lo - 2 * R.TAP_LICON_END + R.LICON_SPACE + 1e-6) // (R.LICON + R.LICON_SPACE))
        span = count * (R.LICON + R.LICON_SPACE) - R.LICON_SPACE
        y = (lo + hi) / 2 - span / 2
        for _ in range(count):
            cell.rect("licon", xc - R.LICON / 2, y, xc + R.LICON / 2, y + R.LICON, net)
            y += R.LICON + R.LICON_SPACE
        if net == "VGND":
            cell.rect("li1", xc - R.LI_WIDTH / 2, 0, xc + R.LI_WIDTH / 2, hi - R.TAP_LICON_END + R.LI_LICON_END, net)
        else:
            cell.rect("li1", xc - R.LI_WIDTH / 2, lo + R.TAP_LICON_END - R.LI_LICON_END, xc + R.LI_WIDTH / 2, cell.height, net)
    return cell
