* Vintor's nominal Vout (test case)
.param vnom = 1.2268
