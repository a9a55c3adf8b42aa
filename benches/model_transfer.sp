* PlesioWake model record: detector rise from 1 mV to 1 V peak at 13.56 MHz

* The detector runs inside the receiver, as in the model's detector deck, and only vdet - vbase is
* read. bb sits at a rail from 50 mV up, which does not load vdet once the amplifier's input has settled.
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
vdd vdd 0 {vdd}

* CARRIER
* Ten rising levels of 25 us each from 3 us, every level with a 1 us edge. Each is read over its last
* 3 us and again 10 us earlier, which shows how far the gate network's slow part had settled.
vamplitude amplitude 0 pwl(0 0 3u 0 4u 1m 28u 1m 29u 2m 53u 2m 54u 5m 78u 5m 79u 10m 103u 10m
+ 104u 20m 128u 20m 129u 50m 153u 50m 154u 100m 178u 100m 179u 200m 203u 200m 204u 500m 228u 500m
+ 229u 1 253u 1)
brf carrier 0 v = v(amplitude) * sin(2*3.14159265358979*13.56e6*time)
rsource carrier rfin 1k

* Fixed 7 ns steps, as in the chain bench.
.control
save v(xdut.vdet) v(xdut.vbase) v(amplitude)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
tran 7n 253u 0 7n
wrdata transfer.dat v(xdut.vdet) v(xdut.vbase) v(amplitude)
.endc
.end
