# Demo

<!-- datasheet_table begin -->
old table
<!-- datasheet_table end -->

End.
