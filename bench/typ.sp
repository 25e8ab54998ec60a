qlo typical lock at one code
.include spice/ring_core.spice
.include spice/qlo_top.spice
.include bench/mixer_load.spice
.include bench/fixture.spice
.include bench/code_pins.spice

.param code=64 fref=300e6 fstep=0.5e6 tstep=250n

* REFERENCE
* Phase-continuous step of fstep at tstep; tanh edges are about 150 ps, 10 to 90 percent.
.func refphase(t) {2*pi*(fref*t + fstep*max(t - tstep, 0))}
bref refsrc 0 v = {vdd}*(0.5 + 0.5*tanh(8*sin(refphase(time))))
rref refsrc ref 50

.control
set num_threads=1
tran 20p 460n
write typ.raw v(refsrc) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(vdd) i(vdd)
rusage totiter traniter tranpoints trantime
.endc
.end
