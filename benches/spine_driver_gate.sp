Spine driver gating pulses

.param per_2g5=400p per_4g0=250p
.param edge=15p
.param toggle_4g0='4.13*per_4g0' toggle_2g5='3.37*per_2g5'

* power the cells
Vdrive drive 0 {vdd}
Vs2g5 vs_2g5 0 {vdd}
Vs4g0 vs_4g0 0 {vdd}

* stand in for the ring
Vp2g5 src_p_2g5 0 pulse(0 {vdd} 0 {edge} {edge} {per_2g5/2-edge} {per_2g5})
Vn2g5 src_n_2g5 0 pulse({vdd} 0 0 {edge} {edge} {per_2g5/2-edge} {per_2g5})
Vp4g0 src_p_4g0 0 pulse(0 {vdd} 0 {edge} {edge} {per_4g0/2-edge} {per_4g0})
Vn4g0 src_n_4g0 0 pulse({vdd} 0 0 {edge} {edge} {per_4g0/2-edge} {per_4g0})

* toggle the gate enables
* Every gate edge lands 0.13 of a period (4.0 GHz) or 0.37 of a period (2.5 GHz) later
* in the clock cycle than the one before, so the run sweeps the whole cycle.
Vg4g0 gate_src_4g0 0 pulse({vdd} 0 1n {edge} {edge} {toggle_4g0-edge} {2*toggle_4g0})
Vg2g5 gate_src_2g5 0 pulse({vdd} 0 1n {edge} {edge} {toggle_2g5-edge} {2*toggle_2g5})

* drive one copy at 4.0 GHz
Xip4g0 0 drive src_p_4g0 inp_4g0 INVx1_ASAP7_75t_R
Xin4g0 0 drive src_n_4g0 inn_4g0 INVx1_ASAP7_75t_R
Xg4g0 0 drive gate_src_4g0 gate_4g0 INVx1_ASAP7_75t_R
Xs4g0 inp_4g0 inn_4g0 gate_4g0 spine_4g0 vs_4g0 0 spine_driver
Cp4g0 inp_4g0 0 2f
Cn4g0 inn_4g0 0 2f
Cg4g0 gate_4g0 0 2f
Cl4g0 spine_4g0 0 200f

* drive one at 2.5 GHz
Xip2g5 0 drive src_p_2g5 inp_2g5 INVx1_ASAP7_75t_R
Xin2g5 0 drive src_n_2g5 inn_2g5 INVx1_ASAP7_75t_R
Xg2g5 0 drive gate_src_2g5 gate_2g5 INVx1_ASAP7_75t_R
Xs2g5 inp_2g5 inn_2g5 gate_2g5 spine_2g5 vs_2g5 0 spine_driver
Cp2g5 inp_2g5 0 2f
Cn2g5 inn_2g5 0 2f
Cg2g5 gate_2g5 0 2f
Cl2g5 spine_2g5 0 200f

.options method=trap
.tran 0.5p 18n 0 1p

.control
echo "spine_driver: transient to 18 ns"
run
let half = mean(v(drive))/2
let low = mean(v(drive))/10
let high = mean(v(drive))*0.9

* count crossings, then time every pulse
* Rising crossings are counted at 10, 50 and 90 % of vdd, so a runt that stops short of
* mid-rail is still caught and no measure asks for an edge that is not there.
let runt_count = 0
let pulse_count = 0
let shortest = 1
let period_4g0 = 250e-12
let period_2g5 = 400e-12
foreach tag 4g0 2g5
  set name = spine_$tag
  let period = period_$tag
  let points = length(v($name))
  let above = v($name) gt low
  let steps = above[1,points-1] - above[0,points-2]
  let rises_low = mean(steps gt 0)*(points-1)
  let above = v($name) gt half
  let steps = above[1,points-1] - above[0,points-2]
  let rises_half = mean(steps gt 0)*(points-1)
  let falls_half = mean(steps lt 0)*(points-1)
  let above = v($name) gt high
  let steps = above[1,points-1] - above[0,points-2]
  let rises_high = mean(steps gt 0)*(points-1)
  let runt_count = runt_count + (rises_low - rises_half) + (rises_half - rises_high)
  let pulse_count = pulse_count + rises_half
  echo "spine_driver: $name has $&rises_half pulses, timing them"
  let k = 1
  while k <= falls_half
    meas tran width trig v($name) val=$&half rise=$&k targ v($name) val=$&half fall=$&k
    if width/period < shortest
      let shortest = width/period
    end
    if k < rises_half
      let j = k + 1
      meas tran width trig v($name) val=$&half fall=$&k targ v($name) val=$&half rise=$&j
      if width/period < shortest
        let shortest = width/period
      end
    end
    let k = k + 1
  end
end
let min_pulse_pct = 100*shortest

* report the figures
echo "min_pulse_pct = $&min_pulse_pct"
echo "runt_count = $&runt_count"
echo "pulse_count = $&pulse_count"
.endc
.end
