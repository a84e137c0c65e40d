funtia sizing, sg13_lv_nmos and sg13_lv_pmos over channel length

* corner, the three lines change together (ss_cold is mos_ss, -40, 1.08)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

.option method=gear reltol=1e-4
.param gate_length=0.13u nmos_width=10u width_ratio=2 fingers=5
.csparam vdd={vdd}

* constant-current threshold, 50 mV across the channel
vdn nmos_drain 0 0.05
vgn nmos_gate 0 0
xvn nmos_drain nmos_gate 0 0 sg13_lv_nmos w=10u l={gate_length} ng=5
vsp pmos_source 0 {vdd}
vdp pmos_source pmos_drain 0.05
vgp pmos_source pmos_gate 0
xvp pmos_drain pmos_gate pmos_source pmos_source sg13_lv_pmos w=10u l={gate_length} ng=5

* pmos fingers follow the width so that each stays near 2 um, because fingers
* wider than 10 um leave the model's range and make the trip point fold back
.param pmos_fingers={max(1, floor(width_ratio*fingers + 0.5))}

* self-biased inverter
vsupply supply 0 {vdd}
xn1 trip trip 0 0 sg13_lv_nmos w={nmos_width} l={gate_length} ng={fingers}
xp1 trip trip supply supply sg13_lv_pmos w={width_ratio*nmos_width} l={gate_length} ng={pmos_fingers}

* copies held at the trip voltage, one driven at the gate and one at the drain
vsupply2 supply2 0 {vdd}
vgate2 gate2 0 dc 0.5 ac 1
vdrain2 drain2 0 dc 0.5
xn2 drain2 gate2 0 0 sg13_lv_nmos w={nmos_width} l={gate_length} ng={fingers}
xp2 drain2 gate2 supply2 supply2 sg13_lv_pmos w={width_ratio*nmos_width} l={gate_length} ng={pmos_fingers}
vsupply3 supply3 0 {vdd}
vgate3 gate3 0 dc 0.5
vdrain3 drain3 0 dc 0.5 ac 1
xn3 drain3 gate3 0 0 sg13_lv_nmos w={nmos_width} l={gate_length} ng={fingers}
xp3 drain3 gate3 supply3 supply3 sg13_lv_pmos w={width_ratio*nmos_width} l={gate_length} ng={pmos_fingers}

.control
set num_threads=1
setplot new
set table = $curplot

* rows 0 to 7 use a 10 um nmos, rows 8 to 15 the width for 10 mS at ss_cold.
* tt_ratio is copied from the ratio search of the tt run and target_width_um is
* 10 mS over the Gm per um of the ss_cold run, so refresh both when the models change.
compose length_um values 0.13 0.15 0.18 0.20 0.25 0.30 0.40 0.50
compose tt_ratio values 1.609 2.324 3.286 3.801 4.733 5.340 6.052 6.454
compose target_width_um values 110.6 74.3 51.6 44.8 37.4 35.2 35.5 37.8
let row_length = vector(16)
let row_width = vector(16)
let row_ratio = vector(16)
let index = 0
while index < 8
  let row_length[index] = length_um[index]
  let row_length[index+8] = length_um[index]
  let row_width[index] = 10
  let row_width[index+8] = target_width_um[index]
  let row_ratio[index] = tt_ratio[index]
  let row_ratio[index+8] = tt_ratio[index]
  let index = index + 1
end

let trip_now = 0
let vth_n = 0*vector(16)
let vth_p = 0*vector(16)
let ratio_this_corner = 0*vector(16)
let trip_voltage = 0*vector(16)
let supply_current = 0*vector(16)
let pmos_fingers = 0*vector(16)
let model_vth_n = 0*vector(16)
let model_vth_p = 0*vector(16)
let gm_n = 0*vector(16)
let gm_p = 0*vector(16)
let gds_n = 0*vector(16)
let gds_p = 0*vector(16)
let gm_total = 0*vector(16)
let gds_total = 0*vector(16)
let cgg = 0*vector(16)
let cgd = 0*vector(16)

