#start bench.sp
cload @output@ 0 @load@

* flip-flop state comes from an initialising clock edge, so no operating point
.tran @step@ @stop@ 0 @max_step@ uic

@measures@
.end
