* The nominal Vout, for the datasheet's tests.
.param vnom = 1.2275
