* recovery_range.sp  the recovery bench, range set by the row
* parameters set by the rows: as recovery.sp, and range (0 to 3)
.include range.inc
.include recovery.sp
