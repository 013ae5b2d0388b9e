#start bench.sp
@measures@

* every device's terminals written out for the duty factors, so no .meas
.control
tran @step@ @stop@ 0 @max_step@ uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata @waveforms@ @vectors@
.endc
.end
