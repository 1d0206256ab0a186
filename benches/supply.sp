supply: vdd current of the whole macro with the lo on, code 8
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.include $ROOT/benches/codes_idle.inc
.options num_threads=1 method=gear reltol=1e-4 klu

* reset pulsed low from 0.5 to 2 ns with no load strobe, so both codes stay at 8
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 0

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save i(Vdd)
tran 20p 50n
meas tran idd avg i(Vdd) from=25n to=50n
if idd = 0
  echo supply current measure failed
  quit 1
end
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"

.endc
.end
