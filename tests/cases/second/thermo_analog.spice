.subckt thermo_analog VDDA VSS EN CLK INT_RST DV5 DV4 DV3 DV2 DV1 DV0 VB1 VB0 COMP EN2
Xintegrator2 VDDA VSS EN2 OUT OUT2 VCM P1 P1E P2 P2E INT_RST IBIAS2 integrator2
.ends thermo_analog
