* a .param statement without a value, which the model text reader must refuse with its line
.param nokit_mm = 4e-3
.param nokit_broken =
