* PlesioWake test buffer: bb swung 100 mV peak to peak at 10 kHz, TESTOUT into 20 pF

.include ../build/plesiowake_probed.spice
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param test=1 swing_mv=2.2

vdd vdd 0 {vdd}

* STIMULUS
* A 10 kHz sine at RFIN passes the coupling capacitor and the follower, and the amplifier's 30 dB
* brings it to about 100 mV peak to peak on bb.
vsource source 0 dc 0 sin(0 {swing_mv*1m} 10k)
rsource source rfin 1k

.control
op
.include bias_op.inc
tran 200n 600u
wrdata buffer.dat v(xdut.bb) v(testout)
.endc
.end
