# Datasheet cases

`obk_dor4_4.lib` is the committed `lib/tt/obk_dor4_4.lib` with input rules added, as its header states. Its constraint numbers are test inputs.

`values.csv` is a spec values file in signoff's columns. The rows obk_dor4_4_hold, obk_dor4_4_glitch and obk_dor4_4_evaluate hold the figures that `doc/cells.rst` gives for the signoff run on commit 94d1630. The kit rows (`kit_obk_dor4_4_*`) stand in for rows that signoff does not write yet. Their numbers are test inputs of a plausible size and were not measured.
