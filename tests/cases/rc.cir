* Raw reader check: divider, RC step and 900 MHz sine
.option num_threads=1

* DIVIDER
vdd vdd 0 dc 1.8
rtop vdd mid 1k
rbottom mid 0 2k

* RC STEP
vstep in 0 pwl(0 0 1n 0 1.001n 1)
rseries in out 1k
cload out 0 1p

* SINE
vclock clock 0 sin(0 0.5 900meg)

.control
set num_threads=1
set rndseed=1
tran 1p 10n 0 2p
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
quit
.endc
.end
