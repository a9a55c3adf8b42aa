* PlesioWake model block: detector rise against carrier amplitude, and its output pole

* The detector is run inside the receiver, so that vdet and vbase carry the amplifier's inputs and the
* shared gate bias as they do in use. Only vdet - vbase is read.
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
vdd vdd 0 {vdd}

* CARRIER
* 13.56 MHz through 1 kOhm: 10 mV for 30 us, then 20 mV and 30 mV for 20 us each, rising so that no
* level starts from a larger one. The rise has a fast part with the output pole and a slow part of
* about 8 us, so each level is read over its last 3 us. The model's pole is fitted
* to the whole record, and vac gives the small-signal pole beside it.
vamplitude amplitude 0 pwl(0 0 3u 0 4u 10m 34u 10m 35u 20m 54u 20m 55u 30m 74u 30m)
brf carrier 0 v = v(amplitude) * sin(2*3.14159265358979*13.56e6*time)
vac carrier source dc 0 ac 1
rsource source rfin 1k

.control
save v(xdut.vdet) v(xdut.vbase) v(amplitude)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
ac dec 20 1k 100meg
wrdata detector_ac.dat real(v(xdut.vdet)) imag(v(xdut.vdet))
tran 7n 74u 0 7n
let rise = v(xdut.vdet) - v(xdut.vbase)
meas tran rest avg rise from=1u to=3u
meas tran rise10 avg rise from=31u to=34u
meas tran rise20 avg rise from=51u to=54u
meas tran rise30 avg rise from=71u to=74u
print rest rise10 rise20 rise30 > detector.txt
wrdata detector_step.dat rise v(amplitude)
.endc
.end
