* pulse_range.sp  the pulse bench, range set by the row
* parameters set by the rows: as pulse.sp, and range (0 to 3)
.include range.inc
.include pulse.sp