let row = 0
while row < 16
  let length_m = row_length[row]*1e-6
  let width_m = row_width[row]*1e-6
  let finger_count = nint(row_width[row]/2)
  alterparam gate_length = $&length_m
  alterparam nmos_width = $&width_m
  alterparam fingers = $&finger_count

  if row < 8

    * threshold at 100 nA x W/L
    let target = 100e-9*10/row_length[row]
    set target = "$&target"
    reset
    dc vgn 0 1 1m
    let drain_current = -i(vdn)
    meas dc vth when drain_current=$target
    let {$table}.vth_n[{$table}.row] = vth
    dc vgp 0 1 1m
    let drain_current = -i(vdp)
    meas dc vth when drain_current=$target
    let {$table}.vth_p[{$table}.row] = vth
    setplot $table

    * width ratio that puts the trip point at vdd/2 at this corner
    let low = 0.5
    let high = 16
    repeat 20
      let middle = (low + high)/2
      alterparam width_ratio = $&middle
      reset
      op
      let {$table}.trip_now = v(trip)
      setplot $table
      if trip_now < vdd/2
        let low = middle
      else
        let high = middle
      end
    end
    let ratio_this_corner[row] = (low + high)/2
  end

  * inverter at the tt ratio
  let ratio = row_ratio[row]
  alterparam width_ratio = $&ratio
  reset
  op
  let {$table}.trip_now = v(trip)
  setplot $table
  alter vgate2 dc = $&trip_now
  alter vdrain2 dc = $&trip_now
  alter vgate3 dc = $&trip_now
  alter vdrain3 dc = $&trip_now
  * gate capacitance comes from the ac currents, because the psp cgg output
  * leaves out the overlap part (cgsol, cgdol)
  ac lin 1 1meg 1meg
  let omega = 2*pi*1e6
  let {$table}.trip_voltage[{$table}.row] = {$table}.trip_now
  let {$table}.supply_current[{$table}.row] = @n.xn1.nsg13_lv_nmos[ids]
  let {$table}.pmos_fingers[{$table}.row] = @n.xp1.nsg13_lv_pmos[nf]
  let {$table}.model_vth_n[{$table}.row] = @n.xn1.nsg13_lv_nmos[vth]
  let {$table}.model_vth_p[{$table}.row] = abs(@n.xp1.nsg13_lv_pmos[vth])
  let {$table}.gm_n[{$table}.row] = @n.xn1.nsg13_lv_nmos[gm]
  let {$table}.gm_p[{$table}.row] = @n.xp1.nsg13_lv_pmos[gm]
  let {$table}.gds_n[{$table}.row] = @n.xn1.nsg13_lv_nmos[gds]
  let {$table}.gds_p[{$table}.row] = @n.xp1.nsg13_lv_pmos[gds]
  let {$table}.gm_total[{$table}.row] = -real(i(vdrain2))
  let {$table}.gds_total[{$table}.row] = -real(i(vdrain3))
  let {$table}.cgg[{$table}.row] = -imag(i(vgate2))/omega
  let {$table}.cgd[{$table}.row] = imag(i(vgate3))/omega
  setplot $table

  let row = row + 1
end

* derived columns
let gain = gm_total/gds_total
let cgs_cgb = cgg - cgd
let ft = gm_total/(2*pi*cgg)
let sigma_vt_n = 3.9/sqrt(row_width*row_length)
let sigma_vt_p = 2.2/sqrt(row_width*row_length)
let beta_error = 100*0.002/row_length
let feedback_resistance = 900
let gain_with_rf = gm_total/(gds_total + 1/feedback_resistance)
let rf_cgd_pole = 1/(2*pi*feedback_resistance*cgd)

* report, one line per quantity and one column per length
let base_width = row_width[0,7]
echo
echo "threshold and mismatch, W = 10 um, vdd =" $&vdd
echo "L um                    " $&length_um
let shown = nint(1000*vth_n[0,7])
echo "vth n mV, 100 nA W/L    " $&shown
let shown = nint(1000*vth_p[0,7])
echo "vth p mV, 100 nA W/L    " $&shown
let shown = nint(100*sigma_vt_n[0,7])/100
echo "sigma vt n mV           " $&shown
let shown = nint(100*sigma_vt_p[0,7])/100
echo "sigma vt p mV           " $&shown
let shown = nint(100*beta_error[0,7])/100
echo "beta error from L %     " $&shown
let shown = nint(1000*ratio_this_corner[0,7])/1000
echo "Wp/Wn for vdd/2 here    " $&shown

