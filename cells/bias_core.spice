* ==============================================================================
* bias_core.spice  PTAT and threshold current references
* ==============================================================================

.include ptat_ref.spice
.include vth_ref.spice

* Each loop is closed one level up (VGN to VGK, D1 to M2G), so that the loop
* bench can open it on the extracted layout. The PTAT start-up's pull-up copies
* the threshold reference's current from its PMOS gate line vgpv.
.subckt bias_core VDDA VSSA IBP IBV VGN VGK D1 M2G
XPTAT  VDDA  VSSA  IBP  VGN  VGK  vgpv  ptat_ref_core
XVTH   VDDA  VSSA  IBV  D1   M2G  vgpv  vth_ref_core
.ends bias_core
