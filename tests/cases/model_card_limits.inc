* Model card with unequal TA1 limits and no clamp on G, so that each limit shows alone
.model alphashunt_card alphashunt (ita_source=1.5e-6 ita_sink=0.5e-6 gclamp=0)
