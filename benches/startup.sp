bias_core start-up from a supply ramp into the mirror bank
* ==============================================================================
* startup.sp  start-up of both references from a 100 us supply ramp
* ==============================================================================

* supply ramp and enable
vsup   vsup   0      pwl(0 0 100u {vdd})
rsup   vsup   vdda   10
ren    vsup   en     100k

* references and mirror bank, with zero-volt ammeters in the two bias lines
xcore  vdda   0      ibp_core  ibv_core  vgn  vgn  d1  d1  bias_core
vamp   ibp    ibp_core  0
vamv   ibv    ibv_core  0
xbank  vdda   0      ibp  ibv  en  ramp_p  cmp_p  ramp_v  cmp_v  mirror_bank

* bank outputs into NMOS diodes
xlrp   ramp_p ramp_p 0      0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcp   cmp_p  cmp_p  0      0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrv   ramp_v ramp_v 0      0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcv   cmp_v  cmp_v  0      0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/startup.sp
save i(vamp) i(vamv) i(vsup) v(vdda)
source rails_save.ngs
tran 0.2u 1.2m 0 1u
source rails.ngs

* final values from the last 100 us
let ip = i(vamp)
let iv = i(vamv)
wrdata startup.txt ip iv v(vdda)
meas tran ip_final avg ip from=1.1m to=1.2m
meas tran iv_final avg iv from=1.1m to=1.2m
meas tran ip_1000 avg ip from=0.95m to=1.05m
meas tran iv_1000 avg iv from=0.95m to=1.05m
let ptat_final_na = ip_final * 1e9
let vth_final_na  = iv_final * 1e9
let ptat_drift_pct = 100 * (ip_final / ip_1000 - 1)
let vth_drift_pct  = 100 * (iv_final / iv_1000 - 1)
echo "ptat_final_na = $&ptat_final_na"
echo "vth_final_na = $&vth_final_na"
echo "ptat_drift_pct = $&ptat_drift_pct"
echo "vth_drift_pct = $&vth_drift_pct"

* A reference outside 12 to 50 nA at the end has not started, and reads the run's length.
let run_us = 1200
let ptat_start_us = run_us
let vth_start_us  = run_us
if (ptat_final_na >= 12) & (ptat_final_na <= 50)
  let ep = abs(ip / ip_final - 1)
  meas tran tp_start when ep=0.05 cross=last
  let ptat_start_us = tp_start * 1e6
end
if (vth_final_na >= 12) & (vth_final_na <= 50)
  let ev = abs(iv / iv_final - 1)
  meas tran tv_start when ev=0.05 cross=last
  let vth_start_us = tv_start * 1e6
end
echo "ptat_start_us = $&ptat_start_us"
echo "vth_start_us = $&vth_start_us"

* error at 550 us
meas tran ip_550 find ip at=550u
meas tran iv_550 find iv at=550u
let ptat_err550_pct = 100 * (ip_550 / ip_final - 1)
let vth_err550_pct  = 100 * (iv_550 / iv_final - 1)
echo "ptat_err550_pct = $&ptat_err550_pct"
echo "vth_err550_pct = $&vth_err550_pct"
.endc

.end
