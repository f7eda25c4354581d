# Magic: GDS to .mag and LEF
# Reads the environment: GDS, CELL, MAG_DIR, LEF_DIR, SITE, LEF_CLASS, PORTS (NAME:direction:use ...)

gds readonly false
gds read $::env(GDS)
load $::env(CELL)
select top cell

# port directions and uses for the LEF
foreach item $::env(PORTS) {
    lassign [split $item :] name direction use
    port $name class $direction
    port $name use $use
}

property LEFclass $::env(LEF_CLASS)
property LEFsite $::env(SITE)
property LEFsymmetry "X Y"

cd $::env(MAG_DIR)
save $::env(CELL).mag
lef write $::env(LEF_DIR)/$::env(CELL).lef
quit -noprompt
