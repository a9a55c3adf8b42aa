* PlesioWake test buffer loop gain into 20 pF, Tian probe between TESTOUT and the inverting input

.param test=1
.include ../build/plesiowake_probed.spice
.include pins.inc

* The receiver is the open variant: the buffer's inverting input is on its own net, buf_fb.
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_open
vdd vdd 0 {vdd}
rsource rfin 0 1k

* The amplifier's loop stays closed.
vamplifier xdut.bb xdut.ota_fb 0

* LOOP PROBE
vloop testout xdut.buf_fb dc 0 ac 1
iloop 0 testout dc 0 ac 0

.control
op
.include bias_op.inc
ac dec 40 10 100meg
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 10 100meg
let loop = -1 / (1 - 1 / (2 * (ac1.i(vloop) * ac2.v(testout) - ac1.v(testout) * ac2.i(vloop)) + ac1.v(testout) + ac2.i(vloop)))
wrdata loop.dat real(loop) imag(loop)
.endc
.end
