bias_core operating point and headroom
* ==============================================================================
* refs_dc.sp  operating point, currents and headroom of bias_core
* ==============================================================================

* supply and output pins
vsup   vsup  0     {vdd}
rsup   vsup  vdda  10
vpin   vpin  0     {vdd - 0.8}
rpinp  vpin  ibp   1k
rpinv  vpin  ibv   1k

xdut   vdda  0     ibp  ibv  vgn  vgn  d1  d1  bias_core

* Newton otherwise wanders far enough for res_xhigh_po's voltage term to overflow
.nodeset v(vgn)=0.45 v(xdut.xptat.vcn)=0.53 v(xdut.xptat.sr)=0.064
.nodeset v(xdut.xptat.vgp)={vdd - 0.5} v(xdut.xptat.vcp)={vdd - 1.05}
.nodeset v(d1)=1.0 v(xdut.xvth.g1)=0.45 v(xdut.xvth.vcn)=0.53
.nodeset v(xdut.vgpv)={vdd - 0.5}

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/refs_dc.sp
set ptat = m.xdut.xptat
set vth  = m.xdut.xvth
set n    = msky130_fd_pr__nfet_01v8
set nl   = msky130_fd_pr__nfet_01v8_lvt
set pl   = msky130_fd_pr__pfet_01v8_lvt

* nets that a false res_xhigh_po operating point drives outside the rails
set guard = ( vgn xdut.xptat.vgp xdut.xptat.vcp xdut.xptat.p1 xdut.xptat.vcn xdut.xptat.sr xdut.xptat.xn1 xdut.xptat.xn2 xdut.xptat.xo xdut.xptat.kg xdut.xptat.su d1 xdut.xvth.g1 xdut.vgpv xdut.xvth.p1 xdut.xvth.p2 xdut.xvth.vcn xdut.xvth.x1 xdut.xvth.xo xdut.xvth.kg xdut.xvth.su )
set in_rails = 1

* ------------------------------------------------------------------------------
* Operating point with the pins where the mirror bank holds them
* ------------------------------------------------------------------------------
op
source rails.ngs
foreach node $guard
  if (v($node) lt -0.05) | (v($node) gt v(vdda) + 0.05)
    set in_rails = 0
  end
end

let ibp_na    = (v(vpin) - v(ibp)) / 1k * 1e9
let ibv_na    = (v(vpin) - v(ibv)) / 1k * 1e9
let idd_na    = -i(vsup) * 1e9
let vr_p_mv   = v(xdut.xptat.sr) * 1e3
let vgs_m1_mv = v(xdut.xvth.g1) * 1e3
echo "ibp_na = $&ibp_na"
echo "ibv_na = $&ibv_na"
echo "idd_na = $&idd_na"
echo "vr_p_mv = $&vr_p_mv"
echo "vgs_m1_mv = $&vgs_m1_mv"

* sense device and start-up current
let m1_id_na   = @{$vth}.xm1.{$n}[id] * 1e9
let m1_slope_n = @{$vth}.xm1.{$n}[id] / @{$vth}.xm1.{$n}[gm] / (8.617333e-5 * ($temp + 273.15))
let startup_na = 1e9 * (abs(@{$ptat}.xmu2.{$pl}[id]) + abs(@{$ptat}.xmk.{$n}[id]) + abs(@{$vth}.xmu2.msky130_fd_pr__pfet_01v8[id]) + abs(@{$vth}.xmk.{$n}[id]))
echo "m1_id_na = $&m1_id_na"
echo "m1_slope_n = $&m1_slope_n"
echo "startup_na = $&startup_na"

* ------------------------------------------------------------------------------
* Supply sensitivity from 1.62 to 1.98 V
* ------------------------------------------------------------------------------
* Every op makes a new plot, so values are carried across in variables.
let vsup_nom = v(vsup)
set vnom    = "$&vsup_nom"
set ibp_nom = "$&ibp_na"
set ibv_nom = "$&ibv_na"

alter vsup dc = 1.62
alter vpin dc = 0.82
op
source rails.ngs
let ibp_lo = (v(vpin) - v(ibp)) / 1k * 1e9
let ibv_lo = (v(vpin) - v(ibv)) / 1k * 1e9
set ibp_lo = "$&ibp_lo"
set ibv_lo = "$&ibv_lo"

