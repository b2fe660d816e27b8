* tt vdd=1.1
.option seed=1 method=gear reltol=1e-4 rshunt=1e14 gmin=1e-13
.temp 27
.param vdd=1.1
.param vref=0.8
.param rref=100000.0
.param cout=1e-06
.param esr=0.01
