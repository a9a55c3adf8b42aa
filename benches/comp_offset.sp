* PlesioWake comparator trips: bb ramped slowly through the OTA's output impedance, vthb from its follower

.param th_code=1

* BLOCKS
* The detector gives vbase and, from its threshold follower, vthb. The amplifier is left out and bb is
* driven from vbase plus a slow triangle through 1 MOhm, about the amplifier's output impedance.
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

* TRIM PINS
vth0 th0 0 {vdd*(th_code-2*floor(th_code/2))}
vth1 th1 0 {vdd*(floor(th_code/2)-2*floor(th_code/4))}
vth2 th2 0 {vdd*floor(th_code/4)}

* RAMP
* Up from vbase to 30 mV above it and down to 5 mV below, 20 uV/us, slow against the comparator's
* delay. The ends clear the trips at the nominal code by more than 5 mV even with a 4 sigma offset. The
* comparator's input is AC coupled and rests at vthb, and its high-pass moves it away from bb over the
* sweep, so the trips are read at the coupled gate against vthb.
vramp ramp 0 pwl(0 0 100u 0 1.6m 30m 3.35m -5m)
bdrive drive 0 v = v(vbase) + v(ramp)
rdrive drive bb 1meg
cbb bb 0 150f

* Fixed 0.5 us steps. As the comparator switched, vbase dipped by 60 mV for one step at tt (code 001)
* with 1 us steps, and by 44 mV for 20 us at sf (code 010) with steps of up to 2 us. Both are numerical
* excursions: the first is gone with 0.25 us steps and the second with 1 us steps.
* The post fails any run in which vbase moves, which is how a bias that left its operating point shows.
.control
save v(dout) v(bb) v(vbase) v(vthb) v(xcomp.vtop) v(ramp) v(xcomp.coupled)
op
let threshold_mv = 1000 * (v(xcomp.vtop) - v(vthb))
let follower_mv = 1000 * (v(vthb) - v(vbase))
print threshold_mv follower_mv > comp_op.txt
tran 0.5u 3.35m 0 0.5u
wrdata comp.dat v(dout) v(bb) v(vbase) v(ramp) v(xcomp.coupled) v(vthb)
.endc
.end
