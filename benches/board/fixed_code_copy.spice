* ANALOG COPY AT A FIXED CODE
* A second copy of the analog blocks, with its own bench currents and no clock.
* A deck sets its code through vd0..vd5, vhalf and vquarter after the macro has
* calibrated, and reaches it at rf_in_s, rf_out_s and the copy's inner nets.
* As after a calibration, no replica copy is selected and the feed is closed.
xcopy rf_in_s rf_out_s vpa vcore 0 iref_s ibias_s 0 vcore comp_s d5_s d4_s d3_s d2_s d1_s d0_s half_s quarter_s
+ 0 0 0 0 0 0 0 0 napstak_analog
xcurrents_s iref_s ibias_s vcore bias_currents
vd0 d0_s 0 0
vd1 d1_s 0 0
vd2 d2_s 0 0
vd3 d3_s 0 0
vd4 d4_s 0 0
vd5 d5_s 0 0
vhalf half_s 0 0
vquarter quarter_s 0 0
