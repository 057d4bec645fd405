out_buffer supply current with the typical oscillator pulse at 100 kHz
* ==============================================================================
* buffer_current.sp  supply current of the output buffer alone
* ==============================================================================
* The input copies relax_osc's output OSC_P at tt, 1.8 V, 27 C (89.84 kHz), read
* from benches/osc.sp with signoff sim benches/blocks.toml osc --corner tt and a
* 0.25 ns step limit over the first pulse after 80 us. The pulse swings from 0 to
* 1.80 V and is 238.07 ns wide at 0.9 V. Its rise takes 4.59 ns and its fall
* 3.85 ns from 10 to 90 %, and the rise starts with a foot of about 10 ns below
* 0.2 V while the latch regenerates. The table below keeps that shape, each edge
* timed from its 0.9 V crossing, and repeats it every 10 us.

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VDD   VDDA  0     {vdd}
VLOG  VDDL  0     {vdd}
VEN   EN    0     PWL(0 {vdd} 60u {vdd} 60.02u 0)
VIN   IN    0     PWL(0 0
+ 1975.000n 0             1984.995n {0.0056*vdd}  1991.685n {0.0278*vdd}  1994.289n {0.0556*vdd}
+ 1996.184n {0.1111*vdd}  1997.872n {0.2222*vdd}  1999.076n {0.3333*vdd}  2000.000n {0.5000*vdd}
+ 2000.235n {0.6667*vdd}  2000.419n {0.8333*vdd}  2000.625n {0.9444*vdd}  2000.914n {0.9889*vdd}
+ 2001.180n {0.9972*vdd}  2003.000n {vdd}
+ 2218.065n {vdd}         2227.644n {0.9972*vdd}  2230.392n {0.9889*vdd}  2234.238n {0.9444*vdd}
+ 2236.305n {0.8333*vdd}  2237.372n {0.6667*vdd}  2238.065n {0.5000*vdd}  2238.631n {0.3333*vdd}
+ 2238.929n {0.2222*vdd}  2239.236n {0.1111*vdd}  2239.478n {0.0556*vdd}  2239.707n {0.0278*vdd}
+ 2242.787n {0.0056*vdd}  2253.065n 0
+ 10000n 0) r=0

* ------------------------------------------------------------------------------
* Buffer and logic input
* ------------------------------------------------------------------------------
XDUT  VDDA 0 EN IN OUT out_buffer

* input of sky130_fd_sc_hd__inv_1, supplied apart so that its own current is not counted
XLN   LY   OUT 0    0    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XLP   LY   OUT VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

.options reltol=1e-4
.control
save v(out) v(in) i(vdd)
tran 0.05n 80u 0 5n

* ------------------------------------------------------------------------------
* EN high: four whole periods after the first
* ------------------------------------------------------------------------------
meas tran q_on integ i(vdd) from=10u to=50u
let iavg_na = -q_on/40u*1e9
meas tran out_high_v max v(out) from=12.05u to=12.2u
meas tran out_low_v max v(out) from=15u to=20u

* every input pulse must reach the output
meas tran in_first when v(in)=0.9 rise=1 td=10u
meas tran in_last when v(in)=0.9 rise=4 td=10u
meas tran out_first when v(out)=0.9 rise=1 td=10u
meas tran out_last when v(out)=0.9 rise=4 td=10u
let out_pulses_missed = floor(abs((out_last-out_first)-(in_last-in_first))/10u + 0.5)
let out_delay_ns = (out_first-in_first)*1e9
meas tran out_fall when v(out)=0.9 fall=1 td=$&out_first
let out_width_ns = (out_fall-out_first)*1e9

* ------------------------------------------------------------------------------
* EN low: output and current, pulses still arriving
* ------------------------------------------------------------------------------
meas tran q_off integ i(vdd) from=70u to=80u
let ioff_pa = -q_off/10u*1e12
meas tran out_off max v(out) from=70u to=80u
let out_off_mv = out_off*1e3

print iavg_na out_high_v out_low_v out_pulses_missed out_delay_ns out_width_ns ioff_pa out_off_mv
.endc
.end
