* whole-macro bench surroundings
.include $ROOT/cir/doubler.sp
.include $ROOT/cir/lo_core.sp
.include $ROOT/cir/ondquad.sp

* supply, reference from its own source
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Iref vref iref 50u

* lo, 0 dBm available from 2 x 50 ohm
Vlop slo_p 0 sin(0 0.4472 600meg)
Vlon slo_n 0 sin(0 -0.4472 600meg)
Rlop slo_p lo_p 50
Rlon slo_n lo_n 50

* rf, -30 dBm available from 2 x 50 ohm at f_rf
Vrfp srf_p 0 sin(0 14.14m {f_rf})
Vrfn srf_n 0 sin(0 -14.14m {f_rf})
Rrfp srf_p rf_p 50
Rrfn srf_n rf_n 50

* baseband loads
Rip bb_ip 0 10k
Cip bb_ip 0 1p
Rin bb_in 0 10k
Cin bb_in 0 1p
Rqp bb_qp 0 10k
Cqp bb_qp 0 1p
Rqn bb_qn 0 10k
Cqn bb_qn 0 1p

Xdut vdd 0 lo_p lo_n rf_p rf_n bb_ip bb_in bb_qp bb_qn iref pd ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 load rst_n ondquad
