* nostrum-rail behavioural model: a load step from 100 uA to 5 mA at 27 C
.include ldo_tt.mod
.temp 27

VIN vin 0 1.1
VREF vref_src 0 0.8
RREF vref_src vref 100k
NLDO vin 0 vout vref ldo_tt
RESR vout cout_top 10m
CL cout_top 0 1u
IL vout 0 dc 100u pwl(0 100u 20u 100u 20.1u 5m)

.control
pre_osdi ldo.osdi
tran 10n 60u 0 20n
meas tran vout_before find v(vout) at=19u
meas tran vout_least min v(vout) from=20u to=60u
meas tran vout_after find v(vout) at=60u
let undershoot_mv = (vout_before - vout_least) * 1e3
print undershoot_mv
.endc
.end
