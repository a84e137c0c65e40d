funtia n-well forward bias and signal-path operating points

* corner, the lines below change together
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vpd=1.2 iavg=100u

.option method=gear reltol=1e-4
.param forward=0
.csparam vdd={vdd}

* tia inverter of one half, well driven from vwell
vsupply1 supply1 0 {vdd}
vwell1 well1 0 {vdd - forward}
xtn1 tia tia 0 0 sg13_lv_nmos w=36u l=0.25u ng=24
xtp1 tia tia supply1 well1 sg13_lv_pmos w=54u l=0.18u ng=36

* transconductor of one gain-stage half, 17 units
vsupply2 supply2 0 {vdd}
vwell2 well2 0 {vdd - forward}
xgn2 stage stage 0 0 sg13_lv_nmos w=17u l=0.18u ng=17
xgp2 stage stage supply2 well2 sg13_lv_pmos w=25.5u l=0.13u ng=17

* whole channel at the photocurrent iavg, with its own well bias
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/gain.spice
.include $ROOT/build/netlist/dcloop.spice
.include $ROOT/build/netlist/outbuf.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 dc {vdd} ac 0
ipd vpd pdx dc {iavg} ac 0

* copy of the dummy branch, held at the level of the channel's dummy input
vdummy dummy 0 dc 0.55 ac 0
xdummy_series dummy dummyx 0 rppd w=4u l=0.5u m=1 b=0
xdummy_mim dummyx vpd cap_cmim w=8u l=8u m=1
xdummy_mos0 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos1 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos2 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos3 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos4 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos5 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos6 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1
xdummy_mos7 dummyx vpd dummyx 0 sg13_lv_nmos w=0.8u l=1.2u ng=1 m=1

.control
set num_threads=1
setplot new
set table = $curplot
compose forward_bias values 0 0.1 0.2 0.3 0.4 0.5
let count = length(forward_bias)
let tia_vth = vector(count)
let tia_current = vector(count)
let tia_gm = vector(count)
let tia_well = vector(count)
let stage_vth = vector(count)
let stage_current = vector(count)
let stage_gm = vector(count)
let stage_well = vector(count)

* sweep of the forward bias on the two inverters
let index = 0
while index < count
  let value = forward_bias[index]
  alterparam forward = $&value
  reset
  op
  let {$table}.tia_vth[{$table}.index] = abs(@n.xtp1.nsg13_lv_pmos[vth])
  let {$table}.tia_current[{$table}.index] = @n.xtn1.nsg13_lv_nmos[ids]
  let {$table}.tia_gm[{$table}.index] = @n.xtn1.nsg13_lv_nmos[gm] + @n.xtp1.nsg13_lv_pmos[gm]
  let {$table}.tia_well[{$table}.index] = abs(i(vwell1))
  let {$table}.stage_vth[{$table}.index] = abs(@n.xgp2.nsg13_lv_pmos[vth])
  let {$table}.stage_current[{$table}.index] = @n.xgn2.nsg13_lv_nmos[ids]
  let {$table}.stage_gm[{$table}.index] = @n.xgn2.nsg13_lv_nmos[gm] + @n.xgp2.nsg13_lv_pmos[gm]
  let {$table}.stage_well[{$table}.index] = abs(i(vwell2))
  setplot $table
  let index = index + 1
end

echo
echo "forward bias sweep, vdd =" $&vdd
echo "forward bias V          " $&forward_bias
let shown = nint(1000*tia_vth)
echo "tia pmos vth mV         " $&shown
let shown = nint(1000*tia_current*1e3)/1000
echo "tia current mA          " $&shown
let shown = nint(100*tia_gm*1e3)/100
echo "tia Gm mS               " $&shown
let shown = nint(100*tia_gm/tia_gm[0])/100
echo "tia Gm ratio            " $&shown
let shown = tia_well*1e9
echo "tia well current nA     " $&shown
let shown = nint(1000*stage_vth)
echo "stage pmos vth mV       " $&shown
let shown = nint(1000*stage_current*1e6)/1000
echo "stage current uA        " $&shown
let shown = nint(100*stage_gm*1e3)/100
echo "stage Gm mS             " $&shown
let shown = nint(100*stage_gm/stage_gm[0])/100
echo "stage Gm ratio          " $&shown
let shown = stage_well*1e9
echo "stage well current nA   " $&shown

* channel at its own well bias
alterparam forward = 0
reset
op
let vnw = v(xdut.xchannel.vnw)
let dummy_level = v(xdut.xchannel.dmin)
set dummy_dc = "$&dummy_level"
let forward_channel = vdd - vnw
let vddt = v(xdut.xchannel.vddt)
let rail_drop_mv = 1000*(v(vdd) - vddt)
* the vnw sink carries the divider current and the well current
let sink_ua = 1e6*@n.xdut.xchannel.xbias.xws.nsg13_lv_nmos[ids]
let supply_ma = -1000*i(vsup)
echo
echo "channel at iavg"
print vnw forward_channel vddt rail_drop_mv sink_ua supply_ma

* ripple transfer from the vdd port to the tia rail
alter vsup acmag=1
ac dec 40 1meg 10g
let rail = mag(v(xdut.xchannel.vddt)/v(vdd))
let rail_corner = -1
let rail_1g = -1
meas ac rail_corner when rail=0.7071 fall=1
meas ac rail_1g find rail at=1g
if rail_corner > 0
  let rail_corner_mhz = rail_corner/1e6
  let rail_1g_db = db(rail_1g)
  print rail_corner_mhz rail_1g_db
