* SETTLED BASELINE
* With settled = 1 the pattern starts from the baseline that a repeated DC-balanced pattern settles to.
* The high-pass removes the pattern's mean there, so bb starts that mean below its no-carrier level.
* bb is held at its own operating-point value less the mean, and the amplifier's summing node at its
* own operating-point value, so the amplifier's offset is not released onto bb. Both holds open at
* 1 us and are armed only after the operating point has been found.
vsettled flag 0 {settled}
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
vrelease held 0 pwl(0 {settled*armed} 1u {settled*armed} 1.01u 0)
vtarget target 0 {baseline - shift}
vsumming summing_target 0 {summing}
sbaseline xdut.bb target held 0 release
ssumming xdut.xota.xn summing_target held 0 release
