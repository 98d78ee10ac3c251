Constant-gm bias start-up and output

.csparam rscale_now={rscale}
.csparam vdd_now={vdd}

* supply ramp from zero
Vdd vdd 0 pwl(0 0 1n 0 2n {vdd})

* enable through a kit inverter
Ven en_in 0 pulse(0 {vdd} 100n 20p 20p 50n 1)
Xdrive 0 vdd en_in en INVx1_ASAP7_75t_R

Xbias en icp_ref vdd 0 constant_gm_bias

* pump input stand-in
Vsense icp_ref pump_in 0
Npump pump_in pump_in 0 0 nmos_lvt l=40n nfin=4

* wiring between blocks
Cwen en 0 2f
Cwicp icp_ref 0 2f

.options method=trap
.control
* Cap the step at 5 ps because the kit inverter stops with a too-small timestep at 20 ps.
echo "bias: supply ramp, en low at 100 ns, en high at 150 ns"
tran 1p 250n 0 5p uic
echo "bias: transient done"

* settled output with en high
meas tran iref avg i(vsense) from=80n to=100n
meas tran idd avg i(vdd) from=80n to=100n
let iref_ua = iref*1e6
let icpr_v = 2*iref*21.6e3*rscale_now
let icpr_err_pct = 100*(icpr_v/(0.432*vdd_now/0.7) - 1)
let idd_ua = -idd*1e6
let power_uw = idd_ua*vdd_now
print iref_ua icpr_v icpr_err_pct idd_ua power_uw

* start-up from the supply ramp
let level = 0.95*iref
meas tran t_supply when i(vsense)=$&level rise=1
let startup_ns = (t_supply - 1n)*1e9
print startup_ns

* shutdown with en low
meas tran ioff avg i(vsense) from=140n to=150n
meas tran iddoff avg i(vdd) from=140n to=150n
let iref_off_na = ioff*1e9
let idd_off_ua = -iddoff*1e6
print iref_off_na idd_off_ua

* restart from en
meas tran ton avg i(vsense) from=230n to=250n
let half = vdd_now/2
meas tran t_en_rise when v(en)=$&half rise=1 from=149n
let level = 0.95*ton
meas tran t_restart when i(vsense)=$&level rise=1 from=150n
let en_startup_ns = (t_restart - t_en_rise)*1e9
let iref_restart_ua = ton*1e6
print en_startup_ns iref_restart_ua
.endc
.end
