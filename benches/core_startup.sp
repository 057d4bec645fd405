bias_core alone from a supply ramp into replicas of the bank's input diodes
* ==============================================================================
* core_startup.sp  start-up of the drawn core from a 100 us supply ramp
* ==============================================================================

* supply ramp
vsup   vsup   0      pwl(0 0 100u {vdd})
rsup   vsup   vdda   10

* core with both loops closed, ammeters in the two bias lines
xcore  vdda   0      ibp_core  ibv_core  vgn  vgn  d1  d1  bias_core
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

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/core_startup.sp
save i(vamp) i(vamv) v(vdda)
source rails_save.ngs
tran 0.2u 1.2m 0 1u
source rails.ngs

* final currents from the last 100 us
let ip = i(vamp)
let iv = i(vamv)
meas tran ip_final avg ip from=1.1m to=1.2m
meas tran iv_final avg iv from=1.1m to=1.2m
let ptat_final_na = ip_final * 1e9
let vth_final_na  = iv_final * 1e9
echo "ptat_final_na = $&ptat_final_na"
echo "vth_final_na = $&vth_final_na"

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
let start_us = ptat_start_us
if vth_start_us > start_us
  let start_us = vth_start_us
end
echo "start_us = $&start_us"
.endc

.end
