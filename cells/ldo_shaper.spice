* ldo_shaper
.subckt ldo_shaper vin vss vea vwell itail ib

* local cap line, kept off the bias core
XM34 ib ib vss vss sg13_lv_nmos w=2u l=8u ng=2
* diode for ib_ea, 50 nA, two fingers of M35
XM35 pl ib vss vss sg13_lv_nmos w=1u l=8u ng=1
* 1:2 into the line's diode; DIBL at its high drain lifts it to about 33 nA
XM36 pl pl vin vin sg13_lv_pmos w=1u l=1u ng=1
* line diode; L of M30
XM37 itail pl vin vin sg13_lv_pmos w=1u l=1u ng=1
* I_BL into the tail reference, as the line

* load replica, 1:50
XM29 d29 vea vin vwell sg13_lv_pmos w=6u l=0.13u ng=6
* 1/50 of MP, gated by vea; capped by M30 from about 1 mA up

* bias cap
XM30 itail pl d29 vin sg13_lv_pmos w=500u l=1u ng=500
* 500 fingers of the line diode, capping the share near 11 uA at tt (tail
* 30 uA at 5 mA). Its gate follows VIN, so ripple does not move it. Its
* large gate kicks the line as d29 swings, which is why the line is a local
* one and not the bias core's mirror line.

* current limit
* The trip point is V_GS(M32)/R(RL), not a share of the PTAT bias. V_GS falls
* from slow cold to fast hot as the rhigh sheet does, so the short-circuit
* current stays within 18 to 21 mA while the bias spreads 3.5 times. The low
* trip voltage keeps the replica's drain near ground, as MP's is in a short.
XM31 nl vea vin vwell sg13_lv_pmos w=1u l=0.13u ng=1
* one finger of MP, 1:300
XMD31 nl vin nl vwell sg13_lv_pmos w=1u l=0.13u ng=1
* end dummy beside XM31, so the replica is an inner finger
XRL nl vss vss rhigh w=1u l=2.0u b=0
* 3.2 kOhm at tt, tripping at 0.25 V (slow_cold) to 0.12 V (fast_hot)
XM32 nc nl vss vss sg13_lv_nmos w=1u l=4u ng=1
* trip device; long L lifts V_GS and halves its offset
XM33 nc pl vin vin sg13_lv_pmos w=1u l=1u ng=1
* line copy, holds nc at VIN below the limit
XM38 vea nc vin vin sg13_lv_pmos w=4u l=0.5u ng=4
* pulls vea up past the limit, over the amplifier's full sink of up to 50 uA
* at ff, 85 C and 1.0 V, where one finger gives only 35 uA
XCC vea nc cap_cmim w=2u l=2u
* Miller cap of 6 fF, splits the limit loop's poles at nc and vea

.ends ldo_shaper
