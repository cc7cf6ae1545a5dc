* Vintor's nominal Vout (test case: two values)
.param vnom = 1.2268
.param vnom = 1.2300
