* PlesioWake wake-up receiver, top level

.subckt plesiowake VDD VSS RFIN DOUT TH0 TH1 TH2 GAIN0 GAIN1 TEST TESTOUT

* BIAS
* The detector sinks are mirror outputs wired straight to the follower sources.
xbias VDD VSS hold holdo busy vdet vbase vthb iocp ico igen iota iocn ict id0 id1 id2 id4 ihy ibt ibo pw_bias

* SIGNAL CHAIN
xdet VDD VSS RFIN hold igen vdet vbase vthb busy pw_det
* The amplifier's feedback input fb is joined to bb here, so that the loop bench can open it.
xota VDD VSS holdo GAIN0 GAIN1 iota iocn iocp vdet vbase bb bb pw_ota
xcomp VDD VSS holdo TH0 TH1 TH2 ict ico id0 id1 id2 id4 ihy bb vthb DOUT pw_comp
* The buffer's inverting input is joined to TESTOUT here, so that the loop bench can open it.
xbuf VDD VSS TEST ibt ibo bb TESTOUT TESTOUT pw_buf

* WIRE ESTIMATES
* Ideal capacitors stand for routing until the cells are drawn: 0.1 fF/um of metal 2 over the planned runs.
cw_vdet vdet VSS 20f
cw_vbase vbase VSS 25f
cw_vthb vthb VSS 20f
cw_bb bb VSS 30f
cw_hold hold VSS 40f
cw_holdo holdo VSS 30f
cw_busy busy VSS 30f
cw_igen igen VSS 10f
cw_iota iota VSS 15f
cw_iocn iocn VSS 15f
cw_iocp iocp VSS 15f
cw_ict ict VSS 15f
cw_ico ico VSS 15f
cw_id0 id0 VSS 15f
cw_id1 id1 VSS 15f
cw_id2 id2 VSS 15f
cw_id4 id4 VSS 15f
cw_ihy ihy VSS 15f
cw_ibt ibt VSS 20f
cw_ibo ibo VSS 20f

.ends
