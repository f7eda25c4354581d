# obk_inv_lc, drawn by lclayout only
# lclayout_placement.json beside this file was written by lclayout, with
# PYTHONHASHSEED=0, on the first obkeep build of the cell.

name = "obk_inv_lc"
kind = "static"
function = "!A"
pins = ["A", "Z"]
