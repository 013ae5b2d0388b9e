#start bench.sp
cload @output@ 0 @load@

* captures in sequence, each storing its own starting value with a clock pulse, so no operating point,
* or one capture from the operating point
@initial@
.tran @step@ @stop@ 0 @max_step@ @start@

@measures@
.end
