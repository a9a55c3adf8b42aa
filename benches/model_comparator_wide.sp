* PlesioWake model block: comparator trips and delays at the upper threshold codes

* BLOCKS
* As in the model's comparator deck, whose 30 mV ramp and 45 mV step stop short of the upper codes'
* trips. Here the ramp keeps its 50 uV/us and turns 15 % plus 3 mV above the code's nominal rising trip
* of (code + 2) x 4 mV, and the step stands the same 33 mV above that trip.
xbias vdd 0 hold holdo vdet vbase vthb iocp ico igen iota iocn ict id0 id1 id2 id4 ihy ibt ibo pw_bias
xdet vdd 0 rfin hold igen vdet vbase vthb pw_det
xcomp vdd 0 holdo th0 th1 th2 ict ico id0 id1 id2 id4 ihy bb vthb dout pw_comp
vdd vdd 0 {vdd}
rsource rfin 0 1k
cin_det vdet 0 6.6p
cin_base vbase 0 6.6p
cload_dout dout 0 0.1p
vota_tail iota vdd 0
vota_n iocn vdd 0
vota_p iocp 0 0
vbuffer_tail ibt vdd 0
vbuffer_out ibo vdd 0
.param th_code=7
.param step_v={33m + (th_code + 2) * 4m}
.param peak_v={3m + 1.15 * (th_code + 2) * 4m}
.param top_s={20u + peak_v / 50}
.param bottom_s={top_s + (peak_v + 5m) / 50}
vth0 th0 0 {vdd*(th_code-2*floor(th_code/2))}
vth1 th1 0 {vdd*(floor(th_code/2)-2*floor(th_code/4))}
vth2 th2 0 {vdd*floor(th_code/4)}

* DRIVE
* Up to the peak and down to -5 mV at 50 uV/us, then the step for the delays. The trips are read
* before 3500 us. A ramp to 80 mV at every code read falling trips 1.4 mV high at code 001 (ss_hot) and
* above the rising trip at code 110 (ff_hot). The trips are read on bb, and the comparator's AC-coupled
* input most likely drifted from it during the long excursion.
vramp ramp 0 pwl(0 0 20u 0 {top_s} {peak_v} {bottom_s} -5m {bottom_s + 80u} 0 3500u 0 3520u 0 3521u {step_v}
+ 3670u {step_v} 3671u 0 3820u 0)
bdrive drive 0 v = v(vbase) + v(ramp)
rdrive drive bb 1meg
cbb bb 0 150f

.control
save v(dout) v(bb) v(vbase)
op
tran 0.5u 3820u 0 0.5u
wrdata comparator.dat v(dout) v(bb) v(vbase)
.endc
.end
