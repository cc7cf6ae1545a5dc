* Vintor's nominal Vout: the typical Vout at 27 C and 1.8 V at the trim code of least box TC
* (specification, The brief; architecture, Budgets). Written once here and read by every bench
* and script that needs it (decks .include this file; vintor/nominal.py parses it).
* Source: schematic, the nominal bench (`make nominal`), run recorded in docs/nominal.md.
.param vnom = 1.2275