echo
echo "self-biased inverter at the tt ratio, per um of nmos width"
echo "L um                    " $&length_um
let shown = row_ratio[0,7]
echo "Wp/Wn                   " $&shown
let shown = nint(1000*trip_voltage[0,7])
echo "trip mV                 " $&shown
let shown = nint(1000*model_vth_n[0,7])
echo "model vth n mV          " $&shown
let shown = nint(1000*model_vth_p[0,7])
echo "model vth p mV          " $&shown
let shown = nint(100*supply_current[0,7]/base_width*1e6)/100
echo "current uA/um           " $&shown
let shown = nint(100*gm_n[0,7]/supply_current[0,7])/100
echo "gm/Id n 1/V             " $&shown
let shown = nint(100*gm_p[0,7]/supply_current[0,7])/100
echo "gm/Id p 1/V             " $&shown
let shown = nint(100*gm_total[0,7]/supply_current[0,7])/100
echo "Gm/Id 1/V               " $&shown
let shown = nint(10*gm_n[0,7]/base_width*1e6)/10
echo "gm n uS/um              " $&shown
let shown = nint(10*gm_p[0,7]/base_width*1e6)/10
echo "gm p uS/um              " $&shown
let shown = nint(10*gm_total[0,7]/base_width*1e6)/10
echo "Gm uS/um                " $&shown
let shown = nint(100*gds_n[0,7]/base_width*1e6)/100
echo "gds n uS/um             " $&shown
let shown = nint(100*gds_p[0,7]/base_width*1e6)/100
echo "gds p uS/um             " $&shown
let shown = nint(100*gain[0,7])/100
echo "A                       " $&shown
let shown = nint(1000*cgg[0,7]/base_width*1e15)/1000
echo "Cgg fF/um               " $&shown
let shown = nint(1000*cgs_cgb[0,7]/base_width*1e15)/1000
echo "Cgs+Cgb fF/um           " $&shown
let shown = nint(1000*cgd[0,7]/base_width*1e15)/1000
echo "Cgd fF/um               " $&shown
let shown = nint(10*ft[0,7]/1e9)/10
echo "fT GHz                  " $&shown

echo
echo "self-biased inverter sized for Gm = 10 mS at ss_cold"
echo "L um                    " $&length_um
echo "Wn um                   " $&target_width_um
let shown = nint(target_width_um/2)
echo "fingers n               " $&shown
let shown = nint(10*tt_ratio*target_width_um)/10
echo "Wp um                   " $&shown
let shown = pmos_fingers[8,15]
echo "fingers p               " $&shown
let shown = nint(1000*trip_voltage[8,15])
echo "trip mV                 " $&shown
let shown = nint(1000*supply_current[8,15]*1e3)/1000
echo "current mA              " $&shown
let shown = nint(100*gm_total[8,15]*1e3)/100
echo "Gm mS                   " $&shown
let shown = nint(100*gain[8,15])/100
echo "A                       " $&shown
let shown = nint(100*gain_with_rf[8,15])/100
echo "A with RF               " $&shown
let shown = nint(10*cgg[8,15]*1e15)/10
echo "Cgg fF                  " $&shown
let shown = nint(10*cgs_cgb[8,15]*1e15)/10
echo "Cgs+Cgb fF              " $&shown
let shown = nint(10*cgd[8,15]*1e15)/10
echo "Cgd fF                  " $&shown
let shown = nint(10*ft[8,15]/1e9)/10
echo "fT GHz                  " $&shown
let shown = nint(100*rf_cgd_pole[8,15]/1e9)/100
echo "RF Cgd pole GHz         " $&shown
let shown = nint(100*sigma_vt_n[8,15])/100
echo "sigma vt n mV           " $&shown
.endc
.end
