* ==============================================================================
* bias_core.spice  PTAT and threshold current references
* ==============================================================================

.include ptat_ref.spice
.include vth_ref.spice

.subckt bias_core VDDA VSSA IBP IBV
XPTAT  VDDA  VSSA  IBP  ptat_ref
XVTH   VDDA  VSSA  IBV  vth_ref
.ends bias_core
