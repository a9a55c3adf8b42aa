* PlesioWake trim steps with no carrier: TH through every code, then GAIN through every code

.include ../build/plesiowake_probed.spice

vdd vdd 0 {vdd}
rsource rfin 0 1k

* TRIM SEQUENCE
* Codes change every 20 us with 100 ns edges: TH 0 to 7 from 20 us and back to 2 at 180 us, then
* GAIN 0, 1, 2, 3 and back to 2 from 200 us. No two pins move at once except within a code step.
vth0 th0 0 pwl(0 0 20u 0 20.1u 0 40u 0 40.1u {vdd} 60u {vdd} 60.1u 0 80u 0 80.1u {vdd} 100u {vdd} 100.1u 0
+ 120u 0 120.1u {vdd} 140u {vdd} 140.1u 0 160u 0 160.1u {vdd} 180u {vdd} 180.1u 0)
vth1 th1 0 pwl(0 {vdd} 20u {vdd} 20.1u 0 60u 0 60.1u {vdd} 100u {vdd} 100.1u 0 140u 0 140.1u {vdd} 180u {vdd})
vth2 th2 0 pwl(0 0 20u 0 100u 0 100.1u {vdd} 180u {vdd} 180.1u 0)
vgain0 gain0 0 pwl(0 0 220u 0 220.1u {vdd} 240u {vdd} 240.1u 0 260u 0 260.1u {vdd} 280u {vdd} 280.1u 0)
vgain1 gain1 0 pwl(0 {vdd} 200u {vdd} 200.1u 0 240u 0 240.1u {vdd} 300u {vdd})
vtest test 0 0
cload_testout testout 0 20p
cload_dout dout 0 0.1p
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed

.control
save v(dout) v(xdut.vbase) v(xdut.bb)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc

* The truncation error sets the step between the pin edges. At tt this gave the same vbase step as
* fixed 20 ns steps (0.065 mV) in a fifth of the time.
tran 20n 320u 0 1u
wrdata trim.dat v(dout) v(xdut.vbase) v(xdut.bb)
.endc
.end
