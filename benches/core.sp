* core: amplifier DC gain with its real loads
.include cells/ldo_core.spice
.include cells/ldo_bias.spice

VIN vin 0 {vdd}
VREF vref 0 {vref}
XBIAS vin 0 ib_ea ib_buf ib_mlg ldo_bias
XCORE vin 0 vout vref ib_ea ib_buf vgate vwell ldo_core
RMLG ib_mlg vin 1g
VOUT vout 0 {vref}

.control
op
print v(xcore.vea)
.endc
.end
