# Datasheet

Text before.

<!-- Specification table: written by scripts/datasheet_table.py, do not edit by hand -->
old table
<!-- End of the specification table -->

Text after.
