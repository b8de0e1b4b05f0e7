* ==============================================================================
* sources.sp : supplies, ports and load around the mixer
* ==============================================================================
* The LO ports are 50 ohm sources set by available power. A deck parks them
* at their DC bias with lo_on=0, and delays enable with en_start=0. lo_n
* can be set apart from lo_p in level and phase.

.param lo_dbm=0
.param lo_on=1
.param lo_emf={lo_on*sqrt(8*50*1e-3*pwr(10, lo_dbm/10))}
.param lo_imbalance_db=0
.param lo_skew_deg=0
.param f_lo=1.8e9
.param t_en=1n
.param en_start=1

* VREF, 1.2 V below VDD unless a deck sweeps it from 1.2 V less vref_sweep
* up to 1.2 V plus vref_sweep and back, t_sweep each way after t_settle
.param vref_sweep=0
.param t_settle=300n
.param t_sweep=1.5u

* IBIAS, settable per corner
* ngspice keeps the last definition, so this default yields to a corner's
* ibias_dc only where the corner's parameters are restated after the deck.
.param ibias_dc=10u

* supply and references
Vdd      vdd       0       {vdd}
Vref     vdd       vref    PWL(0 {1.2-vref_sweep} {t_settle} {1.2-vref_sweep}
+                            {t_settle+t_sweep} {1.2+vref_sweep} {t_settle+2*t_sweep} {1.2-vref_sweep})
Ibias    ibias     0       PWL(0 {ibias_dc*en_start} {t_en} {ibias_dc*en_start} {t_en+0.5n} {ibias_dc})

* LO ports, 180 degrees apart
Vlop     lop_source 0      SIN(0 {lo_emf} {f_lo})
Vlon     lon_source 0      SIN(0 {-lo_emf*pwr(10, -lo_imbalance_db/20)} {f_lo} 0 0 {lo_skew_deg})
Rlop     lop_source lo_p   50
Rlon     lon_source lo_n   50

* enable, 0.5 ns edges through 50 ohm
Ven      en_source 0       PWL(0 {vdd*en_start} {t_en} {vdd*en_start} {t_en+0.5n} {vdd})
Ren      en_source en      50

* IF load, 2 kohm and 1 pF per side
Rif      if_p      if_n    4k
Cifp     if_p      0       1p
Cifn     if_n      0       1p
