* PlesioWake model block: amplifier response from vdet to bb, and the detector-referred noise at bb and
* at the comparator's first stage

xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
vdd vdd 0 {vdd}
rsource rfin 0 1k

* TRANSFER PROBE
* An AC current into vdet gives the response from the detector's output to bb and refers the noise.
iprobe 0 xdut.vdet dc 0 ac 1

.control
op
.include bias_op.inc
noise v(xdut.bb, xdut.vbase) iprobe dec 20 1 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
noise v(xdut.xcomp.outa, xdut.xcomp.outb) iprobe dec 20 1 1meg
setplot noise3
wrdata decision_noise.dat onoise_spectrum
ac dec 20 1 1meg
let transfer = (v(xdut.bb) - v(xdut.vbase)) / v(xdut.vdet)
let decision = (v(xdut.xcomp.outa) - v(xdut.xcomp.outb)) / v(xdut.vdet)
wrdata transfer.dat real(transfer) imag(transfer) real(decision) imag(decision)
ac dec 20 0.01 10meg
let response = (v(xdut.bb) - v(xdut.vbase)) / (v(xdut.vdet) - v(xdut.vbase))
wrdata amplifier_ac.dat real(response) imag(response)
.endc
.end
