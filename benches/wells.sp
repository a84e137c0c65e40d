funtia well and body bias at the operating point
.param iavg=100u
.option noopiter
.csparam iavg={iavg}
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdx dc {iavg}

* test loads on the well nets, zero until the load step
iload_nw vdd xdut.xchannel.vnw dc 0
iload_nwt vdd xdut.xchannel.vnwt dc 0
iload_pw xdut.xchannel.vpw 0 dc 0

* The junction figure is taken on replica units, one for each device group and half, held at the
* channel's own node voltages through unity buffers. The bench then needs no device name of the
* core, whose extracted netlist renames every finger, and the replicas load no channel node.
erail rail 0 vdd 0 1
erailt railt 0 xdut.xchannel.vddt 0 1
enw nw 0 xdut.xchannel.vnw 0 1
enwt nwt 0 xdut.xchannel.vnwt 0 1
epw pw 0 xdut.xchannel.vpw 0 1
epdin rpdin 0 pdin 0 1
edmin rdmin 0 xdut.xchannel.dmin 0 1
etp rtp 0 xdut.xchannel.tp 0 1
etn rtn 0 xdut.xchannel.tn 0 1
eg1p rg1p 0 xdut.xchannel.g1p 0 1
eg1n rg1n 0 xdut.xchannel.g1n 0 1
elg1 rlg1 0 xdut.lg1 0 1
eg2p rg2p 0 xdut.xchannel.g2p 0 1
eg2n rg2n 0 xdut.xchannel.g2n 0 1
elg2 rlg2 0 xdut.lg2 0 1
elgn2 rlgn2 0 xdut.xchannel.lgn2 0 1

* pMOS unit with the vertical pnp of its source and of its drain (p+, n-well, substrate). The
* kit's pnpMPA stands in for it at the emitter area of each p+ region.
.subckt pjunction d g s b w=1u l=1u ng=1 area_s=1p area_d=1p
vd d dx 0
vb b bx 0
xm dx g s bx sg13_lv_pmos w={w} l={l} ng={ng}
vcs cs 0 0
xqs cs b s pnpMPA a={area_s}
vcd cd 0 0
xqd cd b d pnpMPA a={area_d}
.ends

* nMOS unit in its isolated p-well with the vertical npn of its source and drain (n+, p-well,
* nBuLay). The kit has no model of that npn, so pnpMPA stands in with the same saturation
* current density: mirrored, its emitter sits at the base-emitter voltage of the npn, its base
* at 0 and its collector 0.5 V below.
.subckt njunction d g s b w=1u l=1u ng=1 area_s=1p area_d=1p
vd d dx 0
vb b bx 0
xm dx g s bx sg13_lv_nmos w={w} l={l} ng={ng}
ees es 0 b s 1
eed ed 0 b d 1
vcollector cn 0 -0.5
vcs cs cn 0
xqs cs 0 es pnpMPA a={area_s}
vcd cd cn 0
xqd cd 0 ed pnpMPA a={area_d}
.ends

* Emitter areas follow the kit's own as and ad for these widths and finger counts (z1 0.34 um,
* z2 0.38 um), the areas that the replicas themselves get.
.param tia_p_s=1.08p tia_p_d=1.08p tia_n_s=1.02p tia_n_d=0.57p
.param gain_p_s=0.51p gain_p_d=0.51p gain_n_s=0.34p gain_n_d=0.34p

* tia, both halves
xtpp rtp rpdin railt nwt pjunction w=4.5u l=0.18u ng=3 area_s={tia_p_s} area_d={tia_p_d}
xtpn rtp rpdin 0 pw njunction w=3u l=0.25u ng=2 area_s={tia_n_s} area_d={tia_n_d}
xtnp rtn rdmin railt nwt pjunction w=4.5u l=0.18u ng=3 area_s={tia_p_s} area_d={tia_p_d}
xtnn rtn rdmin 0 pw njunction w=3u l=0.25u ng=2 area_s={tia_n_s} area_d={tia_n_d}

