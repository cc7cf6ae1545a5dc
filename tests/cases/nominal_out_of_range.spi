* Vintor's nominal Vout (test case: outside the trim range)
.param vnom = 12.268
