* Model card of the extracted core at ss_cold_5v5 and 1 mA, as the model bench characterised it
.model alphashunt_card alphashunt (
+ i1_0=0.00144039352
+ vsg1_0=1.39414277
+ gm1_0=0.0122133001
+ n1=1.94661597
+ vin_0=5.49710577
+ vout_0=1.80008
+ g1_0=9.60000005e-10
+ q1=1.1398651
+ cx=8.91107386e-13
+ g1_lead=4.71493916e-06
+ f1_lead=69395.784
+ gf_0=3.52786061e-06
+ qf=1.27794214
+ cf=4.90393783e-13
+ cdec=7.63171659e-11
+ cp=1.34072537e-13
+ iq_vin=9.3314754e-06
+ cin=2.22081523e-12
+ gm_ta=8.35544729e-06
+ ita_source=2.05753273e-06
+ ita_sink=2.07195442e-06
+ ro_ta=1.87190002e+09
+ vos_ta=9.32715828e-05
+ rfilt=444551.39
+ cfilt=2.25344446e-12
+ i2_0=0.000271233343
+ vsg2_0=1.1320704
+ gm2_0=0.00535657338
+ n2=11.2286547
+ gds2=4.27814321e-05
+ ratio=27.1381441
+ iref_0=1e-05
+ vref_0=0.66251637
+ gmd=0.000237917299
+ cg=1.28934412e-11
+ cgs2=2.19334216e-12
+ iclamp=4.68854669e-05
+ gclamp=0.000578571675
+ gm_ota=0.000140265232
+ ro_ota=18863786.5
+ fp_ota=36796267.2
+ iota_max=9.73921379e-06
+ iq_ota=4.00245906e-05
+ rdiv=332786.508
+ beta=0.5
+ cout=1.19938376e-10
+ )
