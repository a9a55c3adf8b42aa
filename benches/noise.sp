* PlesioWake baseband noise referred to the detector output

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed

vdd vdd 0 {vdd}
rsource rfin 0 1k

* TRANSFER PROBE
* An AC current into vdet gives the transfer from the detector's output node to bb.
iprobe 0 xdut.vdet dc 0 ac 1

.control
op
.include bias_op.inc
* REST BIAS
* The rest diode's current and the rest device's resistance at zero V_DS, for the post script.
let rest_na = 1e9 * @m.xdut.xcomp.xm48.msky130_fd_pr__nfet_01v8[id]
let rest_gohm = 1e-9 / @m.xdut.xcomp.xm47.msky130_fd_pr__nfet_01v8[gds]
print rest_na rest_gohm > rest_op.txt
let bb_offset_mv = 1000 * (v(xdut.bb) - v(xdut.vbase))
print bb_offset_mv
noise v(xdut.bb, xdut.vbase) iprobe dec 40 100 100k
setplot noise1
wrdata noise.dat onoise_spectrum
ac dec 40 100 100k
let transfer = (v(xdut.bb) - v(xdut.vbase)) / v(xdut.vdet)
wrdata transfer.dat real(transfer) imag(transfer)
.endc
.end
