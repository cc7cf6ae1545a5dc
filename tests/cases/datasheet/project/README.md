# A project's README (a test input of tests/test_datasheet.py)

What the IP is, in a line.

<!-- results: written by vintor/datasheet.py (make datasheet) from the whole runs, held by make datasheet-check; do not edit by hand -->
<!-- end of results -->

The rest of the README.
