* @title@
.include "@models@"
.include "@netlist@"
.temp @temp@
.option @options@

vvdd vdd 0 @vdd@
vvss vss 0 0
@sources@

xdut @ports@ @cell@ @shifts@
