* PlesioWake threshold sweep: bb ramped up and back down around vbase at one TH code

.param th_code=1

* BLOCKS
* As in comp_offset: the detector gives vbase and vthb, and bb is driven from vbase plus a triangle
* through 1 MOhm, about the amplifier's output impedance.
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
* Up from vbase to 20 mV plus 5 mV a code above it and down to 10 mV below at 40 uV/us, which clears
* each code's rising trip by at least 11 mV at every corner and keeps the delay's share of each trip
* near 0.1 mV. The trips are read at the AC-coupled comparator input against vthb, as in comp_offset.
.param top={20m + 5m*th_code}
.csparam sweep_end={50u + (2*top + 10m)/40}
vramp ramp 0 pwl(0 0 50u 0 {50u + top/40} {top} {50u + (2*top + 10m)/40} -10m)
bdrive drive 0 v = v(vbase) + v(ramp)
rdrive drive bb 1meg
cbb bb 0 150f

* Steps of at most 0.5 us, Gear integration and a truncation-error tolerance of 1. As the comparator
* switched, vbase dipped by 60 mV for one step at tt (code 001) with 1 us steps, and by 44 mV for 20 us
* at sf (code 010) with steps of up to 2 us. Both are numerical excursions: the first is gone with
* 0.25 us steps and the second with 1 us steps. Since the output stage snaps each edge in nanoseconds,
* the trapezoidal rule also rang in the extracted reference resistor at tt (code 000), whose strip
* nodes jumped to 5 V for one step and moved vbase by 23.5 mV, and Gear at the default tolerance
* stepped over a rising edge at ff_hot (code 010) and gave DOUT a false 0.2 us pulse. Gear with a
* tolerance of 1 puts that edge within 5 ns of a run with 0.05 us steps and shows neither.
.options method=gear trtol=1
* The post fails any run in which vbase moves, which is how a bias that left its operating point shows.
.control
save v(dout) v(bb) v(vbase) v(vthb) v(xcomp.vtop) v(ramp) v(xcomp.coupled)
op
let threshold_mv = 1000 * (v(xcomp.vtop) - v(vthb))
let follower_mv = 1000 * (v(vthb) - v(vbase))
print threshold_mv follower_mv > comp_op.txt
tran 0.5u $&sweep_end 0 0.5u
wrdata comp.dat v(dout) v(bb) v(vbase) v(ramp) v(xcomp.coupled) v(vthb)
.endc
.end
