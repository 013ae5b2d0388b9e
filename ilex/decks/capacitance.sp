* @title@
.include "@models@"
.include "@netlist@"
.temp @temp@
.option @options@

vvdd vdd 0 @vdd@
vvss vss 0 0
@sources@

xdut @ports@ @cell@ @shifts@
@loads@

.tran @step@ @stop@ 0 @max_step@ uic

* charge the driver delivers over one edge of the pin
.meas tran charge integ i(@driver@) from=@from@ to=@to@
.meas tran v_from find v(@pin@) at=@from@
.meas tran v_to find v(@pin@) at=@to@
@measures@
.end
