* TRIM AND TEST PINS
* Trim pins from the codes and TEST from the deck's test parameter; TESTOUT carries the 20 pF pad load.
.param th_code=2 gain_code=2
vth0 th0 0 {vdd*(th_code-2*floor(th_code/2))}
vth1 th1 0 {vdd*(floor(th_code/2)-2*floor(th_code/4))}
vth2 th2 0 {vdd*floor(th_code/4)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vtest test 0 {vdd*test}
cload_testout testout 0 20p
cload_dout dout 0 0.1p

* OPERATING-POINT GUESSES
* At 1.62 V ngspice's gmin and source stepping can fail on the bias loop and fall back to a transient
* operating point with the start-up still kicking. These guesses on the four bias lines avoid that.
.nodeset v(xdut.xbias.ng)=0.44 v(xdut.xbias.pg)={vdd-0.96} v(xdut.xbias.vcn)=0.62 v(xdut.xbias.vcp)={vdd-1.05}
* The comparator's threshold tap sits between two res_xhigh_po pieces. With bb held by the settled-
* baseline switches at ff_hot the operating point fell back to a transient one without these guesses.
.nodeset v(xdut.xcomp.tap)=0.45 v(xdut.xcomp.vtop)=0.46
