# the macro's LEF, written by Magic from its GDS (make layout)
gds read build/layout/ldo.gds
load ldo
select top cell
port makeall

# pin use and direction
port VIN use power
port VIN class inout
port VOUT use power
port VOUT class output
port VSS use ground
port VSS class inout
port VREF use analog
port VREF class input

# Every metal up to TopMetal2 is obstructed over the whole macro, pins aside,
# because -hide alone leaves open what no shape of that layer covers, such as
# TopMetal1 over the channel and all of TopMetal2.
foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
    tech unlock $layer
    paint $layer
}

# Each pin is cleared of its own layer's obstruction by that layer's spacing,
# since -hide does not cut pins out of painted obstructions.
foreach {name layer spacing} {VIN obsm6 1.64um VOUT obsm6 1.64um VSS obsm6 1.64um VREF obsm4 0.21um} {
    goto $name
    box grow c $spacing
    erase $layer
}

# pins only on their pin shapes, everything else obstruction
lef write build/layout/ldo.lef -hide
quit -noprompt
