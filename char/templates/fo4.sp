.include "$netlist"
vvdd vdd 0 $vdd
vvss vss 0 0
vin n0 0 pwl($ramp)
$stages
.option noinit $options
.control
set wr_singlescale
save $probes
tran $step $end 0 $longest
wrdata fo4.txt $probes
quit
.endc
