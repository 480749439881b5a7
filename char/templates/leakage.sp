.include "$netlist"
xdut $nodes $cell
vvdd vdd 0 $vdd
vvss vss 0 0
$sources
.option $options
.control
$states
quit
.endc
