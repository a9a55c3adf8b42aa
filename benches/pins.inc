* TRIM AND TEST PINS
* Trim pins from the codes and TEST from the deck's test parameter; TESTOUT carries the 20 pF pad load.
.param th_code=1 gain_code=2
vth0 th0 0 {vdd*(th_code-2*floor(th_code/2))}
vth1 th1 0 {vdd*(floor(th_code/2)-2*floor(th_code/4))}
vth2 th2 0 {vdd*floor(th_code/4)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vtest test 0 {vdd*test}
cload_testout testout 0 20p
cload_dout dout 0 0.1p
