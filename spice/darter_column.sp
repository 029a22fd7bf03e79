* Darter-Bank column periphery
.subckt darter_column BL BLB PRE_N WREN SE ISO_N PCH_N D Q VDD VDDA VSS
xprecharge PRE_N BL BLB VDDA darter_precharge
xwrite WREN D BL BLB VDD VSS darter_write_driver
xsense SE ISO_N PCH_N BL BLB SA SAB VDD VSS darter_sense_amp
xlatch SE SA SAB Q VDD VSS darter_output_latch
.ends darter_column
