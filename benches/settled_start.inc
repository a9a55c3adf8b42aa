* SETTLED START
* A first run of the pattern from idle, on the carrier of the pre-run, gives the mean of bb - vbase over
* the pattern. The main run then starts with bb that mean below its own operating point. The holds'
* levels are set while the operating point is still the current plot.
if v(flag) > 0.5
  let bb_op = v(xdut.bb)
  let summing_op = v(xdut.xota.xn)
  let op_offset = v(xdut.bb) - v(xdut.vbase)
  set offset_level = $&op_offset
  alterparam baseline = $&bb_op
  alterparam summing = $&summing_op
  alterparam carrier_hz = $prerun_hz
  reset
  tran $prerun_step $pattern_stop 0 $prerun_step
  meas tran bb_mean avg v(xdut.bb) from=$pattern_start to=$pattern_stop
  meas tran base_mean avg v(xdut.vbase) from=$pattern_start to=$pattern_stop
  let pattern_mean = bb_mean - base_mean - $offset_level
  print pattern_mean > settled.txt
  alterparam shift = $&pattern_mean
  alterparam armed = 1
  alterparam carrier_hz = $run_hz
  reset
end
