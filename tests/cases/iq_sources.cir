i/q sources read back through the mixdown figures
.options num_threads=1
vip bb_ip 0 sin(0.6 0.025 40e6 0 0 10)
vin bb_in 0 sin(0.6 -0.025 40e6 0 0 10)
vqp bb_qp 0 sin(0.6 0.025 40e6 0 0 101)
vqn bb_qn 0 sin(0.6 -0.025 40e6 0 0 101)
vrp rf_p 0 sin(0.3 0.005 2.44e9 0 0 0)
vrn rf_n 0 sin(0.3 -0.005 2.44e9 0 0 0)
.control
set filetype=@FILETYPE@
tran 5p 100n 0 5p
write @RAWFILE@ v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n)
.endc
.end
