* cells
.subckt bias VDDA VSS EN IREF IBIAS VCM
.ends bias
.subckt frontend VDDA VSS EN IREF VEH VEL VBE
.ends frontend
