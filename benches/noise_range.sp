* noise_range.sp  the noise bench, range set by the row
* parameters set by the rows: as noise.sp, and range (0 to 3)
.include range.inc
.include noise.sp
