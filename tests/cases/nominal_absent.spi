* Vintor's nominal Vout (test case: no vnom line)
.param vref = 1.2268
