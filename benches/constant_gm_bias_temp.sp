Constant-gm bias over temperature

.csparam rscale_now={rscale}
.csparam vdd_now={vdd}

* supply ramp from zero
Vdd vdd 0 pwl(0 0 1n 0 2n {vdd})

* enable through a kit inverter
Ven en_in 0 0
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
foreach celsius 0 105
  echo "bias: transient at $celsius C"
  option temp=$celsius
  tran 1p 100n 0 5p uic

  * settled output
  meas tran iref avg i(vsense) from=80n to=100n
  meas tran idd avg i(vdd) from=80n to=100n
  let iref_ua = iref*1e6
  let icpr_v = 2*iref*21.6e3*rscale_now
  let icpr_err_pct = 100*(icpr_v/(0.432*vdd_now/0.7) - 1)
  let idd_ua = -idd*1e6

  * start-up from the supply ramp
  let level = 0.95*iref
  meas tran t_supply when i(vsense)=$&level rise=1
  let startup_ns = (t_supply - 1n)*1e9

  echo "iref_ua_{$celsius}c = $&iref_ua"
  echo "icpr_v_{$celsius}c = $&icpr_v"
  echo "icpr_err_pct_{$celsius}c = $&icpr_err_pct"
  echo "startup_ns_{$celsius}c = $&startup_ns"
  echo "idd_ua_{$celsius}c = $&idd_ua"
end
.endc
.end
