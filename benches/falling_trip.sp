* PlesioWake falling trip: the amplifier takes bb slowly down through the comparator's falling trip

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed

vdd vdd 0 {vdd}
rsource rfin 0 1k

* DRIVE
* A current into vdet moves bb through the detector's output resistance and the amplifier, as an
* envelope does, and the high-pass droop of both couplings adds to the ramp. The current lifts the
* comparator's input above its rising trip, drops it to i_start, holds it there for 100 us while the
* detector and the amplifier settle, and ramps it to i_end.
.param i_top=0 i_start=0 i_end=0 t_end=100u
.csparam half_supply={vdd/2}
iinj 0 xdut.vdet dc 0 ac 1 pwl(0 0 5u 0 7u {i_top} 40u {i_top} 50u {i_start} 150u {i_start} {t_end} {i_end})

* RUNS
* The ramp run goes from 6 mV above the rising threshold to 10 mV below it at 20 uV/us, through the
* falling trip, which leaves room for a 3 sigma offset. The drift run starts 0.4 mV above the trip
* that the ramp run found and ramps down by 0.5 mV in 2 ms, to which the droop adds about 0.1 uV/us.
* It stops after 1.5 ms of the ramp, at least 0.7 ms after the first fall at the four corners.
* The ramp run takes steps of at most 0.5 us, which put every DOUT edge within 0.05 us of a run with
* 0.2 us steps (tt). The drift run takes at most 0.1 us: at ss_cold onb can swing part way for about
* 1 us after a slow fall and go back, which 0.5 us steps smooth away, and 0.02 us steps count the same.
.control
save v(dout) v(xdut.bb) v(xdut.vbase) v(xdut.vthb) v(xdut.xcomp.coupled) v(xdut.xcomp.vtop)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
let threshold = v(xdut.xcomp.vtop) - v(xdut.vthb)
set threshold = $&threshold

* Volts at the comparator's input per ampere into vdet, mid-band
ac lin 1 2k 2k
let per_amp = mag(v(xdut.xcomp.coupled) - v(xdut.vthb))
let threshold_mv = 1000 * $threshold
let per_amp_mv_na = 1e-6 * per_amp
print threshold_mv per_amp_mv_na > falling_op.txt
set per_amp = $&per_amp

let i_top = ($threshold + 6m) / per_amp
let i_end = ($threshold - 10m) / per_amp
let t_end = 150u + 16m / 20
alterparam i_top = $&i_top
alterparam i_start = $&i_top
alterparam i_end = $&i_end
alterparam t_end = $&t_end
set ramp_top = $&i_top
set ramp_end = $&i_end
set ramp_stop = $&t_end
reset
tran 0.1u $&t_end 0 0.5u
wrdata falling_ramp.dat v(dout) v(xdut.bb) v(xdut.vbase) v(xdut.xcomp.coupled) v(xdut.vthb)

meas tran ramp_trip_time when v(dout) = $&half_supply fall = 1
let i_trip = $ramp_top + ($ramp_end - $ramp_top) * (ramp_trip_time - 150u) / ($ramp_stop - 150u)
let i_start = i_trip + 0.4m / $per_amp
let i_end = i_trip - 0.1m / $per_amp
let t_end = 150u + 2m
let t_stop = 150u + 1.5m
alterparam i_start = $&i_start
alterparam i_end = $&i_end
alterparam t_end = $&t_end
reset
tran 0.1u $&t_stop 0 0.1u
wrdata falling_drift.dat v(dout) v(xdut.bb) v(xdut.vbase) v(xdut.xcomp.coupled) v(xdut.vthb)
.endc
.end
