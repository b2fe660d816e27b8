* ldo_mlg
.subckt ldo_mlg vin vss vout ib

* floor of the input branch
XM18 ib ib vss vss sg13_lv_nmos w=5u l=2u ng=5
* diode for ib_mlg
XM19 na ib vss vss sg13_lv_nmos w=2u l=2u ng=2
* 20 nA, as the main buffer

* follower replica, input at VIN
XM21 na vin nx nx sg13_lv_pmos w=4u l=0.13u ng=4
* copy of M15
XM23 nx na vin vin sg13_lv_pmos w=1u l=0.5u ng=1
* copy of M17
XM22 ng ng nx nx sg13_lv_pmos w=4u l=0.13u ng=4
* copy of M16
XM24 ng vss vss vss sg13_lv_nmos w=1u l=1u ng=1
* copy of M14 at zero load; its leakage sets ng

* scaled pass replica
XM20 nm ng vin nx sg13_lv_pmos w=30u l=0.13u ng=30
* 1/10 of MP at the gate ceiling

* output mirror, 1.5 x 10
XM25 nm nm vss vss sg13_lv_nmos w=2u l=4u ng=2
* diode, long L against DIBL at sub-nA; two fingers, which share nm, so that
* no dummy of the drawn row sits on the replica's drain
XM26 vout nm vss vss sg13_lv_nmos w=30u l=4u ng=30
* I_LOW 146 nA at tt, 4.4x MP at its ceiling with this V_SD
.ends ldo_mlg
