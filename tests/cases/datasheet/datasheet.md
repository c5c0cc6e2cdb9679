# buffer

<!-- table: written by doc/datasheet_table.py from the record -->
old table
<!-- end of table -->

Text between the tables stays.

<!-- hold: written by doc/datasheet_table.py from the record -->
<!-- end of hold -->
