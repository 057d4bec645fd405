mobilitysense oscillators with EN high from the start of the supply ramp
* ==============================================================================
* powerup.sp  both oscillators run after a ramp with EN high
* ==============================================================================

.include $ROOT/cells/mobilitysense.spice

* supply, reference and enable ramps
vsup      vsup     0      pwl(0 0 100u {vdd})
rsup      vsup     vdda   1
vref_src  vref_src 0      pwl(0 0 100u 0.5)
rref      vref_src vref   10k
ren       vdda     en     10k

* monitor without its logic
xdut      vdda 0 vref en osc_p osc_v mobilitysense
cl_p      osc_p    0      5f
cl_v      osc_v    0      5f

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/powerup.sp
save v(osc_p) v(osc_v) v(vdda)
source rails_save.ngs
* Trapezoidal integration with a tight truncation control, not gear, because
* at a 50 ns step gear holds the latch on its unstable balance when the first
* trip meets the release device still on.
option method=trap trtol=1
tran 50n 600u
source rails.ngs
wrdata powerup.txt v(osc_p) v(osc_v)
.endc

.end
