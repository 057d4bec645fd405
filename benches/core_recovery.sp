bias_core alone, both loops opened and held at VSSA for 100 us, then closed
* ==============================================================================
* core_recovery.sp  recovery of the drawn core after a collapse of both loops
* ==============================================================================

* supply ramp
vsup   vsup   0      pwl(0 0 100u {vdd})
rsup   vsup   vdda   10

* core with both loops brought out, ammeters in the two bias lines
xcore  vdda   0      ibp_core  ibv_core  vgn  vgk  d1  m2g  bias_core
vamp   ibp    ibp_core  0
vamv   ibv    ibv_core  0

* replicas of the mirror bank's input diodes, cascode gates at VSSA as with EN low
xpi1   npi    ibp    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2   npi    ibp    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi3   ibp    0      npi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi4   ibp    0      npi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi1   nvi    ibv    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi2   nvi    ibv    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi3   ibv    0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi4   ibv    0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Upset: loops opened at 299 us, gate sides pulled to VSSA from 300 to 400 us,
* loops closed again at 401 us
* ------------------------------------------------------------------------------
* The gate sides are pulled down through 10 MOhm, because a hard pull couples the
* K side's source below VSSA through the gate capacitance of its eight units.
vclose cl_src 0      pwl(0 0 1u {vdd} 299u {vdd} 299.2u 0 401u 0 401.2u {vdd})
rclose cl_src close  10k
vopen  op_src 0      pwl(0 0 299u 0 299.2u {vdd} 401u {vdd} 401.2u 0)
ropen  op_src open   10k
vhold  ho_src 0      pwl(0 0 300u 0 300.2u {vdd} 400u {vdd} 400.2u 0)
rhold  ho_src hold   10k

xtpn   vgn    close  vgk    0     sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpp   vgn    open   vgk    vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtvn   d1     close  m2g    0     sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtvp   d1     open   m2g    vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
rhp    vgk    hp     10meg
rhv    m2g    hv     10meg
xhp    hp     hold   0      0     sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xhv    hv     hold   0      0     sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Replicas of the start-up devices, on the core's own node voltages
* ------------------------------------------------------------------------------
* The extraction renumbers devices, so their currents are read from twins in the
* bench whose terminals follow the probed nets.
epgp   rp_gp  0      xcore.vgpv       0  1
epkg   rp_kg  0      xcore.xptat.kg   0  1
epcp   rp_cp  0      xcore.xptat.vcp  0  1
evcn   rv_cn  0      xcore.xvth.vcn   0  1
evkg   rv_kg  0      xcore.xvth.kg    0  1
evgp   rv_gp  0      xcore.vgpv       0  1
evg1   rv_g1  0      xcore.xvth.g1    0  1
xrpu1  rp_su  rp_gp  vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpu2  rp_um  rp_gp  rp_su  vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
vrpu   rp_um  rp_kg  0
xrpk   rp_km  rp_kg  0      0     sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vrpk   rp_cp  rp_km  0
xrvu1  rv_su  rv_su  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrvu2  rv_um  rv_cn  rv_su  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
vrvu   rv_um  rv_kg  0
xrvk   rv_km  rv_kg  rv_g1  0     sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vrvk   rv_gp  rv_km  0

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/core_recovery.sp
save v(vgk) v(m2g) i(vamp) i(vamv) v(vdda) i(vrpu) i(vrpk) i(vrvu) i(vrvk) v(xcore.xptat.kg) v(xcore.xvth.kg)
source rails_save.ngs
* Every node starts at VSSA with the supply, so no operating point is solved.
tran 0.2u 800u 0 1u uic
source rails.ngs

* currents before the upset, at the end of the hold, and 380 to 400 us after the loops close
let ip = i(vamp)
let iv = i(vamv)
meas tran ip_before avg ip from=250u to=300u
meas tran iv_before avg iv from=250u to=300u
meas tran ip_after avg ip from=780u to=800u
meas tran iv_after avg iv from=780u to=800u
meas tran ip_held avg ip from=390u to=400u
meas tran iv_held avg iv from=390u to=400u
meas tran vgk_held max v(vgk) from=390u to=400u
meas tran m2g_held max v(m2g) from=390u to=400u
let gate_held_mv = max(vgk_held, m2g_held) * 1e3
echo "gate_held_mv = $&gate_held_mv"
let ptat_held_na = ip_held * 1e9
let vth_held_na  = iv_held * 1e9
echo "ptat_held_na = $&ptat_held_na"
echo "vth_held_na = $&vth_held_na"
let ptat_before_na = ip_before * 1e9
let vth_before_na  = iv_before * 1e9
let ptat_after_na  = ip_after * 1e9
let vth_after_na   = iv_after * 1e9
echo "ptat_before_na = $&ptat_before_na"
echo "vth_before_na = $&vth_before_na"
echo "ptat_after_na = $&ptat_after_na"
echo "vth_after_na = $&vth_after_na"

* start-up devices with the references running, from their replicas
meas tran ptat_pullup avg i(vrpu) from=250u to=300u
meas tran ptat_kick avg i(vrpk) from=250u to=300u
meas tran vth_pullup avg i(vrvu) from=250u to=300u
meas tran vth_kick avg i(vrvk) from=250u to=300u
meas tran ptat_kg avg v(xcore.xptat.kg) from=250u to=300u
meas tran vth_kg avg v(xcore.xvth.kg) from=250u to=300u
let ptat_pullup_pa = ptat_pullup * 1e12
let ptat_kick_pa   = ptat_kick * 1e12
let vth_pullup_pa  = vth_pullup * 1e12
let vth_kick_pa    = vth_kick * 1e12
let ptat_kick_gate_mv = ptat_kg * 1e3
let vth_kick_gate_mv  = vth_kg * 1e3
echo "ptat_pullup_pa = $&ptat_pullup_pa"
echo "ptat_kick_pa = $&ptat_kick_pa"
echo "vth_pullup_pa = $&vth_pullup_pa"
echo "vth_kick_pa = $&vth_kick_pa"
echo "ptat_kick_gate_mv = $&ptat_kick_gate_mv"
echo "vth_kick_gate_mv = $&vth_kick_gate_mv"

* the pull-ups with the references held dead
meas tran ptat_pullup_dead avg i(vrpu) from=390u to=400u
meas tran vth_pullup_dead avg i(vrvu) from=390u to=400u
let ptat_pullup_dead_na = ptat_pullup_dead * 1e9
let vth_pullup_dead_na  = vth_pullup_dead * 1e9
echo "ptat_pullup_dead_na = $&ptat_pullup_dead_na"
echo "vth_pullup_dead_na = $&vth_pullup_dead_na"

* A reference outside 12 to 50 nA before or after the upset reads 100 %.
let recovery_pct = 100
if (ptat_before_na >= 12) & (ptat_before_na <= 50) & (vth_before_na >= 12) & (vth_before_na <= 50)
  if (ptat_after_na >= 12) & (ptat_after_na <= 50) & (vth_after_na >= 12) & (vth_after_na <= 50)
    let ptat_pct = abs(ip_after / ip_before - 1) * 100
    let vth_pct  = abs(iv_after / iv_before - 1) * 100
    let recovery_pct = ptat_pct
    if vth_pct > recovery_pct
      let recovery_pct = vth_pct
    end
  end
end
echo "recovery_pct = $&recovery_pct"
.endc

.end
