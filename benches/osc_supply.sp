relax_osc period against supply at fixed currents
* ==============================================================================
* osc_supply.sp  drawn oscillator period at 1.62, 1.8 and 1.98 V
* ==============================================================================
* Three copies of the oscillator run side by side, one at each supply, so that
* one transient gives all three periods. Their sources are declared at the
* corner's supply and set to 1.62, 1.8 and 1.98 V before the transient.
*
* The currents are those that the mirror bank delivers at its 25 nA input (see
* benches/osc.sp): the ramp copy of two units, 25 nA, and the comparator copy of
* one unit, 12.5 nA. That unit is the ICMP diode's current, from which the
* comparator draws about 50 nA in all (6.25 nA cascode bias, 25 nA tail,
* 6.25 nA latch hold and the diode itself), the 50 nA that the limits file
* names.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VLOW  VDD_LOW  0 {vdd}
VMID  VDD_MID  0 {vdd}
VHIGH VDD_HIGH 0 {vdd}

* ------------------------------------------------------------------------------
* Reference, currents and enable, one set per copy
* ------------------------------------------------------------------------------
VREFS  VREFS      0 0.5
RLOW   VREFS      VREF_LOW  10k
RMID   VREFS      VREF_MID  10k
RHIGH  VREFS      VREF_HIGH 10k

IRLOW  0 RAMP_LOW  25n
IRMID  0 RAMP_MID  25n
IRHIGH 0 RAMP_HIGH 25n
ICLOW  0 CMP_LOW   12.5n
ICMID  0 CMP_MID   12.5n
ICHIGH 0 CMP_HIGH  12.5n

VELOW  ENS_LOW  0 PWL(0 0 2u 0 2.02u 1.62)
VEMID  ENS_MID  0 PWL(0 0 2u 0 2.02u 1.8)
VEHIGH ENS_HIGH 0 PWL(0 0 2u 0 2.02u 1.98)
RELOW  ENS_LOW  EN_LOW  10k
REMID  ENS_MID  EN_MID  10k
REHIGH ENS_HIGH EN_HIGH 10k

* ------------------------------------------------------------------------------
* Oscillators, each into the output buffer that it drives in the monitor
* ------------------------------------------------------------------------------
XLOW   VDD_LOW  0 VREF_LOW  EN_LOW  RAMP_LOW  CMP_LOW  OUT_LOW  relax_osc
XMID   VDD_MID  0 VREF_MID  EN_MID  RAMP_MID  CMP_MID  OUT_MID  relax_osc
XHIGH  VDD_HIGH 0 VREF_HIGH EN_HIGH RAMP_HIGH CMP_HIGH OUT_HIGH relax_osc

XBLOW  VDD_LOW  0 EN_LOW  OUT_LOW  BUF_LOW  out_buffer
XBMID  VDD_MID  0 EN_MID  OUT_MID  BUF_MID  out_buffer
XBHIGH VDD_HIGH 0 EN_HIGH OUT_HIGH BUF_HIGH out_buffer
CBLOW  BUF_LOW  0 5f
CBMID  BUF_MID  0 5f
CBHIGH BUF_HIGH 0 5f

.include $ROOT/cells/out_buffer.spice

.options reltol=1e-4
.control
alter vlow dc = 1.62
alter vmid dc = 1.8
alter vhigh dc = 1.98
save v(ramp_low) v(ramp_mid) v(ramp_high) v(out_low) v(out_mid) v(out_high)
tran 2n 380u 0 20n

* ------------------------------------------------------------------------------
* Twenty periods after 50 us of settling
* ------------------------------------------------------------------------------
foreach copy low mid high
  meas tran t_first_{$copy} when v(ramp_{$copy})=0.25 fall=1 td=50u
  meas tran t_last_{$copy} when v(ramp_{$copy})=0.25 fall=21 td=50u
end
let period_low_us  = (t_last_low - t_first_low) / 20 * 1e6
let period_mid_us  = (t_last_mid - t_first_mid) / 20 * 1e6
let period_high_us = (t_last_high - t_first_high) / 20 * 1e6
let period_change_pct = (period_high_us - period_low_us) / period_mid_us * 100
print period_low_us period_mid_us period_high_us period_change_pct

wrdata osc.txt v(out_low) v(out_mid) v(out_high)
.endc
.end
