powerdown: vdd current with pd high, register as kit cells, reference source on
.include $ROOT/build/trim_reg_cells.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.include $ROOT/benches/codes_idle.inc
.options num_threads=1 method=gear reltol=1e-4 klu

* pd high throughout, reset pulsed so the flops start in a known state
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 {vdd}

.control
save i(Vdd)
tran 50p 60n
meas tran ipd avg i(Vdd) from=40n to=60n
if ipd = 0
  echo power-down current measure failed
  quit 1
end
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"

.endc
.end
