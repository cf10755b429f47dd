* linearity_range.sp  the linearity bench, range set by the row
* parameters set by the rows: as linearity.sp, and range (0 to 3)
.include range.inc
.include linearity.sp
