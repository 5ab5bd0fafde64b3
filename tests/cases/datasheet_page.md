# Test datasheet

Text before the tables stays.

<!-- results table, written by lib/datasheet.tcl -->
old results
<!-- end of results table -->

<!-- power table, written by lib/datasheet.tcl -->
<!-- end of power table -->

Text between the tables stays.

<!-- area table, written by lib/datasheet.tcl -->
old area
<!-- end of area table -->
