# A document with the comparison's markers

Text before the tables.

<!-- compare: begin -->
old table
<!-- compare: end -->

Text after the tables.
