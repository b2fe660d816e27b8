PSR at 1.0 V input, the recorded attempt
========================================

The stretch row psr_low_input asks for 40 dB of PSR from DC to 50 kHz at 1.0 V input, worst over 10 uA to 5 mA, at every corner. The specification's own psr row is judged at 1.1 V. In the first cut the worst figure at 1.0 V was 26.7 dB (slow_hot, 5 mA, at DC; psr bench on the schematic), because the amplifier's input pair leaves saturation there: its drain sits at VIN less the loads' V_SG, and its source at 0.8 V less its own V_GS.

Change tried: a shorter input pair, whose larger V_GS lowers the tail node and gives the pair more V_DS at 1.0 V. With the pair at 40 um by 0.5 um and nothing else changed, slow_hot at 1.0 V rose from 26.3 to 30.6 dB (psr bench on the schematic, a copy of the cells run with ``signoff sim ... psr --corner slow_hot --at vdd=1.0``). The design keeps a pair of 40 um by 0.35 um, together with the reference filter and the tail of 2.5 times its reference that the amplifier pole needed, and reads 30.9 dB at slow_hot and 1.0 V on the extracted core (psr bench at the row's own input).

The row stays missed. Most of the remaining loss at 5 mA is the pass device itself: at 1.0 V and 5 mA it runs in triode with g_ds near g_m, which the loop gain cannot make up. The datasheet states PSR against input voltage.
