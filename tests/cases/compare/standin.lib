* stand-in regulator
.model standin ldo_model (i_ota=5u v_ota=5m r_ea=100k c_ea=100f ilim=20m v_drive=0.05 tau_drive=20n
+ v_sat=0.05 lambda=0.2 iq=0.7u ilow=0.1u v_on=0.3)
