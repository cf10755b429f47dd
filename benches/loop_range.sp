* loop_range.sp  the loop bench, range set by the row
* parameters set by the rows: as loop.sp, and range (0 to 3)
.include range.inc
.include loop.sp
