mirror_bank output compliance and bias
* ==============================================================================
* osc_bank.sp  mirror bank DC compliance testbench
* ==============================================================================

VDD   VDDA 0 {vdd}
VEN   ENS  0 {vdd}
REN   ENS  EN 10k
IBP   IBP  0 25n
IBV   IBV  0 25n
VRP   RAMP_P 0 0.5
VCP   CMP_P  0 0.7
VRV   RAMP_V 0 0.5
VCV   CMP_V  0 0.7

XDUT VDDA 0 IBP IBV EN RAMP_P CMP_P RAMP_V CMP_V mirror_bank

.control
op
let iramp_p_na = i(vrp)*1e9
let icmp_p_na  = i(vcp)*1e9
let iramp_v_na = i(vrv)*1e9
let icmp_v_na  = i(vcv)*1e9
let vibp = v(ibp)
let vcp_v = v(xdut.vcp)
let vsd_mirror = v(vdda) - v(xdut.npr)
let vsd_cascode = v(xdut.npr) - v(ramp_p)
let vsd_in = v(vdda) - v(xdut.npi)
let ibias_na = (-i(vdd) - 50n - i(vrp) - i(vcp) - i(vrv) - i(vcv))*1e9
print iramp_p_na icmp_p_na iramp_v_na icmp_v_na vibp vcp_v vsd_mirror vsd_cascode vsd_in ibias_na
dc vrp 0 1.98 0.005
let ir = i(vrp)*1e9
meas dc iramp_at_0p7_na find ir at=0.7
meas dc iramp_at_0p0_na find ir at=0.0
meas dc vout_95pct_v when ir=23.8 fall=1
alter @ven[dc] = 0
op
let iramp_off_na = i(vrp)*1e9
let icmp_off_na = i(vcp)*1e9
let vcop_off = v(xdut.vcop)
let vibp_off = v(ibp)
print iramp_off_na icmp_off_na vcop_off vibp_off
.endc
.end
