* ldo_buffer
.subckt ldo_buffer vin vss vea vgate vwell ib
XOPEN vin vss vea vgate vwell ib na na ldo_buffer_open
.ends ldo_buffer

* the same with the feedback device's gate (fb) apart from node A (na), so that
* a bench can open the inner loop there
.subckt ldo_buffer_open vin vss vea vgate vwell ib na fb

* replica of MP, 1:300
XM11 nrep vea vin vwell sg13_lv_pmos w=1u l=0.13u ng=1
* 1/300 of MP, gated by vea
XMD11 nrep vin nrep vwell sg13_lv_pmos w=1u l=0.13u ng=1
* end dummy beside XM11, so the replica is an inner finger

* replica sink mirror
XM12 nrep nrep vss vss sg13_lv_nmos w=3u l=1u ng=3
* diode, 17 uA at 5 mA
XM13 na nrep vss vss sg13_lv_nmos w=1u l=1u ng=1
* input branch, I_load/900
XM14 vgate nrep vss vss sg13_lv_nmos w=1u l=1u ng=1
* output branch, I_load/900, no floor; its leakage sets the gate ceiling
XMD13 na vss na vss sg13_lv_nmos w=1u l=1u ng=1
XMD14 vgate vss vgate vss sg13_lv_nmos w=1u l=1u ng=1
* end dummies of the XM13:XM14 island

* input branch floor
XM18 ib ib vss vss sg13_lv_nmos w=5u l=2u ng=5
* diode for ib_buf
XM19 na ib vss vss sg13_lv_nmos w=2u l=2u ng=2
* 20 nA floor

* follower pair on X
XM15 na vea vwell vwell sg13_lv_pmos w=4u l=0.13u ng=4
* input, matched to M16
XM16 vgate vgate vwell vwell sg13_lv_pmos w=4u l=0.13u ng=4
* output diode, fingers of MP so the leakage ratio holds at zero load

* feedback device
XM17 vwell fb vin vin sg13_lv_pmos w=1u l=0.5u ng=1
* V_SG above V_SB + 0.1 V at 5 mA

* inner loop compensation
XCX vin nx cap_cmim w=70u l=70u
* 7.3 pF, dominant pole at X in weak inversion
XRX nx vwell vss rhigh w=2u l=29.4u b=0
* 20 kOhm, zero near 1 MHz; hides XCX from the main loop at 5 mA
* Keep X the dominant node and put no capacitor at A: a pole at A lets X follow
* vea open-loop and lifts vwell/vea above the DC gain that the adaptive bias sets.
.ends ldo_buffer_open
