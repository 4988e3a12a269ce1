* Model card of the extracted core at ff_hot_3v0 and 1 mA, as the model bench characterised it
.model alphashunt_card alphashunt (
+ i1_0=0.00140768143
+ vsg1_0=1.07493207
+ gm1_0=0.00922288372
+ n1=1.83157617
+ vin_0=2.99717107
+ vout_0=1.799662
+ g1_0=1.39436e-06
+ q1=1.11410218
+ cx=1.16469157e-12
+ g1_lead=1.48201462e-05
+ f1_lead=61659.5506
+ gf_0=5.45275519e-06
+ qf=1.67099137
+ cf=1.19796758e-12
+ cdec=6.29086899e-11
+ cp=1.92850929e-13
+ iq_vin=7.1625701e-06
+ cin=2.17316344e-12
+ gm_ta=7.89837399e-06
+ ita_source=2.11961177e-06
+ ita_sink=2.1248886e-06
+ ro_ta=1.71810423e+09
+ vos_ta=8.7839824e-05
+ rfilt=388603.178
+ cfilt=1.84955572e-12
+ i2_0=0.000261092388
+ vsg2_0=0.787835
+ gm2_0=0.00349275437
+ n2=10.6796873
+ gds2=2.09617506e-05
+ ratio=26.1184471
+ iref_0=1e-05
+ vref_0=0.517486987
+ gmd=0.00016012341
+ cg=1.03057667e-11
+ cgs2=1.90386878e-12
+ iclamp=5.48892516e-05
+ gclamp=0.000466381311
+ gm_ota=0.000103084803
+ ro_ota=15539678.6
+ fp_ota=28209604.2
+ iota_max=1.0705065e-05
+ iq_ota=4.25237966e-05
+ rdiv=280880.691
+ beta=0.5
+ cout=9.55943733e-11
+ )