end
alter vsup acmag=0

* stage by stage from the photodiode, midband
alter ipd acmag=1
ac dec 40 1meg 30g
let tia = v(xdut.xchannel.tp) - v(xdut.xchannel.tn)
let stage1 = v(xdut.xchannel.g1p) - v(xdut.xchannel.g1n)
let stage2 = v(xdut.xchannel.g2p) - v(xdut.xchannel.g2n)
let channel_mag = mag(v(outp) - v(outn))
let tia_mag = mag(tia)
let tia_at_100m = -1
let tia_bw = -1
meas ac tia_at_100m find tia_mag at=100meg
let channel_at_100m = -1
let channel_max = -1
meas ac channel_at_100m find channel_mag at=100meg
meas ac channel_max max channel_mag from=100meg to=30g
let tia_half = tia_at_100m/sqrt(2)
meas ac tia_bw when tia_mag=tia_half fall=last
let gain1_mag = mag(stage1/tia)
let gain2_mag = mag(stage2/stage1)
let to_g2 = -real(stage2)
let gain1_at_100m = -1
let gain2_at_100m = -1
let to_g2_at_100m = 0
meas ac gain1_at_100m find gain1_mag at=100meg
meas ac gain2_at_100m find gain2_mag at=100meg
meas ac to_g2_at_100m find to_g2 at=100meg
if tia_bw > 0
  let tia_zt_db = db(tia_at_100m)
  let tia_bw_ghz = tia_bw/1e9
  let g2n_minus_g2p_kohm = to_g2_at_100m/1e3
  let peaking_db = db(channel_max/channel_at_100m)
  print tia_zt_db tia_bw_ghz gain1_at_100m gain2_at_100m g2n_minus_g2p_kohm peaking_db
end

* dummy capacitance at its own bias
alter vdummy dc = $dummy_dc
alter ipd acmag=0
alter vdummy acmag=1
ac lin 10 100meg 1g
let dummy_all = -1e15*imag(i(vdummy))/(2*pi*frequency)
let dummy_ff = dummy_all[0]
let dummy_1g_ff = dummy_all[9]
echo "dummy input level V and capacitance fF" $dummy_dc
print dummy_ff dummy_1g_ff

echo
let shunt_ms = nint(1000*1e3*@n.xdut.xchannel.xcore.xasp0.nsg13_lv_nmos[gds])/1000
let shunt_vgt = nint(1000*@n.xdut.xchannel.xcore.xasp0.nsg13_lv_nmos[vgt])
echo "gate shunt unit, gds (mS) and vgs - vth (mV)" $&shunt_ms $&shunt_vgt
echo "signal devices of the p half, one unit each, in the order ids (uA), gm (mS), vgs - vth (mV)"
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xtpn0.nsg13_lv_nmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xtpn0.nsg13_lv_nmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xtpn0.nsg13_lv_nmos[vgt])
echo "tia nmos                    " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xtpp0.nsg13_lv_pmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xtpp0.nsg13_lv_pmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xtpp0.nsg13_lv_pmos[vgt])
echo "tia pmos                    " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xatpn0.nsg13_lv_nmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xatpn0.nsg13_lv_nmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xatpn0.nsg13_lv_nmos[vgt])
echo "gain 1 transconductor nmos  " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xatpp0.nsg13_lv_pmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xatpp0.nsg13_lv_pmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xatpp0.nsg13_lv_pmos[vgt])
echo "gain 1 transconductor pmos  " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xalpn0.nsg13_lv_nmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xalpn0.nsg13_lv_nmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xalpn0.nsg13_lv_nmos[vgt])
echo "gain 1 load nmos            " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xalpp0.nsg13_lv_pmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xalpp0.nsg13_lv_pmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xalpp0.nsg13_lv_pmos[vgt])
echo "gain 1 load pmos            " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xaxpn0.nsg13_lv_nmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xaxpn0.nsg13_lv_nmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xaxpn0.nsg13_lv_nmos[vgt])
echo "gain 1 cross nmos           " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xcore.xaxpp0.nsg13_lv_pmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xcore.xaxpp0.nsg13_lv_pmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xcore.xaxpp0.nsg13_lv_pmos[vgt])
echo "gain 1 cross pmos           " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xgain.xbtpn0.nsg13_lv_nmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xgain.xbtpn0.nsg13_lv_nmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xgain.xbtpn0.nsg13_lv_nmos[vgt])
echo "gain 2 transconductor nmos  " $&unit_ids $&unit_gm $&unit_vgt
let unit_ids = nint(100*1e6*abs(@n.xdut.xchannel.xgain.xbtpp0.nsg13_lv_pmos[ids]))/100
let unit_gm = nint(1000*1e3*@n.xdut.xchannel.xgain.xbtpp0.nsg13_lv_pmos[gm])/1000
let unit_vgt = nint(1000*@n.xdut.xchannel.xgain.xbtpp0.nsg13_lv_pmos[vgt])
echo "gain 2 transconductor pmos  " $&unit_ids $&unit_gm $&unit_vgt
.endc
.end
