.include "$netlist"
xdut $nodes $cell
vvdd vdd 0 $vdd
vvss vss 0 0
vin in 0 pwl($ramp)
cload out 0 1f
.option noinit $options
.control
set wr_singlescale
save $probes
$steps
quit
.endc
