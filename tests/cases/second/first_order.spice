.subckt thermo_analog VDDA VSS EN CLK INT_RST DV5 DV4 DV3 DV2 DV1 DV0 VB1 VB0 COMP
Xintegrator VDDA VSS VG OUT P1E P1EB P2E P2EB INT_RST integrator
.ends thermo_analog
