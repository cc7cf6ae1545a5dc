* Vintor's nominal Vout (test case: the value is not a number)
.param vnom = 1.22x68
