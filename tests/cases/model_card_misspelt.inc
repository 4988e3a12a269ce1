* Model card with a misspelt parameter name, which ngspice only warns about
.model alphashunt_card alphashunt (gm_tta=6e-6)