alter vsup dc = 1.98
alter vpin dc = 1.18
op
source rails.ngs
let ibp_line_pct = 100 * ((v(vpin) - v(ibp)) / 1k * 1e9 - $ibp_lo) / $ibp_nom
let ibv_line_pct = 100 * ((v(vpin) - v(ibv)) / 1k * 1e9 - $ibv_lo) / $ibv_nom
echo "ibp_line_pct = $&ibp_line_pct"
echo "ibv_line_pct = $&ibv_line_pct"
alter vsup dc = $vnom

* ------------------------------------------------------------------------------
* Headroom with both pins pulled down to 0.45 V
* ------------------------------------------------------------------------------
* The margin is |V_DS| - max(|V_DSsat|, 4 U_T), because in weak inversion BSIM4's
* vdsat reads a few tens of mV, well short of what the drain current needs. Diodes
* are left out, and so are the lower devices of the self-cascoded PMOS pairs in
* vth_ref, whose V_SD is set by the pair and does not move with the supply.
alter vpin dc = 0.45
set tag = ""
set shifted = 0
repeat 2
  op
  source rails.ngs
  foreach node $guard
    if (v($node) lt -0.05) | (v($node) gt v(vdda) + 0.05)
      set in_rails = 0
    end
  end
  let vsat = 4 * 8.617333e-5 * ($temp + 273.15)

  let mp = 10
  foreach dev xmno.$n xmnoc.$nl
    let md = abs(@{$ptat}.{$dev}[vds]) - max(abs(@{$ptat}.{$dev}[vdsat]), vsat)
    if md < mp
      let mp = md
    end
  end
  let mv = 10
  foreach dev xmo.$n xmoc.$nl
    let md = abs(@{$vth}.{$dev}[vds]) - max(abs(@{$vth}.{$dev}[vdsat]), vsat)
    if md < mv
      let mv = md
    end
  end
  let cp = 10
  foreach dev xmn1.$n xmn1c.$nl xmn2a.$n xmn2k.$nl xmp1.$pl xmp1c.$pl xmpb.$pl
    let md = abs(@{$ptat}.{$dev}[vds]) - max(abs(@{$ptat}.{$dev}[vdsat]), vsat)
    if md < cp
      let cp = md
    end
  end
  let cv = 10
  foreach dev xm1.$n xm1c.$nl xm2.$n xmp2c.$pl xmpb.$pl
    let md = abs(@{$vth}.{$dev}[vds]) - max(abs(@{$vth}.{$dev}[vdsat]), vsat)
    if md < cv
      let cv = md
    end
  end

  let mp_mv      = mp * 1e3
  let mv_mv      = mv * 1e3
  let cp_mv      = cp * 1e3
  let cv_mv      = cv * 1e3
  let ibp_low_na = (v(vpin) - v(ibp)) / 1k * 1e9
  let ibv_low_na = (v(vpin) - v(ibv)) / 1k * 1e9
  echo "ptat_sink_margin{$tag}_mv = $&mp_mv"
  echo "vth_sink_margin{$tag}_mv = $&mv_mv"
  echo "ptat_core_margin{$tag}_mv = $&cp_mv"
  echo "vth_core_margin{$tag}_mv = $&cv_mv"
  echo "ibp_low{$tag}_na = $&ibp_low_na"
  echo "ibv_low{$tag}_na = $&ibv_low_na"

* every NMOS threshold up by 40 mV on top of the corner's own delvto
  if $shifted = 0
    foreach dev xmn1.$n xmn1c.$nl xmn2a.$n xmn2b.$n xmn2c.$n xmn2d.$n xmn2e.$n xmn2f.$n xmn2g.$n xmn2h.$n xmn2k.$nl xmnb1.$n xmnb2.$n xmno.$n xmnoc.$nl xmk.$n xms.$n xmsc.$nl
      let dvt = @{$ptat}.{$dev}[delvto] + 0.04
      alter @{$ptat}.{$dev}[delvto] = dvt
    end
    foreach dev xm1.$n xm1c.$nl xm2.$n xcc.$n xmnb1.$n xmnb2.$n xmo.$n xmoc.$nl xmk.$n xms.$n xmsc.$nl
      let dvt = @{$vth}.{$dev}[delvto] + 0.04
      alter @{$vth}.{$dev}[delvto] = dvt
    end
  end
  set tag = "_shift"
  set shifted = 1
end

echo "op_in_rails = $in_rails"
.endc

.end
