* PlesioWake amplifier loop gain, Tian probe between bb and the feedback network, and closed-loop response

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc

* The receiver is the open variant: the amplifier's feedback input is on its own net, ota_fb.
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_open
vdd vdd 0 {vdd}
rsource rfin 0 1k

* The buffer's loop stays closed.
vbuffer testout xdut.buf_fb 0

* LOOP PROBE
* vloop runs from the driving side (bb, with the comparator and buffer on it) to the feedback network.
vloop xdut.bb xdut.ota_fb dc 0 ac 1
iloop 0 xdut.bb dc 0 ac 0

* CLOSED-LOOP PROBE
itransfer 0 xdut.vdet dc 0 ac 0

.control
op
.include bias_op.inc
ac dec 40 1 10meg
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1 10meg
let loop = -1 / (1 - 1 / (2 * (ac1.i(vloop) * ac2.v(xdut.bb) - ac1.v(xdut.bb) * ac2.i(vloop)) + ac1.v(xdut.bb) + ac2.i(vloop)))
wrdata loop.dat real(loop) imag(loop)
alter iloop acmag=0
alter itransfer acmag=1
ac dec 40 0.01 1meg
let gain = (v(xdut.bb) - v(xdut.vbase)) / (v(xdut.vdet) - v(xdut.vbase))
wrdata gain.dat real(gain) imag(gain)
.endc
.end
