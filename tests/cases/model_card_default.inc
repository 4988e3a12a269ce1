* Model card with every parameter at its default
.model alphashunt_card alphashunt
