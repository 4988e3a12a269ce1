* Model card whose TA1 and OTA limits show as DC voltages: unequal TA1 limits, low output
* resistances, and no clamp on G
.model alphashunt_card alphashunt (ita_source=1.5e-6 ita_sink=0.5e-6 ro_ta=100e3 ro_ota=100e3 gclamp=0)
