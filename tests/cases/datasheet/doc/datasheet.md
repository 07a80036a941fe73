# A datasheet for the tests

Text before the tables.

<!-- begin: tables written by scripts/datasheet_table.py -->
(tables)
<!-- end: tables written by scripts/datasheet_table.py -->

Text after the tables.
