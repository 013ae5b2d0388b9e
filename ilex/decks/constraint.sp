* @title@
.include "@models@"
.include "@netlist@"
.temp @temp@
.option @options@

vvdd vdd 0 @vdd@
vvss vss 0 0
@sources@

xdut @ports@ @cell@ @shifts@
cload @output@ 0 @load@

* captures in sequence, each storing its own starting value with a clock pulse, so no operating point
.tran @step@ @stop@ 0 @max_step@ uic

@measures@
.end
