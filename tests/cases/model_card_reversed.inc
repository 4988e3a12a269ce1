* Model card with TA1's sign reversed, so the current loop is positive feedback
.model alphashunt_card alphashunt (gm_ta=-6e-6)
