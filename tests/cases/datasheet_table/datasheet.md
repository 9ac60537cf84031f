# Datasheet

Text above.

<!-- BEGIN TABLE: written by scripts/datasheet_table.py, do not edit by hand -->
old
<!-- END TABLE -->

Text below.
