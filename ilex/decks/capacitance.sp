#start bench.sp
@loads@

.tran @step@ @stop@ 0 @max_step@ uic

* charge the driver delivers over one edge of the pin
.meas tran charge integ i(@driver@) from=@from@ to=@to@
.meas tran v_from find v(@pin@) at=@from@
.meas tran v_to find v(@pin@) at=@to@
@measures@
.end
