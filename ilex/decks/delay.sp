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

* flip-flop state comes from an initialising clock edge, so no operating point
.tran @step@ @stop@ 0 @max_step@ uic

@measures@
.end
