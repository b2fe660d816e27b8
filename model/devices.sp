* nostrum-rail model blocks: minimum-load generator and pass device
.include cells/ldo.spice

* pass device with each terminal on its own source
VPS ps 0 dc 1.1 ac 0
VPG pg 0 dc 0.6 ac 0
VPW pw 0 dc 1.0 ac 0
VPD pd 0 dc 0.8 ac 0
XPASS ps 0 pg pw pd ldo_pass

* the bias on its own, started by a 10 us ramp
VBR vbr 0 dc 0 pwl(0 0 10u 1.1)
XBIASR vbr 0 rea rbuf rmlg ldo_bias
VEAR rea lea 0
XLEA lea lea 0 0 sg13_lv_nmos w=20u l=2u ng=2
XLBUF rbuf rbuf 0 0 sg13_lv_nmos w=20u l=2u ng=2
XLMLG rmlg rmlg 0 0 sg13_lv_nmos w=5u l=2u ng=5

* generator with its bias, output held
VMI mi 0 dc 1.1 ac 0
VMO mo 0 dc 0.8 ac 0
XBIAS mi 0 ib_ea ib_buf ib_mlg ldo_bias
XMLG mi 0 mo ib_mlg ldo_mlg
XDEA ib_ea ib_ea 0 0 sg13_lv_nmos w=20u l=2u ng=2
XDBUF ib_buf ib_buf 0 0 sg13_lv_nmos w=20u l=2u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option keepopinfo
* points
.endc
.end
