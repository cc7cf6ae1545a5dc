# The crossings (a document with the table's markers, for tests/test_crossings_summary.py)

<!-- table: runs/crossings/summary.py -->
| case | old |
|---|---|
<!-- end of table -->

Text after the table.