* gain stage 1: transconductor, load and cross-coupled units of both halves
* The n-half load gate is inside the core and sits at the half's output at DC.
xatpp rg1p rtp rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xatpn rg1p rtp 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xatnp rg1n rtn rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xatnn rg1n rtn 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xalpp rg1p rlg1 rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xalpn rg1p rlg1 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xalnp rg1n rg1n rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xalnn rg1n rg1n 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xaxpp rg1p rg1n rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xaxpn rg1p rg1n 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xaxnp rg1n rg1p rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xaxnn rg1n rg1p 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}

* gain stage 2
xbtpp rg2p rg1p rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xbtpn rg2p rg1p 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xbtnp rg2n rg1n rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xbtnn rg2n rg1n 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xblpp rg2p rlg2 rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xblpn rg2p rlg2 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xblnp rg2n rlgn2 rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xblnn rg2n rlgn2 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xbxpp rg2p rg2n rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xbxpn rg2p rg2n 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}
xbxnp rg2n rg2p rail nw pjunction w=1.5u l=0.13u area_s={gain_p_s} area_d={gain_p_d}
xbxnn rg2n rg2p 0 pw njunction w=1u l=0.18u area_s={gain_n_s} area_d={gain_n_d}

.control
set num_threads=1
set units = ( tpp tpn tnp tnn atpp atpn atnp atnn alpp alpn alnp alnn axpp axpn axnp axnn btpp btpn btnp btnn blpp blpn blnp blnn bxpp bxpn bxnp bxnn )

op
let fwd_nw_v = v(vdd) - v(xdut.xchannel.vnw)
let fwd_nwt_v = v(xdut.xchannel.vddt) - v(xdut.xchannel.vnwt)
let fwd_pw_v = v(xdut.xchannel.vpw)
let vddt_drop_mv = 1000*(v(vdd) - v(xdut.xchannel.vddt))
let supply_mw = -1000*v(vsrc)*i(vsup)

* Driver currents by device name: the bias cell is simulated from its schematic.
let sink_nw_ua = 1e6*@n.xdut.xchannel.xbias.xws.nsg13_lv_nmos[ids]
let sink_nwt_ua = 1e6*@n.xdut.xchannel.xbias.xts.nsg13_lv_nmos[ids]
let source_pw_ua = 1e6*@n.xdut.xchannel.xbias.xbs.nsg13_lv_pmos[ids]

* junction and bipolar current against drain current, worst unit
let junction_ratio_pct = 0
foreach unit $units
  let junction = abs(i(v.x{$unit}.vb)) + abs(i(v.x{$unit}.vcs)) + abs(i(v.x{$unit}.vcd))
  let ratio = 100*junction/abs(i(v.x{$unit}.vd))
  if ratio > junction_ratio_pct
    let junction_ratio_pct = ratio
    set worst = $unit
  end
end
echo "worst junction unit: $worst"
print fwd_nw_v fwd_nwt_v fwd_pw_v sink_nw_ua sink_nwt_ua source_pw_ua vddt_drop_mv supply_mw junction_ratio_pct



* The load steps do not depend on the photocurrent and run at iavg = 0 only.
if iavg = 0

* 150 uA pushed into vnw, 50 uA into vnwt (the tia wells' share) and 2 uA drawn from vpw; each
* figure is the fall of forward bias from the unloaded point. Each load is a dc sweep from zero,
* because a single operating point with the whole step does not converge at tt and ss_cold.
  dc iload_nw 0 150u 15u
  let last = length(v(vdd)) - 1
  let load_nw_mv = -1000*(v(vdd)[last] - v(xdut.xchannel.vnw)[last] - op1.fwd_nw_v)
  print load_nw_mv
  dc iload_nwt 0 50u 5u
  let last = length(v(vdd)) - 1
  let load_nwt_mv = -1000*(v(xdut.xchannel.vddt)[last] - v(xdut.xchannel.vnwt)[last] - op1.fwd_nwt_v)
  print load_nwt_mv
  dc iload_pw 0 2u 0.2u
  let last = length(v(vdd)) - 1
  let load_pw_mv = -1000*(v(xdut.xchannel.vpw)[last] - op1.fwd_pw_v)
  print load_pw_mv

end
.endc
.end
