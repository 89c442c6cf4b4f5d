.subckt integrator2 VDDA VSS EN2 OUT1 OUT2 VCM P1 P1E P2 P2E INT_RST IBIAS2
.ends integrator2
