* Model card near the typical corner's block figures, each away from its default
.model alphashunt_card alphashunt (i1_0=1.32e-3 vsg1_0=1.247 gm1_0=10.3e-3 n1=2.2
+ g1_0=12e-6 q1=0.8 cx=0.5e-12 cdec=58e-12 cp=0.25e-12 iq_vin=10e-6 cin=30e-12
+ gm_ta=8.6e-6 ita_source=1.2e-6 ita_sink=0.8e-6 ro_ta=2e9 rfilt=390e3 cfilt=1.75e-12
+ i2_0=264e-6 vsg2_0=0.99 gm2_0=4.26e-3 n2=1.8 gds2=23e-6 vref_0=0.6 gmd=1.9e-4
+ cg=11e-12 cgs2=1.2e-12 iclamp=60e-6 gclamp=2e-3
+ gm_ota=125e-6 ro_ota=20e6 fp_ota=60e6 iota_max=9e-6 iq_ota=45e-6
+ rdiv=290e3 cout=102e-12)
