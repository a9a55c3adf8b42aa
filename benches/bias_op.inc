* BIAS AT THE OPERATING POINT
* Written to bias_op.txt for the post script, which fails the run on a dead or runaway bias.
print i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) > bias_op.txt
print i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) >> bias_op.txt
print i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo) >> bias_op.txt
