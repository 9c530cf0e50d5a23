# A buffer

## Results

Text above the table stays as it is.

<!-- results: written by make results (scripts/results.tcl) from build/signoff/*/report.json -->
| an old table | to be replaced |
<!-- end of results -->

Text below the table stays as it is.
