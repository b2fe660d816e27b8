# the macro's LEF, written by Magic from its GDS (make layout)
gds read build/layout/ldo.gds
load ldo
select top cell
port makeall
lef write build/layout/ldo.lef
quit -noprompt
