# lclayout technology for the obk_tall row
#
# lclayout loads this file as a module. Every row number comes from the row
# template (OBKEEP_TEMPLATE, or the project's tech/row_template.toml) and every
# rule from obkeep.layout.rules, so nothing here repeats a value.
#
# lclayout's layers map onto SKY130 one level down: its metal1 is li1, its
# via1 is mcon and its metal2 is met1. Wells and implants are not written,
# because obkeep redraws them from the template.

import os

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from obkeep import kit
from obkeep import template as row_template
from obkeep.layout import rules as R

ROW = row_template.load(os.environ.get("OBKEEP_TEMPLATE"))

db_unit = 1e-9


def nm(um):
    return int(round(um * 1e-6 / db_unit))


# output layers
output_map = {
    l_ndiffusion: kit.LAYERS["diff"],
    l_pdiffusion: kit.LAYERS["diff"],
    l_poly: kit.LAYERS["poly"],
    l_ndiff_contact: kit.LAYERS["licon"],
    l_pdiff_contact: kit.LAYERS["licon"],
    l_poly_contact: kit.LAYERS["licon"],
    l_metal1: kit.LAYERS["li1"],
    l_metal1_label: kit.LABEL["li1"],
    l_metal1_pin: kit.PIN["li1"],
    l_via1: kit.LAYERS["mcon"],
    l_metal2: kit.LAYERS["met1"],
    l_metal2_label: kit.LABEL["met1"],
    l_metal2_pin: kit.PIN["met1"],
    l_abutment_box: kit.LAYERS["boundary"],
}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# row and gate pitch
transistor_channel_width_sizing = 1
unit_cell_width = nm(ROW.site_width)
unit_cell_height = nm(ROW.height)
gate_length = nm(R.POLY_WIDTH)
gate_extension = nm(R.POLY_ENDCAP)
minimum_gate_width_nfet = nm(R.FET_MIN_WIDTH)
minimum_gate_width_pfet = nm(R.FET_MIN_WIDTH)

# diffusion sits as close to the rails as the flipped row allows
transistor_offset_y = max((nm(R.DIFF_SPACE) + 1) // 2, gate_extension + (nm(R.POLY_SPACE) + 1) // 2)

# routing grid: contact and gate columns, and the row's horizontal tracks
routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = nm(ROW["tracks"]["pitch"])
grid_offset_x = routing_grid_pitch_x
grid_offset_y = nm(ROW["tracks"]["first_y"])
grid_ys = [nm(ROW.track_y(index)) for index in range(ROW["tracks"]["count"])]

# poly runs only along the gate columns, so a route can never cross or skirt
# a diffusion and change a gate; no poly to diffusion spacing is then needed,
# which lclayout would otherwise hold against contacts beside each gate end
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "v",
    l_metal1: "hv",
    l_metal2: "hv",
}

# rails and pins: obkeep adds the met1 rails and their mcon rows afterwards
power_layer = [l_metal1]
power_rail_width = nm(ROW["rails"]["li1_width"])
pin_layer = l_metal1
minimum_pin_width = nm(ROW["pins"]["landing"])

connectable_layers = {l_nwell, l_pwell}

wire_width = {
    l_poly: gate_length,
    l_metal1: nm(R.LI_WIDTH),
    l_metal2: nm(R.M1_WIDTH),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: nm(R.LICON),
    l_pdiff_contact: nm(R.LICON),
    l_poly_contact: nm(R.LICON),
    l_via1: nm(R.MCON),
}

minimum_width = {
    l_ndiffusion: nm(R.FET_MIN_WIDTH),
    l_pdiffusion: nm(R.FET_MIN_WIDTH),
    l_poly: gate_length,
    l_metal1: nm(R.LI_WIDTH),
    l_metal2: nm(R.M1_WIDTH),
}

# lclayout encloses a cut equally on all sides. The side rules are given here,
# and obkeep's post-processing lengthens li1, poly and met1 over each cut to the
# end rules afterwards. The tap enclosures are larger than the cell: the row
# has its own tap cells, and this leaves lclayout no place for a tap.
no_tap = 2 * unit_cell_height
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): nm(R.DIFF_LICON_END),
    (l_pdiffusion, l_pdiff_contact): nm(R.DIFF_LICON_END),
    (l_poly, l_poly_contact): nm(R.POLY_LICON),
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,
    (l_metal2, l_via1): nm(R.M1_MCON),
    (l_nwell, l_pdiffusion): nm(R.NWELL_PDIFF),
    (l_nplus, l_ndiff_contact): nm(R.IMPLANT_DIFF),
    (l_pplus, l_pdiff_contact): nm(R.IMPLANT_DIFF),
    (l_nwell, l_nplus): no_tap,
    (l_pwell, l_pplus): no_tap,
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): nm(R.DIFF_SPACE),
    (l_pdiffusion, l_pdiffusion): nm(R.DIFF_SPACE),
    (l_ndiffusion, l_pdiffusion): nm(R.DIFF_SPACE),
    (l_ndiffusion, l_nwell): nm(R.NWELL_NDIFF),
    (l_nwell, l_nwell): nm(R.NWELL_SPACE),
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): nm(R.POLY_SPACE),
    (l_poly, l_ndiff_contact): nm(R.LICON_GATE),
    (l_poly, l_pdiff_contact): nm(R.LICON_GATE),
    (l_poly_contact, l_ndiffusion): nm(R.POLY_LICON_DIFF),
    (l_poly_contact, l_pdiffusion): nm(R.POLY_LICON_PDIFF),
    (l_ndiff_contact, l_ndiff_contact): nm(R.LICON_SPACE),
    (l_pdiff_contact, l_pdiff_contact): nm(R.LICON_SPACE),
    (l_ndiff_contact, l_pdiff_contact): nm(R.LICON_SPACE),
    (l_poly_contact, l_poly_contact): nm(R.LICON_SPACE),
    (l_poly_contact, l_ndiff_contact): nm(R.LICON_SPACE),
    (l_poly_contact, l_pdiff_contact): nm(R.LICON_SPACE),
    (l_metal1, l_metal1): nm(R.LI_SPACE),
    (l_via1, l_via1): nm(R.MCON_SPACE),
    (l_metal2, l_metal2): nm(R.M1_SPACE),
    (l_nplus, l_pplus): 0,
}

# lclayout's notch filling of single polygons fails on KLayout 0.30, whose
# regions hold PolygonWithProperties, so no notch rule is given to it
minimum_notch = {}

# lclayout's SMT clean-up of small shapes can find no solution and then leave
# a cell that fails its own LVS, so obkeep grows small li1 and met1 shapes
# to the kit's least area after routing instead
min_area = {}

# routing costs, in lclayout's own units per data base unit
orientation_change_penalty = 100
weights_horizontal = {l_poly: 4, l_metal1: 1, l_metal2: 2}
weights_vertical = {l_poly: 4, l_metal1: 1, l_metal2: 2}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 800,
}

# doubled cuts wherever lclayout's router can place them
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 2,
}
