* PlesioWake model block: comparator trips and delays at one threshold code

* BLOCKS
* As in the trip sweeps: bb is driven from vbase plus a ramp through 1 MOhm, about the amplifier's
* output impedance, and the trips are read on bb - vbase, where the model's comparator looks.
xbias vdd 0 hold holdo busy vdet vbase vthb iocp ico igen iota iocn ict id0 id1 id2 id4 ihy ibt ibo pw_bias
xdet vdd 0 rfin hold igen vdet vbase vthb busy pw_det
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
.param th_code=1
vth0 th0 0 {vdd*(th_code-2*floor(th_code/2))}
vth1 th1 0 {vdd*(floor(th_code/2)-2*floor(th_code/4))}
vth2 th2 0 {vdd*floor(th_code/4)}

* DRIVE
* A 50 uV/us ramp to 26 mV plus 4 mV a code and down to -5 mV for the trips, then a step 41 mV plus
* 4 mV a code high, about a mark's plateau, for the delays. They stand 13 to 19 mV and 28 to 34 mV above
* the code's rising trip at every code and corner; a ramp to 80 mV read falling trips up to 3.6 mV high, most likely
* because the AC-coupled input drifts from bb over a long excursion. Fixed 0.5 us steps, as in the
* trip sweeps.
.param peak_v={26m + 4m*th_code}
.param step_v={41m + 4m*th_code}
.param top_s={20u + peak_v/50}
.param bottom_s={top_s + (peak_v + 5m)/50}
.csparam ramp_end={bottom_s + 80u}
.csparam sweep_end={bottom_s + 400u}
vramp ramp 0 pwl(0 0 20u 0 {top_s} {peak_v} {bottom_s} -5m {bottom_s + 80u} 0 {bottom_s + 100u} 0
+ {bottom_s + 101u} {step_v} {bottom_s + 250u} {step_v} {bottom_s + 251u} 0 {bottom_s + 400u} 0)
bdrive drive 0 v = v(vbase) + v(ramp)
rdrive drive bb 1meg
cbb bb 0 150f

.control
save v(dout) v(bb) v(vbase)
op
print ramp_end > comparator_op.txt
tran 0.5u $&sweep_end 0 0.5u
wrdata comparator.dat v(dout) v(bb) v(vbase)
.endc
.end
