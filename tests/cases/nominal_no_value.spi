* Vintor's nominal Vout (test case: no assignment)
.param vnom
